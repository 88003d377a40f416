#!/usr/bin/env python3
"""Simulation netlist of a drawn block from Magic's extraction."""

import argparse
import re
from pathlib import Path

# The core's rppd strings, top to bottom, as blocks/core_array.py names them
STRINGS = {"r1a": ("vref_core", "a"), "r1b": ("vref_core", "b"), "r3": ("b", "c"),
           "rl": ("ptat_core", "vss")}
STRINGS_ENDS = {end for ends in STRINGS.values() for end in ends}

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
AREAS = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}

# Shorted dummies: every terminal that a device would conduct through on one net
DUMMIES = {
    "npn13g2": 3,        # collector, base, emitter
    "sg13_hv_nmos": 3,   # drain, gate, source
    "sg13_hv_pmos": 3,
    "rppd": 2,           # both heads
}


def device(line):
    """Return (model, terminals) of an instance line, or None for any other line."""
    fields = line.split()
    if not fields or not fields[0].upper().startswith("X"):
        return None
    names = [field for field in fields[1:] if "=" not in field]
    model = names[-1].lower()
    return model, names[:-1]


def parameters(line):
    return dict(field.split("=", 1) for field in line.split()[1:] if "=" in field)


def metres(text):
    """Return a SPICE length, area or plain number as a float."""
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def mos_key(model, terminals, length):
    """Return what makes a MOS the same device: model, gate, its two channel ends, bulk, length."""
    drain, gate, source, bulk = terminals
    return model, gate, frozenset((drain, source)), bulk, round(metres(length) * 1e9)


def schematic_devices(path):
    """Return {key: (name, terminals)} of the schematic's MOS and other devices.

    Other devices that share their first two nets with another, such as the npn13G2 of one
    unit or the units of an rppd string, are left out: no name would pick one of them.
    """
    found, shared = {}, set()
    for line in Path(path).read_text().splitlines():
        parsed = device(line)
        if parsed is None:
            continue
        model, terminals = parsed
        name = line.split()[0].lower()
        if model in MOS:
            key = mos_key(model, terminals, parameters(line)["l"])
            if key in found:
                raise SystemExit(f"extracted: {name} and {found[key][0]} in {path} "
                                 "share their nets")
        else:
            key = model, frozenset(terminals[:2])
            if key in found:
                shared.add(key)
        found[key] = name, terminals
    return {key: value for key, value in found.items() if key not in shared}


def named_devices(lines, schematic):
    """Give each device its schematic name, joining the parallel fingers of a MOS into one.

    A MOS is matched on model, gate, channel ends, bulk and length, and its fingers become
    one instance of the summed width and finger count, oriented as the schematic draws it,
    so a testbench can read or alter it by name. A two-terminal device is matched on its
    nets. Devices without a match, such as the units of an rppd string, keep their names.
    """
    devices = schematic_devices(schematic)
    fingers, kept = {}, []
    for line in lines:
        parsed = device(line)
        if parsed and parsed[0] in MOS:
            model, terminals = parsed
            key = mos_key(model, terminals, parameters(line)["l"])
            if key not in devices:
                raise SystemExit(f"extracted: no schematic device for {line}")
            fingers.setdefault(key, []).append(line)
            continue
        if parsed and (key := (parsed[0], frozenset(parsed[1][:2]))) in devices:
            line = " ".join([devices[key][0]] + line.split()[1:])
        kept.append(line)

    joined = []
    for key, group in fingers.items():
        name, terminals = devices[key]
        total = {"w": 0.0, "ng": 0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
        for line in group:
            values = parameters(line)
            flipped = device(line)[1][0] != terminals[0]
            total["w"] += metres(values["w"])
            total["ng"] += int(values.get("ng", "1"))
            for area in ("as", "ad", "ps", "pd"):
                total[AREAS[area] if flipped else area] += metres(values.get(area, "0"))
        fields = [name, *terminals, key[0], f"w={total['w'] * 1e6:.6g}u",
                  f"l={key[4] / 1e3:.6g}u", f"ng={total['ng']}"]
        fields += [f"{area}={total[area]:.6g}" for area in ("as", "ad", "ps", "pd")]
        joined.append(" ".join(fields))
    missing = sorted(name for key, (name, _) in devices.items()
                     if key[0] in MOS and key not in fingers)
    if missing:
        raise SystemExit(f"extracted: no layout device for {', '.join(missing)}")
    ends = kept.index(next(line for line in kept if line.lower().startswith(".ends")))
    return kept[:ends] + joined + kept[ends:], len(joined)


def string_names(lines):
    """Return {Magic's net: schematic net} for the inner nets of each rppd string.

    Each string is walked from its top through rppd units in series, so its k-th inner net
    gets the schematic's name (r1a_k), so that probes reach it on both netlists.
    """
    units = []
    for line in lines:
        parsed = device(line)
        if parsed and parsed[0] == "rppd" and parsed[1][0] != parsed[1][1]:
            units.append(tuple(parsed[1][:2]))
    touching = {}
    for index, ends in enumerate(units):
        for end in ends:
            touching.setdefault(end, []).append(index)

    names = {}
    for name, (top, bottom) in STRINGS.items():
        for first in touching.get(top, []):
            path, net, unit = [], top, first
            while True:
                net = units[unit][1] if units[unit][0] == net else units[unit][0]
                path.append(net)
                onward = [other for other in touching[net] if other != unit]
                if net in STRINGS_ENDS or len(onward) != 1:
                    break
                unit = onward[0]
            if net == bottom:
                names.update({inner: f"{name}_{k}" for k, inner in enumerate(path[:-1], 1)})
                break
        else:
            raise SystemExit(f"extracted: no rppd string from {top} to {bottom}")
    return names


def convert(text, strings=True):
    """Return the netlist without shorted dummies and with self-heating off; count both."""
    kept, dropped, heated = [], 0, 0
    lines = text.splitlines()
    renamed = string_names(lines) if strings else {}
    for line in lines:
        line = " ".join(renamed.get(field, field) for field in line.split())
        parsed = device(line)
        if parsed and parsed[0] in DUMMIES:
            model, terminals = parsed
            if len(set(terminals[:DUMMIES[model]])) == 1:
                dropped += 1
                continue
            if model == "npn13g2":
                line = re.sub(r"\s+selft=\S+", "", line) + " selft=0"
                heated += 1
        kept.append(line)
    return "\n".join(kept) + "\n", dropped, heated, len(renamed)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="netlist written by signoff extract")
    parser.add_argument("--schematic", required=True, help="the block's schematic, for names")
    parser.add_argument("--core", action="store_true",
                        help="the core: name its rppd strings' inner nets, and expect npn13G2")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    body, dropped, heated, renamed = convert(Path(args.source).read_text(), strings=args.core)
    if args.core and heated == 0:
        raise SystemExit(f"extracted: no npn13G2 in {args.source}")
    lines, named = named_devices(body.splitlines(), args.schematic)
    header = [f"* Generated by layout/extracted.py from the Magic extraction of {args.source}.",
              "* Each MOS carries its schematic name, its parallel fingers joined into one",
              "* instance. Shorted dummies are left out."]
    if args.core:
        header += ["* The inner nets of the rppd strings get their schematic names, and every",
                   "* npn13G2 runs with selft=0: a Q1 device carries at most 0.5 uA at about",
                   "* 0.7 V, under 0.4 uW, and heats by well under 0.01 K."]
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(header + lines) + "\n")
    print(f"extracted: wrote {out}, {named} MOS named, {renamed} string nets named, "
          f"{dropped} shorted dummies left out, {heated} npn13G2 at selft=0")


if __name__ == "__main__":
    main()
