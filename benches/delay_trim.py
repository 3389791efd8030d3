import csv
import os
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

import instants as instant_table

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
TRIM_TABLE = ROOT / "benches" / "trim_codes.csv"
FIRST_S0 = 280e-9               # a multiple of the 40 ns clock period

# The bench packs its strobes 120 ns apart and changes the codes 90 ns after s0, once the strobe's
# trailing edge has left the line. The channel-like window of the cost check keeps the 160 ns cycle.
CYCLE = {False: 120e-9, True: 160e-9}
CODE_CHANGE = {False: 90e-9, True: 110e-9}
TRACK_END = 60e-9               # track falls on the falling edge in s1
CONTROLLER_DELAY = 0.2e-9       # clock to output of the controller's flip-flops
TARGET_STEP = 1.0e-9
SEARCH_TRIMS = (4, 12)

HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
# The front end's schematic loads phasegen. The extracted integrator would bring the OTA and the settling of its bias
# into every strobe run, at 2.2 times the CPU of the search.
FRONTEND = ROOT / "spice/frontend.spice"
WORK = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="delay_trim.")
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))

# Gear at the header's reltol of 1e-4. A 0.25 ns step limit keeps the instants within a few ps of a
# reltol 1e-5, 10 ps run, where 2 ns left 45 ps, and it avoids the 'timestep too small' stops that 0.5 ns
# met at ff_hot, for about the CPU time of 0.5 ns.
STEP_LIMIT = os.environ.get("DELAY_TRIM_STEP_LIMIT", "0.25n")
BENCH_OPTIONS = os.environ.get("DELAY_TRIM_OPTIONS", "")
REFERENCE_OPTIONS = ".option reltol=1e-5"
REFERENCE_STEP_LIMIT = "10p"


class SimulationError(Exception):
    pass


def bits(value, count):
    return [(value >> i) & 1 for i in range(count)]


def pwl(points, level=0.0):
    """PWL text from a start level and (time, level) changes, with 100 ps edges."""
    text = ["0", f"{level:.4g}"]
    for time, value in points:
        if value == level:
            continue
        text += [f"{time * 1e9:.4f}n", f"{level:.4g}", f"{(time + 0.1e-9) * 1e9:.4f}n", f"{value:.4g}"]
        level = value
    return "pwl(" + " ".join(text) + ")"


def s0(slot, phases=False):
    return FIRST_S0 + slot * CYCLE[phases]


