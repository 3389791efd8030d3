import csv
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/measure.sp"
CLOCK = 40e-9


def control_block():
    return re.search(r"(?ms)^\.control\n.*?^\.endc\n", DECK.read_text())[0]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.4e} {value:g}" for time, value in points) + ")"


def run(folder, ncal, nraw, frame_bits=20, load_ohms=4000, done_bits=20, low=0.0):
    start, frame = 1e-6, 3e-6
    word = f"{ncal:010b}{nraw:010b}"
    dout = [(0, 0)]
    for index, bit in enumerate(word):
        level = 1.2 * int(bit) if bit == "1" else low
        dout += [(frame + CLOCK * index + 0.1e-9, level), (frame + CLOCK * (index + 1), level)]
    frame_source = "0" if frame_bits is None else pwl([(0, 0), (frame, 0), (frame + 0.1e-9, 1.2),
                                                        (frame + CLOCK * frame_bits, 1.2),
                                                        (frame + CLOCK * frame_bits + 0.1e-9, 0)])
    lines = [
        "measure decode check",
        "vsup vdda_s 0 1.2",
        f"rload vdda_s 0 {load_ohms}",
        f"vcal cal 0 {pwl([(0, 0), (start, 0), (start + 0.1e-9, 1.2), (2e-6, 1.2), (2e-6 + 0.1e-9, 0)])}",
        f"vframe frame_o 0 {frame_source}",
        f"vdout dout_o 0 {pwl(dout)}",
        "vovf overflow_o 0 0",
        f"vdone done_o 0 {pwl([(0, 0), (frame + CLOCK * done_bits, 0), (frame + CLOCK * done_bits + 0.1e-9, 1.2)])}",
        ".tran 1n 4.2u",
        control_block(),
        ".end",
    ]
    (folder / "decode.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "decode.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)\s*$", done.stdout)}, done.stdout


def test_nominal_pair_reads_ten_millivolts(tmp_path):
    values, _ = run(tmp_path, 128, 64)
    assert (values["ncal"], values["nraw"]) == (128, 64)
    assert values["reading_mv"] == pytest.approx(10.0)
    assert values["reading_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert values["idd_ma"] == pytest.approx(0.3, rel=1e-3)


def test_swapped_pair_flips_the_sign(tmp_path):
    values, _ = run(tmp_path, 64, 128)
    assert values["reading_mv"] == pytest.approx(-10.0)
    assert values["reading_error_mv"] == pytest.approx(20.0)


def test_unequal_codes_decode_in_place(tmp_path):
    values, _ = run(tmp_path, 129, 65)
    assert (values["ncal"], values["nraw"]) == (129, 65)
    assert values["reading_mv"] == pytest.approx(1280 * (1 / 65 - 1 / 129))


def test_low_bits_just_under_ground_still_decode(tmp_path):
    values, _ = run(tmp_path, 129, 64, low=-1.7e-6)
    assert (values["ncal"], values["nraw"]) == (129, 64)


def test_missing_frame_leaves_no_reading(tmp_path):
    values, log = run(tmp_path, 128, 64, frame_bits=None)
    assert "t_frame" in log and "failed" in log
    assert "reading_error_mv" not in values or values["reading_error_mv"] != values["reading_error_mv"]


def test_done_ahead_of_the_last_bit_leaves_no_reading(tmp_path):
    values, log = run(tmp_path, 128, 127, done_bits=12)
    assert "bits of the frame are missing" in log
    assert "reading_error_mv" not in values and "ncal" not in values


# DECK SETTINGS

def deck_parameters():
    return {key: value for key, value in re.findall(r"(\w+)=(\S+)", "\n".join(
        line for line in DECK.read_text().split("\n") if line.startswith(".param")))}


def test_deck_runs_with_the_typical_trim_and_base_codes():
    with open(ROOT / "benches/trim_codes.csv", newline="") as stream:
        typical = [row for row in csv.DictReader(stream) if row["corner"] == "tt"]
    assert len(typical) == 1
    parameters = deck_parameters()
    assert (int(parameters["trim_code"]), int(parameters["base_code"])) == (int(typical[0]["trim"]),
                                                                           int(typical[0]["base"]))


def test_deck_stop_time_follows_the_controller_warm_up():
    warm = re.search(r"WARM_CYCLES\s*=\s*(\d+)", (ROOT / "rtl/nowtap_ctrl.sv").read_text())
    parameters = deck_parameters()
    assert int(parameters["warm_cycles"]) == int(warm[1])
    assert int(parameters["ncal_max"]) > 128 and int(parameters["nraw_max"]) > 64
