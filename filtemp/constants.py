"""Write the reading constants from the typical reading testbench."""

import argparse
import json
from pathlib import Path

from filtemp.measure import read_points, reading_constants, second_order_constants
from filtemp.post import CONSTANTS, POINT_FIELDS


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="ngspice output of the reading testbench at tt")
    parser.add_argument("--out", default=str(CONSTANTS))
    args = parser.parse_args()

    # Fit A for the smallest worst trimmed error, then B for an exact 27 C
    rows = read_points(Path(args.log).read_text(), "point", POINT_FIELDS)
    temperatures = [row["temp"] for row in rows]
    ratios = [row["vptat"] / row["vref"] for row in rows]
    gain, offset = reading_constants(temperatures, ratios)

    # Fit A and C of the second-order reading together, with B exact at 27 C
    gain2, offset2, curvature, ratio_27 = second_order_constants(temperatures, ratios)
    data = {
        "generated_by": "make constants (filtemp/constants.py); do not edit by hand",
        "source": "reading testbench at tt, extracted core",
        "gain_c": round(gain, 4),
        "offset_c": round(offset, 4),
        "second_order_gain_c": round(gain2, 4),
        "second_order_offset_c": round(offset2, 4),
        "curvature_c": round(curvature, 2),
        "ratio_27": round(ratio_27, 8),
        "points": len(rows),
    }
    Path(args.out).write_text(json.dumps(data, indent=2) + "\n")
    print(f"constants: A = {gain:.4f} C, B = {offset:.4f} C from {len(rows)} points")
    print(f"constants: second order A = {gain2:.4f} C, B = {offset2:.4f} C, "
          f"C = {curvature:.2f} C, r27 = {ratio_27:.8f}")


if __name__ == "__main__":
    main()
