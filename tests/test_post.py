"""Known-answer tests of the testbench figures."""

import pytest

from filtemp.measure import MeasurementError, second_order_constants
from filtemp.post import (check_log, headroom_figures, offset_figures, powerdown_figures,
                          ramp_figures, reading_figures, startup_figures, startup_offset_figures,
                          wake_figures, working_state)

KELVIN = 273.15
# A second-order reading whose C is zero reads like the linear one
LINEAR = ((27 + KELVIN) / 0.58, -KELVIN, 0.0, 0.0)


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
    figures = reading_figures(reading_log(), LINEAR[0], LINEAR)
    assert figures["trim_error_c"] < 1e-6
    assert figures["vref_27_v"] == pytest.approx(1.18 * (1 - 1e-6 * 15.5 ** 2), rel=1e-8)
    # Highest point at 50 C, lowest at -40 C, nominal at 27 C
    expected = (82.5 ** 2 - 7.5 ** 2) / ((1 - 1e-6 * 15.5 ** 2) * 165)
    assert figures["vref_tc_ppm"] == pytest.approx(expected, rel=1e-6)
    assert figures["settle_vptat_mv"] == pytest.approx(1.75)


def test_reading_figures_see_a_bow_of_either_sign():
    gain = (27 + KELVIN) / 0.58
    up = reading_figures(reading_log(2e-7), gain, LINEAR)
    down = reading_figures(reading_log(-2e-7), gain, LINEAR)
    assert up["trim_error_c"] == pytest.approx(down["trim_error_c"], rel=1e-6)
    assert up["trim_error_signed_c"] == pytest.approx(-down["trim_error_signed_c"], rel=1e-6)
    assert up["trim_error_c"] > 0.5
    assert up["trim_error2_c"] == pytest.approx(up["trim_error_c"], rel=1e-12)


@pytest.mark.parametrize("bow", [2e-7, -2e-7])
def test_second_order_reading_takes_out_a_bow_of_either_sign(bow):
    text = reading_log(bow)
    rows = [dict(pair.split("=") for pair in line.split()[1:]) for line in text.splitlines()]
    temperatures = [float(row["temp"]) for row in rows]
    ratios = [float(row["vptat"]) / float(row["vref"]) for row in rows]
    constants = second_order_constants(temperatures, ratios)
    figures = reading_figures(text, LINEAR[0], constants)
    assert figures["trim_error_c"] > 0.5
    assert figures["trim_error2_c"] < 0.05 * figures["trim_error_c"]
    # The same C with its sign swapped doubles the bow
    swapped = (constants[0], constants[1], -constants[2], constants[3])
    assert reading_figures(text, LINEAR[0], swapped)["trim_error2_c"] > figures["trim_error_c"]


def test_reading_without_its_points_fails():
    with pytest.raises(MeasurementError):
        reading_figures("point: temp=27 vref=1.18 vptat=0.6\n", 500.0, LINEAR)
    truncated = "\n".join(reading_log().splitlines()[:-1]) + "\npoint: temp=125 vref=1.18\n"
    with pytest.raises(MeasurementError):
        reading_figures(truncated, 500.0, LINEAR)


def test_offset_reads_zero_on_the_trim_line():
    gain, offset = 517.5, -273.15
    ratio = (27 - offset) / gain
    figures = offset_figures(f"vref_v = 1.2\nvptat_v = {1.2 * ratio:.12f}\n", gain, offset)
    assert figures["reading_c"] == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(MeasurementError):
        offset_figures("vref_v = 1.2\nvptat_v = \n", gain, offset)


def startup_log(settle_by_case, temperature=27, low=0.9, vref=1.2, vptat=None, ramps=(1,)):
    """Return printed samples: each output low until its case's period, then on value.

    The ramp cases are sampled to 26 us and the others, from zero current, to 20 us.
    """
    if vptat is None:
        vptat = 0.688 * (temperature + KELVIN) / (27 + KELVIN)
    lines = [f"run: temp={temperature}"]
    for case, settle in settle_by_case.items():
        for k in range(27 if case in ramps else 21):
            scale = low if k < settle else 1.0
            lines.append(f"sample: case={case} time_us={k} vref={vref * scale:.6f} "
                         f"vptat={vptat * scale:.6f}")
    return "\n".join(lines) + "\n"


