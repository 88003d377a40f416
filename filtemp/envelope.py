"""Operating envelope of the macro from the project's own testbenches"""

import argparse
import datetime
import json
import math
import re
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from filtemp.measure import MeasurementError, read_points, read_values, reading, worst
from filtemp.post import (check_log, load_constants, load_second_order, reading_figures,
                          reading_points, working_state)

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "envelope"
JSON = ROOT / "doc" / "envelope.json"
CONFIG = "signoff/filtemp.toml"
OWN_CONFIG = "build/envelope/filtemp_envelope.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
JOBS = 3
PARTS = ("supply", "sampling", "impedance", "current")
INPUTS = ("blocks", "benches", "signoff", "filtemp/post.py", "filtemp/measure.py",
          "filtemp/constants.json")

SUPPLY_LOW_V = 3.0
SUPPLY_HIGH_V = 3.6

# The kit's cap_cmim: area and perimeter capacitance at its typical corner
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_EDGE_F_PER_UM = 40e-18
NOMINAL_SIDE_UM = 51.6
NOMINAL_TRACK_NS = 500
SETTLING_ROWS = ("settle_vref_mv", "settle_vptat_mv", "kick_vref_core_mv", "kick_ptat_core_mv")
SAMPLING_LIMITS = {"trim_error_c": 3.0, "vref_tc_ppm": 40.0,
                   **{name: 0.1 for name in SETTLING_ROWS}}
# The specification's rows that each figure is judged by
ROW_NAMES = {"trim_error_c": "trimmed_error", "vref_tc_ppm": "vref_tc",
             **{name: name.removesuffix("_mv") for name in SETTLING_ROWS}}
SAMPLING_CORNER = "slow_cold"
CAPACITORS_PF = (4, 5, 6, 7, 8)
TRACKS_NS = (500, 400, 375, 350, 250)

MARGIN_LIMIT_DEG = 45.0
OUTPUTS = ("vref", "vptat")
IMPEDANCE_HZ = {"1k": 1e3, "10k": 1e4, "100k": 1e5, "1M": 1e6, "10M": 1e7}
BLOCKS = ("amp", "mirror", "startup", "scaler", "buffer_vref", "buffer_vptat", "enable")

OWN_BENCHES = {
    "output_impedance": "benches/envelope/output_impedance.sp",
    "buffer_load": "benches/envelope/buffer_load.sp",
    "buffer_load_track": "benches/envelope/buffer_load_track.sp",
    "block_current": "benches/envelope/block_current.sp",
}


@dataclass
class Run:
    name: str
    bench: str
    corner: str
    at: dict = field(default_factory=dict)

    @property
    def folder(self):
        return OUT / self.name

    def command(self):
        words = ["signoff", "sim", OWN_CONFIG, self.bench, "--corner", self.corner, "-j", "1"]
        for name, value in self.at.items():
            words += ["--at", f"{name}={value}"]
        return words + ["--out", str(self.folder.relative_to(ROOT))]

    def record_path(self):
        return OUT / f"{self.name}.json"


def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, text=True, capture_output=True).stdout


def uncommitted(paths):
    """Return the tracked and new files under these paths that differ from the commit."""
    return sorted(line[3:] for line in git("status", "--porcelain", "--", *paths).splitlines())


def write_own_config():
    """Write the macro's configuration with the envelope's testbenches added; return HEAD.

    No row of the sign-off reads these testbenches, so they run from a configuration of
    their own, made anew from the project's at each run.
    """
    commit = git("rev-parse", "--short", "HEAD").strip()
    lines = [f"# {CONFIG} as checked out at commit {commit}, with the operating envelope's",
             "# testbenches (written by filtemp/envelope.py)", (ROOT / CONFIG).read_text().rstrip(),
             ""]
    for name, deck in OWN_BENCHES.items():
        lines += ["[[bench]]", f'name = "{name}"', f'deck = "{deck}"',
                  'post = "python3 -m filtemp.post check"', ""]
    path = ROOT / OWN_CONFIG
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return commit


def simulate(run, config_commit, reuse=False):
    """Run one bench at one corner through signoff sim and record how it was made."""
    if reuse and run.record_path().is_file():
        record = json.loads(run.record_path().read_text())
        if record.get("command") == " ".join(run.command()):
            print(f"reuse: {run.name} from {record['date']}", flush=True)
            return record
    command = run.command()
    print(f"start: {run.name}: {' '.join(command)}", flush=True)
    record = {
        "name": run.name,
        "command": " ".join(command),
        "bench": run.bench,
        "corner": run.corner,
        "at": run.at,
        "commit": git("rev-parse", "--short", "HEAD").strip(),
        "config": f"{CONFIG} of commit {config_commit}",
        "uncommitted_inputs": uncommitted(INPUTS),
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
    }
    started = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, text=True, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT)
    record["seconds"] = round(time.monotonic() - started)
    record["exit"] = result.returncode
    record["printed"] = result.stdout.strip().splitlines()[-8:]
    logs = sorted((run.folder / "spec" / run.bench).glob("*/run.log"))
    record["log"] = str(logs[0].relative_to(ROOT)) if len(logs) == 1 else None
    record["level"] = level_of(logs[0].parent / "cells.spice") if len(logs) == 1 else None
    run.record_path().write_text(json.dumps(record, indent=1) + "\n")
    print(f"done: {run.name} in {record['seconds']} s, exit {result.returncode}", flush=True)
    return record


