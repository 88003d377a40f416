"""Figures of the reading, offset and start-up testbenches from their ngspice output."""

import argparse
import json
import os
import sys
from pathlib import Path

from filtemp.measure import (MeasurementError, box_coefficient, parse_number, ptat_deviation,
                             read_points, read_values, reading, settling_time, trimmed_errors,
                             value_at, worst)

CONSTANTS = Path(__file__).resolve().parent / "constants.json"
SETTLING = ["settle_vref_mv", "settle_vptat_mv", "kick_vref_core_mv", "kick_ptat_core_mv"]
POINT_FIELDS = ["temp", "vref", "vptat", *SETTLING]
# ngspice goes on after each of these, so a figure can come from another state than the one
# meant. gmin and source stepping each end in Newton on the whole circuit, so they count.
SOLVER_DETOURS = ["Nodeset on non-existent node", "Transient op started"]
# End of track within each 1 us period
SAMPLE_OFFSET_US = 0.4985
# A held line sits within this of its rail in power-down
HELD_V = 0.1


def load_constants(path=CONSTANTS):
    """Return the datasheet constants (A, B) of the linear reading."""
    data = json.loads(Path(path).read_text())
    return float(data["gain_c"]), float(data["offset_c"])


def load_second_order(path=CONSTANTS):
    """Return the datasheet constants (A, B, C, r27) of the second-order reading."""
    data = json.loads(Path(path).read_text())
    return tuple(float(data[key]) for key in
                 ("second_order_gain_c", "second_order_offset_c", "curvature_c", "ratio_27"))


def check_log(text):
    """Refuse a log whose operating point took a detour or missed a hinted net."""
    for detour in SOLVER_DETOURS:
        if detour.lower() in text.lower():
            raise MeasurementError(f"the log says '{detour}'")


def in_working_state(vref_core, ptat_core):
    """Say whether the core's two outputs lie in its working state, not the zero-current one."""
    return 0.95 < vref_core < 1.15 and ptat_core > 0.3


def working_state(text):
    """Refuse an operating point that is not the core's working state."""
    for row in read_points(text, "state", ["vref_core", "ptat_core"]):
        if not in_working_state(row["vref_core"], row["ptat_core"]):
            raise MeasurementError(f"operating point off the working state: {row}")
    return {}


def reading_points(text, gain):
    """Return the reading bench's rows with the ratio and trimmed error of each."""
    rows = read_points(text, "point", POINT_FIELDS)
    temperatures = [row["temp"] for row in rows]
    ratios = [row["vptat"] / row["vref"] for row in rows]
    return rows, temperatures, ratios, trimmed_errors(temperatures, ratios, gain)


def second_order_errors(temperatures, ratios, second_order):
    """Return each point's error of the second-order reading (A, B, C, r27) after the trim."""
    gain, _, curvature, ratio_27 = second_order
    return trimmed_errors(temperatures, ratios, gain, curvature, ratio_27)


def reading_figures(text, gain, second_order):
    """Return the reading bench's figures from its temperature points.

    second_order holds (A, B, C, r27) of the second-order reading.
    """
    rows, temperatures, ratios, errors = reading_points(text, gain)
    errors2 = second_order_errors(temperatures, ratios, second_order)
    vref = [row["vref"] for row in rows]
    vptat = [row["vptat"] for row in rows]
    return {
        "trim_error_c": abs(worst(errors)),
        "trim_error_signed_c": worst(errors),
        "trim_error2_c": abs(worst(errors2)),
        "trim_error2_signed_c": worst(errors2),
        "vref_tc_ppm": box_coefficient(temperatures, vref),
        "vref_27_v": value_at(temperatures, vref, 27.0),
        "vptat_125_v": value_at(temperatures, vptat, 125.0),
        "vptat_ptat_pct": ptat_deviation(temperatures, vptat),
        **{name: max(row[name] for row in rows) for name in SETTLING},
    }


def reading_table(text, gain, offset, second_order):
    """Return both readings at each temperature as printable lines."""
    rows, temperatures, ratios, errors = reading_points(text, gain)
    errors2 = second_order_errors(temperatures, ratios, second_order)
    lines = ["  temp_c    vref_v   vptat_v     ratio   read_c  trimmed_error_c"
             "  read2_c  trimmed_error2_c"]
    for row, ratio, error, error2 in zip(rows, ratios, errors, errors2):
        lines.append(f"{row['temp']:8.1f} {row['vref']:9.5f} {row['vptat']:9.5f} {ratio:9.6f}"
                     f" {reading(ratio, gain, offset):8.2f} {error:16.3f}"
                     f" {reading(ratio, *second_order):8.2f} {error2:17.3f}")
    return lines


def offset_figures(text, gain, offset):
    """Return the untrimmed reading error at 27 C from the operating point."""
    values = read_values(text, ["vref_v", "vptat_v"])
    return {"reading_c": reading(values["vptat_v"] / values["vref_v"], gain, offset) - 27.0}


