import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
import spicetools  # noqa: E402
from schedule import s0  # noqa: E402
from model import parameters  # noqa: E402
from model.conversion import Channel  # noqa: E402

UNIT = "w=5.72u l=5.72u"
KIT_HEADER = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib"


def netlist_text(coupling=8):
    lines = [".subckt integrator vdda vssa sump sumn outp outn refp refn"]
    for side in "pn":
        lines += [f"xcs{side}{index} xfront_top{side} xfront_bot{side} cap_cmim {UNIT}" for index in range(5)]
        lines += [f"xcf{side}{index} sum{side} out{side} cap_cmim {UNIT}" for index in range(16)]
        lines += [f"xcped{side} xfront_top{side} xfront_ped{side} cap_cmim {UNIT}"]
    nodes = ["refp", "pd1", "pd2", "pd3", "pd4", "pd5", "xfront_pedhi", "xfront_pedlo", "refn"]
    lines += [f"xr{index} {high} {low} vssa rppd w=0.5u l=19u b=0" for index, (high, low) in enumerate(zip(nodes, nodes[1:]))]
    lines += [".ends", ".subckt comparator vdda vssa inp inn"]
    lines += [f"xcc{side}{index} g{side} b{side} cap_cmim {UNIT}" for side in "pn" for index in range(coupling)]
    return "\n".join(lines + [".ends"])


@pytest.fixture
def fixed_units(monkeypatch):
    monkeypatch.setattr(model_bench, "kit_capacitances", lambda folder, header, geometries: {(5.72e-6, 5.72e-6): 50e-15})


def test_capacitors_of_the_netlist(tmp_path, fixed_units):
    path = tmp_path / "cells.spice"
    path.write_text(netlist_text())
    network, fraction, coupling, unit = model_bench.netlist_capacitors(tmp_path, "header.spice", path)
    assert unit == 50e-15
    assert fraction == pytest.approx(1 / 8)
    assert coupling == pytest.approx(400e-15)
    assert parameters.sampling_capacitance(network) == pytest.approx(250e-15)
    path.write_text(netlist_text(coupling=4))
    assert model_bench.netlist_capacitors(tmp_path, "header.spice", path)[2] == pytest.approx(200e-15)


def test_a_comparator_without_coupling_capacitors_is_refused(tmp_path, fixed_units):
    path = tmp_path / "cells.spice"
    path.write_text(netlist_text(coupling=0))
    with pytest.raises(spicetools.MeasureError):
        model_bench.netlist_capacitors(tmp_path, "header.spice", path)


