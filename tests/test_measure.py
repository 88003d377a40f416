"""Known-answer tests of the reading arithmetic."""

import pytest

from filtemp.measure import (MeasurementError, box_coefficient, ptat_deviation, read_points,
                             read_values, reading, reading_constants, second_order_constants,
                             settling_time, trimmed_errors, worst)

KELVIN = 273.15
TEMPERATURES = [-40.0 + 5.0 * k for k in range(34)] + [27.0]


def ptat_ratio(t):
    """Return a ratio proportional to absolute temperature, 0.58 at 27 C."""
    return 0.58 * (t + KELVIN) / (27.0 + KELVIN)


def test_ptat_line_inverts_within_a_hundredth():
    ratios = [ptat_ratio(t) for t in TEMPERATURES]
    gain, offset = reading_constants(TEMPERATURES, ratios)
    assert gain == pytest.approx((27.0 + KELVIN) / 0.58, rel=1e-9)
    assert offset == pytest.approx(-KELVIN, abs=1e-6)
    for t, r in zip(TEMPERATURES, ratios):
        assert abs(reading(r, gain, offset) - t) < 0.01


def test_doubled_gain_or_swapped_sign_is_far_off():
    ratios = [ptat_ratio(t) for t in TEMPERATURES]
    gain, offset = reading_constants(TEMPERATURES, ratios)
    assert max(abs(e) for e in trimmed_errors(TEMPERATURES, ratios, 2 * gain)) > 50
    assert max(abs(e) for e in trimmed_errors(TEMPERATURES, ratios, -gain)) > 100


def test_gain_is_the_minimax_of_a_bowed_line():
    ratios = [ptat_ratio(t) + 2e-7 * (t - 27.0) ** 2 for t in TEMPERATURES]
    gain, _ = reading_constants(TEMPERATURES, ratios)
    best = min(max(abs(e) for e in trimmed_errors(TEMPERATURES, ratios, g))
               for g in [gain * (1 + k * 1e-5) for k in range(-200, 201)])
    found = max(abs(e) for e in trimmed_errors(TEMPERATURES, ratios, gain))
    assert found == pytest.approx(best, abs=1e-6)
    assert found > 0.05


def test_trimmed_error_is_zero_at_the_trim_point():
    ratios = [ptat_ratio(t) + 1e-6 * t for t in TEMPERATURES]
    errors = trimmed_errors(TEMPERATURES, ratios, 500.0)
    assert errors[TEMPERATURES.index(27.0)] == 0.0


def bowed_ratio(t, bow=2e-7, twist=0.0):
    return ptat_ratio(t) + bow * (t - 27.0) ** 2 + twist * (t - 27.0) ** 3


def test_second_order_reading_inverts_a_known_parabola():
    # T - 27 = A s + C s^2 with s = r - r27, inverted exactly on the points
    gain, curvature, ratio_27 = 520.0, -300.0, 0.58
    ratios = []
    for t in TEMPERATURES:
        # Take the root of C s^2 + A s - (T - 27) = 0 that passes through s = 0
        s = (-gain + (gain ** 2 + 4 * curvature * (t - 27.0)) ** 0.5) / (2 * curvature)
        ratios.append(ratio_27 + s)
    found = second_order_constants(TEMPERATURES, ratios)
    assert found[0] == pytest.approx(gain, rel=1e-6)
    assert found[2] == pytest.approx(curvature, rel=1e-5)
    assert found[3] == ratio_27
    assert found[1] == pytest.approx(27.0 - gain * ratio_27, rel=1e-6)
    for t, r in zip(TEMPERATURES, ratios):
        assert reading(r, *found) == pytest.approx(t, abs=1e-4)


def test_second_order_constants_are_the_minimax_of_a_twisted_bow():
    ratios = [bowed_ratio(t, twist=1e-9) for t in TEMPERATURES]
    gain, _, curvature, ratio_27 = second_order_constants(TEMPERATURES, ratios)
    found = max(abs(e) for e in trimmed_errors(TEMPERATURES, ratios, gain, curvature, ratio_27))
    best = min(max(abs(e) for e in trimmed_errors(TEMPERATURES, ratios, gain * (1 + j * 1e-4),
                                                   curvature * (1 + k * 1e-3), ratio_27))
               for j in range(-20, 21) for k in range(-20, 21))
    assert found <= best + 1e-9
    assert found > 0.01
    linear = max(abs(e) for e in trimmed_errors(TEMPERATURES, ratios,
                                                 reading_constants(TEMPERATURES, ratios)[0]))
    assert found < 0.2 * linear


@pytest.mark.parametrize("bow", [2e-7, -2e-7])
def test_doubled_or_swapped_curvature_is_far_off(bow):
    ratios = [bowed_ratio(t, bow) for t in TEMPERATURES]
    gain, _, curvature, ratio_27 = second_order_constants(TEMPERATURES, ratios)
    fitted = max(abs(e) for e in trimmed_errors(TEMPERATURES, ratios, gain, curvature, ratio_27))
    for wrong in (2 * curvature, -curvature):
        errors = trimmed_errors(TEMPERATURES, ratios, gain, wrong, ratio_27)
        assert max(abs(e) for e in errors) > 0.5 + 10 * fitted


def test_second_order_needs_the_trim_point_and_a_slope():
    with pytest.raises(MeasurementError):
        second_order_constants([-40.0, 0.0, 125.0], [0.5, 0.55, 0.7])
    with pytest.raises(MeasurementError):
        second_order_constants([-40.0, 27.0, 125.0], [0.58, 0.58, 0.58])


