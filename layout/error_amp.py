#!/usr/bin/env python3
"""Error amplifier layout"""

import argparse
from pathlib import Path

import gdstk

from shapes import (ACTIV, GATPOLY, CONT, METAL1, METAL2, PSD, VIA1, SALBLOCK, VIA2, METAL3,
                    NWELL, MIM, THICKGATEOX, VIA3, METAL4, VIA4, METAL5, EXTBLOCK, TOPVIA1,
                    TOPMETAL1, POLYRES, VMIM, rect, via_column, cont_row, label,
                    rppd_unit)

# Block outline and supply straps
WIDTH = 127.8
STRAP = 0.6
ROW_START = 2.0
GAP = 1.2

# Activ bottom of each device row, and the tie strips
TIES = {"s0": (0.0, "p"), "s1": (8.4, "p"), "s2": (21.4, "p"),
        "w_bottom": (24.5, "n"), "w_middle": (37.9, "n"), "w_top": (53.6, "n")}
ROW_Y = {"n1": 2.2, "n2": 10.6, "p2": 27.0, "p1": 40.2}
NWELL_BOTTOM = 23.5
STRIP = 0.38
TRACK_PITCH = 0.8

# rppd rows, their pitch and the gap at the NWell edge in the lower row
UNIT_W = 1.0
UNIT_L = 46.0
UNIT_PITCH = 1.5
R2_Y = 56.2
R1_Y = 105.8
NOTCH_X = 64.5
SECTION_GAP = 3.0
VDD_TRACK_Y = 103.6

# Miller capacitor, MIM corner
CAP_X = 90.0
CAP_Y = 62.0
CAP_SIDE = 32.0


def cut(cell, layer, x, y, size=0.19):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# Islands of each row from the left, as (name, width, strip nets, gates as (net, length))
ROWS = {
    "n1": [
        ("dummy_left", 5.2, ["vss", "vss"], [("vss", 16)]),
        ("sinks", 5.2, ["da", "vss", "db", "vss", "da"], [("sink", 16)] * 4),
        ("reference", 5.2, ["sink", "vss", "vss"], [("sink", 16), ("vss", 16)]),
    ],
    "n2": [
        ("xmca", 10.0, ["da", "mirror"], [("cascode", 2)]),
        ("xmcb", 10.0, ["db", "na"], [("cascode", 2)]),
        ("nbias_loads", 4.0, ["vss", "pg", "vss", "pg", "vss", "nbias", "vss", "pc", "vss"],
         [("nbias", 4)] * 8),
        ("xmgd", 1.3, ["vss", "bottom"], [("bottom", 16)]),
    ],
    "p2": [
        ("dummy_left", 3.0, ["vdd", "vdd"], [("vdd", 8)]),
        ("top_mirror", 3.0, ["mirror", "vdd", "na", "vdd", "mirror"], [("mirror", 8)] * 4),
        ("dummy_right", 3.0, ["vdd", "vdd"], [("vdd", 8)]),
        ("sense_copy", 10.0, ["ss", "dsense", "sense"], [("pg", 8), ("pc", 4)]),
        ("xmg", 3.125, ["sg", "cascode"], [("pg", 8)]),
    ],
    "p1": [
        ("xmt", 12.5, ["st", "tail", "st", "tail"], [("pg", 8)] * 3),
        ("xmf", 12.5, ["sf", "sink"], [("pg", 8)]),
        ("xmn", 12.5, ["sn", "nbias"], [("pg", 8)]),
        ("xm2lim", 12.5, ["vdd", "s2", "vdd", "s2", "vdd"], [("pg", 8)] * 4),
        ("xmb", 12.5, ["sx", "pc"], [("pc", 4)]),
    ],
}
ISLAND_X = {"n2": {"xmca": 40.0, "xmcb": 44.0, "nbias_loads": 48.0, "xmgd": 107.0},
            "p2": {"dummy_left": 10.04, "sense_copy": 76.16, "xmg": 90.5},
            "p1": {"xmt": 2.0, "xmf": 28.7, "xmn": 38.6, "xm2lim": 48.6, "xmb": 83.7}}
PMOS_ROWS = ("p1", "p2")

