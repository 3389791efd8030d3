import csv
import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.conversion import Channel  # noqa: E402

# Loaded under another name, because the standard library has a module called wave.
SPEC = importlib.util.spec_from_file_location("wave_bench", ROOT / "benches/wave.py")
wave = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wave)

CASES = ROOT / "tests/cases"
UNIT = "w=5.72u l=5.72u"


def integrator(sampling=5, feedback=16):
    """A flat two-sided integrator with 50 fF units and the pedestal taps an eighth of refp - refn apart."""
    lines = [".subckt integrator refp refn vssa sump sumn outp outn"]
    for side in "pn":
        lines += [f"xcs{side}{index} xfront_top{side} xfront_bot{side} cap_cmim {UNIT}" for index in range(sampling)]
        lines += [f"xcf{side}{index} out{side} sum{side} cap_cmim {UNIT}" for index in range(feedback)]
        lines += [f"xcped{side} xfront_top{side} xfront_ped{side} cap_cmim {UNIT}"]
    lines += ["xr0 refn xfront_pedlo vssa rppd w=0.5u l=14u b=0", "xr1 xfront_pedlo xfront_pedhi vssa rppd w=0.5u l=4u b=0",
              "xr2 xfront_pedhi refp vssa rppd w=0.5u l=14u b=0"]
    return "\n".join(lines + [".ends"])


# CONVERSION

def test_capacitors_give_the_nominal_ratio_and_pedestal():
    model = wave.netlist_channel(integrator())
    ratio, pedestal = model.cs_over_cf, model.pedestal_volts
    assert ratio == pytest.approx(5 / 16)
    assert pedestal == pytest.approx(0.010)
    assert wave.netlist_channel(integrator(feedback=8)).cs_over_cf == pytest.approx(5 / 8)


def test_nominal_codes_read_back_the_tap():
    ncal, nraw, readings = wave.convert(Channel(cs_over_cf=5 / 16), [0.010, -0.005, 0.0], 0.0, [0.0, 0.0, 0.0])
    assert ncal == 128
    assert nraw == [64, 256, 128]
    assert readings == pytest.approx([0.010, -0.005, 0.0], abs=1e-9)


def test_a_doubled_ratio_halves_the_code():
    _, nraw, readings = wave.convert(Channel(cs_over_cf=10 / 16), [0.010], 0.0, [0.0])
    assert nraw == [32]
    # the reading's scale is fixed, so the doubled step reads the tap twice
    assert readings[0] == pytest.approx(0.020, abs=1e-9)


def test_start_values_move_a_count_by_at_most_one():
    counts = {tuple(wave.convert(Channel(cs_over_cf=5 / 16), [0.030], share, [share])[1]) for share in np.linspace(0, 0.999, 7)}
    assert counts <= {(31,), (32,)}
    calibration, raws = wave.start_shares(32)
    assert 0 <= calibration < 1 and len(raws) == 32 and np.all((raws >= 0) & (raws < 1))
    assert wave.start_shares(32)[1] == pytest.approx(raws)


def test_a_tap_below_the_range_overflows_and_gives_no_reading():
    _, nraw, readings = wave.convert(Channel(cs_over_cf=5 / 16), [-0.012, 0.005], 0.3, [0.3, 0.3])
    assert nraw[0] >= 1023 and readings[0] is None
    assert readings[1] == pytest.approx(0.005, abs=0.2e-3)


# FIGURES

def test_rms_counts_only_points_with_a_reading():
    rms, missing = wave.reconstruction_rms([0.011, 0.004, None], [0.010, 0.005, -0.02])
    assert rms == pytest.approx(1e-3)
    assert missing == 1


@pytest.mark.parametrize("readings, probed", [([None, None], [0.0, 0.0]), ([0.001], [0.0, 0.0])])
def test_no_reading_or_a_mismatched_list_fails(readings, probed):
    with pytest.raises(wave.MeasureError):
        wave.reconstruction_rms(readings, probed)


def test_the_sampled_tap_is_the_charge_across_cs():
    waves = {"botp": np.array([0.012]), "topp": np.array([0.25]), "botn": np.array([0.002]), "topn": np.array([0.25])}
    assert wave.sampled_tap(waves)[0] == pytest.approx(0.010)
    waves["botp"], waves["botn"] = waves["botn"], waves["botp"]
    assert wave.sampled_tap(waves)[0] == pytest.approx(-0.010)


