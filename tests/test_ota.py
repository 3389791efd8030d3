import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ota  # noqa: E402
import spicetools  # noqa: E402

SCHEMATIC = "\n".join((ROOT / "spice" / name).read_text() for name in ("integrator.spice", "frontend.spice", "ota.spice"))


def schematic_cell():
    return ota.flatten(ota.read_subcircuits(SCHEMATIC), "integrator")


@pytest.fixture
def flat_netlist(tmp_path):
    """The schematic flattened and renumbered by tools/flatten_cell.py."""
    source, target = tmp_path / "cells.spice", tmp_path / "flat.spice"
    source.write_text(SCHEMATIC)
    subprocess.run([sys.executable, str(ROOT / "tools/flatten_cell.py"), str(source), "integrator", str(target)],
                   check=True, capture_output=True)
    return target


def test_inner_nets_are_named_as_in_an_extraction():
    ports, elements, paths = schematic_cell()
    assert ports == list(ota.PORTS)
    assert paths["xota_cmfb"] == "xota.cmfb"
    assert paths["xota_xcore_tail"] == "xota.xcore.tail"
    assert paths["sump"] == "sump"
    assert not any(part.model in ("frontend", "ota", "ota_core", "ota_cmfb") for part in elements)


def test_the_probed_copy_changes_nodes_and_nothing_else():
    ports, elements, _ = schematic_cell()
    added, _, probed = ota.probed(ports, elements)
    assert [(part.name, part.rest) for part in probed] == [(part.name, part.rest) for part in elements]
    changed = {part.name: part.nodes for part, old in zip(probed, elements) if part.nodes != old.nodes}
    assert changed == {
        "xxota_xcore_xmncp": ["outp_ota", "xota_gncp_gate", "xota_foldp", "vssa"],
        "xxota_xcore_xmncn": ["outn_ota", "xota_gncn", "xota_foldn", "vssa"],
        "xxota_xcore_xmpcp": ["outp_ota", "xota_gpcp_gate", "xota_srcp", "vdda"],
        "xxota_xcore_xmpcn": ["outn_ota", "xota_gpcn", "xota_srcn", "vdda"],
        "xxota_xcore_xmtopp": ["xota_srcp", "xota_cmfb_gate", "vdda", "vdda"],
        "xxota_xcore_xmtopn": ["xota_srcn", "xota_cmfb_gate", "vdda", "vdda"],
        "xxota_xcore_xmrnp": ["xota_vref", "xota_gncp_gate", "xota_xcore_rfp", "vssa"],
        "xxota_xcore_xmrcp": ["xota_vref", "xota_gpcp_gate", "xota_xcore_rsp", "vdda"],
    }
    assert "sump" in added and "xota_cmfb" in added


def test_a_flat_renumbered_netlist_gives_the_same_copy(flat_netlist):
    ports, elements, paths = ota.flatten(ota.read_subcircuits(flat_netlist.read_text()), "integrator")
    assert paths["xota_cmfb"] == "xota_cmfb"
    _, _, probed = ota.probed(ports, elements)
    _, _, reference = ota.probed(*schematic_cell()[:2])
    assert sorted((part.nodes, part.rest) for part in probed) == sorted((part.nodes, part.rest) for part in reference)


@pytest.mark.parametrize("net", ["sump", "xota_cmfb", "xota_gncp", "outn"])
def test_a_missing_net_is_refused(net):
    ports, elements, _ = schematic_cell()
    renamed = [spicetools.Element(part.name, [node + "_x" if node == net else node for node in part.nodes], part.rest)
               for part in elements]
    with pytest.raises(ota.MeasureError, match=net):
        ota.probed([port + "_x" if port == net else port for port in ports], renamed)


def test_wire_pieces_are_refused():
    ports, elements, _ = schematic_cell()
    elements.append(spicetools.Element("rw0", ["outp", "outp__n1"], ["1"]))
    with pytest.raises(ota.MeasureError, match="outp__n1"):
        ota.probed(ports, elements)


def test_an_output_without_its_cascodes_is_refused():
    ports, elements, _ = schematic_cell()
    kept = [part for part in elements if part.name != "xxota_xcore_xmpcn"]
    with pytest.raises(ota.MeasureError, match="outn"):
        ota.probed(ports, kept)


def test_the_bench_prints_no_figure_when_a_net_is_missing(flat_netlist, tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken.spice"
    broken.write_text(re.sub(r"\bxota_cmfb\b", "xota_cmfb_moved", flat_netlist.read_text()))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(broken))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ota.main() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "xota_cmfb" in output.err
    assert not (tmp_path / "transient.sp").exists()


def test_margin_of_a_two_pole_loop():
    frequency = np.logspace(0, 10, 201)
    s = 2j * np.pi * frequency
    gain, first, second = 1e4, 2 * np.pi * 1e4, 2 * np.pi * 100e6
    loop = gain / ((1 + s / first) * (1 + s / second))
    margin, crossover = ota.margin(frequency, loop)
    exact = np.sqrt((np.sqrt(1 + 4 * (gain * first / second) ** 2) - 1) / 2) * second / (2 * np.pi)
    assert crossover == pytest.approx(exact, rel=0.02)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(exact * 2 * np.pi / first) + np.arctan(exact * 2 * np.pi / second)), abs=0.5)


def test_a_loop_that_never_crosses_gives_no_margin():
    frequency = np.logspace(0, 10, 201)
    assert ota.margin(frequency, np.full(frequency.shape, 0.5 + 0j)) is None
