"""Operating point of the macro as an SoC's top-level simulation would find it.

Each deck holds the kit's corner libraries, every analog block of blocks/, the ready
logic's gate netlist from the flow, and one instance of the macro under another name, with
en tied to dvdd, clk at 0 V and a 4 pF capacitor of the kit on each output for the ADC's
input. It keeps ngspice's defaults, apart from one thread and the project's solver shunt
(rshunt), and has no hints. At 125 C each corner runs again from hints on every net of
the macro, taken from the converged state and moved by +1 mV and by -1 mV.
"""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

from filtemp.post import in_working_state
from filtemp.run import ROOT, run_cases
from filtemp.spice import CORNERS, LOGIC_SUPPLY, kit_header, write_spiceinit

TEMPERATURES = (-40, 27, 125)
SHIFTS_V = (0.001, -0.001)
INSTANCE = "xsensor"
GATES = ROOT / "build" / "ctrl" / "filtemp_ctrl.sp"
# What ngspice prints on each route to the operating point
ROUTES = [("Transient op started", "transient fallback (refused)"),
          ("source stepping completed", "source stepping, then Newton"),
          ("gmin stepping completed", "gmin stepping, then Newton")]


def deck(process, vdd, temperature, hints=""):
    """Return the top-level deck of one corner and temperature."""
    blocks = "\n".join(f".include {path}" for path in sorted((ROOT / "blocks").glob("*.sp"))
                       if path.name != "ctrl_cosim.sp")
    return f"""filtemp in a top-level simulation
{kit_header(process)}
{blocks}
.include {GATES}
.option rshunt=1e12
.temp {temperature}

vsupply avdd 0 {vdd}
vlogic dvdd 0 {LOGIC_SUPPLY[process]}
{INSTANCE} avdd dvdd 0 dvdd 0 ready adc_vref adc_vptat filtemp
xcvref adc_vref 0 cap_cmim w=51.6u l=51.6u
xcvptat adc_vptat 0 cap_cmim w=51.6u l=51.6u
{hints}
.control
set filetype=ascii
op
write state.raw
echo "state: vref_core=$&v({INSTANCE}.xanalog.vref_core) ptat_core=$&v({INSTANCE}.xanalog.ptat_core) vref=$&v(adc_vref) vptat=$&v(adc_vptat)"
.endc
.end
"""


def read_state(raw):
    """Return {net: volts} of the macro's own nets from an ascii raw file of one point."""
    lines = Path(raw).read_text().splitlines()
    names, values = [], []
    section = None
    for line in lines:
        if line.startswith("Variables:"):
            section = "variables"
        elif line.startswith("Values:"):
            section = "values"
        elif section == "variables" and line.strip():
            _, name, kind = line.split()[:3]
            names.append((re.sub(r"^v\((.*)\)$", r"\1", name), kind))
        elif section == "values" and line.strip():
            values.append(float(line.split()[-1]))
    if len(values) != len(names):
        raise ValueError(f"{raw}: {len(values)} values under {len(names)} names")
    return {name: value for (name, kind), value in zip(names, values)
            if kind == "voltage" and name.startswith(INSTANCE + ".") and "#" not in name}


def route(log):
    """Name the route that the log shows to the operating point."""
    for text, name in ROUTES:
        if text.lower() in log.lower():
            return name
    return "Newton"


def solve(corner, temperature, shift=None, state=None):
    """Run one deck; return its row and the converged state."""
    process, vdd, _ = CORNERS[corner]
    label = f"{corner}_{temperature}" + ("" if shift is None else f"_{shift * 1e3:+g}mV")
    folder = ROOT / "build" / "integration" / label
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    hints = ""
    if shift is not None:
        hints = "\n".join(f".nodeset v({net})={volts + shift:.9g}" for net, volts in sorted(state.items()))
    (folder / "run.sp").write_text(deck(process, vdd, temperature, hints))
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    (folder / "run.log").write_text(result.stdout)
    match = re.search(r"^state: vref_core=(\S+) ptat_core=(\S+) vref=(\S+) vptat=(\S+)$",
                      result.stdout, flags=re.M)
    row = {"case": label, "route": route(result.stdout), "seconds": seconds, "state": "no solution"}
    solved = {}
    if result.returncode == 0 and match and (folder / "state.raw").is_file():
        vref_core, ptat_core, vref, vptat = (float(x) for x in match.groups())
        working = in_working_state(vref_core, ptat_core)
        row["state"] = (f"{'working' if working else 'WRONG'}: VREF {vref:.4f} V, "
                        f"VPTAT {vptat:.4f} V")
        row["outputs"] = (vref, vptat)
        solved = read_state(folder / "state.raw")
    print(f"integration: {label}: {row['route']}, {row['state']}, {seconds:.1f} s", flush=True)
    return row, solved


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    args = parser.parse_args()

    cases = [(corner, temperature) for corner in CORNERS for temperature in TEMPERATURES]
    results = dict(zip(cases, run_cases(solve, cases, args.jobs)))
    moved = [(corner, 125, shift, results[corner, 125][1])
             for corner in CORNERS for shift in SHIFTS_V]
    rows = [row for row, _ in results.values()]
    for (corner, *_), (row, _) in zip(moved, run_cases(solve, moved, args.jobs)):
        # ngspice's default reltol of 1e-3 lets Newton stop up to about a millivolt from
        # the state that it reaches from zero volts
        base = results[corner, 125][0].get("outputs")
        if base and "outputs" in row:
            row["departure_mv"] = max(abs(a - b) for a, b in zip(row["outputs"], base)) * 1e3
        rows.append(row)

    print("\n| Case | Route | Operating point | Departure from the unhinted state | Time |")
    print("|---|---|---|---|---|")
    for row in rows:
        departure = f"{row['departure_mv']:.2f} mV" if "departure_mv" in row else ""
        print(f"| {row['case']} | {row['route']} | {row['state']} | {departure} "
              f"| {row['seconds']:.1f} s |")
    failed = [row["case"] for row in rows
              if not row["state"].startswith("working") or "refused" in row["route"]]
    if failed:
        sys.exit(f"integration: no working operating point by Newton at {', '.join(failed)}")


if __name__ == "__main__":
    main()
