import csv
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from spicetools import MeasureError, flatten, kit_capacitances, read_columns, read_subcircuits, run_ngspice  # noqa: E402
from model import parameters  # noqa: E402
from model.capacitors import NetlistError, cmim_geometry, summing_network  # noqa: E402
from model.pedestal import divider_fraction  # noqa: E402

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TAP_VOLTS = 0.1
THRESHOLD_VOLTS = 0.4           # refp - refn in the rig
CYCLE = 160e-9
CLOCK = 40e-9
CODE_BITS = 10
HOLD_BEFORE_S3 = 5e-9           # differential output read in the hold phase, ahead of the comparator clock
START_AFTER_RELEASE = 35e-9     # start value read 5 ns before the first s0 after release, ahead of the first transfer
WARM_CYCLES = 8                 # the controller's warm-up after reset
COUNT_MAX = 20                  # largest count the run leaves room for
TRIM_TABLE = ROOT / "benches/trim_codes.csv"


# PREDICTION FROM THE NETLIST
# The integrator comes as its schematic or as its flat extraction, so it is flattened with the extraction's names
# (x1/n becomes x1_n) and the model finds its capacitors by the nets that they join.

def netlist_channel(netlist, units=None):
    """The model's channel from the netlist's capacitors, with their parasitics, and its pedestal divider."""
    elements = flatten(read_subcircuits(netlist), "integrator")[1]
    try:
        return parameters.channel(summing_network(elements, units), divider_fraction(elements),
                                  reference=THRESHOLD_VOLTS)
    except NetlistError as error:
        raise MeasureError(str(error)) from error


def predicted_step(netlist, tap_volts=TAP_VOLTS, units=None):
    """Differential integrator step of the model's channel."""
    return netlist_channel(netlist, units).step_volts(tap_volts)


def predicted_count(netlist, tap_volts=TAP_VOLTS, units=None):
    """Transfers until the model's channel reaches the threshold from a zero start."""
    count, overflow = netlist_channel(netlist, units).count(tap_volts)
    if overflow:
        raise MeasureError(f"the model's channel overflows at {tap_volts * 1e3:g} mV")
    return count


def netlist_units(folder, header, netlist):
    """The corner's value of every cap_cmim geometry in the integrator."""
    elements = flatten(read_subcircuits(netlist), "integrator")[1]
    try:
        geometries = [cmim_geometry(part) for part in elements if part.model == "cap_cmim"]
    except NetlistError as error:
        raise MeasureError(str(error)) from error
    return kit_capacitances(folder, header, geometries)


# TRIM AND BASE CODES

def trim_codes(corner, path=TRIM_TABLE):
    """(trim, base) of one corner from the committed table."""
    try:
        with open(path, newline="") as stream:
            rows = [row for row in csv.DictReader(stream) if row.get("corner") == corner]
        if len(rows) != 1:
            raise MeasureError(f"{path} has {len(rows)} rows for corner {corner}, not one")
        trim, base = int(rows[0]["trim"]), int(rows[0]["base"])
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"no trim and base codes for {corner} in {path}: {error}") from error
    if not (0 <= trim <= 15 and 0 <= base <= 7):
        raise MeasureError(f"trim {trim} or base {base} for {corner} is out of range")
    return trim, base


# WAVEFORMS

def crossing(time, values, level, rising, after=0.0):
    """First time after `after` at which values cross level in the given sense, interpolated."""
    above = values > level
    edges = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))
    if not len(edges):
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")
    index = edges[0]
    return time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index])


def decode_frame(time, dout, frame, level):
    """{Ncal, Nraw}, MSB first, one bit per clock from the rising edge of frame, read mid-bit."""
    start = crossing(time, frame, level, True)
    bits = [int(np.interp(start + CLOCK / 2 + CLOCK * index, time, dout) > level) for index in range(2 * CODE_BITS)]
    end = crossing(time, frame, level, False, start)
    if not 2 * CODE_BITS - 0.5 < (end - start) / CLOCK < 2 * CODE_BITS + 0.5:
        raise MeasureError(f"frame lasts {(end - start) / CLOCK:.2f} clocks, not {2 * CODE_BITS}")
    value = int("".join(map(str, bits)), 2)
    return value >> CODE_BITS, value & (2 ** CODE_BITS - 1)


def start_value(time, differential, release):
    """Differential output after reset release, before the first transfer."""
    instant = release + START_AFTER_RELEASE
    if instant > time[-1]:
        raise MeasureError("the run ends before the start value")
    return float(np.interp(instant, time, differential))


def held_outputs(time, differential, release, cycles):
    """Differential output in the hold phase of each cycle, from reset release (index 0) on."""
    instants = release - HOLD_BEFORE_S3 + CYCLE * np.arange(cycles + 1)
    if instants[-1] > time[-1]:
        raise MeasureError("the run ends before the last held output")
    return np.interp(instants, time, differential)