def headroom_figures(text):
    """Return the least Vds - Vdsat over the listed devices, refusing a device left unread.

    The deck prints 'listed: count=N', then 'margin: device=NAME margin_v=V' for each device.
    """
    listed, = read_points(text, "listed", ["count"])
    margins = {}
    for line in text.splitlines():
        if not line.startswith("margin:"):
            continue
        fields = dict(pair.partition("=")[::2] for pair in line[len("margin:"):].split())
        if sorted(fields) != ["device", "margin_v"] or fields["device"] in margins:
            raise MeasurementError(f"garbled margin line: {line!r}")
        margins[fields["device"]] = parse_number(fields["margin_v"])
    if len(margins) != int(listed["count"]):
        raise MeasurementError(f"{len(margins)} margins for {int(listed['count'])} listed devices")
    return {"margin_v": min(margins.values())}


def startup_samples(text):
    """Return the run's temperature and {case: {period: (vref, vptat)}} from the samples."""
    temperatures = {row["temp"] for row in read_points(text, "run", ["temp"])}
    if len(temperatures) != 1:
        raise MeasurementError(f"the log gives the temperatures {sorted(temperatures)}")
    cases = {}
    for row in read_points(text, "sample", ["case", "time_us", "vref", "vptat"]):
        period = int(row["time_us"])
        samples = cases.setdefault(int(row["case"]), {})
        if period in samples:
            raise MeasurementError(f"case {int(row['case'])} has two samples at {period} us")
        samples[period] = (row["vref"], row["vptat"])
    return temperatures.pop(), cases


def startup_figures(text, ramp_last=26, dead_last=20):
    """Return the worst settling time of the ramp (case 1) and zero-current (case 0) starts.

    Case 1 ramps the supply over 10 us; case 0 starts at full supply with every PMOS off.
    Each case is judged on its samples from 0 us to its last period.
    """
    temperature, cases = startup_samples(text)
    if sorted(cases) != [0, 1]:
        raise MeasurementError(f"start-up cases {sorted(cases)}, expected 0 and 1")
    ramp = settling_time(cases[1], 0, ramp_last, temperature)
    dead = settling_time(cases[0], 0, dead_last, temperature)
    return {"settle_us": max(ramp, dead), "ramp_us": ramp, "dead_us": dead}


def startup_offset_figures(text, ramp_last=26, dead_last=20, vptat_tolerance=0.08):
    """Return the worst settling time over the four offset cases, ramp and zero-current.

    Each case's line 'offset: case=N shift_v=V dead=D applied_v=X' tells whether it started
    from the ramp (D = 0) or from the zero-current state (D = 1), and the threshold shift
    that the fold sink reported back, which must be the one meant. The offset alone moves
    VPTAT by about 3% off its PTAT value, so VPTAT is held to a wider band than in the
    start-up testbench.
    """
    temperature, cases = startup_samples(text)
    offsets = read_points(text, "offset", ["case", "shift_v", "dead", "applied_v"])
    for row in offsets:
        if abs(row["applied_v"] - row["shift_v"]) > 1e-9:
            raise MeasurementError(f"case {int(row['case'])} applied {row['applied_v']} V "
                                   f"for a shift of {row['shift_v']} V")
    starts = {int(row["case"]): row["dead"] for row in offsets}
    if sorted(cases) != [0, 1, 2, 3] or sorted(starts) != sorted(cases):
        raise MeasurementError(f"offset cases {sorted(cases)}, starts {sorted(starts)}, "
                               "expected 0 to 3")
    if sorted(starts.values()) != [0, 0, 1, 1]:
        raise MeasurementError(f"offset starts {starts}, expected two of each")
    times = [settling_time(samples, 0, dead_last if starts[case] else ramp_last, temperature,
                           vptat_tolerance=vptat_tolerance)
             for case, samples in cases.items()]
    return {"settle_us": max(times)}