def offset_log(settle_by_case, temperature=27, **levels):
    """Return the four offset cases, ramps at 0 and 2, as the offset start-up bench prints."""
    text = startup_log(settle_by_case, temperature, ramps=(0, 2), **levels)
    for case in settle_by_case:
        shift = 0.0033 if case < 2 else -0.0033
        text += f"offset: case={case} shift_v={shift} dead={case % 2} applied_v={shift}\n"
    return text


@pytest.mark.parametrize("ramp, dead", [(8, 12), (12, 8)])
@pytest.mark.parametrize("temperature", [-40, 125])
def test_startup_takes_the_slower_case_in_either_order(ramp, dead, temperature):
    figures = startup_figures(startup_log({1: ramp, 0: dead}, temperature))
    assert figures["settle_us"] == pytest.approx(max(ramp, dead) + 0.4985)
    assert figures["ramp_us"] == pytest.approx(ramp + 0.4985)
    assert figures["dead_us"] == pytest.approx(dead + 0.4985)


def test_startup_that_never_rises_reads_999():
    figures = startup_figures(startup_log({1: 8, 0: 99}, low=0.02))
    assert figures["settle_us"] == 999.0


def test_starved_start_with_both_outputs_railed_reads_999():
    text = startup_log({1: 8, 0: 5}, -40, vref=2.3, vptat=2.3)
    assert startup_figures(text)["settle_us"] == 999.0
    text = offset_log(dict.fromkeys(range(4), 5), -40, vref=2.3, vptat=2.3)
    assert startup_offset_figures(text)["settle_us"] == 999.0


def test_startup_read_at_another_temperature_reads_999():
    text = startup_log({1: 8, 0: 5}, 27).replace("run: temp=27", "run: temp=125")
    assert startup_figures(text)["settle_us"] == 999.0


def test_startup_still_moving_at_the_window_end_reads_999():
    figures = startup_figures(startup_log({1: 25, 0: 5}))
    assert figures["ramp_us"] == 999.0
    assert figures["dead_us"] == pytest.approx(5.4985)


@pytest.mark.parametrize("temperature_line", ["", "run: temp=\n", "run: temp=hot\n",
                                              "run: temp=27\nrun: temp=125\n"])
def test_startup_without_its_temperature_fails(temperature_line):
    text = startup_log({1: 8, 0: 5}).replace("run: temp=27\n", temperature_line)
    with pytest.raises(MeasurementError):
        startup_figures(text)


def test_startup_without_a_case_or_sample_fails():
    with pytest.raises(MeasurementError):
        startup_figures(startup_log({1: 8}))
    with pytest.raises(MeasurementError):
        startup_figures(startup_log({1: 8, 0: 5}).replace("case=0 time_us=20 ", "case=0 "))
    garbled = startup_log({1: 8, 0: 5}).replace("time_us=20 vref=1.2", "time_us=20 vref=1.2.1")
    with pytest.raises(MeasurementError):
        startup_figures(garbled)


@pytest.mark.parametrize("settle, worst", [({0: 5, 1: 9, 2: 14, 3: 7}, 14.4985),
                                           ({0: 14, 1: 5, 2: 9, 3: 7}, 14.4985),
                                           ({0: 5, 1: 9, 2: 7, 3: 16}, 16.4985)])
def test_offset_starts_take_the_worst_of_four(settle, worst):
    assert startup_offset_figures(offset_log(settle, 125))["settle_us"] == pytest.approx(worst)


