import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
from model.conversion import CODE_MAX, SETTLE_TOLERANCE, Channel  # noqa: E402
from spicetools import MeasureError  # noqa: E402

RTL = ROOT / "rtl/nowtap_ctrl.sv"
TESTBENCHES = {"controller": ROOT / "benches/logic/controller_tb.sv", "reset": ROOT / "benches/logic/reset_tb.sv"}

# A channel near the typical one. The offset and start value, each a fraction of a step, keep every crossing clear of
# a tie at the threshold, and the leak stands for about 70 dB of OTA gain.
CHANNEL = Channel(cs_over_cf=5 / 16, pedestal_volts=0.010, offset_volts=0.2e-3, start_volts=0.5e-3,
                  threshold_volts=0.4, leak=1e-4)
INPUTS_MV = (0.0, 10.0, 100.0, 60.0, -5.0, -8.0, -20.0)
SEQUENCE_CHECKS = ("request_in_warmup_ignored", "start_raw_without_calibration", "windows", "frame_length",
                   "overflow_minus_20mv", "overflow_comp_q_low", "comp_q_high", "request_while_busy_frame",
                   "request_while_busy_dropped", "start_raw_stored_ncal_frame", "start_raw_stored_ncal_no_calibration",
                   "reset_mid_conversion_outputs", "reset_clears_calibration", "counts_after_reset",
                   "int_reset_release_on_s3", "int_reset_two_cycles",
                   "track_opens_with_xfer_closed")


def expected_checks(inputs_mv=INPUTS_MV):
    return set(SEQUENCE_CHECKS) | {f"counts_{'minus_' if millivolts < 0 else ''}{abs(millivolts):g}mv"
                                  for millivolts in inputs_mv}


# MODEL TRACES

def trace_text(channel=CHANNEL, inputs_mv=INPUTS_MV):
    """The model's integrator output after 0 to 1023 transfers at each input, with its count, for the testbench."""
    lines = [f"{len(inputs_mv)} {channel.threshold_volts - SETTLE_TOLERANCE!r}"]
    for millivolts in inputs_mv:
        count, overflow = channel.count(millivolts * 1e-3)
        lines.append(f"{millivolts!r} {count} {int(overflow)}")
        lines += [repr(float(value)) for value in channel.held_outputs(millivolts * 1e-3, CODE_MAX)]
    return "\n".join(lines) + "\n"


# LOG READING

def read_named(text, name):
    values = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(values) != 1:
        raise MeasureError(f"the log has {len(values)} lines '{name} = N'")
    return int(values[0])


def controller_failures(text, expected=None):
    """Failed checks of the controller testbench, and their names. The log must hold every expected check once and a
    summary that agrees with its lines."""
    expected = expected_checks() if expected is None else expected
    results = re.findall(r"^(PASS|FAIL) (\w+)", text, re.M)
    names = [name for _, name in results]
    failed = [name for verdict, name in results if verdict == "FAIL"]
    missing = sorted(expected - set(names))
    if missing:
        raise MeasureError(f"checks missing from the log: {', '.join(missing)}")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"checks reported more than once: {', '.join(repeated)}")
    if read_named(text, "checks") != len(results) or read_named(text, "failures") != len(failed):
        raise MeasureError("the summary does not match the check lines")
    return len(failed), failed


def unknown_outputs(text):
    if read_named(text, "samples") == 0:
        raise MeasureError("the reset test sampled no output")
    count = read_named(text, "unknown_after_reset")
    names = re.findall(r"^UNKNOWN (\w+)$", text, re.M)
    if len(names) != count:
        raise MeasureError("the reset test's count does not match its list of unknown outputs")
    return count, names


# SIMULATION

def simulate(name, folder, arguments=()):
    image = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(RTL), str(TESTBENCHES[name])],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed on the {name} testbench:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"vvp stopped with code {run.returncode} on the {name} testbench:\n{run.stderr}")
    return run.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)
    traces = folder / "traces.txt"
    traces.write_text(trace_text())
    try:
        failures, failed = controller_failures(simulate("controller", folder, [f"+traces={traces}"]))
        unknown, names = unknown_outputs(simulate("reset", folder))
    except MeasureError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name in failed:
        print(f"failed check: {name}")
    for name in names:
        print(f"unknown after reset: {name}")
    print(f"checks = {len(expected_checks())}")
    print(f"failures = {failures}")
    print(f"unknown_after_reset = {unknown}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(item.ru_utime + item.ru_stime for item in usage):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
