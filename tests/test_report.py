"""Worst-figure report tests"""

import shutil
from pathlib import Path

import pytest

from liptrim import report

CASES = Path(__file__).parent / "cases" / "report"
PEAK = report.Row("pulse_peak", max=6.0, unit="V")
RECOVERY = report.Row("pulse_recovery", min=3.2, unit="V")
TRIP = report.Row("trip", min=3.8, max=4.2, unit="V")


def copy_case(folder):
    shutil.copytree(CASES, folder)
    return folder / "report.json", folder / "clamp.toml"


# pick the worst of a row

def test_max_row_takes_greatest_in_either_order():
    values = [(5.1, "tt"), (5.5, "ss_cold")]
    assert report.worst(PEAK, values) == (5.5, "ss_cold")
    assert report.worst(PEAK, values[::-1]) == (5.5, "ss_cold")


def test_min_row_takes_least_in_either_order():
    values = [(3.3, "tt"), (3.25, "ss_hot")]
    assert report.worst(RECOVERY, values) == (3.25, "ss_hot")
    assert report.worst(RECOVERY, values[::-1]) == (3.25, "ss_hot")


def test_two_sided_row_takes_nearer_to_failing_in_either_order():
    values = [(3.85, "ss"), (4.16, "ff")]
    assert report.worst(TRIP, values) == (4.16, "ff")
    assert report.worst(TRIP, values[::-1]) == (4.16, "ff")
    values = [(3.83, "ss"), (4.16, "ff")]
    assert report.worst(TRIP, values) == (3.83, "ss")
    assert report.worst(TRIP, values[::-1]) == (3.83, "ss")


def test_failing_value_is_worst():
    assert report.worst(PEAK, [(6.01, "ff_hot"), (5.99, "tt")]) == (6.01, "ff_hot")
    assert report.worst(RECOVERY, [(3.21, "tt"), (3.19, "ss")]) == (3.19, "ss")


def test_row_without_values_fails():
    with pytest.raises(report.ReportError):
        report.worst(PEAK, [])


# read a whole report

def test_case_report_lines():
    lines = report.lines(CASES / "report.json", CASES / "clamp.toml")
    assert lines[1].split()[:4] == ["pulse_peak", "5.71", "V", "ss_cold"]
    assert lines[2].split()[:4] == ["pulse_recovery", "3.25", "V", "ss_hot"]
    assert lines[3].split()[:4] == ["trip", "4.17", "V", "ff"]
    assert lines[4].split()[:2] == ["leakage", "none"]
    assert lines[4].endswith("error there is no [[bench]] named trim yet")


def test_missing_report_fails(tmp_path, capsys):
    assert report.main([str(tmp_path / "report.json"), "--config", str(CASES / "clamp.toml")]) == 1
    assert "can't read" in capsys.readouterr().err


def test_garbled_json_fails(tmp_path, capsys):
    path, config = copy_case(tmp_path / "run")
    path.write_text(path.read_text()[:-40])
    assert report.main([str(path), "--config", str(config)]) == 1
    assert "not JSON" in capsys.readouterr().err


def test_report_without_spec_fails(tmp_path):
    path, config = copy_case(tmp_path / "run")
    path.write_text('{"verdict": "FAIL", "checks": {"drc": {"items": []}}}\n')
    with pytest.raises(report.ReportError, match="no spec check"):
        report.lines(path, config)


def test_missing_values_fail(tmp_path):
    path, config = copy_case(tmp_path / "run")
    (path.parent / "spec" / "values.csv").unlink()
    with pytest.raises(report.ReportError, match="values.csv"):
        report.lines(path, config)


def test_garbled_value_fails(tmp_path):
    path, config = copy_case(tmp_path / "run")
    values = path.parent / "spec" / "values.csv"
    values.write_text(values.read_text().replace("5.71", "5.7l"))
    with pytest.raises(report.ReportError, match="not a number"):
        report.lines(path, config)


def test_unknown_row_fails(tmp_path):
    path, config = copy_case(tmp_path / "run")
    values = path.parent / "spec" / "values.csv"
    values.write_text(values.read_text() + "ramp_peak,tt,2e-06,A,layout\n")
    with pytest.raises(report.ReportError, match="ramp_peak"):
        report.lines(path, config)


def test_missing_config_fails(tmp_path):
    with pytest.raises(report.ReportError, match="can't read"):
        report.lines(CASES / "report.json", tmp_path / "clamp.toml")


def test_included_rows_are_read(tmp_path):
    limits = tmp_path / "clamp.limits.toml"
    limits.write_text((CASES / "clamp.toml").read_text())
    config = tmp_path / "clamp.toml"
    config.write_text(f'include = "{limits}"\n')
    assert list(report.rows(config)) == ["pulse_peak", "pulse_recovery", "trip", "leakage"]


def test_signoff_report_lines(monkeypatch):
    monkeypatch.chdir(Path(__file__).parent / "fixtures" / "signoff_run")
    lines = {line.split()[0]: line.split() for line in report.lines("report.json", "signoff/clamp.toml")}
    assert lines["pulse_peak"][1:4] == ["5.7899", "V", "ss_rc_low"]
    assert lines["pulse_hold"][1:4] == ["3.1873", "V", "ff_hot"]
    assert lines["pulse_recovery"][1] == "none"
    assert "ff_rc_high" in " ".join(lines["pulse_recovery"])