def deck(title, slots, step_limit, options="", phases=False):
    """One transient, one integrator cycle a slot. A slot is ((trim, base, code), strobe): its codes are set
    while the line is quiet in the cycle before, and sample_en is raised only where strobe is true."""
    late = CONTROLLER_DELAY
    windows = {"clk": [(40e-9, VDD)], "sample_en": [], "track": [], "xfer": [], "evaluate": []}
    codes = {f"{name}{i}": [] for name, count in (("sel", 5), ("base", 3), ("trim", 4)) for i in range(count)}
    start = {}
    for slot, ((trim, base, code), strobe) in enumerate(slots):
        edge = s0(slot, phases)
        change = s0(slot - 1, phases) + CODE_CHANGE[phases] + late
        for name, value, count in (("sel", code, 5), ("base", base, 3), ("trim", trim, 4)):
            for i, bit in enumerate(bits(value, count)):
                if slot == 0:
                    start[f"{name}{i}"] = VDD * bit
                else:
                    codes[f"{name}{i}"].append((change, VDD * bit))
        if phases:
            if strobe:
                windows["sample_en"] += [(edge - 40e-9 + late, VDD), (edge + late, 0)]
            windows["track"] += [(edge - 20e-9 + late, VDD), (edge + TRACK_END + late, 0)]
            windows["xfer"] += [(edge + late, VDD), (edge + 120e-9 + late, 0)]
            windows["evaluate"] += [(edge + 100e-9 + late, VDD), (edge + 140e-9 + late, 0)]
        elif strobe:
            # Only the two clock edges around the strobe are kept, and the other window edges coincide
            # with the code change, because every source edge costs some 30 time points.
            windows["clk"] += [(edge - 20e-9, 0), (edge, VDD)]
            windows["sample_en"] += [(edge - 40e-9 if slot == 0 else change, VDD), (edge + late, 0)]
            windows["track"] += [(edge - 20e-9 + late, VDD), (edge + CODE_CHANGE[phases] + late, 0)]
    tstop = s0(len(slots) - 1, phases) + 70e-9

    lines = [title, f".include {HEADER}", f".include {STDCELLS}", f".include {NETLIST}", f".include {FRONTEND}", options, ""]
    lines += ["* SUPPLY AND BIAS CURRENT",
              "vsup vdda_s 0 pwl(0 0 5n {vdd})",
              "rsup vdda_s vdda 0.5",
              "cdec vdda 0 100p",
              "iib vdda_s ibias 10u", ""]
    lines += ["* CORE CLOCK AND CONTROLLER WINDOWS"]
    if phases:
        lines += ["vclk clk_s 0 pulse(0 {vdd} 40n 100p 100p 19.9n 40n)"]
    else:
        lines += [f"vclk clk_s 0 {pwl(windows['clk'])}"]
    lines += ["rclk clk_s clk_r 50", "xbclk clk clk_r vdda 0 sg13g2_buf_2"]
    for name, points in windows.items():
        if name == "clk":
            continue
        lines += [f"v{name} {name}_s 0 {pwl(points)}",
                  f"r{name} {name}_s {name}_r 50",
                  f"xb{name} {name} {name}_r vdda 0 sg13g2_buf_1"]
    lines += ["", "* TAP CODE, TRIM AND BASE"]
    for name, points in codes.items():
        text = pwl(points, start[name])
        lines += [f"v{name} {name}_s 0 {text}", f"r{name} {name}_s {name} 50"]
    lines += ["",
              "* REFERENCES AND TAP",
              "vrefp refp_s 0 {0.5*vdd + 0.2}",
              "vrefn refn_s 0 {0.5*vdd - 0.2}",
              "rrefp refp_s refp 50",
              "rrefn refn_s refn 50",
              "vtap tap 0 0",
              "vtapref tapref 0 0",
              "vcal cal 0 0",
              "",
              "* BLOCKS",
              "xbias vdda 0 ibias vbp vbpc vbnc vbn vcmi vcmo vcmc idl bias",
              f"xdl {'vdda_dl' if phases else 'vdda'} 0 strobe base0 base1 base2 sel0 sel1 sel2 sel3 sel4 trim0 trim1 trim2 trim3 idl strobe_d delay_line",
              "xpg vdda 0 clk sample_en xfer evaluate track strobe_d strobe phi1e phi1e_b phi1 phi1_b phi2 phi2_b"
              " ck_ref ck_ref_b ck_eval ck_eval_b ck_cmp phasegen",
              "",
              "* PHASEGEN LOADS",
              "* The summing nodes sit at vcmi, where the OTA holds them.",
              "xfe vdda 0 tap tapref cal phi1e phi1e_b phi1 phi1_b phi2 phi2_b refp refn vcmi vcmi vcmi frontend",
              ]
    if phases:
        lines += ["vdl vdda vdda_dl 0"]
        lines += ["voutp outp_s 0 {0.5*vdd + 0.1}", "voutn outn_s 0 {0.5*vdd - 0.1}",
                  "routp outp_s outp 1k", "routn outn_s outn 1k",
                  "xcmp vdda 0 outp outn refp refn vcmc ck_ref ck_ref_b ck_eval ck_eval_b ck_cmp q comparator",
                  "xbq comp_q q vdda 0 sg13g2_buf_1",
                  "ccomp_q comp_q 0 5f"]
    else:
        # With evaluate held low the comparator's clocks never switch, so the comparator is left out:
        # every transistor costs time at every iteration.
        lines += ["ccmpref ck_ref 0 20f", "ccmprefb ck_ref_b 0 20f", "ccmpevl ck_eval 0 20f",
                  "ccmpevlb ck_eval_b 0 20f", "ccmpcmp ck_cmp 0 20f"]
    lines += ["",
              "* ESTIMATED WIRE LOADS",
              "cwphi1e phi1e 0 10f", "cwphi1eb phi1e_b 0 10f", "cwphi1 phi1 0 15f", "cwphi1b phi1_b 0 15f",
              "cwphi2 phi2 0 15f", "cwphi2b phi2_b 0 15f", "cwevl ck_eval 0 8f", "cwevlb ck_eval_b 0 8f",
              "cwref ck_ref 0 8f", "cwrefb ck_ref_b 0 8f", "cwcmp ck_cmp 0 8f", "cwstb strobe 0 10f",
              "cwstbd strobe_d 0 10f",
              "",
              ".control",
              "save clk phi1e strobe_d" + (" vdl#branch" if phases else ""),
              f"tran 1n {tstop * 1e9:.3f}n 0 {step_limit}",
              # whole cycles from the first strobe's s3 edge, for the line's supply current
              f"meas tran line_current avg i(vdl) from={(s0(0, phases) - 40e-9) * 1e9:.3f}n "
              f"to={(s0(len(slots) - 2, phases) + CYCLE[phases] - 40e-9) * 1e9:.3f}n" if phases else "",
              "rusage all",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata waves.dat v(clk) v(phi1e) v(strobe_d)",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def crossings(times, values, level, rising):
    found = []
    for i in range(1, len(values)):
        a, b = values[i - 1] - level, values[i] - level
        if (a < 0 <= b) if rising else (a > 0 >= b):
            found.append(times[i - 1] + (times[i] - times[i - 1]) * a / (a - b))
    return found


def first_after(events, time):
    later = [t for t in events if t > time]
    return later[0] if later else None


def simulate(name, slots, reference=False, phases=False):
    """Instants of phi1e falling and of strobe_d rising after each slot's s0 edge, in seconds."""
    folder = os.path.join(WORK, name)
    os.makedirs(folder, exist_ok=True)
    options, limit = (REFERENCE_OPTIONS, REFERENCE_STEP_LIMIT) if reference else (BENCH_OPTIONS, STEP_LIMIT)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck(f"delay bench run {name}", slots, limit, options, phases))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    text = open(os.path.join(folder, "run.log")).read()
    points = re.search(r"^Transient timepoints = (\d+)", text, re.M)
    current = re.search(r"^line_current\s*=\s*(\S+)", text, re.M)
    iterations = re.search(r"^Transient iterations = (\d+)", text, re.M)
    waves = os.path.join(folder, "waves.dat")
    if result.returncode != 0 or not points or not os.path.exists(waves) or "simulation interrupted" in text.lower():
        raise SimulationError(f"run {name} failed (see {folder}/run.log)")

    times, clk, phi1e, strobe_d = [], [], [], []
    with open(waves) as handle:
        next(handle)
        for row in handle:
            t, a, b, c = (float(word) for word in row.split())
            times.append(t)
            clk.append(a)
            phi1e.append(b)
            strobe_d.append(c)
    half = VDD / 2
    clk_rise = crossings(times, clk, half, True)
    phi1e_rise = crossings(times, phi1e, half, True)
    phi1e_fall = crossings(times, phi1e, half, False)
    line_rise = crossings(times, strobe_d, half, True)
    line_fall = crossings(times, strobe_d, half, False)

    results = []
    for slot, (point, strobe) in enumerate(slots):
        if not strobe:
            continue
        nominal = s0(slot, phases)
        edge = first_after(clk_rise, nominal - 5e-9)
        opened = first_after(phi1e_rise, nominal - 25e-9)
        instant = first_after(phi1e_fall, opened) if opened else None
        line = first_after(line_rise, nominal - 25e-9)
        quiet = first_after(line_fall, line) if line else None
        if None in (edge, opened, instant, line, quiet) or abs(edge - nominal) > 2e-9:
            raise SimulationError(f"run {name}: missing edge in the cycle of {point} (see {folder})")
        if quiet > nominal + CODE_CHANGE[phases]:
            raise SimulationError(f"run {name}: strobe_d still high at the code change after {point}")
        if line > edge + 60e-9:
            raise SimulationError(f"run {name}: strobe_d of {point} came after the next code change")
        # phi1e falls at the end of track when strobe_d comes too late, so that instant is no measurement
        closed = instant > edge + (TRACK_END if phases else CODE_CHANGE[phases]) - 0.5e-9
        results.append((point, None if closed else instant - edge, line - edge))
    simulate.current = float(current.group(1)) if current else None
    analysis = re.search(r"^Total analysis time \(seconds\) = (\S+)", text, re.M)
    simulate.analysis = float(analysis.group(1)) if analysis else float("nan")
    return results, cpu, int(points.group(1)), int(iterations.group(1))


