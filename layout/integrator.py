import os
import re
import sys

import pya

ROOT = os.getcwd()
SCHEMATIC = ["spice/integrator.spice", "spice/frontend.spice", "spice/ota.spice"]
TOP = "integrator"
STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
OUT = globals().get("out", "build/layout/integrator.gds")
PNG = globals().get("png", "")

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}

# RULES
VIA = 0.19              # Via1 to Via4
WIRE = 0.2              # stubs, tracks and trunks of signals
POWER = 1.0             # tracks and trunks of vdda and vssa
SHIELD = 0.4            # vssa tracks between partner pairs
GAP = 0.3               # between tracks, trunks and track ends
SENSITIVE_GAP = 1.5     # beside the trunks of sensitive nets
SENSITIVE_SPACE = 0.8   # beside the tracks of sensitive nets
TAP_GAP = 0.6           # device Activ to its own tap
SAME_WELL = 0.8         # between elements that share a well or the substrate
OTHER_WELL = 2.0        # between elements in different wells
POWER_NETS = ("vdda", "vssa")


def fail(message):
    # KLayout ends a script quietly with status 0 on SystemExit, so errors leave through os._exit.
    sys.stderr.write("integrator.py: %s\n" % message)
    sys.stderr.flush()
    os._exit(1)


# SCHEMATIC
def read_subckts(paths):
    subckts = {}
    current = None
    for path in paths:
        lines = []
        for raw in open(os.path.join(ROOT, path)):
            raw = raw.split(";")[0].rstrip()
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        for line in lines:
            tokens = line.split()
            if not tokens or tokens[0].startswith("*"):
                continue
            word = tokens[0].lower()
            if word == ".subckt":
                current = {"ports": tokens[2:], "elements": []}
                subckts[tokens[1]] = current
            elif word == ".ends":
                current = None
            elif current is not None:
                current["elements"].append(tokens)
    return subckts


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text.lower())
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def flatten(subckts, name, prefix="", netmap=None):
    netmap = netmap or {port: port for port in subckts[name]["ports"]}
    devices = []
    for tokens in subckts[name]["elements"]:
        if not tokens[0].lower().startswith("x"):
            fail("ideal element %s%s in %s: the drawn core has no ideal elements" % (prefix, tokens[0], name))
        params = {}
        words = []
        for token in tokens[1:]:
            if "=" in token:
                key, text = token.split("=", 1)
                params[key.lower()] = text
            else:
                words.append(token)
        model, nets = words[-1], words[:-1]
        nets = [netmap.get(net, prefix + net) for net in nets]
        path = prefix + tokens[0]
        if model in subckts:
            child = dict(zip(subckts[model]["ports"], nets))
            devices += flatten(subckts, model, path + ".", child)
        else:
            devices.append({"path": path, "model": model, "nets": nets, "params": params})
    return devices


# GEOMETRY
class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (grid(v) for v in (x0, y0, x1, y1))
        self.cell.shapes(self.index[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def via(self, level, x, y):
        # Via at level n joins Metal n and Metal n+1, each pad with its line-end enclosure along the wire.
        half = VIA / 2
        self.box("Via%d" % level, x - half, y - half, x + half, y + half)
        for metal in (level, level + 1):
            if metal == 3:
                self.box("Metal3", x - half - 0.05, y - half - 0.005, x + half + 0.05, y + half + 0.005)
            else:
                self.box("Metal%d" % metal, x - half - 0.005, y - half - 0.05, x + half + 0.005, y + half + 0.05)

    def vwire(self, metal, x, y0, y1, width=WIRE):
        low, high = min(y0, y1), max(y0, y1)
        self.box("Metal%d" % metal, x - width / 2, low - 0.145, x + width / 2, high + 0.145)

    def hwire(self, metal, y, x0, x1, width=WIRE):
        low, high = min(x0, x1), max(x0, x1)
        self.box("Metal%d" % metal, low - 0.145, y - width / 2, high + 0.145, y + width / 2)

    def place(self, cell, x, y, rotate=False, mirror=False):
        trans = pya.DTrans(pya.DTrans.R180 if rotate else pya.DTrans.R0, pya.DVector(x, y))
        if mirror:
            trans = pya.DTrans(pya.DTrans.M90) * trans
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))


class Mirror:
    # The negative side is drawn through this: every shape reflected about the spine at x = 0.
    def __init__(self, drawing):
        self.drawing = drawing

    def box(self, layer, x0, y0, x1, y1):
        self.drawing.box(layer, -x0, y0, -x1, y1)

    def via(self, level, x, y):
        self.drawing.via(level, -x, y)

    def place(self, cell, x, y, rotate=False):
        self.drawing.place(cell, x, y, rotate, mirror=True)


def grid(coordinate, step=0.005):
    return round(round(coordinate / step) * step, 4)


