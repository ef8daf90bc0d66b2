# Loop margin script tests

import filecmp
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import control
import numpy as np
import pytest
from scipy.optimize import brentq

from schtill import loop

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "loop"
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+)$")

spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

s = control.tf("s")
pair = cases.pair
SWEEP = cases.sweep(1e3, 1e9, 40)


def notch(natural, q):
    return (s**2 + s * natural / q + natural**2) / natural**2


# Shapes of T, with s scaled so that 1 stands for 1 MHz
KNOWN = 1 / (s + 1e-3) * pair(2.5, 1.2) * (1 - s / 20) / (1 + s / 15)
THREE_CROSSINGS = 1 / s * pair(3, 4)
WRAPPING = 100 / (1 + s) ** 8
PM_WORST_FIRST = 300 / (s * (1 + s / 0.3) ** 2) * notch(2, 5)
GM_WORST_FIRST = 0.5 / (s * (1 + s) ** 2) * notch(2, 3) * pair(3, 3)
GM_WORST_LAST = 0.5 / (s * (1 + s) ** 2) * notch(2, 3) * pair(3, 6)


def report(text):
    print(f"test_loop: {text}", flush=True)


def reference(evaluate, start=1e2, stop=1e10):
    # Margins straight from T on a fine grid, refined by root finding, without the script
    frequency = np.logspace(math.log10(start), math.log10(stop), 40001)
    ratio = evaluate(frequency)

    def at(x):
        return evaluate(np.array([math.exp(x)]))[0]

    gain, phase = [], []
    magnitude = np.log(abs(ratio))
    for k in np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]:
        x = brentq(lambda x: math.log(abs(at(x))), math.log(frequency[k]), math.log(frequency[k + 1]))
        angle = math.degrees(np.angle(at(x)))
        gain.append((math.exp(x), 180.0 + (angle - 360.0 if angle > 0 else angle)))

    # A -180 deg crossing of the normalised phase is a crossing of the negative real axis
    negative = (ratio.real[:-1] < 0) & (ratio.real[1:] < 0)
    for k in np.nonzero(negative & (np.sign(ratio.imag[:-1]) != np.sign(ratio.imag[1:])))[0]:
        x = brentq(lambda x: at(x).imag / abs(at(x)), math.log(frequency[k]), math.log(frequency[k + 1]))
        phase.append((math.exp(x), -20.0 * math.log10(abs(at(x)))))
    return gain, phase


def reference_of(ratio):
    return reference(lambda frequency: cases.respond(ratio, frequency))


def write_case(directory, ratios, loads=None, frequency=SWEEP, **model):
    loads = loads if loads is not None else [1e-5 * index for index in range(len(ratios))]
    cases.write_set(str(directory), frequency, loads, ratios, **model)
    return directory


def measure(ratio, tmp_path, name="case", frequency=SWEEP, **model):
    directory = write_case(tmp_path / name, [(ratio, ratio, ratio)], frequency=frequency, **model)
    return loop.analyse(str(directory))[0]


