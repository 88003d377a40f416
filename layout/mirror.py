#!/usr/bin/env python3
"""PTAT mirror layout"""

import argparse
from pathlib import Path

import gdstk

from shapes import (ACTIV, GATPOLY, CONT, METAL1, METAL2, PSD, VIA1, VIA2, METAL3, NWELL,
                    THICKGATEOX, rect, via_column, cont_row, label, rppd_unit)

# One row of units, the copy at the centroid of the pass pair
ORDER = ["dummy", "p1", "c", "p2", "dummy"]
UNIT_PITCH = 10.4
STRIP = 0.38

# Pass and copy devices: one finger each
MAIN_L = 8.0
MAIN_W = 25.0
MAIN_Y = 18.0
MAIN_NETS = {"p1": ("sp1", "pg", "dp1"), "c": ("sc", "pg", "dc"), "p2": ("sp2", "pg", "dp2")}

# Cascodes: two fingers each, sources outside
CASCODE_L = 4.0
CASCODE_W = 12.5
CASCODE_X = -STRIP
CASCODE_NETS = {"p1": ("dp1", "pc", "vref_core"), "c": ("dc", "pc", "ptat_core"),
                "p2": ("dp2", "pc", "vref_core")}

# Source resistors, a dummy at each end of the row.
# Each bent rppd of the schematic (l = 46u, b = 5) is drawn as 6 straight units in series. LVS
# merges them, and the extraction simulates them without the bend terms, about 2% less body.
RES_W = 1.0
RES_L = 46.0
RES_UNITS = 6
RES_PITCH = 2.0
RES_X = 5.2
RES_Y = 47.2

# Horizontal bands, bottom to top (y ranges in um)
VREF_BUS = (-4.0, -3.2)
OUTPUT_END = -4.6
TIE_BOTTOM = (-1.5, -0.9)
PC_BUS = (13.5, 13.9)
DRAIN_JOIN = (14.0, 14.4)
TIE_MIDDLE = (14.8, 15.4)
PG_BUS = (16.5, 16.9)
TIE_TOP = (44.2, 44.8)
SOURCE_JOG = (45.3, 45.7)
RING_X = (-1.7, 51.7)


