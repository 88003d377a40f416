"""Known-answer tests of the operating envelope's arithmetic."""

import json
import re
from pathlib import Path

import pytest

from filtemp.envelope import (BLOCKS, block_currents, capacitance_pf, edge_runs,
                              envelope_section, first_failing, impedance_figures, last_passing,
                              level_of, level_text, load_edge, load_figures, log_text, run_point,
                              sampling_run, sampling_verdict, side_for, supply_sensitivity,
                              write_json)
from filtemp.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
GAIN = 500.0
OFFSET = -250.0


def test_supply_sensitivity_per_volt_and_sign():
    # 1e-4 of ratio is 0.05 C at A = 500; over 0.6 V that is 0.0833 C/V
    low = {-40.0: 0.40, 27.0: 0.55, 125.0: 0.75}
    high = {-40.0: 0.40 + 1e-4, 27.0: 0.55, 125.0: 0.75 - 2e-4}
    slopes, worst = supply_sensitivity(low, high, 3.0, 3.6, GAIN, OFFSET)
    assert slopes[-40.0] == pytest.approx(0.05 / 0.6, rel=1e-9)
    assert slopes[27.0] == pytest.approx(0.0, abs=1e-9)
    assert worst == pytest.approx(-0.1 / 0.6, rel=1e-9)


def test_supply_sensitivity_worst_in_either_order():
    low = {-40.0: 0.5, 125.0: 0.5}
    for first, second in ((1e-4, -3e-4), (-3e-4, 1e-4)):
        high = {-40.0: 0.5 + first, 125.0: 0.5 + second}
        _, worst = supply_sensitivity(low, high, 3.0, 3.6, GAIN, OFFSET)
        assert worst == pytest.approx(-0.15 / 0.6, rel=1e-9)


def test_supply_sensitivity_swapped_supplies_flip_the_sign():
    low, high = {27.0: 0.55}, {27.0: 0.551}
    _, rising = supply_sensitivity(low, high, 3.0, 3.6, GAIN, OFFSET)
    _, falling = supply_sensitivity(high, low, 3.0, 3.6, GAIN, OFFSET)
    assert rising == pytest.approx(-falling) and rising > 0


@pytest.mark.parametrize("low, high, volts", [
    ({27.0: 0.55}, {50.0: 0.55}, (3.0, 3.6)),
    ({27.0: 0.55, 50.0: 0.6}, {27.0: 0.55}, (3.0, 3.6)),
    ({27.0: 0.55}, {27.0: 0.55}, (3.3, 3.3)),
    ({}, {}, (3.0, 3.6)),
])
def test_supply_sensitivity_refuses_unmatched_runs(low, high, volts):
    with pytest.raises(MeasurementError):
        supply_sensitivity(low, high, *volts, GAIN, OFFSET)


def test_capacitor_side_and_value_of_the_nominal_load():
    # 51.6 um square: 3.994 pF of area and 8.3 fF of edge
    assert capacitance_pf(51.6) == pytest.approx(4.0021, abs=1e-4)
    # ngspice gave 8.00518 pF for a 73 um cap_cmim at tt
    assert capacitance_pf(73.0) == pytest.approx(8.00518, abs=1e-5)
    assert side_for(4) == 51.6
    assert side_for(8) == 73.0
    assert capacitance_pf(side_for(6)) == pytest.approx(6, rel=2e-3)


