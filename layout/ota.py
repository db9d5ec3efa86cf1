# ==============================================================================
# ota.py  --  layout of the folded-cascode OTA
# ==============================================================================
import pya

OUTPUT = globals().get("output", "build/layout/ota.gds")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ota")

# GDS layers from the kit's klayout/tech/sg13g2.map
LAYER = {
    "Activ": (1, 0),   "GatPoly": (5, 0), "Cont": (6, 0),    "pSD": (14, 0),
    "NWell": (31, 0),  "Metal1": (8, 0),  "Via1": (19, 0),   "Metal2": (10, 0),
    "Via2": (29, 0),   "Metal3": (30, 0), "Via3": (49, 0),   "Metal4": (50, 0),
    "Via4": (66, 0),   "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN = {"Metal2": (10, 2), "Metal3": (30, 2)}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    spec = LAYER.get(layer) or PIN[layer[:-4]]
    index = layout.layer(*spec)
    top.shapes(index).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                      snap(max(x1, x2)), snap(max(y1, y2))))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):
    square("Via1", x, y, 0.19)
    square("Metal1", x, y, 0.29)
    square("Metal2", x, y, 0.29)


def via2(x, y):
    square("Via2", x, y, 0.19)
    square("Metal2", x, y, 0.29)
    square("Metal3", x, y, 0.29)


def via3(x, y):
    square("Via3", x, y, 0.19)
    square("Metal3", x, y, 0.38)
    square("Metal4", x, y, 0.38)


def via4(x, y):
    square("Via4", x, y, 0.19)
    square("Metal4", x, y, 0.38)
    square("Metal5", x, y, 0.38)


def hline(layer, x1, x2, y, width=0.3):
    rect(layer, x1, y - width / 2, x2, y + width / 2)


def vline(layer, x, y1, y2, width=0.3):
    rect(layer, x - width / 2, y1, x + width / 2, y2)


def label(layer, x, y, text):
    square(layer + ".pin", x, y, 0.3)
    index = layout.layer(*PIN[layer])
    top.shapes(index).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))


# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

# Every net leaves its row on a Metal2 line and meets its own vertical Metal3
# trunk in the channel left or right of the devices. Caps reach the trunks on
# Metal4.
HALF = 23.0
PITCH = 0.7
# The two halves of every pair sit at mirrored places, with like neighbours.
# The outputs take the outer places, far from the summing-node trunks, and
# None leaves a place empty.
LEFT = ["VDD", "VSS", "OUTP", "BT1", "BM1", "VBN", "VCMO", "P1", "P2", "RC", "CMFB", "RP",
        "GP", "FP", "SP", "INP", "VBP", "tail"]
RIGHT = ["OUTN", "BT2", "BM2", None, "RST", "P2B", "P1B", "RSTB", "VBNC", "RN",
         "GN", "FN", "SN", "INN", "VBPC", None]
WIDE = {"VDD": 1.0, "VSS": 1.0}

trunk_x = {}
for index, net in enumerate(reversed(LEFT)):
    trunk_x[net] = -HALF - 0.8 - index * PITCH
trunk_x["VSS"] -= 0.4
trunk_x["VDD"] -= 1.4
for index, net in enumerate(reversed(RIGHT)):
    if net:
        trunk_x[net] = HALF + 0.8 + index * PITCH

# VDD and VSS have a second trunk each, the mirror of the first, and every
# supply line runs across to both. Each trunk of a pair then crosses the same
# supply lines and has the same neighbours, which keeps the supply coupling
# of the two halves equal.
SUPPLIES = ["VDD", "VSS"]
for net in SUPPLIES:
    trunk_x[net + " right"] = -trunk_x[net]
trunk_y = {net: [] for net in trunk_x}


def to_trunk(net, x, y):
    """Metal2 from x at height y to the net's trunk, with its via."""
    tx = trunk_x[net]
    if net in SUPPLIES:
        hline("Metal2", tx - 0.2, -tx + 0.2, y)
        via2(-tx, y)
        trunk_y[net + " right"].append(y)
    hline("Metal2", min(x, tx - 0.2), max(x, tx + 0.2), y)
    via2(tx, y)
    trunk_y[net].append(y)


def to_trunk_m4(net, x, y):
    tx = trunk_x[net]
    hline("Metal4", min(x, tx - 0.25), max(x, tx + 0.25), y)
    via3(tx, y)
    trunk_y[net].append(y)


# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

class Unit:
    """One PCell transistor: strips alternate source, drain, source."""

    def __init__(self, kind, x, y, w, l, ng, source, drain, gate, side):
        self.kind, self.x, self.y, self.l, self.ng = kind, x, y, l, ng
        self.height = w / ng
        self.width = ng * (l + 0.38) + 0.3
        self.source, self.drain, self.gate, self.side = source, drain, gate, side
        cell = layout.create_cell(kind, "SG13_dev",
                                  {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))

    def strips(self):
        pitch = self.l + 0.38
        return [(self.x + 0.15 + i * pitch, self.drain if i % 2 else self.source)
                for i in range(self.ng + 1)]

    def gates(self):
        pitch = self.l + 0.38
        return [self.x + 0.34 + i * pitch + self.l / 2 for i in range(self.ng)]

    def bar_y(self, side=None):
        side = side or self.side
        return self.y + self.height + 0.35 if side == "top" else self.y - 0.35

    def gate_bar(self, side=None, cover_strip=False):
        side = side or self.side
        middle = self.bar_y(side)
        gates = self.gates()
        left = gates[0] - self.l / 2
        right = gates[-1] + self.l / 2
        rect("GatPoly", left, middle - 0.17, right, middle + 0.17)
        for gx in gates:
            square("Cont", gx, middle, 0.16)
        metal_left = self.x + 0.07 if cover_strip else gates[0] - 0.13
        metal_right = max(gates[-1] + 0.13, metal_left + 0.4)
        rect("Metal1", metal_left, middle - 0.15, metal_right, middle + 0.15)


def place_row(x, y, gap, specs):
    """Units left to right from x, activ bottoms at y."""
    assert -HALF <= x and x + row_width(gap, specs) <= HALF, "row wider than the device area"
    units = []
    for kind, w, l, ng, source, drain, gate, side in specs:
        unit = Unit(kind, x, y, w, l, ng, source, drain, gate, side)
        units.append(unit)
        x += unit.width + gap
    if units[0].kind == "pmos":
        # one implant over the row, so the gaps hold no pSD notch
        height = max(unit.height for unit in units)
        rect("pSD", units[0].x - 0.18, y - 0.3, units[-1].x + units[-1].width + 0.18, y + height + 0.3)
    return units


def row_width(gap, specs):
    return sum(ng * (l + 0.38) + 0.3 for _, _, l, ng, *_ in specs) + gap * (len(specs) - 1)


