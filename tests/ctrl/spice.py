#!/usr/bin/env python3
"""Gate netlist and d_cosim view of the ready logic in ngspice"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from filtemp.spice import project_text, write_spiceinit  # noqa: E402

OUT = ROOT / "build/ctrl"
DECK = ROOT / "tests/ctrl/spice.sp"
SIMULATED_US = 30.0
PARTS = {"both": 0, "gates": 1, "cosim": 2}


def run(command):
    """Run a build step from the project's root, failing on its first error."""
    print("run: " + " ".join(str(word) for word in command), flush=True)
    subprocess.run(command, cwd=ROOT, check=True)


def simulate(text, part):
    """Run the deck with one part selected; return its figures and ngspice's transient time."""
    deck = OUT / f"spice_{part}.sp"
    deck.write_text(re.sub(r"^\.param part = \d+$", f".param part = {PARTS[part]}", text, flags=re.M))
    print(f"run: ngspice on {deck.relative_to(ROOT)}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=OUT, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=1800)
    log = deck.with_suffix(".log")
    log.write_text(result.stdout)
    errors = [line for line in result.stdout.splitlines()
              if re.search(r"\berror\b|mismatched", line, re.I)]
    if result.returncode != 0 or errors:
        sys.exit(f"spice.py: ngspice failed on part {part}, see {log.relative_to(ROOT)}: "
                 + "; ".join(errors[:3]))
    figures = dict(re.findall(r"^([a-z_]+) = ([-+0-9.e]+)\s*$", result.stdout, re.M))
    seconds = re.search(r"Transient analysis time = ([0-9.e+-]+)", result.stdout)
    if not seconds:
        sys.exit(f"spice.py: no transient time in {log.relative_to(ROOT)}")
    return figures, float(seconds.group(1))


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    write_spiceinit(OUT)

    # Build the d_cosim file and the gate netlist
    run(["iverilog", "-g2012", "-o", OUT / "filtemp_ctrl_cosim.vvp", "rtl/filtemp_ctrl.sv"])
    run([sys.executable, "flow/gates_spice.py", "--name", "filtemp_ctrl_gates",
         "--out", OUT / "filtemp_ctrl_gates.sp"])

    # Run both views together, then each alone for its time
    text = project_text(DECK.read_text(), ROOT)
    figures, both_seconds = simulate(text, "both")
    needed = ("ready_rise_gates_us", "ready_rise_cosim_us", "dvdd_current_ua")
    missing = [name for name in needed if name not in figures]
    if missing:
        sys.exit(f"spice.py: the deck printed no {', '.join(missing)}")
    for name in needed:
        print(f"{name} = {float(figures[name]):.4f}")
    print(f"seconds_per_us_both = {both_seconds / SIMULATED_US:.4g}")
    for part in ("gates", "cosim"):
        _, seconds = simulate(text, part)
        print(f"seconds_per_us_{part} = {seconds / SIMULATED_US:.4g}")


if __name__ == "__main__":
    main()
