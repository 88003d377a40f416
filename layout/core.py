#!/usr/bin/env python3
"""Kuijk core layout"""

import argparse
import os
from pathlib import Path

import gdstk

from shapes import (ACTIV, GATPOLY, CONT, METAL1, METAL2, PSD, VIA1, VIA2, METAL3, NWELL,
                    THICKGATEOX, VIA3, METAL4, rect, via_column, cont_row, label, rppd_unit)

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

# npn13G2 array, pitch with the cells' Activ rings abutted
NPN_DX = 6.3
NPN_DY = 6.71
NPN_COUNT = 14

# rppd strings, units of each string in every row
RUN = {"r1a": 15, "r1b": 15, "r3": 2, "rl": 25}
# Units shorted at the far end of a string, which set K = R1/R3 finer than a row of units
SHORTED = ("r1a", "r1b")
RES_ROWS = 4
RES_PITCH = 3.0
ROW_PITCH = 18.2
LANE_PITCH = 0.8
RES_BOTTOM = -4.5
RES_TOP = (RES_ROWS - 1) * ROW_PITCH + 14.6

# Input pair, groups of two fingers sharing a drain
PAIR_GROUPS = "abbaabbaab"
FINGER_W = 25.0
FINGER_L = 4.0
STRIP = 0.38
GATE_PITCH = FINGER_L + STRIP


