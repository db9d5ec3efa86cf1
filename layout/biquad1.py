# ==============================================================================
# biquad1.py  --  layout of biquad 1: OTAs, switches and capacitor array
# ==============================================================================
import pya

OUTPUT = globals().get("output", "build/layout/biquad1.gds")
OTA_GDS = globals().get("ota", "build/layout/ota.gds")

# The OTA is read first, so that the kit's PCells made below get names of
# their own and do not merge with the OTA's copies.
layout = pya.Layout()
layout.read(OTA_GDS)
layout.dbu = 0.001
layout.technology_name = "sg13g2"
ota = layout.cell("ota")
top = layout.create_cell("biquad1")

# GDS layers from the kit's klayout/tech/sg13g2.map
LAYER = {
    "Activ": (1, 0),   "GatPoly": (5, 0), "Cont": (6, 0),    "pSD": (14, 0),
    "NWell": (31, 0),  "Metal1": (8, 0),  "Via1": (19, 0),   "Metal2": (10, 0),
    "Via2": (29, 0),   "Metal3": (30, 0), "Via3": (49, 0),   "Metal4": (50, 0),
    "Via4": (66, 0),   "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN = {"Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    index = layout.layer(*LAYER[layer])
    top.shapes(index).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                      snap(max(x1, x2)), snap(max(y1, y2))))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hline(layer, x1, x2, y, width=0.3):
    rect(layer, x1, y - width / 2, x2, y + width / 2)


def vline(layer, x, y1, y2, width=0.3):
    rect(layer, x - width / 2, y1, x + width / 2, y2)


VIA = {"Metal1": ("Via1", 0.19, 0.29, 0.29), "Metal2": ("Via2", 0.19, 0.29, 0.29),
       "Metal3": ("Via3", 0.19, 0.38, 0.38), "Metal4": ("Via4", 0.19, 0.38, 0.38)}


def stack(x, y, lower, upper):
    """Vias from layer lower up to layer upper at one point."""
    for layer in METALS[METALS.index(lower):METALS.index(upper)]:
        cut, size, below, above = VIA[layer]
        square(cut, x, y, size)
        square(layer, x, y, below)
        square(METALS[METALS.index(layer) + 1], x, y, above)


def label(layer, x, y, text):
    index = layout.layer(*PIN[layer])
    top.shapes(index).insert(pya.DBox(snap(x - 0.15), snap(y - 0.15), snap(x + 0.15), snap(y + 0.15)))
    top.shapes(index).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))


def device(kind, x, y, **params):
    cell = layout.create_cell(kind, "SG13_dev", {key: f"{value:g}u" if key != "ng" else str(value)
                                                 for key, value in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))


def ptap(x1, x2, y):
    """Substrate tie with its bottom at y, and its VSS line on Metal2."""
    rect("Activ", x1, y, x2, y + 0.5)
    rect("pSD", x1 - 0.1, y - 0.1, x2 + 0.1, y + 0.6)
    tie(x1, x2, y)


def ntap(x1, x2, y):
    rect("Activ", x1, y, x2, y + 0.5)
    tie(x1, x2, y)


def tie(x1, x2, y):
    count = int((x2 - x1 - 0.35) / 0.42) + 1
    for i in range(count):
        square("Cont", x1 + 0.2 + i * 0.42, y + 0.25, 0.16)
    rect("Metal1", x1 + 0.07, y + 0.1, x1 + 0.33 + (count - 1) * 0.42, y + 0.4)
    for i in range(0, count, 12):
        stack(x1 + 0.2 + i * 0.42, y + 0.25, "Metal1", "Metal2")


# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# Every column of the array holds one capacitor: its top plates (OTA side)
# leave upwards to the switch side of the OTAs, its bottom plates (signal
# side) leave downwards, so the two kinds of plate net meet only inside
# their own capacitor. The N half is the mirror image of the P half.
PITCH_X = 6.56
PITCH_Y = 3.0
HALF_COLUMNS = [("B", 32), ("D", 32), ("B", 32), ("D", 32), ("C", 28), ("G", 13),
                ("A", 25), ("E", 8), ("A", 24), ("G", 12), ("C", 28), ("D", 32),
                ("B", 32), ("D", 32), ("B", 32)]
RING_X = (len(HALF_COLUMNS) + 1) * PITCH_X

