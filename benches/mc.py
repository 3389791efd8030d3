import os
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from spicetools import MeasureError, read_columns, run_ngspice  # noqa: E402
from model.conversion import Channel, CodeError, worst_reading_error  # noqa: E402

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CYCLE = 160e-9
WARM_CYCLES = 4                 # CMFB settling in reset, which takes one cycle at tt
RESET_CYCLES = 2
TRANSFERS = 5
TEST_VOLTS = 0.100              # wide enough for the OTA gain to show on the summing nodes
READING_VOLTS = 0.010
NOMINAL_PEDESTAL = 0.010
PEDESTAL_SHARE = 1 / 5          # the pedestal unit beside the five sampling units loads the summing node too
THRESHOLD_VOLTS = 0.4
HOLD_READ = 115e-9              # held output, 5 ns ahead of the comparator clock at s3
START_READ = 135e-9             # start value, 15 ns after the release at s3
SEGMENTS = ("cal", "zero", "test")


# SEGMENT TIMING
# Cycle c starts at its s0 edge, (c + 1) x 160 ns into the run. Each segment holds the integrator in reset for two
# cycles, releases it at an s3 edge and takes five transfers, as the controller does.

def s0(cycle):
    return (cycle + 1) * CYCLE


def release_cycle(segment):
    return WARM_CYCLES - 1 + segment * (RESET_CYCLES + TRANSFERS)


def stop_time():
    return s0(release_cycle(len(SEGMENTS) - 1) + TRANSFERS) + HOLD_READ + 5e-9


def pwl_steps(levels, edges, rise=150e-12):
    """A level source that takes levels[i + 1] at edges[i]."""
    points = [(0.0, levels[0])]
    for level, edge in zip(levels[1:], edges):
        points += [(edge, points[-1][1]), (edge + rise, level)]
    return "pwl(" + " ".join(f"{time:.6e} {value}" for time, value in points) + ")"


def reset_source():
    edges, levels = [], ["{vdd}"]
    for segment in range(len(SEGMENTS)):
        release = s0(release_cycle(segment)) + 120e-9
        edges.append(release)
        levels.append("0")
        if segment + 1 < len(SEGMENTS):
            edges.append(release + TRANSFERS * CYCLE)
            levels.append("{vdd}")
    return pwl_steps(levels, edges)


# INTEGRATOR DECK

INTEGRATOR_DECK = """nowtap mc: integrator steps and start values in calibration, at 0 V and at +100 mV
.include {header}
.include {stdcells}
.include {netlist}

* Trapezoidal integration with KLU took 30% of the CPU time away. Against gear the steps read within 0.01%, the start
* values within 0.04 mV and the gain up to 1.7 dB higher.
.option method=trap klu

* SUPPLIES AND BIAS
vsup vdda_s 0 pwl(0 0 50n {{vdd}})
rsup vdda_s vdda 0.5
vdig vddd 0 pwl(0 0 50n {{vdd}})
iref vddd ibias pwl(0 0 50n 10u)
xbias vdda 0 ibias vbp vbpc vbnc vbn vcmi vcmo vcmc idl bias
xdac vdda 0 idl vddd 0 vddd 0 vbndl delay_dac

* INPUTS
vtap tap_s 0 {tap}
rtap tap_s tap 50
vtapref tapref_s 0 0
rtapref tapref_s tapref 50
vrefp refp_s 0 pwl(0 0 50n {{0.5*vdd+0.2}})
rrefp refp_s refp 50
vrefn refn_s 0 pwl(0 0 50n {{0.5*vdd-0.2}})
rrefn refn_s refn 50
vcal cal_s 0 {cal}

* PHASES AND RESET
.include {phases}
vrst rst_s 0 {reset}
xbrst int_reset rst_s vddd 0 sg13g2_buf_2
xbrstb int_reset_b int_reset vddd 0 sg13g2_inv_2
xbcal cal cal_s vddd 0 sg13g2_buf_1

* INTEGRATOR AND ITS COMPARATOR
xint vdda 0 tap tapref cal int_reset int_reset_b phi1e phi1e_b phi1 phi1_b phi2 phi2_b refp refn vcmi vcmo
+ vbp vbpc vbnc vbn outp outn integrator
xcomp vdda 0 outp outn refp refn vcmc ck_ref ck_ref_b ck_eval ck_eval_b ck_cmp q comparator

.control
save v(outp) v(outn) v(xint.sump) v(xint.sumn)
tran 1n {stop:.6e}
rusage all
wrdata integrator.txt v(outp) v(outn) v(xint.sump) v(xint.sumn)
.endc
.end
"""


def integrator_deck(header, netlist):
    cal_off = s0(release_cycle(0) + TRANSFERS + 1)
    test_on = s0(release_cycle(1) + TRANSFERS + 1)
    return INTEGRATOR_DECK.format(
        header=header, netlist=netlist, stdcells=os.path.expandvars(STDCELLS), stop=stop_time(),
        phases=ROOT / "benches/phases.spice",
        reset=reset_source(), cal=pwl_steps(["{vdd}", "0"], [cal_off]),
        tap=pwl_steps(["0", str(TEST_VOLTS)], [test_on]))


