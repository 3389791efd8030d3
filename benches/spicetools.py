import dataclasses
import re
import subprocess

import numpy as np

MOS = re.compile(r"sg13_[lh]v_([np])mos")
NODE_COUNTS = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4}


class MeasureError(Exception):
    """The run did not give what the figure needs."""


# RUNNING A DECK

def run_ngspice(folder, name):
    """Runs folder/name.sp and returns its log, refusing any error or stop that ngspice reports."""
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    trouble = [line for line in text.split("\n") if re.search(r"(?i)^\s*error|timestep too small|aborted", line)]
    if done.returncode or trouble:
        raise MeasureError(f"ngspice failed on {name} (exit {done.returncode}): {trouble[:2]}; see {log}")
    return text


# READING ITS COLUMNS

def read_columns(path, names):
    """wrdata output: pairs of time and value columns, one pair per vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names) or len(data) < 10:
        raise MeasureError(f"{path} holds {data.shape[1]} columns and {len(data)} rows, not {len(names)} vectors")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


# NETLIST

@dataclasses.dataclass
class Element:
    name: str
    nodes: list
    rest: list                  # model and parameters, or value, exactly as written

    @property
    def model(self):
        return self.rest[0] if self.name[0] in "xm" and self.rest else ""

    @property
    def mos(self):
        """"n" or "p" for a kit MOS, else ""."""
        found = MOS.fullmatch(self.model)
        return found[1] if found else ""

    def text(self):
        return " ".join([self.name, *self.nodes, *self.rest])


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    defaults: list
    elements: list = dataclasses.field(default_factory=list)
    cards: list = dataclasses.field(default_factory=list)


def element(line):
    words = line.split()
    letter = words[0][0]
    if letter == "x":
        first = next((index for index, word in enumerate(words) if "=" in word), len(words))
        if first < 3:
            raise MeasureError(f"cannot read the subcircuit call: {line}")
        return Element(words[0], words[1:first - 1], words[first - 1:])
    if letter not in NODE_COUNTS or len(words) <= NODE_COUNTS[letter]:
        raise MeasureError(f"the bench does not read this element: {line}")
    count = NODE_COUNTS[letter] + 1
    return Element(words[0], words[1:count], words[count:])


def read_subcircuits(text):
    """{name: Subcircuit}, lower case, continuation lines joined; the first definition of a name is kept."""
    text = re.sub(r"\n[ \t]*\+", " ", text.lower())
    found, current = {}, None
    for raw in text.split("\n"):
        line = re.sub(r"\s*=\s*", "=", raw.split(";")[0]).strip()
        if not line or line[0] == "*":
            continue
        words = line.split()
        if words[0] == ".subckt":
            if current:
                raise MeasureError(f".subckt {words[1]} starts inside .subckt {current.name}")
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word],
                                 [word for word in words[2:] if "=" in word])
        elif words[0] == ".ends":
            if current and current.name not in found:
                found[current.name] = current
            current = None
        elif current is not None:
            if line[0] == ".":
                current.cards.append(line)
            else:
                current.elements.append(element(line))
    return found


def flatten(cells, name):
    """Ports, elements and {net: ngspice path} of one cell with every subcircuit of the netlist below it expanded.
    Inner nets are named as in an extraction (x1/n becomes x1_n)."""
    if name not in cells:
        raise MeasureError(f"the netlist has no .subckt {name}")
    top, elements, paths = cells[name], [], {}

    def expand(cell, prefix, path, outer):
        if cell.cards:
            raise MeasureError(f".subckt {cell.name} holds '{cell.cards[0]}', which the bench cannot flatten")
        for part in cell.elements:
            nodes = []
            for node in part.nodes:
                if node not in outer and node != "0":
                    outer[node] = prefix + node
                    paths.setdefault(prefix + node, path + node)
                nodes.append(outer.get(node, node))
            child = cells.get(part.model)
            if child and child.name != cell.name:
                if len(nodes) != len(child.ports):
                    raise MeasureError(f"{part.name} gives {len(nodes)} nodes to {child.name}, which has {len(child.ports)}")
                if child.defaults or part.rest[1:]:
                    raise MeasureError(f"{part.name} passes parameters to {child.name}, which the bench cannot flatten")
                expand(child, f"{prefix}{part.name}_", f"{path}{part.name}.", dict(zip(child.ports, nodes)))
            else:
                label = part.name[0] + prefix + part.name if prefix else part.name
                elements.append(Element(label, nodes, list(part.rest)))

    paths.update({port: port for port in top.ports})
    expand(top, "", "", {port: port for port in top.ports})
    names = [part.name for part in elements]
    if len(set(names)) != len(names):
        raise MeasureError(f"flattening {name} gave two elements of one name")
    return list(top.ports), elements, paths



# KIT CAPACITORS AT THE CORNER

UNITS_DECK = """nowtap: cap_cmim values at this corner
.include {header}
{sources}
.control
ac lin 1 1meg 1meg
{prints}
.endc
.end
"""


def kit_capacitances(folder, header, geometries):
    """{(w, l): farads} of the kit's cap_cmim at the corner of the header, from one AC point at 1 MHz."""
    geometries = sorted(set(geometries))
    if not geometries:
        raise MeasureError("no cap_cmim to measure")
    sources = "\n".join(f"va{index} a{index} 0 dc 0 ac 1\nxc{index} a{index} 0 cap_cmim w={width:.6g} l={length:.6g}"
                        for index, (width, length) in enumerate(geometries))
    prints = "\n".join(f"let unit{index} = imag(-i(va{index})) / (2 * pi * 1e6)\nprint unit{index}"
                       for index in range(len(geometries)))
    (folder / "units.sp").write_text(UNITS_DECK.format(header=header, sources=sources, prints=prints))
    log = run_ngspice(folder, "units")
    values = {}
    for index, geometry in enumerate(geometries):
        found = re.findall(rf"(?m)^unit{index}\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", log)
        if len(found) != 1 or not 0 < float(found[0]) < 1e-9:
            raise MeasureError(f"the units deck printed no capacitance for cap_cmim w={geometry[0]:g} l={geometry[1]:g}")
        values[geometry] = float(found[0])
    return values
