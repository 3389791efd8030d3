#!/usr/bin/env python3
"""Draws the datasheet's curves from the run folders of one `signoff run`: the model's reading against the input,
the sampling instant against the tap code, and the OTA's loop gain and phase."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import instants  # noqa: E402
import ota  # noqa: E402
from model.conversion import Channel, codes_over_phase, reading_volts  # noqa: E402

CORNERS = ("tt", "ss", "ss_cold", "ff", "ff_hot")
READING_CORNERS = ("tt", "ss", "ff")
LOOP_FROM_HZ = 1e3                # below this the operating-point servos of the AC deck set the loop
INPUTS_MV = np.concatenate([np.arange(-8.0, 20.0, 0.25), np.arange(20.0, 100.5, 1.0)])
COLOURS = {"tt": "0.2", "ss": "tab:blue", "ss_cold": "tab:cyan", "ff": "tab:red", "ff_hot": "tab:orange"}


def printed_figures(path):
    if not path.is_file():
        sys.exit(f"plot_datasheet: no {path}")
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", path.read_text(), re.M)}


def save(figure, path, note):
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": f"Written by tools/plot_datasheet.py {note}"})
    plt.close(figure)


# READING AGAINST INPUT

def model_channels(figures):
    """The raw and calibration channels that the model bench built at its corner, from the figures it printed."""
    common = dict(cs_over_cf=figures["cs_over_cf"], pedestal_volts=figures["pedestal_mv"] * 1e-3,
                  threshold_volts=0.4 + figures["threshold_error_mv"] * 1e-3, leak=figures["leak"])
    raw = Channel(offset_volts=figures["offset_mv"] * 1e-3, start_volts=figures["start_mv"] * 1e-3, **common)
    calibration = Channel(offset_volts=figures["offset_cal_mv"] * 1e-3, start_volts=figures["start_cal_mv"] * 1e-3,
                          **common)
    return raw, calibration


def reading_spread(raw, calibration):
    """Least and greatest reading minus input in mV over the start values of both conversions, nan on overflow."""
    low, high = [], []
    calibration_codes = codes_over_phase(calibration, 0.0)
    for millivolts in INPUTS_MV:
        raw_codes = codes_over_phase(raw, millivolts * 1e-3)
        if any(overflow for _, overflow in raw_codes + calibration_codes):
            low.append(np.nan)
            high.append(np.nan)
            continue
        errors = [reading_volts(nraw, ncal) * 1e3 - millivolts for nraw, _ in raw_codes for ncal, _ in calibration_codes]
        low.append(min(errors))
        high.append(max(errors))
    return np.array(low), np.array(high)


def draw_reading(spec, run, out):
    figure, panels = plt.subplots(1, 2, figsize=(7.2, 3.4), dpi=100)
    for corner in READING_CORNERS:
        raw, calibration = model_channels(printed_figures(spec / "model" / corner / "command.log"))
        low, high = reading_spread(raw, calibration)
        for axes in panels:
            axes.fill_between(INPUTS_MV, low, high, color=COLOURS[corner], alpha=0.25, linewidth=0)
            axes.plot(INPUTS_MV, high, color=COLOURS[corner], linewidth=0.7, label=corner)
            axes.plot(INPUTS_MV, low, color=COLOURS[corner], linewidth=0.7)
    for axes, (left, right), span in ((panels[0], (-8, 20), 1.5), (panels[1], (-8, 100), 12)):
        axes.set_xlim(left, right)
        axes.set_ylim(-span, span)
        for limit in (-1, 1):
            axes.axhline(limit, color="0.6", linewidth=0.8, linestyle="--")
        axes.axvspan(-5, 100, color="0.94", zorder=0)
        axes.set_xlabel("tap against tapref (mV)")
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("reading minus input (mV)")
    panels[0].legend(fontsize=7, loc="lower left")
    panels[1].text(0.99, 0.02, f"model bench, {run}", transform=panels[1].transAxes, ha="right", va="bottom",
                   fontsize=7, color="0.4")
    figure.suptitle("Calibrated reading of one conversion pair over the start values (model, extracted-core "
                    "parameters)", fontsize=9)
    save(figure, out, f"from the model bench of the {run}")


# SAMPLING INSTANT AGAINST CODE

def draw_instants(spec, run, out):
    figure, (axes, steps) = plt.subplots(1, 2, figsize=(7.2, 3.2), dpi=100)
    codes = np.arange(32)
    for corner in CORNERS:
        measured = np.array(instants.read_corner(spec / "delay" / corner / "instants.csv", corner)) * 1e9
        axes.plot(codes, measured, ".-", color=COLOURS[corner], markersize=3, linewidth=0.8, label=corner)
        steps.plot(codes[1:], np.diff(measured), ".-", color=COLOURS[corner], markersize=3, linewidth=0.8)
    axes.set_xlabel("tap code")
    axes.set_ylabel("phi1e falling after s0 (ns)")
    axes.legend(fontsize=7)
    steps.axhline(0.85, color="0.6", linewidth=0.8, linestyle="--")
    steps.axhline(1.15, color="0.6", linewidth=0.8, linestyle="--")
    steps.set_xlabel("tap code")
    steps.set_ylabel("step from the code below (ns)")
    for item in (axes, steps):
        item.grid(True, linewidth=0.3)
    figure.suptitle(f"Sampling instant at each corner's trim and base (delay bench, transistors, {run})", fontsize=9)
    save(figure, out, f"from the delay bench of the {run}")


# OTA LOOP GAIN

def differential_loop(folder):
    """Loop gain of the differential loop in the transfer state, from the ota bench's two injections."""
    frequency, voltage = ota.read_run(folder, "dm_xfer_v", ota.LOOPS["dm"][2])
    _, current = ota.read_run(folder, "dm_xfer_i", ota.LOOPS["dm"][3])
    return frequency, ota.middlebrook("dm", voltage, current)


def draw_loop(spec, run, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 4.2), dpi=100, sharex=True)
    for corner in CORNERS:
        frequency, loop = differential_loop(spec / "ota" / corner)
        shown = frequency >= LOOP_FROM_HZ
        frequency, loop = frequency[shown], loop[shown]
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(loop)), color=COLOURS[corner], linewidth=1, label=corner)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), color=COLOURS[corner], linewidth=1)
    magnitude.axhline(0, color="0.6", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.legend(fontsize=7, ncol=5)
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    for item in (magnitude, phase):
        item.grid(True, linewidth=0.3, which="both")
    magnitude.set_title("OTA differential loop gain in the transfer state (ota bench, extracted core)", fontsize=9)
    phase.text(0.01, 0.04, f"ota bench, {run}", transform=phase.transAxes, ha="left", va="bottom", fontsize=7,
               color="0.4")
    save(figure, out, f"from the ota bench of the {run}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", help="the run's build/signoff folder, holding nowtap/")
    parser.add_argument("run", help="the run's name, such as 'clean-clone CI run of abc1234'")
    arguments = parser.parse_args()
    spec = Path(arguments.build) / "nowtap/spec"
    draw_reading(spec, arguments.run, ROOT / "doc/reading.png")
    draw_instants(spec, arguments.run, ROOT / "doc/instants.png")
    draw_loop(spec, arguments.run, ROOT / "doc/ota_loop.png")


if __name__ == "__main__":
    main()
