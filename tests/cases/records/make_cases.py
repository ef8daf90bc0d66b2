# Generator that wrote the spectrum tables in this folder

import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))

# Ripple gain 0.01 (40 dB) with a zero at 10 kHz, and a flat 0.1 (20 dB)
ZERO_HZ = 1e4


def sweep(start, stop, per_decade):
    decades = np.log10(stop / start)
    return start * 10.0 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


def gain_with_zero(frequency):
    return 0.01 * (1 + 1j * frequency / ZERO_HZ)


def write_table(name, frequency, gain, cut=None):
    lines = [" frequency         v(vout)           v(vout)          "]
    lines += [f" {f:.10e}  {g.real:.10e}  {g.imag:.10e} " for f, g in zip(frequency, gain)]
    text = "\n".join(lines) + "\n"
    if cut is not None:
        text = text[:cut]
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write(text)
    print(f"make_cases: wrote {name}")


def main():
    frequency = sweep(10, 1e8, 20)
    write_table("psr_zero.dat", frequency, gain_with_zero(frequency))
    write_table("psr_flat.dat", frequency, np.full(len(frequency), 0.1 + 0j))
    write_table("psr_narrow.dat", sweep(10, 1e6, 20), gain_with_zero(sweep(10, 1e6, 20)))
    write_table("psr_truncated.dat", frequency, gain_with_zero(frequency), cut=2000)

    # Break one number in an otherwise good table
    with open(os.path.join(HERE, "psr_zero.dat")) as handle:
        lines = handle.read().splitlines()
    lines[40] = lines[40].replace("1.0000000000e-02", "1.00000000x0e-02", 1)
    with open(os.path.join(HERE, "psr_garbled.dat"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("make_cases: wrote psr_garbled.dat")


if __name__ == "__main__":
    main()
