"""Reading arithmetic: constants, trimmed error, box coefficient and ngspice values."""

import itertools
import math
import re

TRIM_C = 27.0
KELVIN = 273.15
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class MeasurementError(ValueError):
    """A value is missing, garbled or out of place."""


def parse_number(text):
    """Return a finite float, refusing anything ngspice prints for a failed measure."""
    if not re.fullmatch(NUMBER, text):
        raise MeasurementError(f"not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise MeasurementError(f"not finite: {text!r}")
    return value


def read_values(text, names):
    """Return {name: value} for each name printed as 'name = number', once each."""
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise MeasurementError(f"{name} printed twice")
        found[name] = parse_number(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"missing values: {', '.join(missing)}")
    return found


def read_points(text, tag, fields):
    """Return rows printed as 'TAG: f1=v1 f2=v2 ...', each with exactly the given fields."""
    rows = []
    for line in text.splitlines():
        if not line.startswith(tag + ":"):
            continue
        pairs = line[len(tag) + 1:].split()
        row = {}
        for pair in pairs:
            key, sep, value = pair.partition("=")
            if not sep or key in row:
                raise MeasurementError(f"garbled point line: {line!r}")
            row[key] = parse_number(value)
        if sorted(row) != sorted(fields):
            raise MeasurementError(f"point line without {sorted(fields)}: {line!r}")
        rows.append(row)
    if not rows:
        raise MeasurementError(f"no '{tag}:' lines")
    return rows


def worst(values):
    """Return the value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise MeasurementError("no values to pick the worst from")
    return max(values, key=abs)


def value_at(temperatures, values, temperature):
    """Return the value at one temperature of the sweep."""
    for t, v in zip(temperatures, values):
        if abs(t - temperature) < 1e-9:
            return v
    raise MeasurementError(f"the sweep has no point at {temperature} C")


def trimmed_errors(temperatures, ratios, gain, curvature=0.0, ratio_27=0.0):
    """Return each point's error after a one-point offset trim at 27 C.

    With a curvature C, the reading is second order: T = A r + B + C (r - r27)^2.
    """
    constants = gain, 0.0, curvature, ratio_27
    read_trim = reading(value_at(temperatures, ratios, TRIM_C), *constants)
    return [reading(r, *constants) - read_trim + TRIM_C - t
            for t, r in zip(temperatures, ratios)]


def reading_constants(temperatures, ratios):
    """Return (A, B): A gives the smallest worst trimmed error, B makes 27 C exact."""
    ratio_trim = value_at(temperatures, ratios, TRIM_C)
    slopes = [r - ratio_trim for r in ratios]
    targets = [t - TRIM_C for t in temperatures]
    if max(abs(s) for s in slopes) == 0:
        raise MeasurementError("the ratio does not change with temperature")

    # The worst error is convex and piecewise linear in A, so its minimum sits where
    # two points' errors meet with equal magnitude.
    candidates = []
    for i in range(len(slopes)):
        for j in range(len(slopes)):
            for sign in (1, -1):
                denominator = slopes[i] - sign * slopes[j]
                if denominator != 0:
                    candidates.append((targets[i] - sign * targets[j]) / denominator)

    def worst_error(gain):
        return max(abs(gain * s - t) for s, t in zip(slopes, targets))

    gain = min(candidates, key=worst_error)
    return gain, TRIM_C - gain * ratio_trim


def solve3(matrix, right):
    """Solve a 3 x 3 linear system by Cramer's rule; None if it is singular."""
    def determinant(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))
    whole = determinant(matrix)
    if abs(whole) < 1e-15:
        return None
    return [determinant([row[:k] + [value] + row[k + 1:] for row, value in zip(matrix, right)])
            / whole for k in range(3)]


