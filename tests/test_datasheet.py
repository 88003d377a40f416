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


def integration_log(path, rows):
    lines = ["integration: tt_27: gmin stepping, then Newton", "",
             "| Case | Route | Operating point | Departure from the unhinted state | Time |",
             "|---|---|---|---|---|"]
    lines += [f"| tt_{k} | gmin stepping, then Newton | working: VREF 1.1791 V, VPTAT 0.6879 V"
              f" |  | 3.4 s |" for k in range(rows)]
    path.write_text("\n".join(lines) + "\n")


def test_integration_table_takes_fifteen_rows(tmp_path):
    integration_log(tmp_path / "integration.log", 15)
    lines = datasheet.integration_rows(tmp_path / "integration.log")
    assert sum(line.startswith("   * - tt_") for line in lines) == 15
    assert "     - —" in lines


@pytest.mark.parametrize("rows", [0, 14, 16])
def test_integration_table_of_another_size_or_missing_fails(tmp_path, rows):
    with pytest.raises(MeasurementError):
        datasheet.integration_rows(tmp_path / "integration.log")
    integration_log(tmp_path / "integration.log", rows)
    with pytest.raises(MeasurementError):
        datasheet.integration_rows(tmp_path / "integration.log")