def ntap(drawing, x, y):
    # Own n-tap: the kit's ntap1 adds nBuLay, whose spacing rules between wells of different nets cost area.
    drawing.box("Activ", x, y, x + 0.6, y + 0.6)
    drawing.box("Cont", x + 0.22, y + 0.22, x + 0.38, y + 0.38)
    drawing.box("Metal1", x + 0.12, y + 0.12, x + 0.48, y + 0.48)


def shapes_of(layout, cell, spec):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()
    return sorted((poly.bbox().to_dtype(layout.dbu) for poly in region.each()), key=lambda box: box.left)


def um(microns):
    return "%gu" % round(microns, 4)


# ELEMENTS
# An element is one placed cell in a row, in its own coordinates with the device Activ starting at (0, 0).
# Its pins are (net, x, y, side): a stub leaves at (x, y) for the channel above ("up") or below ("down").
class Element:
    def __init__(self, name, width, height, pins, draw, well=None, left=0.0):
        self.name = name
        self.width = width
        self.height = height
        self.pins = pins
        self.draw = draw
        self.well = well        # (body net, x0, y0, x1, y1) of a PMOS well, or "sub"
        self.left = left


class Library:
    def __init__(self, layout):
        self.layout = layout
        self.cache = {}
        self.stdcells = None

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cache[key]

    def stdcell(self, name):
        if self.stdcells is None:
            self.stdcells = pya.Layout()
            self.stdcells.read(STDCELLS)
        if name not in self.cache:
            target = self.layout.create_cell(name)
            target.copy_tree(self.stdcells.cell(name))
            self.cache[name] = target
        return self.cache[name]


def mos(lib, device, ng, units_of):
    kind = "nmos" if device["model"] == "sg13_lv_nmos" else "pmos"
    drain, gate, source, body = device["nets"]
    w = value(device["params"]["w"]) * 1e6 / units_of
    l = value(device["params"]["l"]) * 1e6
    cell = lib.pcell(kind, {"w": um(w), "l": um(l), "ng": str(ng)})
    layout = lib.layout
    strips = [box for box in shapes_of(layout, cell, LAYERS["Metal1"]) if box.height() > 0.2]
    gates = shapes_of(layout, cell, LAYERS["GatPoly"])
    activ = shapes_of(layout, cell, LAYERS["Activ"])[0]
    finger = activ.height()
    assert len(strips) == ng + 1 and len(gates) == ng, device["path"]

    pins = []
    for number, strip in enumerate(strips):
        pins.append((source if number % 2 == 0 else drain, strip.center().x, finger - 0.145, "up"))
    for gate_box in gates:
        pins.append((gate, gate_box.center().x, -0.37, "down"))
    tap = None if kind == "pmos" else lib.pcell("ptap1", {})
    tap_size = 0.6 if kind == "pmos" else 0.78
    # A wide device gets a tap at each end, to stay within the latch-up distance to a tie.
    taps = [activ.right + TAP_GAP]
    if activ.width() > 12.0:
        taps.insert(0, -TAP_GAP - tap_size)
    for tap_x in taps:
        pins.append((body, tap_x + tap_size / 2, tap_size / 2, "up"))
    right = taps[-1] + tap_size
    start = min(0.0, taps[0])
    height = max(finger, tap_size)

    def draw(drawing, x, y):
        drawing.place(cell, x, y)
        for tap_x in taps:
            if tap is None:
                ntap(drawing, x + tap_x, y)
            else:
                drawing.place(tap, x + tap_x, y)
            drawing.via(1, x + tap_x + tap_size / 2, y + tap_size / 2)
        for strip in strips:
            cx = x + strip.center().x
            drawing.box("Metal1", cx - 0.145, y + finger - 0.29, cx + 0.145, y + finger)
            drawing.via(1, cx, y + finger - 0.145)
        for gate_box in gates:
            cx = x + gate_box.center().x
            half = max(gate_box.width() / 2, 0.15)
            drawing.box("GatPoly", cx - half, y - 0.52, cx + half, y + gate_box.bottom + 0.01)
            drawing.box("Cont", cx - 0.08, y - 0.45, cx + 0.08, y - 0.29)
            drawing.box("Metal1", cx - 0.155, y - 0.525, cx + 0.155, y - 0.215)
            drawing.via(1, cx, y - 0.37)
        if kind == "pmos":
            drawing.box("NWell", x + start - 0.31, y - 0.31, x + right + 0.24, y + height + 0.31)

    well = (body, start - 0.31, -0.31, right + 0.24, height + 0.31) if kind == "pmos" else "sub"
    left = start - 0.31 if kind == "pmos" else start
    return Element(device["path"], right + (0.24 if kind == "pmos" else 0.0), height, pins, draw, well, left)


def rppd(lib, device, flip):
    first, second, _body = device["nets"]
    length = value(device["params"]["l"]) * 1e6
    width = value(device["params"]["w"]) * 1e6
    cell = lib.pcell("rppd", {"w": um(width), "l": um(length), "b": device["params"].get("b", "0")})
    low, high = (second, first) if flip else (first, second)
    pins = [(low, width / 2, -0.28, "down"), (high, width / 2, length + 0.28, "up")]

    def draw(drawing, x, y):
        drawing.place(cell, x + 0.2, y)
        drawing.via(1, x + 0.2 + width / 2, y - 0.28)
        drawing.via(1, x + 0.2 + width / 2, y + length + 0.28)

    shifted = [(net, px + 0.2, py, side) for net, px, py, side in pins]
    return Element(device["path"], width + 0.4, length + 0.61, shifted, draw, "res")


