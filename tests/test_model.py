import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.conversion import CODE_MAX, Channel, CodeError, reading_volts, worst_reading_error  # noqa: E402


# COUNT

def test_nominal_counts():
    channel = Channel()
    assert channel.count(0.0) == (128, False)
    assert channel.count(0.010) == (64, False)
    assert channel.count(0.100) == (12, False)
    assert channel.count(-0.005) == (256, False)


def test_halved_capacitor_ratio_doubles_the_count():
    assert Channel(cs_over_cf=5 / 32).count(0.0) == (256, False)


def test_offset_and_threshold_senses():
    assert Channel(offset_volts=1e-3).count(0.0)[0] < 128
    assert Channel(offset_volts=-1e-3).count(0.0)[0] > 128
    assert Channel(threshold_volts=0.41).count(0.0)[0] > 128
    assert Channel(start_volts=0.02).count(0.0)[0] < 128


def test_an_input_below_range_overflows():
    assert Channel().count(-0.020) == (CODE_MAX, True)


def test_leak_slows_the_last_cycles():
    leaky = Channel(leak=1.6e-4).held_outputs(0.0, 1000)
    ideal = Channel().held_outputs(0.0, 1000)
    assert leaky[1] == pytest.approx(ideal[1])
    assert 0.9 < leaky[-1] / ideal[-1] < 0.95
    assert Channel(leak=1.6e-4).count(-0.005)[0] > 256


def test_calibration_cancels_the_offset_to_first_order():
    channel = Channel(offset_volts=0.8e-3)
    ncal, _ = channel.count(0.0)
    nraw, _ = channel.count(0.010)
    assert abs(reading_volts(nraw, ncal) - 0.010) < 1e-3


# QUANTIZATION PHASE

def test_the_worst_reading_spans_one_code():
    off_grid = Channel(threshold_volts=0.4015)
    error, nraw, ncal = worst_reading_error(off_grid, off_grid, 0.0)
    assert error == pytest.approx(1.28 * (1 / 128 - 1 / 129))
    assert abs(nraw - ncal) == 1


def test_a_code_edge_late_in_the_step_is_found():
    late_edge = Channel(threshold_volts=0.4 + 0.95 * 5 / 16 * 0.010)
    error, nraw, ncal = worst_reading_error(late_edge, late_edge, 0.0)
    assert error == pytest.approx(1.28 * (1 / 128 - 1 / 129))
    assert abs(nraw - ncal) == 1


def test_a_threshold_on_a_step_boundary_gives_one_code():
    assert worst_reading_error(Channel(), Channel(), 0.0) == (0.0, 128, 128)


def test_the_worst_reading_follows_an_uncancelled_error():
    clean, _, _ = worst_reading_error(Channel(), Channel(), 0.010)
    scaled, _, _ = worst_reading_error(Channel(cs_over_cf=0.9 * 5 / 16), Channel(), 0.010)
    assert clean < 0.5e-3
    assert scaled > 1e-3


def test_an_overflowing_conversion_gives_no_reading():
    with pytest.raises(CodeError):
        worst_reading_error(Channel(), Channel(), -0.020)
