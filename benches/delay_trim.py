import os
import re
import resource
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

STDCELLS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
T_S0 = 225e-9  # nominal s0 edge in every deck
TARGET_STEP = 1.0e-9
TRIM_FIXED_UNITS = 17  # DAC current is 17 + trim units

HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
WORK = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="delay_trim.")
JOBS = int(os.environ.get("DELAY_TRIM_JOBS", "1"))
SWEEP = os.environ.get("DELAY_TRIM_SWEEP", "1") != "0"  # 0 skips the 32-code sweep


def bits(value, count):
    return [(value >> i) & 1 for i in range(count)]


def deck(trim, base, code):
    # Only the s3 falling edge to the sampling instant is simulated, 200 ns after a supply ramp.
    # The ramp starts from zero volts because the operating point at vdd fails to converge at ss_cold,
    # and the wait lets the pulses left by power-up run out of a slow line. The 50 ps step limit keeps
    # each instant within 10 ps of a run at 10 ps and reltol 1e-5, where 100 ps was 0.13 ns off.
    tstop = T_S0 + (code * 1.6 + 15.0) * 1e-9  # room for a slow line at trim 8
    levels = []
    for name, value, count in (("sel", code, 5), ("base", base, 3), ("trim", trim, 4)):
        for i, bit in enumerate(bits(value, count)):
            levels.append(f"v{name}{i} {name}{i} 0 {'{vdd}' if bit else '0'}")
    return f"""delay trim point trim={trim} base={base} code={code}
.include {HEADER}
.include {STDCELLS}
.include {NETLIST}

* SUPPLY
vsup vdda_s 0 pwl(0 0 5n {{vdd}})
rsup vdda_s vdda 0.5

* CONTROLLER WINDOWS
* clk falls at s3 + 20 ns (205 ns) and rises at s0 (225 ns).
vclk clk_s 0 pwl(0 0 5n {{vdd}} 205n {{vdd}} 205.15n 0 225n 0 225.15n {{vdd}} 245n {{vdd}} 245.15n 0)
vsen sample_en_s 0 pwl(0 0 5n {{vdd}} 225n {{vdd}} 225.15n 0)
vtrack track_s 0 pwl(0 0 205n 0 205.15n {{vdd}})
vxfer xfer_s 0 pwl(0 0 225n 0 225.15n {{vdd}})
veval evaluate_s 0 pwl(0 0 5n {{vdd}} 205n {{vdd}} 205.15n 0)
xbclk clk clk_s vdda 0 sg13g2_buf_2
xbsen sample_en sample_en_s vdda 0 sg13g2_buf_2
xbtrack track track_s vdda 0 sg13g2_buf_2
xbxfer xfer xfer_s vdda 0 sg13g2_buf_2
xbeval evaluate evaluate_s vdda 0 sg13g2_buf_2

* STATIC CODES
{chr(10).join(levels)}

* BIAS STAND-IN
ibias vdda nbias 10u
xmbias1 nbias nbias 0 0 sg13_lv_nmos w=2u l=1u
xmbias2 idl nbias 0 0 sg13_lv_nmos w=2u l=1u

* BLOCKS
xdl vdda 0 strobe base0 base1 base2 sel0 sel1 sel2 sel3 sel4 trim0 trim1 trim2 trim3 idl strobe_d delay_line
xpg vdda 0 clk sample_en xfer evaluate track strobe_d strobe phi1e phi1e_b phi1 phi1_b phi2 phi2_b ck_ref ck_ref_b ck_eval ck_eval_b ck_cmp phasegen

* LOADS
cphi1e phi1e 0 60f
cphi1e_b phi1e_b 0 60f
cphi1 phi1 0 150f
cphi1_b phi1_b 0 150f
cphi2 phi2 0 150f
cphi2_b phi2_b 0 150f
cckref ck_ref 0 40f
cckref_b ck_ref_b 0 40f
cckeval ck_eval 0 40f
cckeval_b ck_eval_b 0 40f
cckcmp ck_cmp 0 30f

.control
save clk phi1e vdda
tran 50p {tstop:.4g}
meas tran vmid find v(vdda) at=100n
let half = vmid / 2
meas tran t_s0 when v(clk)=$&half rise=1 td=220n
meas tran t_phi1e when v(phi1e)=$&half fall=1 td=205n
let instant_ns = (t_phi1e - t_s0) * 1e9
print instant_ns
.endc
.end
"""


