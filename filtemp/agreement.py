"""Agreement bench: the model's reading against a transistor reading of the whole macro.

signoff runs this at tt, in its own folder with the corner's models and the listed cells
(the extracted core). It makes the model from its own block runs (filtemp/model_bench.py)
and its own transistor reading: benches/reading.sp, the reading bench's deck, at four
temperatures in place of eight. The model's terms are smooth in temperature (their fits
leave microvolts at the block runs' five temperatures), so both ends and two points between
the block runs' temperatures test it: -40, 10, 75 and 125 C, each from its operating point
as the reading bench takes them.

It prints each temperature's readings and

    reading_c  worst difference of the untrimmed readings, model against transistors

and exits non-zero when a simulation fails.
"""

import os
import re
import sys

import numpy as np

from filtemp.measure import MeasurementError, read_points, reading
from filtemp.model_bench import ROOT, block_runs, run_deck, signoff_folder
from filtemp.post import POINT_FIELDS, check_log, load_constants, working_state

TEMPERATURES_C = (-40, 10, 75, 125)


def transistor_deck():
    """The reading bench's deck at the agreement's temperatures, with models and cells."""
    title, _, body = (ROOT / "benches" / "reading.sp").read_text().partition("\n")
    line = re.compile(r"^set temps = \(.*\)$", flags=re.M)
    if len(line.findall(body)) != 1:
        raise MeasurementError("benches/reading.sp: no single 'set temps' line")
    body = line.sub(f"set temps = ( {' '.join(str(t) for t in TEMPERATURES_C)} )", body)
    return "\n".join([title, ".include header.spice", ".include cells.spice", body])


def transistor_reading(folder, gain_c, offset_c):
    """Run the shortened reading; return {temperature: reading in C}."""
    log = run_deck(folder, "reading", transistor_deck(), check=lambda name, text: (check_log(text), working_state(text)))
    rows = read_points(log, "point", POINT_FIELDS)
    found = sorted(row["temp"] for row in rows)
    if found != sorted(TEMPERATURES_C):
        raise MeasurementError(f"reading: points at {found}")
    return {row["temp"]: reading(row["vptat"] / row["vref"], gain_c, offset_c) for row in rows}


def main():
    gain_c, offset_c = load_constants()
    try:
        folder = signoff_folder()
        model = block_runs(folder, float(os.environ["SIGNOFF_TEMP"]), gain_c, offset_c)
        transistors = transistor_reading(folder, gain_c, offset_c)
    except (MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"agreement bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    temperatures = sorted(transistors)
    modelled = model.read(np.array(temperatures, float))
    differences = []
    for t, m in zip(temperatures, modelled):
        differences.append(m - transistors[t])
        print(f"agreement: temp={t:g} transistor_c={transistors[t]:.4f} model_c={m:.4f}"
              f" difference_c={m - transistors[t]:.4f}")
    print(f"reading_c = {max(abs(d) for d in differences):.4f}")


if __name__ == "__main__":
    main()