TOP_NET = {"A": "A{}T", "C": "C{}T", "E": "E{}T", "G": "G{}T", "D": "X1{}", "B": "X2{}"}
BOTTOM_NET = {"A": "A{}B", "C": "C{}B", "E": "E{}B", "G": "G{}B",
              "D": {"P": "OUTN", "N": "OUTP"}, "B": {"P": "V2N", "N": "V2P"}}


def plate_nets(capacitor, side):
    bottom = BOTTOM_NET[capacitor]
    bottom = bottom[side] if isinstance(bottom, dict) else bottom.format(side)
    return TOP_NET[capacitor].format(side), bottom


COLUMNS = []
for k, (capacitor, count) in enumerate(HALF_COLUMNS):
    x = (k - len(HALF_COLUMNS)) * PITCH_X
    COLUMNS.append((x, capacitor, count, "P"))
    COLUMNS.append((-x, capacitor, count, "N"))

# Horizontal lines on Metal3, listed upwards; "P|N" lines are split at the middle
B_LINES = ["VSS", "VCMO", "INN", "INP", "V2P", "V2N", "OUTP", "OUTN", "VSS",
           "CPB|CNB", "GPB|GNB", "EPB|ENB", "APB|ANB", "VSS"]
T_LINES = ["VSS", "X1P", "VSS", "X2P", "VSS", "X1N", "VSS", "X2N", "VSS",
           "APT|ANT", "EPT|ENT", "GPT|GNT", "CPT|CNT", "VCMI", "VSS"]
LINE_PITCH = 0.8

# Switches: plate net, the net it is switched to, gate, complement
T_SWITCHES = [("A{}T", "X1{}", "P1", "P1B"), ("A{}T", "VCMI", "P2", "P2B"),
              ("E{}T", "VCMI", "P2", "P2B"), ("E{}T", "X1{}", "P1", "P1B"),
              ("G{}T", "VCMI", "P2", "P2B"), ("G{}T", "X1{}", "P1", "P1B"),
              ("C{}T", "X2{}", "P2", "P2B"), ("C{}T", "VCMI", "P1", "P1B")]
B_SWITCHES = [("A{}B", "V2{}", "P1D", "P1DB"), ("E{}B", "OUT{}", "P2D", "P2DB"),
              ("G{}B", "IN{}", "P2D", "P2DB"), ("C{}B", "OUT{}", "P2D", "P2DB")]
OTHER = {"P": "N", "N": "P"}
# two switches in each space between column risers, under OTA1 and OTA2
SWITCH_SLOTS = [x + offset for x in (-12 * PITCH_X, -11 * PITCH_X, -10 * PITCH_X, -9 * PITCH_X)
                for offset in (1.9, 4.66)]

# Signal-side plates of one capacitor are shorted by one switch in the
# middle, where the split lines of that capacitor meet.
SHORTS = [(-5.0, "A", "P2D", "P2DB"), (-1.6, "E", "P1D", "P1DB"),
          (1.6, "G", "P1D", "P1DB"), (5.0, "C", "P1D", "P1DB")]

# Signal-side and reset switches are the tgate defaults, OTA-side ones are short
SIGNAL = (6.0, 0.5, 12.0, 0.5)
OTA_SIDE = (3.0, 0.13, 1.0, 0.13)

SIDE = RING_X + 1.6
# Each pair of output risers runs between two grounded Metal5 shields, so
# that both halves see the same neighbours and the supply riser beyond.
EDGE = {"VCMO": -SIDE - 2.4, "OUTN": -SIDE - 4.4, "OUTP": -SIDE - 5.4, "VSS": -SIDE - 7.9,
        "VDD": -SIDE - 9.4, "V2P": SIDE + 4.4, "V2N": SIDE + 5.4}
EDGE_SHIELDS = [sign * (SIDE + offset) for sign in (-1, 1) for offset in (3.4, 6.4)]
LABEL_X = -SIDE - 10.9
BANK = 80.0
T_BANK = 94.0
REACH = RING_X - 5.0

GAP = 50.0
# top-plate island of each column, moved up from 0.3 um to 1.3 um above the
# end of its bottom plate (see the capacitor array)
ISLAND_LIFT = 1.0


def fill(net, side):
    return net.format(side) if "{}" in net else net


# ------------------------------------------------------------------------------
# Transmission gates
# ------------------------------------------------------------------------------