def level_of(cells):
    """Name the netlist level of a run from the cells file that signoff wrote for it."""
    if not cells.is_file():
        return None
    extracted, schematic = [], []
    names = [line[2:].strip() for line in cells.read_text().splitlines()
             if line.startswith("* filtemp_") and "," not in line]
    marked = {line[2:].split(",")[0] for line in cells.read_text().splitlines()
              if line.startswith("* ") and line.endswith(", extracted by the project")}
    for name in dict.fromkeys(names):
        (extracted if name in marked else schematic).append(name)
    if not names:
        return None
    if not extracted:
        return "schematic"
    return f"extracted {', '.join(extracted)}, schematic {', '.join(schematic)}"


def run_all(runs, config_commit, jobs=JOBS, reuse=False):
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(lambda run: simulate(run, config_commit, reuse), runs))


def log_text(record):
    """Return the run's log after refusing a detoured or off-state operating point."""
    if not record.get("log"):
        raise MeasurementError(f"no single log: {record['command']} printed "
                               f"{' / '.join(record.get('printed', []))}")
    text = (ROOT / record["log"]).read_text()
    check_log(text)
    working_state(text)
    # A failed measure keeps the value of the one before, so a line that echoes it can look whole
    errors = [line for line in text.splitlines() if re.search(r"(?i)\berror\b|\bfailed\b", line)]
    if errors:
        raise MeasurementError(f"the log says '{errors[0].strip()}'")
    return text


# Supply sensitivity

def supply_runs():
    return [Run(f"supply_{corner}_{volts:g}v", "reading", corner, {"vdd": volts})
            for corner in CORNERS for volts in (SUPPLY_LOW_V, SUPPLY_HIGH_V)]


def supply_sensitivity(low, high, low_v, high_v, gain, offset):
    """Return the reading's change per volt at each temperature and its worst, signed.

    low and high are {temperature: ratio} at the two supplies; both must hold the same
    temperatures.
    """
    if sorted(low) != sorted(high):
        raise MeasurementError(f"temperatures differ: {sorted(low)} and {sorted(high)}")
    if high_v == low_v:
        raise MeasurementError("the two supplies are equal")
    slopes = {t: (reading(high[t], gain, offset) - reading(low[t], gain, offset))
              / (high_v - low_v) for t in sorted(low)}
    return slopes, worst(slopes.values())


def ratios_of(text, gain):
    rows, temperatures, ratios, _ = reading_points(text, gain)
    if len(set(temperatures)) != len(temperatures):
        raise MeasurementError(f"a temperature appears twice: {temperatures}")
    return dict(zip(temperatures, ratios))


def supply_part(records, gain, offset):
    """Return the supply sensitivity at each corner from its two reading runs."""
    corners, failures = {}, []
    for corner in CORNERS:
        pair = [records[f"supply_{corner}_{volts:g}v"] for volts in (SUPPLY_LOW_V, SUPPLY_HIGH_V)]
        try:
            low, high = (ratios_of(log_text(record), gain) for record in pair)
            slopes, worst_slope = supply_sensitivity(low, high, SUPPLY_LOW_V, SUPPLY_HIGH_V,
                                                     gain, offset)
        except (MeasurementError, OSError) as error:
            failures.append(failure(pair, error))
            corners[corner] = {"c_per_v": None, "failed": str(error), "runs": runs_of(pair)}
            continue
        at = next(t for t, slope in slopes.items() if slope == worst_slope)
        corners[corner] = {"c_per_v": round(worst_slope, 4), "at_temp_c": at,
                           "per_temp_c_per_v": {f"{t:g}": round(s, 4) for t, s in slopes.items()},
                           "runs": runs_of(pair)}
    found = [entry["c_per_v"] for entry in corners.values() if entry["c_per_v"] is not None]
    return {"about": "change of the untrimmed reading A r + B from 3.0 to 3.6 V, worst over "
                     "the reading testbench's temperatures, signed",
            "constants": {"gain_c": gain, "offset_c": offset},
            "supplies_v": [SUPPLY_LOW_V, SUPPLY_HIGH_V],
            "worst_c_per_v": worst(found) if found else None,
            "corners": corners, "failures": failures}


# Sampling envelope

def capacitance_pf(side_um):
    """Return the typical capacitance of a square cap_cmim of this side."""
    return (CMIM_AREA_F_PER_UM2 * side_um ** 2 + CMIM_EDGE_F_PER_UM * 4 * side_um) * 1e12


