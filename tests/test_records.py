# Tests of the long-record summaries

import math
import os
import re

import numpy as np
import pytest

from schtill import model, records

CASES = os.path.join(os.path.dirname(__file__), "cases", "records")


def case(name):
    return os.path.join(CASES, name)


def test_mismatch_summary_of_known_samples():
    rows = records.summarise(records.read_samples(case("good.csv"), "tt"), 2)
    low, high = rows
    assert low["vdd"] == 1.5 and high["vdd"] == 2.5
    assert low["mean"] == pytest.approx(1.200)
    assert low["sigma"] == pytest.approx(0.01 / 2 ** 0.5)
    assert low["outside"] == 0
    assert high["outside"] == 1


def test_mismatch_worst_samples_in_both_orders():
    rows = records.summarise(records.read_samples(case("good.csv"), "tt"), 2)
    assert rows[0]["lowest"] == (1.190, 1)
    assert rows[0]["highest"] == (1.210, 2)
    assert rows[1]["lowest"] == (1.160, 1)
    assert rows[1]["highest"] == (1.190, 2)


def test_other_corners_are_left_out():
    samples = records.read_samples(case("good.csv"), "ss_hot")
    assert list(samples) == [(1.5, 1)]


def test_wrong_sample_count_fails():
    with pytest.raises(records.RecordError, match="expected"):
        records.summarise(records.read_samples(case("good.csv"), "tt"), 300)


@pytest.mark.parametrize("name, message", [
    ("missing_figure.csv", "lacks a figure"),
    ("garbled.csv", "not a number"),
    ("no_columns.csv", "columns"),
    ("nan.csv", "nan"),
    ("absent.csv", "missing"),
])
def test_bad_inputs_fail(name, message):
    with pytest.raises(records.RecordError, match=message):
        records.summarise(records.read_samples(case(name), "tt"), 2)


def test_failed_run_is_recorded(tmp_path):
    out = tmp_path / "record.md"
    status = records.main(["mismatch", case("good.csv"), "--samples", "2", "--command", "make record-mismatch",
                           "--status", "1", "--out", str(out)])
    assert status == 1
    assert "FAILED: the simulation exited with status 1" in out.read_text()


def test_record_names_command_and_view(tmp_path):
    out = tmp_path / "record.md"
    status = records.main(["mismatch", case("good.csv"), "--samples", "2", "--command", "make record-mismatch",
                           "--out", str(out)])
    text = out.read_text()
    assert status == 0
    assert "`make record-mismatch`" in text and "extracted layouts" in text
    assert "| 2.5 V | 2 |" in text


def report(text):
    print(f"test_records: {text}", flush=True)


# Supply-rejection spectra

def zero_rejection(hertz):
    return -20 * math.log10(0.01 * math.hypot(1, hertz / 1e4))


def test_psr_spectrum_of_known_gain():
    report("reading a ripple gain of 0.01 with a zero at 10 kHz")
    points = records.at_decades(records.read_spectrum(case("psr_zero.dat")))
    for hertz, value in zip(records.DECADES, points):
        assert value == pytest.approx(zero_rejection(hertz), abs=0.01), hertz
    assert points[0] == pytest.approx(40.0, abs=0.01)
    assert points[3] == pytest.approx(36.99, abs=0.01)


def test_transistor_figures_of_known_run():
    report("reading the transistors' decade figures")
    spectra = records.read_transistor_psr(case("psr_transistors.log"))
    assert list(spectra[10][0]) == list(records.DECADES)
    assert spectra[10][1][0] == pytest.approx(59.3578)
    assert spectra[10][1][3] == pytest.approx(40.0)
    assert spectra[0][1][5] == pytest.approx(4.0)


def spectra_with_minimum(minimum, hertz):
    frequency = np.array(records.DECADES)
    rejection = np.full(len(frequency), 30.0)
    rejection[records.DECADES.index(hertz)] = minimum
    return {10: (frequency, rejection), 0: (frequency, rejection + 5)}


def test_lowest_rejection_in_both_orders():
    report("picking the lowest rejection over corners in both orders")
    first, second = spectra_with_minimum(5.0, 1e6), spectra_with_minimum(3.0, 1e5)
    for order in (("ss_hot", "ff_hot"), ("ff_hot", "ss_hot")):
        spectra = dict(zip(order, (first, second) if order[0] == "ss_hot" else (second, first)))
        assert records.lowest_rejection(spectra, 10) == (3.0, "ff_hot", 1e5)
        assert records.lowest_rejection(spectra, 0) == (8.0, "ff_hot", 1e5)