def run_cli(*arguments, env=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    environment.update(env or {})
    return subprocess.run(
        [sys.executable, "-m", "schtill.loop", *map(str, arguments)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300,
    )


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        assert match or "=" not in line, f"stray line in the figure format: {line!r}"
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# Tian formula against ngspice
def analytic_ratio(frequency, load_resistance):
    # Loaded loop gain of tian_check.sp, one break or the other
    s = 2j * np.pi * frequency
    load = 1 / (1 / load_resistance + s * 141e-12)
    receiver = 1 / (1 / 6e3 + s * 10.6e-12)
    gate = 1 / (1 / 1.5e3 + s * 44.7e-9)
    return 1000 * 0.5 * gate / (gate + 1e3) * receiver / (receiver + 2e3) * load / (load + 1e3)


def test_tian_formula_against_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH, so the Tian formula cannot be checked"
    shutil.copy(CASES / "tian_check.sp", tmp_path)
    report("running ngspice on tian_check.sp")
    run = subprocess.run(["ngspice", "-b", "tian_check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]

    tolerance = 1e-5
    for index, resistance in ((0, 3e3), (1, 1e3)):
        for probe in loop.PROBES:
            table = loop.read_probe(str(tmp_path / f"tian_{probe}_{index:02d}.dat"))
            expected = analytic_ratio(table.frequency, resistance)
            ratio = loop.return_ratio(table)

            # Compare where T stands clear of the print precision of wrdata
            clear = abs(expected) > 1e-3
            error = abs(ratio[clear] / expected[clear] - 1)
            report(f"load {index:02d} {probe}: largest relative error of T {error.max():.2e}")
            assert error.max() < tolerance

            # Show that a wrong sign, a factor of 2 or one injection alone misses by far more
            wrong = {
                "inverted sign": -ratio,
                "twice": 2 * ratio,
                "half": ratio / 2,
                "voltage injection alone": -table.vd1 / table.vr1,
                "current injection alone": -table.i2 / (1 + table.i2),
            }
            near = np.argmin(abs(abs(expected) - 1))
            for name, value in wrong.items():
                miss = abs(value[near] / expected[near] - 1)
                assert miss > 100 * tolerance, f"{name} is not told apart from the right T"

    # Margins through the command line against the analytic loop
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    for index, resistance in ((0, 3e3), (1, 1e3)):
        gain, phase = reference(lambda frequency: analytic_ratio(frequency, resistance), 10, 1e10)
        for probe in loop.PROBES:
            assert found[f"{probe}_pm_deg_{index:02d}"] == pytest.approx(min(pm for _, pm in gain), abs=0.02)
            assert found[f"{probe}_gm_db_{index:02d}"] == pytest.approx(min(gm for _, gm in phase), abs=0.02)
            assert found[f"{probe}_ugf_mhz_{index:02d}"] == pytest.approx(gain[-1][0] / 1e6, rel=1e-3)
    assert found["pm_min_load_ua"] == 400.0


# Known margin and Q
def test_probe_model_round_trip(tmp_path):
    frequency = SWEEP
    expected = cases.respond(KNOWN, frequency)
    path = tmp_path / "tian_fb_00.dat"
    columns = cases.probe_columns(expected, 1e4, 1e5, 2e-6)
    cases.write_probe(str(path), frequency, columns, "fb")
    ratio = loop.return_ratio(loop.read_probe(str(path)))
    clear = abs(expected) > 1e-2
    assert np.max(abs(ratio[clear] / expected[clear] - 1)) < 1e-6


def test_known_margin_and_q(tmp_path):
    gain, phase = reference_of(KNOWN)
    pm, ugf, gm = gain[-1][1], gain[-1][0], phase[0][1]
    report(f"reference: PM {pm:.2f} deg at {ugf / 1e6:.4f} MHz, GM {gm:.2f} dB, Q 1.2 at 2.5 MHz")

    result = measure(KNOWN, tmp_path, driver=1e4, receiver=1e5, reverse=2e-6)
    tolerance = {"pm": 0.1, "gm": 0.05, "ugf": 2e-3, "q": 0.1}
    assert result.fb.pm == pytest.approx(pm, abs=tolerance["pm"])
    assert result.fb.gm == pytest.approx(gm, abs=tolerance["gm"])
    assert result.fb.ugf == pytest.approx(ugf, rel=tolerance["ugf"])
    assert result.pair.q == pytest.approx(1.2, rel=tolerance["q"])
    assert result.pair.frequency == pytest.approx(2.5e6, rel=tolerance["q"])

    # Show that twice the gain and the inverted sign each miss the tolerances
    double = measure(2 * KNOWN, tmp_path, "double", driver=1e4, receiver=1e5, reverse=2e-6)
    report(f"twice the gain: PM {double.fb.pm:.2f} deg, UGF {double.fb.ugf / 1e6:.4f} MHz")
    assert abs(double.fb.pm - pm) > 10 * tolerance["pm"]
    assert abs(double.fb.ugf / ugf - 1) > 10 * tolerance["ugf"]

    inverted = measure(-KNOWN, tmp_path, "inverted", driver=1e4, receiver=1e5, reverse=2e-6)
    report(f"inverted sign: PM {inverted.fb.pm:.2f} deg, pair {inverted.pair or inverted.pair_note}")
    assert abs(inverted.fb.pm - pm) > 10 * tolerance["pm"]
    assert inverted.pair is None or abs(inverted.pair.q / 1.2 - 1) > tolerance["q"]


def test_pair_fit_with_parasitic_poles(tmp_path):
    # Two poles that the fit model lacks, and an RHP zero
    ratio = 1 / (s + 1e-3) * pair(2.5, 1.2) * (1 - s / 20) / ((1 + s / 40) * (1 + s / 60))
    result = measure(ratio, tmp_path)
    report(f"pair with parasitics: Q {result.pair.q:.3f} at {result.pair.frequency / 1e6:.3f} MHz")
    assert result.pair.q == pytest.approx(1.2, rel=0.1)
    assert result.pair.frequency == pytest.approx(2.5e6, rel=0.1)


# Crossings, wrapping and the worst of several
def test_three_crossing_resonance(tmp_path):
    gain, _ = reference_of(THREE_CROSSINGS)
    result = measure(THREE_CROSSINGS, tmp_path)
    measured = [pm for _, pm in result.fb.gain_crossings]
    report(f"three crossings: PM {', '.join(f'{pm:.2f}' for pm in measured)} deg")
    assert measured == pytest.approx([pm for _, pm in gain], abs=0.2)

    # The first crossing alone would pass, the last one does not
    assert measured[0] > 60
    assert result.fb.pm == pytest.approx(measured[-1]) and result.fb.pm < 0
    assert result.vpt.pm < 0
    assert result.pair.q == pytest.approx(4, rel=0.1)
    assert result.pair.frequency == pytest.approx(3e6, rel=0.1)


def test_phase_wraps_past_180_and_360(tmp_path):
    gain, phase = reference_of(WRAPPING)
    frequency = np.logspace(2, 8, 6001)
    unwrapped = np.degrees(np.unwrap(np.angle(cases.respond(WRAPPING, frequency))))
    crossing_phase = np.interp(gain[0][0], frequency, unwrapped)
    assert crossing_phase < -360, "the case must cross 0 dB past -360 deg"

    result = measure(WRAPPING, tmp_path)
    report(f"wrapping: unwrapped phase {crossing_phase:.1f} deg at 0 dB, PM {result.fb.pm:.2f} deg")
    assert result.fb.pm == pytest.approx(180 + crossing_phase + 360, abs=0.1)
    assert result.fb.pm == pytest.approx(gain[0][1], abs=0.1)
    assert [gm for _, gm in result.fb.phase_crossings] == pytest.approx([gm for _, gm in phase], abs=0.05)
    assert len(result.fb.phase_crossings) == 2
    assert result.fb.gm < 0


# The Q = 6 peak needs 80 points a decade to hold the GM within 0.2 dB
@pytest.mark.parametrize(
    "name, ratio, kind, position, density",
    [
        ("pm worst first", PM_WORST_FIRST, "pm", 0, 40),
        ("pm worst last", THREE_CROSSINGS, "pm", -1, 40),
        ("gm worst first", GM_WORST_FIRST, "gm", 0, 40),
        ("gm worst last", GM_WORST_LAST, "gm", -1, 80),
    ],
)
def test_worst_crossing_in_either_order(tmp_path, name, ratio, kind, position, density):
    gain, phase = reference_of(ratio)
    expected = [value for _, value in (gain if kind == "pm" else phase)]
    result = measure(ratio, tmp_path, frequency=cases.sweep(1e3, 1e9, density))
    crossings = result.fb.gain_crossings if kind == "pm" else result.fb.phase_crossings
    measured = [value for _, value in crossings]
    report(f"{name}: {', '.join(f'{value:.2f}' for value in measured)}")

    assert len(measured) >= 2 and len(set(np.round(measured, 1))) == len(measured)
    assert measured == pytest.approx(expected, abs=0.2)
    assert min(measured) == measured[position]
    assert getattr(result.fb, kind) == pytest.approx(measured[position])


PREFIX = {"vpt": "", "fb": "fb_", "g": "g_"}


@pytest.mark.parametrize("probe", loop.PROBES)
@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_worst_load_in_either_order(tmp_path, probe, order):
    steady = 1 / (s + 1e-3) * pair(4, 0.8)
    shaky = 1 / (s + 1e-3) * pair(2, 1.5)
    first = tuple(shaky if name == probe else steady for name in loop.PROBES)
    ratios = [first, (steady,) * 3, (steady,) * 3]
    if order == "worst last":
        ratios.reverse()
    write_case(tmp_path, ratios, loads=[0.0, 1e-5, 1e-2])

    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    prefix = PREFIX[probe]
    shaky_pm = reference_of(shaky)[0][-1][1]
    report(f"{probe}, {order}: {prefix}pm_min_deg {found[prefix + 'pm_min_deg']} at {found[prefix + 'pm_min_load_ua']} uA")
    assert found[prefix + "pm_min_deg"] == pytest.approx(shaky_pm, abs=0.1)
    assert found[prefix + "pm_min_load_ua"] == (0.0 if order == "worst first" else 10000.0)
    assert found[f"{probe}_pm_deg_01"] > found[prefix + "pm_min_deg"] + 10
    for other in loop.PROBES:
        if other != probe:
            assert found[PREFIX[other] + "pm_min_deg"] > found[prefix + "pm_min_deg"] + 10


# Command line
def test_committed_cases_are_current(tmp_path):
    cases.main(str(tmp_path))
    for name in sorted(os.listdir(CASES / "good")):
        assert filecmp.cmp(CASES / "good" / name, tmp_path / "good" / name, shallow=False), name


def test_command_line_output(tmp_path):
    result = run_cli(CASES / "good")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    names = ["pm_min_deg", "pm_min_load_ua", "fb_pm_min_deg", "fb_pm_min_load_ua", "g_pm_min_deg", "g_pm_min_load_ua"]
    for kk in ("00", "01"):
        names += [f"load_ua_{kk}"]
        names += [f"{probe}_{figure}_{kk}" for probe in loop.PROBES for figure in ("pm_deg", "gm_db", "ugf_mhz")]
        names += [f"fb_q_{kk}", f"fb_fq_mhz_{kk}", f"fb_gain_10k_db_{kk}"]
    assert sorted(found) == sorted(names)
    assert "the heaviest load is 1000 uA, not 10 mA" in result.stdout

    frequency, loads, ratios = cases.good_case()
    for index, probes in enumerate(ratios):
        for probe, ratio in zip(loop.PROBES, probes):
            gain, phase = reference_of(ratio)
            assert found[f"{probe}_pm_deg_{index:02d}"] == pytest.approx(min(pm for _, pm in gain), abs=0.3)
            assert found[f"{probe}_gm_db_{index:02d}"] == pytest.approx(min(gm for _, gm in phase), abs=0.1)
    assert found["load_ua_01"] == 1000
    assert found["fb_q_00"] == pytest.approx(1.2, rel=0.1)
    assert found["fb_fq_mhz_01"] == pytest.approx(4.0, rel=0.1)
    assert found["pm_min_deg"] == found["vpt_pm_deg_00"]
    assert found["g_pm_min_deg"] == found["g_pm_deg_00"]
    assert found["g_pm_min_deg"] < found["fb_pm_min_deg"] < found["pm_min_deg"]
    assert "least vpt phase margin" in result.stderr and "least g phase margin" in result.stderr


def test_missing_figures_are_sentences(tmp_path):
    # Two real poles: no -180 deg crossing and no complex pair
    ratio = 1 / (s + 1e-3) / (1 + s / 3)
    write_case(tmp_path, [(ratio, ratio, ratio)])
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert "vpt_gm_db_00" not in found and "fb_gm_db_00" not in found
    assert "fb_q_00" not in found and "fb_fq_mhz_00" not in found
    assert "vpt load 00: the phase never crosses -180 deg" in result.stdout
    assert "fb load 00: " in result.stdout


def test_bench_mode_reads_signoff_dir(tmp_path):
    ratio = 1 / (s + 1e-3) * pair(3, 0.9)
    loads = [0.0] + list(np.logspace(-5, -2, 20))
    write_case(tmp_path, [(ratio * (1 + 0.01 * index), ratio, ratio) for index in range(21)], loads=loads)
    report("running --bench on 21 loads")
    result = run_cli("--bench", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert all(f"fb_q_{kk:02d}" in found for kk in range(21))
    assert found["load_ua_20"] == 10000
    assert found["pm_min_load_ua"] == 10000


# One probe at a time, as the loop benches run it
@pytest.mark.parametrize("probe", loop.PROBES)
def test_one_probe_alone(tmp_path, probe):
    ratio = 1 / (s + 1e-3) * pair(3, 0.9)
    write_case(tmp_path, [(ratio, 2 * ratio, 3 * ratio), (2 * ratio, ratio, ratio)], loads=[0.0, 10e-3])
    others = [name for name in loop.PROBES if name != probe]
    for other in others:
        for index in range(2):
            os.remove(tmp_path / f"tian_{other}_{index:02d}.dat")
    report(f"{probe} probe alone, {' and '.join(others)} files removed")

    result = run_cli(tmp_path, "--probe", probe)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["load_ua_01"] == 10000
    for other in others:
        assert not [name for name in found if name.startswith(other + "_")]
    summary = sorted(name for name in found if not re.search(r"_\d\d$", name))
    if probe == "fb":
        assert "pm_min_deg" not in found and "fb_q_00" in found and "fb_ugf_10ma_mhz" in found
        assert "fb_pm_min_deg" in summary and "g_pm_min_deg" not in summary
    else:
        assert summary == [PREFIX[probe] + "pm_min_deg", PREFIX[probe] + "pm_min_load_ua"]

    # Reading every probe needs every set of files
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert f"tian_{others[0]}_00.dat: file is missing" in result.stderr


# Main loop figures at 10 mA
def full_load_case(tmp_path, ratio, frequency=SWEEP):
    write_case(tmp_path, [(ratio, ratio, ratio), (ratio, 2 * ratio, ratio)], loads=[0.0, 10e-3], frequency=frequency)
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    return result, figures(result.stdout)


def test_full_load_figures(tmp_path):
    # 60 dB to a pole at 10 kHz, then a pair at 3 MHz: -3 dB plus 6 dB at 10 kHz
    ratio = 1000 / (1 + s / 0.01) * pair(3, 0.7)
    result, found = full_load_case(tmp_path, ratio, frequency=cases.sweep(10, 1e9, 40))
    gain, _ = reference(lambda frequency: 2 * cases.respond(ratio, frequency), start=10)
    report(f"full load: UGF {found['fb_ugf_10ma_mhz']} MHz, {found['fb_gain_10k_10ma_db']} dB at 10 kHz")
    assert found["fb_ugf_10ma_mhz"] == pytest.approx(gain[-1][0] / 1e6, rel=2e-3)
    assert found["fb_gain_10k_10ma_db"] == pytest.approx(20 * math.log10(2000 / math.sqrt(2)), abs=0.05)
    assert found["fb_dc_gain_10ma_db"] == pytest.approx(20 * math.log10(2000), abs=0.05)
    assert found["fb_gain_10k_db_00"] == pytest.approx(20 * math.log10(1000 / math.sqrt(2)), abs=0.05)


def test_dc_gain_needs_a_flat_start(tmp_path):
    # A pole at 100 Hz leaves the phase at 1 kHz far from DC
    ratio = 1e5 / (1 + s / 1e-4) * pair(3, 0.7)
    result, found = full_load_case(tmp_path, ratio)
    assert "fb_dc_gain_10ma_db" not in found
    assert "so the sweep starts above the dominant pole" in result.stdout
    assert "fb_gain_10k_10ma_db" in found


# Broken inputs
def edit_line(path, number, change):
    lines = path.read_text().splitlines(keepends=True)
    lines[number] = change(lines[number])
    path.write_text("".join(lines))


def garble(directory):
    edit_line(directory / "tian_vpt_01.dat", 40, lambda line: line.replace("e-0", "e-0x", 1))


def drop_columns(directory):
    edit_line(directory / "tian_fb_00.dat", 60, lambda line: " ".join(line.split()[:-2]) + "\n")


def drop_rows(directory):
    path = directory / "tian_fb_01.dat"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-12]))


def cut_mid_line(directory):
    path = directory / "tian_vpt_00.dat"
    text = path.read_text()
    path.write_text(text[: len(text) - 40])


def put_nan(directory):
    edit_line(directory / "tian_fb_00.dat", 30, lambda line: line.replace(line.split()[5], "nan", 1))


def put_inf(directory):
    edit_line(directory / "tian_vpt_01.dat", 30, lambda line: line.replace(line.split()[3], "inf", 1))


def remove(name):
    return lambda directory: (directory / name).unlink()


def drop_header(directory):
    path = directory / "tian_vpt_00.dat"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[1:]))