def side_for(capacitance):
    """Return the side, to 0.1 um, of the square cap_cmim nearest this capacitance in pF."""
    a, b, c = CMIM_AREA_F_PER_UM2, CMIM_EDGE_F_PER_UM * 4, -capacitance * 1e-12
    return round((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a), 1)


def sampling_run(corner, capacitance, track):
    """The reading testbench with one sampling capacitor and track time; none for the default."""
    at = {}
    if side_for(capacitance) != NOMINAL_SIDE_UM:
        at["sample_side"] = f"{side_for(capacitance):g}u"
    if track != NOMINAL_TRACK_NS:
        at["track_time"] = f"{track:g}n"
    return Run(f"sampling_{corner}_{capacitance:g}pf_{track:g}ns", "reading", corner, at)


def grid_runs():
    points = [(c, NOMINAL_TRACK_NS) for c in CAPACITORS_PF]
    points += [(CAPACITORS_PF[0], t) for t in TRACKS_NS if t != NOMINAL_TRACK_NS]
    return [sampling_run(SAMPLING_CORNER, c, t) for c, t in points]


def sampling_verdict(figures):
    """Return the figures that break their limits."""
    missing = [name for name in SAMPLING_LIMITS if name not in figures]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)}")
    return [name for name, limit in SAMPLING_LIMITS.items() if figures[name] > limit]


def last_passing(values, passes, largest=True):
    """Return the value farthest from the nominal end of which it and every nearer one pass.

    values run from the nominal end outwards in the direction that largest says (largest
    capacitor, shortest track). Returns None when the nominal value fails.
    """
    ordered = sorted(values, reverse=not largest)
    edge = None
    for value in ordered:
        if not passes[value]:
            break
        edge = value
    return edge


def first_failing(values, passes, largest=True):
    """Return the first value beyond the edge that fails, or None when all pass."""
    for value in sorted(values, reverse=not largest):
        if not passes[value]:
            return value
    return None


def sampling_point(record, gain):
    """Return one run's sampling figures and what breaks, or the run's failure."""
    try:
        figures = reading_figures(log_text(record), gain, load_second_order())
        broken = sampling_verdict(figures)
    except (MeasurementError, OSError) as error:
        return {"failed": str(error), "holds": False, "run": run_of(record)}
    return {"holds": not broken, "broken": broken,
            **{name: round(figures[name], 4) for name in SAMPLING_LIMITS},
            "run": run_of(record)}


def sampling_part(records, gain, edge):
    """Return the sampling envelope: its two edges, what lies beyond, and every run's figures."""
    points = []
    for run, record in records:
        capacitance, track = run_point(run)
        points.append({"corner": run.corner, "capacitance_pf": capacitance,
                       "side_um": side_for(capacitance), "track_ns": track,
                       **sampling_point(record, gain)})
    grid = [point for point in points if point["corner"] == SAMPLING_CORNER]
    by_capacitance = {p["capacitance_pf"]: p["holds"] for p in grid
                      if p["track_ns"] == NOMINAL_TRACK_NS}
    by_track = {p["track_ns"]: p["holds"] for p in grid
                if p["capacitance_pf"] == CAPACITORS_PF[0]}
    capacitance, track = edge

    def holds_at(c, t):
        return {p["corner"]: p["holds"] for p in points
                if p["capacitance_pf"] == c and p["track_ns"] == t}

    failures = [{"run": point["run"]["command"], "error": point["failed"]}
                for point in points if "failed" in point]
    return {"about": "largest sampling capacitor and shortest track phase at which the trimmed "
                     "error, the VREF box coefficient and the four end-of-track rows hold; each "
                     "edge with the other quantity at its nominal value",
            "limits": SAMPLING_LIMITS, "corner": SAMPLING_CORNER, "gain_c": gain,
            "capacitance_pf": capacitance,
            "side_um": side_for(capacitance) if capacitance else None,
            "capacitance_beyond_pf": first_failing(by_capacitance, by_capacitance, largest=True),
            "capacitance_holds": holds_at(capacitance, NOMINAL_TRACK_NS) if capacitance else {},
            "track_ns": track,
            "track_beyond_ns": first_failing(by_track, by_track, largest=False),
            "track_holds": holds_at(CAPACITORS_PF[0], track) if track else {},
            "both_at_once": holds_at(capacitance, track).get(SAMPLING_CORNER)
            if capacitance and track else None,
            "points": points, "failures": failures}


def run_point(run):
    """Return (capacitance in pF, track in ns) that a sampling run was given."""
    name = run.name.split("_")
    return float(name[-2].removesuffix("pf")), float(name[-1].removesuffix("ns"))


