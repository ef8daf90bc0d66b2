# Model bench of the Verilog-A macromodel

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import least_squares

from schtill import loop

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCE = os.path.join(ROOT, "model", "schtill_ldo.va")
OPENVAF = os.environ.get("OPENVAF", "openvaf")
NGSPICE = os.environ.get("NGSPICE", "ngspice")

LOADS = (1e-4, 3e-4, 1e-3, 3e-3, 1e-2)
PROBE_LOAD = 1e-3
PSR_LOAD = 1e-2
PSR_HZ = 1e6
GAIN_HZ = 1e3
CAP_HZ = 1e6
HALF_CELL_BAND = (1e3, 1e8)
HALF_CELL_RMS_LIMIT = 0.05
PASS_CURRENT_BAND = (1e-5, 3e-2)
PASS_RMS_LIMIT = 0.05
PASS_GM_LIMIT = 0.10
PASS_GDS_LIMIT = 0.10
PASS_TARGET_WEIGHT = 0.5
PASS_VSD_SPAN = 0.2
SWITCH_RMS_LIMIT = 0.25
VOUT_BAND = (1.164, 1.236)
BOLTZMANN_OVER_Q = 8.617333262e-5

# Nodes of schtill_core read at each closed-loop operating point
CORE_NODES = ("vout", "fb", "vref", "xcore.x", "xcore.n1", "xcore.n1s", "g", "xcore.isns",
              "xcore.nb", "xcore.pb", "xcore.shdn", "xcore.in_n", "xcore.in_p", "xcore.in_c")

# Block ports in subcircuit order, with the core node that biases each
BLOCKS = {
    "schtill_ea": (("VIN", "vin"), ("GND", None), ("INP", "vref"), ("INN", "fb"), ("X", "xcore.x"),
                   ("N1", "xcore.n1"), ("N1S", "xcore.n1s"), ("G", "g"), ("NB", "xcore.nb"),
                   ("SHDN", "xcore.shdn"), ("ISNS", "xcore.isns")),
    "schtill_ccfb": (("VIN", "vin"), ("GND", None), ("IN_N", "xcore.in_n"), ("IN_P", "xcore.in_p"),
                     ("IN_C", "xcore.in_c"), ("G", "g"), ("NB", "xcore.nb"), ("PB", "xcore.pb")),
    "schtill_comp": (("VIN", "vin"), ("GND", None), ("VOUT", "vout"), ("X", "xcore.x"), ("N1", "xcore.n1"),
                     ("N1S", "xcore.n1s"), ("IN_N", "xcore.in_n"), ("IN_P", "xcore.in_p"),
                     ("IN_C", "xcore.in_c"), ("G", "g")),
    "schtill_pass": (("VIN", "vin"), ("G", "g"), ("VPT", "vout"), ("ISNS", "xcore.isns")),
}

# Ports that each block is driven from, one AC run each
DRIVEN = {
    "schtill_ea": ("VIN", "INP", "INN", "X", "N1", "N1S", "G"),
    "schtill_ccfb": ("VIN", "IN_N", "IN_P", "G"),
    "schtill_comp": ("VIN", "X", "N1", "N1S", "IN_N", "IN_P", "G"),
    "schtill_pass": ("VIN", "G", "VPT"),
}

# PB is a diode level from VIN in the bias block, so it moves with VIN
FOLLOW_VIN = ("PB",)

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.()]*)\s*=\s*(\S+)\s*$")


class ModelError(Exception):
    pass


def report(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


@dataclass
class Run:
    directory: str
    header: str
    netlist: str
    corner: str
    vdd: float
    temp: float
    vref: float
    ven: float

    @property
    def thermal_voltage(self):
        return BOLTZMANN_OVER_Q * (self.temp + 273.15)


def environment_run():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_TEMP", "SIGNOFF_VREF", "SIGNOFF_VEN")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set, so there is no run to characterise")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise ModelError(f"{name} names {os.environ[name]}, which does not exist")
    try:
        values = [float(os.environ[name]) for name in names[4:]]
    except ValueError:
        raise ModelError("SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_VREF and SIGNOFF_VEN must be numbers") from None
    return Run(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
               os.environ["SIGNOFF_CORNER"], *values)


# Simulation

