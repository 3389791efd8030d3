#!/usr/bin/env python3
"""Draws the wave bench's 32-point reconstruction against the probed tap, from the CSV files in its run folder."""
import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_table(path, columns):
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or any(name not in rows[0] for name in columns):
        raise ValueError(f"{path} lacks the columns {', '.join(columns)}")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the wave bench's run folder")
    parser.add_argument("corner")
    parser.add_argument("out")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    try:
        points = read_table(folder / "wave.csv", ["instant_ns", "probed_mv", "reading_mv"])
        trace = read_table(folder / "wave_trace.csv", ["time_ns", "tap_mv"])
        time = [float(row["time_ns"]) for row in trace]
        tap = [float(row["tap_mv"]) for row in trace]
        read = [(float(row["instant_ns"]), float(row["reading_mv"])) for row in points if row["reading_mv"]]
        lost = [float(row["instant_ns"]) for row in points if not row["reading_mv"]]
        errors = [float(row["reading_mv"]) - float(row["probed_mv"]) for row in points if row["reading_mv"]]
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"plot_wave: {error}")
    if not read:
        sys.exit("plot_wave: no point gave a reading")
    rms = math.sqrt(sum(error ** 2 for error in errors) / len(errors))

    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axes.plot(time, tap, color="0.3", linewidth=1.2, label="probed tap")
    axes.plot(*zip(*read), "o", color="tab:red", markersize=4, label="reading (Nraw, Ncal)")
    if lost:
        bottom = min(tap)
        axes.plot(lost, [bottom] * len(lost), "x", color="tab:blue", label="overflow, no reading")
    axes.axhline(-5, color="0.7", linewidth=0.8, linestyle=":")
    axes.set_xlabel("time after the rising s0 clock edge (ns)")
    axes.set_ylabel("tap against tapref (mV)")
    axes.set_title(f"Model reconstruction on the aggressor testbench at {arguments.corner}: "
                   f"{rms:.2f} mV rms over {len(read)} of {len(points)} points", fontsize=9)
    axes.text(0.99, 0.02, f"signoff sim signoff/nowtap.toml wave --corner {arguments.corner}",
              transform=axes.transAxes, ha="right", va="bottom", fontsize=7, color="0.4")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(arguments.out, metadata={"Description": f"Written by tools/plot_wave.py from the wave bench at {arguments.corner}"})
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