def test_largest_difference_in_both_signs():
    report("picking the largest model error of either sign")
    model_spectra, transistors = spectra_with_minimum(5.0, 1e6), spectra_with_minimum(12.0, 1e3)
    difference, hertz = records.largest_difference(model_spectra[10], transistors[10])
    assert (difference, hertz) == (-25.0, 1e6)
    difference, hertz = records.largest_difference(transistors[10], model_spectra[10])
    assert (difference, hertz) == (25.0, 1e6)


@pytest.mark.parametrize("name, message", [
    ("psr_garbled.dat", "garbled"),
    ("psr_truncated.dat", "truncated"),
    ("psr_narrow.dat", "not 10 to 1e\\+08 Hz"),
    ("absent.dat", "missing"),
])
def test_bad_spectrum_fails(name, message):
    report(f"reading {name}")
    with pytest.raises(records.RecordError, match=message):
        records.read_spectrum(case(name))


@pytest.mark.parametrize("name, message", [
    ("psr_transistors_missing.log", "prints no psr_0ma_1mhz_db"),
    ("psr_transistors_garbled.log", "not a number"),
    ("psr_transistors_off.log", "does not regulate"),
    ("absent.log", "missing"),
])
def test_bad_transistor_run_fails(name, message):
    report(f"reading {name}")
    with pytest.raises(records.RecordError, match=message):
        records.read_transistor_psr(case(name))


def test_psr_record_and_csv(tmp_path):
    report("writing a spectrum record with both views at tt")
    spectra = {"tt": {10: records.read_spectrum(case("psr_zero.dat")), 0: records.read_spectrum(case("psr_flat.dat"))}}
    transistors = records.read_transistor_psr(case("psr_transistors.log"))
    fits = {"tt": records.Fit("tt", "", {}, {"vdd": 1.8, "temp": 27})}
    text = records.psr_text(fits, spectra, transistors, [], "make record-psr", "abc1234", "runs/psr_spectrum.csv")
    assert "| 10 kHz | 37.0 dB | 40.0 dB | 20.0 dB | 30.0 dB |" in text
    assert "FAILED" not in text
    path = tmp_path / "psr.csv"
    rows = records.psr_rows(spectra, transistors)
    records.write_psr_csv(str(path), rows)
    lines = path.read_text().splitlines()
    assert lines[0] == "view,corner,load_ma,frequency_hz,psr_db"
    assert len(lines) == 1 + 2 * 141 + 2 * 8
    assert "transistors,tt,10,10000,40.000" in lines


def test_failed_psr_record_says_so():
    report("writing a spectrum record with a failed fit")
    text = records.psr_text({}, {}, {}, ["the model bench failed at tt (status 1): no log was left"],
                            "make record-psr", "abc1234", "runs/psr_spectrum.csv")
    assert "FAILED: the model bench failed at tt" in text


def test_psr_bench_keeps_the_circuit(tmp_path):
    report("writing the transistors' spectrum deck from the psr bench")
    bench = os.path.join(os.path.dirname(CASES), "..", "..", "benches", "psr.sp")
    text = records.psr_bench_deck(bench, str(tmp_path))
    circuit = open(bench).read().partition("\n.control")[0].splitlines()[1:]
    for line in circuit:
        if not line.startswith(".include"):
            assert line in text.splitlines()
    assert "psr_0ma_100mhz_db" in text and "optran 0 0 0 10n 100u 0" in text
    for line in text.splitlines():
        if line.startswith(".include"):
            assert os.path.isfile(os.path.join(str(tmp_path), line.split()[1]))


# Model fits

def fitted_log(leave_out=()):
    with open(model.MODEL_SOURCE) as handle:
        names = re.findall(r"parameter real (\w+)", handle.read())
    return "\n".join(f"param_{name} = 1.5e-06" for name in names if name not in records.UNFITTED + tuple(leave_out))


def test_fit_parameters_read():
    report("reading every fitted parameter")
    values = records.fit_parameters(fitted_log())
    assert values["cc"] == 1.5e-6 and "gpull" not in values


def test_fit_missing_parameter_fails():
    report("reading a fit without Cc")
    with pytest.raises(records.RecordError, match="param_cc"):
        records.fit_parameters(fitted_log(["cc"]))


def test_failed_fit_gives_its_reason():
    report("reading a failed fit")
    with pytest.raises(records.RecordError, match="status 1.*does not regulate"):
        records.read_fit(case("fit_failed"), "ss_hot")


def test_header_conditions():
    with open(case("header.spice")) as handle:
        values = records.header_conditions(handle.read())
    assert values == {"vdd": 1.8, "vref": 1.0, "ven": 1.2, "temp": 27.0}
    with pytest.raises(records.RecordError, match="temp"):
        records.header_conditions(".param vdd=1.8\n.param vref=1.0\n.param ven=1.2\n")