def write_spiceinit(directory, osdi=()):
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = os.path.join(kit, name)
        if not os.path.isfile(path):
            raise ModelError(f"{path} is missing, so the kit's devices cannot load")
        lines.append(f"osdi {path}")
    lines += [f"osdi {path}" for path in osdi]
    with open(os.path.join(directory, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def start_deck(directory, name, text):
    os.makedirs(directory, exist_ok=True)
    path = os.path.join(directory, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = open(os.path.join(directory, f"{name}.log"), "w")
    process = subprocess.Popen([NGSPICE, "-b", f"{name}.sp"], cwd=directory, stdout=log, stderr=subprocess.STDOUT)
    return process, log, os.path.join(directory, f"{name}.log")


def finish_deck(started):
    process, log, path = started
    try:
        code = process.wait()
    finally:
        log.close()
    with open(path) as handle:
        text = handle.read()
    if code != 0:
        raise ModelError(f"{path}: ngspice exited with {code}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "simulation(s) aborted" in lowered:
            raise ModelError(f"{path}: {line.strip()}")
    return text


def run_decks(decks):
    # Run at most two decks at once
    results = {}
    queue = list(decks)
    active = []
    while queue or active:
        while queue and len(active) < 2:
            directory, name, text = queue.pop(0)
            report(f"running {name}")
            active.append((name, start_deck(directory, name, text)))
        name, started = active.pop(0)
        results[name] = finish_deck(started)
        report(f"{name} done")
    return results


def deck_head(run, title):
    return f"schtill model bench: {title}\n.include {run.header}\n.include {run.netlist}\n"


def bench_sources():
    # Supply, reference and enable as in the benches, from the header's parameters
    return (
        "vin vin 0 dc {vdd} ac {acvin}\n"
        "vref refsrc 0 {vref}\nrref refsrc vref 10k\n"
        "ven ensrc 0 {ven}\nren ensrc en 1k\n"
        "xcload vout 0 cap_cmim w=258.2u l=258.2u\n"
        "bload vout 0 i={iload}*0.5*(1 + tanh((v(vout) - 0.8)/0.05))\n"
    )


def core_op_deck(run):
    lines = [deck_head(run, "closed-loop operating points of schtill_core"),
             f".include {os.path.join(ROOT, 'ip', 'schtill_core.spice')}",
             ".param iload=0 acvin=0", bench_sources(),
             "xcore vin 0 en vref vout vout fb fb g g schtill_core",
             ".control"]
    # A transient from the full supply finds each operating point, as in the loop bench
    for load in LOADS:
        lines += [f"alterparam iload = {load:.6g}", "reset", "optran 0 0 0 10n 30u 0", "op",
                  f"echo \"load {load:.6g}\"", "print " + " ".join(f"v({node})" for node in CORE_NODES),
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_core_ops(text):
    ops = {}
    current = None
    for line in text.splitlines():
        if line.startswith("load "):
            current = float(line.split()[1])
            ops[current] = {}
            continue
        match = FIGURE.match(line)
        if current is not None and match and match.group(1).startswith("v("):
            ops[current][match.group(1)[2:-1].lower()] = parse_number(match.group(2), line)
    for load in LOADS:
        found = ops.get(load)
        if found is None or any(node not in found for node in CORE_NODES):
            raise ModelError(f"the operating point at {load * 1e3:g} mA is missing or incomplete in the core run")
        if not VOUT_BAND[0] <= found["vout"] <= VOUT_BAND[1]:
            raise ModelError(f"VOUT is {found['vout']:.4f} V at {load * 1e3:g} mA, so the core does not regulate")
    return ops


def parse_number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"garbled value in {line.strip()!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"NaN or inf in {line.strip()!r}")
    return value


def tian_deck(run, instance, load, extra="", title="Tian probes at 1 mA"):
    # Same probes and method as the loop bench, at one load
    return "\n".join([
        deck_head(run, title), extra,
        f".param iload={load:.6g} acvin=0 acv_vpt=0 aci_vpt=0 acv_fb=0 aci_fb=0",
        bench_sources(), instance,
        "vtian_vpt vpt vout dc 0 ac {acv_vpt}", "itian_vpt 0 vout dc 0 ac {aci_vpt}",
        "vtian_fb fb inn dc 0 ac {acv_fb}", "itian_fb 0 inn dc 0 ac {aci_fb}",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"echo \"00 {load:.6g}\" > tian_loads.dat",
        "alterparam acv_vpt = 1", "reset", "optran 0 0 0 10n 30u 0", "op", "let vout_dc = v(vout)", "print vout_dc",
        "ac dec 40 10 3g",
        "alterparam acv_vpt = 0", "alterparam aci_vpt = 1", "reset", "optran 0 0 0 10n 30u 0", "ac dec 40 10 3g",
        "wrdata tian_vpt_00.dat ac1.v(vpt) ac1.v(vout) ac1.i(vtian_vpt) ac2.v(vpt) ac2.v(vout) ac2.i(vtian_vpt)",
        "destroy all", "alterparam aci_vpt = 0",
        "alterparam acv_fb = 1", "reset", "optran 0 0 0 10n 30u 0", "ac dec 40 10 3g",
        "alterparam acv_fb = 0", "alterparam aci_fb = 1", "reset", "optran 0 0 0 10n 30u 0", "ac dec 40 10 3g",
        "wrdata tian_fb_00.dat ac1.v(fb) ac1.v(inn) ac1.i(vtian_fb) ac2.v(fb) ac2.v(inn) ac2.i(vtian_fb)",
        ".endc", ".end", ""])


def psr_deck(run, instance, extra=""):
    # Same definition as the psr bench, at 10 mA
    return "\n".join([
        deck_head(run, "supply rejection of the model at 10 mA"), extra,
        ".param iload=0 acvin=1", bench_sources(), instance, "rload vout 0 120",
        ".control", "optran 0 0 0 10n 100u 0", "op", "let vout_dc = v(vout)", "print vout_dc",
        "save v(vout)", "ac dec 20 100 10meg",
        f"meas ac gain_1m find vdb(vout) at={PSR_HZ:g}", "print gain_1m", ".endc", ".end", ""])


def psr_spectrum_deck(run, instance, extra="", points_per_decade=20):
    # The psr deck's circuit swept from 10 Hz to 100 MHz, with no load and at 10 mA
    sweep = f"ac dec {points_per_decade} 10 100meg"
    return "\n".join([
        deck_head(run, "supply rejection spectrum of the model"), extra,
        ".param iload=0 acvin=1", bench_sources(), instance, "rload vout 0 1e12",
        ".control", "set wr_singlescale", "set wr_vecnames", "save v(vout)",
        "* The transient from the full supply runs away at no load, because the stages have no rails,",
        "* so the no-load operating point is found by Newton and checked for regulation instead.",
        "op", "let vout_0ma = v(vout)", "print vout_0ma",
        sweep, "wrdata psr_0ma.dat v(vout)",
        "alter rload = 120", "optran 0 0 0 10n 100u 0",
        "op", "let vout_10ma = v(vout)", "print vout_10ma",
        sweep, "wrdata psr_10ma.dat v(vout)",
        ".endc", ".end", ""])


def level_name(level_ma):
    return f"vout_{level_ma:g}ma".replace(".", "p")


def burst_deck(run, instance, sources, stop_us, levels, extra="", step_ns=5):
    # Load currents as PWL sources from VOUT, each starting at 0 A
    lines = [deck_head(run, "burst loads on the model"), extra, ".param iload=0 acvin=0", bench_sources(), instance]
    for name, points in sources:
        pairs = " ".join(f"{time_us:.6g}u {current_ma:.6g}m" for time_us, current_ma in points)
        lines.append(f"i{name} vout 0 pwl({pairs})")

    # Settled output at each load level, by Newton, because the transient from the full supply
    # runs away at no load (see psr_spectrum_deck)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save v(vout)"]
    for level in levels:
        name = level_name(level)
        lines += [f"alterparam iload = {level * 1e-3:.6g}", "reset", "op", f"let {name} = v(vout)", f"print {name}"]
    lines += ["alterparam iload = 0", "reset", "op", "let vout_dc = v(vout)", "print vout_dc",
              f"tran {step_ns}n {stop_us:.6g}u 0 {step_ns}n", "wrdata burst.dat v(vout)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def block_deck(run, block, ops, loads):
    ports = BLOCKS[block]
    lines = [deck_head(run, f"admittances of {block} at the core's operating points")]
    nodes = []
    for port, core in ports:
        if core is None:
            nodes.append("0")
            continue
        lines.append(f"v_{port.lower()} n_{port.lower()} 0 dc {bias(ops[loads[0]], core, run):.10g}")
        nodes.append(f"n_{port.lower()}")
    lines += [f"xdut {' '.join(nodes)} {block}", ".control", "set wr_singlescale", "set wr_vecnames"]
    currents = " ".join(f"i(v_{port.lower()})" for port, core in ports if core is not None)
    for index, load in enumerate(loads):
        for port, core in ports:
            if core is not None:
                lines.append(f"alter @v_{port.lower()}[dc] = {bias(ops[load], core, run):.10g}")
        for port in DRIVEN[block]:
            moved = [port] + [name for name, core in ports if port == "VIN" and name in FOLLOW_VIN]
            lines += [f"alter @v_{name.lower()}[acmag] = 1" for name in moved]
            lines += ["ac dec 10 100 1g", f"wrdata y_{index}_{port.lower()}.dat {currents}", "destroy all"]
            lines += [f"alter @v_{name.lower()}[acmag] = 0" for name in moved]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def bias(op, core, run):
    return run.vdd if core == "vin" else op[core]


def pass_dc_deck(run):
    # Sweep the pass device over Vsg and Vsd, sense device at its working level
    lines = [deck_head(run, "pass device current over Vsg and Vsd"),
             f"v_vin n_vin 0 dc {run.vdd}", "v_g n_g 0 dc 0", "v_vpt n_vpt 0 dc 0", "v_isns n_isns 0 dc 0.5",
             "xdut n_vin n_g n_vpt n_isns schtill_pass", ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, vsd in enumerate(pass_vsd(run)):
        lines += [f"alter @v_vpt[dc] = {run.vdd - vsd:.6g}",
                  f"dc v_g {run.vdd - 0.2:.6g} {run.vdd - 1.5:.6g} -0.01",
                  f"wrdata pass_{index}.dat i(v_vpt)", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pass_vsd(run):
    top = max(run.vdd - 1.0, 0.4)
    return [round(value, 3) for value in np.arange(0.1, top + 1e-9, 0.1)]


def read_table(path, columns):
    # Read a wrdata table of frequency (or sweep) and complex or real columns
    if not os.path.isfile(path):
        raise ModelError(f"{path}: file is missing")
    with open(path) as handle:
        text = handle.read()
    if not text.strip():
        raise ModelError(f"{path}: the file is empty")
    if not text.endswith("\n"):
        raise ModelError(f"{path}: the file ends in the middle of a line, so the table is truncated")
    lines = text.splitlines()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ModelError(f"{path} line {number}: {len(fields)} columns where {columns} are expected")
        values = [parse_number(value, line) for value in fields]
        rows.append(values)
    if len(rows) < 2:
        raise ModelError(f"{path}: {len(rows)} data rows, the table is truncated")
    return np.array(rows)


def read_admittances(directory, block, loads):
    # Y[i][j] is the current leaving the node of port i into the block per volt on port j
    ports = [port for port, core in BLOCKS[block] if core is not None]
    result = []
    for index in range(len(loads)):
        matrix = {}
        frequency = None
        for driven in DRIVEN[block]:
            data = read_table(os.path.join(directory, f"y_{index}_{driven.lower()}.dat"), 1 + 2 * len(ports))
            if frequency is None:
                frequency = data[:, 0]
            elif not np.allclose(frequency, data[:, 0], rtol=1e-6):
                raise ModelError(f"{directory}: the sweeps of {block} differ between runs")
            for k, port in enumerate(ports):
                matrix[port, driven] = -(data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k])
        result.append(Admittance(frequency, matrix))
    return result


@dataclass
class Admittance:
    frequency: np.ndarray
    matrix: dict

    def at(self, row, column, hertz):
        values = self.matrix[row, column]
        log = np.log(self.frequency)
        return complex(np.interp(math.log(hertz), log, values.real), np.interp(math.log(hertz), log, values.imag))

    def conductance(self, row, column):
        return self.at(row, column, GAIN_HZ).real

    def capacitance(self, row, column):
        return self.at(row, column, CAP_HZ).imag / (2.0 * math.pi * CAP_HZ)


# Fits

def half_cell_response(parameters, frequency):
    # Input admittance and transadmittance into G of one feedback half-cell
    gma, rf, gd, cd, cin, gmb = parameters
    s = 2j * math.pi * np.asarray(frequency)
    gf = 1.0 / rf
    yd = gd + s * cd
    drain = (gf - gma) / (gf + yd)
    return s * cin + gf * (1.0 - drain), gmb * drain


def fit_half_cell(frequency, y_in, y_out):
    frequency = np.asarray(frequency)
    band = (frequency >= HALF_CELL_BAND[0]) & (frequency <= HALF_CELL_BAND[1])
    if band.sum() < 10:
        raise ModelError("the half-cell sweep holds too few points in its fit band")
    f, y_in, y_out = frequency[band], np.asarray(y_in)[band], np.asarray(y_out)[band]
    check_half_cell_signs(y_in, y_out)

    # Start from the low-frequency figures and the high-frequency input conductance
    gf = max(y_in[-1].real, 1e-7)
    gin = y_in[0].real
    start = np.array([max(gin, 2 * gf), 1.0 / gf, 0.05 * gf, 20e-15, max(y_in[-1].imag / (2 * math.pi * f[-1]), 1e-15),
                      abs(y_out[0]) / max(gin / gf - 1.0, 0.5)])
    scale = np.abs(start)

    def residual(x):
        model_in, model_out = half_cell_response(x * scale, f)
        error_in = (model_in - y_in) / np.abs(y_in)
        error_out = (model_out - y_out) / np.abs(y_out)
        return np.concatenate([error_in.real, error_in.imag, error_out.real, error_out.imag])

    best = None
    for cd in (5e-15, 20e-15, 80e-15):
        guess = start.copy()
        guess[3] = cd
        result = least_squares(residual, guess / scale, bounds=(0, np.inf), method="trf", max_nfev=2000)
        if best is None or result.cost < best.cost:
            best = result
    parameters = best.x * scale
    check_half_cell(parameters, f, y_in, y_out)
    return parameters


def check_half_cell_signs(y_in, y_out):
    # A rising output must lift G through either half-cell
    if np.median(y_in.real) <= 0:
        raise ModelError("the half-cell's input conductance is not positive")
    if np.median(y_out[: max(3, len(y_out) // 4)].real) >= 0:
        raise ModelError("the half-cell pushes G down when its input rises, an inverted sign")


def relative_rms(model, data):
    return float(np.sqrt(np.mean(np.abs((model - data) / data) ** 2)))


def check_half_cell(parameters, frequency, y_in, y_out):
    check_half_cell_signs(np.asarray(y_in), np.asarray(y_out))
    model_in, model_out = half_cell_response(parameters, frequency)
    worst = max(relative_rms(model_in, y_in), relative_rms(model_out, y_out))
    if worst > HALF_CELL_RMS_LIMIT:
        raise ModelError(f"the half-cell fit misses its block data by {100 * worst:.1f}% rms")
    return worst


def pass_current(parameters, vsg, vsd, thermal_voltage):
    # Channel-length modulation grows with the forward level, which stands for the overdrive
    ispec, vth, nslope, lam, lam_ov, dibl = parameters
    vp = (np.asarray(vsg) - vth + dibl * np.asarray(vsd)) / nslope
    forward = np.logaddexp(0.0, vp / (2 * thermal_voltage))
    reverse = np.logaddexp(0.0, (vp - np.asarray(vsd)) / (2 * thermal_voltage))
    return ispec * (forward**2 - reverse**2) * (1.0 + (lam + lam_ov * forward) * np.asarray(vsd))


def fit_pass(vsg, vsd, current, thermal_voltage, targets=(), drain=None):
    # Fit the law to the sweep in log, and to gm and gds at the working points given in targets
    vsg, vsd, current = (np.asarray(value, dtype=float) for value in (vsg, vsd, current))
    keep = (current >= PASS_CURRENT_BAND[0]) & (current <= PASS_CURRENT_BAND[1])
    if drain is not None:
        keep &= abs(vsd - drain) <= PASS_VSD_SPAN + 1e-9
    if keep.sum() < 20:
        raise ModelError("the pass device sweep holds too few points between 10 uA and 30 mA")
    vsg, vsd, current = vsg[keep], vsd[keep], current[keep]

    def law(x):
        return [math.exp(x[0]), x[1], x[2], x[3], x[4], x[5]]

    def residual(x):
        model = pass_current(law(x), vsg, vsd, thermal_voltage)
        errors = [np.log(np.maximum(model, 1e-30) / current) / math.sqrt(len(current))]
        for point_vsg, point_vsd, gm, gds in targets:
            model_gm, model_gds = pass_small_signal(law(x), point_vsg, point_vsd, thermal_voltage)
            errors.append(PASS_TARGET_WEIGHT * np.log(np.maximum([model_gm, model_gds], 1e-30) / [gm, gds]))
        return np.concatenate(errors)

    best = None
    for vth in (0.3, 0.5, 0.7):
        result = least_squares(residual, [math.log(1e-3), vth, 1.3, 0.05, 0.005, 0.01],
                               bounds=([-30, -0.5, 0.8, 0.0, 0.0, 0.0], [5, 1.5, 3.0, 2.0, 1.0, 0.5]),
                               method="trf", max_nfev=3000)
        if best is None or result.cost < best.cost:
            best = result
    parameters = law(best.x)
    model = pass_current(parameters, vsg, vsd, thermal_voltage)
    rms = float(np.sqrt(np.mean(np.log(model / current) ** 2)))
    if rms > PASS_RMS_LIMIT:
        raise ModelError(f"the pass device fit misses its sweep by {100 * rms:.1f}% rms")
    return parameters


def pass_small_signal(parameters, vsg, vsd, thermal_voltage, step=1e-4):
    current = lambda g, d: float(pass_current(parameters, g, d, thermal_voltage))
    gm = (current(vsg + step, vsd) - current(vsg - step, vsd)) / (2 * step)
    gds = (current(vsg, vsd + step) - current(vsg, vsd - step)) / (2 * step)
    return gm, gds


def check_close(name, model, measured, limit):
    if measured == 0 or not math.isfinite(model):
        raise ModelError(f"{name}: no usable figure to compare")
    error = abs(model / measured - 1.0)
    if error > limit:
        raise ModelError(f"{name}: the model gives {model:.4g} against {measured:.4g} from the block, {100 * error:.1f}% apart")
    return error


def fit_switch(currents, conductances, off):
    # gsw = off + on / (1 + (I / isw)^nsw), fitted in log over the loads
    currents = np.asarray(currents, dtype=float)
    conductances = np.asarray(conductances, dtype=float)
    if np.any(conductances <= 0):
        raise ModelError("the C_N1b switch conductance is not positive at every load")
    on = max(conductances.max() - off, 1e-9)

    def curve(x):
        return off + math.exp(x[0]) / (1.0 + (currents / math.exp(x[1])) ** x[2])

    def residual(x):
        return np.log(curve(x) / conductances)

    best = None
    for middle in (3e-4, 1e-3, 3e-3):
        result = least_squares(residual, [math.log(on), math.log(middle), 3.0],
                               bounds=([-30, math.log(1e-6), 0.5], [5, math.log(1.0), 20.0]), method="trf")
        if best is None or result.cost < best.cost:
            best = result
    rms = float(np.sqrt(np.mean(residual(best.x) ** 2)))
    if rms > SWITCH_RMS_LIMIT:
        raise ModelError(f"the C_N1b switch fit misses the blocks by {100 * rms:.0f}% rms in log")
    return math.exp(best.x[0]), math.exp(best.x[1]), best.x[2]


def line_through(x0, y0, x1, y1):
    slope = (y1 - y0) / (x1 - x0)
    return y0 - slope * x0, slope


def check_sign(name, value, sign):
    if value == 0 or (value > 0) != (sign > 0):
        word = "positive" if sign > 0 else "negative"
        raise ModelError(f"{name} is {value:.4g}, where the loop needs it {word}")


@dataclass
class Fitted:
    parameters: dict = field(default_factory=dict)
    checks: dict = field(default_factory=dict)


def fit_model(run, ops, admittances, pass_sweep, divider):
    fitted = Fitted()
    values = fitted.parameters
    probe = LOADS.index(PROBE_LOAD)
    full = LOADS.index(PSR_LOAD)
    ea, ccfb, comp, pass_block = (admittances[name] for name in ("schtill_ea", "schtill_ccfb", "schtill_comp", "schtill_pass"))
    op = ops[PROBE_LOAD]

    # Divider
    rdiv, kdiv = divider
    values["rdiv"], values["kdiv"] = rdiv, kdiv
    ipass = {load: load + ops[load]["vout"] / rdiv for load in LOADS}

    # Working point
    values["vin0"] = run.vdd
    values["vx0"], values["vn10"], values["vg0"] = op["xcore.x"], op["xcore.n1"], op["g"]
    values["vinn0"], values["vinp0"] = op["xcore.in_n"], op["xcore.in_p"]

    # Stage 1, mirror node and stage 2, with a line through 1 mA and 10 mA
    def entry(getter):
        low, high = getter(ea[probe]), getter(ea[full])
        intercept, slope = line_through(ipass[PROBE_LOAD], low, ipass[PSR_LOAD], high)
        return intercept, slope

    def gm1_of(y):
        return y.conductance("X", "INP") + y.conductance("N1", "INN")

    def g2_of(index):
        return ea[index].conductance("G", "G") + ccfb[index].conductance("G", "G")

    # The PMOS half-cell's own path from VIN is in the model, so only the rest of the feedback stage's is added
    def g2s_of(index):
        return (ea[index].conductance("G", "VIN") + ccfb[index].conductance("G", "VIN")
                + ccfb[index].conductance("G", "IN_P"))

    checks = (("gm1", gm1_of, 1), ("gx", lambda y: y.conductance("X", "X"), 1),
              ("gxs", lambda y: y.conductance("X", "VIN"), -1), ("gmm", lambda y: y.conductance("N1", "X"), 1),
              ("g1", lambda y: y.conductance("N1", "N1") + y.conductance("N1", "N1S"), 1),
              ("g1s", lambda y: y.conductance("N1", "VIN"), -1), ("gm2", lambda y: y.conductance("G", "N1"), 1))
    for port, driven in (("X", "INP"), ("N1", "INN")):
        check_sign(f"stage 1 from {driven} into {port}", ea[probe].conductance(port, driven), 1)
    for name, getter, sign in checks:
        intercept, slope = entry(getter)
        check_sign(f"{name} at 1 mA", getter(ea[probe]), sign)
        values[name], values[f"{name}_load"] = intercept, slope

    for name, getter in (("g2", g2_of), ("g2s", g2s_of)):
        intercept, slope = line_through(ipass[PROBE_LOAD], getter(probe), ipass[PSR_LOAD], getter(full))
        values[name], values[f"{name}_load"] = intercept, slope
    check_sign("g2 at 1 mA", g2_of(probe), 1)

    # Node capacitances of the stages at 1 mA, comp capacitors apart
    y = ea[probe]
    values["cx"] = max(y.capacitance("X", "X"), 0.0)
    values["cgd2"] = max(-y.capacitance("N1", "G"), 0.0)
    values["c1"] = max(y.capacitance("N1", "N1") - values["cgd2"] + y.capacitance("N1", "N1S"), 0.0)
    values["cn1s"] = max(y.capacitance("N1S", "N1S") + y.capacitance("N1S", "N1"), 0.0)
    values["c2"] = max(y.capacitance("G", "G") - values["cgd2"] + ccfb[probe].capacitance("G", "G"), 0.0)

    # C_N1b switch against the pass current
    switch = [-ea[index].conductance("N1", "N1S") for index in range(len(LOADS))]
    off = min(switch)
    values["gsw_off"] = off
    values["gsw_on"], values["isw"], values["nsw"] = fit_switch([ipass[load] for load in LOADS], switch, off)

    # Feedback half-cells
    for half, port in (("n", "IN_N"), ("p", "IN_P")):
        y = ccfb[probe]
        cell = fit_half_cell(y.frequency, y.matrix[port, port], y.matrix["G", port])
        for name, value in zip(("gma", "rf", "gd", "cd", "cin", "gmb"), cell):
            values[f"{name}{half}"] = value
        fitted.checks[f"half_cell_{half}_rms_pct"] = 100 * check_half_cell(
            cell, *[array[(y.frequency >= HALF_CELL_BAND[0]) & (y.frequency <= HALF_CELL_BAND[1])]
                    for array in (y.frequency, y.matrix[port, port], y.matrix["G", port])])

    # Compensation capacitors
    y = comp[probe]
    values["cm"] = -y.capacitance("VOUT", "X")
    # C_N1a goes to GND, so it is what N1's own capacitance keeps after its couplings to the other ports
    values["cn1a"] = y.capacitance("N1", "N1") + sum(y.capacitance(row, "N1") for row, column in y.matrix
                                                    if column == "N1" and row != "N1")
    values["cn1b"] = -y.capacitance("N1S", "VIN")
    values["cfn"] = -y.capacitance("VOUT", "IN_N")
    values["cfp"] = -y.capacitance("VOUT", "IN_P")
    values["cc"] = -y.capacitance("VOUT", "G")
    for name in ("cm", "cn1a", "cn1b", "cfn", "cfp", "cc"):
        check_sign(name, values[name], 1)

    # Pass device law and its gate capacitances at 1 mA
    vsg, vsd, current = pass_sweep
    targets = []
    for load in (PROBE_LOAD, PSR_LOAD):
        y = pass_block[LOADS.index(load)]
        targets.append((run.vdd - ops[load]["g"], run.vdd - ops[load]["vout"],
                        y.conductance("VPT", "G"), y.conductance("VPT", "VPT")))
    law = fit_pass(vsg, vsd, current, run.thermal_voltage, targets, run.vdd - ops[PROBE_LOAD]["vout"])
    values["ispec"], values["vth"], values["nslope"], values["lambda"], values["lambda_ov"], values["dibl"] = law
    y = pass_block[probe]
    values["cgs"] = max(-y.capacitance("G", "VIN"), 0.0)
    values["cgd"] = max(-y.capacitance("G", "VPT"), 0.0)
    values["cdb"] = max(y.capacitance("VPT", "VPT") - values["cgd"], 0.0)
    for load in (PROBE_LOAD, PSR_LOAD):
        y = pass_block[LOADS.index(load)]
        vsg_op, vsd_op = run.vdd - ops[load]["g"], run.vdd - ops[load]["vout"]
        gm, gds = pass_small_signal(law, vsg_op, vsd_op, run.thermal_voltage)
        tag = f"{load * 1e3:g} mA"
        fitted.checks[f"pass_gm_err_pct_{load * 1e3:g}ma"] = 100 * check_close(
            f"pass gm at {tag}", gm, y.conductance("VPT", "G"), PASS_GM_LIMIT)
        fitted.checks[f"pass_gds_err_pct_{load * 1e3:g}ma"] = 100 * check_close(
            f"pass gds at {tag}", gds, y.conductance("VPT", "VPT"), PASS_GDS_LIMIT)
    return fitted


def divider_deck(run):
    return "\n".join([deck_head(run, "divider ratio and resistance"), "v_vout n_vout 0 dc 1.2",
                      "xdut n_vout n_fb 0 schtill_div", ".control", "op", "print v(n_fb) i(v_vout)", ".endc", ".end", ""])


def read_divider(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = parse_number(match.group(2), line)
    if "v(n_fb)" not in values or "i(v_vout)" not in values:
        raise ModelError("the divider run printed no FB level or supply current")
    current = -values["i(v_vout)"]
    if current <= 0:
        raise ModelError("the divider draws no current from VOUT")
    return 1.2 / current, values["v(n_fb)"] / 1.2


def read_pass_sweep(directory, run):
    vsg, vsd, current = [], [], []
    for index, drain in enumerate(pass_vsd(run)):
        data = read_table(os.path.join(directory, f"pass_{index}.dat"), 2)
        vsg.extend(run.vdd - data[:, 0])
        vsd.extend([drain] * len(data))
        current.extend(data[:, 1])
    return np.array(vsg), np.array(vsd), np.array(current)


# Model runs

def model_card(parameters):
    lines = [".model schtill_model schtill_ldo"]
    lines += [f"+ {name}={value:.8g}" for name, value in sorted(parameters.items())]
    return "\n".join(lines)


def compile_model(directory):
    target = os.path.join(directory, "schtill_ldo.osdi")
    if shutil.which(OPENVAF) is None:
        raise ModelError(f"{OPENVAF} is not installed, so the model cannot be compiled")
    result = subprocess.run([OPENVAF, MODEL_SOURCE, "-o", target], capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(target):
        raise ModelError(f"openvaf failed on {MODEL_SOURCE}: {(result.stderr or result.stdout).strip()[:400]}")
    return target


def probe_margin(directory):
    try:
        results = loop.analyse(directory, 1, ("vpt", "fb"))
    except loop.LoopError as error:
        raise ModelError(str(error)) from None
    return results[0]


def printed(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = match.group(2)
    return values


def check_regulates(values, what):
    if "vout_dc" not in values:
        raise ModelError(f"{what}: no operating point was printed")
    vout = parse_number(values["vout_dc"], "vout_dc")
    if not VOUT_BAND[0] <= vout <= VOUT_BAND[1]:
        raise ModelError(f"{what}: VOUT is {vout:.4f} V at the operating point, so it does not regulate")
    return vout


def read_psr(text):
    values = printed(text)
    check_regulates(values, "the model's psr run at 10 mA")
    if "gain_1m" not in values:
        raise ModelError("the model's psr run printed no gain at 1 MHz")
    return -parse_number(values["gain_1m"], "gain_1m")


def pm_error(model_pm, transistor_pm):
    return abs(model_pm - transistor_pm)


def bench(run):
    started = time.time()
    directory = run.directory
    write_spiceinit(directory)
    core = os.path.join(directory, "core")
    transistors = os.path.join(directory, "transistors")
    for path in (core, transistors):
        os.makedirs(path, exist_ok=True)
        write_spiceinit(path)

    # Closed-loop operating points and the transistors' probes
    report(f"corner {run.corner}, {run.vdd} V, {run.temp} C")
    core_instance = (f".include {os.path.join(ROOT, 'ip', 'schtill_core.spice')}\n"
                     "xcore vin 0 en vref vout vpt fb inn g g schtill_core")
    texts = run_decks([(core, "core_op", core_op_deck(run)),
                       (transistors, "tian", tian_deck(run, core_instance, PROBE_LOAD)),
                       (core, "divider", divider_deck(run)),
                       (core, "pass_dc", pass_dc_deck(run))])
    check_regulates(printed(texts["tian"]), "the transistors' probe run at 1 mA")
    ops = read_core_ops(texts["core_op"])
    divider = read_divider(texts["divider"])

    # Block admittances at those points
    blocks = os.path.join(directory, "blocks")
    decks = []
    for block in BLOCKS:
        path = os.path.join(blocks, block)
        os.makedirs(path, exist_ok=True)
        write_spiceinit(path)
        decks.append((path, block, block_deck(run, block, ops, LOADS)))
    run_decks(decks)
    admittances = {block: read_admittances(os.path.join(blocks, block), block, LOADS) for block in BLOCKS}

    # Fit and compile
    fitted = fit_model(run, ops, admittances, read_pass_sweep(core, run), divider)
    report("parameters fitted")
    osdi = compile_model(directory)
    report("model compiled")

    # Model probes and supply rejection
    model_dir = os.path.join(directory, "model")
    os.makedirs(model_dir, exist_ok=True)
    write_spiceinit(model_dir, [osdi])
    card = model_card(fitted.parameters)
    instance = "nldo vin 0 en vref vout vpt fb inn schtill_model"
    texts = run_decks([(model_dir, "tian", tian_deck(run, instance, PROBE_LOAD, card, "Tian probes of the model at 1 mA")),
                       (model_dir, "psr", psr_deck(run, "nldo vin 0 en vref vout vout fb fb schtill_model", card))])
    check_regulates(printed(texts["tian"]), "the model's probe run at 1 mA")
    psr = read_psr(texts["psr"])
    model_result = probe_margin(model_dir)
    transistor_result = probe_margin(transistors)

    # Figures
    lines = [f"pm_error_deg = {pm_error(model_result.vpt.pm, transistor_result.vpt.pm):.2f}",
             f"psr_1m_db = {psr:.2f}",
             f"pm_model_deg = {model_result.vpt.pm:.2f}",
             f"pm_transistor_deg = {transistor_result.vpt.pm:.2f}",
             f"fb_pm_model_deg = {model_result.fb.pm:.2f}",
             f"fb_pm_transistor_deg = {transistor_result.fb.pm:.2f}",
             f"ugf_model_mhz = {model_result.vpt.ugf / 1e6:.4g}",
             f"ugf_transistor_mhz = {transistor_result.vpt.ugf / 1e6:.4g}"]
    lines += [f"fit_{name} = {value:.4g}" for name, value in sorted(fitted.checks.items())]
    lines += [f"param_{name} = {value:.6g}" for name, value in sorted(fitted.parameters.items())]
    report(f"finished in {time.time() - started:.0f} s")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m schtill.model",
                                     description="Characterise the blocks at the run's corner, fit the Verilog-A model "
                                                 "and compare its phase margin with the transistors' at 1 mA.")
    parser.parse_args(argv)
    try:
        run = environment_run()
        lines = bench(run)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
