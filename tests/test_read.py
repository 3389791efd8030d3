import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.conversion import CODE_MAX, CodeError, reading_volts  # noqa: E402


# KNOWN PAIRS

@pytest.mark.parametrize("nraw, ncal, millivolts", [(64, 128, 10.0), (12, 128, 96.667), (256, 128, -5.0),
                                                     (128, 128, 0.0), (100, 90, -1.422), (1022, 1022, 0.0)])
def test_known_pairs(nraw, ncal, millivolts):
    assert reading_volts(nraw, ncal) * 1e3 == pytest.approx(millivolts, abs=1e-3)


def test_a_swapped_pair_flips_the_sign():
    assert reading_volts(128, 64) == pytest.approx(-reading_volts(64, 128))
    assert reading_volts(128, 64) < 0


# CODES THAT GIVE NO READING

@pytest.mark.parametrize("code", ["", " ", "6x4", "64.5", "-3", "-64", "0x40", "1e2", "64 1", None])
def test_garbled_negative_and_fractional_codes_fail(code):
    with pytest.raises(CodeError, match="whole count"):
        reading_volts(code, 128)
    with pytest.raises(CodeError, match="whole count"):
        reading_volts(64, code)


def test_overflowed_codes_fail():
    with pytest.raises(CodeError, match="overflow"):
        reading_volts(CODE_MAX, 128)


@pytest.mark.parametrize("code", [1024, 1025, 4096, 65535])
def test_codes_past_ten_bits_fail(code):
    with pytest.raises(CodeError, match="10-bit"):
        reading_volts(code, 128)
    with pytest.raises(CodeError, match="10-bit"):
        reading_volts(64, code)


@pytest.mark.parametrize("ncal", [0, CODE_MAX])
def test_an_uncalibrated_pair_fails(ncal):
    with pytest.raises(CodeError, match="no calibration"):
        reading_volts(64, ncal)


def test_a_zero_raw_code_fails():
    with pytest.raises(CodeError, match="no conversion"):
        reading_volts(0, 128)


# MAKE READ

def run_make(*arguments):
    return subprocess.run(["make", "-s", "read", *arguments], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("raw, cal, printed", [("64", "128", "10.000"), ("256", "128", "-5.000"),
                                                ("12", "128", "96.667"), ("128", "64", "-10.000")])
def test_make_read_prints_the_reading(raw, cal, printed):
    done = run_make(f"RAW={raw}", f"CAL={cal}")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == f"reading_mv = {printed}"


@pytest.mark.parametrize("arguments", [(), ("RAW=64",), ("CAL=128",), ("RAW=64", "CAL=abc"), ("RAW=6.4", "CAL=128"),
                                       ("RAW=-64", "CAL=128"), ("RAW=64", "CAL=0"), ("RAW=64", "CAL=1023"),
                                       ("RAW=1023", "CAL=128"), ("RAW=1024", "CAL=128"), ("RAW=64", "CAL=2000")])
def test_make_read_refuses_without_a_reading(arguments):
    done = run_make(*arguments)
    assert done.returncode != 0
    assert "reading_mv" not in done.stdout
    assert done.stderr.strip()


def run_read(*arguments):
    return subprocess.run([sys.executable, "-m", "model.read", *arguments], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("arguments", [(), ("64",), ("64", "128", "7")])
def test_read_refuses_a_wrong_number_of_codes(arguments):
    done = run_read(*arguments)
    assert done.returncode == 2
    assert "usage" in done.stderr