def wire(cell, layer, x0, y0, x1, y1, half=0.2):
    """Draw a straight Metal2 or Metal3 line of 0.4 um between two points on one axis."""
    rect(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def mos_unit(cell, x0, y0, length, width, fingers, gate_up, dummy):
    """Draw one hv PMOS island and return the x of its strips, left to right.

    Gate contacts sit above the island (gate_up) or below it. A dummy gets one piece of
    Metal1 over its strips and gate contacts, so that drain, gate and source are one net.
    """
    pitch = length + STRIP
    right = x0 + fingers * pitch + STRIP
    side = 1 if gate_up else -1
    edge, far = (y0 + width, y0) if gate_up else (y0, y0 + width)
    rect(cell, ACTIV, x0, y0, right, y0 + width)
    rect(cell, PSD, x0 - 0.18, edge + side * 0.8, right + 0.18, far - side * 0.4)

    # Draw gates and their contact rows
    pad = sorted((edge + side * 0.25, edge + side * 0.6))
    for finger in range(fingers):
        x = x0 + STRIP + finger * pitch
        rect(cell, GATPOLY, x, edge + side * 0.6, x + length, far - side * 0.18)
        cont_row(cell, x + 0.15, x + length - 0.15, edge + side * 0.42)
    first = x0 + STRIP + 0.1
    last = right - STRIP - 0.1
    if dummy:
        first, last = x0 + 0.04, right - 0.04
    rect(cell, METAL1, first, pad[0], last, pad[1])

    # Contact the strips over the finger width
    strips = []
    for k in range(fingers + 1):
        x = x0 + k * pitch + STRIP / 2
        via_column(cell, CONT, x, y0 + 0.07, y0 + width - 0.07, pitch=0.36, size=0.16)
        low, high = y0, y0 + width
        if dummy:
            low, high = min(low, pad[0]), max(high, pad[1])
        rect(cell, METAL1, x - 0.15, low, x + 0.15, high)
        strips.append(x)
    return strips


def strip_to_metal2(cell, x, vias, end):
    """Put Via1 on a strip over the y range vias and run Metal2 from there to y = end."""
    low, high = vias
    via_column(cell, VIA1, x, low + 0.05, high - 0.05)
    rect(cell, METAL2, x - 0.2, min(low, end), x + 0.2, max(high, end))


def head(column, top):
    """Return the centre of a resistor unit's head."""
    x = RES_X + column * RES_PITCH + RES_W / 2
    return x, RES_Y + (RES_L + 0.28 if top else -0.28)


def link(cell, first, second, top):
    """Join the heads of two neighbouring units on Metal1."""
    (x0, y), (x1, _) = head(first, top), head(second, top)
    rect(cell, METAL1, x0 - RES_W / 2 + 0.02, y - 0.15, x1 + RES_W / 2 - 0.02, y + 0.15)


def resistor_row(lib, top):
    """Place the resistor row and link each string; return the x of each string's source end."""
    unit = rppd_unit(lib, RES_W, RES_L)
    columns = len(MAIN_NETS) * RES_UNITS + 2
    for column in range(columns):
        top.add(gdstk.Reference(unit, (RES_X + column * RES_PITCH, RES_Y)))

    # Link each string as a serpentine, source end on its left unit and vdd end on its right
    ends = {}
    for index, name in enumerate(MAIN_NETS):
        first = 1 + index * RES_UNITS
        for k in range(RES_UNITS - 1):
            link(top, first + k, first + k + 1, top=(k % 2 == 0))
        ends[name] = head(first, False)[0]

        # Drop the vdd end into the top tie strip
        x, y = head(first + RES_UNITS - 1, False)
        rect(top, METAL1, x - 0.15, TIE_TOP[0], x + 0.15, y)

        # Lift the source end to Metal2
        x, y = head(first, False)
        rect(top, METAL1, x - 0.15, RES_Y - 1.6, x + 0.15, y)
        rect(top, VIA1, x - 0.095, RES_Y - 1.5, x + 0.095, RES_Y - 1.31)
        rect(top, METAL2, x - 0.2, SOURCE_JOG[0], x + 0.2, RES_Y - 1.21)

    # Tie both heads of each dummy unit to the top tie strip
    for column, side in ((0, -1), (columns - 1, 1)):
        (x, low), (_, high) = head(column, False), head(column, True)
        strap = x + side * 1.3
        rect(top, METAL1, x - 0.15, TIE_TOP[0], x + 0.15, low)
        rect(top, METAL1, min(x, strap) - 0.2, high - 0.15, max(x, strap) + 0.2, high + 0.15)
        rect(top, METAL1, strap - 0.2, TIE_TOP[0], strap + 0.2, high + 0.15)
    return ends, columns


def tie_ring(cell):
    """Draw NWell ties around both device rows and across the gap between them."""
    x0, x1 = RING_X
    bands = [TIE_BOTTOM, TIE_MIDDLE, TIE_TOP]
    for low, high in bands:
        rect(cell, ACTIV, x0, low, x1, high)
        rect(cell, METAL1, x0, low, x1, high)
        cont_row(cell, x0 + 0.7, x1 - 0.7, (low + high) / 2)
    for x in (x0, x1 - 0.6):
        rect(cell, ACTIV, x, TIE_BOTTOM[0], x + 0.6, TIE_TOP[1])
        rect(cell, METAL1, x, TIE_BOTTOM[0], x + 0.6, TIE_TOP[1])
        for low, high in zip(bands, bands[1:]):
            via_column(cell, CONT, x + 0.3, low[1] + 0.1, high[0] - 0.1, pitch=0.36, size=0.16)


def build(out):
    lib = gdstk.Library("filtemp_mirror")
    top = lib.new_cell("filtemp_mirror")

    # Place both device rows
    sources, drains, outputs, joins = {}, {}, {}, {}
    for index, name in enumerate(ORDER):
        x = index * UNIT_PITCH
        dummy = name == "dummy"
        main = mos_unit(top, x, MAIN_Y, MAIN_L, MAIN_W, 1, False, dummy)
        cascode = mos_unit(top, x + CASCODE_X, 0, CASCODE_L, CASCODE_W, 2, True, dummy)
        if dummy:
            # Run the outer strips into the middle tie strip
            outer = 0 if index == 0 else -1
            rect(top, METAL1, main[outer] - 0.15, TIE_MIDDLE[1] - 0.1, main[outer] + 0.15, MAIN_Y)
            rect(top, METAL1, cascode[outer] - 0.15, CASCODE_W, cascode[outer] + 0.15,
                 TIE_MIDDLE[0] + 0.1)
            continue
        sources[name], drains[name] = main
        joins[name] = cascode[0], cascode[2]
        outputs[name] = cascode[1]

        # Run gate stubs to the pg and pc buses
        middle = x + STRIP + MAIN_L / 2
        rect(top, METAL1, middle - 0.2, PG_BUS[0], middle + 0.2, MAIN_Y - 0.25)
        for finger in range(2):
            middle = x + CASCODE_X + STRIP + finger * (CASCODE_L + STRIP) + CASCODE_L / 2
            rect(top, METAL1, middle - 0.2, CASCODE_W + 0.25, middle + 0.2, PC_BUS[1])
    print(f"mirror: device rows, order {' '.join(ORDER)}")

    # Join the gate lines
    first = ORDER.index("p1") * UNIT_PITCH
    last = ORDER.index("p2") * UNIT_PITCH
    rect(top, METAL1, first + STRIP + MAIN_L / 2 - 0.2, PG_BUS[0],
         last + STRIP + MAIN_L / 2 + 0.2, PG_BUS[1])
    rect(top, METAL1, first + CASCODE_X + STRIP + CASCODE_L / 2 - 0.2, PC_BUS[0],
         last + CASCODE_X + 2 * STRIP + 1.5 * CASCODE_L + 0.2, PC_BUS[1])
    label(top, METAL1, "pg", first + STRIP + MAIN_L / 2, sum(PG_BUS) / 2)
    label(top, METAL1, "pc", first + CASCODE_X + STRIP + CASCODE_L / 2, sum(PC_BUS) / 2)

    # Ring the rows with NWell ties
    tie_ring(top)
    label(top, METAL1, "vdd", RING_X[0] + 0.3, sum(TIE_MIDDLE) / 2)

    # Place the source resistors above
    ends, columns = resistor_row(lib, top)
    print(f"mirror: resistor row, {columns - 2} rppd units and 2 dummies")

    # Run each resistor's source end down to its unit's source strip
    for name, x in ends.items():
        strip = sources[name]
        y = sum(SOURCE_JOG) / 2
        wire(top, METAL2, x, y, strip, y)
        strip_to_metal2(top, strip, (MAIN_Y + MAIN_W - 3.0, MAIN_Y + MAIN_W), y + 0.2)
        label(top, METAL2, MAIN_NETS[name][0], x, y)

    # Join each drain to its cascode's two sources
    for name, strip in drains.items():
        left, right = joins[name]
        y = sum(DRAIN_JOIN) / 2
        strip_to_metal2(top, strip, (MAIN_Y, MAIN_Y + 3.0), y - 0.2)
        strip_to_metal2(top, left, (CASCODE_W - 3.0, CASCODE_W), y + 0.2)
        strip_to_metal2(top, right, (CASCODE_W - 3.0, CASCODE_W), y + 0.2)
        wire(top, METAL2, left, y, right, y)
        label(top, METAL2, MAIN_NETS[name][2], (left + strip) / 2, y)

    # Drop the cascode drains to the outputs
    for name, x in outputs.items():
        strip_to_metal2(top, x, (0.0, 3.0), OUTPUT_END)
        if CASCODE_NETS[name][2] == "vref_core":
            via_column(top, VIA2, x, VREF_BUS[0] + 0.05, VREF_BUS[1] - 0.05)
    rect(top, METAL3, outputs["p1"] - 0.5, VREF_BUS[0], outputs["p2"] + 0.5, VREF_BUS[1])
    label(top, METAL3, "vref_core", outputs["p1"], sum(VREF_BUS) / 2)
    label(top, METAL2, "ptat_core", outputs["c"], OUTPUT_END + 0.2)

    # Cover the rows with thick oxide, and everything with one well at vdd.
    # The resistors sit in the well too, because the schematic puts their bulk on vdd.
    x0, x1 = RING_X
    rect(top, THICKGATEOX, x0 - 0.7, TIE_BOTTOM[0] - 0.7, x1 + 0.7, TIE_TOP[1] + 0.7)
    rect(top, NWELL, x0 - 0.7, TIE_BOTTOM[0] - 0.7, x1 + 0.7, RES_Y + RES_L + 1.6)

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"mirror: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


def main():
    parser = argparse.ArgumentParser(description="Draw the filtemp PTAT mirror.")
    parser.add_argument("--out", default="build/layout/filtemp_mirror.gds")
    args = parser.parse_args()
    build(args.out)
    print(f"mirror: wrote {args.out}")


if __name__ == "__main__":
    main()