def segment_figures(time, differential, summing, segment):
    """Start value, mean step and the OTA's gain over the steps of one segment."""
    release = release_cycle(segment)
    start = np.interp(s0(release) + START_READ, time, differential)
    instants = np.array([s0(release + 1 + index) + HOLD_READ for index in range(TRANSFERS)])
    if instants[-1] > time[-1]:
        raise MeasureError("the run ends before the last held output")
    held, error = np.interp(instants, time, differential), np.interp(instants, time, summing)
    steps = np.diff(held)
    if np.any(steps <= 0):
        raise MeasureError(f"the {SEGMENTS[segment]} segment does not integrate upwards: steps {steps}")
    gain = abs((held[-1] - held[0]) / (error[-1] - error[0]))
    return start, steps.mean(), gain


# THRESHOLD DECK

def threshold_deck(header, netlist):
    """The threshold bench with its cells from the netlist and a ramp wide enough for mismatch."""
    text = os.path.expandvars((ROOT / "benches/threshold.sp").read_text())
    text = re.sub(r"(?m)^\.include \.\./spice/\S+\n", "", text)
    text = re.sub(r"(?m)^\.param vstep=\S+ vlow=\S+$", ".param vstep=0.5m vlow=-12m", text)
    text = re.sub(r"(?m)^(\.param tcyc=\S+ tedge=\S+ tstart=\S+) ncycles=\S+$", r"\1 ncycles=48", text)
    if "vlow=-12m" not in text or "ncycles=48" not in text:
        raise MeasureError("benches/threshold.sp no longer has the ramp parameters that the mc bench sets")

    # The threshold deck keeps gear. With trapezoidal integration, KLU and a 20 ns limit it stopped with 'timestep too
    # small' at one seed of twenty.
    title, rest = text.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


# RUN

def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    output = run_ngspice(folder, name)
    cpu = re.findall(r"(?m)^Total analysis time \(seconds\) = (\S+)", output)
    if not cpu:
        raise MeasureError(f"{name} printed no analysis time")
    return output, float(cpu[-1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="mc."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        _, integrator_cpu = simulate(folder, "integrator", integrator_deck(header, netlist))
        time, wave = read_columns(folder / "integrator.txt", ["outp", "outn", "sump", "sumn"])
        figures = [segment_figures(time, wave["outp"] - wave["outn"], wave["sump"] - wave["sumn"], segment)
                   for segment in range(len(SEGMENTS))]
        output, threshold_cpu = simulate(folder, "threshold", threshold_deck(header, netlist))
        found = re.search(r"(?m)^threshold_signed_mv\s*=\s*(\S+)", output)
        if not found:
            raise MeasureError("the threshold deck printed no threshold_signed_mv")
        threshold_error = float(found[1]) * 1e-3
    except MeasureError as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1

    # MODEL WITH THIS SEED'S PARAMETERS
    (start_cal, step_cal, _), (start_zero, step_zero, _), (_, step_test, gain) = figures
    ratio = (step_test - step_zero) / TEST_VOLTS
    if ratio <= 0:
        print("mc: the +100 mV step is not larger than the 0 V step", file=sys.stderr)
        return 1
    leak = ratio * (1 + PEDESTAL_SHARE) / gain
    threshold = THRESHOLD_VOLTS + threshold_error
    calibration = Channel(cs_over_cf=ratio, pedestal_volts=step_cal / ratio, start_volts=start_cal,
                          threshold_volts=threshold, leak=leak)
    raw = Channel(cs_over_cf=ratio, pedestal_volts=step_zero / ratio, start_volts=start_zero,
                  threshold_volts=threshold, leak=leak)
    try:
        zero_error, nzero, ncal = worst_reading_error(raw, calibration, 0.0)
        test_error, ntest, _ = worst_reading_error(raw, calibration, READING_VOLTS)
    except CodeError as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    nminus5, _ = raw.count(-0.005)

    print(f"integrator_cpu_s = {integrator_cpu:.1f}")
    print(f"threshold_cpu_s = {threshold_cpu:.1f}")
    print(f"step_ratio = {ratio:.5f}")
    print(f"gain_db = {20 * np.log10(gain):.2f}")
    print(f"start_mv = {start_zero * 1e3:.3f}")
    print(f"threshold_offset_mv = {threshold_error * 1e3:.3f}")
    print(f"ncal = {ncal}")
    print(f"nraw_zero = {nzero}")
    print(f"nraw_10mv = {ntest}")
    print(f"code_minus5mv = {nminus5}")
    print(f"raw_offset_mv = {(step_zero / ratio - NOMINAL_PEDESTAL) * 1e3:.4f}")
    print(f"zero_reading_mv = {zero_error * 1e3:.4f}")
    print(f"reading_10mv_error_mv = {test_error * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
