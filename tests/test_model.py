# Model bench tests

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from schtill import model

FREQUENCY = np.logspace(2, 9, 71)
THERMAL_VOLTAGE = 0.025852

# A half-cell near the drawn one: gm of the diode, Rf, drain conductance and capacitance,
# input capacitance and output gm
HALF_CELL = np.array([46e-6, 90e3, 0.8e-6, 55e-15, 28e-15, 70e-6])
PASS_LAW = [2.4e-4, 0.575, 1.33, 0.002, 0.014, 0.004]


def report(text):
    print(f"test_model: {text}", flush=True)


def half_cell_data(parameters=HALF_CELL):
    y_in, y_out = model.half_cell_response(parameters, FREQUENCY)
    return FREQUENCY, y_in, y_out


def band(frequency, *arrays):
    keep = (frequency >= model.HALF_CELL_BAND[0]) & (frequency <= model.HALF_CELL_BAND[1])
    return [frequency[keep]] + [np.asarray(array)[keep] for array in arrays]


def pass_sweep(law=PASS_LAW):
    vsg, vsd = np.meshgrid(np.arange(0.3, 1.4, 0.01), np.arange(0.1, 0.9, 0.1))
    vsg, vsd = vsg.ravel(), vsd.ravel()
    return vsg, vsd, model.pass_current(law, vsg, vsd, THERMAL_VOLTAGE)


# Half-cell fit

def test_half_cell_fit_recovers_known_cell():
    report("fitting a half-cell with a known answer")
    frequency, y_in, y_out = half_cell_data()
    found = model.fit_half_cell(frequency, y_in, y_out)
    f, y_in, y_out = band(frequency, y_in, y_out)
    assert model.check_half_cell(found, f, y_in, y_out) < 1e-3

    # Compare the figures that the loop sees: Ra, gmf and the drain pole
    gma, rf, gd, cd, cin, gmb = HALF_CELL
    for name, expected, value in (
        ("input conductance", y_in[0].real, model.half_cell_response(found, [1e3])[0][0].real),
        ("gmf", abs(y_out[0]), abs(model.half_cell_response(found, [1e3])[1][0])),
        ("input capacitance", cin, found[4]),
    ):
        assert value == pytest.approx(expected, rel=0.01), name


@pytest.mark.parametrize("index,name", [(0, "gma"), (5, "gmb"), (3, "cd")])
def test_half_cell_check_fails_on_factor_of_two(index, name):
    report(f"doubling {name} must fail the half-cell check")
    frequency, y_in, y_out = half_cell_data()
    wrong = HALF_CELL.copy()
    wrong[index] *= 2
    f, y_in, y_out = band(frequency, y_in, y_out)
    with pytest.raises(model.ModelError, match="misses its block data"):
        model.check_half_cell(wrong, f, y_in, y_out)


def test_half_cell_fit_fails_on_inverted_sign():
    report("a half-cell that pushes G down must fail")
    frequency, y_in, y_out = half_cell_data()
    with pytest.raises(model.ModelError, match="inverted sign"):
        model.fit_half_cell(frequency, y_in, -y_out)


@pytest.mark.parametrize("which", ["input", "output"])
def test_half_cell_check_takes_the_worse_response(which):
    report(f"a 10% error in the {which} admittance alone must fail")
    frequency, y_in, y_out = half_cell_data()
    f, y_in, y_out = band(frequency, y_in, y_out)
    if which == "input":
        y_in = y_in * 1.1
    else:
        y_out = y_out * 1.1
    with pytest.raises(model.ModelError, match="misses its block data"):
        model.check_half_cell(HALF_CELL, f, y_in, y_out)


# Pass device law

def test_pass_fit_recovers_known_law():
    report("fitting the pass device law to a known sweep")
    vsg, vsd, current = pass_sweep()
    found = model.fit_pass(vsg, vsd, current, THERMAL_VOLTAGE)
    for vsg_op, vsd_op in ((0.70, 0.6), (1.00, 0.6), (1.10, 0.3)):
        expected = model.pass_small_signal(PASS_LAW, vsg_op, vsd_op, THERMAL_VOLTAGE)
        gm, gds = model.pass_small_signal(found, vsg_op, vsd_op, THERMAL_VOLTAGE)
        assert gm == pytest.approx(expected[0], rel=0.01)
        assert gds == pytest.approx(expected[1], rel=0.02)