def run_point(point):
    trim, base, code = point
    name = f"t{trim}_b{base}_c{code}"
    path = os.path.join(WORK, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck(trim, base, code))
    with open(os.path.join(WORK, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=WORK,
                                stdout=log, stderr=subprocess.STDOUT)
    text = open(os.path.join(WORK, name + ".log")).read()
    found = re.search(r"^instant_ns\s*=\s*(\S+)", text, re.M)
    if result.returncode != 0 or not found:
        sys.exit(f"simulation failed or measure missing: {name} (see {WORK}/{name}.log)")
    return float(found.group(1)) * 1e-9


CACHE = {}


def measure(points):
    todo = [p for p in dict.fromkeys(points) if p not in CACHE]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        for point, value in zip(todo, pool.map(run_point, todo)):
            CACHE[point] = value
            print(f"point trim {point[0]} base {point[1]} code {point[2]}: {value * 1e9:.4f} ns", flush=True)
    return [CACHE[p] for p in points]


def mean_step(trim, base):
    first, last = measure([(trim, base, 0), (trim, base, 31)])
    return (last - first) / 31


def main():
    # TRIM
    step_mid = mean_step(8, 0)
    guess = round((TRIM_FIXED_UNITS + 8) * step_mid / TARGET_STEP - TRIM_FIXED_UNITS)
    guess = min(15, max(0, guess))
    tried = {8: step_mid}
    tried[guess] = mean_step(guess, 0)
    neighbour = guess + (1 if tried[guess] > TARGET_STEP else -1)
    if 0 <= neighbour <= 15 and neighbour not in tried:
        tried[neighbour] = mean_step(neighbour, 0)
    trim = min(tried, key=lambda t: abs(tried[t] - TARGET_STEP))
    step = tried[trim]

    # BASE
    code0_base0 = CACHE[(trim, 0, 0)]
    base = min(7, max(0, round(-code0_base0 / step)))
    candidates = {0: code0_base0, base: measure([(trim, base, 0)])[0]}
    offset = candidates[base] / step
    if abs(offset) > 0.5:
        other = base + (1 if offset < 0 else -1)
        if 0 <= other <= 7:
            candidates[other] = measure([(trim, other, 0)])[0]
    base = min(candidates, key=lambda b: abs(candidates[b]))

    if not SWEEP:
        first, last = measure([(trim, base, 0), (trim, base, 31)])
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        print(f"search took {cpu:.1f} CPU seconds in ngspice, {len(CACHE)} runs, sweep skipped")
        print(f"trim_code = {trim}")
        print(f"base_code = {base}")
        print(f"step_mean_ns = {(last - first) / 31 * 1e9:.4f}")
        print(f"code0_ns = {first * 1e9:.4f}")
        print(f"code31_ns = {last * 1e9:.4f}")
        return

    # SWEEP
    instants = measure([(trim, base, code) for code in range(32)])
    steps = [b - a for a, b in zip(instants, instants[1:])]
    mean = (instants[-1] - instants[0]) / 31
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"search took {cpu:.1f} CPU seconds in ngspice, {len(CACHE)} runs")
    print(f"trim_code = {trim}")
    print(f"base_code = {base}")
    print(f"step_min_ns = {min(steps) * 1e9:.4f}")
    print(f"step_max_ns = {max(steps) * 1e9:.4f}")
    print(f"monotonic = {int(all(s > 0 for s in steps))}")
    print(f"code0_ns = {instants[0] * 1e9:.4f}")
    print(f"code31_ns = {instants[-1] * 1e9:.4f}")
    print(f"code0_error_steps = {abs(instants[0]) / mean:.4f}")


if __name__ == "__main__":
    main()