# Metal1 gate bars that join gates of one net, by row: (net, first island, last island)
BARS = {
    "n1": [("vss", "dummy_left", "dummy_left"), ("sink", "sinks", "reference"),
           ("vss", "reference", "reference")],
    "n2": [("cascode", "xmca", "xmcb"), ("nbias", "nbias_loads", "nbias_loads"),
           ("bottom", "xmgd", "xmgd")],
    "p2": [("vdd", "dummy_left", "dummy_left"), ("mirror", "top_mirror", "top_mirror"),
           ("vdd", "dummy_right", "dummy_right")],
    "p1": [("pg", "xmt", "xm2lim"), ("pc", "xmb", "xmb")],
}

# Strips run down onto their gate bar (diodes, dummies), or on to a tie strip
STRIP_DOWN = {
    ("n1", "dummy_left"): {"vss": "s0"},
    ("n1", "reference"): {"sink": "bar", "vss": "s0"},
    ("n2", "nbias_loads"): {"nbias": "bar"},
    ("n2", "xmgd"): {"bottom": "bar"},
    ("p2", "dummy_left"): {"vdd": "w_bottom"},
    ("p2", "top_mirror"): {"mirror": "bar"},
    ("p2", "dummy_right"): {"vdd": "w_bottom"},
    ("p1", "xmb"): {"pc": "bar"},
}
STRIP_UP = {("n2", "nbias_loads"): {"vss": "s2"}, ("n2", "xmgd"): {"vss": "s2"},
            ("p1", "xm2lim"): {"vdd": "w_top"}}

# Metal2 track of every net that lands in a row (-1 on the gate bars, -2 below them)
TRACKS = {
    "n1": {"vss": 0, "da": 1, "db": 2, "sink": -1},
    "n2": {"bottom": 0, "pg": 1, "pc": 2, "da": 3, "mirror": 3, "db": 3, "na": 3,
           "nbias": -1, "cascode": -2},
    "p2": {"vdd": 0, "na": 1, "sg": 1, "cascode": 2, "ss": 5, "mirror": -1, "pc": -1,
           "pg_gate": -2},
    "p1": {"st": 0, "tail": 1, "sf": 2, "sink": 3, "sn": 4, "nbias": 5, "s2": 6, "sx": 7,
           "pc": 8, "pg": -1},
}
# Nets whose strips stay off the tracks (tied by their own metal, or labelled only)
UNTRACKED = {"n1": {"sink"}, "n2": {"vss", "nbias"}, "p2": {"mirror", "dsense", "sense"},
             "p1": {"vdd"}}

# Vertical Metal3 lanes as (net, x, stops), a stop being a row's track, a string end or a y
LANES = [
    ("sink", 37.27, ["n1", "p1"]),
    ("da", 40.19, ["n1", "n2"]),
    ("mirror", 42.57, ["n2", "p2"]),
    ("db", 44.19, ["n1", "n2"]),
    ("na", 46.57, ["n2", "p2", 32.88]),
    ("nbias", 50.38, ["n2", "p1"]),
    ("pg", 68.5, ["n2", ("p2", "pg_gate"), 34.07, "p1", "r2_bottom"]),
    ("cascode", 73.0, ["n2", "p2", "r2_bottom"]),
    ("s2", 56.0, [31.69, "p1"]),
    ("pc", 86.92, ["n2", "p2", "p1"]),
    ("st", 8.5, ["p1", "r1_bottom"]),
    ("sf", 20.5, ["p1", "r2_bottom"]),
    ("sn", 38.5, ["p1", "r2_bottom"]),
    ("ss", 61.0, ["p2", "r2_bottom"]),
    ("sg", 80.5, ["p2", "r1_bottom"]),
    ("sx", 82.0, ["p1", "r1_bottom"]),
    ("bottom", 124.0, ["n2", "r2_top"]),
]

# rppd strings of each section from the left, as (name, units, start side, first net, last net)
R1_STRINGS = [("xrt", 4, "bottom", "vdd", "st"), ("xrg", 48, "bottom", "vdd", "sg"),
              ("xrx", 28, "bottom", "sx", "vdd")]
R2_PMOS = [("xrf", 12, "bottom", "vdd", "sf"), ("xrn", 12, "bottom", "vdd", "sn"),
           ("xrs", 15, "top", "vdd", "ss")]