def sampling_edge(grid_records, gain):
    """Return the (capacitance, track) edges of the slow corner's grid."""
    passes = {}
    for run, record in grid_records:
        passes[run_point(run)] = sampling_point(record, gain)["holds"]
    by_capacitance = {c: ok for (c, t), ok in passes.items() if t == NOMINAL_TRACK_NS}
    by_track = {t: ok for (c, t), ok in passes.items() if c == CAPACITORS_PF[0]}
    return (last_passing(by_capacitance, by_capacitance, largest=True),
            last_passing(by_track, by_track, largest=False))


def edge_runs(edge):
    """Each edge at the other corners, and both edges at once at the slow corner."""
    capacitance, track = edge
    others = [corner for corner in CORNERS if corner != SAMPLING_CORNER]
    runs = []
    if capacitance is not None:
        runs += [sampling_run(corner, capacitance, NOMINAL_TRACK_NS) for corner in others]
    if track is not None:
        runs += [sampling_run(corner, CAPACITORS_PF[0], track) for corner in others]
    if capacitance not in (None, CAPACITORS_PF[0]) and track not in (None, NOMINAL_TRACK_NS):
        runs.append(sampling_run(SAMPLING_CORNER, capacitance, track))
    return list({run.name: run for run in runs}.values())


# Output impedance and load

def impedance_at(rows, frequency):
    """Return (ohm, phase) of the point at this frequency, within 1%."""
    near = [row for row in rows if abs(row["hz"] / frequency - 1) < 0.01]
    if len(near) != 1:
        raise MeasurementError(f"{len(near)} points at {frequency:g} Hz")
    return near[0]["ohm"], near[0]["phase_deg"]


def impedance_figures(text):
    figures = {}
    for output in OUTPUTS:
        rows = read_points(text, f"zout_{output}", ["hz", "ohm", "phase_deg"])
        if min(row["hz"] for row in rows) > min(IMPEDANCE_HZ.values()) * 1.01 or \
                max(row["hz"] for row in rows) < max(IMPEDANCE_HZ.values()) * 0.99:
            raise MeasurementError(f"zout_{output} does not span 1 kHz to 10 MHz")
        peak = max(rows, key=lambda row: row["ohm"])
        figures[output] = {
            "ohm": {label: round(impedance_at(rows, f)[0], 3) for label, f in IMPEDANCE_HZ.items()},
            "phase_deg": {label: round(impedance_at(rows, f)[1], 1)
                          for label, f in IMPEDANCE_HZ.items()},
            "peak_ohm": round(peak["ohm"], 3), "peak_hz": peak["hz"]}
    return figures


def load_edge(rows, limit=MARGIN_LIMIT_DEG):
    """Return (largest load with every smaller one at or above the margin, next load, least margin).

    rows hold load_f and margin_deg. The next load is the first that misses, or None.
    """
    if not rows:
        raise MeasurementError("no loads")
    loads = [row["load_f"] for row in rows]
    if len(set(loads)) != len(loads):
        raise MeasurementError(f"a load appears twice: {loads}")
    passes = {row["load_f"]: row["margin_deg"] >= limit for row in rows}
    return last_passing(loads, passes), first_failing(loads, passes), \
        min(row["margin_deg"] for row in rows)


def load_figures(text):
    figures = {}
    for output in OUTPUTS:
        rows = read_points(text, f"margin_{output}", ["load_f", "unity_hz", "margin_deg"])
        edge, beyond, _ = load_edge(rows)
        figures[output] = {
            "largest_pf": None if edge is None else round(edge * 1e12, 3),
            "first_failing_pf": None if beyond is None else round(beyond * 1e12, 3),
            "margin_deg": {f"{row['load_f'] * 1e12:g}": round(row["margin_deg"], 2)
                           for row in rows},
            "unity_mhz": {f"{row['load_f'] * 1e12:g}": round(row["unity_hz"] / 1e6, 3)
                          for row in rows}}
    return figures


# Supply current of each block

def block_currents(text, tolerance_ua=0.01):
    """Return each block's average current and the total, checking that they add up."""
    names = ["idd_total_ua", *(f"idd_{block}_ua" for block in BLOCKS)]
    values = read_values(text, names)
    blocks = {block: values[f"idd_{block}_ua"] for block in BLOCKS}
    total = values["idd_total_ua"]
    if abs(sum(blocks.values()) - total) > tolerance_ua + 1e-3 * abs(total):
        raise MeasurementError(f"the blocks draw {sum(blocks.values()):.3f} uA of {total:.3f} uA")
    if any(value < 0 for value in blocks.values()):
        raise MeasurementError(f"a block returns current to vdd: {blocks}")
    return {"core_loop_ua": round(blocks["amp"] + blocks["mirror"], 3),
            **{f"{block}_ua": round(value, 3) for block, value in blocks.items()},
            "total_ua": round(total, 3)}