def step_ratios(held, count):
    """(first step over the mean of the next three, last counted step over the mean of the first four)."""
    steps = np.diff(held)
    if count < 5 or len(steps) < count:
        raise MeasureError(f"a count of {count} leaves too few steps to compare")
    first_four = steps[:4].mean()
    if first_four <= 0:
        raise MeasureError("the integrator does not move in the sense of a positive input")
    return steps[0] / steps[1:4].mean(), steps[count - 1] / first_four


def step_ratio(held, step):
    """Mean of the first four steps over the step that the capacitors give."""
    if len(held) < 5 or step <= 0:
        raise MeasureError("too few held outputs or no predicted step")
    return float(np.diff(held)[:4].mean() / step)


# RUN

DECK = """nowtap channel: start_raw at +100 mV, tap code 0
.include {header}
.include {netlist}
.include {stdcells}
.include {root}/spice/nowtap_analog.spice
.include rig.spice
.param tap_volts={tap_volts}
.param trim_code={trim} base_code={base}

* Step pacer windows (rig.spice): the strobe's rising edge, from s0 - 2 ns to s0 + 0.5 ns, where the deck stopped
* at ss, and its falling edge, from s0 + 14 ns to s0 + 19 ns, where it stopped at ff.
.model pacer_clock triangle(cntl_array=[0 0.003125 0.0032 0.0874 0.0875 0.11875 0.1188 0.9874 0.9875 1]
+ freq_array=[5e9 5e9 1e3 1e3 5e9 5e9 1e3 1e3 5e9 5e9] out_low=0 out_high=1 duty_cycle=0.5)

* Trapezoidal integration with KLU: 1.36 times faster than gear here, with the same count.
.options method=trap klu

* Only start_raw is asserted, at the first clock that the controller accepts after the warm-up.
xstart start_raw busy_o done_o vdda 0 sg13g2_nor2_1
vstart start 0 0

* The stop time leaves room for the warm-up and a count of {count_max}, and the run ends once done has risen and
* frame has fallen.
.tran 5n {{release + {cycles} * 160n + 22 * 40n}}
.control
save v(vdda_s) v(int_reset) v(frame_o) v(dout_o) v(done_o) v(xdut.outp) v(xdut.outn)
stop when v(done_o) > {half_supply} when v(frame_o) < {low_supply}
run
rusage all
wrdata channel.txt v(vdda_s) v(int_reset) v(frame_o) v(dout_o) v(xdut.outp) v(xdut.outn)
.endc
.end
"""
VECTORS = ["vdda", "int_reset", "frame", "dout", "outp", "outn"]


def simulate(folder, header, netlist, corner, supply):
    rig = (ROOT / "benches/rig.spice").read_text()
    controller = ROOT / "build/rtl/nowtap_ctrl.vvp"
    if not controller.is_file():
        raise MeasureError(f"{controller} is not built (make rtl)")
    link = folder / "nowtap_ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(controller)
    (folder / "rig.spice").write_text(rig.replace("$ROOT/build/rtl/nowtap_ctrl.vvp", "./nowtap_ctrl.vvp"))
    trim, base = trim_codes(corner)
    cycles = WARM_CYCLES + 1 + 3 + COUNT_MAX + 1
    (folder / "channel.sp").write_text(DECK.format(header=header, netlist=netlist, root=ROOT, tap_volts=TAP_VOLTS,
                                                   stdcells=os.path.expandvars(STDCELLS), trim=trim, base=base,
                                                   count_max=COUNT_MAX, cycles=cycles, half_supply=supply / 2,
                                                   low_supply=supply / 10))
    run_ngspice(folder, "channel")
    return read_columns(folder / "channel.txt", VECTORS)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="channel."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner, supply = os.environ.get("SIGNOFF_CORNER", ""), float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        text = Path(netlist).read_text()
        units = netlist_units(folder, header, text)
        prediction, step = predicted_count(text, units=units), predicted_step(text, units=units)
        time, wave = simulate(folder, header, netlist, corner, supply)
        level = wave["vdda"].max() / 2
        _, count = decode_frame(time, wave["dout"], wave["frame"], level)
        release = crossing(time, wave["int_reset"], level, False)
        differential = wave["outp"] - wave["outn"]
        held = held_outputs(time, differential, release, count)
        first_ratio, last_ratio = step_ratios(held, count)
        ratio = step_ratio(held, step)
        start = start_value(time, differential, release)
    except MeasureError as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    print(f"predicted_count = {prediction}")
    print(f"count = {count}")
    print(f"count_error = {abs(count - prediction)}")
    print(f"first_step_ratio = {first_ratio:.4f}")
    print(f"last_step_ratio = {last_ratio:.4f}")
    print(f"step_ratio = {ratio:.4f}")
    print(f"v0_mv = {start * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