def inverter(lib, device):
    out, inp, vdd, vss = device["nets"]
    cell = lib.stdcell(device["model"])
    pins = [(inp, 0.47 + 0.24, 1.685, "down"), (vss, 1.2 + 0.24, 0.0, "down"),
            (out, 0.97 + 0.24, 2.9, "up"), (vdd, 0.46 + 0.24, 3.78, "up")]

    def draw(drawing, x, y):
        drawing.place(cell, x + 0.24, y)
        for net, px, py, side in pins:
            drawing.via(1, x + px, y + py)

    return Element(device["path"], 1.92, 4.17, pins, draw, "cell")


# ROWS
# A row has two halves, one each side of the trunk spine, each listed from the spine outwards. Both are packed
# as if they were the positive half (x < 0); the negative half is then drawn through Mirror, so a half and its
# partner list come out as mirror images, wires included.
def spacing(first, second):
    if isinstance(first.well, tuple) and isinstance(second.well, tuple):
        return SAME_WELL if first.well[0] == second.well[0] else OTHER_WELL
    return SAME_WELL if first.well == second.well and first.well in ("sub", "res") else OTHER_WELL


def pack(elements):
    placed = []
    edge = 0.0
    previous = None
    for element in elements:
        if previous is not None:
            edge -= spacing(previous, element)
        origin = grid(edge - element.width, 0.01)
        placed.append((element, origin))
        edge = origin + element.left
        previous = element
    return placed


class Row:
    def __init__(self, left, right):
        self.halves = [(pack(left), False), (pack(right), True)]
        self.height = max(element.height for element in left + right)
        self.bottom = -0.6
        self.top = self.height + 0.35
        self.offset = 0.0

    def pins(self, side):
        pins = []
        for placed, mirrored in self.halves:
            for element, origin in placed:
                for net, px, py, pin_side in element.pins:
                    if pin_side == side:
                        x = origin - self.offset + px
                        pins.append((net, -x if mirrored else x, py))
        return pins

    def draw(self, drawing, y):
        for placed, mirrored in self.halves:
            target = Mirror(drawing) if mirrored else drawing
            for element, origin in placed:
                element.draw(target, origin - self.offset, y)
            # Neighbouring PMOS elements on one body net share one well, to avoid NWell notches.
            for (inner, x_inner), (outer, x_outer) in zip(placed, placed[1:]):
                if isinstance(inner.well, tuple) and isinstance(outer.well, tuple) and inner.well[0] == outer.well[0]:
                    top = min(inner.well[4], outer.well[4])
                    target.box("NWell", x_outer - self.offset + outer.well[3] - 0.01, y - 0.31,
                               x_inner - self.offset + inner.well[1] + 0.01, y + top)


# CAPACITORS
# MIM capacitors sit in rows whose taps face a channel of Metal3 tracks. The top plate leaves on TopMetal1 for a
# TopVia1 on its own Metal5 island, the bottom plate on a Metal5 tab, and both go on as Metal4 stubs. A row with
# rotate=True faces down into the channel below it, with its taps at other x so that stubs from the two sides
# never meet.
TOP_TAP_X = 1.24
BOTTOM_TAP_X = 3.2
TAP_Y = 1.7         # above the MIM edge
TAP_REACH = 2.4