R2_NMOS = [("xrz", 3, "bottom", "pg", "pgz"), ("xrb", 35, "bottom", "cascode", "bottom")]

LABELS = [
    (METAL1, "vss", WIDTH / 2, 0.3), (METAL1, "vdd", WIDTH / 2, 53.9),
    (METAL3, "pg", 68.5, 20.0), (METAL3, "pc", 86.92, 20.0), (METAL3, "nbias", 50.38, 20.0),
    (METAL3, "da", 40.19, 8.0), (METAL3, "db", 44.19, 8.0),
    (METAL3, "sink", 37.27, 20.0), (METAL3, "mirror", 42.57, 20.0), (METAL3, "na", 46.57, 20.0),
    (METAL3, "cascode", 73.0, 20.0), (METAL3, "s2", 56.0, 40.0), (METAL3, "sn", 38.5, 50.0),
    (METAL3, "ss", 61.0, 50.0), (METAL3, "sx", 82.0, 60.0), (METAL3, "bottom", 124.0, 60.0),
    (METAL3, "sf", 20.5, 50.0), (METAL3, "st", 8.5, 60.0), (METAL3, "sg", 80.5, 60.0),
]


class Block:
    """The top cell with the points that its Metal2 tracks and Metal3 lanes must reach."""

    def __init__(self, cell):
        self.cell = cell
        self.islands = {}
        self.landings = {}
        self.heads = {}

    def track_y(self, row, net):
        index = TRACKS[row][net]
        base = ROW_Y[row]
        if index == -1:
            return base - 0.43
        if index == -2:
            return base - 1.2
        return base + 0.7 + index * TRACK_PITCH

    def land(self, row, net, x, layer=VIA1):
        """Put a via on a track of the row at x, to be joined along the track later."""
        y = self.track_y(row, net)
        if layer is not None:
            cut(self.cell, layer, x, y)
        self.landings.setdefault((row, net), []).append(x)
        return y


def island(block, row, name, x, width, strips, gates):
    """Draw one diffusion island of thick-oxide fingers and return its strip and gate places."""
    cell, y = block.cell, ROW_Y[row]
    places = {"strips": [], "gates": [], "x0": x}

    # Draw diffusion, gates and gate contacts
    position = x
    for k, net in enumerate(strips):
        middle = position + STRIP / 2
        places["strips"].append((middle, net))
        via_column(cell, CONT, middle, y + 0.07, y + width - 0.07, pitch=0.36, size=0.16)
        rect(cell, METAL1, middle - 0.15, y, middle + 0.15, y + width)
        position += STRIP
        if k < len(gates):
            gate_net, length = gates[k]
            rect(cell, GATPOLY, position, y - 0.6, position + length, y + width + 0.18)
            cont_row(cell, position + 0.25, position + length - 0.25, y - 0.43)
            rect(cell, METAL1, position + 0.2, y - 0.58, position + length - 0.2, y - 0.28)
            places["gates"].append((position, position + length, gate_net))
            position += length
    rect(cell, ACTIV, x, y, position, y + width)
    places["x1"] = position
    places["width"] = width
    block.islands[row, name] = places
    return position


def tie_strip(cell, name):
    """Draw a contacted tie across the block: p+ to the substrate or n+ to the NWell."""
    y, kind = TIES[name]
    rect(cell, ACTIV, 1.0, y, WIDTH - 1.0, y + 0.6)
    if kind == "p":
        rect(cell, PSD, 0.7, y - 0.3, WIDTH - 0.7, y + 0.9)
    cont_row(cell, 1.1, WIDTH - 1.1, y + 0.3)
    rect(cell, METAL1, STRAP - 0.15, y + 0.15, WIDTH - STRAP + 0.15, y + 0.45)