class Bench:
    def __init__(self):
        self.instants = {}
        self.line = {}
        self.cpu = 0.0
        self.points = 0
        self.runs = 0

    def run(self, name, points):
        slots, trim = [], None
        for point in points:
            if trim is not None and point[0] != trim:
                slots.append((point, False))  # a trim change gets a cycle of its own to settle vbn
            slots.append((point, True))
            trim = point[0]
        results, cpu, count, iterations = simulate(name, slots)
        self.cpu += cpu
        self.points += count
        self.runs += 1
        print(f"run {name}: {len(points)} strobes, {count} time points, {iterations} iterations, "
              f"{cpu:.1f} CPU s ({simulate.analysis:.1f} s of analysis in rusage)", flush=True)
        for point, instant, line in results:
            self.instants[point] = instant
            self.line[point] = line
            shown = "after track" if instant is None else f"{instant * 1e9:.4f} ns"
            print(f"point trim {point[0]} base {point[1]} code {point[2]}: {shown} (strobe_d {line * 1e9:.4f} ns)")

    def line_step(self, trim, base=0):
        # strobe_d gives the mean step even where code 31 comes after the track window
        return (self.line[(trim, base, 31)] - self.line[(trim, base, 0)]) / 31


def read_table():
    with open(TRIM_TABLE) as handle:
        return {row["corner"]: (int(row["trim"]), int(row["base"])) for row in csv.DictReader(handle)}