@pytest.mark.parametrize("values, passes, largest, edge, beyond", [
    ([4, 5, 6, 8], {4: True, 5: True, 6: False, 8: False}, True, 5, 6),
    ([8, 6, 5, 4], {4: True, 5: True, 6: False, 8: False}, True, 5, 6),
    ([4, 5, 6, 8], {4: True, 5: False, 6: True, 8: True}, True, 4, 5),
    ([4, 5, 6, 8], {4: False, 5: True, 6: True, 8: True}, True, None, 4),
    ([4, 5, 6, 8], {4: True, 5: True, 6: True, 8: True}, True, 8, None),
    ([500, 400, 350, 250], {500: True, 400: True, 350: True, 250: False}, False, 350, 250),
    ([250, 350, 400, 500], {500: True, 400: True, 350: True, 250: False}, False, 350, 250),
    ([250, 350, 400, 500], {500: True, 400: False, 350: True, 250: True}, False, 500, 400),
])
def test_edge_stops_at_the_first_miss_from_the_nominal_end(values, passes, largest, edge, beyond):
    assert last_passing(values, passes, largest) == edge
    assert first_failing(values, passes, largest) == beyond


def sampling_figures(**changes):
    figures = {"trim_error_c": 2.0, "vref_tc_ppm": 34.0, "settle_vref_mv": 0.05,
               "settle_vptat_mv": 0.02, "kick_vref_core_mv": 0.03, "kick_ptat_core_mv": 0.01}
    return figures | changes


def test_sampling_verdict_names_each_broken_row():
    assert sampling_verdict(sampling_figures()) == []
    assert sampling_verdict(sampling_figures(settle_vref_mv=0.12)) == ["settle_vref_mv"]
    assert sampling_verdict(sampling_figures(trim_error_c=3.01, kick_ptat_core_mv=0.2)) == [
        "trim_error_c", "kick_ptat_core_mv"]
    # Limits are inclusive, as signoff's max is
    assert sampling_verdict(sampling_figures(vref_tc_ppm=40.0)) == []


def test_sampling_verdict_refuses_a_missing_row():
    figures = sampling_figures()
    del figures["kick_vref_core_mv"]
    with pytest.raises(MeasurementError):
        sampling_verdict(figures)


def margin_log(output, margins):
    return "".join(f"margin_{output}: load_f={load}e-12 unity_hz=3e6 margin_deg={margin}\n"
                   for load, margin in margins)


def test_load_edge_in_either_order():
    rows = [{"load_f": 5e-12, "margin_deg": 60.0}, {"load_f": 10e-12, "margin_deg": 46.0},
            {"load_f": 15e-12, "margin_deg": 44.0}, {"load_f": 20e-12, "margin_deg": 47.0}]
    for ordered in (rows, rows[::-1]):
        edge, beyond, least = load_edge(ordered)
        assert (edge, beyond, least) == (10e-12, 15e-12, 44.0)


def test_load_figures_from_a_log():
    text = margin_log("vref", [(2, 80), (10, 45.5), (20, 38)]) + \
        margin_log("vptat", [(2, 81), (10, 44.9), (20, 37)])
    figures = load_figures(text)
    assert figures["vref"]["largest_pf"] == 10 and figures["vref"]["first_failing_pf"] == 20
    assert figures["vptat"]["largest_pf"] == 2 and figures["vptat"]["first_failing_pf"] == 10


@pytest.mark.parametrize("text", [
    margin_log("vref", [(2, 80)]),
    margin_log("vref", [(2, 80)]) + "margin_vptat: load_f=2e-12 unity_hz=3e6\n",
    margin_log("vref", [(2, 80)]) + margin_log("vptat", [(2, 80), (2, 70)]),
    margin_log("vref", [(2, 80)]) + "margin_vptat: load_f=2e-12 unity_hz=3e6 margin_deg=nan\n",
])
def test_load_figures_refuse_a_missing_or_garbled_log(text):
    with pytest.raises(MeasurementError):
        load_figures(text)


def impedance_log(scale=1.0, stop=1e7):
    lines = []
    for output, factor in (("vref", 1.0), ("vptat", 2.0)):
        for k in range(41):
            hz = 1e3 * 10 ** (k / 10)
            if hz > stop * 1.001:
                break
            lines.append(f"zout_{output}: hz={hz:.6g} ohm={scale * factor * hz / 1e3:.6g} "
                         f"phase_deg=80")
    return "\n".join(lines) + "\n"