def device_rows(block):
    """Draw the MOS rows, their bars and strip ties, and land their nets on the tracks."""
    cell = block.cell
    for row, islands in ROWS.items():
        x = ROW_START
        for name, width, strips, gates in islands:
            x = ISLAND_X.get(row, {}).get(name, x)
            x = island(block, row, name, x, width, strips, gates) + GAP
        first = block.islands[row, islands[0][0]]["x0"]
        print(f"amp: row {row}, {sum(len(each[3]) for each in islands)} fingers from "
              f"{first:.2f} to {x - GAP:.2f} um")

        # Join gates of one net on Metal1 bars, with the strips that run down through them
        y = ROW_Y[row]
        for net, first, last in BARS[row]:
            gates = [gate for name in names_between(row, first, last)
                     for gate in block.islands[row, name]["gates"] if gate[2] == net]
            left, right = gates[0][0] + 0.2, gates[-1][1] - 0.2
            for name in names_between(row, first, last):
                for middle, strip_net in block.islands[row, name]["strips"]:
                    if strip_net == net and strip_net in STRIP_DOWN.get((row, name), {}):
                        left, right = min(left, middle - 0.15), max(right, middle + 0.15)
            rect(cell, METAL1, left, y - 0.58, right, y - 0.28)

        # Run strips down to their bar or tie, or up to a tie
        for name, *_ in islands:
            places = block.islands[row, name]
            for middle, net in places["strips"]:
                down = STRIP_DOWN.get((row, name), {}).get(net)
                if down == "bar":
                    rect(cell, METAL1, middle - 0.15, y - 0.58, middle + 0.15, y)
                elif down:
                    rect(cell, METAL1, middle - 0.15, TIES[down][0] + 0.15, middle + 0.15, y)
                up = STRIP_UP.get((row, name), {}).get(net)
                if up:
                    rect(cell, METAL1, middle - 0.15, y + places["width"], middle + 0.15, TIES[up][0] + 0.45)

        # Land every other strip on its net's track
        for name, *_ in islands:
            places = block.islands[row, name]
            for middle, net in places["strips"]:
                if net in UNTRACKED[row] or net not in TRACKS[row]:
                    continue
                track = block.track_y(row, net)
                if track > y + places["width"] - 0.25:
                    rect(cell, METAL1, middle - 0.15, y, middle + 0.15, track + 0.25)
                block.land(row, net, middle)

        # Implant the PMOS rows as one pSD piece
        if row in PMOS_ROWS:
            row_places = [places for (row_name, _), places in block.islands.items() if row_name == row]
            left = min(places["x0"] for places in row_places) - 0.45
            right = max(places["x1"] for places in row_places) + 0.45
            top = y + max(places["width"] for places in row_places) + 0.45
            rect(cell, PSD, left, y - 0.45, right, top)


def names_between(row, first, last):
    names = [each[0] for each in ROWS[row]]
    return names[names.index(first):names.index(last) + 1]


def gate_landings(block):
    """Land the gate bars and gate stubs that reach a track."""
    cell = block.cell
    block.land("n1", "sink", 37.27)
    block.land("n2", "nbias", 50.38)
    block.land("p1", "pg", 68.5)
    block.land("p2", "mirror", 42.57)
    block.land("p2", "pc", 86.92)

    # Drop stubs from the cascode bar and the pg gates of the sense copy and xmg
    for row, net, x in (("n2", "cascode", 41.38), ("p2", "pg_gate", 80.54), ("p2", "pg_gate", 94.88)):
        y = block.track_y(row, net)
        rect(cell, METAL1, x - 0.15, y - 0.15, x + 0.15, ROW_Y[row] - 0.4)
        block.land(row, net, x)


def driver(block):
    """Draw xm2 as one finger lying across the free space above the top mirror."""
    cell = block.cell
    x0, x1, y0, length = 12.0, 52.0, 31.5, 2.0
    gate_y = y0 + STRIP + length / 2

    # Keep xm2 as one 40 um finger. Drawn as four 10 um fingers, the extracted loop found no
    # operating point from zero volts at slow_cold, while one finger or the schematic's ng=4 solve.
    rect(cell, ACTIV, x0, y0, x1, y0 + 2 * STRIP + length)
    rect(cell, GATPOLY, x0 - 0.18, y0 + STRIP, x1 + 0.6, y0 + STRIP + length)
    via_column(cell, CONT, x1 + 0.43, y0 + STRIP + 0.25, y0 + STRIP + length - 0.25, pitch=0.36, size=0.16)
    rect(cell, METAL1, x1 + 0.28, y0 + STRIP + 0.2, x1 + 0.58, y0 + STRIP + length - 0.2)
    for y in (y0 + STRIP / 2, y0 + 1.5 * STRIP + length):
        cont_row(cell, x0 + 0.1, x1 - 0.1, y)
        rect(cell, METAL1, x0, y - 0.15, x1, y + 0.15)

    # Carry source, gate and drain to the s2, na and pg lanes
    for x, y, lane_x in ((51.0, y0 + STRIP / 2, 56.0), (x1 + 0.43, gate_y, 46.57),
                         (51.0, y0 + 1.5 * STRIP + length, 68.5)):
        cut(cell, VIA1, x, y)
        rect(cell, METAL2, min(x, lane_x) - 0.25, y - 0.19, max(x, lane_x) + 0.25, y + 0.19)
    print("amp: xm2, one finger of 40 um by 2 um")


