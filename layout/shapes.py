"""Layers and drawing primitives of the layout scripts"""

import gdstk

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
SALBLOCK = (28, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
THICKGATEOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
EXTBLOCK = (111, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
POLYRES = (128, 0)
VMIM = (129, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def via_column(cell, layer, x, y0, y1, pitch=0.41, size=0.19):
    """Place square cuts centred on x, from y0 up to y1."""
    count = max(1, int((y1 - y0 - size) / pitch) + 1)
    start = (y0 + y1) / 2 - (count - 1) * pitch / 2
    for k in range(count):
        y = start + k * pitch
        rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cont_row(cell, x0, x1, y, pitch=0.36):
    """Place contacts of 0.16 um centred on y, from x0 to x1."""
    count = max(1, int((x1 - x0 - 0.16) / pitch) + 1)
    start = (x0 + x1) / 2 - (count - 1) * pitch / 2
    for k in range(count):
        x = start + k * pitch
        rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def label(cell, layer, name, x, y, half=0.15):
    rect(cell, PIN[layer], x - half, y - half, x + half, y + half)
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def rppd_unit(lib, width, length, blocks=True):
    """Draw one straight rppd, body corner at the origin.

    Without blocks, the pSD implant, SalBlock and EXTBlock are left to the caller, which
    draws them over a whole row of units.
    """
    cell = lib.new_cell("rppd_unit")
    rect(cell, POLYRES, 0, 0, width, length)
    if blocks:
        rect(cell, SALBLOCK, -0.2, 0, width + 0.2, length)
        rect(cell, EXTBLOCK, -0.2, 0, width + 0.2, length)
        rect(cell, EXTBLOCK, -0.18, -0.61, width + 0.18, length + 0.61)
        rect(cell, PSD, -0.18, -0.61, width + 0.18, length + 0.61)
    for y in (-0.28, length + 0.28):
        rect(cell, GATPOLY, 0, y - 0.15, width, y + 0.15)
        rect(cell, CONT, 0.07, y - 0.08, width - 0.07, y + 0.08)
        rect(cell, METAL1, 0.02, y - 0.15, width - 0.02, y + 0.15)
    rect(cell, GATPOLY, 0, -0.43, width, 0)
    rect(cell, GATPOLY, 0, length, width, length + 0.43)
    return cell