def sweep_points(trim, base, offset):
    # A neighbouring base is tried only where the estimate leaves code 0 over a quarter step toward it.
    neighbours = [b for b, near in ((base - 1, offset < -0.25), (base + 1, offset > 0.25)) if near and 0 <= b <= 7]
    return [(trim, b, 0) for b in neighbours] + [(trim, base, code) for code in range(32)]


def best_base(bench, trim, base):
    candidates = [b for b in (base - 1, base, base + 1) if (trim, b, 0) in bench.instants]
    if any(bench.instants[(trim, b, 0)] is None for b in candidates):
        raise SimulationError(f"code 0 at trim {trim} came after the track window")
    return min(candidates, key=lambda b: abs(bench.instants[(trim, b, 0)]))


def search_and_sweep(bench):
    # TRIM AND BASE FROM TWO TRIMS
    # The cell current is 17 + trim units, so 1/step is close to linear in the trim, and code 0 at base 0
    # is a fixed delay plus a fixed number of steps. The trim is the one whose interpolated step is
    # nearest to 1 ns, and the base is then checked against its two neighbours.
    low, high = SEARCH_TRIMS
    bench.run("search", [(trim, 0, code) for trim in SEARCH_TRIMS for code in (0, 31)])
    step_low, step_high = bench.line_step(low), bench.line_step(high)
    guess = low + (1 / TARGET_STEP - 1 / step_low) * (high - low) / (1 / step_high - 1 / step_low)
    trim = min(15, max(0, round(guess)))
    step = 1 / (1 / step_low + (trim - low) * (1 / step_high - 1 / step_low) / (high - low))
    code0_low, code0_high = bench.instants[(low, 0, 0)], bench.instants[(high, 0, 0)]
    if code0_low is None or code0_high is None:
        raise SimulationError("code 0 at base 0 came after the track window in the search")
    taps = (code0_low - code0_high) / (step_low - step_high)
    code0 = code0_high + taps * (step - step_high)
    base = min(7, max(0, round(-code0 / step)))

    # SWEEP
    bench.run("sweep", sweep_points(trim, base, -code0 / step - base))
    best = best_base(bench, trim, base)
    if best != base:
        base = best
        bench.run("sweep_base", [(trim, base, code) for code in range(32)])
    return trim, base


