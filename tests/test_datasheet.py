"""The datasheet generator takes figures only from runs that signoff accepted."""

import pytest

from filtemp import datasheet
from filtemp.measure import MeasurementError


def make_run(root, name, log, post=None):
    folder = root / "spec" / "psrr" / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    if post is not None:
        (folder / "post.log").write_text(post)


def test_accepted_runs_skip_refused_and_unfinished_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RUN", tmp_path)
    make_run(tmp_path, "tt_temp_27", "vref_10k_db = 64.5\nvref_core_10k_db = 78\n", post="")
    make_run(tmp_path, "tt_temp_125", "vref_10k_db = 61.9\n")
    make_run(tmp_path, "slow_cold_temp_125", "vref_10k_db = 61.8\n",
             post="post check: the log says 'source stepping'\n")
    found, runs = datasheet.accepted_runs("psrr.vref_10k_db")
    assert found == [("tt_temp_27", 64.5)]
    assert runs == 3


def test_limits_read_both_ways():
    assert datasheet.limit_text({"min": 1.08, "max": 1.32}) == "≥ 1.08 and ≤ 1.32"
    assert datasheet.limit_text({"max": 2.0, "stretch": True}) == "≤ 2 (stretch)"


def test_no_run_no_datasheet(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RUN", tmp_path)
    with pytest.raises(MeasurementError):
        datasheet.run_name()
    with pytest.raises(MeasurementError):
        datasheet.read_value_table()


def test_run_of_another_commit_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RUN", tmp_path)
    (tmp_path / "report.json").write_text('{"release": false, "inputs": {"README.md": "0"}}')
    with pytest.raises(MeasurementError):
        datasheet.run_name("HEAD")
