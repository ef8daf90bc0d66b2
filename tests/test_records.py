# Tests of the long-record summaries

import os

import pytest

from schtill import records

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
