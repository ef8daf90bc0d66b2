# Loop margins from the Tian probes

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares

PROBES = ("vpt", "fb", "g")
BENCH_LOADS = 21
COLUMNS = 13
MIN_POINTS_PER_DECADE = 10
INJECTION_TOLERANCE = 1e-5
MAX_CROSSING_STEP_DEG = 90.0
FIT_SPAN = 30.0
FIT_RMS_LIMIT_DB = 1.0
NEPER_DB = 20.0 / math.log(10.0)
FIT_FLOOR_DB = -30.0
RIPPLE_HZ = 1e4
FULL_LOAD = 10e-3
DC_PHASE_LIMIT_DEG = 10.0

VECTOR = re.compile(r"^([a-z][a-z0-9_]*)\.([vi])\((.+)\)$", re.IGNORECASE)
PROBE_FILE = re.compile(r"^tian_(vpt|fb|g)_(\d+)\.dat$")


class LoopError(Exception):
    pass


@dataclass
class ProbeTable:
    path: str
    frequency: np.ndarray
    vd1: np.ndarray
    vr1: np.ndarray
    i1: np.ndarray
    vd2: np.ndarray
    vr2: np.ndarray
    i2: np.ndarray


@dataclass
class Margins:
    gain_crossings: list
    phase_crossings: list
    ugf: float

    @property
    def pm(self):
        return min(pm for _, pm in self.gain_crossings)

    @property
    def gm(self):
        if not self.phase_crossings:
            return None
        return min(gm for _, gm in self.phase_crossings)


@dataclass
class PairFit:
    q: float
    frequency: float
    rms_db: float


@dataclass
class LoadResult:
    index: int
    load: float
    vpt: Margins | None
    fb: Margins | None
    g: Margins | None
    pair: PairFit | None
    pair_note: str
    gain_10k_db: float | None
    gain_first_db: float
    phase_first_deg: float
    first_hz: float


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except FileNotFoundError:
        raise LoopError(f"{path}: file is missing") from None
    except OSError as error:
        raise LoopError(f"{path}: {error.strerror}") from None


def read_loads(directory):
    path = os.path.join(directory, "tian_loads.dat")
    text = read_text(path)
    if text and not text.endswith("\n"):
        raise LoopError(f"{path}: the file ends in the middle of a line")

    loads = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise LoopError(f"{path} line {number}: expected an index and a load in A, found {line.strip()!r}")
        try:
            index = float(fields[0])
            amps = float(fields[1])
        except ValueError:
            raise LoopError(f"{path} line {number}: garbled line {line.strip()!r}") from None
        if not (math.isfinite(index) and math.isfinite(amps)):
            raise LoopError(f"{path} line {number}: NaN or inf in {line.strip()!r}")
        if index != len(loads):
            raise LoopError(f"{path} line {number}: index {fields[0]} where {len(loads):02d} was expected")
        if amps < 0:
            raise LoopError(f"{path} line {number}: negative load {fields[1]}")
        loads.append(amps)

    if not loads:
        raise LoopError(f"{path}: no loads are listed")
    return loads


def check_header(path, header):
    if len(header) != COLUMNS or header[0].lower() != "frequency":
        raise LoopError(
            f"{path}: the first line must name frequency and six complex vectors "
            f"(wrdata under wr_singlescale and wr_vecnames), found {' '.join(header)[:80]!r}"
        )

    vectors = []
    for column in range(1, COLUMNS, 2):
        real, imaginary = header[column], header[column + 1]
        match = VECTOR.match(real)
        if real != imaginary or not match:
            raise LoopError(f"{path}: column {column + 1} is not a complex AC vector ({real!r}, {imaginary!r})")
        vectors.append(match.groups())

    # Expect v(d) v(r) i(probe) from one plot, then the same three from another
    first, second = vectors[:3], vectors[3:]
    if [kind for _, kind, _ in first] != ["v", "v", "i"]:
        raise LoopError(f"{path}: each run must list v(d), v(r) and i(probe) in this order")
    if [(kind, name) for _, kind, name in first] != [(kind, name) for _, kind, name in second]:
        raise LoopError(f"{path}: the two runs list different vectors")
    if len({plot for plot, _, _ in first}) != 1 or len({plot for plot, _, _ in second}) != 1:
        raise LoopError(f"{path}: the vectors of one run come from different plots")
    if first[0][0] == second[0][0]:
        raise LoopError(f"{path}: both runs come from the same plot {first[0][0]}")