def tgate(slot, y, sizes, en_y, enb_y, flip=False):
    """nmos below pmos with their strips joined; returns the two stub points.

    flip draws the stubs as the mirror image, for a switch of the N half."""
    wn, ln, wp, lp = sizes
    pitch = ln + 0.38
    x0 = slot - 0.15 - pitch / 2
    y_p = y + wn + 1.2
    device("nmos", x0, y, w=wn, l=ln, ng=1)
    device("pmos", x0, y_p, w=wp, l=lp, ng=1)
    for strip in (x0 + 0.15, x0 + 0.15 + pitch):
        rect("Metal1", strip - 0.08, y + wn - 0.1, strip + 0.08, y_p + 0.1)

    # gate pads, nmos below and pmos above
    for pad_y, line_y in ((y - 0.35, en_y), (y_p + wp + 0.35, enb_y)):
        rect("GatPoly", slot - 0.15, pad_y - 0.17, slot + 0.15, pad_y + 0.17)
        square("Cont", slot, pad_y, 0.16)
        rect("Metal1", slot - 0.15, pad_y - 0.15, slot + 0.15, pad_y + 0.15)
        vline("Metal1", slot, min(pad_y, line_y) - 0.145, max(pad_y, line_y) + 0.145, 0.26)
        stack(slot, line_y, "Metal1", "Metal2")

    # both stubs at one height, below the PMOS well, so neither half of a
    # pair reaches further into it
    stub_y = y + wn + 0.35
    side = -1 if flip else 1
    strip_a, strip_b = slot - side * pitch / 2, slot + side * pitch / 2
    stack(strip_a, stub_y, "Metal1", "Metal2")
    stack(strip_b, stub_y, "Metal1", "Metal2")
    hline("Metal2", slot - side * 0.8, strip_a, stub_y)
    hline("Metal2", strip_b, slot + side * 0.8, stub_y)
    return (slot - side * 0.8, stub_y), (slot + side * 0.8, stub_y)


def bank(y, sizes, tracks_below, tracks_above, x1, x2):
    """Tie, gate tracks and well of one switch row; returns its geometry."""
    wn, _, wp, _ = sizes
    ptap(x1, x2, y)
    below = {net: y + 1.2 + 0.7 * i for i, net in enumerate(tracks_below)}
    y_n = y + 1.2 + 0.7 * len(tracks_below) + 0.8
    y_p = y_n + wn + 1.2
    above = {net: y_p + wp + 1.2 + 0.7 * i for i, net in enumerate(tracks_above)}
    y_ntap = y_p + wp + 1.2 + 0.7 * len(tracks_above) + 0.2
    ntap(x1 + 0.5, x2 - 0.5, y_ntap)
    rect("NWell", x1, y_p - 0.6, x2, y_ntap + 1.1)
    return {"y_n": y_n, "tracks": {**below, **above}, "vss": y + 0.25,
            "vdd": y_ntap + 0.25, "top": y_ntap + 1.1}


def track(y, x1, x2):
    hline("Metal2", x1, x2, y)


# ------------------------------------------------------------------------------
# Signal-side switches and the bottom-plate lines
# ------------------------------------------------------------------------------

y = 0.0
b_bank = bank(y, SIGNAL, ["P1D", "P2D"], ["P1DB", "P2DB"], -BANK, BANK)
for net, level in b_bank["tracks"].items():
    track(level, LABEL_X, BANK)
    label("Metal2", LABEL_X + 0.2, level, net)
for level, net in ((b_bank["vss"], "VSS"), (b_bank["vdd"], "VDD")):
    hline("Metal2", EDGE[net], -EDGE[net], level)
    for x in (EDGE[net], -EDGE[net]):
        stack(x, level, "Metal2", "Metal5")

b_stubs = []
for side, sign in (("P", 1), ("N", -1)):
    for slot, (plate, other, en, enb) in zip(SWITCH_SLOTS[::2], B_SWITCHES):
        other = other.format(OTHER[side]) if other in ("V2{}", "IN{}") else fill(other, side)
        tracks = b_bank["tracks"]
        stub_a, stub_b = tgate(sign * slot, b_bank["y_n"], SIGNAL, tracks[en], tracks[enb], sign < 0)
        b_stubs += [(stub_a, plate.format(side)), (stub_b, other)]
split = {}
for slot, capacitor, en, enb in SHORTS:
    tracks = b_bank["tracks"]
    stub_a, stub_b = tgate(slot, b_bank["y_n"], SIGNAL, tracks[en], tracks[enb])
    b_stubs += [(stub_a, capacitor + "PB"), (stub_b, capacitor + "NB")]
    split[capacitor + "PB|" + capacitor + "NB"] = (stub_a[0] + 0.2, stub_b[0] - 0.2)

