"""Writes a bench netlist with one cell flat and renumbered, as an extraction gives it (x1/n becomes x1_n)."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from spicetools import flatten, read_subcircuits  # noqa: E402


def below(cells, name, seen=None):
    seen = set() if seen is None else seen
    for part in cells[name].elements:
        if part.model in cells and part.model not in seen:
            seen.add(part.model)
            below(cells, part.model, seen)
    return seen


def main(netlist, cell, output):
    text = Path(netlist).read_text()
    cells = read_subcircuits(text)
    ports, elements, _ = flatten(cells, cell)

    # SUB-BLOCKS OF THE CELL ALONE
    others = set()
    for name in cells:
        if name != cell and name not in below(cells, cell):
            others |= {name} | below(cells, name)
    dropped = ({cell} | below(cells, cell)) - others

    # RENUMBERED ELEMENTS
    counts, lines = {}, []
    for part in elements:
        letter = part.name[0]
        counts[letter] = counts.get(letter, -1) + 1
        lines.append(" ".join([f"{letter.upper()}{counts[letter]}", *part.nodes, *part.rest]))

    kept, skipping = [], False
    for line in re.sub(r"\n[ \t]*\+", " ", text).split("\n"):
        words = line.lower().split()
        if words[:1] == [".subckt"] and words[1] in dropped:
            skipping = True
        elif not skipping:
            kept.append(line)
        elif words[:1] == [".ends"]:
            skipping = False
    flat = [f"* {cell}, flattened from its schematic by tools/flatten_cell.py", f".subckt {cell} {' '.join(ports)}",
            *lines, f".ends {cell}"]
    Path(output).write_text("\n".join([*kept, *flat, ""]))
    print(f"{output}: {cell} flat with {len(lines)} elements; dropped {', '.join(sorted(dropped - {cell}))}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 tools/flatten_cell.py NETLIST CELL OUTPUT")
    main(*sys.argv[1:])