def test_pass_check_fails_on_factor_of_two():
    report("a pass gm off by a factor of 2 must fail")
    gm, _ = model.pass_small_signal(PASS_LAW, 0.7, 0.6, THERMAL_VOLTAGE)
    assert model.check_close("gm", gm, gm, model.PASS_GM_LIMIT) == pytest.approx(0.0)
    for factor in (2.0, 0.5):
        with pytest.raises(model.ModelError, match="apart"):
            model.check_close("gm", gm * factor, gm, model.PASS_GM_LIMIT)


def test_pass_fit_fails_on_sparse_sweep():
    report("a pass sweep with too few points must fail")
    with pytest.raises(model.ModelError, match="too few points"):
        model.fit_pass([0.7, 0.8], [0.6, 0.6], [1e-3, 2e-3], THERMAL_VOLTAGE)


# Switch, signs and the margin difference

def test_switch_fit_recovers_known_curve():
    report("fitting the C_N1b switch against load")
    currents = np.array([1.2e-4, 3.2e-4, 1.02e-3, 3.02e-3, 1.002e-2])
    off, on, middle, steep = 5e-6, 2.7e-4, 6e-4, 4.0
    conductance = off + on / (1.0 + (currents / middle) ** steep)
    found = model.fit_switch(currents, conductance, off)
    assert found[0] == pytest.approx(on, rel=0.01)
    assert found[1] == pytest.approx(middle, rel=0.01)
    assert found[2] == pytest.approx(steep, rel=0.01)


def test_switch_fit_fails_on_negative_conductance():
    report("a negative switch conductance must fail")
    with pytest.raises(model.ModelError, match="not positive"):
        model.fit_switch([1e-4, 1e-3, 1e-2], [1e-4, -1e-5, 5e-6], 5e-6)


@pytest.mark.parametrize("value,sign", [(-3e-5, 1), (3e-5, -1), (0.0, 1)])
def test_sign_check_fails(value, sign):
    report(f"{value} where the sign must be {sign} must fail")
    with pytest.raises(model.ModelError, match="where the loop needs it"):
        model.check_sign("gm2", value, sign)


@pytest.mark.parametrize("first,second", [(50.0, 56.5), (56.5, 50.0)])
def test_pm_error_is_absolute_in_both_orders(first, second):
    report(f"margin difference of {first} and {second} deg")
    assert model.pm_error(first, second) == pytest.approx(6.5)


# Simulation output

def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


def core_log(skip=None, vout=1.2):
    lines = []
    for load in model.LOADS:
        if load == skip:
            continue
        lines.append(f"load {load:.6g}")
        for node in model.CORE_NODES:
            value = vout if node == "vout" else 0.9
            lines.append(f"v({node}) = {value:.10e}")
    return "\n".join(lines) + "\n"


def test_core_ops_read_back():
    report("reading a complete operating point log")
    ops = model.read_core_ops(core_log())
    assert ops[1e-3]["g"] == pytest.approx(0.9)


@pytest.mark.parametrize("text,match", [
    (core_log(skip=1e-3), "missing or incomplete"),
    (core_log(vout=0.05), "does not regulate"),
    (core_log().replace("v(g) = 9.0000000000e-01", "v(g) = nan", 1), "NaN"),
    (core_log().replace("v(xcore.x) = 9.0000000000e-01", "v(xcore.x) = 9.0e-0x", 1), "garbled"),
    ("", "missing or incomplete"),
])
def test_core_ops_fail_on_bad_log(text, match):
    report(f"a bad operating point log must fail ({match})")
    with pytest.raises(model.ModelError, match=match):
        model.read_core_ops(text)


def table(rows=5, columns=3):
    header = " frequency" + " v" * (columns - 1)
    body = "\n".join(" ".join(f"{1e3 * (k + 1) if c == 0 else 1e-6:.6e}" for c in range(columns)) for k in range(rows))
    return header + "\n" + body + "\n"


