# Layout rule script tests

import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rules"

spec = importlib.util.spec_from_file_location("make_rule_cases", CASES / "make_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]
COUNT = re.compile(r"^rules: (\S+) (\S+): (\d+) violations?(?:, .*)?$")
LOCATION = re.compile(r"^rules:     at \((-?[0-9.]+), (-?[0-9.]+)\) um: (.*)$")


def latchup(x, y, width, height):
    return (x, y, f"N+ area beyond 20 um of a substrate tie, {width:.3f} x {height:.3f} um of it out of reach")


def gap(layer, x, y, distance, space):
    return (x, y, f"{layer} space {distance:.3f} um, needs {space:g} um")


# Violations of each case in order of place (x, y in um), every other rule gives none
EXPECTED = {
    "lub_19um": {},
    "lub_21um": {"LU.b": [latchup(21.5, 0.5, 1.0, 1.0)]},
    "lub_19_5um": {},
    "lub_20_5um": {"LU.b": [latchup(21.25, 0.5, 0.5, 1.0)]},
    "lub_20um": {},
    "lub_20_005um": {"LU.b": [latchup(21.0025, 0.5, 0.005, 1.0)]},
    "lub_two_far": {"LU.b": [latchup(-30.5, 0.5, 1.0, 1.0), latchup(30.5, 0.5, 1.0, 1.0)]},
    "lub_diagonal_near": {},
    "lub_wells": {},
    "lub_pplus_in_nwell": {"LU.b": [latchup(42.0, 0.5, 2.0, 1.0)]},
    "lub_no_tie": {"LU.b": [latchup(1.0, 0.5, 2.0, 1.0)]},
    "lub_digisub_split": {"LU.b": [latchup(31.0, 0.5, 2.0, 1.0), latchup(33.0005, 0.5, 1.999, 1.0)]},
}
for level in range(1, 6):
    space = 0.22 if level == 1 else 0.24
    EXPECTED[f"m{level}_e_at_space"] = {}
    EXPECTED[f"m{level}_e_under_space"] = {
        f"M{level}.e": [gap(f"Metal{level}", 1.0 + (space - 0.005) / 2, 6.0, space - 0.005, space)]}
    EXPECTED[f"m{level}_f_at_space"] = {}
    EXPECTED[f"m{level}_f_under_space"] = {f"M{level}.f": [gap(f"Metal{level}", 12.2975, 18.0, 0.595, 0.6)]}
EXPECTED.update({
    "m1_e_run_1um": {},
    "m1_e_run_1_005um": {"M1.e": [gap("Metal1", 1.1075, 5.5025, 0.215, 0.22)]},
    "m1_e_width_0_3um": {},
    "m1_e_width_0_305um": {"M1.e": [gap("Metal1", 0.4125, 6.0, 0.215, 0.22)]},
    "m2_e_run_1um": {},
    "m2_e_run_1_005um": {"M2.e": [gap("Metal2", 1.1175, 5.5025, 0.235, 0.24)]},
    "m2_e_width_0_39um": {},
    "m2_e_width_0_395um": {"M2.e": [gap("Metal2", 0.5125, 6.0, 0.235, 0.24)]},
    "m2_e_two_gaps": {"M2.e": [gap("Metal2", 1.1175, 2.0, 0.235, 0.24), gap("Metal2", 2.3525, 2.0, 0.235, 0.24)]},
    "m1_f_run_10um": {},
    "m1_f_run_10_005um": {"M1.f": [gap("Metal1", 12.2975, 15.0075, 0.595, 0.6)]},
    "m1_f_width_10um": {},
    "m1_f_width_10_005um": {"M1.f": [gap("Metal1", 10.3025, 18.0, 0.595, 0.6)]},
    "m3_f_run_10um": {},
    "m3_f_run_10_005um": {"M3.f": [gap("Metal3", 12.2975, 15.0075, 0.595, 0.6)]},
    "m3_f_width_10um": {},
    "m3_f_width_10_005um": {"M3.f": [gap("Metal3", 10.3025, 18.0, 0.595, 0.6)]},
    "tm2_at_space": {},
    "tm2_under_space": {"TM2.bR": [gap("TopMetal2", 8.4975, 90.0, 4.995, 5)]},
    "tm2_run_50um": {},
    "tm2_run_50_005um": {"TM2.bR": [gap("TopMetal2", 8.4975, 75.0075, 4.995, 5)]},
    "tm2_width_5um": {},
    "tm2_width_5_005um": {"TM2.bR": [gap("TopMetal2", 7.5025, 90.0, 4.995, 5)]},
    "tm2_inductor": {},
    "hierarchy_fail": {"M2.e": [gap("Metal2", 1.115, 2.0, 0.23, 0.24)]},
})

BROKEN = {
    "missing": "no such file",
    "garbled": "cannot be read as a layout",
    "truncated": "cannot be read as a layout",
    "no_cell": "no top cell in the file",
    "empty_cell": "top cell empty_cell is empty",
    "two_tops": "2 top cells",
    "unused_layer": "no shape on any layer",
}


def report(text):
    print(f"test_rules: {text}", flush=True)


# Draw the cases afresh into a temporary folder, since no GDS is committed
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules")
    report(f"drawing {len(cases.CASES)} cases in {folder}")
    paths = cases.draw_all(str(folder))
    paths["missing"] = str(folder / "missing.gds")
    return paths


def run(*paths):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run(
        [sys.executable, "-m", "schtill.rules", *map(str, paths)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300,
    )
    return result.returncode, result.stdout + result.stderr


def results(output):
    # Collect each file's rules with the places listed under them
    found = {}
    places = None
    for line in output.splitlines():
        match = COUNT.match(line)
        if match:
            places = []
            found.setdefault(match.group(1), {})[match.group(2)] = (int(match.group(3)), places)
            continue
        match = LOCATION.match(line)
        if match:
            assert places is not None, line
            places.append((float(match.group(1)), float(match.group(2)), match.group(3)))
    return found


def test_every_case_is_judged():
    judged = set(EXPECTED) | set(BROKEN) | {"lub_diagonal_far"}
    assert set(cases.CASES) <= judged, sorted(set(cases.CASES) - judged)


@pytest.mark.parametrize("name", list(EXPECTED))
def test_case(drawn, name):
    report(f"checking {name}")
    code, output = run(drawn[name])
    found = results(output).get(f"{name}.gds")
    assert found is not None, output
    assert sorted(found) == sorted(RULES), output

    # Compare the count per rule
    expected = {rule: EXPECTED[name].get(rule, []) for rule in RULES}
    assert {rule: found[rule][0] for rule in RULES} == {rule: len(expected[rule]) for rule in RULES}, output
    assert code == (1 if any(expected.values()) else 0), output

    # Compare every reported place and its text
    for rule, violations in expected.items():
        places = found[rule][1]
        assert len(places) == len(violations), output
        for (x, y, text), (found_x, found_y, found_text) in zip(violations, places):
            assert found_x == pytest.approx(x, abs=0.001) and found_y == pytest.approx(y, abs=0.001), output
            assert found_text == text, output


def test_diagonal_location(drawn):
    # Expect the part out of reach at the far corner of the N+ square. The
    # polygon that stands for the 20 um circle falls short by up to 8 nm, so
    # the place is compared with the exact circle to 10 nm.
    report("locating the violation in lub_diagonal_far")
    code, output = run(drawn["lub_diagonal_far"])
    count, places = results(output)["lub_diagonal_far.gds"]["LU.b"]
    assert code == 1 and count == 1, output

    reach = round(20.5 / math.sqrt(2), 3)
    left = 1 + math.sqrt(20.0 ** 2 - reach ** 2)
    middle = (left + 1 + reach) / 2
    x, y, _ = places[0]
    assert x == pytest.approx(middle, abs=0.01) and y == pytest.approx(middle, abs=0.01), output


@pytest.mark.parametrize("name", list(BROKEN))
def test_broken_input_fails(drawn, name):
    report(f"running on the broken input {name}")
    code, output = run(drawn[name])
    assert code == 1, output
    assert f"{name}.gds: FAIL, {BROKEN[name]}" in output, output
    assert "0 of 1 files pass" in output, output


def test_notes(drawn):
    report("checking the notes on empty layers and rules with nothing to judge")
    _, output = run(drawn["lub_19um"])
    assert "lub_19um.gds LU.b: 0 violations, 1 N+ area and 1 tie measured" in output, output
    assert "lub_19um.gds M1.e: 0 violations, Metal1 is empty, nothing to measure" in output, output
    assert "lub_19um.gds TM2.bR: 0 violations, TopMetal2 is empty, nothing to measure" in output, output

    _, output = run(drawn["m2_e_at_space"])
    assert "m2_e_at_space.gds LU.b: 0 violations, no N+ area outside a well, nothing to measure" in output, output
    assert "m2_e_at_space.gds M2.e: 0 violations, 2 lines wider than 0.39 um measured" in output, output
    assert "m2_e_at_space.gds M2.f: 0 violations, no Metal2 line wider than 10 um" in output, output

    _, output = run(drawn["lub_no_tie"])
    assert "lub_no_tie.gds LU.b: 1 violation, no substrate tie in the cell" in output, output


def test_several_files(drawn):
    report("running on two clean files")
    code, output = run(drawn["lub_19um"], drawn["m2_e_at_space"])
    assert code == 0 and "2 of 2 files pass" in output, output

    report("running on a clean, a failing and a missing file")
    code, output = run(drawn["lub_19um"], drawn["m2_e_under_space"], drawn["missing"])
    assert code == 1 and "1 of 3 files pass" in output, output
    assert results(output)["m2_e_under_space.gds"]["M2.e"][0] == 1, output
    assert "missing.gds: FAIL, no such file" in output, output