class CapRow:
    def __init__(self, left, right, rotate=False, pitch=None):
        self.rotate = rotate
        self.halves = [(self.pack(left, pitch), False), (self.pack(right, pitch), True)]
        self.height = max(cap[1] for cap in left + right) + TAP_REACH + 0.6
        self.offset = 0.0

    @staticmethod
    def pack(caps, pitch):
        placed = []
        edge = 0.0
        for number, cap in enumerate(caps):
            side = cap[1]
            if pitch:
                x = -(number + 1) * pitch + (pitch - side) / 2
            else:
                x = edge - 0.6 - side
                edge = x - 0.6 - CAP_GAP
            placed.append((cap, grid(x, 0.01)))
        return placed

    def taps(self, side):
        if self.rotate:
            return side - TOP_TAP_X, side - BOTTOM_TAP_X
        return TOP_TAP_X, BOTTOM_TAP_X

    def pins(self):
        pins = []
        for placed, mirrored in self.halves:
            for (cell, side, top, bottom), x in placed:
                for net, tap in zip((top, bottom), self.taps(side)):
                    position = x - self.offset + tap
                    pins.append((net, -position if mirrored else position))
        return pins

    def draw(self, drawing, edge):
        # edge is the y of the tap side: the top of the row, or its bottom when rotated.
        for placed, mirrored in self.halves:
            target = Mirror(drawing) if mirrored else drawing
            for (cell, side, _top, _bottom), x in placed:
                self.draw_cap(target, cell, side, x - self.offset, edge)

    def draw_cap(self, target, cell, side, x, edge):
        if self.rotate:
            origin_x, origin_y, sign = x + side, edge + TAP_REACH + side, -1
        else:
            origin_x, origin_y, sign = x, edge - TAP_REACH - side, 1
        target.place(cell, origin_x, origin_y, self.rotate)

        def box(layer, x0, y0, x1, y1):
            target.box(layer, origin_x + sign * x0, origin_y + sign * y0, origin_x + sign * x1, origin_y + sign * y1)

        box("TopMetal1", 0.34, side - 1.0, 2.14, side + TAP_REACH)
        box("Metal5", 0.74, side + 1.2, 1.74, side + 2.2)
        box("TopVia1", TOP_TAP_X - 0.21, side + TAP_Y - 0.21, TOP_TAP_X + 0.21, side + TAP_Y + 0.21)
        box("Metal5", BOTTOM_TAP_X - 0.3, side + 0.5, BOTTOM_TAP_X + 0.3, side + 2.2)
        for tap_x in (TOP_TAP_X, BOTTOM_TAP_X):
            target.via(4, origin_x + sign * tap_x, origin_y + sign * (side + TAP_Y))

    def tap_y(self, edge):
        return edge + TAP_REACH - TAP_Y if self.rotate else edge - TAP_REACH + TAP_Y


# NETS
# Every net of the positive side has its partner on the negative side. Partners get mirror-image trunks and
# share a track where their spans do not overlap, so the two sides see the same wires.
SIDE_PREFIXES = [("xota.xbnp.", "xota.xbnn."), ("xota.xbpp.", "xota.xbpn.")]
SENSITIVE = ["sump", "outp", "xfront.topp", "xfront.botp", "xfront.pedp", "xota.foldp", "xota.srcp", "xota.xcmfb.csop",
             "xota.xcmfb.cscp"]


def partner(net, nets):
    for positive, negative in SIDE_PREFIXES:
        if net.startswith(positive):
            other = negative + net[len(positive):]
            return other if other in nets else None
        if net.startswith(negative):
            other = positive + net[len(negative):]
            return other if other in nets else None
    if net[-1:] in ("p", "n"):
        other = net[:-1] + ("n" if net[-1] == "p" else "p")
        return other if other in nets else None
    return None


def positive(net):
    if any(net.startswith(prefix) for prefix, _negative in SIDE_PREFIXES):
        return True
    if any(net.startswith(prefix) for _positive, prefix in SIDE_PREFIXES):
        return False
    return net.endswith("p")


def rank(net, nets):
    name = net if positive(net) else partner(net, nets) or net
    return SENSITIVE.index(name) if name in SENSITIVE else len(SENSITIVE)