def wake_figures(text, gain, offset, still_c=0.02, tail=5, period_us=1.0):
    """Return the time from en to ready and the first reading after ready against the end.

    The first reading is the end of track after ready last rises, which is after the supply
    dip or the last rise of en in a run that has one. The settled value is the mean of the
    last samples, which must lie within still_c of each other, or the run reads 999 C as an
    end that has not settled.
    """
    edges = read_points(text, "edge", ["en", "run", "good", "good_lv", "ready", "en_last",
                                       "ready_last"])
    if len(edges) != 1:
        raise MeasurementError(f"{len(edges)} edge lines, expected one")
    edge = edges[0]
    samples = {int(row["time_us"]): reading(row["vptat"] / row["vref"], gain, offset)
               for row in read_points(text, "sample", ["time_us", "vref", "vptat"])}
    periods = sorted(samples)
    if periods != list(range(len(periods))):
        raise MeasurementError(f"samples missing between 0 and {periods[-1]} us")
    figures = {}
    ready_at = edge["ready_last"] * 1e6
    if edge["en_last"] > edge["en"]:
        figures["last_wake_us"] = (edge["ready_last"] - edge["en_last"]) * 1e6
    if "dip:" in text:
        dips = read_points(text, "dip", ["start", "fall", "again"])
        if len(dips) != 1:
            raise MeasurementError(f"{len(dips)} dip lines, expected one")
        dip = dips[0]
        if not edge["ready"] < dip["start"] < dip["fall"] < dip["again"]:
            raise MeasurementError(f"ready was not up before the dip, or fell outside it: {dip}")
        figures["dip_ready_fall_periods"] = (dip["fall"] - dip["start"]) * 1e6 / period_us
        figures["dip_ready_again_us"] = (dip["again"] - dip["start"]) * 1e6
    after = [k for k in periods if k + SAMPLE_OFFSET_US > ready_at]
    if len(after) < tail + 1:
        raise MeasurementError(f"{len(after)} samples after ready at {ready_at:.3f} us, "
                               f"expected at least {tail + 1}")
    end = [samples[k] for k in periods[-tail:]]
    if max(end) - min(end) > still_c:
        first_error = 999.0
    else:
        first_error = abs(samples[after[0]] - sum(end) / tail)
    return {"ready_us": (edge["ready"] - edge["en"]) * 1e6,
            "run_us": (edge["run"] - edge["en"]) * 1e6,
            "good_us": (edge["good"] - edge["en"]) * 1e6,
            "good_to_ready_us": (edge["ready"] - edge["good_lv"]) * 1e6,
            **figures, "first_reading_c": first_error}


def powerdown_figures(text):
    """Return the vdd current after en falls or dvdd falls while running.

    The run fails unless run has fallen and every held line sits at its rail.
    """
    rows = read_points(text, "powerdown", ["case", "idd_na", "idd_3us_ua", "run", "pg", "pc",
                                           "nbias", "stage1_vref", "stage1_vptat", "vref",
                                           "vptat"])
    if len(rows) != 1:
        raise MeasurementError(f"{len(rows)} power-down lines, expected one")
    row = rows[0]
    low = [name for name in ("run", "nbias", "vref", "vptat") if row[name] > HELD_V]
    supply = max(row["pg"], row["pc"])
    high = [name for name in ("pg", "pc", "stage1_vref", "stage1_vptat")
            if row[name] < supply - HELD_V]
    if low or high:
        raise MeasurementError(f"power-down leaves {', '.join(low + high)} off its rail")
    return {"idd_ua": row["idd_na"] * 1e-3, "idd_3us_ua": row["idd_3us_ua"]}


def ramp_figures(text):
    """Return the outputs' peak during the ramp with en low, and the current after it."""
    rows = read_points(text, "ramp", ["case", "vref_peak", "vptat_peak", "run_peak", "idd_na",
                                      "vref_end", "vptat_end"])
    if len(rows) != 1:
        raise MeasurementError(f"{len(rows)} ramp lines, expected one")
    row = rows[0]
    return {"outputs_peak_v": max(row["vref_peak"], row["vptat_peak"]),
            "vref_peak_v": row["vref_peak"], "vptat_peak_v": row["vptat_peak"],
            "vref_end_v": row["vref_end"], "vptat_end_v": row["vptat_end"],
            "run_peak_v": row["run_peak"], "idd_ua": row["idd_na"] * 1e-3}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["reading", "offset", "startup", "startup_offset",
                                          "headroom", "check", "wake", "powerdown", "ramp"])
    parser.add_argument("--log", help="ngspice output (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--table", action="store_true", help="also print the reading table")
    args = parser.parse_args()
    log = Path(args.log) if args.log else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"

    try:
        text = log.read_text()
        check_log(text)
        if args.bench == "check":
            figures = working_state(text)
        elif args.bench == "headroom":
            working_state(text)
            figures = headroom_figures(text)
        elif args.bench == "reading":
            working_state(text)
            gain, offset = load_constants()
            second_order = load_second_order()
            figures = reading_figures(text, gain, second_order)
            if args.table:
                print("\n".join(reading_table(text, gain, offset, second_order)))
        elif args.bench == "offset":
            working_state(text)
            figures = offset_figures(text, *load_constants())
        elif args.bench == "startup":
            figures = startup_figures(text)
        elif args.bench == "wake":
            figures = wake_figures(text, *load_constants())
        elif args.bench == "powerdown":
            working_state(text)
            figures = powerdown_figures(text)
        elif args.bench == "ramp":
            figures = ramp_figures(text)
        else:
            figures = startup_offset_figures(text)
    except (OSError, MeasurementError, KeyError, ValueError) as error:
        sys.exit(f"post {args.bench}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
