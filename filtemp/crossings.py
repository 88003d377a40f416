"""Run each block's shortest testbench at the crossings of the specification's ranges."""

import argparse
import re

from filtemp.run import ROOT, prepare, run_cases, simulate
from filtemp.spice import CROSSINGS

BENCHES = ["core_loop", "scaler", "buffer", "startup"]
# The corner that is slow and cold, beside the crossings that no locked corner reaches
CASES = ["slow_cold", *CROSSINGS]
# Printed figures and margins worth a table
SHOWN = re.compile(r"^(\S+ = \S+|.*margins.*|T=.*)$")


def run(bench, corner):
    """Run one block testbench at one crossing; return its figure lines."""
    folder = ROOT / "build" / "crossings" / f"{bench}_{corner}"
    prepare(ROOT / "benches" / "block" / f"{bench}.sp", corner, folder=folder)
    succeeded, log = simulate(folder)
    lines = [line.strip() for line in log.splitlines() if SHOWN.match(line.strip())]
    return succeeded, lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    args = parser.parse_args()
    cases = [(bench, corner) for bench in BENCHES for corner in CASES]
    results = run_cases(run, cases, args.jobs)
    failed = 0
    for (bench, corner), (succeeded, lines) in zip(cases, results):
        print(f"== {bench} at {corner}: {'ran' if succeeded else 'FAILED'}")
        print("\n".join(f"   {line}" for line in lines))
        failed += not succeeded
    print(f"crossings: {len(cases) - failed} of {len(cases)} runs completed")
    raise SystemExit(1 if failed else 0)


if __name__ == "__main__":
    main()