# CHANNELS
class Channel:
    def __init__(self, stub_metal):
        self.stub_metal = stub_metal       # 2 under transistor rows, 4 under capacitors
        self.pins = []                     # [net, x, y, from below]
        self.tracks = []
        self.height = GAP

    def add(self, net, x, below, y=None):
        self.pins.append([net, x, y, below])

    def nets(self):
        return {pin[0] for pin in self.pins}

    def pack(self, trunk_x, partners, turns):
        spans = {}
        for net, x, _y, _below in self.pins:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net in spans:
            if net in trunk_x:
                low, high = spans[net]
                spans[net] = (min(low, trunk_x[net]), max(high, trunk_x[net]))
            low, high = spans[net]
            if high - low < 0.6:
                spans[net] = (low, low + 0.6)

        singles, shared, nested, done = [], [], [], set()
        for net in sorted(spans):
            if net in done:
                continue
            other = partners.get(net)
            if other in spans and other not in done:
                done |= {net, other}
                first, second = sorted((net, other), key=lambda name: spans[name][0])
                if spans[first][1] + 0.6 + GAP < spans[second][0]:
                    shared.append([first, second])
                else:
                    # Stubs from below cross only the tracks under their own, so the side that sits below the
                    # shield is chosen to even out, over all channels, the crossings that each side collects.
                    plus = net if positive(net) else other
                    weight = sum(-1 if pin[3] else 1 for pin in self.pins if pin[0] == plus)
                    running = turns.get(plus, 0)
                    below = abs(running + weight) <= abs(running - weight)
                    turns[plus] = running + (weight if below else -weight)
                    minus = other if plus == net else net
                    nested.append((plus, minus) if below else (minus, plus))
            else:
                done.add(net)
                singles.append(net)

        def track(names, width=WIRE):
            return {"width": width, "shield": False, "nets": [(name, spans[name][0], spans[name][1]) for name in names]}

        def shield(names):
            low = min([spans[name][0] for name in names] + [trunk_x["vssa"]])
            high = max([spans[name][1] for name in names] + [trunk_x["vssa"]])
            return {"width": SHIELD, "shield": True, "nets": [("vssa", low, high)]}

        lanes = []
        for net in sorted((net for net in singles if net not in POWER_NETS), key=lambda name: (spans[name], name)):
            low, high = spans[net]
            for lane in lanes:
                if lane["nets"][-1][2] + 0.6 + GAP < low:
                    lane["nets"].append((net, low, high))
                    break
            else:
                lanes.append(track([net]))
        # Shared lanes of sensitive pairs go last, each behind a shield.
        shared.sort(key=lambda pair: (-rank(pair[0], spans), pair[0]))
        for pair in shared:
            if rank(pair[0], spans) < len(SENSITIVE):
                lanes.append(shield(pair))
            lanes.append(track(pair))
        power = [net for net in singles if net in POWER_NETS]
        if nested:
            # Overlapping partners nest around a vssa shield, the most sensitive pair innermost.
            if "vssa" in power:
                power.remove("vssa")
            low = min([spans[name][0] for pair in nested for name in pair] + [spans.get("vssa", (0, 0))[0], trunk_x["vssa"]])
            high = max([spans[name][1] for pair in nested for name in pair] + [spans.get("vssa", (0, 0))[1], trunk_x["vssa"]])
            spans["vssa"] = (low, high)
            # Each pair also gets a narrow vssa shield on its outer side, so no two pairs couple.
            nested.sort(key=lambda pair: (rank(pair[0], spans), pair[0]), reverse=True)
            for first, second in nested:
                lanes += [shield([first, second]), track([first])]
            lanes.append(track(["vssa"], POWER))
            for first, second in reversed(nested):
                lanes += [track([second]), shield([first, second])]
        lanes += [track([net], POWER) for net in power]
        for lane in lanes:
            sensitive = any(rank(name, spans) < len(SENSITIVE) for name, _low, _high in lane["nets"])
            lane["space"] = SENSITIVE_SPACE if sensitive else GAP
        self.tracks = lanes
        self.height = GAP + sum(lane["width"] for lane in lanes) + sum(self.spaces())

    def spaces(self):
        # space above each lane: the larger of the two neighbours' wishes
        lanes = self.tracks
        return [max(lanes[k]["space"], lanes[k + 1]["space"]) if k + 1 < len(lanes) else GAP for k in range(len(lanes))]

    def draw(self, drawing, y0, trunks):
        y = y0 + GAP
        where = {}
        shields = []
        for lane, space in zip(self.tracks, self.spaces()):
            centre = y + lane["width"] / 2
            for net, low, high in lane["nets"]:
                drawing.hwire(3, centre, low, high, lane["width"])
                if lane["shield"]:
                    shields.append(centre)
                else:
                    where[net] = centre
            y += lane["width"] + space
        for net, x, pin_y, _below in self.pins:
            centre = where[net]
            drawing.vwire(self.stub_metal, x, pin_y, centre)
            drawing.via(2 if self.stub_metal == 2 else 3, x, centre)
        for net, centre in where.items():
            if net in trunks:
                trunks[net].append(centre)
        trunks["vssa"] += shields


# PLAN
# Transistor and capacitor rows from the bottom up: (kind, positive half, negative half), each half from the
# spine outwards. A name with "#k" is unit k of a device drawn as parallel units, and a trailing "~" exchanges
# the unit's drain and source, so that a switch between the two sides is drawn as a mirror pair.
UNITS = {
    "xota.xcore.xminp": (4, 2), "xota.xcore.xminn": (4, 2),
    "xota.xcore.xmsinkp": (8, 3), "xota.xcore.xmsinkn": (8, 3),
    "xota.xcore.xmtail": (2, 8),
    "xfb.xmrshn": (2, 1), "xfb.xmrshp": (2, 2),
    "xfront.xmnpedsh": (2, 1), "xfront.xmppedsh": (2, 1),
}
FRONT = "xfront."
CORE = "xota.xcore."
CMFB = "xota.xcmfb."
BNP, BNN, BPP, BPN = "xota.xbnp.", "xota.xbnn.", "xota.xbpp.", "xota.xbpn."


def names(prefix, items):
    return [prefix + item for item in items]


def units(pattern, first, second, count):
    # pattern letters A and B name the first and second device; units are numbered in order of use
    names_out = []
    for letter in pattern:
        device = first if letter == "A" else second
        names_out.append("%s#%d" % (device, count[device]))
        count[device] = count.get(device, 0) + 1
    return names_out


def sink_rows():
    # Two rows of A B A B | A B A B and B A B A | B A B A: common centroid, and each half the other's mirror.
    count = {CORE + "xmsinkp": 0, CORE + "xmsinkn": 0}
    rows = []
    for inner in ("BABA", "ABAB"):
        left = units(inner, CORE + "xmsinkp", CORE + "xmsinkn", count)
        right = units(inner.translate(str.maketrans("AB", "BA")), CORE + "xmsinkp", CORE + "xmsinkn", count)
        rows.append(("mos", left, right))
    return rows