def per_corner_part(records, bench, read, about):
    corners, failures = {}, []
    for corner in CORNERS:
        record = records[f"{bench}_{corner}"]
        try:
            corners[corner] = {**read(log_text(record)), "run": run_of(record)}
        except (MeasurementError, OSError) as error:
            failures.append(failure([record], error))
            corners[corner] = {"failed": str(error), "run": run_of(record)}
    return {"about": about, "corners": corners, "failures": failures}


def own_runs(bench):
    return [Run(f"{bench}_{corner}", bench, corner) for corner in CORNERS]


# Records

RUN_KEYS = ("name", "command", "corner", "commit", "config", "date", "level", "seconds",
            "uncommitted_inputs")


def run_of(record):
    return {key: record.get(key) for key in RUN_KEYS}


def runs_of(records):
    return [run_of(record) for record in records]


def failure(records, error):
    return {"runs": [record["command"] for record in records], "error": str(error)}


# Parts

def by_name(runs, records):
    return {run.name: record for run, record in zip(runs, records)}


def make(parts, jobs, reuse):
    """Run what the parts need, three at a time at most, and return their figures."""
    config_commit = write_own_config()
    gain, offset = load_constants()
    runs = []
    if "sampling" in parts:
        runs += grid_runs()
    if "supply" in parts:
        runs += supply_runs()
    if "impedance" in parts:
        runs += own_runs("output_impedance") + own_runs("buffer_load") + \
            own_runs("buffer_load_track")
    if "current" in parts:
        runs += own_runs("block_current")
    records = by_name(runs, run_all(runs, config_commit, jobs, reuse))

    found = {}
    if "supply" in parts:
        found["supply_sensitivity"] = supply_part(records, gain, offset)
    if "sampling" in parts:
        grid = [(run, records[run.name]) for run in grid_runs()]
        edge = sampling_edge(grid, gain)
        print(f"sampling edge at {SAMPLING_CORNER}: {edge[0]} pF, {edge[1]} ns", flush=True)
        checks = [run for run in edge_runs(edge) if run.name not in records]
        records |= by_name(checks, run_all(checks, config_commit, jobs, reuse))
        found["sampling"] = sampling_part([*grid, *((run, records[run.name]) for run in checks)],
                                          gain, edge)
    if "impedance" in parts:
        found["output_impedance"] = per_corner_part(
            records, "output_impedance", impedance_figures,
            "impedance into each output at the operating point with the track switch closed "
            "(4 pF on the output), from a 1 uA AC current")
        found["output_load"] = per_corner_part(
            records, "buffer_load", load_figures,
            "largest capacitance on each output, alone, at which its buffer's loop keeps "
            f"{MARGIN_LIMIT_DEG:g} deg of phase margin; the track switch is open between samples")
        found["output_load_track"] = per_corner_part(
            records, "buffer_load_track", load_figures,
            "largest capacitance on each output beside the sampling load with the track switch "
            f"closed at which its buffer's loop keeps {MARGIN_LIMIT_DEG:g} deg of phase margin")
    if "current" in parts:
        found["block_current"] = per_corner_part(
            records, "block_current", block_currents,
            "average current from vdd of each block over 2 to 10 us of a transient, both "
            "sampling loads switching on their own supply")
    return found


def write_json(found, command, path=JSON):
    kept = json.loads(path.read_text()) if path.is_file() else {}
    gain, offset = load_constants()
    data = {"generated_by": f"{command} (filtemp/envelope.py); do not edit by hand",
            "constants": {"gain_c": gain, "offset_c": offset}}
    data |= {key: value for key, value in kept.items() if key not in data} | found
    path.write_text(json.dumps(data, indent=1) + "\n")
    return data


# Table

def fmt(value, digits=4):
    return "failed" if value is None else f"{value:.{digits}g}"


