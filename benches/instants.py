import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from spicetools import MeasureError  # noqa: E402

TABLE = ROOT / "benches/instants.csv"
CODES = 32
TOLERANCE = 20e-12
FIELDS = ["corner"] + [f"code{code}_ns" for code in range(CODES)]


# READING AND WRITING

def read_rows(path):
    """{corner: [32 instants in seconds]} from a table whose lines starting with # are notes."""
    try:
        with open(path, newline="") as stream:
            lines = [line for line in stream if not line.startswith("#")]
    except OSError as error:
        raise MeasureError(f"no sampling-instant table: {error}") from error
    reader = csv.DictReader(lines)
    if reader.fieldnames != FIELDS:
        raise MeasureError(f"{path} does not have the columns corner, code0_ns to code{CODES - 1}_ns")
    rows = {}
    for row in reader:
        corner = row["corner"]
        if corner in rows:
            raise MeasureError(f"{path} has two rows for corner {corner}")
        try:
            values = [float(row[name]) * 1e-9 for name in FIELDS[1:]]
        except (TypeError, ValueError) as error:
            raise MeasureError(f"{path}, corner {corner}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}, corner {corner}: an instant is not a number")
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise MeasureError(f"{path}, corner {corner}: the instants do not rise with the code")
        rows[corner] = values
    return rows


def read_corner(path, corner):
    rows = read_rows(path)
    if corner not in rows:
        raise MeasureError(f"{path} has no row for corner {corner}")
    return rows[corner]


def write_rows(path, rows, note=None):
    with open(path, "w", newline="") as stream:
        if note:
            stream.write(f"# {note}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(FIELDS)
        for corner, values in rows.items():
            if len(values) != CODES:
                raise MeasureError(f"corner {corner} has {len(values)} instants, not {CODES}")
            writer.writerow([corner] + [f"{value * 1e9:.4f}" for value in values])


# COMPARISON

def worst_difference(measured, table):
    """(largest |measured - table| in seconds, its code)."""
    if len(measured) != CODES or len(table) != CODES:
        raise MeasureError(f"{len(measured)} measured and {len(table)} tabled instants, not {CODES} each")
    differences = [abs(a - b) for a, b in zip(measured, table)]
    code = max(range(CODES), key=differences.__getitem__)
    return differences[code], code


def agrees(measured, path, corner, tolerance=TOLERANCE):
    """(1 or 0, message): 1 only when every code lies within the tolerance of the corner's row."""
    try:
        difference, code = worst_difference(measured, read_corner(path, corner))
    except MeasureError as error:
        return 0, str(error)
    verdict = int(difference <= tolerance)
    return verdict, f"code {code} differs most from the table, by {difference * 1e12:.1f} ps"