def test_impedance_at_the_decades():
    figures = impedance_figures(impedance_log())
    assert figures["vref"]["ohm"]["1M"] == pytest.approx(1000, rel=1e-5)
    assert figures["vptat"]["ohm"]["1k"] == pytest.approx(2, rel=1e-5)
    assert figures["vptat"]["peak_ohm"] == pytest.approx(2e4, rel=1e-5)


def test_impedance_refuses_a_short_sweep():
    with pytest.raises(MeasurementError):
        impedance_figures(impedance_log(stop=1e6))
    with pytest.raises(MeasurementError):
        impedance_figures(impedance_log().replace("zout_vptat", "other"))


def current_log(values, total):
    lines = [f"idd_{block}_ua = {value}" for block, value in zip(BLOCKS, values)]
    return "\n".join(lines + [f"idd_total_ua = {total}"]) + "\n"


def test_block_currents_add_up_to_the_total():
    values = [26.0, 15.5, 1.2, 7.5, 35.0, 33.0, 2.0]
    figures = block_currents(current_log(values, 120.2))
    assert figures["core_loop_ua"] == pytest.approx(41.5)
    assert figures["buffer_vptat_ua"] == 33.0 and figures["total_ua"] == 120.2


@pytest.mark.parametrize("values, total", [
    ([26.0, 15.5, 1.2, 7.5, 35.0, 33.0, 2.0], 240.4),
    ([26.0, 15.5, 1.2, 7.5, 35.0, -33.0, 2.0], 54.2),
])
def test_block_currents_refuse_a_sum_off_the_total_or_a_returned_current(values, total):
    with pytest.raises(MeasurementError):
        block_currents(current_log(values, total))


def test_block_currents_refuse_a_missing_block():
    text = current_log([26.0, 15.5, 1.2, 7.5, 35.0, 33.0, 2.0], 120.2)
    with pytest.raises(MeasurementError):
        block_currents(text.replace("idd_scaler_ua", "idd_other_ua"))


def test_metered_top_is_the_macro_with_its_supplies_split():
    def instances(path, top):
        text = (ROOT / path).read_text().replace("\n+", " ")
        body = re.search(rf"(?ms)^\.subckt {top}\b.*?$(.*?)^\.ends", text).group(1)
        return [line.split() for line in body.splitlines() if line.startswith("x")]

    macro = instances("blocks/filtemp.sp", "filtemp_analog")
    metered = instances("benches/envelope/block_current.sp", "filtemp_metered")
    assert [line[0] for line in macro] == [line[0] for line in metered]
    for plain, split in zip(macro, metered):
        renamed = [f"supply_{plain[0][1:]}" if node == "vdd" else node for node in plain]
        assert split == renamed


def test_section_names_every_run():
    run = {"name": "block_current_tt", "command": "signoff sim x block_current --corner tt",
           "corner": "tt", "commit": "abc1234", "config": "signoff/filtemp.toml of commit 0a1b2c3",
           "date": "2026-12-26 03:00 UTC", "level": "extracted filtemp_core, schematic filtemp_amp"}
    entry = {**{f"{block}_ua": 1.0 for block in BLOCKS}, "core_loop_ua": 2.0, "total_ua": 6.0,
             "run": run}
    data = {"block_current": {"corners": {"tt": entry}, "failures": []}}
    text = "\n".join(envelope_section(data))
    assert "Operating envelope" in text and "``block_current_tt``" in text
    assert "abc1234" in text and "0a1b2c3" in text
    assert "extracted core, other blocks schematic" in text


def test_section_says_why_a_corner_has_no_supply_figure():
    run = {"name": "supply_tt_3.6v", "command": "signoff sim x reading --corner tt",
           "corner": "tt", "commit": "abc1234", "config": "signoff/filtemp.toml of commit 0a1b2c3",
           "date": "2026-12-27 05:00 UTC", "level": "schematic"}
    entry = {"c_per_v": None, "failed": "the log says 'Transient op started'", "runs": [run]}
    data = {"supply_sensitivity": {"corners": {"tt": entry}, "failures": []}}
    text = " ".join(envelope_section(data))
    assert "No figure is given at tt" in text
    assert "transient operating point, which is not counted" in text


