#!/usr/bin/env python3
"""Writes the generated tables of doc/datasheet.md and README.md from the run folders of one `signoff run`."""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ss_cold", "ff", "ff_hot")
CONFIGURATIONS = {"nowtap": "signoff/nowtap.toml", "nowtap_core": "signoff/nowtap_core.toml"}
TARGETS = {ROOT / "doc/datasheet.md": ("rows", "trim", "noise"), ROOT / "README.md": ("rows", "trim", "noise")}

# Where each bench's figures come from
SOURCES = {
    "measure": "transistors, extracted core, controller in Icarus",
    "channel": "transistors, extracted core, controller in Icarus",
    "ota": "transistors, extracted core",
    "startup": "transistors, extracted core",
    "hold": "transistors, extracted core",
    "threshold": "transistors, comparator schematic",
    "delay": "transistors, delay line and phasegen schematics",
    "model": "model, parameters from the extracted core",
    "mc": "model, parameters from extracted-core runs of each seed",
    "wave": "model, tap from the front end's schematic",
    "logic": "RTL in Icarus",
    "flow": "routed controller (OpenROAD)",
}


class DatasheetError(ValueError):
    pass


# ROWS AND LIMITS

def load_rows(configuration):
    """Every [[spec]] row of a configuration and the files it includes, in their order."""
    path = ROOT / configuration
    data = tomllib.loads(path.read_text())
    rows = []
    for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += tomllib.loads((ROOT / included).read_text()).get("spec", [])
    return rows + data.get("spec", [])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") and row["unit"] not in ("counts",) else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return "reported"


def read_values(path):
    """{row: [(where, value, netlist)]} from a spec/values.csv."""
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    values = {}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            try:
                values.setdefault(record["row"], []).append((record["where"], float(record["value"]), record["netlist"]))
            except (KeyError, TypeError, ValueError) as error:
                raise DatasheetError(f"garbled line in {path}: {record}") from error
    return values


def number(value):
    if value == int(value):
        return f"{int(value)}"
    return f"{value:.4g}"


def figure_text(row, values):
    """The least and greatest figure with their corners or seeds, and whether the limit holds at both."""
    least = min(values, key=lambda item: item[1])
    greatest = max(values, key=lambda item: item[1])
    if least[1] == greatest[1]:
        where = "every corner" if len(values) == len(CORNERS) and len(values) > 1 else least[0]
        text = f"{number(least[1])} ({where})"
    else:
        text = f"{number(least[1])} ({least[0]}) to {number(greatest[1])} ({greatest[0]})"
    met = ("min" not in row or least[1] >= row["min"]) and ("max" not in row or greatest[1] <= row["max"])
    return text, met


def status_text(row, met):
    if "min" not in row and "max" not in row:
        return "reported"
    verdict = "met" if met else "not met"
    return f"{verdict} (stretch)" if row.get("stretch") else verdict


def source_text(bench, netlists):
    return SOURCES.get(bench, "") or ", ".join(sorted(netlists))


def rows_table(build):
    lines = ["| Row | Limit | Figure | Where | Source | Status |", "|---|---|---|---|---|---|"]
    for name, configuration in CONFIGURATIONS.items():
        values = read_values(build / name / "spec/values.csv")
        for row in load_rows(configuration):
            bench = row["figure"].split(".")[0]
            found = values.get(row["name"])
            if not found:
                raise DatasheetError(f"row {row['name']} has no figure in {name}'s values.csv")
            figure, met = figure_text(row, found)
            corners = row.get("corners", CORNERS)
            where = "all five corners" if tuple(corners) == CORNERS else ", ".join(corners)
            if bench == "mc":
                where = f"tt, {len(found)} seeds"
            label = row["name"] if name == "nowtap" else f"{row['name']} (drawn core)"
            lines.append(f"| {label} | {limit_text(row)} | {figure} | {where} | "
                         f"{source_text(bench, {netlist for _, _, netlist in found})} | {status_text(row, met)} |")
    return "\n".join(lines)


# PRINTED FIGURES OF ONE BENCH

def printed_figures(path):
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$", path.read_text(), re.M)}


def corner_figures(build, bench, names):
    table = {}
    for corner in CORNERS:
        figures = printed_figures(build / "nowtap/spec" / bench / corner / "command.log")
        missing = [name for name in names if name not in figures]
        if missing:
            raise DatasheetError(f"the {bench} bench at {corner} printed no {', '.join(missing)}")
        table[corner] = figures
    return table


def trim_table(build):
    names = ("trim_code", "base_code", "step_min_ns", "step_max_ns", "step_mean_ns", "code0_ns", "code31_ns")
    figures = corner_figures(build, "delay", names)
    lines = ["| Corner | trim | base | Step min (ns) | Step max (ns) | Mean step (ns) | Code 0 (ns) | Code 31 (ns) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, found in figures.items():
        lines.append(f"| {corner} | {found['trim_code']:.0f} | {found['base_code']:.0f} | {found['step_min_ns']:.3f} | "
                     f"{found['step_max_ns']:.3f} | {found['step_mean_ns']:.3f} | {found['code0_ns']:+.3f} | "
                     f"{found['code31_ns']:.3f} |")
    return "\n".join(lines)


def noise_table(build):
    names = ("noise_sample_mv", "noise_comparator_mv", "noise_rms_mv", "nraw_10mv", "ncal")
    figures = corner_figures(build, "model", names)
    lines = ["| Corner | Per sample, input-referred (mV rms) | Per decision (mV rms) | 10 mV reading (mV rms) | "
             "Codes at 10 mV (Nraw, Ncal) |", "|---|---|---|---|---|"]
    for corner, found in figures.items():
        lines.append(f"| {corner} | {found['noise_sample_mv']:.3f} | {found['noise_comparator_mv']:.3f} | "
                     f"{found['noise_rms_mv']:.3f} | {found['nraw_10mv']:.0f}, {found['ncal']:.0f} |")
    return "\n".join(lines)


# MARKED BLOCKS

def replace_block(text, name, body, run):
    begin = f"<!-- {name}: generated by tools/datasheet.py"
    pattern = re.compile(rf"{re.escape(begin)}[^\n]*-->\n.*?<!-- end of {name} -->", re.S)
    if not pattern.search(text):
        return text, False
    block = f"{begin} from the {run} -->\n{body}\n<!-- end of {name} -->"
    return pattern.sub(lambda _: block, text), True


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", help="the run's build/signoff folder, holding nowtap/ and nowtap_core/")
    parser.add_argument("run", help="the run's name as the documents give it, such as 'clean-clone CI run of abc1234'")
    arguments = parser.parse_args()
    build = Path(arguments.build)
    try:
        blocks = {"rows": rows_table(build), "trim": trim_table(build), "noise": noise_table(build)}
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
    for target, names in TARGETS.items():
        text = target.read_text()
        for name in names:
            text, found = replace_block(text, name, blocks[name], arguments.run)
            if not found:
                sys.exit(f"datasheet: {target.name} has no marks for the {name} table")
        target.write_text(text)


if __name__ == "__main__":
    main()