y = b_bank["top"] + 1.0
b_line = {}
vss_lines = []
for i, entry in enumerate(B_LINES):
    level = y + i * LINE_PITCH
    if entry == "VSS":
        hline("Metal3", EDGE["VSS"], -EDGE["VSS"], level)
        for x in (EDGE["VSS"], -EDGE["VSS"]):
            stack(x, level, "Metal3", "Metal5")
        vss_lines.append(level)
    elif "|" in entry:
        left_end, right_start = split[entry]
        hline("Metal3", -REACH, left_end, level)
        hline("Metal3", right_start, REACH, level)
    b_line[entry] = level
    for net in entry.split("|"):
        b_line[net] = level
b_lines_top = y + (len(B_LINES) - 1) * LINE_PITCH

# outputs, inputs and the common-mode reference across the whole array
for net in ("OUTP", "OUTN"):
    hline("Metal3", EDGE[net] - 0.2, REACH, b_line[net])
    stack(EDGE[net], b_line[net], "Metal3", "Metal5")
for net in ("V2P", "V2N"):
    hline("Metal3", -REACH, EDGE[net] + 0.2, b_line[net])
    stack(EDGE[net], b_line[net], "Metal3", "Metal5")
hline("Metal3", EDGE["VCMO"] - 0.2, BANK, b_line["VCMO"])
stack(EDGE["VCMO"], b_line["VCMO"], "Metal3", "Metal4")
label("Metal3", -REACH - 5.0, b_line["VCMO"], "VCMO")
for net in ("INP", "INN"):
    hline("Metal3", -REACH - 5.5, BANK, b_line[net])
    label("Metal3", -REACH - 5.0, b_line[net], net)

for (x, stub_y), net in b_stubs:
    stack(x, stub_y, "Metal2", "Metal4")
    vline("Metal4", x, stub_y, b_line[net] + 0.19)
    stack(x, b_line[net], "Metal3", "Metal4")

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------

# Units are 2 um cmims on a 4 um by 3 um grid. Bottom plates of one column
# are one Metal5 strip, top plates one TopMetal1 strip; a grounded Metal5
# line runs between columns. Every slot not used by a unit holds a dummy
# whose plates are both VSS, and a ring of dummies closes the array. The
# ring stands 1.5 um further out at each end than the 32-unit columns need,
# so that their top-plate islands have room for ISLAND_LIFT as well.
y_center = b_lines_top + 1.0 + 53.2
RING_BOTTOM = y_center - 52.6          # lower edge of the bottom ring units
RING_TOP = y_center + 52.4             # lower edge of the top ring units


def unit(x, y_bottom):
    device("cmim", x - 1.0, y_bottom, w=2.0, l=2.0)


def dummies(x, first, last):
    """Dummy units with lower edges spread from first to last (inclusive)."""
    if last < first - 1e-6:
        return
    count = int((last - first) / PITCH_Y + 1e-6) + 1
    step = (last - first) / (count - 1) if count > 1 else 0.0
    for i in range(count):
        unit(x, first + i * step)


def dummy_column(x):
    dummies(x, RING_BOTTOM, RING_TOP)
    rect("Metal5", x - 1.6, RING_BOTTOM - 0.6, x + 1.6, RING_TOP + 2.6)
    rect("TopMetal1", x - 0.82, RING_BOTTOM + 0.18, x + 0.82, RING_TOP + 1.82)


