import math
import os

import klayout.db as db

output = globals().get("out", "build/gds/column.gds")

layout = db.Layout()
layout.dbu = 0.001

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

# bitcell pitch and trunk grid
PITCH = 3.0
ROWS = 16
TRUNK_PITCH = 0.48


def trunk_x(index):
    return round(0.37 + TRUNK_PITCH * index, 3)


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, name, x, y, width, height=None):
    height = width if height is None else height
    rect(cell, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(cell, name, text, x, y):
    number = LAYERS[name][0]
    cell.shapes(layout.layer(number, 25)).insert(db.DText(text, x, y))


variants = {}


def pcell(kind, **values):
    key = (kind, tuple(sorted(values.items())))
    if key not in variants:
        variants[key] = layout.create_cell(kind, "SG13_dev", {name: str(value) for name, value in values.items()})
    return variants[key]


def put(parent, child, x, y):
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))


def shapes_of(cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


# metal2 pads are narrow and tall, so that the source, gate and drain pads of one device fit side by side
def via(cell, level, x, y):
    square(cell, f"Via{level}", x, y, 0.19)
    for name in METALS[level - 1:level + 1]:
        if name == "Metal1":
            square(cell, name, x, y, 0.3)
        elif name == "Metal2":
            square(cell, name, x, y, 0.26, 0.56)
        else:
            square(cell, name, x, y, 0.38)


def stack(cell, x, y, bottom, top):
    for level in range(bottom, top):
        via(cell, level, x, y)


def terminal(cell, x, y):
    via(cell, 1, x, y)
    square(cell, "Via2", x, y, 0.19)


# Metal2 verticals reached by Metal3 lanes; negative places count from the right of the devices
class Trunks:

    def __init__(self, cell, table, right=0.0):
        self.cell, self.table, self.reach, self.right, self.straps = cell, table, {}, right, []

    def x(self, net):
        index = self.table[net]
        return trunk_x(index) if index >= 0 else round(self.right + TRUNK_PITCH * (-index - 1), 3)

    def extend(self, net, y):
        low, high = self.reach.get(net, (y, y))
        self.reach[net] = (min(low, y), max(high, y))

    def lane(self, net, x, y):
        start = self.x(net)
        rect(self.cell, "Metal3", min(start, x) - 0.145, y - 0.1, max(start, x) + 0.145, y + 0.1)
        square(self.cell, "Via2", start, y, 0.19)
        self.extend(net, y)

    def draw(self):
        for net, (low, high) in self.reach.items():
            if high - low < 0.6:
                high = low + 0.6
            x = self.x(net)
            rect(self.cell, "Metal2", x - 0.1, low - 0.145, x + 0.1, high + 0.145)


# bitcell

def draw_cell():
    cell = layout.create_cell("gc_cell")

    # write and read devices
    put(cell, pcell("pmos", model="sg13_lv_pmos", w="0.15u", l="0.5u", ng=1), 0.7, 0.25)
    put(cell, pcell("pmos", model="sg13_lv_pmos", w="0.5u", l="0.13u", ng=1), 1.2, 1.9)
    rect(cell, "NWell", 0.0, 0.0, PITCH, PITCH)

    # body tap on the vdd rail
    rect(cell, "Activ", 0.24, 1.27, 0.54, 1.73)
    square(cell, "Cont", 0.39, 1.5, 0.16)
    rect(cell, "Metal1", 0.07, 0.0, 0.47, PITCH)

    # wwl: gate contact of mw up to metal3
    rect(cell, "GatPoly", 1.07, 0.6, 1.57, 0.92)
    square(cell, "Cont", 1.30, 0.77, 0.16)
    terminal(cell, 1.30, 0.77)
    rect(cell, "Metal3", 0.0, 0.67, PITCH, 0.87)

    # wbl: source of mw
    square(cell, "Metal1", 0.85, 0.4, 0.21, 0.45)
    square(cell, "Via1", 0.85, 0.4, 0.19)
    rect(cell, "Metal2", trunk_x(1) - 0.1, 0.0, trunk_x(1) + 0.1, PITCH)

    # storage node: drain of mw, gate of mr, and the stack to the plate
    rect(cell, "GatPoly", 1.54, 1.6, 1.67, 1.95)
    rect(cell, "GatPoly", 1.455, 1.38, 1.755, 1.68)
    square(cell, "Cont", 1.605, 1.53, 0.16)
    rect(cell, "Metal1", 1.71, 0.27, 1.87, 1.68)
    rect(cell, "Metal1", 1.475, 1.40, 1.87, 1.68)
    stack(cell, 1.79, 1.3, 1, 5)
    put(cell, pcell("cmim", model="cap_cmim", w="1.56u", l="1.26u"), 0.72, 0.87)

    # storage nodes of one column couple through the plate edges, so a write disturbs the rows beside it.
    # the plate is stretched along the row, which is written all at once, and metal4 at vss fills the cell
    # under the plate but for a slot around the storage-node stack.
    rect(cell, "Metal4", 0.0, -0.6, PITCH, 0.9)
    rect(cell, "Metal4", 0.0, 1.7, PITCH, 2.4)

    # rwl: source of mr
    square(cell, "Cont", 1.35, 2.15, 0.16)
    terminal(cell, 1.35, 2.15)
    rect(cell, "Metal3", 0.0, 2.05, PITCH, 2.25)

    # rbl: drain of mr
    rect(cell, "Metal1", 1.78, 2.06, 2.29, 2.24)
    square(cell, "Metal1", trunk_x(4), 2.15, 0.3)
    square(cell, "Via1", trunk_x(4), 2.15, 0.19)
    rect(cell, "Metal2", trunk_x(4) - 0.1, 0.0, trunk_x(4) + 0.1, PITCH)
    return cell


# periphery rows

# reach of a row below and above its anchor, the bottom of its active area
def extent(row):
    if row[0] in ("ntap", "ptap"):
        return 0.06, 0.53
    if row[0] == "cmim":
        return 0.6, row[2] + 0.6
    if row[0] == "comb":
        return 0.3, row[2] + 0.3
    return 0.70, max(shapes_of(transistor(*row[:3]), "Activ").bbox().height() * layout.dbu + 0.3, 1.04)


def width(row):
    if row[0] == "cmim":
        return row[1] + 1.2 + 0.21 + 1.7
    if row[0] == "comb":
        return row[1] + 0.3
    if row[0] in ("ntap", "ptap", "strap"):
        return 0.5
    return max(1.45, shapes_of(transistor(*row[:3]), "Activ").bbox().width() * layout.dbu + 0.3)


# fingers of at most 2 um
def transistor(kind, width, length):
    fingers = max(1, math.ceil(width / 2.0 - 1e-6))
    return pcell(kind, model=f"sg13_lv_{kind}", w=f"{width}u", l=f"{length}u", ng=fingers)


def mos_row(cell, trunks, kind, width, length, drain, gate, source, x, y):
    device = transistor(kind, width, length)
    put(cell, device, x, y)
    dbu = layout.dbu
    columns = sorted({x + box.bbox().center().x * dbu for box in shapes_of(device, "Cont").merged().each()})
    poly = shapes_of(device, "GatPoly").bbox()
    gate_left, gate_right = x + poly.left * dbu, x + poly.right * dbu
    center = round((gate_left + gate_right) / 2, 3)
    source_lane, drain_lane, gate_lane = y + 0.35, y + 0.76, y - 0.42

    # gate contact below the active area
    half = max(0.15, (gate_right - gate_left) / 2)
    rect(cell, "GatPoly", gate_left, y - 0.27, gate_right, y + poly.bottom * dbu)
    rect(cell, "GatPoly", center - half, y - 0.57, center + half, y - 0.27)
    square(cell, "Cont", center, gate_lane, 0.16)
    terminal(cell, center, gate_lane)
    trunks.lane(gate, center, gate_lane)

    # source and drain columns alternate under the fingers
    for net, lane, first in ((source, source_lane, 0), (drain, drain_lane, 1)):
        for column in columns[first::2]:
            rect(cell, "Metal1", column - 0.08, y + 0.02, column + 0.08, max(lane, y + 0.1))
            terminal(cell, column, lane)
            trunks.lane(net, column, lane)


# top plate carried on TopMetal1 to a Metal5 island at the right
def capacitor_row(cell, trunks, width, length, top, bottom, x, y):
    put(cell, pcell("cmim", model="cap_cmim", w=f"{width}u", l=f"{length}u"), x + 0.6, y)
    island, middle = x + width + 1.2 + 0.21 + 0.5, y + length / 2
    square(cell, "Metal5", island, middle, 1.0)
    square(cell, "TopVia1", island, middle, 0.42)
    rect(cell, "TopMetal1", x + 0.67, y + 0.07, island + 0.7, y + max(length - 0.07, 1.71))
    for net, spot, lane in ((top, island, middle), (bottom, x + 0.6 + width / 2, middle - 0.6)):
        stack(cell, spot, lane, 3, 5)
        trunks.lane(net, spot, lane)


# interdigitated fingers on metal2 to metal5, the top net's from the upper bus and the bottom net's from the
# lower one; both buses carry a via stack at every finger of their own net
COMB_LAYERS = (2, 5)
COMB_PITCH = 0.42


def comb_row(cell, trunks, width, length, top, bottom, x, y):
    count = int(round((width - 0.2) / COMB_PITCH)) + 1
    low, high = y + 0.15, y + length - 0.15
    for index in range(count):
        finger = x + 0.1 + index * COMB_PITCH
        own = bottom if index % 2 == 0 else top
        start, stop = (low, high - 0.37) if own == bottom else (low + 0.37, high)
        bus = low if own == bottom else high
        for level in range(COMB_LAYERS[0], COMB_LAYERS[1] + 1):
            rect(cell, f"Metal{level}", finger - 0.1, start, finger + 0.1, stop)
            if level < COMB_LAYERS[1]:
                square(cell, f"Via{level}", finger, bus, 0.19)
    span = x + 0.1 + (count - 1) * COMB_PITCH
    for level in range(COMB_LAYERS[0], COMB_LAYERS[1] + 1):
        rect(cell, f"Metal{level}", x, low - 0.15, span + 0.1, low + 0.15)
        rect(cell, f"Metal{level}", x, high - 0.15, span + 0.1, high + 0.15)
    trunks.lane(bottom, x + 0.1, low)
    trunks.lane(top, span, high)


def tap_row(cell, trunks, well, net, x, y):
    if well == "n":
        rect(cell, "Activ", x, y, x + 0.5, y + 0.5)
        square(cell, "Cont", x + 0.25, y + 0.25, 0.16)
    else:
        put(cell, pcell("ptap1", w="0.5u", l="0.5u"), x, y)
    terminal(cell, x + 0.25, y + 0.25)
    trunks.lane(net, x + 0.25, y + 0.25)


# rows from the top down; each run of pmos rows and n taps shares one nwell
def draw_rows(cell, trunks, rows, x, top):
    y, below, wells, previous = top, 0.0, [], None
    for row in rows:
        if row[0] == "strap":
            y -= below + 0.31
            below = 0.1
            trunks.straps.append((row[1], y))
            continue
        down, up = extent(row)
        well = "n" if row[0] in ("pmos", "ntap") else "p"
        y -= below + 0.21 + up + (0.8 if previous and well != previous else 0.0)
        below = down
        if row[0] in ("ntap", "ptap"):
            tap_row(cell, trunks, well, row[1], x, y)
        elif row[0] == "cmim":
            capacitor_row(cell, trunks, *row[1:], x, y)
        elif row[0] == "comb":
            comb_row(cell, trunks, *row[1:], x, y)
        else:
            mos_row(cell, trunks, *row, x, y)
        if well == "n":
            high = y + (0.8 if row[0] == "ntap" else up + 0.15)
            if previous == "n":
                wells[-1][0] = y - 0.45
            else:
                wells.append([y - 0.45, high])
        previous = well
    reach = max((width(row) for row in rows), default=0.0)
    for low, high in wells:
        rect(cell, "NWell", x - 0.5, low, x + reach + 0.55, high)
    return y - below


# write driver, predischarge and latch; rows from the top: kind, w and l (um), drain, gate, source

WRITE_DRIVER = [
    ("ntap", "VDD"),
    ("pmos", 0.3, 0.13, "HOLDB", "HOLD", "VDD"),
    ("pmos", 0.3, 0.13, "WENB", "WEN", "VDD"),
    ("pmos", 0.3, 0.13, "DATAB", "WDATA", "VDD"),
    ("pmos", 0.6, 0.13, "PUP", "DATAB", "VDD"),
    ("ptap", "VSS"),
    ("nmos", 0.15, 0.13, "HOLDB", "HOLD", "VSS"),
    ("nmos", 0.15, 0.13, "WENB", "WEN", "VSS"),
    ("nmos", 0.15, 0.13, "DATAB", "WDATA", "VSS"),
    ("nmos", 0.3, 0.13, "PDN", "DATAB", "VSS"),
    ("nmos", 0.3, 0.13, "WBL", "WEN", "PDN"),
    ("nmos", 0.5, 0.5, "WBL", "HOLD", "HB"),
    ("pmos", 0.5, 0.5, "WBL", "HOLDB", "HB"),
    ("pmos", 0.6, 0.13, "WBL", "WENB", "PUP"),
    ("ntap", "VDD"),
]
WRITE_TRUNKS = {"VDD": 0, "WBL": 1, "VSS": 2}
WRITE_INNER = ["PDN", "PUP", "HB", "DATAB", "WENB", "HOLDB", "WDATA", "WEN", "HOLD"]

PREDISCHARGE = [
    ("ptap", "VSS"),
    ("nmos", 0.3, 0.13, "RBL", "PDIS", "VSS"),
]
PREDISCHARGE_TRUNKS = {"VSS": 2, "PDIS": 3, "RBL": 4}


# nets whose spans are apart share a place, and the first nets get the nearest; quiet nets keep the places
# beside them empty
def pack(reach, inner, quiet=()):
    table, taken = {}, []
    for net in inner:
        low, high = reach[net]
        place, width = 0, 1 if net in quiet else 0
        while any(abs(other - place) <= max(width, spread) and low < top + 0.8 and bottom < high + 0.8
                  for other, bottom, top, spread in taken):
            place += 1
        taken.append((place, low, high, width))
        table[net] = -1 - place
    return table


def draw_half(trunks, rows, partner, x, start):
    bottom = draw_rows(trunks.cell, trunks, rows, x, start)
    entry = next(y for net, y in trunks.straps if net == "entry")
    trunks.straps = [(net, y) for net, y in trunks.straps if net not in ("entry", "gap")]
    for net, y in trunks.straps:
        trunks.extend(net, y)
        trunks.extend(partner.get(net, net), y)
    trunks.extend("RBL", entry)
    return bottom, entry


def draw_sense_latch():
    # device sizes (um) and nets: drain, gate, source; cmim: w, l, top plate, bottom plate; comb: w, l, upper and lower bus
    devices = {
        "XD1N": ("nmos", 0.6, 0.13, "sae_b", "SAE", "VSS"),
        "XD1P": ("pmos", 0.3, 0.5, "sae_b", "SAE", "VDD"),
        "XD2N": ("nmos", 0.3, 0.5, "sae_late", "sae_b", "VSS"),
        "XD2P": ("pmos", 1.5, 0.13, "sae_late", "sae_b", "VDD"),
        "XG1N": ("nmos", 2.0, 0.13, "run_b", "SAE", "g1"),
        "XG2N": ("nmos", 2.0, 0.13, "g1", "sae_late", "VSS"),
        "XG1P": ("pmos", 1.0, 0.13, "run_b", "SAE", "VDD"),
        "XG2P": ("pmos", 1.0, 0.13, "run_b", "sae_late", "VDD"),
        "XH1P": ("pmos", 1.0, 0.13, "h1", "SAE", "VDD"),
        "XH2P": ("pmos", 1.0, 0.13, "sample", "sae_late", "h1"),
        "XH1N": ("nmos", 0.5, 0.13, "sample", "SAE", "VSS"),
        "XH2N": ("nmos", 0.5, 0.13, "sample", "sae_late", "VSS"),
        "XSW": ("nmos", 0.3, 0.13, "VREF", "sample", "vlocal"),
        "XCLOCAL": ("cmim", 2.7, 2.7, "vlocal", "VSS"),
        # part of vlocal's load is wire like rbl's, so that the two move closer together over the corners
        "vlocal wire": ("comb", 2.0, 2.0, "vlocal", "VSS"),
        "XDUMMY": ("nmos", 0.15, 0.13, "RBL", "sample", "RBL"),
        "XMT": ("pmos", 3.0, 0.5, "tail", "run_b", "VDD"),
        "XTR": ("nmos", 1.0, 0.13, "tail", "run_b", "VSS"),
        "XM1": ("pmos", 6.0, 0.3, "d1", "RBL", "tail"),
        "XM2": ("pmos", 6.0, 0.3, "d2", "vlocal", "tail"),
        "XR1": ("nmos", 0.3, 0.13, "d1", "run_b", "VSS"),
        "XR2": ("nmos", 0.3, 0.13, "d2", "run_b", "VSS"),
        "XN1": ("nmos", 3.0, 0.5, "n1", "d1", "VSS"),
        "XN2": ("nmos", 3.0, 0.5, "n2", "d2", "VSS"),
        "XN3": ("nmos", 4.0, 0.3, "o1", "o2", "n1"),
        "XN4": ("nmos", 4.0, 0.3, "o2", "o1", "n2"),
        "XP3": ("pmos", 2.0, 0.3, "o1", "o2", "VDD"),
        "XP4": ("pmos", 2.0, 0.3, "o2", "o1", "VDD"),
        "XP5": ("pmos", 0.5, 0.13, "o1", "SAE", "VDD"),
        "XP6": ("pmos", 0.5, 0.13, "o2", "SAE", "VDD"),
        "XEQ": ("pmos", 0.3, 0.13, "n1", "SAE", "n2"),
        "XI1N": ("nmos", 0.6, 0.13, "set", "o1", "VSS"),
        "XI1P": ("pmos", 1.2, 0.13, "set", "o1", "VDD"),
        "XI2N": ("nmos", 0.6, 0.13, "reset", "o2", "VSS"),
        "XI2P": ("pmos", 1.2, 0.13, "reset", "o2", "VDD"),
        "XA1N": ("nmos", 0.5, 0.13, "Q", "reset", "VSS"),
        "XA2N": ("nmos", 0.5, 0.13, "Q", "qb", "VSS"),
        "XA1P": ("pmos", 2.0, 0.13, "a1", "reset", "VDD"),
        "XA2P": ("pmos", 2.0, 0.13, "Q", "qb", "a1"),
        "XB1N": ("nmos", 0.5, 0.13, "qb", "set", "VSS"),
        "XB2N": ("nmos", 0.5, 0.13, "qb", "Q", "VSS"),
        "XB1P": ("pmos", 2.0, 0.13, "b1", "set", "VDD"),
        "XB2P": ("pmos", 2.0, 0.13, "qb", "Q", "b1"),
    }

    partner = {"d1": "d2", "o1": "o2", "n1": "n2", "RBL": "vlocal", "set": "reset", "Q": "qb", "a1": "b1"}
    partner.update({second: first for first, second in list(partner.items())})

    # left half from the top; the right half is its mirror image, which draws each partner device.
    # a pair is a cross-quad between dummies, and a lone name in parentheses is split between the halves.
    # a strap joins a net to its partner's trunk in the mirror. rbl and vlocal get empty strap rows and
    # trunk places beside them, because every femtofarad on rbl costs read margin at slow. the regenerating
    # nets and the sr outputs get them too, since the capacitance between partners counts twice in a decision.
    half = ["strap VDD", "strap VSS", "ntap", ("XMT",), ("XM1", "XM2"),
            "strap entry", "strap gap", "strap RBL", "strap gap", "strap d1", "strap tail", "strap d2", "strap gap",
            "strap vlocal", "strap gap", "strap run_b",
            "ptap", ("XTR",), "XR1", "XN1", ("XN3", "XN4"), "strap n1", "strap gap", "strap n2", "XI1N", "ptap",
            "ntap", ("XEQ",), ("XP3", "XP4"), "strap o1", "strap gap", "strap o2", "XP5", "strap SAE", "XI1P",
            "strap set", "strap reset", "XA1P", "XA2P", "ntap", "XA1N", "XA2N", "strap Q", "strap qb", "ptap"]
    above = ["vlocal wire", "XCLOCAL", "XSW", "XDUMMY", "ptap"]
    below = ["ptap", "XG1N", "XG2N", "XH2N", "XH1N", "XD2N", "XD1N", "ntap", "XD1P", "XD2P", "XH1P", "XH2P", "XG2P",
             "XG1P", "ntap"]

    # supplies and vref left of the devices; the others between the halves, the first ones nearest
    outer = {"VDD": 0, "VSS": 2, "VREF": 3}
    inner = ["RBL", "d1", "d2", "tail", "vlocal", "o1", "o2", "n1", "n2", "run_b", "SAE", "set", "reset", "Q", "qb", "a1"]

    def split(device):
        return (device[0], round(device[1] / 2, 3), *device[2:])

    rows = []
    for entry in half:
        if isinstance(entry, tuple) and len(entry) == 2:
            first, second = (devices[name] for name in entry)
            supply = "VDD" if first[0] == "pmos" else "VSS"
            dummy = (first[0], round(first[1] / 2, 3), first[2], supply, supply, supply)
            rows += [dummy, split(first), split(second), dummy]
        elif isinstance(entry, tuple):
            rows.append(split(devices[entry[0]]))
        elif entry in ("ntap", "ptap"):
            rows.append((entry, "VDD" if entry == "ntap" else "VSS"))
        elif entry.startswith("strap"):
            rows.append(tuple(entry.split()))
        else:
            rows.append(devices[entry])
            mirrored = devices[entry][:3] + tuple(partner.get(net, net) for net in devices[entry][3:])
            assert mirrored in devices.values(), f"{entry} has no partner device"
    above, below = ([devices[name] if name in devices else (name, "VDD" if name == "ntap" else "VSS") for name in part]
                    for part in (above, below))

    named = [net for row in rows + above + below if row[0] not in ("strap", "ntap", "ptap") for net in row[3:]
             if isinstance(net, str)]
    inner += [net for net in dict.fromkeys(named) if net not in inner and net not in outer]

    cell = layout.create_cell("sense_latch")
    x = trunk_x(4) + 0.75
    spacing = x + max(width(row) for row in rows + above + below if row[0] != "cmim") + 0.6

    # trunk places from a first drawing of both parts, which is thrown away
    scratch = layout.create_cell("scratch")
    first = Trunks(scratch, outer | {net: -1 - index for index, net in enumerate(inner)}, spacing)
    top = draw_rows(scratch, first, above, x, 0.0)
    bottom = draw_half(first, rows, partner, x, top)[0]
    draw_rows(scratch, first, below, x, bottom - 0.6)
    layout.delete_cell(scratch.cell_index())
    table = outer | pack(first.reach, inner, ("RBL", "vlocal", "o1", "o2", "n1", "n2", "run_b", "Q", "qb"))
    axis = spacing + TRUNK_PITCH * (-min(table.values()) - 1) + 0.35

    # input switch above the halves, clock logic below, and one half drawn once and placed twice
    upper, lower = Trunks(cell, table, spacing), Trunks(cell, table, spacing)
    top = draw_rows(cell, upper, above, x, 0.0)
    side = layout.create_cell("sense_half")
    trunks = Trunks(side, table, spacing)
    bottom, entry = draw_half(trunks, rows, partner, x, 0.0)
    end = draw_rows(cell, lower, below, x, top + bottom - 0.6)
    # nets that pass the halves stay in this cell, so that the mirror holds no copy of them
    for net in set(upper.reach) | set(lower.reach) | {"VDD", "VSS"}:
        if net in trunks.reach or net in ("VDD", "VSS"):
            for part, edge, inside in ((upper, top, 0.0), (lower, top + bottom, bottom)):
                if net in part.reach or net in ("VDD", "VSS"):
                    part.extend(net, edge)
                    trunks.extend(net, inside)
        elif net in upper.reach and net in lower.reach:
            upper.extend(net, top + bottom)
            lower.extend(net, top + bottom)
    for net in ("VDD", "VSS"):
        upper.extend(net, -0.145)
    upper.draw()
    lower.draw()
    trunks.draw()
    put(cell, side, 0.0, top)
    cell.insert(db.DCellInstArray(side.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(2 * axis, top))))

    # straps across the mirror, and rbl from the column above
    straps = [(y, trunks.x(net), 2 * axis - trunks.x(partner.get(net, net))) for net, y in trunks.straps]
    straps.append((entry, trunk_x(4), trunks.x("RBL")))
    bridge(cell, 4, top + entry - 0.145, 0.0)
    for y, start, stop in straps:
        rect(cell, "Metal3", min(start, stop) - 0.145, top + y - 0.1, max(start, stop) + 0.145, top + y + 0.1)
        square(cell, "Via2", start, top + y, 0.19)
        square(cell, "Via2", stop, top + y, 0.19)

    places = {"RBL": (trunk_x(4), -0.3)}
    for net in ("SAE", "VREF", "Q", "VDD", "VSS"):
        found = next(part for part in (upper, lower, trunks) if net in part.reach)
        places[net] = (found.x(net), found.reach[net][0] + (top if found is trunks else 0.0))
    for net, (x, y) in places.items():
        label(cell, "Metal2", net, x, y)
    return cell, end, places