def table_lines(data):
    lines = [f"{'figure':34} {'corner':10} {'value':>28}  {'limit or edge, and beyond':44} level"]

    def add(figure, corner, value, limit, level):
        level = level_text(level) if level else ""
        lines.append(f"{figure:34} {corner:10} {value:>28}  {limit:44} {level}")

    if part := data.get("supply_sensitivity"):
        for corner, entry in part["corners"].items():
            value = "failed" if entry["c_per_v"] is None else \
                f"{entry['c_per_v']:+.3f} C/V at {entry['at_temp_c']:g} C"
            add("supply sensitivity, 3.0 to 3.6 V", corner, value, "no limit; 8 temperatures",
                entry["runs"][0]["level"])
    if part := data.get("sampling"):
        for point in part["points"]:
            value = "failed" if "failed" in point else verdict(point)
            add(f"sampling {point['capacitance_pf']:g} pF, {point['track_ns']:g} ns",
                point["corner"], value,
                f"trim {fmt(point.get('trim_error_c'), 3)} C, tc {fmt(point.get('vref_tc_ppm'), 3)}"
                f" ppm/C, settle {fmt(max_settling(point), 2)} mV", point["run"]["level"])
        add("sampling capacitor edge", "all", f"{fmt(part['capacitance_pf'])} pF at 500 ns",
            f"{fmt(part['capacitance_beyond_pf'])} pF misses; holds "
            f"{holds_text(part['capacitance_holds'])}",
            "")
        add("sampling track edge", "all", f"{fmt(part['track_ns'])} ns at 4 pF",
            f"{fmt(part['track_beyond_ns'])} ns misses; holds {holds_text(part['track_holds'])}",
            "")
        if part["both_at_once"] is not None:
            add("both edges at once", part["corner"], "holds" if part["both_at_once"] else "misses",
                "", "")
    if part := data.get("output_impedance"):
        for corner, entry in part["corners"].items():
            for output in OUTPUTS:
                value = "failed" if "failed" in entry else \
                    " ".join(f"{entry[output]['ohm'][label]:.3g}" for label in IMPEDANCE_HZ)
                add(f"|Zout| {output}, 1k 10k 100k 1M 10M", corner, value, "ohm, no limit",
                    entry["run"]["level"])
    for key, words in (("output_load", "between samples"), ("output_load_track", "during track")):
        part = data.get(key)
        if not part:
            continue
        for corner, entry in part["corners"].items():
            for output in OUTPUTS:
                if "failed" in entry:
                    value, beyond = "failed", ""
                else:
                    value = f"{fmt(entry[output]['largest_pf'])} pF"
                    beyond = f"{fmt(entry[output]['first_failing_pf'])} pF" \
                        if entry[output]["first_failing_pf"] else "none in the grid"
                    beyond = f"{MARGIN_LIMIT_DEG:g} deg; misses at {beyond}"
                add(f"load {words}, {output}", corner, value, beyond,
                    entry["run"]["level"])
    if part := data.get("block_current"):
        for corner, entry in part["corners"].items():
            value = "failed" if "failed" in entry else f"{entry['total_ua']:.2f} uA total"
            detail = "" if "failed" in entry else " ".join(
                f"{name} {entry[f'{name}_ua']:.2f}" for name in ("core_loop", *BLOCKS)
                if f"{name}_ua" in entry)
            add("supply current by block", corner, value, detail, entry["run"]["level"])
    failures = [item for part in data.values() if isinstance(part, dict)
                for item in part.get("failures", [])]
    lines.append(f"failed runs: {len(failures)}")
    lines += [f"  {item.get('runs', item.get('run'))}: {item['error']}" for item in failures]
    return lines


def verdict(point):
    if point["holds"]:
        return "holds"
    return "misses " + ", ".join(ROW_NAMES[name] for name in point["broken"])


def holds_text(holds):
    words = [f"{corner} {'yes' if ok else 'no'}" for corner, ok in holds.items()]
    return ", ".join(words) or "not run"


def max_settling(point):
    values = [point.get(name) for name in SETTLING_ROWS]
    return None if None in values else max(values)


# Datasheet section

