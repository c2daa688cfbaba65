# ==========================================================================
#  heron_core.py -- drawn integrator core with IHP's PCells
# ==========================================================================

import os
import sys

import pya

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# --------------------------------------------------------------------------
#  Layers
# --------------------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "pSD": (14, 0), "ThickGateOx": (44, 0),
}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25),
          "Metal4": (50, 25), "Metal5": (67, 25), "TopMetal1": (126, 25)}

layout = pya.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
label_layer = {name: layout.layer(*number) for name, number in LABELS.items()}


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(cell, child, x, y, mirror=False):
    trans = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, pya.DVector(x, y))
    cell.insert(pya.DCellInstArray(child.cell_index(), trans))


def label(cell, metal, text, x, y):
    cell.shapes(label_layer[metal]).insert(pya.DText(text, x, y))


PCELLS = {}


def pcell(name, **values):
    key = (name, tuple(sorted(values.items())))
    if key not in PCELLS:
        PCELLS[key] = layout.create_cell(name, "SG13_dev", values)
    return PCELLS[key]


# --------------------------------------------------------------------------
#  Vias
# --------------------------------------------------------------------------

STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}


def via(cell, bottom, top, x, y, columns=1, rows=1):
    """A stack of cuts from bottom to top metal, pads no smaller than the minimum area."""
    span_x = 0.19 * columns + 0.29 * (columns - 1)
    span_y = 0.19 * rows + 0.29 * (rows - 1)
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    half_x = max(span_x / 2 + 0.05, 0.195)
    half_y = max(span_y / 2 + 0.05, 0.195)
    for metal in levels:
        box(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y)
    for metal in levels[:-1]:
        for i in range(columns):
            for j in range(rows):
                cx = x - span_x / 2 + 0.095 + 0.48 * i
                cy = y - span_y / 2 + 0.095 + 0.48 * j
                box(cell, CUTS[metal], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


def top_via(cell, x, y):
    """TopMetal1 down to Metal5 through one TopVia1."""
    box(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box(cell, "TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
    box(cell, "Metal5", x - 0.41, y - 0.41, x + 0.41, y + 0.41)


# --------------------------------------------------------------------------
#  Capacitor bank
# --------------------------------------------------------------------------
# Rows and columns as in the schematic: row r0 on top, column c0 on the
# left. H high range, L low range, F CFIX, D dummy.

ORDER = ["DDDDDDD",
         "DHHHHHD",
         "DHHFHHD",
         "DHDLDHD",
         "DHHDHHD",
         "DHHHHHD",
         "DDDDDDD"]
UNIT = "18.2u"
PITCH = 24.0
SIDE = 18.2
TRACK_WIDTH = 0.4
EXIT = -1.0
LINK_HEIGHT = 17.0

# Taps: net, unit, plate, side, track offset in that channel, height, route
# The low plates leave the low unit sideways ("link"), at the height where
# their switch pairs under the neighbouring dummies are reached. IN and VO
# leave CFIX into the channels beside the centre column: one tap of each
# turns outwards in the row gap under CFIX and falls to the switch
# ("exit"), the other stops in that gap ("spur") to feed a low pair. No
# track runs beside a low plate.
TAPS = [("CHB", (5, 1), "bottom", "right", 3.9, 4.0,  "exit"),
        ("VO",  (2, 3), "bottom", "left",  3.6, 3.0,  "exit"),
        ("IN",  (2, 3), "top",    "left",  2.0, 14.0, "spur"),
        ("CLB", (3, 3), "bottom", "left",  2.3, LINK_HEIGHT, "link"),
        ("CLA", (3, 3), "top",    "right", 2.3, LINK_HEIGHT, "link"),
        ("IN",  (2, 3), "top",    "right", 1.0, 3.0,  "exit"),
        ("VO",  (2, 3), "bottom", "right", 2.6, 14.0, "spur"),
        ("CHA", (5, 5), "top",    "right", 1.2, 14.0, "exit")]
TURNS = {"VO": (1, 0.9), "IN": (4, 3.4)}
SPUR_RISE = 1.5
LOW_PLATES = ("CLA", "CLB")


def unit_origin(row, column):
    return column * PITCH, (6 - row) * PITCH


def channel_x(column):
    """Left edge of the Metal5 gap right of a column."""
    return column * PITCH + SIDE + 0.6


def wire(cell, metal, points, width=TRACK_WIDTH):
    """A Manhattan wire through the points, corners squared off."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if (x1, y1) != (x2, y2):
            box(cell, metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def draw_bank():
    """The bank with its taps; returns the Metal4 ends of the exits, links and spurs."""
    bank = layout.create_cell("capacitor_bank")
    unit = pcell("cmim", w=UNIT, l=UNIT)
    for row in range(7):
        for column in range(7):
            place(bank, unit, *unit_origin(row, column))

    # Bridges between neighbours on one net
    # The bottom plates join in the lower half of an edge and the top plates
    # in the upper half, so a top-plate tap can drop through its own Metal5
    # island without touching a bottom-plate bridge.
    def kind(row, column):
        return ORDER[row][column] if 0 <= row < 7 and 0 <= column < 7 else None

    for row in range(7):
        for column in range(7):
            here = kind(row, column)
            x, y = unit_origin(row, column)
            for right, up in ((1, 0), (0, -1)):
                there = kind(row + up, column + right)
                if there != here or here in "LF":
                    continue
                if right:
                    box(bank, "Metal5", x + SIDE, y + 2.0, x + PITCH, y + 6.0)
                    box(bank, "TopMetal1", x + SIDE - 1.0, y + 11.0, x + PITCH + 1.0, y + 16.0)
                    if here == "D":
                        top_via(bank, x + SIDE + 3.0, y + 4.0)
                        box(bank, "TopMetal1", x + SIDE + 2.0, y + 3.0, x + SIDE + 4.0, y + 12.0)
                else:
                    box(bank, "Metal5", x + 2.0, y + SIDE, x + 6.0, y + PITCH)
                    box(bank, "TopMetal1", x + 11.0, y + SIDE - 1.0, x + 16.0, y + PITCH + 1.0)
                    if here == "D":
                        top_via(bank, x + 4.0, y + SIDE + 3.0)
                        box(bank, "TopMetal1", x + 3.0, y + SIDE + 2.0, x + 12.0, y + SIDE + 4.0)

    # Inner dummies
    # Each one ties its plates in a gap that carries no track. The one under
    # the low unit reaches the ring in Metal3 under its neighbours; the two
    # beside it cover the low switch pairs and take VSSA from them.
    for row, column, side, target in ((3, 2, "left", None), (3, 4, "right", None), (4, 3, "below", (6, 3))):
        x, y = unit_origin(row, column)
        if side == "below":
            box(bank, "Metal5", x + 2.0, y - 2.3, x + 6.0, y)
            box(bank, "TopMetal1", x + 3.0, y - 3.3, x + 16.0, y + 1.0)
            top_via(bank, x + 4.0, y - 2.3)
        else:
            def at(offset):
                return x + SIDE - offset if side == "right" else x + offset

            box(bank, "Metal5", at(-2.3), y + 2.0, at(0.0), y + 6.0)
            box(bank, "TopMetal1", at(-3.3), y + 3.0, at(1.0), y + 16.0)
            top_via(bank, at(-2.3), y + 4.0)
        if not target:
            continue
        tx, ty = unit_origin(*target)
        via(bank, "Metal3", "Metal5", x + 9.1, y + 9.1, 2, 2)
        via(bank, "Metal3", "Metal5", tx + 9.1, ty + 9.1, 2, 2)
        box(bank, "Metal3", min(x, tx) + 8.6, min(y, ty) + 8.6, max(x, tx) + 9.6, max(y, ty) + 9.6)

    # Taps and tracks
    # Top plates reach a Metal5 island through TopVia1. Bottom plates reach
    # their track with a Metal5 tab.
    ends = {"exit": {}, "link": {}, "spur": {}, "turn": {}}
    for net, (row, column), plate, side, offset, height, route in TAPS:
        x, y = unit_origin(row, column)
        track = channel_x(column if side == "right" else column - 1) + offset
        edge = x + SIDE if side == "right" else x
        tap_y = y + height
        if plate == "top":
            inner = edge - 1.0 if side == "right" else edge + 1.0
            box(bank, "TopMetal1", inner, tap_y - 0.82, track, tap_y + 0.82)
            top_via(bank, track, tap_y)
        else:
            box(bank, "Metal5", edge, tap_y - 0.5, track, tap_y + 0.5)
        via(bank, "Metal4", "Metal5", track, tap_y)
        gap_y = y - (PITCH - SIDE) / 2
        if route == "link":
            ends["link"][net] = (track, tap_y)
        elif route == "spur":
            wire(bank, "Metal4", [(track, tap_y), (track, gap_y + SPUR_RISE)])
            ends["spur"][net] = (track, gap_y + SPUR_RISE)
        else:
            points = [(track, tap_y)]
            if net in TURNS:
                channel, turn_offset = TURNS[net]
                track = channel_x(channel) + turn_offset
                points += [(points[0][0], gap_y), (track, gap_y)]
                ends["turn"][net] = gap_y
            wire(bank, "Metal4", points + [(track, EXIT)])
            ends["exit"][net] = track
    return bank, ends


# --------------------------------------------------------------------------
#  Transistors
# --------------------------------------------------------------------------
# A device is drawn with its lower-left Activ corner at (x, y). Its gates
# join in a poly bridge below, contacted to a Metal1 bus. Even strips go to
# a Metal2 bus over the lower Activ edge, odd strips rise above the Activ to
# a second Metal2 bus. A bus given a reach runs on to it, left or right,
# and no further.

def span(low, high, reach):
    return (low, high) if reach is None else (min(low, reach), max(high, reach))


def device(cell, kind, width, fingers, x, y, reach=(None, None, None), length=0.45):
    finger = width / fingers
    pitch = length + 0.38
    gate_reach, even_reach, odd_reach = reach
    place(cell, pcell(kind, w="%gu" % width, l="%gu" % length, ng=fingers), x, y)
    gates = [x + 0.34 + length / 2 + i * pitch for i in range(fingers)]
    strips = [x + 0.15 + i * pitch for i in range(fingers + 1)]

    box(cell, "GatPoly", gates[0] - length / 2, y - 0.9, gates[-1] + length / 2, y - 0.18)
    for gx in gates:
        box(cell, "Cont", gx - 0.08, y - 0.64, gx + 0.08, y - 0.48)
    right = x + fingers * pitch + 0.3
    gate_low, gate_high = span(gates[0] - min(0.2, length / 2), gates[-1] + min(0.2, length / 2), gate_reach)
    box(cell, "Metal1", gate_low, y - 0.72, gate_high, y - 0.40)

    for i, sx in enumerate(strips):
        if i % 2:
            box(cell, "Metal1", sx - 0.08, y + finger, sx + 0.08, y + finger + 0.7)
            via_y = y + finger + 0.45
        else:
            via_y = y + 0.3
        box(cell, "Metal1", sx - 0.145, via_y - 0.105, sx + 0.145, via_y + 0.105)
        box(cell, "Via1", sx - 0.095, via_y - 0.095, sx + 0.095, via_y + 0.095)
    even_low, even_high = span(x - 0.2, right + 0.2, even_reach)
    odd_low, odd_high = span(x - 0.2, right + 0.2, odd_reach)
    box(cell, "Metal2", even_low, y + 0.15, even_high, y + 0.45)
    box(cell, "Metal2", odd_low, y + finger + 0.3, odd_high, y + finger + 0.6)
    return {"gate": y - 0.56, "even": y + 0.3, "odd": y + finger + 0.45, "right": right, "top": y + finger + 0.7}


# --------------------------------------------------------------------------
#  T-switch
# --------------------------------------------------------------------------
# Devices are stacked in one column, with the plate-side PMOS in a well of
# its own. Nets leave as Metal3 verticals: taps and wells on the left,
# signals on the right. The plate vertical is the outermost, set off from
# VB, so that no gate line or terminal runs along it.
#
# A cell of single-finger devices keeps its plate in the device column
# instead: the signal verticals move between the taps and the devices, the
# two plate devices sit on top, and the plate is one short vertical from
# strip to strip, reached from above. The cell is mirrored for the B plate.

SWITCH_LEFT = {"VSSA": -1.9, "WP": -3.9, "WT": -5.9}
SWITCH_RIGHT = ("S", "SB", "T", "MID", "VB")
SWITCH_UP = ("P", "T")
WELL_SPACE = 1.6


def draw_tswitch(name, wn, wp, fingers_n, fingers_p, pitch, plate_space=None):
    cell = layout.create_cell(name)
    column = max(fingers_n, fingers_p) * 0.83 + 0.3
    compact = plate_space is None
    if compact:
        # One tap a row, so the tap columns can sit at the vertical pitch
        right = {net: -1.2 - i * pitch for i, net in enumerate(SWITCH_RIGHT)}
        right["P"] = 0.98
        left = {net: right["VB"] - 0.9 - i for i, net in enumerate(SWITCH_LEFT)}
        face = column + 0.62 + WELL_SPACE / 2
    else:
        right = {net: column + 1.2 + i * pitch for i, net in enumerate(SWITCH_RIGHT)}
        right["P"] = right["VB"] + plate_space
        left = dict(SWITCH_LEFT)
        face = right["P"] + 0.6
    # name, kind, width, fingers, gate, even strips, odd strips, well
    devices = {"MNM": ("nmosHV", 0.6, 1, "SB", "VB", "MID", None),
               "MNT": ("nmosHV", wn, fingers_n, "S", "MID", "T", None),
               "MNP": ("nmosHV", wn, fingers_n, "S", "MID", "P", None),
               "MPP": ("pmosHV", wp, fingers_p, "SB", "MID", "P", "WP"),
               "MPT": ("pmosHV", wp, fingers_p, "SB", "MID", "T", "WT"),
               "MPM": ("pmosHV", 0.6, 1, "S", "MID", "VB", "WT")}
    order = ["MPT", "MPM", "MNM", "MNT", "MNP", "MPP"] if compact else list(devices)
    stack = [devices[name] for name in order]
    y = 1.2
    wells = {}
    well = None
    levels = {}
    for kind, width, fingers, gate, even, odd, here in stack:
        if here != well:
            y += 3.4 if well else (1.5 if here else 0.0)
            well = here
        side = -0.3 if compact else 0.3
        reach = [None if net == "P" and compact else right[net] + side for net in (gate, even, odd)]
        pins = device(cell, kind, width, fingers, 0.0, y, reach)
        for net, level in ((gate, pins["gate"]), (even, pins["even"]), (odd, pins["odd"])):
            levels.setdefault(net, []).append(level)
            if net == gate:
                via(cell, "Metal1", "Metal3", right[net], level)
            else:
                box(cell, "Via2", right[net] - 0.095, level - 0.095, right[net] + 0.095, level + 0.095)
                box(cell, "Metal3", right[net] - 0.2, level - 0.2, right[net] + 0.2, level + 0.2)
        tap = here or "VSSA"
        tap_x = left[tap]
        place(cell, pcell("ntap1" if here else "ptap1", w="1u", l="1u"), tap_x - 0.5, y)
        via(cell, "Metal1", "Metal3", tap_x, y + 0.5)
        levels.setdefault(tap, []).append(y + 0.5)
        if here:
            low, high = wells.get(here, (y - 1.2, y))
            wells[here] = (low, y + max(width / fingers, 1.0) + 1.0)
        y = pins["top"] + 1.3
    for here, (low, high) in wells.items():
        box(cell, "NWell", left[here] - 1.2, low, column + 0.62, high)
    middle = levels["MID"]
    box(cell, "Metal3", right["MID"] - 0.2, min(middle) - 0.2, right["MID"] + 0.2, max(middle) + 0.2)
    top = y
    box(cell, "ThickGateOx", left["WT"] - 1.5, 0.0, column + 0.7, top)
    extent = (left["WT"] - 1.6, face if compact else right["P"] + 0.6)
    return cell, {"left": left, "right": right, "top": top, "levels": levels, "extent": extent, "face": face}


# --------------------------------------------------------------------------
#  Hourglass switch
# --------------------------------------------------------------------------
# The high switches sit under the bank, the B-plate pair left of the centre
# as the mirror image of the A-plate pair, with a gap in the middle for the
# low pairs' bundles. The high plates have short buses of their own, away
# from the IN and VO buses.

SWITCHES = [  # name, plate, terminal, well of the terminal side, gate, gate bar, mirrored
    ("xhbi", "CHB", "IN", "VB",   "SH1", "SH1B", True),
    ("xhbo", "CHB", "VO", "VDDA", "SH0", "SH0B", True),
    ("xhao", "CHA", "VO", "VDDA", "SH1", "SH1B", False),
    ("xhai", "CHA", "IN", "VB",   "SH0", "SH0B", False),
]
HIGH_PLATES = ("CHA", "CHB")
LOWER = ["VSSA", "VDDA", "VB", "SH0", "SH0B", "SH1", "SH1B", "SL0", "SL0B", "SL1", "SL1B"]
BUS_PITCH = 1.0
CELL_SPACE = 0.8
SWITCH_GAP = 36.0


def draw_switch():
    switch = layout.create_cell("hourglass_switch")
    high, pins = draw_tswitch("tswitch_high", 30.0, 60.0, 6, 12, 1.0, 2.0)
    top = pins["top"]
    upper = {net: top + 1.0 for net in HIGH_PLATES}
    upper.update({"IN": top + 3.0, "VO": top + 4.0})
    lower = {net: -1.0 - i * BUS_PITCH for i, net in enumerate(LOWER)}

    x = 0.0
    verticals = []
    segments = {}
    for index, (name, plate, terminal, well, gate, gate_bar, mirror) in enumerate(SWITCHES):
        if index == len(SWITCHES) // 2:
            gap = x - CELL_SPACE + SWITCH_GAP / 2
            x += SWITCH_GAP - CELL_SPACE
        low_edge, high_edge = pins["extent"]
        left_edge, right_edge = (-high_edge, -low_edge) if mirror else (low_edge, high_edge)
        origin = x - left_edge
        place(switch, high, origin, 0.0, mirror)
        x = origin + right_edge + CELL_SPACE
        nets = {"P": plate, "T": terminal, "VB": "VB", "S": gate, "SB": gate_bar,
                "VSSA": "VSSA", "WP": "VDDA", "WT": well}
        for local, net in nets.items():
            offset = pins["left"].get(local, pins["right"].get(local))
            vx = origin - offset if mirror else origin + offset
            pins_y = pins["levels"][local]
            if local in SWITCH_UP:
                level = upper[net]
                box(switch, "Metal3", vx - 0.2, min(pins_y) - 0.2, vx + 0.2, level + 0.3)
                verticals.append(vx)
            else:
                level = lower[net]
                box(switch, "Metal3", vx - 0.2, level - 0.3, vx + 0.2, max(pins_y) + 0.2)
            box(switch, "Via2", vx - 0.095, level - 0.095, vx + 0.095, level + 0.095)
            if local == "P":
                low_x, high_x = segments.get(net, (vx, vx))
                segments[net] = (min(low_x, vx), max(high_x, vx))
    width = x - CELL_SPACE
    for net, (low_x, high_x) in segments.items():
        box(switch, "Metal2", low_x - 0.5, upper[net] - 0.2, high_x + 0.5, upper[net] + 0.2)
    for net in ("IN", "VO"):
        box(switch, "Metal2", -0.5, upper[net] - 0.2, width + 0.5, upper[net] + 0.2)
    for net, level in lower.items():
        box(switch, "Metal2", -0.5, level - 0.2, width + 0.5, level + 0.2)
    return switch, {"upper": upper, "lower": lower, "width": width, "verticals": verticals,
                    "segments": segments, "gap": gap}


# --------------------------------------------------------------------------
#  Low switch pairs
# --------------------------------------------------------------------------
# Each low plate's two switches sit under the dummy beside the low unit,
# facing across their device columns, so the plate runs only from the unit
# edge to the two plate verticals. IN and VO rise to the CFIX tracks in the
# row gap above; the other nets leave on buses below the pair and run down
# the channel next to the centre column to the switch buses.

LOW_PAIRS = {  # plate: name, terminal, well of the terminal side, gate, gate bar
    "CLB": [("xlbi", "IN", "VB", "SL1", "SL1B"), ("xlbo", "VO", "VDDA", "SL0", "SL0B")],
    "CLA": [("xlao", "VO", "VDDA", "SL1", "SL1B"), ("xlai", "IN", "VB", "SL0", "SL0B")],
}
# supplies between the gate lines, so no gate line runs beside another
PAIR_BUSES = ["SL0", "VSSA", "SL0B", "VDDA", "SL1", "VB", "SL1B"]


def draw_pair(plate, cell, pins, terminals):
    """The pair of one low plate, centred on x = 0 with its cells from y = 0 up.

    terminals gives the height of the IN and VO tracks that the pair rises to.
    """
    pair = layout.create_cell("low_pair_" + plate[-1].lower())
    buses = {net: -1.0 - i * BUS_PITCH for i, net in enumerate(PAIR_BUSES)}
    plates = []
    ties = []
    rises = {}
    for (name, terminal, well, gate, gate_bar), mirror in zip(LOW_PAIRS[plate], (False, True)):
        origin = pins["face"] if mirror else -pins["face"]
        place(pair, cell, origin, 0.0, mirror)
        nets = {"T": terminal, "VB": "VB", "S": gate, "SB": gate_bar,
                "VSSA": "VSSA", "WP": "VDDA", "WT": well}
        for local, net in nets.items():
            offset = pins["left"].get(local, pins["right"].get(local))
            vx = origin - offset if mirror else origin + offset
            if local == "T":
                level = terminals[net]
                box(pair, "Metal3", vx - 0.2, min(pins["levels"][local]) - 0.2, vx + 0.2, level)
                via(pair, "Metal3", "Metal4", vx, level)
                rises[net] = vx
                continue
            level = buses[net]
            box(pair, "Metal3", vx - 0.2, level - 0.3, vx + 0.2, max(pins["levels"][local]) + 0.2)
            box(pair, "Via2", vx - 0.095, level - 0.095, vx + 0.095, level + 0.095)
            if local == "VSSA":
                ties.append((vx, sum(pins["levels"][local][-2:]) / 2))
        px = origin - pins["right"]["P"] if mirror else origin + pins["right"]["P"]
        levels = pins["levels"]["P"]
        box(pair, "Metal3", px - 0.2, min(levels) - 0.2, px + 0.2, max(levels) + 0.2)
        via(pair, "Metal3", "Metal4", px, max(levels))
        plates.append((px, max(levels)))
    half = pins["face"] - pins["extent"][0]
    for net, level in buses.items():
        box(pair, "Metal2", -half, level - 0.2, half, level + 0.2)
    return pair, {"buses": buses, "plates": plates, "ties": ties, "half": half, "rises": rises}


# --------------------------------------------------------------------------
#  OTA
# --------------------------------------------------------------------------
# Each row of units drops Metal3 stubs onto Metal4 rails in a band below
# it, and the rails meet the Metal3 spine on the left. The input pair is
# ABBA over BAAB and the mirror ABBA, each with a dummy at both ends; the
# dummies have every terminal on one net.

PAIR_A = ("pmosHV", 25.0, 2, 2.0, "INN", "TAIL", "D1")
PAIR_B = ("pmosHV", 25.0, 2, 2.0, "INP", "TAIL", "X")
PAIR_D = ("pmosHV", 25.0, 2, 2.0, "TAIL", "TAIL", "TAIL")
MIRROR_A = ("nmosHV", 5.0, 1, 8.0, "D1", "VSSA", "D1")
MIRROR_B = ("nmosHV", 5.0, 1, 8.0, "D1", "VSSA", "X")
MIRROR_D = ("nmosHV", 5.0, 1, 8.0, "VSSA", "VSSA", "VSSA")
SECOND = ("nmosHV", 60.0, 6, 0.5, "X", "VSSA", "OUT")
LOAD = ("pmosHV", 80.0, 8, 2.0, "IBP", "VDDA", "OUT")
ROWS = [  # units, rails, well
    ([("ptap1", "VSSA"), MIRROR_D, MIRROR_A, ("ptap1", "VSSA"), MIRROR_B, MIRROR_B, ("ptap1", "VSSA"),
      MIRROR_A, MIRROR_D, ("ptap1", "VSSA"), SECOND, ("ptap1", "VSSA")], ["VSSA", "D1", "X", "OUT"], None),
    ([("ntap1", "TAIL"), PAIR_D, PAIR_A, ("ntap1", "TAIL"), PAIR_B, PAIR_B, ("ntap1", "TAIL"),
      PAIR_A, PAIR_D, ("ntap1", "TAIL")], ["TAIL", "D1", "X", "INN", "INP"], "TAIL"),
    ([("ntap1", "TAIL"), PAIR_D, PAIR_B, ("ntap1", "TAIL"), PAIR_A, PAIR_A, ("ntap1", "TAIL"),
      PAIR_B, PAIR_D, ("ntap1", "TAIL")], ["TAIL", "D1", "X", "INN", "INP"], "TAIL"),
    ([("ntap1", "VDDA"), ("pmosHV", 4.0, 1, 2.0, "IBP", "VDDA", "IBP"), ("ntap1", "VDDA"),
      ("pmosHV", 20.0, 2, 2.0, "IBP", "VDDA", "TAIL"), ("ntap1", "VDDA"), LOAD, ("ntap1", "VDDA"), LOAD,
      ("ntap1", "VDDA")], ["VDDA", "IBP", "TAIL", "OUT"], "VDDA"),
]
SPINE = ["VDDA", "VSSA", "TAIL", "D1", "X", "OUT", "IBP", "INN", "INP"]


def stub(cell, x, low, high, level):
    box(cell, "Metal3", x - 0.2, min(low, high) - 0.2, x + 0.2, max(low, high) + 0.2)
    box(cell, "Via3", x - 0.095, level - 0.095, x + 0.095, level + 0.095)


def draw_ota(outside):
    """The OTA, its spine reaching the levels in outside (net to y) beyond its rails."""
    ota = layout.create_cell("ota")
    spine = {net: -11.0 + i for i, net in enumerate(SPINE)}
    y = 0.0
    rails = []
    reach = {}
    wells = {}
    right_end = 0.0
    for units, nets, well in ROWS:
        band = {net: y + 0.5 + i for i, net in enumerate(nets)}
        y += len(nets) + 2.0
        x = 0.0
        top = y
        for unit in units:
            if unit[0] in ("ptap1", "ntap1"):
                place(ota, pcell(unit[0], w="1u", l="1u"), x, y)
                via(ota, "Metal1", "Metal3", x + 0.5, y + 0.5)
                stub(ota, x + 0.5, y + 0.5, band[unit[1]], band[unit[1]])
                reach[band[unit[1]]] = x + 0.5
                x += 2.2
                continue
            kind, width, fingers, length, gate, even, odd = unit
            pins = device(ota, kind, width, fingers, x, y, length=length)
            first_gate = x + 0.34 + length / 2
            if pins["right"] - x >= 3.5:
                spots = (first_gate, first_gate + 1.0, first_gate + 2.0)
            else:
                spots = (x + 1.15, x + 0.15, x + 2.15)
            for spot, net, level in zip(spots, (gate, even, odd), (pins["gate"], pins["even"], pins["odd"])):
                if net == gate and level == pins["gate"]:
                    via(ota, "Metal1", "Metal3", spot, level)
                else:
                    box(ota, "Via2", spot - 0.095, level - 0.095, spot + 0.095, level + 0.095)
                stub(ota, spot, level, band[net], band[net])
                reach[band[net]] = max(reach.get(band[net], spot), spot)
            x = pins["right"] + 1.2
            top = max(top, pins["top"])
        if well:
            low, _ = wells.get(well, (y - 1.3, 0))
            wells[well] = (low, top + 0.3)
        right_end = max(right_end, x)
        rails += [(net, level) for net, level in band.items()]
        y = top + 1.0

    for well, (low, high) in wells.items():
        box(ota, "NWell", -0.9, low, right_end - 0.5, high)
    box(ota, "ThickGateOx", -0.9, 0.0, right_end - 0.5, y)

    # Miller network right of the rows
    # R1 rises from the X rail of the first band, and its top end meets the
    # top plate of C1 on TopMetal1.
    right_spine = {"X": right_end + 0.5, "OUT": right_end + 1.5}
    for net, level in rails:
        end = right_spine["OUT"] if net in right_spine else reach[level]
        box(ota, "Metal4", spine[net] - 0.3, level - 0.2, end + 0.3, level + 0.2)
        box(ota, "Via3", spine[net] - 0.095, level - 0.095, spine[net] + 0.095, level + 0.095)
        if net in right_spine:
            box(ota, "Via3", right_spine[net] - 0.095, level - 0.095, right_spine[net] + 0.095, level + 0.095)
    for net, level in right_spine.items():
        box(ota, "Metal3", level - 0.2, 0.0, level + 0.2, y)

    resistor_x = right_end + 4.0
    resistor_y = 3.0
    place(ota, pcell("rppd", w="1u", l="40u"), resistor_x, resistor_y)
    box(ota, "Metal1", right_spine["X"] - 0.2, resistor_y - 0.43, resistor_x + 0.98, resistor_y - 0.13)
    via(ota, "Metal1", "Metal3", right_spine["X"], resistor_y - 0.28)
    capacitor_x = resistor_x + 4.0
    capacitor_y = resistor_y + 26.0
    place(ota, pcell("cmim", w="28u", l="28u"), capacitor_x, capacitor_y)
    via(ota, "Metal1", "Metal5", resistor_x + 0.5, resistor_y + 40.28)
    top_via(ota, resistor_x + 0.5, resistor_y + 40.28)
    box(ota, "TopMetal1", resistor_x - 0.32, resistor_y + 39.0, capacitor_x + 2.0, resistor_y + 41.6)
    box(ota, "Metal5", right_spine["OUT"] - 0.3, capacitor_y + 2.0, capacitor_x, capacitor_y + 4.0)
    via(ota, "Metal3", "Metal5", right_spine["OUT"], capacitor_y + 3.0)
    box(ota, "Metal3", right_spine["OUT"] - 0.2, y - 0.2, right_spine["OUT"] + 0.2, capacitor_y + 3.2)
    for net, x in spine.items():
        levels = [level for name, level in rails if name == net] + ([outside[net]] if net in outside else [])
        box(ota, "Metal3", x - 0.2, min(levels) - 0.3, x + 0.2, max(levels) + 0.3)
    return ota, {"spine": spine, "height": y, "width": capacitor_x + 28.6}


# --------------------------------------------------------------------------
#  Core
# --------------------------------------------------------------------------
# The switch sits just under the bank, centred on it, and the OTA sits
# right of the switch on its buses. The switch buses stay clear of the ring
# above, which would load IN and VO. The low pairs sit under the dummies
# beside the low unit; their bundles fall in Metal3 down the two channels
# next to the centre column, which carry no track below the low unit. The
# plate links run under the dummies, so they are drawn near the minimum
# width to keep their area under the dummy plates small.

PORTS = {"VDDA": "VDDA", "VSSA": "VSSA", "VB": "VB", "IN": "IN", "VO": "VOUT",
         "SH0": "SH0", "SH0B": "SH0B", "SH1": "SH1", "SH1B": "SH1B",
         "SL0": "SL0", "SL0B": "SL0B", "SL1": "SL1", "SL1B": "SL1B"}
PAIR_OFFSET = 22.5
BUNDLE_OUTER = 12.2
BUNDLE_PITCH = 0.7
BUNDLE_WIDTH = 0.3
LINK_WIDTH = 0.24


def draw_core():
    core = layout.create_cell("heron_core")
    bank, ends = draw_bank()
    switch, switch_pins = draw_switch()
    upper, lower = switch_pins["upper"], switch_pins["lower"]
    ota, ota_pins = draw_ota({"INN": upper["IN"], "OUT": upper["VO"], "INP": lower["VB"],
                              "VDDA": lower["VDDA"], "VSSA": lower["VSSA"], "IBP": -11.5})
    place(core, bank, 0.0, 0.0)

    centre = unit_origin(3, 3)[0] + SIDE / 2
    shift = centre - switch_pins["gap"]
    switch_y = EXIT - 1.0 - (upper["VO"] + 0.2)
    place(core, switch, shift, switch_y)
    landings = ends["exit"]
    clearance = min(abs(x - (vertical + shift)) for x in landings.values() for vertical in switch_pins["verticals"])
    assert clearance >= 0.8, clearance

    # Low pairs under the dummies beside the low unit
    low, low_pins = draw_tswitch("tswitch_low", 1.0, 1.0, 1, 1, 0.7)
    for plate in LOW_PLATES:
        track, tap_y = ends["link"][plate]
        sign = 1 if track > centre else -1
        link_y = unit_origin(3, 3)[1] + LINK_HEIGHT
        pair_x = centre + sign * PAIR_OFFSET
        pair_y = link_y - max(low_pins["levels"]["P"])
        spur = next(net for net, (x, _) in ends["spur"].items() if (x > centre) == (sign > 0))
        turn = next(net for net in ends["turn"] if net != spur)
        terminals = {spur: ends["spur"][spur][1] - pair_y, turn: ends["turn"][turn] - pair_y}
        pair, pins = draw_pair(plate, low, low_pins, terminals)
        place(core, pair, pair_x, pair_y)
        far = max(pins["plates"], key=lambda point: abs(pair_x + point[0] - track))
        wire(core, "Metal4", [(track, tap_y), (track, link_y), (pair_x + far[0], link_y)], LINK_WIDTH)
        spur_x, spur_y = ends["spur"][spur]
        wire(core, "Metal4", [(spur_x, spur_y), (pair_x + pins["rises"][spur], spur_y)])

        # VSSA up to the dummy over the pair
        # LVS drops a dummy whose plates are tied only to each other, so a
        # tie that misses the plate would pass unseen; check it lands.
        tie = min(pins["ties"], key=lambda point: abs(pair_x + point[0] - centre))
        dummy_x = unit_origin(3, 3 + sign)[0]
        assert dummy_x - 0.4 < pair_x + tie[0] < dummy_x + SIDE + 0.4
        via(core, "Metal3", "Metal5", pair_x + tie[0], pair_y + tie[1])

        # Bundle down to the switch buses
        for i, net in enumerate(PAIR_BUSES):
            x = centre + sign * (BUNDLE_OUTER - i * BUNDLE_PITCH)
            top = pair_y + pins["buses"][net]
            bottom = switch_y + lower[net]
            edge = pair_x - sign * pins["half"]
            box(core, "Metal2", min(edge, x - 0.2), top - 0.2, max(edge, x + 0.2), top + 0.2)
            box(core, "Metal3", x - BUNDLE_WIDTH / 2, bottom - 0.2, x + BUNDLE_WIDTH / 2, top + 0.2)
            for level in (top, bottom):
                box(core, "Via2", x - 0.095, level - 0.095, x + 0.095, level + 0.095)

    # Other tracks down to the plate, IN and VO buses
    # A plate bus is stretched to its track where the track misses its cells.
    reach = {}
    for net, (low_x, high_x) in switch_pins["segments"].items():
        reach[net] = (min(low_x + shift, landings[net]) - 0.5, max(high_x + shift, landings[net]) + 0.5)
        box(core, "Metal2", reach[net][0], switch_y + upper[net] - 0.2, reach[net][1], switch_y + upper[net] + 0.2)
    spans = sorted(reach.values())
    assert all(left[1] + 0.3 < right[0] for left, right in zip(spans, spans[1:]))
    for net, x in landings.items():
        level = switch_y + upper[net]
        wire(core, "Metal4", [(x, EXIT), (x, level)])
        via(core, "Metal2", "Metal4", x, level)

    # Dummy ring to VSSA
    # The ring leaves the corner unit r6c0 on a Metal5 tab and falls in
    # Metal4 beside the switch to the VSSA bus.
    ground_x = min(shift, 0.0) - 3.0
    ground_y = switch_y + lower["VSSA"]
    box(core, "Metal5", ground_x - 0.3, 2.0, 0.0, 4.0)
    via(core, "Metal4", "Metal5", ground_x, 3.0)
    box(core, "Metal4", ground_x - 0.3, ground_y - 0.2, ground_x + 0.3, 3.0)
    via(core, "Metal2", "Metal4", ground_x, ground_y)
    box(core, "Metal2", ground_x - 0.2, ground_y - 0.2, shift, ground_y + 0.2)

    # OTA on the buses
    ota_x = shift + switch_pins["width"] + 20.0 - ota_pins["spine"]["VDDA"]
    place(core, ota, ota_x, switch_y)
    spine = {net: ota_x + x for net, x in ota_pins["spine"].items()}
    joins = {"IN": "INN", "VO": "OUT", "VB": "INP", "VDDA": "VDDA", "VSSA": "VSSA"}
    for net, pin in joins.items():
        level = switch_y + (upper[net] if net in upper else lower[net])
        box(core, "Metal2", shift + switch_pins["width"], level - 0.2, spine[pin] + 0.3, level + 0.2)
        box(core, "Via2", spine[pin] - 0.095, level - 0.095, spine[pin] + 0.095, level + 0.095)

    # Port labels on pads in the top cell
    for net, port in PORTS.items():
        level = switch_y + (upper[net] if net in upper else lower[net])
        box(core, "Metal2", shift - 0.5, level - 0.2, shift + 0.5, level + 0.2)
        label(core, "Metal2", port, shift, level)
    box(core, "Metal3", spine["IBP"] - 0.2, switch_y - 12.0, spine["IBP"] + 0.2, switch_y - 11.0)
    label(core, "Metal3", "IB_OTA", spine["IBP"], switch_y - 11.5)
    return core


# --------------------------------------------------------------------------
#  Output
# --------------------------------------------------------------------------

if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/heron_core.gds"
    core = draw_core()
    os.makedirs(os.path.dirname(target), exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.select_all_cells = False
    options.add_cell(core.cell_index())
    layout.write(target, options)
