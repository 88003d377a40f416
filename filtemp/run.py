"""Run a block testbench at one corner outside signoff."""

import argparse
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from filtemp.spice import CORNERS, CROSSINGS, kit_header, project_text, write_spiceinit

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "filtemp.toml"


def spice_options():
    """Return the .option line that signoff adds to every macro run."""
    with CONFIG.open("rb") as handle:
        return ".option " + tomllib.load(handle)["spice"]["options"]


def prepare(deck, corner="tt", temperature=None, vdd=None, blocks=False, folder=None):
    """Write the deck with the corner's models under its title and return its run folder."""
    process, corner_vdd, corner_temperature = {**CORNERS, **CROSSINGS}[corner]
    temperature = corner_temperature if temperature is None else temperature
    vdd = corner_vdd if vdd is None else vdd
    deck = Path(deck).resolve()
    if folder is None:
        label = corner + (f"_t{temperature:g}" if temperature != corner_temperature else "") \
            + (f"_v{vdd:g}" if vdd != corner_vdd else "")
        name = "_".join(deck.relative_to(ROOT).with_suffix("").parts) \
            if deck.is_relative_to(ROOT) else deck.stem
        folder = ROOT / "build" / "run" / name / label
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)

    title, _, body = project_text(deck.read_text(), ROOT).partition("\n")
    included = [f".include {path}" for path in sorted((ROOT / "blocks").glob("*.sp"))
                if path.name not in ("filtemp.sp", "ctrl_cosim.sp")] if blocks else []
    text = "\n".join([title, kit_header(process), f".temp {temperature}", f".param vdd={vdd}",
                      *([spice_options()] if blocks else []), *included, body])
    (folder / "run.sp").write_text(text)
    print(f"run: {deck.name} at {corner} ({process}, {vdd} V, {temperature} C) in {folder}",
          flush=True)
    return folder


def simulate(folder):
    """Run ngspice on the prepared deck; return (succeeded, log text)."""
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (Path(folder) / "run.log").write_text(result.stdout)
    return result.returncode == 0 and "Error" not in result.stdout, result.stdout


def run_cases(function, cases, jobs):
    """Return function(*case) for every case, with jobs runs at once, in the cases' order."""
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(lambda case: function(*case), cases))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="block testbench, with no model lines of its own")
    parser.add_argument("--corner", default="tt", choices=sorted({**CORNERS, **CROSSINGS}))
    parser.add_argument("--temp", type=float, help="override the corner's temperature")
    parser.add_argument("--vdd", type=float, help="override the corner's supply")
    parser.add_argument("--blocks", action="store_true",
                        help="include every leaf block, as signoff does for a macro testbench")
    args = parser.parse_args()

    folder = prepare(args.deck, args.corner, args.temp, args.vdd, args.blocks)
    succeeded, log = simulate(folder)
    print(log)
    sys.exit(0 if succeeded else 1)


if __name__ == "__main__":
    main()
