"""Run a block testbench at one corner outside signoff."""

import argparse
import subprocess
import sys
from pathlib import Path

from filtemp.spice import CORNERS, kit_header, write_spiceinit

ROOT = Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="block testbench, with no model lines of its own")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float, help="override the corner's temperature")
    parser.add_argument("--vdd", type=float, help="override the corner's supply")
    parser.add_argument("--blocks", action="store_true",
                        help="include every leaf block, as signoff does for a macro testbench")
    args = parser.parse_args()

    process, vdd, temperature = CORNERS[args.corner]
    if args.temp is not None:
        temperature = args.temp
    if args.vdd is not None:
        vdd = args.vdd
    deck = Path(args.deck).resolve()
    label = args.corner + (f"_t{temperature:g}" if args.temp is not None else "") + (f"_v{vdd:g}" if args.vdd is not None else "")
    name = "_".join(deck.relative_to(ROOT).with_suffix("").parts) if deck.is_relative_to(ROOT) else deck.stem
    folder = ROOT / "build" / "run" / name / label
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)

    # Put the corner's models, supply and temperature under the deck's title
    title, _, body = deck.read_text().replace("$ROOT", str(ROOT)).partition("\n")
    blocks = [f".include {path}" for path in sorted((ROOT / "blocks").glob("*.sp"))
              if path.name != "filtemp.sp"] if args.blocks else []
    options = [".option method=gear reltol=1e-4 rshunt=1e12"] if args.blocks else []
    text = "\n".join([title, kit_header(process), f".temp {temperature}", f".param vdd={vdd}",
                      *options, *blocks, body])
    run_deck = folder / "run.sp"
    run_deck.write_text(text)
    print(f"run: {deck.name} at {args.corner} ({process}, {vdd} V, {temperature} C) in {folder}",
          flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / "run.log").write_text(result.stdout)
    print(result.stdout)
    failed = result.returncode != 0 or "Error" in result.stdout
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