t_risers, b_risers = [], []
for x, capacitor, count, side in COLUMNS:
    top_net, bottom_net = plate_nets(capacitor, side)
    low = y_center - (count * PITCH_Y - 1.0) / 2
    high = low + (count - 1) * PITCH_Y + 2.0
    for i in range(count):
        unit(x, low + i * PITCH_Y)

    # bottom plate, left downwards on Metal4 under the lower dummies
    rect("Metal5", x - 1.6, low - 0.6, x + 1.6, high + 0.6)
    stack(x, low - 0.3, "Metal4", "Metal5")
    b_risers.append((x, low - 0.3, bottom_net))

    # top plate, down to an island above the plate, then up on Metal4. The
    # island sits 1.3 um above the end of the bottom plate: at the 0.3 um gap
    # of the first layout its edge coupled the two plates by 0.07 fF, a
    # constant per column that weighed most on the 8 units of E (0.13% of E
    # against 0.03% of D) and lowered Q by about 0.1% (runs/layout_shift).
    island = high + 1.21 + ISLAND_LIFT
    rect("TopMetal1", x - 0.82, low + 0.37, x + 0.82, island + 0.63)
    square("TopVia1", x, island, 0.42)
    square("Metal5", x, island, 0.62)
    stack(x, island, "Metal4", "Metal5")
    t_risers.append((x, island, top_net))

    # dummies above and below, joined to the ring
    dummies(x, high + 3.2 + ISLAND_LIFT, RING_TOP - PITCH_Y)
    rect("Metal5", x - 1.6, high + 2.6 + ISLAND_LIFT, x + 1.6, RING_TOP + 2.6)
    rect("TopMetal1", x - 0.82, high + 3.57 + ISLAND_LIFT, x + 0.82, RING_TOP + 1.82)
    dummies(x, RING_BOTTOM + PITCH_Y, low - 3.6)
    rect("Metal5", x - 1.6, RING_BOTTOM - 0.6, x + 1.6, low - 1.0)
    rect("TopMetal1", x - 0.82, RING_BOTTOM + 0.18, x + 0.82, low - 1.97)
    unit(x, RING_BOTTOM)
    unit(x, RING_TOP)

for x in (-RING_X, 0.0, RING_X):
    dummy_column(x)

# Rings, and a grounded TopMetal1 strip over a grounded Metal5 strip between
# every two columns. Without the TopMetal1 strip, the edge of a column's top
# plate strip couples to the next column's bottom plate (0.18 fF for 30 um).
left, right = -RING_X - 1.6, RING_X + 1.6
rect("Metal5", left, RING_BOTTOM - 0.6, right, RING_BOTTOM + 2.6)
rect("Metal5", left, RING_TOP - 0.6, right, RING_TOP + 2.6)
rect("TopMetal1", left + 0.78, RING_BOTTOM + 0.18, right - 0.78, RING_BOTTOM + 1.82)
rect("TopMetal1", left + 0.78, RING_TOP + 0.18, right - 0.78, RING_TOP + 1.82)
SHIELDS = [x + PITCH_X / 2 for x in [-RING_X + j * PITCH_X for j in range(2 * len(HALF_COLUMNS) + 2)]]
for x in SHIELDS:
    rect("Metal5", x - PITCH_X / 2 + 1.85, RING_BOTTOM, x + PITCH_X / 2 - 1.85, RING_TOP + 2.0)
    rect("TopMetal1", x - 0.82, RING_BOTTOM + 1.0, x + 0.82, RING_TOP + 1.0)
    ring_span = RING_TOP - RING_BOTTOM
    for i in range(int(ring_span / 6.0) + 1):
        square("TopVia1", x, RING_BOTTOM + 1.0 + i * ring_span / int(ring_span / 6.0), 0.42)

y_array_bottom = RING_BOTTOM - 0.6
y_array_top = RING_TOP + 2.6

for x in SHIELDS[::3]:
    stack(x, y_array_bottom + 0.3, "Metal4", "Metal5")
    vline("Metal4", x, b_lines_top - 0.19, y_array_bottom + 0.3)
    stack(x, b_lines_top, "Metal3", "Metal4")

# Grounded Metal4 beside every riser under the dummies, so that a riser does
# not couple to the plates of the next column.
for x, riser_y, _ in b_risers:
    for offset in (-1.2, 1.2):
        vline("Metal4", x + offset, y_array_bottom + 0.1, riser_y)
        stack(x + offset, y_array_bottom + 0.3, "Metal4", "Metal5")
for x, riser_y, _ in t_risers:
    for offset in (-1.2, 1.2):
        vline("Metal4", x + offset, riser_y, y_array_top - 0.1)
        stack(x + offset, y_array_top - 0.3, "Metal4", "Metal5")

for x, riser_y, net in b_risers:
    vline("Metal4", x, b_line[net] - 0.19, riser_y)
    stack(x, b_line[net], "Metal3", "Metal4")

# ------------------------------------------------------------------------------
# Top-plate and summing-node lines
# ------------------------------------------------------------------------------