def resistor_section(block, unit, x0, y0, strings):
    """Place a dummy, the strings in series units and a dummy; return the dummies' columns."""
    cell = block.cell
    count = sum(each[1] for each in strings) + 2
    x1 = x0 + (count - 1) * UNIT_PITCH + UNIT_W
    for column in range(count):
        cell.add(gdstk.Reference(unit, (x0 + column * UNIT_PITCH, y0)))

    # Cover the section with one implant, salicide block and EXTBlock
    rect(cell, SALBLOCK, x0 - 0.2, y0, x1 + 0.2, y0 + UNIT_L)
    rect(cell, EXTBLOCK, x0 - 0.2, y0, x1 + 0.2, y0 + UNIT_L)
    rect(cell, EXTBLOCK, x0 - 0.18, y0 - 0.61, x1 + 0.18, y0 + UNIT_L + 0.61)
    rect(cell, PSD, x0 - 0.18, y0 - 0.61, x1 + 0.18, y0 + UNIT_L + 0.61)

    # Link each string's units on alternate heads
    heads = {"bottom": y0 - 0.28, "top": y0 + UNIT_L + 0.28}
    other = {"bottom": "top", "top": "bottom"}
    column = 1
    for name, units, start, first_net, last_net in strings:
        side = start
        for k in range(units - 1):
            far = other[side]
            left = x0 + (column + k) * UNIT_PITCH
            rect(cell, METAL1, left + 0.02, heads[far] - 0.15, left + UNIT_PITCH + UNIT_W - 0.02, heads[far] + 0.15)
            side = far
        end_side = start if units % 2 == 0 else other[start]
        middle = x0 + UNIT_W / 2
        block.heads[name] = ((middle + column * UNIT_PITCH, heads[start], first_net),
                             (middle + (column + units - 1) * UNIT_PITCH, heads[end_side], last_net))
        print(f"amp: {name}, {units} units of 1 x 46 um from column {column}")
        column += units
    return [(x0 + UNIT_W / 2, heads), (x0 + (count - 1) * UNIT_PITCH + UNIT_W / 2, heads)]


def resistor_rows(block, lib):
    """Draw both rppd rows and tie the dummies and the vdd ends."""
    cell = block.cell
    unit = rppd_unit(lib, UNIT_W, UNIT_L, blocks=False)
    r1 = resistor_section(block, unit, ROW_START, R1_Y, R1_STRINGS)
    r2_pmos = resistor_section(block, unit, ROW_START, R2_Y, R2_PMOS)
    nmos_x = ROW_START + (sum(each[1] for each in R2_PMOS) + 2) * UNIT_PITCH + SECTION_GAP
    r2_nmos = resistor_section(block, unit, nmos_x, R2_Y, R2_NMOS)

    # Tie the outer dummies to the straps
    for x, heads in (r1[0], r2_pmos[0]):
        for y in heads.values():
            rect(cell, METAL1, STRAP - 0.15, y - 0.15, x + 0.48, y + 0.15)
    for x, heads in (r1[1], r2_nmos[1]):
        for y in heads.values():
            rect(cell, METAL1, x - 0.48, y - 0.15, WIDTH - STRAP + 0.15, y + 0.15)

    # Tie the inner dummies to the NWell tie below and the vdd track above
    for x, heads in (r2_pmos[1], r2_nmos[0]):
        rect(cell, METAL1, x - 0.15, TIES["w_top"][0] + 0.15, x + 0.15, heads["bottom"])
        rect(cell, METAL1, x - 0.15, heads["top"], x + 0.15, VDD_TRACK_Y + 0.15)
        cut(cell, VIA1, x, VDD_TRACK_Y)

    # Join the vdd ends: to the tie below, or to the vdd track between the rows
    for name, ends in block.heads.items():
        for x, y, net in ends:
            if net != "vdd":
                continue
            if y < R2_Y:
                rect(cell, METAL1, x - 0.15, TIES["w_top"][0] + 0.15, x + 0.15, y)
            else:
                rect(cell, METAL1, x - 0.15, min(y, VDD_TRACK_Y - 0.15), x + 0.15, max(y, VDD_TRACK_Y + 0.15))
                cut(cell, VIA1, x, VDD_TRACK_Y)
    rect(cell, METAL2, STRAP - 0.25, VDD_TRACK_Y - 0.19, WIDTH - STRAP + 0.25, VDD_TRACK_Y + 0.19)
    for x in (STRAP, WIDTH - STRAP):
        cut(cell, VIA1, x, VDD_TRACK_Y)
    return nmos_x