@pytest.mark.parametrize("level, expected", [
    ("schematic", "schematic"),
    ("extracted filtemp_core, schematic filtemp_amp", "extracted core, other blocks schematic"),
    ("extracted filtemp_core, filtemp_mirror, filtemp_amp, schematic filtemp_startup",
     "extracted core, mirror, amp, other blocks schematic"),
])
def test_level_names_every_extracted_block(level, expected):
    assert level_text(level) == expected


def test_nominal_sampling_run_is_the_reading_testbench_as_it_stands():
    assert sampling_run("slow_cold", 4, 500).at == {}
    assert sampling_run("tt", 8, 350).at == {"sample_side": "73u", "track_time": "350n"}
    assert run_point(sampling_run("tt", 8, 350)) == (8.0, 350.0)
    assert "--at sample_side=73u" in " ".join(sampling_run("tt", 8, 500).command())


def test_edge_runs_check_each_edge_elsewhere_and_both_at_the_slow_corner():
    names = sorted(run.name for run in edge_runs((6, 400)))
    assert names == ["sampling_fast_hot_4pf_400ns", "sampling_fast_hot_6pf_500ns",
                     "sampling_slow_cold_6pf_400ns", "sampling_tt_4pf_400ns",
                     "sampling_tt_6pf_500ns"]
    assert sorted(run.name for run in edge_runs((4, 500))) == [
        "sampling_fast_hot_4pf_500ns", "sampling_tt_4pf_500ns"]
    assert edge_runs((None, None)) == []


def test_level_is_read_from_the_cells_file(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench reading\n* filtemp_core, extracted by the project\n"
                     "* filtemp_core\n.subckt filtemp_core a b\n.ends\n* filtemp_amp\n"
                     "* filtemp_buffer\n")
    assert level_of(cells) == "extracted filtemp_core, schematic filtemp_amp, filtemp_buffer"
    cells.write_text("* filtemp_amp\n* filtemp_buffer\n")
    assert level_of(cells) == "schematic"
    assert level_of(tmp_path / "missing.spice") is None


@pytest.mark.parametrize("extra", [
    "Error: measure  unity_hz  (WHEN) : out of interval\n",
    "Transient op started\n",
    "state: vref_core=0.02 ptat_core=0.01\n",
])
def test_a_log_with_an_error_a_detour_or_a_dead_core_is_refused(tmp_path, extra):
    log = tmp_path / "run.log"
    log.write_text("state: vref_core=1.05 ptat_core=0.69\nmargin_vref: load_f=1e-12 "
                   "unity_hz=3e6 margin_deg=80\n" + extra)
    with pytest.raises(MeasurementError):
        log_text({"log": str(log), "command": "signoff sim"})


def test_a_clean_log_is_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("state: vref_core=1.05 ptat_core=0.69\n")
    assert log_text({"log": str(log), "command": "signoff sim"}).startswith("state:")
    with pytest.raises(MeasurementError):
        log_text({"log": None, "command": "signoff sim", "printed": ["no run"]})


def test_json_starts_with_its_maker_and_keeps_other_parts(tmp_path):
    path = tmp_path / "envelope.json"
    path.write_text('{"generated_by": "old", "block_current": {"corners": {}}, '
                    '"sampling": {"old": 1}}')
    data = write_json({"sampling": {"new": 2}}, "python -m filtemp.envelope sampling", path)
    assert list(data)[0] == "generated_by" and data["generated_by"].startswith("python -m")
    assert data["sampling"] == {"new": 2} and data["block_current"] == {"corners": {}}
    assert list(json.loads(path.read_text()))[0] == "generated_by"