def npn_role(col, row):
    """Return the net of a cell's collector and base: 'a' for Q1, 'c' for Q2, None for a dummy."""
    if col in (0, NPN_COUNT - 1) or row in (0, NPN_COUNT - 1):
        return None
    return "a" if ((col - 1) // 4, (row - 1) // 4) == (1, 1) else "c"


def npn_array(lib, kit_cell):
    """Draw the npn13G2 array with its substrate ties and return it with its drops."""
    cell = lib.new_cell("npn_array")
    count = NPN_COUNT

    # Keep the tracks clear of the emitter's Metal2 pad, which is 1.85 um wide under a narrower pin.
    tracks = {"a": 1.4, "c": 2.1}

    for col in range(count):
        for row in range(count):
            x, y = col * NPN_DX, row * NPN_DY
            cell.add(gdstk.Reference(kit_cell, (x, y)))
            net = npn_role(col, row)

            # Strap the emitter to the left ring
            rect(cell, METAL1, x - 3.0, y - 0.5, x - 0.3, y + 0.5)

            # Join collector and base on the right
            right = x + 3.0 if net is None else x + 2.4
            rect(cell, METAL1, x + 0.7, y - 1.26, right, y + 1.25)
            if net is not None:
                rect(cell, VIA1, x + tracks[net] - 0.095, y - 0.5, x + tracks[net] + 0.095, y - 0.31)
                rect(cell, VIA1, x + tracks[net] - 0.095, y + 0.31, x + tracks[net] + 0.095, y + 0.5)

    # Contact the abutted rings as substrate ties
    columns = [-2.9] + [k * NPN_DX - NPN_DX / 2 for k in range(1, count)] + [(count - 1) * NPN_DX + 2.9]
    rows = [-2.88] + [k * NPN_DY - 3.13 for k in range(1, count)] + [(count - 1) * NPN_DY + 3.33]
    for x in columns:
        rect(cell, METAL1, x - 0.3, rows[0] - 0.3, x + 0.3, rows[-1] + 0.3)
        for row in range(count):
            for y in (-2.23, 0.22, 2.67):
                rect(cell, CONT, x - 0.08, row * NPN_DY + y - 0.08, x + 0.08, row * NPN_DY + y + 0.08)
    for y in rows:
        rect(cell, METAL1, columns[0] - 0.3, y - 0.3, columns[-1] + 0.3, y + 0.3)
        for col in range(count):
            for x in (-2.25, 0.0, 2.25):
                rect(cell, CONT, col * NPN_DX + x - 0.08, y - 0.08, col * NPN_DX + x + 0.08, y + 0.08)

    # Run collector tracks and ground drops past the bottom edge
    bottom = rows[0] - 1.0
    drops = {"a": [], "c": [], "vss": columns}
    for col in range(count):
        for net, offset in tracks.items():
            used = [row for row in range(count) if npn_role(col, row) == net]
            if used:
                x = col * NPN_DX + offset
                rect(cell, METAL2, x - 0.2, bottom, x + 0.2, max(used) * NPN_DY + 1.0)
                drops[net].append(x)
    for x in columns:
        rect(cell, VIA1, x - 0.095, rows[0] - 0.095, x + 0.095, rows[0] + 0.095)
        rect(cell, METAL2, x - 0.2, bottom, x + 0.2, rows[0] + 0.2)

    return cell, drops, bottom


def resistor_pattern():
    """Return one row's order of strings, each spread evenly along the row."""
    total = sum(RUN.values())
    slots = sorted(((k + 0.5) * total / count, (index + k) % 2, name)
                   for index, (name, count) in enumerate(RUN.items()) for k in range(count))
    return [name for *_, name in slots]


def lane(row, side, index):
    """Return the y range of a string's lane below (side -1) or above (side 1) a row."""
    y = row * ROW_PITCH
    if side < 0:
        return y - 1.5 - index * LANE_PITCH, y - 1.1 - index * LANE_PITCH
    return y + 11.1 + index * LANE_PITCH, y + 11.5 + index * LANE_PITCH


def head_stub(cell, x, row, side, y_end):
    """Run Metal1 from a unit's head at x to y_end."""
    y = row * ROW_PITCH
    start = y - 0.2 if side < 0 else y + 10.2
    rect(cell, METAL1, x - 0.3, start, x + 0.3, y_end)


def via_stack(cell, x, y, top):
    """Stack vias from a Metal1 line on x at y up to a pad on Metal2, Metal3 or Metal4 (top 2, 3, 4)."""
    levels = [(VIA1, METAL2), (VIA2, METAL3), (VIA3, METAL4)][:top - 1]
    for level, (cut, metal) in enumerate(levels):
        shift = 0.25 if level % 2 else -0.15
        rect(cell, cut, x + shift - 0.095, y - 0.095, x + shift + 0.095, y + 0.095)
        rect(cell, metal, x - 0.45, y - 0.2, x + 0.45, y + 0.2)


def resistor_array(lib):
    """Draw the interdigitated rppd rows and return the strings' end points."""
    cell = lib.new_cell("resistors")
    unit = rppd_unit(lib, 2, 10)
    pattern = resistor_pattern()
    columns = len(pattern) + 2
    names = list(RUN)

    # Place the rows with a dummy at each end
    for row in range(RES_ROWS):
        for col in range(columns):
            cell.add(gdstk.Reference(unit, (col * RES_PITCH, row * ROW_PITCH)))

    # Link each string's units along its row
    ends = {}
    for name in names:
        index = names.index(name)
        order = [1 + k for k, each in enumerate(pattern) if each == name]
        for row in range(RES_ROWS):
            units = order if row % 2 == 0 else order[::-1]
            xs = [col * RES_PITCH + 1.0 for col in units]
            for k in range(len(xs) - 1):
                side = 1 if k % 2 == 0 else -1
                low, high = lane(row, side, index)
                for x in xs[k:k + 2]:
                    head_stub(cell, x, row, side, low if side < 0 else high)
                    rect(cell, VIA1, x - 0.095, (low + high) / 2 - 0.095, x + 0.095, (low + high) / 2 + 0.095)
                rect(cell, METAL2, min(xs[k:k + 2]) - 0.3, low, max(xs[k:k + 2]) + 0.3, high)

            # Carry the string to the next row or out of the block.
            # A string with an even count in a row leaves it at the bottom, so it hops over on Metal3.
            exit_side = 1 if len(xs) % 2 else -1
            if row == 0:
                ends[name, "first"] = xs[0], RES_BOTTOM
                head_stub(cell, xs[0], row, -1, RES_BOTTOM - 0.2)
                via_stack(cell, xs[0], RES_BOTTOM, 2)
            if row == RES_ROWS - 1:
                ends[name, "last"] = xs[-1], RES_TOP
                if name in SHORTED:
                    rect(cell, METAL1, xs[-1] - 0.3, row * ROW_PITCH - 0.2, xs[-1] + 0.3,
                         row * ROW_PITCH + 10.2)
                if exit_side > 0:
                    head_stub(cell, xs[-1], row, 1, RES_TOP + 0.2)
                    via_stack(cell, xs[-1], RES_TOP, 2)
                else:
                    y = row * ROW_PITCH - 0.28
                    via_stack(cell, xs[-1], y, 3)
                    rect(cell, METAL3, xs[-1] - 0.05, y - 0.2, xs[-1] + 0.45, RES_TOP + 0.2)
                    rect(cell, VIA2, xs[-1] + 0.155, RES_TOP - 0.095, xs[-1] + 0.345, RES_TOP + 0.095)
                    rect(cell, METAL2, xs[-1] - 0.45, RES_TOP - 0.2, xs[-1] + 0.45, RES_TOP + 0.2)
            elif exit_side > 0:
                head_stub(cell, xs[-1], row, 1, (row + 1) * ROW_PITCH - 0.2)
            else:
                y = row * ROW_PITCH - 0.28
                via_stack(cell, xs[-1], y, 3)
                via_stack(cell, xs[-1], y + ROW_PITCH, 3)
                rect(cell, METAL3, xs[-1] - 0.05, y - 0.2, xs[-1] + 0.45, y + ROW_PITCH + 0.2)

    # Tie the dummies' heads to a strap on each side
    for x, side in ((-0.9, 1), (columns * RES_PITCH - 0.1, -1)):
        rect(cell, METAL1, x - 0.3, -0.43, x + 0.3, RES_TOP + 0.2)
        via_stack(cell, x, RES_TOP, 2)
        ends["dummy", side] = x, RES_TOP
        for row in range(RES_ROWS):
            for y in (row * ROW_PITCH - 0.28, row * ROW_PITCH + 10.28):
                rect(cell, METAL1, x, y - 0.15, x + side * 1.5, y + 0.15)

    return cell, ends


def input_pair(lib):
    """Draw the hv PMOS pair with its NWell ring and return it with its bus positions."""
    cell = lib.new_cell("input_pair")
    gates = ["tail"] + [net for group in PAIR_GROUPS for net in (group, group)] + ["tail"]
    strips = ["tail", "tail"]
    for group in PAIR_GROUPS:
        strips += ["d" + group, "tail"]
    strips.append("tail")
    width = len(gates) * GATE_PITCH + STRIP

    # Draw diffusion, gates and gate contacts
    rect(cell, ACTIV, 0, 0, width, FINGER_W)
    rect(cell, PSD, -0.18, -0.8, width + 0.18, FINGER_W + 0.4)
    buses = {"tail": (1.0, 3.0), "da": (11.0, 13.0), "db": (20.0, 22.0), "b": (-3.4, -2.4), "a": (-4.8, -3.8)}
    for k, net in enumerate(gates):
        x = STRIP + k * GATE_PITCH
        rect(cell, GATPOLY, x, -0.6, x + FINGER_L, FINGER_W + 0.18)
        cont_row(cell, x + 0.15, x + FINGER_L - 0.15, -0.42)
        rect(cell, METAL1, x + 0.1, -0.6, x + FINGER_L - 0.1, -0.25)
        # Tie each dummy gate to its outer strip, so that drain, gate and source are all tail
        if net == "tail":
            side = x - STRIP / 2 if k == 0 else x + FINGER_L + STRIP / 2
            rect(cell, METAL1, min(side, x + 1), -0.6, max(side, x + FINGER_L - 1), -0.25)
            continue
        middle = x + FINGER_L / 2
        rect(cell, VIA1, middle - 0.095, -0.52, middle + 0.095, -0.33)
        low = buses[net][0]
        rect(cell, METAL2, middle - 0.25, low, middle + 0.25, -0.2)
        via_column(cell, VIA2, middle, low + 0.05, low + 0.95)

    # Contact the strips and drop them onto their buses
    for k, net in enumerate(strips):
        x = k * GATE_PITCH + STRIP / 2
        via_column(cell, CONT, x, 0.07, FINGER_W - 0.07, pitch=0.36, size=0.16)
        rect(cell, METAL1, x - 0.15, -0.6 if k in (0, len(strips) - 1) else 0, x + 0.15, FINGER_W)
        low, high = buses[net]
        via_column(cell, VIA1, x, low + 0.05, high - 0.05)

    # Ring the well with NWell ties
    ring = (-1.3, -1.9, width + 1.3, FINGER_W + 1.3)
    x0, y0, x1, y1 = ring
    for box in ((x0, y0, x0 + 0.6, y1), (x1 - 0.6, y0, x1, y1), (x0, y0, x1, y0 + 0.6), (x0, y1 - 0.6, x1, y1)):
        rect(cell, ACTIV, *box)
        rect(cell, METAL1, *box)
    for x in (x0 + 0.3, x1 - 0.3):
        via_column(cell, CONT, x, y0 + 0.1, y1 - 0.1, pitch=0.36, size=0.16)
    for y in (y0 + 0.3, y1 - 0.3):
        cont_row(cell, x0 + 0.7, x1 - 0.7, y)
    rect(cell, NWELL, x0 - 0.7, y0 - 0.7, x1 + 0.7, y1 + 0.7)
    rect(cell, THICKGATEOX, x0 - 0.7, y0 - 0.7, x1 + 0.7, y1 + 0.7)

    # Draw the buses, with tail reaching the ring
    for net in ("tail", "da", "db"):
        low, high = buses[net]
        left, right = (x0, x1) if net == "tail" else (-0.2, width + 0.2)
        rect(cell, METAL2, left, low, right, high)
    for x in (x0 + 0.3, x1 - 0.3):
        via_column(cell, VIA1, x, 1.05, 2.95)
    for net in ("a", "b"):
        low, high = buses[net]
        rect(cell, METAL3, 0, low, width, high)

    return cell, buses


def build(out):
    lib = gdstk.Library("filtemp_core")
    kit = gdstk.read_gds(os.path.join(os.environ["PDK_ROOT"], KIT_CELLS))
    npn = kit["npn13G2"]
    for each in [npn, *npn.dependencies(True)]:
        lib.add(each)
    top = lib.new_cell("filtemp_core")

    # Place resistors, bus channel, npn array and pair
    resistors, ends = resistor_array(lib)
    top.add(gdstk.Reference(resistors))
    print(f"core: resistors, {RES_ROWS} rows of {sum(RUN.values())} units and 2 dummies, the last "
          f"unit of {' and '.join(SHORTED)} shorted")
    channel = {net: RES_TOP + 2.0 + 2.0 * k for k, net in enumerate(("vss", "c", "b", "a"))}
    array, tracks, array_bottom = npn_array(lib, npn)
    # Shift the array by 8.4 um, so that none of its drops meets a resistor drop in the channel.
    array_x, array_y = 8.4, RES_TOP + 14.0
    top.add(gdstk.Reference(array, (array_x, array_y)))
    print(f"core: npn13G2 array, {NPN_COUNT} x {NPN_COUNT} cells with the outer ring as dummies")
    pair, pair_buses = input_pair(lib)
    pair_x, pair_y = 97.0, RES_TOP + 16.0
    top.add(gdstk.Reference(pair, (pair_x, pair_y)))
    print(f"core: input pair, groups {PAIR_GROUPS.upper()} between two dummy gates")

    # Drop the block ends onto the channel buses
    drops = {net: [] for net in channel}
    for net, xs in tracks.items():
        for x in xs:
            x += array_x
            rect(top, METAL2, x - 0.2, channel[net], x + 0.2, array_y + array_bottom + 0.1)
            drops[net].append(x)
    for key, net in ((("r1a", "last"), "a"), (("r1b", "last"), "b"), (("r3", "last"), "c"),
                     (("rl", "last"), "vss"), (("dummy", 1), "vss"), (("dummy", -1), "vss")):
        x, y = ends[key]
        rect(top, METAL2, x - 0.2, y, x + 0.2, channel[net] + 1.0)
        drops[net].append(x)
    for net, offset in (("a", 1.5), ("b", 3.0)):
        x = pair_x + offset
        rect(top, METAL2, x - 0.2, channel[net], x + 0.2, pair_y + pair_buses[net][1])
        via_column(top, VIA2, x, pair_y + pair_buses[net][0] + 0.05, pair_y + pair_buses[net][1] - 0.05)
        drops[net].append(x)
    for net, y in channel.items():
        rect(top, METAL3, min(drops[net]) - 0.5, y, max(drops[net]) + 0.5, y + 1.0)
        for x in drops[net]:
            via_column(top, VIA2, x, y + 0.05, y + 0.95)

    # Lift R3's lower end to b on Metal4
    x, y = ends["r3", "first"]
    via_stack(top, x, y, 4)
    rect(top, METAL4, x - 0.45, y - 0.2, x + 0.45, channel["b"] + 1.0)
    via_column(top, VIA3, x - 0.15, channel["b"] + 0.05, channel["b"] + 0.95)

    # Join and label the lower ends
    x0, y = ends["r1a", "first"]
    x1, _ = ends["r1b", "first"]
    rect(top, METAL2, x0, y - 0.2, x1, y + 0.2)
    label(top, METAL2, "vref_core", (x0 + x1) / 2, y, 0.15)
    x, y = ends["rl", "first"]
    label(top, METAL2, "ptat_core", x, y, 0.15)

    # Label the pair's ports and ground
    for net in ("tail", "da", "db"):
        low, high = pair_buses[net]
        label(top, METAL2, net, pair_x + GATE_PITCH, pair_y + (low + high) / 2, 0.3)
    label(top, METAL3, "vss", min(drops["vss"]), channel["vss"] + 0.5, 0.3)

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"core: {x1 - x0:.1f} x {y1 - y0:.1f} um")


def main():
    parser = argparse.ArgumentParser(description="Draw the filtemp core.")
    parser.add_argument("--out", default="build/layout/filtemp_core.gds")
    args = parser.parse_args()
    build(args.out)
    print(f"core: wrote {args.out}")


if __name__ == "__main__":
    main()
