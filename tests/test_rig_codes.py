import re
import subprocess
from pathlib import Path

import pytest

RIG = Path(__file__).resolve().parent.parent / "benches/rig.spice"


def pin_levels(folder, trim, base):
    sources = [line for line in RIG.read_text().split("\n") if re.match(r"v(trim|base)\d ", line)]
    lines = ["rig code pins", ".param vdd=1.2", f".param trim_code={trim} base_code={base}"] + sources
    lines += [f"r{index} {line.split()[1]} 0 1k" for index, line in enumerate(sources)]
    lines += [".control", "op", "print " + " ".join(f"v({line.split()[1]})" for line in sources), ".endc", ".end"]
    (folder / "codes.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "codes.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    levels = {name: float(value) for name, value in re.findall(r"(?m)^v\((\w+)\)\s+=\s+(\S+)", done.stdout)}
    trim_bits = sum(round(levels[f"trim{bit}"] / 1.2) << bit for bit in range(4))
    base_bits = sum(round(levels[f"base{bit}"] / 1.2) << bit for bit in range(3))
    return trim_bits, base_bits


@pytest.mark.parametrize("trim, base", [(5, 3), (13, 3), (4, 4), (10, 6), (1, 0), (15, 7)])
def test_pins_carry_the_codes(tmp_path, trim, base):
    assert pin_levels(tmp_path, trim, base) == (trim, base)