def test_offset_starts_allow_the_offset_share_of_vptat():
    vptat = 0.94 * 0.688 * (-40 + KELVIN) / (27 + KELVIN)
    offset = offset_log(dict.fromkeys(range(4), 5), -40, vptat=vptat)
    assert startup_offset_figures(offset)["settle_us"] == pytest.approx(5.4985)
    assert startup_figures(startup_log({1: 5, 0: 5}, -40, vptat=vptat))["settle_us"] == 999.0
    offset = offset_log(dict.fromkeys(range(4), 5), -40, vptat=vptat * 0.97)
    assert startup_offset_figures(offset)["settle_us"] == 999.0


def test_offset_start_that_stays_dead_reads_999():
    text = offset_log({0: 5, 1: 99, 2: 7, 3: 99}, -40, low=0.0)
    assert startup_offset_figures(text)["settle_us"] == 999.0


def test_offset_that_missed_its_device_fails():
    text = offset_log({0: 5, 1: 9, 2: 14, 3: 7})
    with pytest.raises(MeasurementError):
        startup_offset_figures(text.replace("applied_v=-0.0033", "applied_v=0", 1))
    # ngspice leaves the value empty when the device is missing
    with pytest.raises(MeasurementError):
        startup_offset_figures(text.replace("applied_v=0.0033", "applied_v=", 1))


def test_offset_without_a_case_or_its_start_fails():
    with pytest.raises(MeasurementError):
        startup_offset_figures(offset_log({0: 5, 1: 9}))
    text = offset_log({0: 5, 1: 9, 2: 14, 3: 7})
    with pytest.raises(MeasurementError):
        startup_offset_figures(text.replace("dead=1 ", "dead=0 "))
    with pytest.raises(MeasurementError):
        startup_offset_figures(text[:text.index("offset: case=3")])


@pytest.mark.parametrize("detour", ["Warning : Nodeset on non-existent node - xdut.x, ignored",
                                    "Transient op started"])
def test_log_with_a_solver_detour_fails(detour):
    with pytest.raises(MeasurementError):
        check_log(f"Circuit: filtemp\n{detour}\nvref_v = 1.2\n")
    check_log("Circuit: filtemp\nvref_v = 1.2\n")


def test_stepping_that_ends_in_newton_passes_but_the_transient_fallback_fails():
    check_log("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    check_log("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
              "Note: Source stepping completed\n")
    with pytest.raises(MeasurementError):
        check_log("Warning: source stepping failed\nNote: Transient op started\n"
                  "Note: Transient op finished successfully\n")


@pytest.mark.parametrize("state", ["state: vref_core=0.41 ptat_core=0.0\n",
                                   "state: vref_core=1.048 ptat_core=0.01\n",
                                   "state: vref_core=1.048\n", "vref_v = 1.18\n"])
def test_operating_point_off_the_working_state_fails(state):
    with pytest.raises(MeasurementError):
        working_state(state)


def test_working_state_passes():
    assert working_state("state: vref_core=1.0483 ptat_core=0.6876\n") == {}


def headroom_log(margins, listed=None):
    lines = ["state: vref_core=1.05 ptat_core=0.69", f"listed: count={listed or len(margins)}"]
    lines += [f"margin: device={name} margin_v={value}" for name, value in margins]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("margins", [
    [("xamp.xmsa", "0.21"), ("xmirror.xmc", "0.145")],
    [("xmirror.xmc", "0.145"), ("xamp.xmsa", "0.21")],
])
def test_headroom_is_the_least_margin_in_either_order(margins):
    assert headroom_figures(headroom_log(margins))["margin_v"] == pytest.approx(0.145)


def test_headroom_sees_a_negative_margin():
    margins = [("xamp.xmsa", "0.21"), ("xamp.xmsb", "-0.02")]
    assert headroom_figures(headroom_log(margins))["margin_v"] == pytest.approx(-0.02)


def test_headroom_fails_on_a_device_left_unread():
    # ngspice leaves the value empty when the device is missing
    with pytest.raises(MeasurementError):
        headroom_figures(headroom_log([("xamp.xmsa", "0.21"), ("xamp.xmsb", "")]))
    with pytest.raises(MeasurementError):
        headroom_figures(headroom_log([("xamp.xmsa", "0.21")], listed=2))
    with pytest.raises(MeasurementError):
        headroom_figures("margin: device=xamp.xmsa margin_v=0.2\n")


