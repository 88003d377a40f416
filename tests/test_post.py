"""Known-answer tests of the testbench figures."""

import pytest

from filtemp.measure import MeasurementError
from filtemp.post import offset_figures, reading_figures, startup_figures

KELVIN = 273.15


def reading_log(bow=0.0):
    """Return printed points of a PTAT ratio on a VREF bowl, both with known figures."""
    lines = []
    for t in (-40, -15, 10, 27, 50, 75, 100, 125):
        vref = 1.18 * (1 - 1e-6 * (t - 42.5) ** 2)
        vptat = vref * (0.58 * (t + KELVIN) / (27 + KELVIN) + bow * (t - 27) ** 2)
        lines.append(f"point: temp={t} vref={vref:.9f} vptat={vptat:.9f} settle_vref_mv=0.02 "
                     f"settle_vptat_mv={0.01 * (t + 50):.3f} kick_vref_core_mv=0.001 "
                     "kick_ptat_core_mv=0.002")
    return "\n".join(lines) + "\n"


def test_reading_figures_of_a_clean_ptat_ratio():
    figures = reading_figures(reading_log(), (27 + KELVIN) / 0.58)
    assert figures["trim_error_c"] < 1e-6
    assert figures["vref_27_v"] == pytest.approx(1.18 * (1 - 1e-6 * 15.5 ** 2), rel=1e-8)
    # Highest point at 50 C, lowest at -40 C, nominal at 27 C
    expected = (82.5 ** 2 - 7.5 ** 2) / ((1 - 1e-6 * 15.5 ** 2) * 165)
    assert figures["vref_tc_ppm"] == pytest.approx(expected, rel=1e-6)
    assert figures["settle_vptat_mv"] == pytest.approx(1.75)


def test_reading_figures_see_a_bow_of_either_sign():
    gain = (27 + KELVIN) / 0.58
    up = reading_figures(reading_log(2e-7), gain)
    down = reading_figures(reading_log(-2e-7), gain)
    assert up["trim_error_c"] == pytest.approx(down["trim_error_c"], rel=1e-6)
    assert up["trim_error_signed_c"] == pytest.approx(-down["trim_error_signed_c"], rel=1e-6)
    assert up["trim_error_c"] > 0.5


def test_reading_without_its_points_fails():
    with pytest.raises(MeasurementError):
        reading_figures("point: temp=27 vref=1.18 vptat=0.6\n", 500.0)
    truncated = "\n".join(reading_log().splitlines()[:-1]) + "\npoint: temp=125 vref=1.18\n"
    with pytest.raises(MeasurementError):
        reading_figures(truncated, 500.0)


def test_offset_reads_zero_on_the_trim_line():
    gain, offset = 517.5, -273.15
    ratio = (27 - offset) / gain
    figures = offset_figures(f"vref_v = 1.2\nvptat_v = {1.2 * ratio:.12f}\n", gain, offset)
    assert figures["reading_c"] == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(MeasurementError):
        offset_figures("vref_v = 1.2\nvptat_v = \n", gain, offset)


@pytest.mark.parametrize("first, second", [(12.5, 30.0), (30.0, 12.5)])
def test_startup_takes_the_slower_case_in_either_order(first, second):
    text = f"case: ramp_us=10 settle_us={first}\ncase: ramp_us=0 settle_us={second}\n"
    assert startup_figures(text)["settle_us"] == 30.0
