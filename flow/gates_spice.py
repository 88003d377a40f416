#!/usr/bin/env python3
"""Gate-level SPICE netlist of the routed ready logic"""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/flow/results/ihp-sg13g2/filtemp_ctrl/base/6_final.v"
OUT = ROOT / "build/ctrl/filtemp_ctrl.sp"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PORTS = ("clk", "en", "good_lv", "ready")
SUPPLIES = {"VDD": "dvdd", "VSS": "vss"}

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBdDhH][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{};,.:=]")


def read_kit_cells(path):
    """Return {cell: (ports, has_devices)} from the kit's cell netlist."""
    cells = {}
    name = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name, ports, devices = words[1], words[2:], False
        elif keyword == ".ends":
            cells[name] = (ports, devices)
            name = None
        elif name and not keyword.startswith((".", "+")):
            devices = True
    return cells


def tokens(text):
    """Split Verilog text, without its comments, into tokens."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    return TOKEN.findall(text)


def net_name(words):
    """Join a connection's tokens into one net name."""
    return "".join(words).lstrip("\\").strip()


def read_netlist(path, cells):
    """Return the module name, its ports, and (cell, instance, {pin: net}) for each instance."""
    module, ports, instances = None, [], []
    statement = []
    for token in tokens(Path(path).read_text()):
        if token != ";":
            statement.append(token)
            continue
        words, statement = statement, []
        if not words:
            continue
        if words[0] == "module":
            module = words[1]
        elif words[0] in ("input", "output"):
            ports += [word for word in words[1:] if word != ","]
        elif words[0] == "assign":
            raise ValueError(f"{path}: assign statements are not handled: {' '.join(words)}")
        elif words[0] in cells:
            instances.append((words[0], net_name([words[1]]), connections(words[2:])))
        elif words[0] not in ("wire", "endmodule"):
            raise ValueError(f"{path}: unknown cell or statement {words[0]}")
    return module, ports, instances


def connections(words):
    """Return {pin: net} from the tokens of '( .PIN(net), ... )'."""
    found = {}
    position = 0
    while position < len(words):
        if words[position] != ".":
            position += 1
            continue
        pin = words[position + 1]
        depth, end = 0, position + 2
        for end in range(position + 2, len(words)):
            depth += {"(": 1, ")": -1}.get(words[end], 0)
            if depth == 0:
                break
        found[pin] = net_name(words[position + 3:end]) or None
        position = end + 1
    return found


def spice_names(nets):
    """Map each Verilog net to a unique SPICE node name."""
    names, used = {}, set(SUPPLIES.values())
    for net in nets:
        name = re.sub(r"[^A-Za-z0-9_]", "_", net)
        if not name[:1].isalpha():
            name = "n" + name
        while name.lower() in used:
            name += "_"
        used.add(name.lower())
        names[net] = name
    return names


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=NETLIST, help="final Verilog netlist of the flow")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--name", default="filtemp_ctrl", help="subcircuit name")
    args = parser.parse_args()

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    cells = read_kit_cells(kit)
    module, ports, instances = read_netlist(args.netlist, cells)
    if sorted(ports) != sorted(PORTS):
        sys.exit(f"{args.netlist}: ports {ports}, expected {list(PORTS)}")

    # Leave out cells with no devices
    empty = sorted({cell for cell, _, _ in instances if not cells[cell][1]})
    kept = [instance for instance in instances if cells[instance[0]][1]]

    # Name the nodes, ports first
    nets = list(PORTS)
    for _, _, pins in kept:
        nets += [net for net in pins.values() if net and net not in nets]
    names = spice_names(nets)

    lines = [f"* Gate-level netlist of {module} from {Path(args.netlist).name}", "",
             f".include {kit}", "",
             f".subckt {args.name} {' '.join(SUPPLIES.values())} {' '.join(PORTS)}"]
    labels = spice_names([instance for _, instance, _ in kept])
    open_pins = 0
    for cell, instance, pins in kept:
        nodes = []
        for port in cells[cell][0]:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
            elif pins.get(port):
                nodes.append(names[pins[port]])
            else:
                open_pins += 1
                nodes.append(f"open_{open_pins}")
        lines.append(f"x{labels[instance]} {' '.join(nodes)} {cell}")
    lines.append(f".ends {args.name}")

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print(f"gates_spice: {len(kept)} cells into {out}")
    if empty:
        print(f"gates_spice: left out cells with no devices: {' '.join(empty)}")


if __name__ == "__main__":
    main()
