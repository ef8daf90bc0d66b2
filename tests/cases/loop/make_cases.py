# Generator that wrote the Tian probe cases in this folder

import os
import sys

import control
import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
NODES = {"vpt": ("vpt", "vout"), "fb": ("fb", "inn"), "g": ("g", "gp")}


def pair(natural, q):
    s = control.tf("s")
    return natural**2 / (s**2 + s * natural / q + natural**2)


def sweep(start, stop, per_decade):
    decades = np.log10(stop / start)
    return start * 10.0 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


def respond(ratio, frequency):
    # Scale s so that 1 stands for 1 MHz, which keeps the coefficients near one
    return np.asarray(ratio(1j * frequency / 1e6), dtype=complex)


def probe_columns(ratio, driver, receiver, reverse=0.0):
    # Build the probe's six vectors from T through the two-port model of the break
    y11 = 1.0 / np.asarray(driver, dtype=complex)
    y22 = 1.0 / np.asarray(receiver, dtype=complex)
    y21 = np.asarray(reverse, dtype=complex)
    y12 = y21 + ratio * (y11 + y22 + 2.0 * y21)
    total = y11 + y12 + y21 + y22

    # Run 1 holds 1 V across the probe, run 2 injects 1 A into the receiver
    vr1 = -(y11 + y21) / total
    vd1 = 1.0 + vr1
    i1 = y21 * vd1 + y22 * vr1
    v2 = 1.0 / total
    i2 = -(y11 + y12) * v2
    return vd1, vr1, i1, v2, v2.copy(), i2


def write_probe(path, frequency, columns, probe="vpt", plots=("ac1", "ac2")):
    driver, receiver = NODES[probe]
    vectors = []
    for plot in plots:
        for vector in (f"v({driver})", f"v({receiver})", f"i(vtian_{probe})"):
            vectors += [f"{plot}.{vector}"] * 2
    values = [frequency]
    for column in columns:
        values += [np.real(column), np.imag(column)]

    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in ["frequency"] + vectors) + "\n")
        for row in np.column_stack(values):
            handle.write("".join(f"{value: .8e} " for value in row) + "\n")


def write_loads(path, loads):
    with open(path, "w") as handle:
        for index, load in enumerate(loads):
            handle.write(f"{index:02d} {load:.6e}\n")


def write_set(directory, frequency, loads, ratios, driver=1e4, receiver=1e5, reverse=0.0):
    # Write one load's files for each (T_vpt, T_fb) or (T_vpt, T_fb, T_g) in ratios
    os.makedirs(directory, exist_ok=True)
    write_loads(os.path.join(directory, "tian_loads.dat"), loads)
    for index, probes in enumerate(ratios):
        for probe, ratio in zip(NODES, probes):
            response = ratio if isinstance(ratio, np.ndarray) else respond(ratio, frequency)
            columns = probe_columns(response, driver, receiver, reverse)
            plots = (f"ac{4 * index + 1}", f"ac{4 * index + 2}")
            write_probe(os.path.join(directory, f"tian_{probe}_{index:02d}.dat"), frequency, columns, probe, plots)


def good_case():
    # Two loads with a dominant pole, a pair near the UGF, an RHP zero and a parasitic pole
    s = control.tf("s")
    loads = [0.0, 1e-3]
    ratios = []
    for natural, q in ((2.5, 1.2), (4.0, 0.8)):
        ratio = 1.0 / (s + 1e-3) * pair(natural, q) * (1 - s / 20) / (1 + s / 15)
        ratios.append((ratio * 0.9, ratio, ratio * 1.3))
    return sweep(1e4, 1e9, 20), loads, ratios


CASES = {"good": good_case}


def main(target=HERE):
    for name, build in CASES.items():
        frequency, loads, ratios = build()
        directory = os.path.join(target, name)
        print(f"make_cases: writing {directory}")
        write_set(directory, frequency, loads, ratios, reverse=2e-6)


if __name__ == "__main__":
    main(*sys.argv[1:])