def short_load_list(directory):
    path = directory / "tian_loads.dat"
    path.write_text(path.read_text().splitlines(keepends=True)[0])


def swap_run(directory):
    # Write run 2 where run 1 belongs, as a deck with the sources swapped would
    path = directory / "tian_fb_01.dat"
    lines = path.read_text().splitlines(keepends=True)
    swapped = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        swapped.append(" ".join(fields[:1] + fields[7:] + fields[1:7]) + "\n")
    path.write_text("".join(swapped))


BROKEN = [
    ("missing probe file", remove("tian_fb_01.dat"), "tian_fb_01.dat: file is missing"),
    ("missing load list", remove("tian_loads.dat"), "tian_loads.dat: file is missing"),
    ("garbled line", garble, "garbled line"),
    ("fewer columns", drop_columns, "columns where 13 are expected, so the table is truncated"),
    ("fewer rows", drop_rows, "so the table is truncated"),
    ("cut mid-line", cut_mid_line, "ends in the middle of a line"),
    ("nan", put_nan, "NaN or inf"),
    ("inf", put_inf, "NaN or inf"),
    ("no header", drop_header, "first line must name frequency"),
    ("short load list", short_load_list, "tian_loads.dat has no line for this index"),
    ("runs swapped", swap_run, "run 1 must hold 1 V across the probe"),
]