def list_table(widths, header, rows):
    lines = [".. list-table::", "   :header-rows: 1",
             f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def level_text(level):
    if not level:
        return "unknown"
    if level == "schematic":
        return "schematic"
    extracted = level.removeprefix("extracted ").split(", schematic")[0].split(", ")
    names = [name.removeprefix("filtemp_") for name in extracted]
    return f"extracted {', '.join(names)}, other blocks schematic"


def failure_text(error):
    """Say in the datasheet's words why a run gave no figure."""
    if "Transient op started" in error:
        # ngspice falls back on a transient from zero volts only after Newton, gmin stepping
        # and source stepping have all failed; the project never counts where that ends
        return ("one found no operating point by Newton, gmin stepping or source stepping and "
                "fell back on ngspice's transient operating point, which is not counted")
    return f"one failed ({error})"


def paragraph(text):
    return textwrap.wrap(text, 88, break_on_hyphens=False) + [""]


def envelope_section(data):
    """Return the datasheet's section 'Operating envelope' as reStructuredText lines."""
    runs = {}

    def cite(run):
        runs[run["name"]] = run
        return f"``{run['name']}``"

    lines = ["Operating envelope", "------------------", ""]
    lines += paragraph(
        "The specification is met with the ADC load described under Pins and load. This section "
        "gives the room around that load and the supply that you can design to, and the current "
        "of each block. Every figure comes from the project's own testbenches, run outside "
        "sign-off at the level given in its row (the level names the drawn blocks that were "
        "simulated from their extracted netlists, the other blocks being schematics), and names "
        "its run. The runs are listed at the end of the section.")

    part = data.get("supply_sensitivity")
    if part:
        lines += ["Supply sensitivity", "~~~~~~~~~~~~~~~~~~", ""]
        lines += paragraph(
            "The untrimmed reading A·r + B moves by the figure below for each volt of supply "
            "between 3.0 and 3.6 V. It is the worst of the reading testbench's eight temperatures "
            "from −40 to 125 °C, with its sign. The specification sets no limit.")
        rows, missing = [], []
        for corner, entry in part["corners"].items():
            value = "failed" if entry["c_per_v"] is None else f"{entry['c_per_v']:+.3f}"
            at = "" if entry["c_per_v"] is None else f"{entry['at_temp_c']:g}"
            rows.append([corner, value, at, level_text(entry["runs"][0]["level"]),
                         ", ".join(cite(run) for run in entry["runs"])])
            if entry["c_per_v"] is None:
                missing += paragraph(f"No figure is given at {corner}: of its two runs, "
                                     f"{failure_text(entry['failed'])}.")
        lines += list_table([12, 14, 14, 30, 30], ["Corner", "°C/V", "At °C", "Level", "Runs"],
                            rows) + missing

    part = data.get("sampling")
    if part:
        lines += ["Sampling load", "~~~~~~~~~~~~~", ""] + sampling_paragraph(part)
        rows = [sampling_row(point, cite) for point in part["points"]]
        lines += list_table([8, 8, 10, 10, 10, 10, 16, 24],
                            ["pF", "Track ns", "Corner", "Trimmed error °C", "Box ppm/°C",
                             "End of track mV", "Verdict", "Run"], rows)

    part = data.get("output_impedance")
    if part:
        lines += ["Output impedance", "~~~~~~~~~~~~~~~~", ""]
        lines += paragraph(
            "Impedance into each output in ohms, at the operating point with the track switch "
            "closed and the 4 pF connected. It rises with frequency as the buffer's loop gain "
            "falls.")
        rows = []
        for corner, entry in part["corners"].items():
            for output in OUTPUTS:
                cells = ["failed"] * len(IMPEDANCE_HZ) if "failed" in entry else \
                    [f"{entry[output]['ohm'][label]:.3g}" for label in IMPEDANCE_HZ]
                rows.append([output.upper(), corner, *cells, level_text(entry["run"]["level"]),
                             cite(entry["run"])])
        lines += list_table([8, 10, 8, 8, 8, 8, 8, 20, 16],
                            ["Output", "Corner", "1 kHz", "10 kHz", "100 kHz", "1 MHz", "10 MHz",
                             "Level", "Run"], rows)

    between, track = data.get("output_load"), data.get("output_load_track")
    if between:
        lines += ["Capacitive load", "~~~~~~~~~~~~~~~", ""]
        lines += paragraph(
            "Between samples the track switch is open, and each output carries only what you "
            "connect to the pin. The largest such capacitance is the one at which the output's "
            f"buffer keeps {MARGIN_LIMIT_DEG:g}° of phase margin, found on a grid of loads from "
            "1 to 100 pF. During track the sampling capacitor hangs on the pin as well, through "
            "the track switch, and leaves less room. The next load of the grid, which misses, is "
            "given beside each figure.")
        rows = []
        for corner, entry in between["corners"].items():
            other = (track or {}).get("corners", {}).get(corner)
            for output in OUTPUTS:
                cells = load_cells(entry, output) + (load_cells(other, output) if other
                                                     else ["not run"] * 2)
                runs_cited = [cite(entry["run"])] + ([cite(other["run"])] if other else [])
                rows.append([output.upper(), corner, *cells, level_text(entry["run"]["level"]),
                             ", ".join(runs_cited)])
        lines += list_table([8, 10, 10, 10, 10, 10, 20, 22],
                            ["Output", "Corner", "Between samples, pF", "Misses at pF",
                             "During track, pF", "Misses at pF", "Level", "Runs"], rows)

    part = data.get("block_current")
    if part:
        lines += ["Supply current by block", "~~~~~~~~~~~~~~~~~~~~~~~", ""]
        lines += paragraph(
            "Average current from vdd in µA over 8 µs of a transient, with both sampling loads "
            "switching on a supply of their own. The core's branches are fed through the PTAT "
            "mirror and the error amplifier, which form the core loop. The start-up's sense "
            "current is drawn by the error amplifier, so the start-up itself draws only leakage "
            "once the core runs.")
        rows = []
        for corner, entry in part["corners"].items():
            names = ["amp", "mirror", "core_loop", *BLOCKS[2:], "total"]
            cells = ["failed"] * len(names) if "failed" in entry else \
                [f"{entry[f'{name}_ua']:.2f}" if f"{name}_ua" in entry else "not run"
                 for name in names]
            rows.append([corner, *cells, level_text(entry["run"]["level"]), cite(entry["run"])])
        lines += list_table([10, 8, 8, 8, 8, 8, 8, 8, 8, 8, 16, 14],
                            ["Corner", "Error amplifier", "PTAT mirror", "Core loop", "Start-up",
                             "Scaler", "VREF buffer", "VPTAT buffer", "Enable", "Total", "Level",
                             "Run"],
                            rows)

    lines += ["Runs", "~~~~", ""]
    lines += paragraph(
        "Each run is one testbench at one corner. The commit is the checkout's at the time of "
        "the run. Every command names build/envelope/filtemp_envelope.toml, which "
        "filtemp/envelope.py writes from signoff/filtemp.toml as committed in the "
        "configuration's commit, with the envelope's own testbenches (benches/envelope) added. "
        "The blocks are simulated as that configuration lists them.")
    rows = [[f"``{name}``", f"``{run['command']}``", run["commit"],
             (run.get("config") or "").rpartition(" ")[2], run["date"]]
            for name, run in sorted(runs.items())]
    lines += list_table([18, 48, 9, 9, 16], ["Run", "Command", "Commit", "Configuration", "Date"],
                        rows)
    return lines


def load_cells(entry, output):
    """The largest load and the first that misses, as table cells."""
    if "failed" in entry:
        return ["failed", "failed"]
    figures = entry[output]
    smallest = min(float(load) for load in figures["margin_deg"])
    largest = f"below {smallest:g}" if figures["largest_pf"] is None \
        else f"{figures['largest_pf']:g}"
    beyond = "none" if figures["first_failing_pf"] is None else f"{figures['first_failing_pf']:g}"
    return [largest, beyond]


def sampling_row(point, cite):
    if "failed" in point:
        figures = ["failed"] * 3
        verdict_text = "run failed"
    else:
        figures = [f"{point['trim_error_c']:.2f}", f"{point['vref_tc_ppm']:.1f}",
                   f"{max_settling(point):.3f}"]
        verdict_text = verdict(point)
    return [f"{point['capacitance_pf']:g}", f"{point['track_ns']:g}", point["corner"], *figures,
            verdict_text, cite(point["run"])]


def sampling_paragraph(part):
    """The sampling edges in words, as they were found."""
    capacitance, track = part["capacitance_pf"], part["track_ns"]
    if capacitance is None or track is None:
        return paragraph("The nominal load (4 pF, 500 ns of track) missed a row at slow_cold, "
                         "so no envelope beyond it is given.")
    every = all(holds.get(corner) for corner in CORNERS
                for holds in (part["capacitance_holds"], part["track_holds"]))
    text = (f"Each output can drive a sampling capacitor of up to {capacitance:g} pF (a cap_cmim "
            f"of {part['side_um']:g} µm square) with 500 ns of track, or the 4 pF capacitor with "
            f"a track phase of {track:g} ns or more. The trimmed error (at most 3 °C), the VREF "
            "box coefficient (at most 40 ppm/°C) and the four end-of-track rows (at most 0.1 mV "
            "each) then " + ("hold at all three corners. " if every else
                             "do not hold at every corner (see the table). ") + beyond_text(part))
    if part["both_at_once"] is not None:
        text += (f" Both edges at once ({capacitance:g} pF with {track:g} ns) "
                 + ("hold at slow_cold." if part["both_at_once"]
                    else "miss at slow_cold, so choose one of the two."))
    return paragraph(text + " Capacitances are the kit's typical values. The sampling instant "
                     "is 1.5 ns before the end of track.")


def beyond_text(part):
    """What the next step of the grid beyond each edge misses at the slow corner."""
    found = []
    for quantity, unit, key in (("capacitance_pf", "pF", "capacitance_beyond_pf"),
                                ("track_ns", "ns", "track_beyond_ns")):
        value = part[key]
        if value is None:
            found.append(f"every step of the grid in {unit} holds")
            continue
        other = "track_ns" if quantity == "capacitance_pf" else "capacitance_pf"
        nominal = NOMINAL_TRACK_NS if quantity == "capacitance_pf" else CAPACITORS_PF[0]
        point = next(p for p in part["points"] if p["corner"] == part["corner"]
                     and p[quantity] == value and p[other] == nominal)
        misses = "fails to run" if "failed" in point else "misses " + " and ".join(
            ROW_NAMES[name] for name in point["broken"])
        found.append(f"{value:g} {unit} {misses}")
    return (f"At {part['corner']}, where settling is slowest, the next step of the grid beyond "
            f"each edge misses a row. {found[0][0].upper()}{found[0][1:]}, and {found[1]}.")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("part", choices=[*PARTS, "all", "table"])
    parser.add_argument("--jobs", type=int, default=JOBS, choices=range(1, 9),
                        help=f"simulations at once (default {JOBS})")
    parser.add_argument("--reuse", action="store_true",
                        help="read a run already made with the same command in place of running it")
    args = parser.parse_args()
    command = "build/venv/bin/python -m filtemp.envelope " + " ".join(sys.argv[1:])

    if args.part == "table":
        data = json.loads(JSON.read_text())
    else:
        parts = PARTS if args.part == "all" else [args.part]
        data = write_json(make(parts, args.jobs, args.reuse), command)
    print("\n".join(table_lines(data)))
    failures = [item for part in data.values() if isinstance(part, dict)
                for item in part.get("failures", [])]
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