def second_order_constants(temperatures, ratios):
    """Return (A, B, C, r27) of T = A r + B + C (r - r27)^2 for the smallest worst trimmed error.

    r27 is the ratio at 27 C, so B makes 27 C exact whatever C is.
    """
    ratio_27 = value_at(temperatures, ratios, TRIM_C)
    slopes = [r - ratio_27 for r in ratios]
    targets = [t - TRIM_C for t in temperatures]
    if max(abs(s) for s in slopes) == 0:
        raise MeasurementError("the ratio does not change with temperature")

    def worst_error(gain, curvature):
        return max(abs(gain * s + curvature * s * s - t) for s, t in zip(slopes, targets))

    # The minimax of two coefficients has three points whose errors meet with equal
    # magnitude and alternating or equal signs; try every such triple.
    best, best_error = None, math.inf
    for triple in itertools.combinations(range(len(slopes)), 3):
        for signs in itertools.product((1.0, -1.0), repeat=3):
            solution = solve3([[slopes[k], slopes[k] ** 2, -sign] for k, sign in zip(triple, signs)],
                              [targets[k] for k in triple])
            if solution is None:
                continue
            error = worst_error(*solution[:2])
            if error < best_error:
                best, best_error = solution[:2], error
    if best is None:
        raise MeasurementError("too few distinct points for a second-order reading")
    gain, curvature = best
    return gain, TRIM_C - gain * ratio_27, curvature, ratio_27


def reading(ratio, gain, offset, curvature=0.0, ratio_27=0.0):
    """Return the SoC's reading in C for one ratio VPTAT/VREF, linear unless C is given."""
    return gain * ratio + offset + curvature * (ratio - ratio_27) ** 2


def box_coefficient(temperatures, volts):
    """Return the box coefficient in ppm/C over the whole sweep."""
    span = max(temperatures) - min(temperatures)
    if span <= 0:
        raise MeasurementError("the sweep covers no temperature range")
    nominal = value_at(temperatures, volts, TRIM_C)
    return (max(volts) - min(volts)) / (nominal * span) * 1e6


def ptat_deviation(temperatures, volts):
    """Return in percent the largest departure from a line through 0 K and the 27 C point."""
    nominal = value_at(temperatures, volts, TRIM_C)
    return max(abs(v / (nominal * (t + KELVIN) / (TRIM_C + KELVIN)) - 1)
               for t, v in zip(temperatures, volts)) * 100


def settling_time(samples, first, last, temperature, band=0.01, still=0.0005,
                  vref_window=(1.08, 1.32), vptat_27=0.688, vptat_tolerance=0.05,
                  sample_offset_us=0.4985):
    """Return when both outputs stay within the band of their value at the window's end.

    samples maps the period (us) to (vref, vptat) at its end of track. The time is that of
    the first sample from which every later one in [first, last] is within the band. The
    case reads 999 us unless it ends in the working state and is still: VREF in its window,
    VPTAT near its PTAT value at the run's temperature, and the last three samples of each
    output within the still fraction of each other.
    """
    missing = [k for k in range(first, last + 1) if k not in samples]
    if missing:
        raise MeasurementError(f"no samples at {missing[:5]} us")
    if last - first < 2:
        raise MeasurementError(f"a window of {last - first + 1} samples cannot show a still end")

    # Refuse an end off the working state
    final = samples[last]
    vptat_expected = vptat_27 * (temperature + KELVIN) / (TRIM_C + KELVIN)
    if not vref_window[0] <= final[0] <= vref_window[1]:
        return 999.0
    if abs(final[1] / vptat_expected - 1) > vptat_tolerance:
        return 999.0

    # Refuse an end still moving
    for output in range(2):
        tail = [samples[k][output] for k in range(last - 2, last + 1)]
        if max(tail) - min(tail) > still * final[output]:
            return 999.0

    # Find the last sample outside the band
    outside = [k for k in range(first, last + 1)
               if any(abs(value - end) > band * end for value, end in zip(samples[k], final))]
    if not outside:
        return first + sample_offset_us
    return outside[-1] + 1 + sample_offset_us