# assembly

# rows under y = 0; the trunks of up and down reach the top and the bottom edge
def draw_block(name, rows, table, inner=(), up=(), down=()):
    x = trunk_x(max(table.values())) + 0.75
    spacing = x + max(width(row) for row in rows) + 0.6
    if inner:
        scratch = layout.create_cell("scratch")
        provisional = Trunks(scratch, table | {net: -1 - index for index, net in enumerate(inner)}, spacing)
        draw_rows(scratch, provisional, rows, x, 0.0)
        layout.delete_cell(scratch.cell_index())
        table = table | pack(provisional.reach, inner)
    cell = layout.create_cell(name)
    trunks = Trunks(cell, table, spacing)
    bottom = draw_rows(cell, trunks, rows, x, 0.0)
    for net in up:
        trunks.extend(net, -0.145)
    for net in down:
        trunks.extend(net, bottom + 0.145)
    trunks.draw()
    return cell, bottom, trunks


def bridge(cell, index, low, high):
    rect(cell, "Metal2", trunk_x(index) - 0.1, low, trunk_x(index) + 0.1, high)


# cell vdd rails onto the vdd trunk and the top-plate sheet onto the vss trunk
def supply_ties(cell, y, side):
    rect(cell, "Metal1", 0.07, y, 0.52, y + side * 0.45)
    via(cell, 1, trunk_x(0), y + side * 0.3)
    bridge(cell, 0, y + side * 0.3, y + side * 2.0)
    stack(cell, trunk_x(2), y + side * 0.7, 2, 5)
    rect(cell, "Metal5", trunk_x(2) - 0.5, y + side * 0.2, trunk_x(2) + 0.5, y + side * 1.2)
    square(cell, "TopVia1", trunk_x(2), y + side * 0.7, 0.42)
    bridge(cell, 2, y + side * 0.7, y + side * 2.0)