def wake_log(ready_us=20.2, settle=None, dip=None, periods=40):
    """Return a wake run's edges and samples, VPTAT short of its end by settle(k)."""
    last = dip[2] if dip else ready_us
    lines = [f"edge: en=2.0e-06 run=2.002e-06 good=5.4e-06 good_lv=5.5e-06 ready={ready_us}e-06 "
             f"en_last=2.0e-06 ready_last={last}e-06"]
    if dip:
        lines.append(f"dip: start={dip[0]}e-06 fall={dip[1]}e-06 again={dip[2]}e-06")
    for k in range(periods):
        vptat = 0.688 * (1 - (settle(k) if settle else 0.0))
        lines.append(f"sample: time_us={k} vref=1.1792 vptat={vptat:.9f}")
    return "\n".join(lines) + "\n"


def test_wake_reads_ready_time_and_the_first_reading_after_ready():
    # Shortfall of 1e-4 at the first end of track after ready, 20.5 us
    figures = wake_figures(wake_log(settle=lambda k: 1e-4 if k == 20 else 0.0), 488.77, -258.17)
    assert figures["ready_us"] == pytest.approx(18.2)
    assert figures["first_reading_c"] == pytest.approx(488.77 * 0.688e-4 / 1.1792, rel=1e-6)


def test_wake_with_an_end_still_moving_reads_999():
    figures = wake_figures(wake_log(settle=lambda k: 1e-3 * (k - 30) if k > 30 else 0.0),
                           488.77, -258.17)
    assert figures["first_reading_c"] == 999.0


def test_wake_dip_counts_periods_from_the_dip_and_reads_after_ready_again():
    text = wake_log(dip=(25.0, 27.3, 31.1), settle=lambda k: 2e-4 if k in (22, 31) else 0.0)
    figures = wake_figures(text, 488.77, -258.17)
    assert figures["dip_ready_fall_periods"] == pytest.approx(2.3)
    assert figures["first_reading_c"] == pytest.approx(488.77 * 1.376e-4 / 1.1792, rel=1e-3)


def test_wake_dip_without_ready_before_it_fails():
    with pytest.raises(MeasurementError):
        wake_figures(wake_log(ready_us=26.0, dip=(25.0, 27.3, 31.1)), 488.77, -258.17)


def test_wake_with_too_few_samples_after_ready_fails():
    with pytest.raises(MeasurementError):
        wake_figures(wake_log(ready_us=36.0), 488.77, -258.17)


def powerdown_log(**changes):
    held = {"case": 0, "idd_na": 9.5, "idd_3us_ua": 0.7, "run": 0.0, "pg": 3.3, "pc": 3.3,
            "nbias": 0.0, "stage1_vref": 3.3, "stage1_vptat": 3.3, "vref": 0.0, "vptat": 0.0}
    held.update(changes)
    return "powerdown: " + " ".join(f"{key}={value}" for key, value in held.items()) + "\n"


def test_powerdown_reads_the_current_in_microamps():
    assert powerdown_figures(powerdown_log())["idd_ua"] == pytest.approx(0.0095)


@pytest.mark.parametrize("line", [{"stage1_vref": 2.1}, {"run": 3.3}, {"vptat": 0.4},
                                  {"pg": 2.5}, {"nbias": 0.6}])
def test_powerdown_with_a_line_off_its_rail_fails(line):
    with pytest.raises(MeasurementError):
        powerdown_figures(powerdown_log(**line))


def test_ramp_takes_the_higher_output():
    text = ("ramp: case=1 vref_peak=0.05 vptat_peak=0.08 run_peak=0.1 idd_na=2.0 "
            "vref_end=0.0 vptat_end=0.0\n")
    figures = ramp_figures(text)
    assert figures["outputs_peak_v"] == 0.08 and figures["idd_ua"] == pytest.approx(0.002)
