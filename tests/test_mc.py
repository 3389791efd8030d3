import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import mc  # noqa: E402
from schedule import s0  # noqa: E402


def segment_wave(segment, start, steps, gain=2000.0):
    """Differential output and summing-node difference of one segment as held stairs."""
    release = mc.SCHEDULE.release_cycle(segment)
    time = np.arange(0, mc.SCHEDULE.stop_time() + 20e-9, 1e-9)
    held = np.full(time.shape, start)
    for index, step in enumerate(steps):
        held = held + step * (time >= s0(release + 1 + index))
    return time, held, -held / gain


def test_segment_figures_read_a_known_stair():
    time, held, summing = segment_wave(1, 0.002, [0.004] * mc.TRANSFERS)
    start, step, gain = mc.segment_figures(time, held, summing, 1)
    assert start == pytest.approx(0.002)
    assert step == pytest.approx(0.004)
    assert gain == pytest.approx(2000.0)


def test_segment_figures_find_their_own_segment():
    time, held, summing = segment_wave(2, 0.0, [0.034] * mc.TRANSFERS)
    assert mc.segment_figures(time, held, summing, 2)[1] == pytest.approx(0.034)
    with pytest.raises(mc.MeasureError):
        mc.segment_figures(time, held, summing, 0)


def test_a_falling_or_short_segment_is_refused():
    time, held, summing = segment_wave(0, 0.0, [-0.004] * mc.TRANSFERS)
    with pytest.raises(mc.MeasureError):
        mc.segment_figures(time, held, summing, 0)
    time, held, summing = segment_wave(2, 0.0, [0.004] * mc.TRANSFERS)
    cut = time < s0(mc.SCHEDULE.release_cycle(2) + 3)
    with pytest.raises(mc.MeasureError):
        mc.segment_figures(time[cut], held[cut], summing[cut], 2)


def test_reset_is_released_on_s3_edges_and_held_between_segments():
    text = mc.SCHEDULE.reset_source()
    values = [float(word) if word not in ("{vdd}",) else 1.0 for word in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    releases = [times[index - 1] for index in range(1, len(levels)) if levels[index - 1] == 1.0 and levels[index] == 0.0]
    assert len(releases) == len(mc.SCHEDULE.segments)
    for segment, release in enumerate(releases):
        assert release == pytest.approx(s0(mc.SCHEDULE.release_cycle(segment)) + 120e-9, abs=1e-12)


def test_the_threshold_deck_takes_its_cells_from_the_netlist():
    text = mc.threshold_deck("header.spice", "cells.spice")
    assert ".include ../spice" not in text
    assert ".include header.spice" in text and ".include cells.spice" in text
    assert "vlow=-12m" in text and "ncycles=48" in text
    assert "$PDK_ROOT" not in text


def test_the_threshold_ramp_can_be_narrowed():
    text = mc.threshold_deck("header.spice", "cells.spice", step="0.25m", low="-4m", cycles=32)
    assert ".param vstep=0.25m vlow=-4m" in text and "ncycles=32" in text


def test_cal_and_tap_change_only_between_segments():
    text = mc.SCHEDULE.level_source(["0", "0", "0.1"])
    times = [float(word) for word in text[4:-1].split()[0::2]]
    assert times[1] == pytest.approx(s0(mc.SCHEDULE.release_cycle(1) + mc.TRANSFERS + 1))
    assert len(times) == 3