def input_pair_row():
    count = {CORE + "xminp": 0, CORE + "xminn": 0}
    left = units("ABBA", CORE + "xminp", CORE + "xminn", count)
    right = units("BAAB", CORE + "xminp", CORE + "xminn", count)
    return ("mos", left, right)


def tail_units():
    return CORE + "xmtail#0", CORE + "xmtail#1"


STACK = [
    ("caps", [BNP + "xcc", BPP + "xcc", CORE + "xcvref"], [BNN + "xcc", BPN + "xcc"]),
    ("mos", names(BPP, ["xmt", "xm1", "xm2", "xmnd", "xmno"]) + names(BNP, ["xmd1", "xmd2", "xmo1", "xmo2"]),
            names(BPN, ["xmt", "xm1", "xm2", "xmnd", "xmno"]) + names(BNN, ["xmd1", "xmd2", "xmo1", "xmo2"])),
    ("mos", names(BNP, ["xmt", "xm1", "xm2", "xmpd", "xmpo"]) + names(BPP, ["xmd1", "xmd2", "xmo1", "xmo2"]),
            names(BNN, ["xmt", "xm1", "xm2", "xmpd", "xmpo"]) + names(BPN, ["xmd1", "xmd2", "xmo1", "xmo2"])),
] + sink_rows() + [
    ("mos", names(CORE, ["xmncp", "xmrnp", "xmrsp"]) + ["xfb.xmrshn#0"], names(CORE, ["xmncn", "xmrnn", "xmrsn"]) + ["xfb.xmrshn#1~"]),
    ("mos", names(CORE, ["xmpcp", "xmtopp"]) + [tail_units()[0]] + names(CORE, ["xmrcp", "xmrop", "xmrip", "xmrtp"]),
            names(CORE, ["xmpcn", "xmtopn"]) + [tail_units()[1]] + names(CORE, ["xmrcn", "xmron", "xmrin", "xmrtn"])),
    ("mos", names(CMFB, ["xnr1", "xnr2", "xns1", "xns2", "xnpp", "xnpc"]), names(CMFB, ["xnr3", "xnr4", "xns3", "xns4", "xnpn"])),
    ("mos", names(CMFB, ["xpr1", "xpr2", "xps1", "xps2", "xppp", "xppc"]) + ["xfb.xmrshp#0"],
            names(CMFB, ["xpr3", "xpr4", "xps3", "xps4", "xppn"]) + ["xfb.xmrshp#1~"]),
    ("mos", names(FRONT, ["xrped4", "xrped3", "xrped2", "xrped1"]), names(FRONT, ["xrped5", "xrped6", "xrped7", "xrped8"])),
    input_pair_row(),
    ("mos", ["xfb.xmrsump"] + names(FRONT, ["xmsump", "xmtopp", "xmxfrp", "xmbotp", "xmmuxt", "xmmuxc", "xinvcal",
                                             "xmnpedp", "xmppedp", "xmnpedsh#0", "xmppedsh#0"]),
            ["xfb.xmrsumn"] + names(FRONT, ["xmsumn", "xmtopn", "xmxfrn", "xmbotn", "xmmuxr", "xmnpedn", "xmppedn",
                                             "xmnpedsh#1~", "xmppedsh#1~"])),
    ("caps", [CORE + "xcop", CMFB + "xccp", CMFB + "xcsp"], [CORE + "xcon", CMFB + "xccn", CMFB + "xcsn"]),
    ("array",),
]

# Common-centroid array of the unit capacitors: F, G feedback (positive, negative side), S, T sampling, E, H
# pedestal, D dummy. Each line is its own mirror with the sides exchanged, and a ring of dummies surrounds it.
ARRAY = [
    "DFGSTFGD",
    "FGFGFGFG",
    "GSFSTGTF",
    "FTGEHFSG",
    "GFGFGFGF",
    "DGFTSGFD",
]
ARRAY_GROUPS = {
    "F": ["xfb.xcfp%d" % k for k in range(1, 17)],
    "G": ["xfb.xcfn%d" % k for k in range(1, 17)],
    "S": [FRONT + "xcsp%d" % k for k in range(1, 6)],
    "T": [FRONT + "xcsn%d" % k for k in range(1, 6)],
    "E": [FRONT + "xcpedp"],
    "H": [FRONT + "xcpedn"],
}
ARRAY_PITCH = 8.0
CAP_GAP = 2.0
SPINE_MARGIN = 1.0
ROW_OFFSET = 1.0


