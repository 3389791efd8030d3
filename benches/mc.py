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
from schedule import Schedule, Segment, integrator_deck  # noqa: E402
from model import gain as finite_gain  # noqa: E402
from model.conversion import Channel, CodeError, worst_reading_error  # noqa: E402

TRANSFERS = 5
TEST_VOLTS = 0.100              # wide enough for the OTA gain to show on the summing nodes
READING_VOLTS = 0.010
NOMINAL_PEDESTAL = 0.010
PEDESTAL_SHARE = 1 / 5          # the pedestal unit beside the five sampling units loads the summing node too
THRESHOLD_VOLTS = 0.4
SCHEDULE = Schedule([Segment("cal", TRANSFERS, cal=True), Segment("zero", TRANSFERS),
                     Segment("test", TRANSFERS, tap_volts=TEST_VOLTS)])


def segment_figures(time, differential, summing, segment):
    """Start value, mean step and the OTA's gain over the steps of one segment."""
    start, held, instants = SCHEDULE.held(time, differential, segment)
    error = np.interp(instants, time, summing)
    steps = np.diff(held)
    if np.any(steps <= 0):
        raise MeasureError(f"the {SCHEDULE.segments[segment].name} segment does not integrate upwards: steps {steps}")
    gain = abs((held[-1] - held[0]) / (error[-1] - error[0]))
    return start, steps.mean(), gain


def seed_channels(figures, threshold_error):
    """The raw and calibration channels of one seed, and its OTA gain, from the three segments' figures."""
    (start_cal, step_cal, _), (start_zero, step_zero, _), (_, step_test, gain) = figures
    ratio = (step_test - step_zero) / TEST_VOLTS
    if ratio <= 0:
        raise MeasureError("the +100 mV step is not larger than the 0 V step")
    switched = ratio * (1 + PEDESTAL_SHARE)
    leak = finite_gain.leak(switched, 1 + switched, gain)
    threshold = THRESHOLD_VOLTS + threshold_error
    calibration = Channel(cs_over_cf=ratio, pedestal_volts=step_cal / ratio, start_volts=start_cal,
                          threshold_volts=threshold, leak=leak)
    raw = Channel(cs_over_cf=ratio, pedestal_volts=step_zero / ratio, start_volts=start_zero,
                  threshold_volts=threshold, leak=leak)
    return raw, calibration, gain


# THRESHOLD DECK

def threshold_deck(header, netlist, step="0.5m", low="-12m", cycles=48):
    """The threshold bench with its cells from the netlist and a ramp wide enough for mismatch."""
    text = os.path.expandvars((ROOT / "benches/threshold.sp").read_text())
    text = re.sub(r"(?m)^\.include \.\./spice/\S+\n", "", text)
    text = re.sub(r"(?m)^\.param vstep=\S+ vlow=\S+$", f".param vstep={step} vlow={low}", text)
    text = re.sub(r"(?m)^(\.param tcyc=\S+ tedge=\S+ tstart=\S+) ncycles=\S+$", rf"\g<1> ncycles={cycles}", text)
    if f"vlow={low}" not in text or f"ncycles={cycles}" not in text:
        raise MeasureError("benches/threshold.sp no longer has the ramp parameters that the bench sets")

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
        _, integrator_cpu = simulate(folder, "integrator", integrator_deck(SCHEDULE, "mc", header, netlist))
        time, wave = read_columns(folder / "integrator.txt", ["outp", "outn", "sump", "sumn"])
        figures = [segment_figures(time, wave["outp"] - wave["outn"], wave["sump"] - wave["sumn"], segment)
                   for segment in range(len(SCHEDULE.segments))]
        output, threshold_cpu = simulate(folder, "threshold", threshold_deck(header, netlist))
        found = re.search(r"(?m)^threshold_signed_mv\s*=\s*(\S+)", output)
        if not found:
            raise MeasureError("the threshold deck printed no threshold_signed_mv")
        threshold_error = float(found[1]) * 1e-3
    except MeasureError as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1

    # MODEL WITH THIS SEED'S PARAMETERS
    try:
        raw, calibration, gain = seed_channels(figures, threshold_error)
        zero_error, nzero, ncal = worst_reading_error(raw, calibration, 0.0)
        test_error, ntest, _ = worst_reading_error(raw, calibration, READING_VOLTS)
    except (MeasureError, CodeError) as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    nminus5, _ = raw.count(-0.005)

    print(f"integrator_cpu_s = {integrator_cpu:.1f}")
    print(f"threshold_cpu_s = {threshold_cpu:.1f}")
    print(f"step_ratio = {raw.cs_over_cf:.5f}")
    print(f"gain_db = {20 * np.log10(gain):.2f}")
    print(f"start_mv = {raw.start_volts * 1e3:.3f}")
    print(f"threshold_offset_mv = {threshold_error * 1e3:.3f}")
    print(f"ncal = {ncal}")
    print(f"nraw_zero = {nzero}")
    print(f"nraw_10mv = {ntest}")
    print(f"code_minus5mv = {nminus5}")
    print(f"raw_offset_mv = {(raw.pedestal_volts - NOMINAL_PEDESTAL) * 1e3:.4f}")
    print(f"zero_reading_mv = {zero_error * 1e3:.4f}")
    print(f"reading_10mv_error_mv = {test_error * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