y = y_array_top + 1.0
t_line = {}
for i, entry in enumerate(T_LINES):
    level = y + i * LINE_PITCH
    if entry == "VSS":
        hline("Metal3", EDGE["VSS"], -EDGE["VSS"], level)
        for x in (EDGE["VSS"], -EDGE["VSS"]):
            stack(x, level, "Metal3", "Metal5")
        vss_lines.append(level)
    elif "|" in entry:
        hline("Metal3", -REACH, -2.0, level)
        hline("Metal3", 2.0, REACH, level)
    else:
        hline("Metal3", -REACH - 3.0 if entry == "VCMI" else -REACH - 1.0, REACH + 1.0, level)
    for net in entry.split("|"):
        t_line[net] = level
t_lines_top = y + (len(T_LINES) - 1) * LINE_PITCH
label("Metal3", -REACH - 2.7, t_line["VCMI"], "VCMI")

for x in SHIELDS[::3]:
    stack(x, y_array_top - 0.3, "Metal4", "Metal5")
    vline("Metal4", x, y_array_top - 0.3, y + 0.19)
    stack(x, y, "Metal3", "Metal4")

for x, riser_y, net in t_risers:
    vline("Metal4", x, riser_y, t_line[net] + 0.19)
    stack(x, t_line[net], "Metal3", "Metal4")

# ------------------------------------------------------------------------------
# OTA-side switches
# ------------------------------------------------------------------------------

y = t_lines_top + 1.0
# The OTA-side bank reaches past the outer summing-node risers, so that every
# riser crosses its well and taps.
t_bank = bank(y, OTA_SIDE, ["P1", "P2", "VCMO", "VBN"], ["P1B", "P2B"], -T_BANK, T_BANK)
tracks = t_bank["tracks"]
for net in ("P1", "P2", "P1B", "P2B"):
    track(tracks[net], LABEL_X, 95.0)
    label("Metal2", LABEL_X + 0.2, tracks[net], net)
track(tracks["VCMO"], EDGE["VCMO"] - 0.2, 95.0)
stack(EDGE["VCMO"], tracks["VCMO"], "Metal2", "Metal4")
vline("Metal4", EDGE["VCMO"], b_line["VCMO"], tracks["VCMO"])
track(tracks["VBN"], LABEL_X, -40.0)
label("Metal2", LABEL_X + 0.2, tracks["VBN"], "VBN1")
track(tracks["VBN"], 0.0, -LABEL_X)
label("Metal2", -LABEL_X - 0.2, tracks["VBN"], "VBN2")
for level, net in ((t_bank["vss"], "VSS"), (t_bank["vdd"], "VDD")):
    hline("Metal2", EDGE[net], -EDGE[net], level)
    for x in (EDGE[net], -EDGE[net]):
        stack(x, level, "Metal2", "Metal5")

for side, sign in (("P", 1), ("N", -1)):
    for slot, (plate, other, en, enb) in zip(SWITCH_SLOTS, T_SWITCHES):
        stub_a, stub_b = tgate(sign * slot, t_bank["y_n"], OTA_SIDE, tracks[en], tracks[enb], sign < 0)
        for (x, stub_y), net in ((stub_a, plate.format(side)), (stub_b, fill(other, side))):
            stack(x, stub_y, "Metal2", "Metal4")
            vline("Metal4", x, t_line[net] - 0.19, stub_y)
            stack(x, t_line[net], "Metal3", "Metal4")

# ------------------------------------------------------------------------------
# OTAs
# ------------------------------------------------------------------------------

# Ports are found from the OTA's own labels, which are then removed so that
# the two copies do not share names in the flattened layout.
ota_port = {}
index = layout.layer(*PIN["Metal3"])
for shape in ota.shapes(index).each():
    if shape.is_text():
        ota_port[shape.text_string] = (shape.text_dpos.x, shape.text_dpos.y)
ota.shapes(index).clear()

# Every port has its way out. RST and RSTB are not used inside the OTA and
# stay open, so a port added to the OTA stops this script until it is routed.
DOWN = ["P1", "P1B", "P2", "P2B", "VCMO", "VBN"]
UP = ["VBP", "VBPC", "VBNC"]
OPEN = ["RST", "RSTB"]
handled = DOWN + UP + OPEN + ["INP", "INN", "OUTP", "OUTN", "VDD", "VSS"]
assert sorted(ota_port) == sorted(handled), f"OTA ports {sorted(ota_port)}"

