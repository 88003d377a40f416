"""Known answers for the reading model, its noise arithmetic and the model bench's readers."""

import numpy as np
import pytest

from filtemp import agreement, model_bench
from filtemp.measure import KELVIN, MeasurementError
from filtemp.model import (BOLTZMANN_OVER_Q, Core, Model, Sink, band_power, emission,
                           reading_noise, sampled_variance, stage_terms)

TEMPS = [-40.0, 0.0, 45.0, 85.0, 125.0]
SLOPE = 2.0 * BOLTZMANN_OVER_Q  # dVbe per kelvin, exactly PTAT
RL = 130e3


def junction_current(t, base, re=1.9e6, log_is=None):
    """Ix of a degenerated junction, Ix Re + n VT ln(Ix/Is) = Vb, by Newton from above."""
    x = (t + KELVIN) / 300.0
    log_is = 5.0 + 2.3 * np.log(x) - 42.6 / x if log_is is None else log_is
    slope = emission(t) * BOLTZMANN_OVER_Q * (t + KELVIN)
    current = base / re
    for _ in range(200):
        excess = current * re + slope * (np.log(current) - log_is) - base
        current = max(current - excess / (re + slope / current), current / 10)
    return current


def core_rows(copy_gain=12.5, vos=0.0):
    """A core whose vref_core is flat and whose dVbe is exactly PTAT."""
    rows = []
    for t in TEMPS:
        dvbe = SLOPE * (t + KELVIN)
        k = 7.5
        vbe1 = 1.05 - vos - k * (dvbe + vos)
        a, b, c = vbe1, vbe1 + vos, vbe1 - dvbe
        vref_core = b + k * (b - c)
        ratio = (vref_core - a) / (vref_core - b)
        ptat_core = copy_gain * (b - c) * (1 + ratio) / 2
        rows.append({"temp": t, "vref_core": vref_core, "a": a, "b": b, "c": c,
                     "ptat_core": ptat_core, "nbias": 0.75, "copy": ptat_core / RL})
    return rows


def path_rows(core, scaler_gain=1.125, buffer_offset=0.0, sink_scale=0.0):
    """The output path at the core's levels, with the curvature stage's junction drawing
    sink_scale times its current (a femtoampere stands in for none)."""
    rows = []
    for row in core:
        for step in (0.0, 0.01):
            vin, pin = row["vref_core"] + step, row["ptat_core"] + step
            base = 0.5 * vin
            sink = sink_scale * junction_current(row["temp"], base) + (1 - sink_scale) * 1e-15
            rows.append({"temp": row["temp"], "step": step, "vref_core": vin,
                         "vref_scaled": scaler_gain * vin, "vref": scaler_gain * vin,
                         "ptat_core": pin, "vptat": pin + buffer_offset, "sink": sink,
                         "bias": base, "emitter": sink * 1.9e6})
    return rows


def ideal_constants():
    """A and B that read the ideal core exactly."""
    gain = 1.125 * 1.05 / (12.5 * SLOPE)
    return gain, -KELVIN


def model(copy_gain=12.5, buffer_offset=0.0, vos=0.0):
    core = Core(core_rows(copy_gain, vos))
    return Model(core, path_rows(core_rows(copy_gain, vos), buffer_offset=buffer_offset),
                 {"vref": 0.0, "vptat": 0.0}, *ideal_constants())


def test_ideal_core_reads_exactly():
    m = model()
    assert np.max(np.abs(m.trimmed_errors())) < 1e-6
    assert m.read(np.array([27.0]))[0] == pytest.approx(27.0, abs=1e-6)


def test_core_reproduces_its_points():
    assert Core(core_rows(vos=20e-6)).fit_residual_v() < 1e-7


def sink_of(rows):
    lows = [r for r in rows if r["step"] == 0.0]
    return Sink(TEMPS, [r["bias"] for r in lows], [r["emitter"] for r in lows],
                [r["sink"] for r in lows])


def test_sink_follows_its_junction_between_the_points():
    sink = sink_of(path_rows(core_rows(), sink_scale=1.0))
    for t in (-20.0, 27.0, 65.0, 105.0):
        base = 0.5 * 1.05
        assert sink.current(np.array([t]), np.array([base]))[0] == pytest.approx(
            junction_current(t, base), rel=1e-6)
    # the stage conducts at the hot end and hardly at all when cold
    assert junction_current(125.0, 0.525) > 1e-8 > 1e2 * junction_current(-40.0, 0.525)