# Burst loads

EDGES = [records.Edge(1, "synthesizer", 10, 0, 3, 100), records.Edge(2, "lna", 25, 3, 10, 100)]
FINALS = {3: 1.2, 10: 1.2}
STEP = 5e-9


def burst_wave(first_tau=1e-6, second=0.08, stop_us=40):
    # A 50 mV dip after the first edge and a rise of second volts after the other
    time = np.arange(0, stop_us * 1e-6 + STEP / 2, STEP)
    vout = np.full(len(time), 1.2)
    after = time >= 10e-6
    vout[after] -= 0.05 * np.exp(-(time[after] - 10e-6) / first_tau)
    after = time >= 25e-6
    vout[after] += second * np.exp(-(time[after] - 25e-6) / 0.5e-6)
    return time, vout


def test_burst_figures_of_known_wave():
    report("judging a 50 mV dip and an 80 mV rise")
    figures, failure = records.edge_figures(*burst_wave(), EDGES, 40, FINALS)
    assert failure is None
    first, second = figures
    assert first["deviation_mv"] == pytest.approx(-50.0, rel=0.01)
    assert first["settle_us"] == pytest.approx(math.log(50 / 12), rel=0.01)
    assert second["deviation_mv"] == pytest.approx(80.0, rel=0.01)
    assert second["settle_us"] == pytest.approx(0.5 * math.log(80 / 12), rel=0.01)


def test_burst_worst_in_both_orders():
    report("picking the worst edge in both orders")
    figures, _ = records.edge_figures(*burst_wave(), EDGES, 40, FINALS)
    for order in (figures, figures[::-1]):
        assert records.worst_deviation(order)["edge"].number == 2
        assert records.slowest_settling(order)["edge"].number == 1


def test_unsettled_edge_is_the_slowest():
    report("judging an edge that does not settle before the next")
    figures, _ = records.edge_figures(*burst_wave(first_tau=20e-6), EDGES, 40, FINALS)
    assert figures[0]["settle_us"] is None
    for order in (figures, figures[::-1]):
        assert records.slowest_settling(order)["edge"].number == 1
    assert "does not settle" in records.burst_findings({"tt": figures})


def test_runaway_stops_the_edges():
    report("judging a run that does not recover after the second edge")
    time, vout = burst_wave()
    vout[time >= 25e-6] = 5.0
    figures, failure = records.edge_figures(time, vout, EDGES, 40, FINALS)
    assert [figure["edge"].number for figure in figures] == [1]
    assert "does not regulate" in failure


def test_burst_sequence_table():
    report("checking the burst sequence")
    edges = records.burst_edges()
    assert edges[0].block == "synthesizer" and edges[0].load_to == 3
    assert max(edge.load_to for edge in edges) == 10
    assert all(100 <= edge.edge_ns <= 1000 for edge in edges)
    assert edges[-1].load_to == 0
    with pytest.raises(records.RecordError, match="runs into"):
        records.burst_edges((("synthesizer", ((20, 3, 1000),)), ("lna", ((20.5, 7, 100),))))


@pytest.mark.parametrize("name, message", [
    ("burst_garbled.dat", "garbled"),
    ("burst_truncated.dat", "truncated"),
    ("absent.dat", "missing"),
])
def test_bad_burst_run_fails(name, message):
    report(f"reading {name}")
    with pytest.raises(records.RecordError, match=message):
        records.read_burst(case(name), records.BURST_STOP_US)


def test_short_burst_run_fails(tmp_path):
    path = tmp_path / "burst.dat"
    path.write_text(" time v(vout)\n 0 1.2\n 1e-6 1.2\n 2e-6 1.2\n")
    with pytest.raises(records.RecordError, match="ends at"):
        records.read_burst(str(path), records.BURST_STOP_US)


def test_burst_record_and_csv(tmp_path):
    report("writing a burst record")
    figures, _ = records.edge_figures(*burst_wave(), EDGES, 40, FINALS)
    fits = {"tt": records.Fit("tt", "", {}, {"vdd": 1.8, "temp": 27})}
    text = records.burst_text(fits, {"tt": figures}, [], "make record-burst", "abc1234", "runs/burst_load.csv")
    assert "| lna | 60 us | 7 mA | 100 ns |" in text
    assert "| 2 | 25 us | lna | 3 to 10 mA | 100 ns |" in text
    path = tmp_path / "burst.csv"
    records.write_burst_csv(str(path), records.burst_rows({"tt": figures}))
    lines = path.read_text().splitlines()
    assert lines[0] == "corner,edge,time_us,load_from_ma,load_to_ma,edge_ns,deviation_mv,settle_us"
    assert lines[2].startswith("tt,2,25,3,10,100,80.")