def draw_column():
    column = layout.create_cell("column")
    bitcell = draw_cell()
    for row in range(ROWS):
        put(column, bitcell, 0.0, row * PITCH)
        label(column, "Metal3", f"WWL{row}", 0.2, row * PITCH + 0.77)
        label(column, "Metal3", f"RWL{row}", 0.2, row * PITCH + 2.15)
    top = ROWS * PITCH
    rect(column, "TopMetal1", -1.5, -1.7, PITCH, top + 1.7)
    supply_ties(column, 0.0, -1)
    supply_ties(column, top, 1)

    # metal4 shield onto the top-plate sheet left of the array
    for row in range(ROWS + 1):
        rect(column, "Metal4", -1.0, row * PITCH - 0.6, 0.0, row * PITCH + 0.6)
        stack(column, -0.69, row * PITCH, 4, 5)
        square(column, "Metal5", -0.69, row * PITCH, 0.62)
        square(column, "TopVia1", -0.69, row * PITCH, 0.42)
    rect(column, "Metal4", -1.0, 0.0, -0.6, top)
    rect(column, "Metal4", 0.0, top - 0.6, PITCH, top + 0.3)

    # write driver above the array, so that wbl stays short
    driver, depth, trunks = draw_block("write_driver", WRITE_DRIVER, WRITE_TRUNKS, WRITE_INNER, down=("VDD", "WBL", "VSS"))
    base = top + 2.0 - depth
    put(column, driver, 0.0, base)
    bridge(column, 1, top, top + 2.0)
    for net in ("WDATA", "WEN", "HOLD", "HB"):
        label(column, "Metal2", net, trunks.x(net), base + trunks.reach[net][0])

    # predischarge and latch below it
    predischarge, depth, trunks = draw_block("rbl_predischarge", PREDISCHARGE, PREDISCHARGE_TRUNKS,
                                             up=("VSS", "RBL"), down=("VSS", "RBL"))
    put(column, predischarge, 0.0, -2.0)
    bridge(column, 4, -2.0, 0.0)
    label(column, "Metal2", "PDIS", trunks.x("PDIS"), -2.0 + trunks.reach["PDIS"][0])
    below = -2.0 + depth - 0.6
    bridge(column, 2, below, -2.0 + depth)
    bridge(column, 4, below, -2.0 + depth)
    bridge(column, 0, below, -2.0)

    latch, _, places = draw_sense_latch()
    put(column, latch, 0.0, below)
    for net in ("SAE", "VREF", "Q", "VDD", "VSS"):
        label(column, "Metal2", net, places[net][0], below + places[net][1])
    return column


draw_column()
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
print("wrote", output)