def end_point(block, net, place):
    """Return the head of the rppd string end on net at a place such as r2_bottom."""
    row, side = place.split("_")
    body = R1_Y if row == "r1" else R2_Y
    y = body - 0.28 if side == "bottom" else body + UNIT_L + 0.28
    for ends in block.heads.values():
        for x, end_y, end_net in ends:
            if end_net == net and abs(end_y - y) < 0.01:
                return x, y
    raise SystemExit(f"amp: no {net} end at {place}")


def lanes(block):
    """Draw the Metal3 lanes and land them on their tracks and string ends."""
    cell = block.cell
    drawn = []
    for net, x, stops in LANES:
        ys = []
        for stop in stops:
            if isinstance(stop, float):
                ys.append(stop)
            elif isinstance(stop, tuple):
                row, key = stop
                ys.append(block.land(row, key, x, layer=None))
            elif stop.startswith("r"):
                head_x, y = end_point(block, net, stop)
                if abs(head_x - x) > 0.01:
                    raise SystemExit(f"amp: lane {net} at {x} misses its end at {head_x}")
                cut(cell, VIA1, x, y)
                rect(cell, METAL2, x - 0.25, y - 0.19, x + 0.25, y + 0.19)
                ys.append(y)
            else:
                ys.append(block.land(stop, net, x, layer=None))
        for y in ys:
            cut(cell, VIA2, x, y)
        low, high = min(ys), max(ys)
        for other, other_x, other_low, other_high in drawn:
            if abs(other_x - x) < 0.8 and low < other_high + 0.5 and other_low < high + 0.5:
                raise SystemExit(f"amp: lanes {net} and {other} collide")
        drawn.append((net, x, low, high))
        rect(cell, METAL3, x - 0.19, low - 0.25, x + 0.19, high + 0.25)


def tracks(block):
    """Join the landings of each net along its track, refusing overlaps on a shared track."""
    cell = block.cell
    taken = {}
    for (row, net), xs in sorted(block.landings.items()):
        y = block.track_y(row, net)
        left, right = min(xs) - 0.25, max(xs) + 0.25
        for other, (other_left, other_right) in taken.get((row, round(y, 3)), {}).items():
            if left < other_right + 0.3 and other_left < right + 0.3:
                raise SystemExit(f"amp: tracks {net} and {other} overlap in row {row}")
        taken.setdefault((row, round(y, 3)), {})[net] = (left, right)
        rect(cell, METAL2, left, y - 0.19, right, y + 0.19)