def test_sink_lowers_vptat_by_rl_times_its_current():
    core = Core(core_rows())
    track = {"vref": 0.0, "vptat": 0.0}
    with_sink = Model(core, path_rows(core_rows(), sink_scale=1.0), track, *ideal_constants())
    without = Model(core, path_rows(core_rows()), track, *ideal_constants())
    t = np.array([105.0])
    drop = without.outputs(t)[1][0] - with_sink.outputs(t)[1][0]
    assert drop == pytest.approx(RL * junction_current(105.0, 0.525), rel=1e-4)


def test_sink_that_never_conducts_takes_nothing():
    sink = sink_of(path_rows(core_rows()))
    assert np.all(sink.current(np.array([-40.0, 125.0]), np.array([0.5, 0.5])) == 0)


def test_sink_that_conducts_at_one_point_only_fails():
    lows = [r for r in path_rows(core_rows()) if r["step"] == 0.0]
    currents = [r["sink"] for r in lows][:-1] + [1e-7]
    with pytest.raises(MeasurementError):
        Sink(TEMPS, [r["bias"] for r in lows], [r["emitter"] for r in lows], currents)


def test_copy_gain_error_grows_away_from_the_trim():
    errors = model(copy_gain=12.5 * 1.01).trimmed_errors(np.array([-40.0, 27.0, 125.0]))
    # 1% of gain reads 1% of (T - 27) after the trim, with its sign
    assert errors[2] == pytest.approx(0.98, rel=0.02)
    assert errors[0] == pytest.approx(-0.67, rel=0.02)
    assert errors[1] == pytest.approx(0.0, abs=1e-9)


def test_buffer_offset_is_trimmed_away_only_at_27_c():
    errors = model(buffer_offset=1e-3).trimmed_errors(np.array([-40.0, 27.0, 125.0]))
    assert errors[1] == pytest.approx(0.0, abs=1e-9)
    # over a flat VREF a fixed offset on VPTAT is a fixed offset of the reading, which the
    # trim removes at every temperature
    assert np.max(np.abs(errors)) < 1e-6


def test_second_order_reading_with_no_curvature_reads_like_the_linear_one():
    gain, offset = ideal_constants()
    core = Core(core_rows(copy_gain=12.5 * 1.01))
    m = Model(core, path_rows(core_rows(copy_gain=12.5 * 1.01)), {"vref": 0.0, "vptat": 0.0},
              gain, offset, (gain, offset, 0.0, 0.5))
    assert np.allclose(m.trimmed_errors(second_order=True), m.trimmed_errors(), atol=1e-9)
    with pytest.raises(MeasurementError):
        model().read(np.array([27.0]), second_order=True)


def test_curvature_bends_the_reading_by_its_square():
    gain, offset = ideal_constants()
    core = Core(core_rows())
    vref_core, ptat_core = core.outputs(np.array([27.0]))
    ratio_27 = float(ptat_core[0] / (1.125 * vref_core[0]))
    m = Model(core, path_rows(core_rows()), {"vref": 0.0, "vptat": 0.0},
              gain, offset, (gain, offset, 100.0, ratio_27))
    vref, vptat = m.outputs(np.array([125.0]))
    expected = 100.0 * (vptat[0] / vref[0] - ratio_27) ** 2
    bent = m.trimmed_errors(np.array([125.0]), second_order=True)[0]
    assert bent == pytest.approx(expected, rel=1e-6)
    assert expected > 0.5


def test_trim_away_from_27_c_is_exact_at_its_own_point():
    temperatures = np.array([27.0, 35.0, 125.0])
    errors = model(copy_gain=12.5 * 1.01).trimmed_errors(temperatures, trim_c=35.0)
    assert errors[1] == pytest.approx(0.0, abs=1e-9)
    # 1% of gain reads 1% of (T - 35) after the trim, with its sign
    assert errors[0] == pytest.approx(-0.08, rel=0.03)
    assert errors[2] == pytest.approx(0.90, rel=0.03)


