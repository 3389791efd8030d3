import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "tools")]
import instants  # noqa: E402
import make_instants  # noqa: E402

CASES = ROOT / "tests/cases"
CORNERS = ["tt", "ss", "ss_cold", "ff", "ff_hot"]


def nominal(offset_ns=0.0):
    return [(code + offset_ns) * 1e-9 for code in range(32)]


def test_round_trip_keeps_the_instants_and_the_note(tmp_path):
    table = tmp_path / "instants.csv"
    instants.write_rows(table, {"tt": nominal(-0.16)}, "generated for a test")
    assert table.read_text().startswith("# generated for a test\ncorner,code0_ns,")
    assert instants.read_corner(table, "tt") == pytest.approx(nominal(-0.16), abs=1e-13)


def test_the_case_table_reads_each_corner():
    assert instants.read_corner(CASES / "instants_five.csv", "ss")[3] == pytest.approx(3.01e-9)
    assert instants.read_corner(CASES / "instants_five.csv", "ff_hot")[31] == pytest.approx(31.04e-9)


def test_within_twenty_ps_agrees_and_beyond_does_not():
    table = CASES / "instants_five.csv"
    measured = nominal()
    assert instants.agrees(measured, table, "tt")[0] == 1
    for shift in (+25e-12, -25e-12):
        moved = list(measured)
        moved[17] += shift
        verdict, message = instants.agrees(moved, table, "tt")
        assert verdict == 0 and "code 17" in message
    moved = list(measured)
    moved[17] += 15e-12
    assert instants.agrees(moved, table, "tt")[0] == 1


def test_a_whole_step_off_is_caught():
    # the ss row lies 10 ps above tt, so tt's instants agree with it and one step later do not
    assert instants.agrees(nominal(), CASES / "instants_five.csv", "ss")[0] == 1
    assert instants.agrees(nominal(1.0), CASES / "instants_five.csv", "ss")[0] == 0


@pytest.mark.parametrize("first, second", [(30e-12, 10e-12), (10e-12, 30e-12)])
def test_the_worst_code_is_picked_in_either_order(first, second):
    measured = nominal()
    measured[3] += first
    measured[20] -= second
    difference, code = instants.worst_difference(measured, nominal())
    assert difference == pytest.approx(max(first, second))
    assert code == (3 if first > second else 20)


@pytest.mark.parametrize("case, corner", [("instants_no_ff.csv", "ff"), ("instants_garbled.csv", "ss"),
                                          ("instants_short.csv", "tt"), ("instants_falling.csv", "tt"),
                                          ("instants_twice.csv", "tt"), ("no_such_table.csv", "tt")])
def test_a_bad_table_never_agrees(case, corner):
    verdict, message = instants.agrees(nominal(), CASES / case, corner)
    assert verdict == 0 and message


def test_a_short_measurement_never_agrees():
    assert instants.agrees(nominal()[:31], CASES / "instants_five.csv", "tt")[0] == 0


def test_the_generator_joins_one_folder_per_corner(tmp_path):
    folders = []
    for index, corner in enumerate(CORNERS):
        folder = tmp_path / corner
        folder.mkdir()
        instants.write_rows(folder / "instants.csv", {corner: nominal(0.01 * index)}, f"delay bench at {corner}")
        folders.append(folder)
    out = tmp_path / "table.csv"
    done = subprocess.run([sys.executable, str(ROOT / "tools/make_instants.py"), *map(str, folders[::-1]),
                           "--out", str(out)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.read_text().startswith("# Written by tools/make_instants.py")
    assert list(instants.read_rows(out)) == CORNERS
    assert instants.read_corner(out, "ff")[0] == pytest.approx(0.03e-9)


def test_the_generator_refuses_a_missing_or_doubled_corner(tmp_path):
    with pytest.raises(instants.MeasureError):
        make_instants.collect([CASES / "instants_no_ff.csv"], CORNERS)
    with pytest.raises(instants.MeasureError):
        make_instants.collect([CASES / "instants_five.csv", CASES / "instants_no_ff.csv"], CORNERS)
    done = subprocess.run([sys.executable, str(ROOT / "tools/make_instants.py"), str(tmp_path / "nothing"),
                           "--out", str(tmp_path / "table.csv")], capture_output=True, text=True)
    assert done.returncode != 0 and not (tmp_path / "table.csv").exists()


def test_the_committed_table_holds_every_corner_near_one_ns_a_code():
    rows = instants.read_rows(instants.TABLE)
    assert list(rows) == make_instants.corners()
    for values in rows.values():
        assert abs(values[0]) < 0.6e-9
        assert 0.85e-9 < (values[-1] - values[0]) / 31 < 1.15e-9