def miller_cap(block, head):
    """Draw cap_cmim w = l = 32 um with its plates carried to na and to the xrz end (pgz)."""
    cell = block.cell
    x, y, side = CAP_X, CAP_Y, CAP_SIDE

    # Plates and Vmim array, spaced as the kit's PCell code spaces them
    rect(cell, MIM, x, y, x + side, y + side)
    rect(cell, METAL5, x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6)
    rect(cell, TOPMETAL1, x + 0.25, y + 0.25, x + side - 0.25, y + side - 0.25)
    count = int((side - 0.72 + 0.84) / 1.26 + 1e-6)
    offset = (side - (count * 1.26 - 0.84 + 0.72)) / 2 + 0.36
    for i in range(count):
        for j in range(count):
            left, bottom = x + offset + 1.26 * i, y + offset + 1.26 * j
            rect(cell, VMIM, left, bottom, left + 0.42, bottom + 0.42)

    # Bottom plate down to the na lane on Metal4
    tab_x = 101.0
    rect(cell, METAL5, tab_x - 0.8, y - 3.9, tab_x + 0.8, y - 0.6)
    rect(cell, METAL4, tab_x - 0.6, y - 3.7, tab_x + 0.6, y - 3.1)
    for dx in (-0.3, 0.3):
        cut(cell, VIA4, tab_x + dx, y - 3.4)
    rect(cell, METAL4, tab_x - 0.19, 30.31, tab_x + 0.19, y - 3.1)
    rect(cell, METAL4, 46.38, 30.31, tab_x + 0.19, 30.69)
    cut(cell, VIA3, 46.57, 30.5)

    # Top plate out through TopVia1 and down to the xrz end
    pad_y = y + 16.0
    rect(cell, TOPMETAL1, 85.4, pad_y - 1.0, x + 0.5, pad_y + 1.0)
    rect(cell, METAL5, 84.8, pad_y - 0.6, 86.6, pad_y + 0.6)
    cut(cell, TOPVIA1, 86.1, pad_y, size=0.42)
    cut(cell, VIA4, 85.2, pad_y)
    head_x, head_y = head
    rect(cell, METAL4, 85.01, pad_y - 0.3, 85.39, head_y + 0.19)
    rect(cell, METAL4, head_x - 0.19, head_y - 0.19, 85.39, head_y + 0.19)
    for layer in (VIA1, VIA2, VIA3):
        cut(cell, layer, head_x, head_y)
    rect(cell, METAL2, head_x - 0.25, head_y - 0.19, head_x + 0.25, head_y + 0.19)
    rect(cell, METAL3, head_x - 0.25, head_y - 0.19, head_x + 0.25, head_y + 0.19)
    label(cell, METAL3, "pgz", head_x, head_y, 0.1)


def wells(cell):
    """Draw the NWell with its notch for the NMOS-side strings, the thick oxide and the straps."""
    top = R1_Y + UNIT_L + 1.4
    rect(cell, NWELL, 0, NWELL_BOTTOM, WIDTH, 55.0)
    rect(cell, NWELL, 0, 55.0, NOTCH_X, 104.0)
    rect(cell, NWELL, 0, 104.0, WIDTH, top)
    rect(cell, THICKGATEOX, 0, -0.5, WIDTH, 55.0)
    for x in (STRAP, WIDTH - STRAP):
        rect(cell, METAL1, x - 0.15, TIES["s0"][0] + 0.15, x + 0.15, TIES["s2"][0] + 0.45)
        rect(cell, METAL1, x - 0.15, TIES["w_bottom"][0] + 0.15, x + 0.15, R1_Y + UNIT_L + 0.43)


def build(out):
    lib = gdstk.Library("filtemp_amp")
    top = lib.new_cell("filtemp_amp")
    block = Block(top)

    # Draw ties, wells and device rows
    for name in TIES:
        tie_strip(top, name)
    wells(top)
    device_rows(block)
    gate_landings(block)
    driver(block)

    # Draw the rppd rows and the Miller capacitor
    resistor_rows(block, lib)
    pgz = next(end for end in block.heads["xrz"] if end[2] == "pgz")
    miller_cap(block, pgz[:2])
    print("amp: cap_cmim 32 x 32 um over the NMOS-side strings")

    # Route lanes and tracks
    lanes(block)
    tracks(block)

    # Label ports and inner nets
    for layer, name, x, y in LABELS:
        label(top, layer, name, x, y)
    label(top, METAL2, "tail", 14.0, block.track_y("p1", "tail"))
    for net, x in (("sense", 89.11), ("dsense", 84.73)):
        label(top, METAL1, net, x, ROW_Y["p2"] + 5.0)

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"amp: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


def main():
    parser = argparse.ArgumentParser(description="Draw the filtemp error amplifier.")
    parser.add_argument("--out", default="build/layout/filtemp_amp.gds")
    args = parser.parse_args()
    build(args.out)
    print(f"amp: wrote {args.out}")


if __name__ == "__main__":
    main()
