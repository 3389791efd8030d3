import csv
import math
import os
import re
import resource
import sys
import tempfile
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import channel  # noqa: E402
import instants as instant_table  # noqa: E402
from model.conversion import reading_volts  # noqa: E402
from spicetools import MeasureError, read_columns, run_ngspice  # noqa: E402

DECK = ROOT / "benches/aggressor.sp"
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PERIOD = 40e-9
PROBED_EDGE = 320e-9            # the 8th rising edge of the aggressor deck
PROBE_STEP = 0.1e-9
SETTLE_LIMIT = 0.1e-3           # period-to-period change of the tap that still counts as settled
SEED = 1
THRESHOLD_VOLTS = 0.4
VECTORS = ["tap", "tapref", "vss_core", "botp", "topp", "botn", "topn"]
FIGURES = ("fres_mhz", "bounce_eq1_mv", "ipeak_ma")
COLUMNS = ["code", "instant_ns", "probed_mv", "sampled_mv", "nraw", "ncal", "reading_mv"]


# AGGRESSOR DECK

def deck_text(template, header, netlist, stdcells=STDCELLS, root=ROOT):
    text = template
    for name, value in (("$SIGNOFF_HEADER", header), ("$SIGNOFF_NETLIST", netlist),
                        ("$STDCELLS", os.path.expandvars(stdcells)), ("$ROOT", str(root))):
        if name not in text:
            raise MeasureError(f"the aggressor deck has no {name}")
        text = text.replace(name, str(value))
    return text


def printed(log, names=FIGURES):
    values = {}
    for name in names:
        found = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if not found:
            raise MeasureError(f"the aggressor run printed no {name}")
        values[name] = float(found[1])
    return values


def simulate(folder, header, netlist):
    (folder / "aggressor.sp").write_text(deck_text(DECK.read_text(), header, netlist))
    log = run_ngspice(folder, "aggressor")
    time, waves = read_columns(folder / "aggressor.txt", VECTORS)
    return time, waves, printed(log)


# WAVEFORMS

def values_at(time, values, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError(f"an instant lies outside the simulated window {time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(instants, time, values)


def probe_instants(edge, instants, period=PERIOD):
    """Absolute times of the instants, which must lie within a period from the edge (code 0 may sit just ahead)."""
    relative = np.asarray(instants, dtype=float)
    if len(relative) != instant_table.CODES:
        raise MeasureError(f"{len(relative)} instants, not {instant_table.CODES}")
    if relative.min() < -0.05 * period or relative.max() >= period:
        raise MeasureError("a sampling instant lies outside the probed period")
    return edge + relative


def period_change(time, values, edge, period=PERIOD, step=PROBE_STEP):
    """Largest change of the waveform from the period before the probed one to the probed one."""
    grid = edge + np.arange(0, period, step)
    return float(np.max(np.abs(values_at(time, values, grid) - values_at(time, values, grid - period))))


def sampled_tap(waves):
    """Voltage across the + side's Cs minus that across the - side's, which the top plates keep when phi1e falls."""
    return (waves["botp"] - waves["topp"]) - (waves["botn"] - waves["topn"])


# CHANNEL FROM THE NETLIST

def netlist_channel(netlist_text):
    """The model's channel from the integrator's capacitors, with their parasitics, and its pedestal divider."""
    return channel.netlist_channel(netlist_text)


def start_shares(count, seed=SEED):
    """Start value of the calibration and of each raw conversion as a share of its own step."""
    shares = np.random.default_rng(seed).uniform(0.0, 1.0, count + 1)
    return float(shares[0]), shares[1:]


def convert(model, sampled, calibration_share, raw_shares):
    """(Ncal, Nraw of each point, reading in volts of each point or None where it overflowed), each conversion
    starting at its share of its own step."""
    def count(vin, share):
        start = share * max(model.step_volts(vin), 0.0)
        return replace(model, start_volts=model.start_volts + start).count(vin)

    ncal, overflow = count(0.0, calibration_share)
    if overflow:
        raise MeasureError("the calibration conversion overflowed")
    raw = [count(float(vin), share) for vin, share in zip(sampled, raw_shares)]
    readings = [None if overflow else reading_volts(code, ncal) for code, overflow in raw]
    return ncal, [code for code, _ in raw], readings


# FIGURES

def reconstruction_rms(readings, probed):
    """rms of reading minus probed tap over the points that gave a reading, and the number that gave none."""
    if len(readings) != len(probed):
        raise MeasureError(f"{len(readings)} readings against {len(probed)} probed points")
    errors = [reading - tap for reading, tap in zip(readings, probed) if reading is not None]
    if not errors:
        raise MeasureError("no point gave a reading")
    return math.sqrt(sum(error ** 2 for error in errors) / len(errors)), len(readings) - len(errors)


def write_points(path, instants, probed, sampled, ncal, nraw, readings):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for code, row in enumerate(zip(instants, probed, sampled, nraw, readings)):
            instant, tap, held, raw, reading = row
            shown = "" if reading is None else f"{reading * 1e3:.4f}"
            writer.writerow([code, f"{instant * 1e9:.4f}", f"{tap * 1e3:.4f}", f"{held * 1e3:.4f}", raw, ncal, shown])


def write_trace(path, time, tap, edge, period=PERIOD, step=PROBE_STEP):
    grid = edge + np.arange(-step, period + step / 2, step)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["time_ns", "tap_mv"])
        for instant, value in zip(grid, values_at(time, tap, grid)):
            writer.writerow([f"{(instant - edge) * 1e9:.2f}", f"{value * 1e3:.4f}"])


# RUN

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="wave."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    try:
        instants = instant_table.read_corner(instant_table.TABLE, corner)
        model = netlist_channel(Path(netlist).read_text())
        time, waves, figures = simulate(folder, header, netlist)
        tap = waves["tap"] - waves["tapref"]
        change = period_change(time, tap, PROBED_EDGE)
        if change > SETTLE_LIMIT:
            raise MeasureError(f"the tap still moves by {change * 1e3:.3f} mV from one period to the next")
        times = probe_instants(PROBED_EDGE, instants)
        probed, sampled = values_at(time, tap, times), values_at(time, sampled_tap(waves), times)
        calibration_share, raw_shares = start_shares(len(times))
        ncal, nraw, readings = convert(model, sampled, calibration_share, raw_shares)
        rms, missing = reconstruction_rms(readings, probed)
        window = (time >= PROBED_EDGE) & (time <= PROBED_EDGE + PERIOD)
        write_points(folder / "wave.csv", instants, probed, sampled, ncal, nraw, readings)
        write_trace(folder / "wave_trace.csv", time, tap, PROBED_EDGE)
    except (MeasureError, ValueError) as error:
        print(f"wave: {error}", file=sys.stderr)
        return 1
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cs_over_cf = {model.cs_over_cf:.5f}")
    print(f"pedestal_mv = {model.pedestal_volts * 1e3:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"ground_bounce_mv = {waves['vss_core'][window].max() * 1e3:.3f}")
    print(f"settle_change_mv = {change * 1e3:.4f}")
    print(f"tap_min_mv = {tap[window].min() * 1e3:.3f}")
    print(f"tap_max_mv = {tap[window].max() * 1e3:.3f}")
    print(f"sampling_rms_mv = {math.sqrt(np.mean((sampled - probed) ** 2)) * 1e3:.4f}")
    print(f"ncal = {ncal}")
    print(f"overflow_points = {missing}")
    print(f"recon_rms_mv = {rms * 1e3:.4f}")
    print(f"cpu_s = {sum(item.ru_utime + item.ru_stime for item in usage):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
