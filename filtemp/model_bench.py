"""Model bench: block runs at signoff's corner or sample, then the model's figures.

signoff runs this once for each corner and mismatch sample, in its own folder
($SIGNOFF_DIR) with the corner's models ($SIGNOFF_HEADER) and the listed cells
($SIGNOFF_NETLIST: the extracted core and the blocks that stay schematic). It runs three
short decks from benches/model/ there, one after another (the core loop's operating points,
the output path's, and the macro's .noise), and prints

    noise_c_rms   reading noise in a 1 kHz bandwidth, an estimate from .noise (at the
                  corners only: a mismatch sample skips the .noise run)
    trim_error_c  worst reading error after the 27 C trim, on a 1 C grid, -40 to 125 C
    trim_error2_c the same for the second-order reading

It exits non-zero when a simulation fails or leaves the working state. Nothing is kept
between runs.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from filtemp.measure import MeasurementError, parse_number, read_points
from filtemp.model import GRID_C, Core, Model, reading_noise
from filtemp.post import check_log, in_working_state, load_constants, load_second_order
from filtemp.spice import project_text, read_table, write_spiceinit

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
# Besides the macro benches' detours, a block run may print no error and no nan
FAILURES = ["Error", "nan"]
CORE_FIELDS = ["temp_c", "vref_core", "ptat_core", "a", "b", "c", "nbias", "copy"]
# Trim temperatures besides 27 C, to show what a trim taken off its point costs
TRIM_TEMPERATURES = (25.0, 27.0, 35.0)
PATH_FIELDS = ["temp_c", "step", "vref_core", "vref_scaled", "vref", "ptat_core", "vptat", "sink",
               "bias", "emitter"]


def check_detours(name, log):
    """Refuse a block run that fell back on a transient operating point or printed an error."""
    try:
        check_log(log)
    except MeasurementError as error:
        raise MeasurementError(f"{name}: {error}") from None
    for word in FAILURES:
        if re.search(rf"\b{word}\b", log, flags=re.I):
            raise MeasurementError(f"{name}: the log says '{word}'")


def run_deck(folder, name, text, check=check_detours):
    """Run one deck in the folder; return its log, refusing a failed or detoured run."""
    (folder / f"{name}.sp").write_text(project_text(text, ROOT))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    log = result.stdout
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasurementError(f"{name}: ngspice exited with {result.returncode}")
    check(name, log)
    return log


def read_rows(path, fields):
    """Rows of a wrdata file appended once a point, each with its header line again."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty")
    header = lines[0]
    missing = [field for field in fields if field not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for line in lines[1:]:
        if line == header:
            continue
        if len(line) != len(header):
            raise MeasurementError(f"{path}: row of {len(line)} values under {len(header)} names")
        values = dict(zip(header, (parse_number(value) for value in line)))
        rows.append({field: values[field] for field in fields})
    if not rows:
        raise MeasurementError(f"{path}: no rows")
    return [dict(row, temp=row.pop("temp_c")) for row in rows]


def analysed_at(name, log, temperatures):
    """Refuse a run whose analyses were not all at the temperatures meant."""
    found = {float(x) for x in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if found != {float(t) for t in temperatures}:
        raise MeasurementError(f"{name}: analyses at {sorted(found)} C, not {sorted(temperatures)}")


def working(rows):
    """Refuse operating points off the core's working state."""
    for row in rows:
        if not in_working_state(row["vref_core"], row["ptat_core"]):
            raise MeasurementError(f"operating point off the working state: {row}")


def vector(name, values):
    return f"compose {name} values " + " ".join(f"{v:.9g}" for v in values)


def block_runs(folder, run_temperature, gain_c, offset_c, second_order=None):
    """Run the core loop and the output path; return the model of this corner or sample."""
    for appended in ("core.txt", "path.txt"):
        (folder / appended).unlink(missing_ok=True)
    log = run_deck(folder, "core_loop", (DECKS / "core_loop.sp").read_text())
    core_rows = read_rows(folder / "core.txt", CORE_FIELDS)
    analysed_at("core_loop", log, [row["temp"] for row in core_rows])
    working(core_rows)

    # The output path at the core loop's levels, and its end of track at the run's temperature
    temperatures = [row["temp"] for row in core_rows]
    core = Core(core_rows)
    track_core, track_ptat = (float(x[0]) for x in core.outputs(np.array([run_temperature])))
    inputs = "\n".join([
        vector("temps", temperatures),
        vector("in_core", [row["vref_core"] for row in core_rows]),
        vector("in_ptat", [row["ptat_core"] for row in core_rows]),
        vector("in_bias", [row["nbias"] for row in core_rows]),
        f"let track_temp = {run_temperature:g}",
        f"let track_core = {track_core:.9g}",
        f"let track_ptat = {track_ptat:.9g}",
        f"let track_bias = {float(core.nbias(np.array([run_temperature]))[0]):.9g}",
    ])
    deck = (DECKS / "output_path.sp").read_text()
    if deck.count("\n* inputs\n") != 1:
        raise MeasurementError("benches/model/output_path.sp lacks its '* inputs' line")
    log = run_deck(folder, "output_path", deck.replace("\n* inputs\n", f"\n{inputs}\n"))
    analysed_at("output_path", log, temperatures + [run_temperature])
    path_rows = read_rows(folder / "path.txt", PATH_FIELDS)
    track_row, = read_points(log, "track", ["temp", "vref", "vptat"])
    return Model(core, path_rows, track_row, gain_c, offset_c, second_order)


def noise_run(folder, gain_c):
    """Run the macro's .noise at the run's temperature; return (correlated, plain) C rms."""
    log = run_deck(folder, "noise", (DECKS / "noise.sp").read_text())
    working(read_points(log, "state", ["vref_core", "ptat_core"]))
    quiet, = read_points(log, "quiet", ["vref", "vptat"])
    spectra = [read_table(folder / f"noise_{name}.txt") for name in ("vptat", "vref", "difference")]
    frequencies = spectra[0]["frequency"]
    if not all(np.allclose(table["frequency"], frequencies) for table in spectra):
        raise MeasurementError("the noise runs differ in frequency")
    return reading_noise(frequencies, *(table["onoise_spectrum"] for table in spectra),
                         quiet["vref"], quiet["vptat"], gain_c)


def signoff_folder():
    """The run folder with header.spice, cells.spice and .spiceinit in place."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    for variable, name in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        source = Path(os.environ[variable])
        if source.resolve() != (folder / name).resolve():
            shutil.copyfile(source, folder / name)
    write_spiceinit(folder)
    return folder


def print_model(model):
    """Print the terms at the block runs' temperatures and the curve every 5 C."""
    for t, term in zip(model.temperatures, model.terms):
        print(f"term: temp={t:g} " + " ".join(f"{k}={v:.7g}" for k, v in term.items()))
    print(f"track: vref_uv={model.track['vref'] * 1e6:.2f} vptat_uv={model.track['vptat'] * 1e6:.2f}")
    print(f"fit: worst_residual_uv={model.core.fit_residual_v() * 1e6:.3f}")
    grid = GRID_C[::5]
    vref, vptat = model.outputs(grid)
    errors = model.trimmed_errors(grid)
    errors2 = model.trimmed_errors(grid, second_order=True)
    for t, r, p, e, e2 in zip(grid, vref, vptat, errors, errors2):
        print(f"model: temp={t:g} vref={r:.6f} vptat={p:.6f} trimmed_error_c={e:.4f} "
              f"trimmed_error2_c={e2:.4f}")

    # Show how a trim taken away from 27 C moves the worst error of either reading
    for trim_c in TRIM_TEMPERATURES:
        worst = [float(np.max(np.abs(model.trimmed_errors(second_order=second, trim_c=trim_c))))
                 for second in (False, True)]
        print(f"trim: at_c={trim_c:g} linear_c={worst[0]:.4f} second_order_c={worst[1]:.4f}")


def main():
    gain_c, offset_c = load_constants()
    try:
        folder = signoff_folder()
        run_temperature = float(os.environ["SIGNOFF_TEMP"])
        model = block_runs(folder, run_temperature, gain_c, offset_c, load_second_order())
        # Only the corners' runs judge the noise row; a mismatch sample skips .noise
        sample = os.environ.get("SIGNOFF_SEED", "").strip() not in ("", "none")
        noise = None if sample else noise_run(folder, gain_c)
    except (MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    print_model(model)
    if noise is None:
        print("noise: not run in a mismatch sample; the reading_noise row is judged at the corners")
    else:
        print("Reading noise is an estimate from .noise: ngspice has no periodic noise analysis,")
        print("and the sampled load is in .noise only as its track switch closed onto 4 pF.")
        print(f"noise_uncorrelated_c_rms = {noise[1]:.5f}")
        print(f"noise_c_rms = {noise[0]:.5f}")
    print(f"trim_error_c = {float(np.max(np.abs(model.trimmed_errors()))):.4f}")
    print(f"trim_error2_c = {float(np.max(np.abs(model.trimmed_errors(second_order=True)))):.4f}")


if __name__ == "__main__":
    main()
