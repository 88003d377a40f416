"""Figures of a reading log captured from ngspice, and of damaged copies of it."""

from pathlib import Path

import pytest

from filtemp.measure import MeasurementError
from filtemp.post import check_log, load_constants, load_second_order, reading_figures

CASES = Path(__file__).resolve().parent / "cases"


def read_case(name):
    """Return the text of one test input, failing if it is missing."""
    path = CASES / name
    assert path.is_file(), f"missing test input {path}"
    return path.read_text()


def test_captured_reading_gives_plausible_figures():
    text = read_case("reading_tt.log")
    check_log(text)
    figures = reading_figures(text, load_constants()[0], load_second_order())
    assert 1.08 < figures["vref_27_v"] < 1.32
    assert 0.6 < figures["vptat_125_v"] < 1.0
    assert 0 <= figures["trim_error_c"] < 3
    assert 0 <= figures["trim_error2_c"] < figures["trim_error_c"]
    assert 0 < figures["vref_tc_ppm"] < 40
    assert figures["vptat_ptat_pct"] < 3


def test_truncated_reading_fails():
    with pytest.raises(MeasurementError):
        reading_figures(read_case("reading_tt_truncated.log"), load_constants()[0],
                        load_second_order())


def test_garbled_reading_fails():
    with pytest.raises(MeasurementError):
        reading_figures(read_case("reading_tt_garbled.log"), load_constants()[0],
                        load_second_order())