def wire_row(units, nets):
    """Straps spread over the activ height in the order given, gate bars and dummies."""
    height = min(unit.height for unit in units)
    step = min(2.0, (height - 0.8) / max(len(nets) - 1, 1))
    assert step >= 0.6, "too many straps for the finger width"

    # A strap of a net in more than one unit spans the whole row, so both
    # halves of a pair cross the same strips. A net may be listed twice, and
    # VDD is, to fence a pair on both sides.
    row_left = units[0].strips()[0][0]
    row_right = units[-1].strips()[-1][0]
    for i, net in enumerate(nets):
        level = 0.4 + i * step
        xs = []
        for unit in units:
            for sx, strip_net in unit.strips():
                if strip_net == net:
                    via1(sx, unit.y + level)
                    xs.append(sx)
        if not xs:
            continue
        if sum(net in (unit.source, unit.drain) for unit in units) > 1:
            xs += [row_left, row_right]
        y = units[0].y + level
        hline("Metal2", min(xs) - 0.15, max(xs) + 0.15, y)
        to_trunk(net, min(xs) if trunk_x[net] < 0 else max(xs), y)

    lines = {}
    for unit in units:
        if unit.gate is None:
            # dummy: gate tied to its own strips
            unit.gate_bar(cover_strip=True)
            sx = unit.strips()[0][0]
            if unit.side == "top":
                rect("Metal1", sx - 0.08, unit.y + unit.height - 0.1, sx + 0.08, unit.bar_y())
            else:
                rect("Metal1", sx - 0.08, unit.bar_y(), sx + 0.08, unit.y + 0.1)
            continue
        unit.gate_bar()
        gx = unit.gates()[len(unit.gates()) // 2]
        via1(gx, unit.bar_y())
        lines.setdefault((unit.gate, unit.side), []).append((gx, unit.bar_y()))
    for (net, _), points in lines.items():
        xs = [p[0] for p in points]
        y = points[0][1]
        hline("Metal2", min(xs) - 0.15, max(xs) + 0.15, y)
        to_trunk(net, min(xs) if trunk_x[net] < 0 else max(xs), y)
    return max(unit.height for unit in units)


def ptap(x1, x2, y):
    """Substrate tie strip with its bottom at y, tied to VSS."""
    rect("Activ", x1, y, x2, y + 0.5)
    rect("pSD", x1 - 0.1, y - 0.1, x2 + 0.1, y + 0.6)
    tie_contacts(x1, x2, y)
    via1(x1 + 0.25, y + 0.25)
    to_trunk("VSS", x1 + 0.25, y + 0.25)


def ntap(x1, x2, y, net):
    rect("Activ", x1, y, x2, y + 0.5)
    tie_contacts(x1, x2, y)
    via1(x1 + 0.25, y + 0.25)
    to_trunk(net, x1 + 0.25, y + 0.25)


def tie_contacts(x1, x2, y):
    count = int((x2 - x1 - 0.35) / 0.42) + 1
    for i in range(count):
        square("Cont", x1 + 0.2 + i * 0.42, y + 0.25, 0.16)
    rect("Metal1", x1 + 0.07, y + 0.1, x1 + 0.33 + (count - 1) * 0.42, y + 0.4)


def centred(gap, specs):
    return -row_width(gap, specs) / 2


def bus_row(y, gap, specs, order=None, fence=None):
    """Small devices from y up: gate lines, the row, then source and drain buses."""
    gate_nets = list(dict.fromkeys(spec[6] for spec in specs))
    gate_y = {net: y + i * 0.7 for i, net in enumerate(gate_nets)}
    y_row = gate_y[gate_nets[-1]] + 1.3
    units = place_row(centred(gap, specs), y_row, gap, specs)
    nets = order or list(dict.fromkeys(net for spec in specs for net in spec[4:6]))
    y_bus = y_row + max(unit.height for unit in units) + 0.8
    bus_y = {net: y_bus + i * 0.7 for i, net in enumerate(nets)}
    if fence:
        # a supply line below the first bus, as far as the tap above the last
        left = units[0].strips()[0][0] - 0.15
        right = units[-1].strips()[-1][0] + 0.15
        hline("Metal2", left, right, y_bus - 1.05)
        to_trunk(fence, left if trunk_x[fence] < 0 else right, y_bus - 1.05)

    xs = {}
    for unit in units:
        for sx, net in unit.strips():
            rect("Metal1", sx - 0.08, unit.y + 0.2, sx + 0.08, bus_y[net] + 0.145)
            via1(sx, bus_y[net])
            xs.setdefault((net, bus_y[net]), []).append(sx)
        unit.gate_bar()
        gx = unit.gates()[0]
        level = gate_y[unit.gate]
        rect("Metal1", gx - 0.13, level - 0.145, gx + 0.13, unit.bar_y())
        via1(gx, level)
        xs.setdefault((unit.gate, level), []).append(gx)
    for (net, level), points in xs.items():
        hline("Metal2", min(points) - 0.15, max(points) + 0.15, level)
        to_trunk(net, min(points) if trunk_x[net] < 0 else max(points), level)
    return bus_y[nets[-1]] + 0.8


# ------------------------------------------------------------------------------
# Switches and their buses
# ------------------------------------------------------------------------------

# Strips rise on Metal1 to the source and drain buses above the row, and
# gate bars drop to the clock buses below it.
y = 0.0
ptap(-HALF, HALF, y)

# The output switches MS5 and MS7 face each other, so each output strip has
# the same gate clocks beside it.
SWITCH_N = [
    ("nmos", 0.5, 0.5, 1, "VBN",  "RC",   "P1", "bot"),   # MS9
    ("nmos", 1.0, 0.5, 1, "VCMO", "RP",   "P1", "bot"),   # MS1
    ("nmos", 1.0, 0.5, 1, "RP",   "OUTP", "P2", "bot"),   # MS5
    ("nmos", 1.0, 0.5, 1, "OUTN", "RN",   "P2", "bot"),   # MS7
    ("nmos", 1.0, 0.5, 1, "RN",   "VCMO", "P1", "bot"),   # MS3
    ("nmos", 0.5, 0.5, 1, "RC",   "CMFB", "P2", "bot"),   # MS10
]
SWITCH_P = [
    ("pmos", 2.0, 0.5, 1, "VCMO", "RP",   "P1B", "bot"),  # MS2
    ("pmos", 2.0, 0.5, 1, "RP",   "OUTP", "P2B", "bot"),  # MS6
    ("pmos", 1.0, 0.5, 1, "RC",   "CMFB", "P2B", "bot"),  # MS11
    ("pmos", 2.0, 0.5, 1, "OUTN", "RN",   "P2B", "bot"),  # MS8
    ("pmos", 2.0, 0.5, 1, "RN",   "VCMO", "P1B", "bot"),  # MS4
]
CLOCK_LEVEL = {"P1": 1.2, "P1B": 1.2, "P2": 1.9, "P2B": 1.9}

# Both output buses lie lowest, far from the well tap above the buses, and
# the quiet VCMO bus screens that tap from RN.
SD_NETS = ["OUTP", "OUTN", "VBN", "RP", "RC", "CMFB", "RN", "VCMO"]

y_switch = y + 3.2
switches = place_row(-HALF + 1.0, y_switch, 1.2, SWITCH_N)
switches += place_row(HALF - 1.0 - row_width(1.2, SWITCH_P), y_switch, 1.2, SWITCH_P)
y_bus = y_switch + 2.0 + 0.8
bus_y = {net: y_bus + i * 0.7 for i, net in enumerate(SD_NETS)}

bus_x = {}
for unit in switches:
    for sx, net in unit.strips():
        rect("Metal1", sx - 0.08, unit.y + 0.2, sx + 0.08, bus_y[net] + 0.145)
        via1(sx, bus_y[net])
        bus_x.setdefault(net, []).append(sx)
    unit.gate_bar()
    gx = unit.gates()[0]
    level = y + CLOCK_LEVEL[unit.gate]
    rect("Metal1", gx - 0.13, level - 0.145, gx + 0.13, unit.bar_y())
    via1(gx, level)
    bus_x.setdefault(unit.gate, []).append(gx)
# Source and drain buses span the whole switch area, so that each half of a
# pair runs over the same length of the PMOS well.
span = [min(unit.strips()[0][0] for unit in switches), max(unit.strips()[-1][0] for unit in switches)]
for net, xs in bus_x.items():
    if net in bus_y:
        xs += span
    level = bus_y[net] if net in bus_y else y + CLOCK_LEVEL[net]
    hline("Metal2", min(xs) - 0.15, max(xs) + 0.15, level)
    to_trunk(net, min(xs) if trunk_x[net] < 0 else max(xs), level)

switch_well_x = HALF - 1.0 - row_width(1.2, SWITCH_P) - 1.0
y_tap = bus_y[SD_NETS[-1]] + 0.8
ntap(switch_well_x + 0.6, HALF - 0.6, y_tap, "VDD")
rect("NWell", switch_well_x, y_switch - 1.2, HALF, y_tap + 1.1)
y = y_tap + 1.9

# ------------------------------------------------------------------------------
# Booster mirrors ML1/MK1 and ML2/MK2
# ------------------------------------------------------------------------------

MIRROR = [
    ("nmos", 1.0, 4.0, 1, "VSS", "BM1", "BM1", "bot"),  # ML1
    ("nmos", 1.0, 4.0, 1, "VSS", "GP",  "BM1", "bot"),  # MK1
    ("nmos", 1.0, 4.0, 1, "VSS", "GN",  "BM2", "bot"),  # MK2
    ("nmos", 1.0, 4.0, 1, "VSS", "BM2", "BM2", "bot"),  # ML2
]
ptap(-HALF, HALF, y)
y = bus_row(y + 1.2, 1.2, MIRROR)

# ------------------------------------------------------------------------------
# Sinks MN3/MN4: two rows, common centroid
# ------------------------------------------------------------------------------

SINK = (16.0, 2.0, 2)          # w, l, ng of one unit (MN3 and MN4 are six each)
SINK_GAP = 0.6


def sink_row(order):
    w, l, ng = SINK
    specs = [("nmos", w, l, ng, "VSS", "VSS", None, "top")]
    for name in order:
        specs.append(("nmos", w, l, ng, "VSS", "FP" if name == "A" else "FN", "CMFB", "top"))
    specs.append(("nmos", w, l, ng, "VSS", "VSS", None, "top"))
    return specs


ptap(-HALF, HALF, y)
y += 1.6
for order in ("ABBAAB", "BAABBA"):
    specs = sink_row(order)
    units = place_row(centred(SINK_GAP, specs), y, SINK_GAP, specs)
    y += wire_row(units, ["VSS", "FP", "FN"]) + 1.4
    ptap(-HALF, HALF, y)
    y += 1.6

# ------------------------------------------------------------------------------
# NMOS cascodes MN5/MN6
# ------------------------------------------------------------------------------

CASCODE_N = (10.0, 0.5, 2)     # MN5 and MN6 are four units each
w, l, ng = CASCODE_N
specs = [("nmos", w, l, ng, "VSS", "VSS", None, "top")]
for name in "ABBAABBA":
    if name == "A":
        specs.append(("nmos", w, l, ng, "FP", "OUTP", "GP", "top"))    # MN5
    else:
        specs.append(("nmos", w, l, ng, "FN", "OUTN", "GN", "bot"))    # MN6
specs.append(("nmos", w, l, ng, "VSS", "VSS", None, "top"))
units = place_row(centred(0.6, specs), y, 0.6, specs)
y += wire_row(units, ["VSS", "FP", "OUTP", "OUTN", "FN"]) + 1.4
ptap(-HALF, HALF, y)
y += 2.4

# ------------------------------------------------------------------------------
# Input pair MP1/MP2 in its own well, tied to the tail
# ------------------------------------------------------------------------------

PAIR = (12.0, 0.5, 2)          # MP1 and MP2 are four units each
w, l, ng = PAIR
specs = [("pmos", w, l, ng, "tail", "tail", None, "top")]
for name in "ABBAABBA":
    if name == "A":
        specs.append(("pmos", w, l, ng, "tail", "FN", "INP", "top"))     # MP1
    else:
        specs.append(("pmos", w, l, ng, "tail", "FP", "INN", "bot"))     # MP2
specs.append(("pmos", w, l, ng, "tail", "tail", None, "top"))
x0 = centred(0.6, specs)
well_bottom = y
ntap(-HALF + 1.0, HALF - 1.0, y + 0.6, "tail")
y += 2.3
units = place_row(x0, y, 0.6, specs)
y += wire_row(units, ["tail", "FN", "FP"])

# A second tail tap above the row mirrors the one below, and both run the
# width of the cell, so the INP gate line on top is screened from the VDD well
# as the INN gate line is from the ground tap.
ntap(-HALF + 1.0, HALF - 1.0, y + 1.2, "tail")
y += 2.3
rect("NWell", -HALF + 0.4, well_bottom, HALF - 0.4, y)

# A substrate tie between the pair's well and the VDD well, as far from each
# as the tie below the pair, so that the top gate line faces ground as the
# bottom one does.
ptap(-HALF, HALF, y + 1.9)
y += 4.3

# ------------------------------------------------------------------------------
# VDD well: tail source MP0, PMOS cascodes MP5/MP6, sources MP3/MP4, boosters
# ------------------------------------------------------------------------------

well_bottom = y
ntap(-HALF + 1.0, HALF - 1.0, y + 0.6, "VDD")
y += 2.3

TAIL = (8.0, 1.0, 2)           # MP0 is eight units
w, l, ng = TAIL
specs = [("pmos", w, l, ng, "VDD", "VDD", None, "bot")]
specs += [("pmos", w, l, ng, "VDD", "tail", "VBP", "top")] * 8
specs += [("pmos", w, l, ng, "VDD", "VDD", None, "bot")]
units = place_row(centred(0.6, specs), y, 0.6, specs)
y += wire_row(units, ["VDD", "tail"]) + 1.6

CASCODE_P = (12.0, 1.0, 2)     # MP5 and MP6 are four units each
w, l, ng = CASCODE_P
specs = [("pmos", w, l, ng, "VDD", "VDD", None, "bot")]
for name in "ABBAABBA":
    drain = "OUTP" if name == "A" else "OUTN"
    source = "SP" if name == "A" else "SN"
    specs.append(("pmos", w, l, ng, source, drain, "VBPC", "top"))    # MP5, MP6
specs.append(("pmos", w, l, ng, "VDD", "VDD", None, "bot"))
units = place_row(centred(0.6, specs), y, 0.6, specs)
y += wire_row(units, ["VDD", "SP", "OUTP", "OUTN", "SN", "VDD"]) + 1.6

SOURCE = (8.0, 1.0, 2)         # MP3 and MP4 are four units each
TAIL_B = (4.0, 1.0, 1)
w, l, ng = SOURCE
lw, ll, lng = TAIL_B
specs = [("pmos", w, l, ng, "VDD", "VDD", None, "bot"),
         ("pmos", lw, ll, lng, "VDD", "BT1", "VBP", "top")]    # MT1
for name in "ABABBABA":
    drain = "SP" if name == "A" else "SN"                        # MP3, MP4
    specs.append(("pmos", w, l, ng, "VDD", drain, "VBP", "top"))
specs += [("pmos", lw, ll, lng, "VDD", "BT2", "VBP", "top"),   # MT2
          ("pmos", w, l, ng, "VDD", "VDD", None, "bot")]
units = place_row(centred(0.6, specs), y, 0.6, specs)
y += wire_row(units, ["VDD", "SP", "BT1", "BT2", "SN", "VDD"]) + 1.2

BOOSTER = [
    ("pmos", 1.0, 1.0, 1, "BT1", "BM1", "VBNC", "bot"),  # MR1
    ("pmos", 1.0, 1.0, 1, "BT1", "GP",  "FP",   "bot"),  # MB1
    ("pmos", 1.0, 1.0, 1, "BT2", "GN",  "FN",   "bot"),  # MB2
    ("pmos", 1.0, 1.0, 1, "BT2", "BM2", "VBNC", "bot"),  # MR2
]
y = bus_row(y, 1.2, BOOSTER, order=["BM1", "BT1", "GP", "GN", "BT2", "BM2"], fence="VDD")
ntap(-HALF + 1.0, HALF - 1.0, y, "VDD")
y += 1.1
rect("NWell", -HALF + 0.4, well_bottom, HALF - 0.4, y)
y_top = y

# ------------------------------------------------------------------------------
# Capacitors: matched pairs over the devices, bottom plates shared
# ------------------------------------------------------------------------------


def capacitor(x, y, size, net, facing):
    """MIM at (x, y), lower left; the top plate leaves towards facing (+1 or -1)."""
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{size:g}u", "l": f"{size:g}u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
    edge = x + size if facing > 0 else x
    lead_y = y + size - 1.2
    via_x = edge + facing * 2.0
    rect("TopMetal1", edge - facing * 1.0, lead_y - 0.82, via_x + facing * 0.82, lead_y + 0.82)
    square("TopVia1", via_x, lead_y, 0.42)
    square("Metal5", via_x, lead_y, 0.62)
    via4(via_x, lead_y)
    to_trunk_m4(net, via_x, lead_y)


def capacitor_pair(y, size, left_net, right_net, bottom_net):
    gap = 1.8
    capacitor(-gap / 2 - size, y, size, left_net, -1)
    capacitor(gap / 2, y, size, right_net, +1)
    rect("Metal5", -gap / 2, y - 0.6, gap / 2, y + size + 0.6)
    # bottom plate: Metal5 tab on the left, where all bottom nets have their trunks
    edge = -gap / 2 - size
    tab_y = y + 1.0
    rect("Metal5", edge, tab_y - 0.5, edge - 1.4, tab_y + 0.5)
    via4(edge - 1.0, tab_y)
    to_trunk_m4(bottom_net, edge - 1.0, tab_y)
    return y + size + 2.4


CB = 4.0                       # booster compensation CB1/CB2
CR = 10.0                      # CMFB refresh CR1/CR2
CS = 10.0                      # CMFB sense CS1/CS2
cy = 6.0
cy = capacitor_pair(cy, CB, "GP", "GN", "VSS")
cy = capacitor_pair(cy, CR, "RP", "RN", "RC")
cy = capacitor_pair(cy, CS, "OUTP", "OUTN", "CMFB")

# ------------------------------------------------------------------------------
# Trunks and ports
# ------------------------------------------------------------------------------

for net, ys in trunk_y.items():
    if not ys:
        ys.extend([y_top - 6.0, y_top - 3.0])
    vline("Metal3", trunk_x[net], min(ys) - 0.25, max(ys) + 0.25, WIDE.get(net.split()[0], 0.3))

PORTS = ["INP", "INN", "OUTP", "OUTN", "VDD", "VSS", "VBP", "VBPC", "VBNC", "VBN",
         "VCMO", "P1", "P1B", "P2", "P2B", "RST", "RSTB"]
for net in PORTS:
    label("Metal3", trunk_x[net], max(trunk_y[net]) + 0.1, net)

layout.write(OUTPUT)