@pytest.mark.parametrize("name, breakage, message", BROKEN, ids=[case[0] for case in BROKEN])
def test_broken_files_fail(tmp_path, name, breakage, message):
    directory = tmp_path / "good"
    shutil.copytree(CASES / "good", directory)
    breakage(directory)
    result = run_cli(directory)
    report(f"{name}: {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode != 0
    assert message in result.stderr.strip().splitlines()[-1]
    assert not figures(result.stdout)


LOOPS = [
    ("never crosses, stays below", 0.5 / (1 + s), SWEEP, "never crosses 0 dB, it stays below"),
    ("never crosses, stays above", 1e3 / (1 + s / 1e-3), cases.sweep(1e3, 1e5, 40), "never crosses 0 dB, it stays above"),
    ("above 0 dB at the end", THREE_CROSSINGS, cases.sweep(1e3, 3e6, 40), "still at or above 0 dB at the end"),
    ("sweep ends too soon", KNOWN, cases.sweep(1e3, 8e6, 40), "less than a decade past the last 0 dB crossing"),
]


@pytest.mark.parametrize("name, ratio, frequency, message", LOOPS, ids=[case[0] for case in LOOPS])
def test_unmeasurable_loops_fail(tmp_path, name, ratio, frequency, message):
    write_case(tmp_path, [(ratio, ratio, ratio)], frequency=frequency)
    with pytest.raises(loop.LoopError, match=re.escape(message)):
        loop.analyse(str(tmp_path))

    result = run_cli(tmp_path)
    report(f"{name}: {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode != 0
    assert "tian_vpt_00.dat" in result.stderr and message in result.stderr
    assert not figures(result.stdout)


def test_bench_mode_needs_signoff_dir():
    result = run_cli("--bench")
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_bench_mode_needs_every_load():
    result = run_cli("--bench", env={"SIGNOFF_DIR": str(CASES / "good")})
    assert result.returncode != 0
    assert "2 loads listed where the bench sweeps 21" in result.stderr
