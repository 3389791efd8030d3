import math
import re
import subprocess

import pytest

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice"
DECK = f"""rppd thermal noise in .noise
.lib {MODELS}/models/cornerRES.lib res_typ
.temp 27
vin in 0 dc 0 ac 1
xr in out 0 rppd w=0.5u l=19u b=0
rload out 0 1e15
vm sense 0 dc 0
vd drive 0 dc 1
xsense drive sense 0 rppd w=0.5u l=19u b=0
.control
op
let ohms = 1 / abs(i(vm))
print ohms
noise v(out) vin lin 3 1k 3k
setplot previous
let density = onoise_spectrum[0]
print density
.endc
.end
"""


def test_the_kit_poly_resistor_makes_thermal_noise(tmp_path):
    """The noise estimates rely on rppd: its output noise must be 4kTR, not zero."""
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {MODELS}/osdi/r3_cmc.osdi\n")
    (tmp_path / "rppd.sp").write_text(DECK)
    log = subprocess.run(["ngspice", "-b", "rppd.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60).stdout
    ohms = float(re.search(r"(?m)^ohms = (\S+)", log)[1])
    density = float(re.search(r"(?m)^density = (\S+)", log)[1])
    assert 9e3 < ohms < 11e3
    assert density == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300.15 * ohms), rel=0.01)