def test_stage_terms_of_known_lines():
    low = {"vref_core": 1.0, "vref_scaled": 1.125 + 0.001, "vref": 1.126 * 0.999 - 0.0002,
           "ptat_core": 0.5, "vptat": 0.5 + 3e-5}
    high = {"vref_core": 1.01, "vref_scaled": 1.01 * 1.125 + 0.001,
            "vref": (1.01 * 1.125 + 0.001) * 0.999 - 0.0002, "ptat_core": 0.51,
            "vptat": 0.51 + 3e-5}
    terms = stage_terms(low, high)
    assert terms["scaler_gain"] == pytest.approx(1.125)
    assert terms["scaler_offset"] == pytest.approx(0.001)
    assert terms["vref_gain"] == pytest.approx(0.999)
    assert terms["vref_offset"] == pytest.approx(-0.0002)
    assert terms["vptat_offset"] == pytest.approx(3e-5)


def test_too_few_temperatures_fail():
    with pytest.raises(MeasurementError):
        Core(core_rows()[:4])


def test_band_power_of_a_flat_density():
    f = np.logspace(0, 3, 31)
    assert band_power(f, np.full_like(f, 4e-12)) == pytest.approx(4e-12 * 999, rel=0.01)


def test_wideband_noise_is_folded_by_the_band_over_half_the_sample_rate():
    f = np.logspace(0, 8, 81)
    density = np.where(f >= 1e3, 1e-14, 0.0)
    expected = 1e-14 * (1e8 - 1e3) * 999 / 5e5
    assert sampled_variance(f, density) == pytest.approx(expected, rel=0.01)


def spectra(sign):
    """VPTAT = sign r VREF from one source, r = 0.6."""
    f = np.logspace(0, 3, 31)
    q = np.full_like(f, 1e-6)
    p = 0.6 * q
    return f, p, q, np.abs(sign * 0.6 - 1) * q


def test_correlated_noise_cancels_in_the_ratio():
    f, p, q, d = spectra(+1)
    correlated, plain = reading_noise(f, p, q, d, vref=1.0, vptat=0.6, gain_c=500.0)
    assert correlated < 1e-3 * plain
    assert plain == pytest.approx(500.0 * np.sqrt(2 * 0.36e-12 * 999), rel=0.01)


def test_anticorrelated_noise_adds_in_the_ratio():
    f, p, q, d = spectra(-1)
    correlated, plain = reading_noise(f, p, q, d, vref=1.0, vptat=0.6, gain_c=500.0)
    assert correlated == pytest.approx(np.sqrt(2) * plain, rel=0.01)


def test_noise_that_is_not_finite_fails():
    f, p, q, d = spectra(+1)
    p[3] = np.nan
    with pytest.raises(MeasurementError):
        reading_noise(f, p, q, d, vref=1.0, vptat=0.6, gain_c=500.0)


def test_read_rows_skips_repeated_headers(tmp_path):
    path = tmp_path / "core.txt"
    header = " vdd temp_c a\n"
    path.write_text(header + " 3.3 -40 0.7\n" + header + " 3.3 27 0.6\n")
    assert model_bench.read_rows(path, ["temp_c", "a"]) == [
        {"temp": -40.0, "a": 0.7}, {"temp": 27.0, "a": 0.6}]


@pytest.mark.parametrize("text", ["", " vdd temp_c a\n", " vdd temp_c a\n 3.3 -40 nan\n",
                                  " vdd temp_c a\n 3.3 -40\n", " vdd temp_c b\n 3.3 -40 1\n"])
def test_read_rows_refuses_missing_or_garbled_input(tmp_path, text):
    path = tmp_path / "core.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        model_bench.read_rows(path, ["temp_c", "a"])


def test_block_runs_may_step_but_not_fall_back():
    model_bench.check_detours("run", "Note: Starting source stepping\nNote: Source stepping completed\n")
    for log in ("Note: Transient op started\n", "Error: no such vector\n", "v(a) = nan\n"):
        with pytest.raises(MeasurementError):
            model_bench.check_detours("run", log)


def test_analyses_at_another_temperature_fail():
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    model_bench.analysed_at("run", log, [27.0])
    with pytest.raises(MeasurementError):
        model_bench.analysed_at("run", log, [27.0, 125.0])


def test_agreement_deck_takes_its_own_temperatures():
    deck = agreement.transistor_deck()
    assert "set temps = ( -40 10 75 125 )" in deck
    assert ".include header.spice" in deck.splitlines()[1]