def read_probe(path):
    text = read_text(path)
    if not text.strip():
        raise LoopError(f"{path}: the file is empty")
    if not text.endswith("\n"):
        raise LoopError(f"{path}: the file ends in the middle of a line, so the table is truncated")

    lines = text.splitlines()
    check_header(path, lines[0].split())

    # Parse rows
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < COLUMNS:
            raise LoopError(f"{path} line {number}: {len(fields)} columns where {COLUMNS} are expected, so the table is truncated")
        if len(fields) > COLUMNS:
            raise LoopError(f"{path} line {number}: garbled line with {len(fields)} columns where {COLUMNS} are expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LoopError(f"{path} line {number}: garbled line {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise LoopError(f"{path} line {number}: NaN or inf in the table")
        rows.append(values)

    if len(rows) < 2:
        raise LoopError(f"{path}: {len(rows)} data rows, the table is truncated")
    data = np.array(rows)
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: the frequencies are not positive and rising")

    step = np.max(np.diff(np.log10(frequency)))
    if step > 1.0 / MIN_POINTS_PER_DECADE:
        raise LoopError(
            f"{path}: the sweep steps {step:.3f} decades at once, "
            f"at least {MIN_POINTS_PER_DECADE} points a decade are needed"
        )

    complex_columns = data[:, 1::2] + 1j * data[:, 2::2]
    table = ProbeTable(path, frequency, *complex_columns.T)
    check_injection(table)
    return table


def check_injection(table):
    # Confirm 1 V across the probe in run 1 and a plain short in run 2
    across = table.vd1 - table.vr1
    scale = np.maximum(1.0, np.maximum(abs(table.vd1), abs(table.vr1)))
    bad = np.nonzero(abs(across - 1.0) > INJECTION_TOLERANCE * scale)[0]
    if bad.size:
        k = bad[0]
        raise LoopError(
            f"{table.path}: run 1 must hold 1 V across the probe, v(d) - v(r) = "
            f"{across[k].real:.4g}{across[k].imag:+.4g}j at {table.frequency[k]:.4g} Hz"
        )

    across = table.vd2 - table.vr2
    scale = np.maximum(1.0, np.maximum(abs(table.vd2), abs(table.vr2)))
    bad = np.nonzero(abs(across) > INJECTION_TOLERANCE * scale)[0]
    if bad.size:
        k = bad[0]
        raise LoopError(
            f"{table.path}: run 2 must hold 0 V across the probe, v(d) - v(r) = "
            f"{abs(across[k]):.4g} V at {table.frequency[k]:.4g} Hz"
        )


def return_ratio(table):
    # Tian's T for this probe, with acv = 1 in run 1 and aci = 1 in run 2. It equals
    # (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -v(d)/v(r) from run 1 and Ti = -i/(1 + i) from run 2.
    numerator = table.vr1 - table.i2
    denominator = 1.0 + table.i2 - table.vr1
    if np.any(denominator == 0):
        k = int(np.nonzero(denominator == 0)[0][0])
        raise LoopError(f"{table.path}: the return ratio is infinite at {table.frequency[k]:.4g} Hz")
    return numerator / denominator


def normalise(phase):
    return phase - 360.0 * np.ceil(phase / 360.0)


def local_curves(frequency, magnitude, phase, step, k):
    # Interpolate dB and phase over log frequency with a cubic through the neighbours of
    # interval k, because straight lines miss crossings near a sharp resonance by degrees
    first, last = max(0, k - 1), min(len(frequency) - 1, k + 2)
    x = np.log(frequency[first : last + 1] / frequency[k])
    unwrapped = phase[k] + np.concatenate([[0.0], np.cumsum(step[k:last])])
    if first < k:
        unwrapped = np.concatenate([[phase[k] - step[first]], unwrapped])
    gain_curve = np.poly1d(np.polyfit(x, magnitude[first : last + 1], len(x) - 1))
    phase_curve = np.poly1d(np.polyfit(x, unwrapped, len(x) - 1))
    return gain_curve, phase_curve, x[k - first + 1]


def crossing(curve, width):
    left, right = curve(0.0), curve(width)
    if left == 0.0 or right == 0.0 or (left > 0.0) == (right > 0.0):
        return min(max(width * left / (left - right), 0.0), width) if left != right else 0.0
    return brentq(curve, 0.0, width)


def margins(frequency, ratio, path):
    # Keep an exact zero of T, which wrdata's nine digits can give far up, off the phase steps
    ratio = np.where(ratio == 0, 1e-300, ratio)
    magnitude = 20.0 * np.log10(abs(ratio))
    phase = normalise(np.degrees(np.angle(ratio)))
    step = np.degrees(np.angle(ratio[1:] / ratio[:-1]))
    above = magnitude >= 0.0

    # Reject loops that the margins cannot describe
    if above.all():
        raise LoopError(
            f"{path}: the return ratio never crosses 0 dB, it stays above "
            f"({magnitude[-1]:.1f} dB at {frequency[-1]:.4g} Hz)"
        )
    if not above.any():
        raise LoopError(
            f"{path}: the return ratio never crosses 0 dB, it stays below "
            f"(highest {magnitude.max():.1f} dB)"
        )
    if above[-1]:
        raise LoopError(
            f"{path}: the return ratio is still at or above 0 dB at the end of the sweep "
            f"({magnitude[-1]:.1f} dB at {frequency[-1]:.4g} Hz)"
        )

    # Find 0 dB crossings
    gain_crossings = []
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        if abs(step[k]) > MAX_CROSSING_STEP_DEG:
            raise LoopError(
                f"{path}: the phase moves {step[k]:.0f} deg between {frequency[k]:.4g} and "
                f"{frequency[k + 1]:.4g} Hz at a 0 dB crossing, the sweep is too coarse"
            )
        gain_curve, phase_curve, width = local_curves(frequency, magnitude, phase, step, k)
        x = crossing(gain_curve, width)
        gain_crossings.append((frequency[k] * math.exp(x), 180.0 + normalise(phase_curve(x))))

    ugf = gain_crossings[-1][0]
    if frequency[-1] < 10.0 * ugf:
        raise LoopError(
            f"{path}: the sweep ends at {frequency[-1]:.4g} Hz, less than a decade past "
            f"the last 0 dB crossing at {ugf:.4g} Hz"
        )

    # Find -180 deg crossings of the normalised phase
    phase_crossings = []
    start = phase[:-1]
    end = start + step
    for k in np.nonzero((start >= -180.0) != (end >= -180.0))[0]:
        gain_curve, phase_curve, width = local_curves(frequency, magnitude, phase, step, k)
        x = crossing(lambda x: phase_curve(x) + 180.0, width)
        phase_crossings.append((frequency[k] * math.exp(x), -gain_curve(x)))

    return Margins(gain_crossings, phase_crossings, ugf)


def gain_at(frequency, ratio, target, path):
    # Interpolate the gain over log frequency, inside the sweep only
    if not frequency[0] <= target <= frequency[-1]:
        raise LoopError(f"{path}: the sweep from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz misses {target:.4g} Hz")
    magnitude = 20.0 * np.log10(np.maximum(abs(ratio), 1e-300))
    return float(np.interp(math.log(target), np.log(frequency), magnitude))


def pair_model(parameters, s):
    gain, dominant, zero, pole, natural, q = parameters
    gain, dominant, natural, q = np.exp([gain, dominant, natural, q])
    return (
        gain / (s + dominant)
        * (1.0 + zero * s) / (1.0 + pole * s)
        * natural**2 / (s**2 + s * natural / q + natural**2)
    )


def fit_pair(frequency, ratio, ugf):
    # Fit around the UGF on a frequency axis scaled to it, and stop where T has fallen
    # to FIT_FLOOR_DB, so that far parasitic poles do not take over the fit
    bottom, top = ugf / FIT_SPAN, ugf * FIT_SPAN
    faint = np.nonzero((frequency > ugf) & (abs(ratio) < 10.0 ** (FIT_FLOOR_DB / 20.0)))[0]
    if faint.size:
        top = min(top, frequency[faint[0]])
    band = (frequency >= bottom) & (frequency <= top)
    if band.sum() < 12:
        return None, "the band around the UGF holds too few points for a pair fit, so no Q is given"
    s = 1j * frequency[band] / ugf
    data = ratio[band]

    def residual(parameters):
        error = np.log(pair_model(parameters, s) / data)
        return np.concatenate([error.real, error.imag])

    # Start from several pair positions because the cost has local minima
    head = max(3, len(data) // 8)
    gain = np.log(np.median(abs(data[:head] * s[:head])))
    lower = [-np.inf, np.log(1e-6), -10.0, 0.0, np.log(1.0 / FIT_SPAN), np.log(0.05)]
    upper = [np.inf, np.log(0.3), 10.0, 10.0, np.log(FIT_SPAN), np.log(100.0)]
    best = None
    for natural in (0.5, 1.0, 2.0, 4.0, 8.0):
        for q in (0.5, 2.0, 6.0):
            start = [gain, np.log(1e-3), 0.0, 1e-3, np.log(natural), np.log(q)]
            result = least_squares(residual, start, bounds=(lower, upper), method="trf", max_nfev=400)
            if best is None or result.cost < best.cost:
                best = result

    # Accept only a close fit with the pair inside the band
    rms_db = NEPER_DB * math.sqrt(2.0 * best.cost / len(data))
    fit = PairFit(np.exp(best.x[5]), np.exp(best.x[4]) * ugf, rms_db)
    if rms_db > FIT_RMS_LIMIT_DB:
        return None, f"no second-order pair fits T near the UGF (rms error {rms_db:.1f} dB), so no Q is given"
    if not (bottom * 1.01 < fit.frequency < top / 1.01):
        return None, f"the fitted pair at {fit.frequency:.4g} Hz lies at or past the edge of the fit band, so no Q is given"

    # Give no Q for two real poles, whose split between the pair and the spare pole is arbitrary
    if fit.q < 0.5:
        return None, f"the non-dominant poles are real (fitted Q {fit.q:.2f}), so there is no complex pair"
    return fit, ""


def check_grid(tables):
    longest = max(tables, key=lambda table: len(table.frequency))
    for table in tables:
        if len(table.frequency) < len(longest.frequency):
            raise LoopError(
                f"{table.path}: {len(table.frequency)} data rows where {longest.path} has "
                f"{len(longest.frequency)}, so the table is truncated"
            )
        if not np.allclose(table.frequency, longest.frequency, rtol=1e-6, atol=0.0):
            raise LoopError(f"{table.path}: the frequencies differ from those in {longest.path}")


def analyse(directory, expected_loads=None, probes=PROBES):
    loads = read_loads(directory)
    if expected_loads is not None and len(loads) != expected_loads:
        raise LoopError(
            f"{os.path.join(directory, 'tian_loads.dat')}: {len(loads)} loads listed "
            f"where the bench sweeps {expected_loads}"
        )

    # Refuse probe files that the load list does not cover
    for name in sorted(os.listdir(directory)):
        match = PROBE_FILE.match(name)
        if match and int(match.group(2)) >= len(loads):
            raise LoopError(f"{os.path.join(directory, name)}: tian_loads.dat has no line for this index")

    tables = {}
    for index in range(len(loads)):
        for probe in probes:
            tables[index, probe] = read_probe(os.path.join(directory, f"tian_{probe}_{index:02d}.dat"))
    check_grid(list(tables.values()))

    results = []
    for index, load in enumerate(loads):
        found, ratios = dict.fromkeys(PROBES), {}
        for probe in probes:
            table = tables[index, probe]
            ratios[probe] = return_ratio(table)
            found[probe] = margins(table.frequency, ratios[probe], table.path)
        if found["fb"] is None:
            results.append(LoadResult(index, load, found["vpt"], None, found["g"], None, "", None, None, None, None))
            continue

        # Fit the pair and read the gains on the main loop alone
        table, ratio = tables[index, "fb"], ratios["fb"]
        pair, note = fit_pair(table.frequency, ratio, found["fb"].ugf)
        gain_10k = gain_at(table.frequency, ratio, RIPPLE_HZ, table.path)
        first = (table.frequency[0], 20.0 * math.log10(max(abs(ratio[0]), 1e-300)), math.degrees(np.angle(ratio[0])))
        results.append(LoadResult(index, load, found["vpt"], found["fb"], found["g"], pair, note, gain_10k, first[1], first[2], first[0]))
    return results


def number(value, digits=4):
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def worst_load(results, probe="vpt"):
    return min(results, key=lambda result: getattr(result, probe).pm)


def figure_lines(results, probes=PROBES):
    lines = []
    if "vpt" in probes:
        worst = worst_load(results)
        lines += [f"pm_min_deg = {worst.vpt.pm:.2f}", f"pm_min_load_ua = {number(worst.load * 1e6)}"]
    if "fb" in probes:
        worst_fb = worst_load(results, "fb")
        lines += [f"fb_pm_min_deg = {worst_fb.fb.pm:.2f}", f"fb_pm_min_load_ua = {number(worst_fb.load * 1e6)}"]
        lines += full_load_lines(results[-1])
    if "g" in probes:
        worst_g = worst_load(results, "g")
        lines += [f"g_pm_min_deg = {worst_g.g.pm:.2f}", f"g_pm_min_load_ua = {number(worst_g.load * 1e6)}"]
    for result in results:
        kk = f"{result.index:02d}"
        lines.append(f"load_ua_{kk} = {number(result.load * 1e6)}")
        for probe in probes:
            found = getattr(result, probe)
            lines.append(f"{probe}_pm_deg_{kk} = {found.pm:.2f}")
            if found.gm is None:
                lines.append(f"{probe} load {kk}: the phase never crosses -180 deg, so there is no gain margin")
            else:
                lines.append(f"{probe}_gm_db_{kk} = {found.gm:.2f}")
            lines.append(f"{probe}_ugf_mhz_{kk} = {number(found.ugf / 1e6)}")
        if "fb" not in probes:
            continue
        if result.pair is None:
            lines.append(f"fb load {kk}: {result.pair_note}")
        else:
            lines.append(f"fb_q_{kk} = {number(result.pair.q, 3)}")
            lines.append(f"fb_fq_mhz_{kk} = {number(result.pair.frequency / 1e6)}")
        lines.append(f"fb_gain_10k_db_{kk} = {result.gain_10k_db:.2f}")
    return lines


def full_load_lines(result):
    # Report the main loop at the heaviest load, which must be the full 10 mA
    if abs(result.load / FULL_LOAD - 1.0) > 0.01:
        return [f"fb full load: the heaviest load is {number(result.load * 1e6)} uA, not 10 mA, so the 10 mA figures are left out"]
    lines = [
        f"fb_ugf_10ma_mhz = {number(result.fb.ugf / 1e6)}",
        f"fb_gain_10k_10ma_db = {result.gain_10k_db:.2f}",
    ]

    # Take the first point as DC only where its phase is still flat
    if abs(result.phase_first_deg) > DC_PHASE_LIMIT_DEG:
        lines.append(
            f"fb full load: the phase at {result.first_hz:.4g} Hz is {result.phase_first_deg:.1f} deg, "
            "so the sweep starts above the dominant pole and the DC gain is left out"
        )
    else:
        lines.append(f"fb_dc_gain_10ma_db = {result.gain_first_db:.2f}")
    return lines


def table_lines(results, probes=PROBES):
    def cell(value, width, form):
        return ("-" if value is None else form.format(value)).rjust(width)

    heading = "  kk   load uA |" + "".join(f"{probe + ' PM':>8}  GM dB  UGF MHz  n |" for probe in probes)
    lines = [heading + ("     Q   fQ MHz" if "fb" in probes else "")]
    for result in results:
        row = f"  {result.index:02d} {number(result.load * 1e6):>9} |"
        for probe in probes:
            found = getattr(result, probe)
            row += cell(found.pm, 8, "{:.1f}") + cell(found.gm, 7, "{:.1f}")
            row += cell(found.ugf / 1e6, 9, "{:.4g}") + cell(len(found.gain_crossings), 3, "{}") + " |"
        pair = result.pair
        if "fb" in probes:
            row += cell(None if pair is None else pair.q, 6, "{:.2f}")
            row += cell(None if pair is None else pair.frequency / 1e6, 9, "{:.4g}")
        lines.append(row)

    for probe in probes:
        worst = worst_load(results, probe)
        lines.append(f"  least {probe} phase margin {getattr(worst, probe).pm:.2f} deg at {number(worst.load * 1e6)} uA")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m schtill.loop",
        description="Phase and gain margins from the Tian probe files of the loop bench.",
    )
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("directory", nargs="?", help="folder with tian_loads.dat and the tian_PROBE_kk.dat files")
    source.add_argument("--bench", action="store_true", help="read $SIGNOFF_DIR as the post step of the loop bench")
    parser.add_argument("--probe", choices=PROBES, help="read this probe alone (default: every probe)")
    arguments = parser.parse_args(argv)
    probes = (arguments.probe,) if arguments.probe else PROBES

    directory, expected = arguments.directory, None
    if arguments.bench:
        directory, expected = os.environ.get("SIGNOFF_DIR", ""), BENCH_LOADS
        if not directory:
            print("loop: SIGNOFF_DIR is not set, so --bench has no run folder to read", file=sys.stderr)
            return 1

    print(f"loop: reading the Tian probe files in {directory}", file=sys.stderr)
    try:
        results = analyse(directory, expected, probes)
    except LoopError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    for line in table_lines(results, probes):
        print(line, file=sys.stderr)
    for line in figure_lines(results, probes):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