def test_the_kit_unit_at_typical(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {KIT_HEADER} cap_typ\n.temp 27\n")
    units = spicetools.kit_capacitances(tmp_path, header, [(5.72e-6, 5.72e-6), (11.44e-6, 5.72e-6)])
    assert units[(5.72e-6, 5.72e-6)] == pytest.approx(49.99e-15, abs=0.05e-15)
    assert 1.9 < units[(11.44e-6, 5.72e-6)] / units[(5.72e-6, 5.72e-6)] < 2.0


def test_a_units_log_without_its_values_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(spicetools, "run_ngspice", lambda folder, name: "unit0 = 4.9e-14\n")
    with pytest.raises(spicetools.MeasureError):
        spicetools.kit_capacitances(tmp_path, "header.spice", [(5e-6, 5e-6), (6e-6, 6e-6)])
    monkeypatch.setattr(spicetools, "run_ngspice", lambda folder, name: "unit0 = nan\n")
    with pytest.raises(spicetools.MeasureError):
        spicetools.kit_capacitances(tmp_path, "header.spice", [(5e-6, 5e-6)])


@pytest.mark.parametrize("log, expected", [("threshold_signed_mv = 0.312\n", 0.312e-3),
                                           ("threshold_signed_mv = -0.061\n", -0.061e-3)])
def test_the_threshold_keeps_its_sign(tmp_path, monkeypatch, log, expected):
    monkeypatch.setattr(model_bench, "run_ngspice", lambda folder, name: log)
    assert model_bench.threshold_error(tmp_path, "header.spice", "cells.spice") == pytest.approx(expected)


@pytest.mark.parametrize("log", ["", "threshold_signed_mv = x\n", "threshold_signed_mv = 1\nthreshold_signed_mv = 2\n"])
def test_a_threshold_log_without_one_value_is_refused(tmp_path, monkeypatch, log):
    monkeypatch.setattr(model_bench, "run_ngspice", lambda folder, name: log)
    with pytest.raises(spicetools.MeasureError):
        model_bench.threshold_error(tmp_path, "header.spice", "cells.spice")


# SEGMENTS

def test_the_reference_comes_last_after_its_own_reset():
    names = [segment.name for segment in model_bench.SCHEDULE.segments]
    assert names == ["cal", "zero", "reference"]
    reference = model_bench.SCHEDULE.segments[2]
    assert (reference.transfers, reference.tap_volts, reference.cal) == (16, 0.010, False)
    release = model_bench.SCHEDULE.release(2)
    assert release == pytest.approx(s0(model_bench.SCHEDULE.release_cycle(2)) + 120e-9)
    tap = model_bench.SCHEDULE.level_source(["0", "0", "0.01"])
    edge = float(tap[4:-1].split()[2])
    assert model_bench.SCHEDULE.release(1) + 4 * 160e-9 < edge < release - 160e-9


def test_a_known_stair_gives_the_planted_start_and_offset():
    network = model_bench.summing_network(
        model_bench.flatten(model_bench.read_subcircuits(netlist_text()), "integrator")[1])
    loop = parameters.Loop(gain=5000.0)
    truth = parameters.channel(network, 1 / 8, loop, start=0.0015, offset=0.0008)
    held = truth.held_outputs(0.0, 4)[1:]
    found = model_bench.calibrated_channel(network, 1 / 8, loop, 0.0015, held, 0.0002)
    assert found.offset_volts == pytest.approx(0.0008, rel=1e-6)
    assert found.start_volts == 0.0015
    assert found.threshold_volts == pytest.approx(0.4002)
    with pytest.raises(spicetools.MeasureError):
        model_bench.calibrated_channel(network, 1 / 8, loop, 0.0, -held, 0.0)


def test_noise_figures_of_a_white_spectrum():
    network = model_bench.summing_network(
        model_bench.flatten(model_bench.read_subcircuits(netlist_text()), "integrator")[1])
    frequency = np.logspace(3, 10, 141)
    spectrum = (frequency, np.zeros(frequency.shape))
    quiet = model_bench.noise_figures(27, network, Channel(), 400e-15, spectrum, Channel(), Channel())
    assert quiet["transfer"] == 0
    assert quiet["sample"] == pytest.approx(math.hypot(182e-6, 182e-6 / math.sqrt(5)), rel=0.005)
    loud = model_bench.noise_figures(27, network, Channel(), 400e-15, (frequency, np.full(frequency.shape, 10e-9)),
                                     Channel(), Channel())
    assert loud["transfer"] == pytest.approx(1e-8 * math.sqrt(1e10 - 5e4) * (6 / 22) / (5 / 16), rel=1e-3)
    assert loud["rms"] > quiet["rms"]


def test_the_bench_prints_nothing_when_the_netlist_lacks_the_comparator(tmp_path, monkeypatch, capsys):
    path = tmp_path / "cells.spice"
    path.write_text(netlist_text().split(".subckt comparator")[0])
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert model_bench.main() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "comparator" in output.err


def test_the_model_asks_for_four_ac_runs_and_a_noise_run_without_klu():
    figures = {f"{name}_{instant}": 0.1 for name in ("out", "cm", "outp", "outn", "sump", "sumn", "cmfb")
               for instant in "zxh"}
    runs, files = model_bench.ota.ac_runs(figures, ("dm",), ("xfer",))
    assert sorted(files) == ["dm_xfer_i", "dm_xfer_v", "gain_x", "gain_z"]
    assert "hold" not in runs
    deck = model_bench.ota.AC + model_bench.NOISE_LINES
    assert "klu" not in deck.lower()
    assert "noise v(otap,otan)" in model_bench.NOISE_LINES


@pytest.mark.parametrize("value", [None, "", "warm"])
def test_a_missing_temperature_is_refused(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", value)
    with pytest.raises(spicetools.MeasureError):
        model_bench.corner_temperature()