def test_box_coefficient_of_a_known_parabola():
    # Bowl centred at 42.5 C, so the endpoint coefficient would read zero
    temperatures = [-40.0 + 0.5 * k for k in range(331)]
    volts = [1.2 * (1 - 1e-6 * (t - 42.5) ** 2) for t in temperatures]
    expected = 1.2 * 1e-6 * 82.5 ** 2 / (1.2 * (1 - 1e-6 * 15.5 ** 2) * 165) * 1e6
    assert box_coefficient(temperatures, volts) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(41.25, rel=1e-3)


def test_box_coefficient_needs_the_trim_point_and_a_range():
    with pytest.raises(MeasurementError):
        box_coefficient([-40.0, 125.0], [1.2, 1.2])
    with pytest.raises(MeasurementError):
        box_coefficient([27.0, 27.0], [1.2, 1.2])


@pytest.mark.parametrize("values, expected", [
    ([1.0, -3.0], -3.0), ([-3.0, 1.0], -3.0), ([2.0, -1.0], 2.0), ([-1.0, 2.0], 2.0),
])
def test_worst_keeps_sign_in_either_order(values, expected):
    assert worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        worst([])


def test_values_are_read():
    text = "trim_error_c = 1.25e+00\nnoise\nvref_27_v = 1.176\n"
    assert read_values(text, ["trim_error_c", "vref_27_v"]) == {
        "trim_error_c": 1.25, "vref_27_v": 1.176}


@pytest.mark.parametrize("text", [
    "",
    "trim_error_c = 1.25\n",
    "trim_error_c = 1.25\nvref_27_v = \n",
    "trim_error_c = 1.2.5\nvref_27_v = 1.1\n",
    "trim_error_c = nan\nvref_27_v = 1.1\n",
    "trim_error_c = failed\nvref_27_v = 1.1\n",
    "trim_error_c = 1.25\nvref_27_v = 1.1\nvref_27_v = 1.2\n",
])
def test_missing_truncated_or_garbled_values_fail(text):
    with pytest.raises(MeasurementError):
        read_values(text, ["trim_error_c", "vref_27_v"])


def test_points_are_read_and_checked():
    text = "point: temp=-40 vref=1.17 vptat=0.53\npoint: temp=27 vref=1.18 vptat=0.69\n"
    rows = read_points(text, "point", ["temp", "vref", "vptat"])
    assert [row["temp"] for row in rows] == [-40.0, 27.0]
    for bad in ["point: temp=-40 vref=1.17\n", "point: temp=-40 vref=1.17 vptat=\n",
                "point: temp=-40 vref=1.17 vptat 0.5\n", "other: temp=1\n"]:
        with pytest.raises(MeasurementError):
            read_points(bad, "point", ["temp", "vref", "vptat"])


def test_ptat_deviation_of_a_pure_and_an_offset_line():
    volts = [0.69 * (t + KELVIN) / (27.0 + KELVIN) for t in TEMPERATURES]
    assert ptat_deviation(TEMPERATURES, volts) < 1e-9
    # A constant 0.1 V under a PTAT part: the deviation is largest at -40 C
    offset = [0.59 * (t + KELVIN) / (27.0 + KELVIN) + 0.1 for t in TEMPERATURES]
    low = 0.59 * 233.15 / 300.15 + 0.1
    expected = abs(low / (0.69 * 233.15 / 300.15) - 1) * 100
    assert ptat_deviation(TEMPERATURES, offset) == pytest.approx(expected, rel=1e-9)
    assert expected > 3


def ptat_volts(t):
    return 0.688 * (t + KELVIN) / (27.0 + KELVIN)


def start(settle, t=27.0, periods=28, low=0.9):
    """Return samples at low times the working values until the settle period, then on them."""
    return {k: (1.2 * (low if k < settle else 1.0), ptat_volts(t) * (low if k < settle else 1.0))
            for k in range(periods)}


@pytest.mark.parametrize("t", [-40.0, 27.0, 125.0])
def test_settled_start_reads_its_first_sample_in_the_band(t):
    assert settling_time(start(12, t), 0, 27, t) == pytest.approx(12.4985)
    assert settling_time(start(0, t), 0, 27, t) == pytest.approx(0.4985)


def test_starved_outputs_steady_at_the_rail_read_999():
    railed = {k: (2.3, 2.3) for k in range(28)}
    assert settling_time(railed, 0, 27, -40.0) == 999.0


def test_slow_creep_through_the_vref_window_reads_999():
    # 4 mV/us: inside the 1% band for the last three samples but not still
    creep = {k: (1.1 + 0.004 * k, ptat_volts(27.0)) for k in range(28)}
    assert 1.08 < creep[27][0] < 1.32
    assert settling_time(creep, 0, 27, 27.0) == 999.0


def test_vptat_off_its_ptat_value_reads_999():
    # The 27 C value in a -40 C run is 29% high
    assert settling_time(start(12, 27.0), 0, 27, -40.0) == 999.0
    assert settling_time(start(12, 27.0), 0, 27, 27.0) == pytest.approx(12.4985)


def test_vref_outside_its_window_reads_999():
    for vref in (1.07, 1.33):
        samples = {k: (vref, ptat_volts(27.0)) for k in range(28)}
        assert settling_time(samples, 0, 27, 27.0) == 999.0


def test_movement_in_the_last_three_samples_reads_999():
    samples = start(12)
    samples[25] = (1.2 * 1.001, samples[25][1])
    assert settling_time(samples, 0, 27, 27.0) == 999.0
    samples[25] = (1.2 * 1.0004, samples[25][1])
    assert settling_time(samples, 0, 27, 27.0) == pytest.approx(12.4985)


def test_missing_sample_or_short_window_fails():
    samples = start(12)
    del samples[5]
    with pytest.raises(MeasurementError):
        settling_time(samples, 0, 27, 27.0)
    with pytest.raises(MeasurementError):
        settling_time(start(0), 0, 1, 27.0)