def test_a_settled_wave_does_not_change_and_a_decaying_one_does():
    time = np.arange(0, 400e-9, 0.05e-9)
    periodic = 0.01 * np.sin(2 * np.pi * time / 40e-9)
    assert wave.period_change(time, periodic, 320e-9) < 1e-6
    decaying = 0.01 * np.exp(-time / 100e-9)
    assert wave.period_change(time, decaying, 320e-9) == pytest.approx(0.01 * np.exp(-3.2) * (np.exp(0.4) - 1), rel=0.02)


def test_instants_are_placed_after_the_edge_and_must_lie_in_the_period():
    times = wave.probe_instants(320e-9, [code * 1e-9 for code in range(32)])
    assert times[0] == pytest.approx(320e-9) and times[31] == pytest.approx(351e-9)
    for bad in ([code * 1e-9 for code in range(31)], [code * 1.3e-9 for code in range(32)],
                [(code - 3) * 1e-9 for code in range(32)]):
        with pytest.raises(wave.MeasureError):
            wave.probe_instants(320e-9, bad)
    with pytest.raises(wave.MeasureError):
        wave.values_at(np.array([0.0, 1e-9]), np.array([0.0, 1.0]), [2e-9])


def test_the_deck_gets_every_path_and_refuses_one_without_them():
    text = wave.deck_text(wave.DECK.read_text(), "/h/header.spice", "/h/cells.spice", root="/r")
    assert ".include /h/header.spice" in text and ".include /h/cells.spice" in text
    assert ".include /r/spice/frontend.spice" in text and "$" not in text
    with pytest.raises(wave.MeasureError):
        wave.deck_text("title\n.include $SIGNOFF_HEADER\n.end\n", "h", "n")


def test_printed_figures_must_all_be_there():
    log = "fres_mhz            =  5.62698e+01\nbounce_eq1_mv = 33.75\nipeak_ma = 27\n"
    assert wave.printed(log)["fres_mhz"] == pytest.approx(56.2698)
    with pytest.raises(wave.MeasureError):
        wave.printed(log.replace("ipeak_ma", "ipeak"))


# POINT FILE AND PICTURE

def test_points_file_marks_an_overflow_with_an_empty_reading(tmp_path):
    wave.write_points(tmp_path / "wave.csv", [0.0, 1e-9], [0.002, -0.012], [0.0021, -0.0119], 128, [104, 1023],
                      [0.0021, None])
    rows = list(csv.DictReader(open(tmp_path / "wave.csv")))
    assert [row["reading_mv"] for row in rows] == ["2.1000", ""]
    assert rows[1]["nraw"] == "1023" and rows[1]["ncal"] == "128"


def plot(folder, out):
    return subprocess.run([sys.executable, str(ROOT / "tools/plot_wave.py"), str(folder), "tt", str(out)],
                          capture_output=True, text=True)


def test_the_picture_is_drawn_from_the_two_files(tmp_path):
    time = np.arange(-1e-9, 41e-9, 0.1e-9)
    wave.write_trace(tmp_path / "wave_trace.csv", time, 0.005 * np.sin(time / 6e-9), 0.0)
    wave.write_points(tmp_path / "wave.csv", [0.0, 5e-9], [0.0, 0.003], [0.0, 0.003], 128, [128, 98], [0.0, 0.003])
    done = plot(tmp_path, tmp_path / "wave.png")
    assert done.returncode == 0, done.stderr
    assert 0 < (tmp_path / "wave.png").stat().st_size < 100_000


def test_the_picture_refuses_a_garbled_or_missing_file(tmp_path):
    (tmp_path / "wave.csv").write_text((CASES / "wave_points_garbled.csv").read_text())
    (tmp_path / "wave_trace.csv").write_text((CASES / "wave_trace_short.csv").read_text())
    assert plot(tmp_path, tmp_path / "wave.png").returncode != 0
    (tmp_path / "wave.csv").unlink()
    assert plot(tmp_path, tmp_path / "wave.png").returncode != 0
    assert not (tmp_path / "wave.png").exists()
