#!/usr/bin/env python3
"""Type out the regular part of the Kuijk core: npn units and rppd strings."""

import argparse
import re
from pathlib import Path

BEGIN = "* begin of typed-out array"
END = "* end of typed-out array"

# Whole counts of one rppd unit per resistor
UNIT = "rppd w=2u l=10u"
COUNTS = {"r1a": 59, "r1b": 59, "r3": 8, "rl": 100}
ENDS = {"r1a": ("vref_core", "a"), "r1b": ("vref_core", "b"),
        "r3": ("b", "c"), "rl": ("ptat_core", "vss")}


def npn_lines(per_unit):
    """Return Q1 (one unit) and Q2 (eight units), each unit a cluster of separate devices."""
    lines = ["* selft=0: a Q1 device carries at most 0.5 uA at about 0.7 V, under 0.4 uW, and heats",
             "* by well under 0.01 K; the self-heating network also stalls at zero current",
             f"* Q1: one unit of {per_unit} npn13G2, diode-connected"]
    lines += [f"xq1_{k:02d} a a vss vss npn13G2 Nx=1 selft=0" for k in range(per_unit)]
    lines.append(f"* Q2: eight units of {per_unit} npn13G2, diode-connected")
    for unit in range(8):
        lines += [f"xq2_{unit}_{k:02d} c c vss vss npn13G2 Nx=1 selft=0"
                  for k in range(per_unit)]
    return lines


def resistor_lines():
    """Return each resistor as a series string of the one rppd unit."""
    lines = []
    for name, count in COUNTS.items():
        top, bottom = ENDS[name]
        nodes = [top] + [f"{name}_{k}" for k in range(1, count)] + [bottom]
        lines.append(f"* {name.upper()}: {count} units in series")
        lines += [f"x{name}_{k:03d} {nodes[k]} {nodes[k + 1]} vss {UNIT}" for k in range(count)]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--per-unit", type=int, default=16, help="npn13G2 devices per unit")
    parser.add_argument("--source", default="blocks/core.sp")
    parser.add_argument("--out", help="write here instead of rewriting the source")
    args = parser.parse_args()

    text = Path(args.source).read_text()
    body = "\n".join([
        BEGIN,
        f"* Typed out by blocks/core_array.py --per-unit {args.per_unit}; do not edit by hand.",
        *npn_lines(args.per_unit),
        *resistor_lines(),
        END,
    ])
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        raise SystemExit(f"{args.source}: no typed-out array section")
    out = Path(args.out or args.source)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(pattern.sub(lambda _: body, text))
    print(f"core_array: wrote {out} with {args.per_unit} devices per unit")


if __name__ == "__main__":
    main()