y_ota = t_bank["top"] + 2.1
y_jog = t_bank["top"] + 1.0
y_band = y_ota + ota.dbbox().top + 1.0
OTAS = [
    (-GAP / 2 - ota.dbbox().right, {"INP": "X1P", "INN": "X1N", "OUTP": "OUTP", "OUTN": "OUTN", "P1": "P1",
              "P1B": "P1B", "P2": "P2", "P2B": "P2B", "VBP": "VBP1", "VBPC": "VBPC1",
              "VBNC": "VBNC1", "VBN": "VBN"}),
    (GAP / 2 - ota.dbbox().left, {"INP": "X2P", "INN": "X2N", "OUTP": "V2P", "OUTN": "V2N", "P1": "P2",
              "P1B": "P2B", "P2": "P1", "P2B": "P1B", "VBP": "VBP2", "VBPC": "VBPC2",
              "VBNC": "VBNC2", "VBN": "VBN"}),
]
BANK_SPAN = [(slot - 1.5, slot + 1.5) for slot in SWITCH_SLOTS + [-slot for slot in SWITCH_SLOTS]]


def free_slot(x, drops):
    """The middle between two column risers nearest x, clear of switches and drops."""
    spaces = [column + PITCH_X / 2 for column, *_ in COLUMNS]
    spaces = [space for space in spaces
              if not any(low - 2.0 < space < high + 2.0 for low, high in BANK_SPAN)
              and not any(abs(space - drop) < 2.0 for drop in drops)]
    return min(spaces, key=lambda space: abs(space - x))


drops = [origin + ota_port[name][0] for origin, _ in OTAS for name in DOWN + ["VSS"]]
TRACK_BAND = {"OUTP": 0.0, "V2P": 0.0, "OUTN": 0.8, "V2N": 0.8}
for origin, nets in OTAS:
    top.insert(pya.DCellInstArray(ota.cell_index(), pya.DTrans(snap(origin), snap(y_ota))))
    port = {name: (origin + px, y_ota + py) for name, (px, py) in ota_port.items()}

    # clocks, references and ground drop to the switch row below
    for name in DOWN:
        x, py = port[name]
        assert not any(low < x < high for low, high in BANK_SPAN), f"{name} drops onto a switch"
        level = tracks[nets.get(name, name)]
        vline("Metal3", x, level - 0.145, py + 0.15)
        stack(x, level, "Metal2", "Metal3")
    x, py = port["VSS"]
    vline("Metal3", x, t_bank["vss"] - 0.145, py, 1.0)
    stack(x, t_bank["vss"], "Metal2", "Metal3")

    # summing nodes: jog to a free slot, then down between grounded lines
    for name in ("INP", "INN"):
        net = nets[name]
        x, py = port[name]
        slot = free_slot(x, drops)
        vline("Metal3", x, y_jog - 0.15, py + 0.15)
        hline("Metal3", min(x, slot) - 0.15, max(x, slot) + 0.15, y_jog)
        stack(slot, y_jog, "Metal3", "Metal4")
        vline("Metal4", slot, t_line[net] - 0.19, y_jog)
        stack(slot, t_line[net], "Metal3", "Metal4")
        shield_end = t_line[net] + LINE_PITCH
        for offset in (-0.7, 0.7):
            vline("Metal4", slot + offset, shield_end - 0.19, y_ota - 0.5)
            stack(slot + offset, shield_end, "Metal3", "Metal4")
            stack(slot + offset, t_bank["vss"], "Metal2", "Metal4")

    # outputs up to the band over the OTAs
    for name in ("OUTP", "OUTN"):
        net = nets[name]
        x, py = port[name]
        level = y_band + TRACK_BAND[net]
        vline("Metal3", x, py, level + 0.19)
        stack(x, level, "Metal3", "Metal4")

    # supply to the rail, bias to labels at the top edge
    x, py = port["VDD"]
    vline("Metal3", x, py, y_band + 2.2, 1.0)
    stack(x, y_band + 2.2, "Metal3", "Metal5")
    for name in UP:
        x, py = port[name]
        vline("Metal3", x, py, y_band + 3.8)
        label("Metal3", x, y_band + 3.6, nets[name])

# ------------------------------------------------------------------------------
# Reset switches between the OTAs
# ------------------------------------------------------------------------------

