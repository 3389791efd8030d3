#!/usr/bin/env python3
"""Writes benches/instants.csv from the instants.csv that the delay bench leaves in each corner's run folder."""
import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import instants as instant_table  # noqa: E402
from spicetools import MeasureError  # noqa: E402

LIMITS = ROOT / "signoff/nowtap.limits.toml"
NOTE = ("Written by tools/make_instants.py from the delay bench's run folders: edit the generator or rerun the bench, "
        "not this file. Instants in ns of phi1e falling after the rising s0 clock edge, at each corner's trim and base.")


def corners(limits=LIMITS):
    with open(limits, "rb") as stream:
        return [corner["name"] for corner in tomllib.load(stream)["corner"]]


def collect(paths, wanted):
    """{corner: instants} in the order of wanted, from run folders or their instants.csv files."""
    found = {}
    for path in map(Path, paths):
        table = path / "instants.csv" if path.is_dir() else path
        for corner, values in instant_table.read_rows(table).items():
            if corner in found:
                raise MeasureError(f"corner {corner} appears twice, the second time in {table}")
            found[corner] = values
    missing = [corner for corner in wanted if corner not in found]
    extra = [corner for corner in found if corner not in wanted]
    if missing or extra:
        raise MeasureError(f"the run folders lack {missing or 'nothing'} and hold unknown corners {extra or 'none'}")
    return {corner: found[corner] for corner in wanted}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="delay bench run folders, one per corner")
    parser.add_argument("--out", default=str(instant_table.TABLE))
    arguments = parser.parse_args()
    try:
        rows = collect(arguments.folders, corners())
        instant_table.write_rows(arguments.out, rows, NOTE)
    except (MeasureError, OSError, KeyError) as error:
        sys.exit(f"make_instants: {error}")
    print(f"wrote {arguments.out} with {', '.join(rows)}")


if __name__ == "__main__":
    main()