def build():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    drawing = Drawing(layout, top)
    lib = Library(layout)

    subckts = read_subckts(SCHEMATIC)
    ports = subckts[TOP]["ports"]
    devices = {device["path"]: device for device in flatten(subckts, TOP)}
    placed = []

    def element(name):
        path, _, unit = name.rstrip("~").partition("#")
        device = devices[path]
        placed.append(name.rstrip("~"))
        if device["model"] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            count, ng = UNITS.get(path, (1, int(device["params"].get("ng", "1"))))
            if count > 1:
                assert unit != "" and int(unit) < count, name
                assert (count * ng) % int(device["params"].get("ng", "1")) == 0, path
            if name.endswith("~"):
                drain, gate, source, body = device["nets"]
                device = dict(device, nets=[source, gate, drain, body])
            return mos(lib, device, ng, count)
        if device["model"] == "rppd":
            return rppd(lib, device, int(path[-1]) % 2 == 0)
        if device["model"].startswith("sg13g2_"):
            return inverter(lib, device)
        fail("no element for %s" % name)

    def capacitor(path):
        device = devices[path]
        side = round(value(device["params"]["w"]) * 1e6, 4)
        if abs(side - value(device["params"]["l"]) * 1e6) > 1e-6:
            fail("%s is not square" % path)
        placed.append(path)
        return (lib.pcell("cmim", {"w": um(side), "l": um(side)}), side, device["nets"][0], device["nets"][1])

    # rows and channels
    items = []
    channels = []
    for entry in STACK:
        if entry[0] == "mos":
            row = Row([element(name) for name in entry[1]], [element(name) for name in entry[2]])
            row.channels = (Channel(2), Channel(2))
            channels += row.channels
            items.append(("mos", row))
        elif entry[0] == "caps":
            row = CapRow([capacitor(path) for path in entry[1]], [capacitor(path) for path in entry[2]])
            row.channel = Channel(4)
            channels.append(row.channel)
            items.append(("caps", row))
        else:
            unit = lib.pcell("cmim", {"w": "5.72u", "l": "5.72u"})
            used = {group: 0 for group in ARRAY_GROUPS}
            lines = ["D" * (len(ARRAY[0]) + 2)] + ["D" + line + "D" for line in ARRAY] + ["D" * (len(ARRAY[0]) + 2)]
            grid_caps = []
            for line in lines:
                caps = []
                for letter in line:
                    if letter == "D":
                        caps.append((unit, 5.72, "vssa", "vssa"))
                        continue
                    path = ARRAY_GROUPS[letter][used[letter]]
                    used[letter] += 1
                    if {devices[path]["params"]["w"], devices[path]["params"]["l"]} != {"5.72u"}:
                        fail("%s is no unit capacitor" % path)
                    caps.append(capacitor(path))
                grid_caps.append(caps)
            for group, members in ARRAY_GROUPS.items():
                if used[group] != len(members):
                    fail("array holds %d of the %d units of %s" % (used[group], len(members), group))
            half = len(lines[0]) // 2
            for number in range(0, len(grid_caps), 2):
                pair_rows = []
                for caps, rotate in ((grid_caps[number], False), (grid_caps[number + 1], True)):
                    left = list(reversed(caps[:half]))
                    right = caps[half:]
                    pair_rows.append(CapRow(left, right, rotate, ARRAY_PITCH))
                channel = Channel(4)
                channels.append(channel)
                pair_rows[0].channel = pair_rows[1].channel = channel
                items.append(("pair", pair_rows))

    expected = set(devices)
    drawn = {name.partition("#")[0] for name in placed}
    if expected - drawn:
        fail("devices not placed: %s" % " ".join(sorted(expected - drawn)))
    for name in placed:
        if placed.count(name) > 1:
            fail("%s placed twice" % name)
    for path, (count, _ng) in UNITS.items():
        if len([name for name in placed if name.startswith(path + "#")]) != count:
            fail("%s is not drawn as %d units" % (path, count))

    def fill(channel, pins, below):
        for net, x, *rest in pins:
            channel.add(net, x, below, rest[0] if rest else None)

    def fill_item(kind, item):
        if kind == "mos":
            fill(item.channels[0], item.pins("down"), False)
            fill(item.channels[1], item.pins("up"), True)
        elif kind == "caps":
            fill(item.channel, item.pins(), True)
        else:
            fill(item[0].channel, item[0].pins(), True)
            fill(item[1].channel, item[1].pins(), False)

    # nets and trunks: one first pass with the rows at the spine, to learn which nets need trunks
    for kind, item in items:
        fill_item(kind, item)
    seen = {}
    for channel in channels:
        for net in channel.nets():
            seen[net] = seen.get(net, 0) + 1
    loose = [port for port in ports if port not in seen]
    trunk_nets = sorted(set(net for net in seen if seen[net] > 1 or net in ports) | set(loose) | {"vssa"})
    partners = {net: partner(net, trunk_nets) for net in trunk_nets if partner(net, trunk_nets)}
    all_nets = set(seen)
    partners.update({net: partner(net, all_nets) for net in all_nets if partner(net, all_nets)})

    # The vssa trunk runs up the middle of the spine. Partner pairs take mirror-image slots beside it, the most
    # sensitive first, and the other trunks fill in on the emptier side.
    trunk_x = {"vssa": 0.0}
    edges = {"left": -POWER / 2 - GAP, "right": POWER / 2 + GAP}

    def take(side, net):
        width = POWER if net in POWER_NETS else WIRE
        extra = SENSITIVE_GAP if rank(net, all_nets) < len(SENSITIVE) else 0.0
        if side == "left":
            trunk_x[net] = edges["left"] - width / 2
            edges["left"] -= width + GAP + extra
        else:
            trunk_x[net] = edges["right"] + width / 2
            edges["right"] += width + GAP + extra

    pairs = sorted({tuple(sorted((net, partners[net]), key=lambda name: not positive(name)))
                    for net in trunk_nets if net in partners and partners[net] in trunk_nets})
    for first, second in sorted(pairs, key=lambda pair: (rank(pair[0], all_nets), pair[0])):
        take("left", first)
        take("right", second)
    for net in trunk_nets:
        if net not in trunk_x:
            take("left" if -edges["left"] <= edges["right"] else "right", net)
    # Transistor rows use no Metal4, so the trunks run over them and only capacitor rows stand clear of the
    # trunks that pass them. This keeps the tracks of the array short.
    def item_channels(kind, item):
        return item.channels if kind == "mos" else [item.channel] if kind == "caps" else [item[0].channel]

    reach = {}
    for number, (kind, item) in enumerate(items):
        for channel in item_channels(kind, item):
            for net in channel.nets():
                if net in trunk_x:
                    first, last = reach.get(net, (number, number))
                    reach[net] = (min(first, number), max(last, number))
    for net in loose:
        reach[net] = (0, 0)
    reach["vssa"] = (0, len(items) - 1)

    # pins again with the halves moved out from the spine
    for channel in channels:
        channel.pins = []
    for number, (kind, item) in enumerate(items):
        rows = item if kind == "pair" else [item]
        if kind == "mos":
            offset = ROW_OFFSET
        else:
            passing = [abs(trunk_x[net]) + (POWER if net in POWER_NETS else WIRE) / 2
                       for net, (first, last) in reach.items() if first <= number <= last]
            offset = grid(max(passing) + SPINE_MARGIN, 0.01)
        for row in rows:
            row.offset = offset
        fill_item(kind, item)
    turns = {}   # running imbalance of stub crossings, by positive net
    for channel in channels:
        channel.pack(trunk_x, partners, turns)

    # stack from the bottom
    y = 0.0
    trunks = {net: [] for net in trunk_x}
    for kind, item in items:
        if kind == "mos":
            below, above = item.channels
            row_y = y + below.height - item.bottom
            for pin in below.pins + above.pins:
                pin[2] = row_y + pin[2]
            below.draw(drawing, y, trunks)
            item.draw(drawing, row_y)
            y = row_y + item.top
            above.draw(drawing, y, trunks)
            y += above.height
        elif kind == "caps":
            edge = y + item.height
            for pin in item.channel.pins:
                pin[2] = item.tap_y(edge)
            item.draw(drawing, edge)
            item.channel.draw(drawing, edge + 0.6, trunks)
            y = edge + 0.6 + item.channel.height + 1.2
        else:
            lower, upper = item
            channel = lower.channel
            edge = y + lower.height
            upper_edge = edge + 0.6 + channel.height + 0.6
            for pin in channel.pins:
                pin[2] = lower.tap_y(edge) if pin[3] else upper.tap_y(upper_edge)
            lower.draw(drawing, edge)
            channel.draw(drawing, edge + 0.6, trunks)
            upper.draw(drawing, upper_edge)
            y = upper_edge + upper.height + 1.2

    for net, ys in trunks.items():
        if net in loose:
            # A port that no device uses (phi1e_b in the front end) still gets its own labelled piece of trunk.
            ys = [0.0, 1.0]
        elif not ys:
            continue
        width = POWER if net in POWER_NETS else WIRE
        high = max(max(ys), min(ys) + 0.6)
        drawing.vwire(4, trunk_x[net], min(ys), high, width)
        if net not in loose:
            for centre in ys:
                drawing.via(3, trunk_x[net], centre)
        if net in ports:
            drawing.box("Metal4.pin", trunk_x[net] - width / 2, high - 0.1, trunk_x[net] + width / 2, high + 0.1)
            top.shapes(drawing.index["Metal4.text"]).insert(pya.DText(net, trunk_x[net], high))
    return layout, top


def picture(path, png):
    # A small view for the documents. PNG has no first line, so the generator is named in a tEXt chunk.
    import struct
    import zlib
    view = pya.LayoutView()
    view.load_layout(path, "sg13g2")
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = 1200
    view.zoom_box(box)
    view.save_image(png, int(height * box.width() / box.height()), height)
    data = open(png, "rb").read()
    text = b"Comment\0Generated by layout/integrator.py (make png) from the drawn integrator core"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xFFFFFFFF)
    open(png, "wb").write(data[:33] + chunk + data[33:])


def main():
    try:
        layout, top = build()
    except Exception as error:
        import traceback
        traceback.print_exc()
        fail("%s: %s" % (type(error).__name__, error))
    path = os.path.join(ROOT, OUT)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print("wrote %s, %.1f x %.1f um" % (OUT, box.width(), box.height()))
    if PNG:
        picture(path, os.path.join(ROOT, PNG))
        print("wrote %s" % PNG)


main()
