"""Figures of the reading, offset and start-up testbenches from their ngspice output."""

import argparse
import json
import os
import sys
from pathlib import Path

from filtemp.measure import (MeasurementError, box_coefficient, ptat_deviation, read_points,
                             read_values, reading, trimmed_errors, value_at, worst)

CONSTANTS = Path(__file__).resolve().parent / "constants.json"
SETTLING = ["settle_vref_mv", "settle_vptat_mv", "kick_vref_core_mv", "kick_ptat_core_mv"]
POINT_FIELDS = ["temp", "vref", "vptat", *SETTLING]


def load_constants(path=CONSTANTS):
    """Return the datasheet constants (A, B) of the reading."""
    data = json.loads(Path(path).read_text())
    return float(data["gain_c"]), float(data["offset_c"])


def reading_figures(text, gain):
    """Return the reading bench's figures from its temperature points."""
    rows = read_points(text, "point", POINT_FIELDS)
    temperatures = [row["temp"] for row in rows]
    vref = [row["vref"] for row in rows]
    ratios = [row["vptat"] / row["vref"] for row in rows]
    errors = trimmed_errors(temperatures, ratios, gain)
    return {
        "trim_error_c": abs(worst(errors)),
        "trim_error_signed_c": worst(errors),
        "vref_tc_ppm": box_coefficient(temperatures, vref),
        "vref_27_v": value_at(temperatures, vref, 27.0),
        "vptat_125_v": value_at(temperatures, [row["vptat"] for row in rows], 125.0),
        "vptat_ptat_pct": ptat_deviation(temperatures, [row["vptat"] for row in rows]),
        **{f"{name}": max(row[name] for row in rows) for name in SETTLING},
    }


def reading_table(text, gain, offset):
    """Return the reading at each temperature as printable lines."""
    rows = read_points(text, "point", POINT_FIELDS)
    temperatures = [row["temp"] for row in rows]
    ratios = [row["vptat"] / row["vref"] for row in rows]
    errors = trimmed_errors(temperatures, ratios, gain)
    lines = ["  temp_c    vref_v   vptat_v     ratio   read_c  trimmed_error_c"]
    for row, ratio, error in zip(rows, ratios, errors):
        lines.append(f"{row['temp']:8.1f} {row['vref']:9.5f} {row['vptat']:9.5f} {ratio:9.6f}"
                     f" {reading(ratio, gain, offset):8.2f} {error:16.3f}")
    return lines


def offset_figures(text, gain, offset):
    """Return the untrimmed reading error at 27 C from the operating point."""
    values = read_values(text, ["vref_v", "vptat_v"])
    return {"reading_c": reading(values["vptat_v"] / values["vref_v"], gain, offset) - 27.0}


def startup_figures(text):
    """Return the worst settling time over the start-up cases."""
    rows = read_points(text, "case", ["ramp_us", "settle_us"])
    return {"settle_us": max(row["settle_us"] for row in rows)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["reading", "offset", "startup"])
    parser.add_argument("--log", help="ngspice output (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--table", action="store_true", help="also print the reading table")
    args = parser.parse_args()
    log = Path(args.log) if args.log else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"

    try:
        text = log.read_text()
        if args.bench == "reading":
            figures = reading_figures(text, load_constants()[0])
            if args.table:
                print("\n".join(reading_table(text, *load_constants())))
        elif args.bench == "offset":
            figures = offset_figures(text, *load_constants())
        else:
            figures = startup_figures(text)
    except (OSError, MeasurementError, KeyError, ValueError) as error:
        sys.exit(f"post {args.bench}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
