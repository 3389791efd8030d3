#!/usr/bin/env python3
"""Zero-input residual of every seed of an mc run, for the design as built and for changes to its code size, from the
integrator and threshold runs that the mc bench leaves in each seed's folder."""
import argparse
import re
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import mc  # noqa: E402
from model.conversion import worst_reading_error  # noqa: E402
from spicetools import MeasureError, read_columns  # noqa: E402

# Each change scales the pedestal's share of the step or the sampling capacitor, and so the codes at 0 V.
CHANGES = {
    "as built": (1.0, 1.0),
    "pedestal 8 mV": (0.8, 1.0),
    "pedestal 6.4 mV": (0.64, 1.0),
    "Cs 4 units": (1.0, 0.8),
}


def seed_channels(folder):
    time, wave = read_columns(folder / "integrator.txt", ["outp", "outn", "sump", "sumn"])
    figures = [mc.segment_figures(time, wave["outp"] - wave["outn"], wave["sump"] - wave["sumn"], segment)
               for segment in range(len(mc.SCHEDULE.segments))]
    found = re.search(r"(?m)^threshold_signed_mv\s*=\s*(\S+)", (folder / "threshold.log").read_text())
    if not found:
        raise MeasureError(f"{folder / 'threshold.log'} holds no threshold_signed_mv")
    raw, calibration, _ = mc.seed_channels(figures, float(found[1]) * 1e-3)
    return raw, calibration


def changed(channel, pedestal, sampling):
    pedestal_volts = channel.pedestal_volts - mc.NOMINAL_PEDESTAL * (1 - pedestal)
    return replace(channel, cs_over_cf=channel.cs_over_cf * sampling, pedestal_volts=pedestal_volts)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="the mc bench's seed folders")
    arguments = parser.parse_args()
    worst = {name: (0.0, None, 0) for name in CHANGES}
    for folder in map(Path, arguments.folders):
        try:
            raw, calibration = seed_channels(folder)
        except (MeasureError, OSError) as error:
            sys.exit(f"zero_residual: {error}")
        for name, (pedestal, sampling) in CHANGES.items():
            error, nraw, ncal = worst_reading_error(changed(raw, pedestal, sampling),
                                                    changed(calibration, pedestal, sampling), 0.0)
            if error > worst[name][0]:
                worst[name] = (error, folder.name, ncal)
    for name, (error, seed, ncal) in worst.items():
        print(f"{name}: worst {error * 1e3:.4f} mV at {seed} (Ncal {ncal})")


if __name__ == "__main__":
    main()