RESET = [(-4.5, "X1P", "X1N"), (-1.5, "OUTP", "OUTN"), (1.5, "V2N", "V2P"), (4.5, "X2N", "X2P")]
y = y_ota + 6.0
ptap(-7.0, 7.0, y)
rst_y, y_n = y + 1.2, y + 2.8
y_p = y_n + SIGNAL[0] + 1.2
rstb_y = y_p + SIGNAL[2] + 1.2
y_ntap = rstb_y + 0.9
ntap(-6.5, 6.5, y_ntap)
rect("NWell", -7.0, y_p - 0.6, 7.0, y_ntap + 1.1)
hline("Metal2", -12.3, 7.0, rst_y)
hline("Metal2", -11.6, 7.0, rstb_y)
hline("Metal2", -7.0, 12.3, y + 0.25)
hline("Metal2", -6.5, 11.6, y_ntap + 0.25)
for x, level, net in ((-12.0, rst_y, "RST"), (-11.3, rstb_y, "RSTB")):
    stack(x, level, "Metal2", "Metal3")
    vline("Metal3", x, level, y_band + 3.8)
    label("Metal3", x, y_band + 3.6, net)
stack(12.0, y + 0.25, "Metal2", "Metal3")
vline("Metal3", 12.0, t_bank["vss"], y + 0.25)
stack(12.0, t_bank["vss"], "Metal2", "Metal3")
stack(11.3, y_ntap + 0.25, "Metal2", "Metal3")
vline("Metal3", 11.3, y_ntap + 0.25, y_band + 2.2)
stack(11.3, y_band + 2.2, "Metal3", "Metal5")

# Summing nodes go down to their lines, outputs up to the band
band_end = {}
for slot, first, second in RESET:
    stubs = tgate(slot, y_n, SIGNAL, rst_y, rstb_y)
    for (x, stub_y), net in zip(stubs, (first, second)):
        if net in t_line:
            stack(x, stub_y, "Metal2", "Metal4")
            vline("Metal4", x, t_line[net] - 0.19, stub_y)
            stack(x, t_line[net], "Metal3", "Metal4")
        else:
            stack(x, stub_y, "Metal2", "Metal3")
            level = y_band + TRACK_BAND[net]
            vline("Metal3", x, stub_y, level + 0.19)
            stack(x, level, "Metal3", "Metal4")
            band_end[net] = x

# ------------------------------------------------------------------------------
# Output band, edges and supply rail
# ------------------------------------------------------------------------------

for net in ("OUTP", "OUTN"):
    hline("Metal4", EDGE[net] - 0.2, band_end[net] + 0.2, y_band + TRACK_BAND[net])
for net in ("V2P", "V2N"):
    hline("Metal4", band_end[net] - 0.2, EDGE[net] + 0.2, y_band + TRACK_BAND[net])
for net in ("OUTP", "OUTN", "V2P", "V2N"):
    level = y_band + TRACK_BAND[net]
    stack(EDGE[net], level, "Metal4", "Metal5")
    vline("Metal5", EDGE[net], b_line[net], level, 0.4)
label("Metal5", EDGE["OUTP"], b_line["OUTP"] + 2.0, "OUTP")
label("Metal5", EDGE["OUTN"], b_line["OUTN"] + 2.0, "OUTN")

for x in EDGE_SHIELDS:
    vline("Metal5", x, min(vss_lines) - 0.3, y_band + 1.2, 0.4)
    for level in vss_lines:
        stack(x, level, "Metal3", "Metal5")

# The band lies between two grounded Metal4 lines, so the top of the OTAs
# below and the supply rail above each face one shield.
shield_low, shield_high = y_band - 0.8, y_band + 1.6
outer = [min(EDGE_SHIELDS), max(EDGE_SHIELDS)]
for level in (shield_low, shield_high):
    hline("Metal4", outer[0] - 0.15, outer[1] + 0.15, level)
for x in EDGE_SHIELDS:
    stack(x, shield_low, "Metal4", "Metal5")
for x in outer:
    vline("Metal4", x, shield_low, shield_high)

hline("Metal5", EDGE["VDD"] - 0.5, -EDGE["VDD"] + 0.5, y_band + 2.2, 1.0)
for x in (EDGE["VDD"], -EDGE["VDD"]):
    vline("Metal5", x, b_bank["vdd"] - 0.5, y_band + 2.2, 1.0)
for x in (EDGE["VSS"], -EDGE["VSS"]):
    vline("Metal5", x, b_bank["vss"] - 0.5, t_bank["vss"] + 0.5, 1.0)
label("Metal5", EDGE["VDD"], y_band, "VDD")
label("Metal5", EDGE["VSS"], t_bank["vss"], "VSS")

layout.write(OUTPUT)
