"""gm/ID tables of the sg13_hv devices at -40, 27 and 125 C."""

import argparse
import csv
import os
import subprocess
import sys
from pathlib import Path

from filtemp.spice import kit_header, read_table, write_spiceinit

TEMPERATURES = (-40, 27, 125)
LENGTHS_UM = (0.5, 1, 2, 4, 8, 16, 20)
WIDTH_UM = 10.0
VDS = 1.0

DECK = """gm/ID sweep {device} L={length}u
{header}
xm d g s b {device} w={width}u l={length}u
vd d 0 {vd}
vg g 0 0
vs s 0 0
vb b 0 0
.option temp={temperature}
.control
set wr_singlescale
set wr_vecnames
dc vg {vstart} {vstop} {vstep}
let id = abs(i(vd))
let gm = abs(deriv(id))
wrdata {out} id gm
.endc
.end
"""


def sweep(device, length, temperature, folder):
    """Run one Vgs sweep and return rows of (vgs, id, gm)."""
    sign = -1 if "pmos" in device else 1
    out = folder / f"{device}_{length}_{temperature}.dat"
    deck = DECK.format(
        device=device, length=length, width=WIDTH_UM, temperature=temperature,
        header=kit_header("tt"), vd=sign * VDS, vstart=0, vstop=sign * 2.0,
        vstep=sign * 0.01, out=out.name)
    path = folder / f"{device}_{length}_{temperature}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0 or not out.exists():
        sys.exit(f"gmid: ngspice failed on {path}\n{result.stdout[-2000:]}")
    columns = read_table(out)
    return [(abs(v), i, g) for v, i, g in zip(columns["v-sweep"], columns["id"], columns["gm"])]


def lookup(table, length, temperature, gm_id):
    """Return (vgs, ID/W in uA/um) where a device first falls to gm/ID from above."""
    rows = [row for row in csv.DictReader(open(table))
            if float(row["l_um"]) == length and float(row["temp_c"]) == temperature]
    if not rows:
        raise ValueError(f"{table}: no rows at L={length} um and {temperature} C")
    peak = max(range(len(rows)), key=lambda k: float(rows[k]["gm_id_per_v"]))
    for row in rows[peak:]:
        if float(row["gm_id_per_v"]) <= gm_id:
            return float(row["vgs_v"]), float(row["id_per_w_ua_um"])
    raise ValueError(f"{table}: gm/ID {gm_id} not reached at L={length} um")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--query", nargs=4, metavar=("DEVICE", "L_UM", "TEMP_C", "GM_ID"),
                        help="print Vgs and ID/W from a written table")
    args = parser.parse_args()
    folder = Path(args.out)
    if args.query:
        device, length, temperature, gm_id = args.query
        vgs, density = lookup(folder / f"{device}.csv", float(length), float(temperature),
                              float(gm_id))
        print(f"{device} L={length}u {temperature} C gm/ID={gm_id}: "
              f"Vgs={vgs:.3f} V, ID/W={density:.4g} uA/um")
        return
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)

    # Sweep each device, length and temperature
    for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
        table = folder / f"{device}.csv"
        with table.open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["temp_c", "l_um", "vgs_v", "id_per_w_ua_um", "gm_id_per_v"])
            for length in LENGTHS_UM:
                for temperature in TEMPERATURES:
                    print(f"gmid: {device} L={length}u {temperature} C", flush=True)
                    for vgs, current, gm in sweep(device, length, temperature, folder):
                        if current <= 1e-12:
                            continue
                        writer.writerow([temperature, length, f"{vgs:.3f}",
                                         f"{current / WIDTH_UM * 1e6:.5g}",
                                         f"{gm / current:.4g}"])
        print(f"gmid: wrote {table}")


if __name__ == "__main__":
    main()
