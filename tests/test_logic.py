import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import logic  # noqa: E402
from model.conversion import Channel  # noqa: E402
from spicetools import MeasureError  # noqa: E402

CASES = ROOT / "tests/cases"


def case(name):
    return (CASES / name).read_text()


def test_traces_hold_the_model_counts():
    lines = logic.trace_text(Channel(), (10.0, -20.0)).splitlines()
    assert lines[0].split()[0] == "2"
    assert float(lines[0].split()[1]) == pytest.approx(0.4)
    assert lines[1].split()[1:] == ["64", "0"]           # 10 mV: 0.3125 x 20 mV a transfer to 0.4 V
    assert float(lines[2 + 64]) == pytest.approx(0.4)
    assert float(lines[2 + 1]) == pytest.approx(6.25e-3)
    assert lines[1026].split() == ["-20.0", "1023", "1"]
    assert float(lines[1027 + 1]) == pytest.approx(-3.125e-3)
    assert len(lines) == 1 + 2 * 1025


def test_expected_checks_name_negative_inputs():
    names = logic.expected_checks((10.0, -5.0))
    assert {"counts_10mv", "counts_minus_5mv", "windows"} <= names


def test_passing_log_reads_zero():
    assert logic.controller_failures(case("logic_controller_pass.txt")) == (0, [])


def test_failed_checks_are_counted_and_named():
    count, names = logic.controller_failures(case("logic_controller_fault.txt"))
    assert count == 6
    assert "start_raw_without_calibration" in names and "counts_10mv" not in names


@pytest.mark.parametrize("name", ["logic_controller_watchdog.txt", "logic_controller_miscounted.txt"])
def test_broken_controller_log_fails(name):
    with pytest.raises(MeasureError):
        logic.controller_failures(case(name))


def test_missing_check_fails():
    text = case("logic_controller_pass.txt").replace("PASS windows\n", "")
    with pytest.raises(MeasureError):
        logic.controller_failures(text)


def test_reset_log():
    assert logic.unknown_outputs(case("logic_reset_clean.txt")) == (0, [])
    assert logic.unknown_outputs(case("logic_reset_unknown.txt")) == (2, ["xfer", "track"])


@pytest.mark.parametrize("name", ["logic_reset_miscounted.txt", "logic_reset_no_samples.txt"])
def test_broken_reset_log_fails(name):
    with pytest.raises(MeasureError):
        logic.unknown_outputs(case(name))


def test_empty_reset_log_fails():
    with pytest.raises(MeasureError):
        logic.unknown_outputs("")