def test_table_reads_good_file(tmp_path):
    report("reading a well-formed wrdata table")
    data = model.read_table(write(tmp_path / "y.dat", table()), 3)
    assert data.shape == (5, 3)


@pytest.mark.parametrize("text,match", [
    (table()[:-10], "truncated"),
    (table().replace("1.000000e-06", "1.0000x0e-06", 1), "garbled"),
    (table().replace("1.000000e-06 ", "", 1), "columns"),
    (table(rows=1), "truncated"),
    ("", "empty"),
])
def test_table_fails_on_bad_file(tmp_path, text, match):
    report(f"a bad wrdata table must fail ({match})")
    with pytest.raises(model.ModelError, match=match):
        model.read_table(write(tmp_path / "y.dat", text), 3)


def test_table_fails_on_missing_file(tmp_path):
    report("a missing wrdata table must fail")
    with pytest.raises(model.ModelError, match="missing"):
        model.read_table(str(tmp_path / "absent.dat"), 3)


def test_admittances_fail_on_missing_run(tmp_path):
    report("a block folder without its AC runs must fail")
    with pytest.raises(model.ModelError, match="missing"):
        model.read_admittances(str(tmp_path), "schtill_pass", model.LOADS)


@pytest.mark.parametrize("text,match", [
    ("vout_dc = 1.2\n", "no gain at 1 MHz"),
    ("gain_1m = -3.0\n", "no operating point"),
    ("vout_dc = 0.02\ngain_1m = -3.0\n", "does not regulate"),
    ("vout_dc = 1.2\ngain_1m = abc\n", "garbled"),
])
def test_psr_fails_on_bad_log(text, match):
    report(f"a bad psr log must fail ({match})")
    with pytest.raises(model.ModelError, match=match):
        model.read_psr(text)


def test_psr_reads_rejection():
    report("reading the model's rejection")
    assert model.read_psr("vout_dc = 1.2\ngain_1m = -21.5\n") == pytest.approx(21.5)


@pytest.mark.parametrize("text", ["v(n_fb) = 1.0\n", "i(v_vout) = -2e-5\n", "v(n_fb) = 1.0\ni(v_vout) = 2e-5\n"])
def test_divider_fails_on_bad_log(text):
    report("a bad divider log must fail")
    with pytest.raises(model.ModelError):
        model.read_divider(text)


def test_divider_reads_ratio():
    report("reading the divider")
    resistance, ratio = model.read_divider("v(n_fb) = 1.0\ni(v_vout) = -2e-5\n")
    assert resistance == pytest.approx(60e3)
    assert ratio == pytest.approx(1.0 / 1.2)


def test_bench_fails_without_run(monkeypatch, capsys):
    report("the bench must fail outside a sign-off run")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1
    assert "not set" in capsys.readouterr().err


def fake_simulator(tmp_path, monkeypatch, text, code):
    script = tmp_path / "fake_ngspice"
    script.write_text(f"#!/bin/sh\nprintf '{text}'\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setattr(model, "NGSPICE", str(script))


@pytest.mark.parametrize("text,code", [("Note: done\\n", 1), ("Error: no such vector nowhere\\n", 0),
                                       ("doAnalyses: TRAN:  Timestep too small\\nsimulation(s) aborted\\n", 0)])
def test_failed_simulation_fails(tmp_path, monkeypatch, text, code):
    report(f"a simulator run that ends with code {code} and {text[:20]!r} must fail")
    fake_simulator(tmp_path, monkeypatch, text, code)
    started = model.start_deck(str(tmp_path), "broken", "broken deck\n.end\n")
    with pytest.raises(model.ModelError):
        model.finish_deck(started)


def test_clean_simulation_passes(tmp_path, monkeypatch):
    report("a simulator run that ends cleanly gives its log")
    fake_simulator(tmp_path, monkeypatch, "gain_1m = -20\\n", 0)
    assert "gain_1m" in model.finish_deck(model.start_deck(str(tmp_path), "clean", "clean deck\n.end\n"))


# Compile

def test_model_compiles(tmp_path):
    report("compiling the model with OpenVAF")
    if shutil.which(model.OPENVAF) is None:
        pytest.fail("openvaf is not installed")
    path = model.compile_model(str(tmp_path))
    assert os.path.getsize(path) > 0
