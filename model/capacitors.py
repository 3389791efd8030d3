import re
from dataclasses import dataclass

# The kit's typical cap_cmim, which reads 49.99 fF for the 5.72 um unit in an AC deck; the benches measure the
# corner's own value and pass it in.
CMIM_AREA = 1.5e-15             # F/um2
CMIM_EDGE = 40e-18              # F/um

# NETS OF EACH SIDE
# The schematic and the extraction are both flattened with the extraction's names (x1/n becomes x1_n). In the
# transfer phase the top plate joins the summing node, so the two count as one node.
SIDES = {
    "p": {"summing": "sump", "top": "xfront_topp", "bottom": "xfront_botp", "pedestal": "xfront_pedp", "output": "outp"},
    "n": {"summing": "sumn", "top": "xfront_topn", "bottom": "xfront_botn", "pedestal": "xfront_pedn", "output": "outn"},
}


class NetlistError(ValueError):
    """The netlist does not give what the model needs."""


def number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk]?)\w*", word.lower())
    if not match:
        raise NetlistError(f"not a number: {word}")
    return float(match[1]) * scale[match[2]]


def parameters(words):
    return {key: value for key, _, value in (word.partition("=") for word in words) if value}


def cmim_geometry(part):
    """(w, l) of a cap_cmim instance in metres, rounded to the nanometre so that equal sizes make equal keys."""
    values = parameters(part.rest[1:])
    if "w" not in values or "l" not in values:
        raise NetlistError(f"{part.name} gives no w and l to cap_cmim")
    return tuple(round(number(values[key]) * 1e9) / 1e9 for key in ("w", "l"))


def nominal_cmim(width, length):
    width, length = width * 1e6, length * 1e6
    return CMIM_AREA * width * length + CMIM_EDGE * 2 * (width + length)


def capacitors(elements, units=None):
    """(net, net, farads) of every cap_cmim and plain capacitor. units maps a cap_cmim (w, l) to its value at the
    corner, and without it the kit's typical value is taken."""
    found = []
    for part in elements:
        if part.model == "cap_cmim":
            geometry = cmim_geometry(part)
            if units is None:
                value = nominal_cmim(*geometry)
            elif geometry in units:
                value = units[geometry]
            else:
                raise NetlistError(f"no value for cap_cmim w={geometry[0]:g} l={geometry[1]:g}")
        elif part.name[0] == "c":
            value = number(part.rest[0])
        else:
            continue
        found.append((part.nodes[0], part.nodes[1], value))
    return found


def capacitance(elements, nets, units=None):
    """Sum of the capacitors between the two nets."""
    total = sum(value for first, second, value in capacitors(elements, units) if sorted((first, second)) == sorted(nets))
    if total <= 0:
        raise NetlistError(f"no capacitor between {nets[0]} and {nets[1]} in the integrator")
    return total


# SUMMING NODES

@dataclass
class Side:
    to: dict                    # farads from the summing node and top plate to each other net
    top: float                  # all that hangs on the top plate, reset to vcmi every cycle

    def between(self, net):
        return self.to.get(net, 0.0)

    @property
    def total(self):
        return sum(self.to.values())


def summing_side(found, nets, other):
    """The capacitors of one side's summing node and top plate; the other side's node is named 'other'."""
    own, across = {nets["summing"], nets["top"]}, {other["summing"], other["top"]}
    to, top = {}, 0.0
    for first, second, value in found:
        for near, far in ((first, second), (second, first)):
            if near in own and far not in own:
                key = "other" if far in across else far
                to[key] = to.get(key, 0.0) + value
                if near == nets["top"]:
                    top += value
    for role in ("bottom", "output"):
        if to.get(nets[role], 0.0) <= 0:
            raise NetlistError(f"no capacitor between {nets['summing']} and {nets[role]} in the integrator")
    if to.get(nets["pedestal"], 0.0) <= 0:
        raise NetlistError(f"no capacitor between {nets['top']} and {nets['pedestal']} in the integrator")
    return Side(to, top)


def summing_network(elements, units=None):
    """{side: Side} of the flat integrator."""
    found = capacitors(elements, units)
    return {side: summing_side(found, nets, SIDES["n" if side == "p" else "p"]) for side, nets in SIDES.items()}