def report(bench, trim, base):
    instants = [bench.instants[(trim, base, code)] for code in range(32)]
    if None in instants:
        raise SimulationError(f"a code at trim {trim} and base {base} came after the track window")
    steps = [b - a for a, b in zip(instants, instants[1:])]
    mean = (instants[-1] - instants[0]) / 31
    table = read_table().get(CORNER)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"{bench.runs} runs, {bench.points} time points, {bench.cpu:.1f} CPU s in ngspice "
          f"({cpu:.1f} with the helpers)")
    print(f"cpu_s = {cpu:.1f}")
    print(f"trim_code = {trim}")
    print(f"base_code = {base}")
    print(f"table_trim = {table[0] if table else -1}")
    print(f"table_base = {table[1] if table else -1}")
    print(f"table_agrees = {int(table == (trim, base))}")
    print(f"step_min_ns = {min(steps) * 1e9:.4f}")
    print(f"step_max_ns = {max(steps) * 1e9:.4f}")
    print(f"step_mean_ns = {mean * 1e9:.4f}")
    print(f"monotonic = {int(all(s > 0 for s in steps))}")
    print(f"code0_ns = {instants[0] * 1e9:.4f}")
    print(f"code31_ns = {instants[-1] * 1e9:.4f}")
    print(f"code0_error_steps = {abs(instants[0]) / mean:.4f}")

    # SAMPLING-INSTANT TABLE
    instant_table.write_rows(os.path.join(WORK, "instants.csv"), {CORNER: instants},
                             f"delay bench at {CORNER}, trim {trim} and base {base}, phi1e falling after the s0 clock edge")
    verdict, message = instant_table.agrees(instants, instant_table.TABLE, CORNER)
    print(f"instants against the table: {message}")
    print(f"instants_agree = {verdict}")


def reference_check():
    # A few codes at the table's trim and base against a run at reltol 1e-5 and a 10 ps step limit.
    # DELAY_TRIM_REFERENCE names the run to make: check, reference, or both.
    which = os.environ["DELAY_TRIM_REFERENCE"]
    trim, base = read_table()[CORNER]
    slots = [((trim, base, code), True) for code in (0, 15, 16, 31)]
    runs = {}
    for name, reference in (("check", False), ("reference", True)):
        if which in (name, "both"):
            runs[name] = simulate(name, slots, reference=reference)
            print(f"{name}: {runs[name][2]} time points, {runs[name][1]:.1f} CPU s", flush=True)
            for point, instant, line in runs[name][0]:
                print(f"{name} code {point[2]}: {instant * 1e9:.4f} ns")
    if len(runs) == 2:
        worst = 0.0
        for (point, instant, _), (_, exact, _) in zip(runs["check"][0], runs["reference"][0]):
            error = (instant - exact) * 1e12
            worst = max(worst, abs(error))
            print(f"code {point[2]}: {instant * 1e9:.4f} ns against {exact * 1e9:.4f} ns, {error:+.1f} ps")
        print(f"reference_error_ps = {worst:.1f}")


def cost_check(trim, base, code, cycles=4):
    # The line's share of a channel-like window: cycles with the strobe running against the same
    # cycles with sample_en held low.
    point = (trim, base, code)
    _, cpu, count, iterations = simulate("cost_strobe", [(point, True)] * cycles, phases=True)
    current = simulate.current
    _, cpu_held, count_held, iterations_held = simulate("cost_held", [(point, False)] * cycles, phases=True)
    print(f"strobe running: {count} time points, {iterations} iterations, {cpu:.1f} CPU s")
    print(f"strobe held: {count_held} time points, {iterations_held} iterations, {cpu_held:.1f} CPU s")
    print(f"line_cost_points_per_cycle = {(count - count_held) / cycles:.0f}")
    print(f"line_cost_cpu_s_per_cycle = {(cpu - cpu_held) / cycles:.2f}")
    if current is None:
        raise SimulationError("no supply current of the line in the cost run")
    print(f"line_supply_ua = {current * 1e6:.2f}")


def main():
    if os.environ.get("DELAY_TRIM_REFERENCE"):
        reference_check()
        return
    if os.environ.get("DELAY_TRIM_COST"):
        cost_check(*(int(word) for word in os.environ["DELAY_TRIM_COST"].split(",")))
        return
    bench = Bench()
    trim, base = search_and_sweep(bench)
    report(bench, trim, base)


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(str(error))
