# ----------------------------------------------------------------------
# slice.py    comparator slice layout from the kit's PCells
# ----------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path.append(str(KIT))
sys.path.append(str(KIT / "pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

from netlist import flatten, read_subckts  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/slice.gds"

# ---------------------------------------------------------------- rules and layers

WIRE      = 0.3     # Metal2 to Metal4 wires and via pads
PITCH     = 0.6     # track and trunk pitch
VIA       = 0.19
BIG_PAD   = 0.42    # via stack pads, above the minimum metal area
GAP       = 0.6     # between devices in a row
CLEAR     = 0.6     # between a row and its channels
ROW_WIDTH = 120.0

LAYER = {
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0),
    "TM1": (126, 0), "M1PIN": (8, 2), "M2PIN": (10, 2), "M3PIN": (30, 2), "M3TXT": (30, 25),
}

# ---------------------------------------------------------------- schematic
# The devices and their sizes are read from the schematic itself, so the
# layout holds exactly its instances.

SUBCKTS = read_subckts(ROOT / "spice/slice.sp")
PORTS = SUBCKTS["slice"]["ports"]
DEVICES = flatten(SUBCKTS, "slice")

# ---------------------------------------------------------------- PCells

LAYOUT = db.Layout()
LAYOUT.dbu = 0.001
TOP = LAYOUT.create_cell("slice")
LAYERS = {key: LAYOUT.layer(*value) for key, value in LAYER.items()}
VARIANTS = {}


def pcell(kind, params):
    key = (kind, tuple(sorted(params.items())))
    if key not in VARIANTS:
        VARIANTS[key] = LAYOUT.create_cell(kind, "SG13_dev", dict(params))
    return VARIANTS[key]


def device_cell(name):
    if name == "TAP":
        return pcell("ptap1", {"w": "1u", "l": "1u"})
    device = DEVICES[name]
    params = device["params"]
    if device["model"] == "npn13G2":
        return pcell("npn13G2", {"Nx": int(params["Nx"])})
    if device["model"] == "cap_cmim":
        return pcell("cmim", {"w": params["w"], "l": params["l"]})
    values = {"w": params["w"], "l": params["l"]}
    if device["model"] == "rppd":
        values["b"] = int(params.get("b", 0))
    return pcell(device["model"], values)


def boxes(cell, key):
    region = db.Region(cell.begin_shapes_rec(LAYERS[key])).merged()
    return sorted((polygon.bbox().to_dtype(LAYOUT.dbu) for polygon in region.each()),
                  key=lambda box: box.center().y)


def kind(name):
    return "tap" if name == "TAP" else DEVICES[name]["model"]


def footprint(name):
    box = device_cell(name).dbbox()
    extra = 4.0 if kind(name) == "cap_cmim" else 0.0     # top plate island
    return box.width() + extra, box.height()


# ---------------------------------------------------------------- floorplan
# Rows from bottom to top. Matched groups are written out, and the other
# devices of a block are packed by kind where (BLOCK, KIND) stands. ("D",
# UNIT) is a dummy resistor drawn like UNIT, with both ends on VSS.


def units(prefix, numbers):
    return [f"{prefix}{number}" for number in numbers]


def checkerboard(first, second):
    """Two rows in which the units of the two sides alternate both ways."""
    rows, queues = [[], []], [list(first), list(second)]
    width = (len(first) + len(second) + 1) // 2
    for row in range(2):
        for column in range(width):
            side = (row + column) % 2
            side = side if queues[side] else 1 - side
            if queues[side]:
                rows[row].append(queues[side].pop(0))
    return rows


def interdigitated(first, second):
    row = [("D", first[0])]
    for a, b in zip(first, second):
        row += [a, b]
    return row + [("D", second[-1])]


L2, PRE, LAT = "xl2.", "xpre.", "xlat."

SIDES = ("SP", "SN", "RN", "RP")

followers = checkerboard(units(L2 + "XQFP", range(1, 8)), units(L2 + "XQFN", range(1, 8)))
signal = checkerboard(units(PRE + "XQSP", range(1, 9)), units(PRE + "XQSN", range(1, 9)))
reference = checkerboard(units(PRE + "XQRN", range(1, 9)), units(PRE + "XQRP", range(1, 9)))
tail_sinks = [f"{PRE}XQT{side}{k}" for k in range(1, 9) for side in SIDES]
tail_rppd = [f"{PRE}XRT{side}{k}" for k in range(1, 9) for side in SIDES]
tail_rsil = [f"{PRE}XRT{side}{k}S" for k in range(1, 9) for side in SIDES]
l2_sinks = [f"{L2}XQS{side}0{k}" for k in (1, 3, 5, 7) for side in "PN"]
l2_emitters = [f"{L2}XRS{side}0{k}" for k in (1, 3, 5, 7) for side in "PN"]
loads_a = [f"{PRE}XRLA{string}{unit}" for string in range(1, 5) for unit in range(1, 5)]
loads_b = [f"{PRE}XRLB{string}{unit}" for string in range(1, 5) for unit in range(1, 5)]
quads = units(LAT, ("XQM3", "XQM1", "XQM2", "XQM4", "XQM5", "XQM6", "XRKM",
                    "XQS3", "XQS1", "XQS2", "XQS4", "XQS5", "XQS6", "XRKS"))
summing = units(PRE, ("XQKA", "XQTA1", "XQTA2", "XDUA", "XQDA", "XQCA", "XQCB", "XQDB", "XDUB", "XQTB2", "XQTB1", "XQKB"))


def load_row(first, second):
    """Two strings a side, the second mirrored, so that the four units on
    the summing nodes meet in the middle of the row."""
    left = interdigitated(loads_a[first:first + 4], loads_b[first:first + 4])[:-1]
    right = interdigitated(loads_b[second:second + 4], loads_a[second:second + 4])[:-1]
    return left + right[::-1]


# Each group sits beside or next to the groups that it wires to: the tail
# sinks under the input pairs, the level-2 followers beside the signal pair,
# and above it the cascodes, the transimpedance pair and the loads, all
# centred on the summing nodes. The latch follows, with each keep-alive
# resistor beside the emitter nodes that it joins.
FLOOR = [
    tail_rsil,
    tail_rppd,
    tail_sinks[:16],
    tail_sinks[16:],
    interdigitated(units(PRE + "XRDS", range(1, 9)), units(PRE + "XRDR", range(1, 9)))
    + [L2 + "XRSP", L2 + "XRSN"] + l2_emitters,
    reference[0] + [L2 + "XDP", L2 + "XDN"] + l2_sinks[:2],
    reference[1] + l2_sinks[2:],
    signal[0] + followers[0],
    signal[1] + followers[1],
    summing,
    interdigitated(units(PRE + "XRFA", range(1, 5)), units(PRE + "XRFB", range(1, 5)))
    + interdigitated([PRE + "XRCA"], [PRE + "XRCB"]),
    load_row(0, 4),
    load_row(8, 12),
    (PRE, "npn13G2"),
    (PRE, "rppd"),
    (PRE, "cap_cmim"),
    quads,
    (LAT, "npn13G2"),
    interdigitated([LAT + "XRMP"], [LAT + "XRMN"]) + interdigitated([LAT + "XRSP"], [LAT + "XRSN"]),
    (LAT, "rppd"),
    (LAT, "cap_cmim"),
]


def packed(names):
    """Rows of at most ROW_WIDTH, tallest devices first."""
    rows, row, width = [], [], 0.0
    for name in sorted(names, key=lambda name: -footprint(name)[1]):
        size = footprint(name)[0] + GAP
        if row and width + size > ROW_WIDTH:
            rows.append(row)
            row, width = [], 0.0
        row.append(name)
        width += size
    return rows + ([row] if row else [])


def floor_rows():
    placed = {name for row in FLOOR if isinstance(row, list) for name in row if isinstance(name, str)}
    rows = []
    for row in FLOOR:
        if isinstance(row, list):
            rows.append(row)
            continue
        prefix, model = row
        rows += packed([name for name, device in DEVICES.items()
                        if name.startswith(prefix) and device["model"] == model and name not in placed])
    left = set(DEVICES) - {name for row in rows for name in row if isinstance(name, str)}
    if left:
        raise SystemExit(f"not placed: {sorted(left)}")
    return rows


ROWS = floor_rows()

# Signal and latch nets keep an empty track or column beside them, because
# coupling between the two halves of a differential node counts twice.
FAST = {"l2p", "l2n", "prep", "pren", "OUTP", "OUTN", "CKP", "CKN"} | {
    PRE + net for net in ("suma", "sumb", "cola", "colb", "tiap", "tian", "tiapd", "tiand")} | {
    LAT + net for net in ("mp", "mn", "sp", "sn", "fmp", "fmn", "mpd", "mnd", "spd", "snd")}

# Inner nets probed by the benches are labelled too, because the extraction
# names a net of a symmetric group only from a label.
PROBED = ["xpre.ntail", "xpre.stsp1"]


def label(net):
    return net.replace(".", "_")

# ---------------------------------------------------------------- pins
# A pin is where a terminal reaches Metal2, and the channel it leaves for:
# up (above its row) or down. Drawing waits until the rows have their y.


class Pin:
    def __init__(self, net, x, y, up, draw, stacked=False):
        self.net, self.x, self.y, self.up, self.draw = net, x, y, up, draw
        self.stacked = stacked


def m1_via(x, y):
    via("V1", x, y)
    rect("M2", x - WIRE / 2, y - VIA / 2 - 0.005, x + WIRE / 2, y + VIA / 2 + 0.005)


def m1_pin(net, box, x, up):
    y = box.center().y
    return Pin(net, x, y, up, lambda dy: m1_via(x, y + dy))


def moved(cell, key, dx, dy):
    return [box.moved(dx, dy) for box in boxes(cell, key)]


def npn_pins(cell, nets, dx, dy):
    collector_box, base_box = moved(cell, "M1PIN", dx, dy)[::-1]
    emitter_box = moved(cell, "M2PIN", dx, dy)[0]
    x_collector = collector_box.left + 0.4
    x_emitter = emitter_box.right - 0.4
    emitter = Pin(nets[2], x_emitter, emitter_box.top - 0.15, True, lambda dy: None)
    collector = m1_pin(nets[0], collector_box, x_collector, True)
    if nets[1] != nets[0]:
        return [collector, emitter, m1_pin(nets[1], base_box, base_box.center().x, False)]

    # Diode: the base is strapped to the collector on Metal3 inside the cell,
    # so the net needs one channel only.
    y_base, y_collector = base_box.center().y, collector_box.center().y

    def strap(dy):
        m1_via(x_collector, y_collector + dy)
        m1_via(x_collector, y_base + dy)
        rect("M2", x_collector - WIRE / 2, y_base + dy - 0.45, x_collector + WIRE / 2, y_base + dy)
        for y in (y_collector, y_base):
            via("V2", x_collector, y + dy)
        rect("M3", x_collector - WIRE / 2, y_base + dy - WIRE / 2,
             x_collector + WIRE / 2, y_collector + dy + WIRE / 2)

    collector.draw = strap
    return [collector, emitter]


def cap_pins(cell, nets, dx, dy):
    """The top plate (first node) is led out on TopMetal1 to a Metal5 island
    beside the capacitor. Both plates drop to Metal2 through via stacks, whose
    Metal4 pads the trunks keep clear of."""
    plate = moved(cell, "M5", dx, dy)[0]
    top = moved(cell, "TM1", dx, dy)[0]
    island_x, island_y = plate.right + 0.4 + 1.0, top.center().y
    bottom_x, bottom_y = plate.left + 0.3, plate.bottom + 0.3

    def island(dy):
        y = island_y + dy
        rect("TM1", top.left, y - 0.82, island_x + 1.0, y + 0.82)
        rect("M5", island_x - 1.0, y - 0.82, island_x + 1.0, y + 0.82)
        rect("TV1", island_x - 0.21, y - 0.21, island_x + 0.21, y + 0.21)
        stack(island_x, y, 5)

    return [Pin(nets[0], island_x, island_y, True, island, True),
            Pin(nets[1], bottom_x, bottom_y, False, lambda dy: stack(bottom_x, bottom_y + dy, 5), True)]


def device_pins(name, real, dx, flip):
    """Pins of one device whose bbox starts at x = dx and y = 0."""
    cell = device_cell(real)
    dx, dy = dx - cell.dbbox().left, -cell.dbbox().bottom
    if name == "TAP":
        box = moved(cell, "M1PIN", dx, dy)[0]
        return [m1_pin("VSS", box, box.center().x, True)]
    nets = ["VSS", "VSS"] if name == "D" else DEVICES[name]["nets"]
    model = kind(real)
    if model == "npn13G2":
        return npn_pins(cell, nets, dx, dy)
    if model == "cap_cmim":
        return cap_pins(cell, nets, dx, dy)
    low, high = moved(cell, "M1PIN", dx, dy)
    first, second = (nets[1], nets[0]) if flip else (nets[0], nets[1])
    return [m1_pin(first, low, low.center().x, False), m1_pin(second, high, high.center().x, True)]


def orient(row):
    """Which end of each resistor faces up, so that the node between two
    neighbouring units of a string stays in one channel."""
    lower, upper, flips = set(), set(), []
    for name in row:
        if isinstance(name, tuple) or kind(name) not in ("rsil", "rppd"):
            flips.append(False)
            continue
        first, second = DEVICES[name]["nets"][:2]
        flip = first in upper or second in lower
        flips.append(flip)
        lower.add(second if flip else first)
        upper.add(first if flip else second)
    return flips


# ---------------------------------------------------------------- drawing

def rect(key, x0, y0, x1, y1):
    TOP.shapes(LAYERS[key]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via(key, x, y):
    rect(key, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def pad(key, x, y, size=WIRE):
    rect(key, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, high):
    """Vias from Metal<high> down to Metal2 at one point."""
    for level in range(high, 2, -1):
        via(f"V{level - 1}", x, y)
        pad(f"M{level - 1}", x, y, BIG_PAD)


def left_edge(intervals):
    """Track of each (net, x0, x1), packing intervals that do not overlap.
    A fast net gets a track of its own with an empty track above it."""
    ends, tracks = [], {}
    for net, _, x1 in intervals:
        if net in FAST:
            tracks[net] = len(ends)
            ends += [float("inf"), float("inf")]
    for net, x0, x1 in sorted(intervals, key=lambda item: item[1]):
        if net in FAST:
            continue
        for track, end in enumerate(ends):
            if x0 > end + PITCH:
                ends[track] = x1
                tracks[net] = track
                break
        else:
            tracks[net] = len(ends)
            ends.append(x1)
    return tracks, len(ends)


# ---------------------------------------------------------------- build

def build():
    # rows: a substrate tap and the devices left to right, centred
    items = []
    for row in ROWS:
        flips = orient(row)
        items.append([("TAP", "TAP", False)] + [(name[0], name[1], flip) if isinstance(name, tuple) else (name, name, flip)
                                                 for name, flip in zip(row, flips)])
    widths = [sum(footprint(real)[0] + GAP for _, real, _ in item) for item in items]
    rows = []
    for item, width in zip(items, widths):
        x, pins, spots = round((max(widths) - width) / 2, 1), [], []
        for name, real, flip in item:
            spots.append((real, x))
            pins += device_pins(name, real, x, flip)
            x += footprint(real)[0] + GAP
        rows.append({"spots": spots, "pins": pins, "height": max(footprint(real)[1] for _, real, _ in item)})

    # channels: 2k below row k and 2k + 1 above it
    channel_nets = {}
    for number, row in enumerate(rows):
        for pin in row["pins"]:
            channel_nets.setdefault(pin.net, set()).add(2 * number + pin.up)

    # trunks on Metal4 for nets in more than one channel, a column each,
    # kept clear of the capacitor stacks
    blocked = [(2 * number, pin.x) for number, row in enumerate(rows) for pin in row["pins"] if pin.stacked]
    columns, trunks = {}, {}
    for net in sorted(channel_nets, key=lambda n: (n not in FAST, -len(channel_nets[n]))):
        used = channel_nets[net]
        if len(used) < 2:
            continue
        low, high = min(used), max(used)
        xs = sorted(pin.x for row in rows for pin in row["pins"] if pin.net == net)
        home = round(xs[len(xs) // 2] / PITCH)
        reach = (-1, 0, 1) if net in FAST else (0,)
        for step in range(2000):
            column = home + (step + 1) // 2 * (1 if step % 2 else -1)
            x = column * PITCH
            if column < 1:
                continue
            if any(not (high < a or low > b) for near in reach for a, b in columns.get(column + near, [])):
                continue
            if any(low <= channel <= high and abs(x - bx) < 0.75 for channel, bx in blocked):
                continue
            for near in reach:
                columns.setdefault(column + near, []).append((low, high))
            trunks[net] = (x, low, high)
            break

    # tracks: each net's span in a channel, over its pins and its trunk
    tracks, counts = {}, []
    for channel in range(2 * len(rows)):
        spans = {}
        for pin in rows[channel // 2]["pins"]:
            if pin.up == channel % 2:
                spans.setdefault(pin.net, []).append(pin.x)
        for net, (x, low, high) in trunks.items():
            if low <= channel <= high and channel in channel_nets[net]:
                spans[net].append(x)
        intervals = [(net, min(xs), max(max(xs), min(xs) + 0.3)) for net, xs in spans.items()]
        assigned, count = left_edge(intervals)
        for net, x0, x1 in intervals:
            tracks[(channel, net)] = (assigned[net], x0, x1)
        counts.append(count)

    # y of rows and channels
    y, row_y, track_y = 0.0, [], {}
    for number, row in enumerate(rows):
        below, above = counts[2 * number], counts[2 * number + 1]
        base = y + CLEAR
        for (channel, net), (track, _, _) in tracks.items():
            if channel == 2 * number:
                track_y[(channel, net)] = base + track * PITCH
        y = base + max(below - 1, 0) * PITCH + CLEAR
        row_y.append(y)
        y += row["height"] + CLEAR
        for (channel, net), (track, _, _) in tracks.items():
            if channel == 2 * number + 1:
                track_y[(channel, net)] = y + track * PITCH
        y += max(above - 1, 0) * PITCH + CLEAR

    # devices and their pins
    for number, row in enumerate(rows):
        for real, x in row["spots"]:
            cell = device_cell(real)
            box = cell.dbbox()
            TOP.insert(db.DCellInstArray(cell.cell_index(),
                                         db.DTrans(x - box.left, row_y[number] - box.bottom)))
        for pin in row["pins"]:
            pin.draw(row_y[number])

    # stubs on Metal2 and tracks on Metal3
    for number, row in enumerate(rows):
        for pin in row["pins"]:
            channel = 2 * number + pin.up
            y_pin = row_y[number] + pin.y
            y_track = track_y[(channel, pin.net)]
            rect("M2", pin.x - WIRE / 2, y_pin, pin.x + WIRE / 2, y_track + (WIRE / 2 if pin.up else -WIRE / 2))
            via("V2", pin.x, y_track)
    for (channel, net), (_, x0, x1) in tracks.items():
        y_track = track_y[(channel, net)]
        rect("M3", x0 - WIRE / 2, y_track - WIRE / 2, x1 + WIRE / 2, y_track + WIRE / 2)
    for net, (x, low, high) in trunks.items():
        ys = [track_y[(channel, net)] for channel in channel_nets[net]]
        rect("M4", x - WIRE / 2, min(ys) - WIRE / 2, x + WIRE / 2, max(ys) + WIRE / 2)
        for y_track in ys:
            via("V3", x, y_track)

    # port labels on their tracks, and the inner nets that benches probe
    for net in PORTS + PROBED:
        channel = min(channel for channel in channel_nets[net])
        _, x0, x1 = tracks[(channel, net)]
        y_track = track_y[(channel, net)]
        x = round((x0 + x1) / 2 / 0.005) * 0.005
        rect("M3PIN", x - WIRE / 2, y_track - WIRE / 2, x + WIRE / 2, y_track + WIRE / 2)
        TOP.shapes(LAYERS["M3TXT"]).insert(db.DText(label(net), db.DTrans(x, y_track)))

    return rows


if __name__ == "__main__":
    build()
    OUT.parent.mkdir(parents=True, exist_ok=True)
    LAYOUT.write(str(OUT))
    box = TOP.dbbox()
    print(f"slice: {box.width():.1f} x {box.height():.1f} um, {len(DEVICES)} devices, written to {OUT}")
