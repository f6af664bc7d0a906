"""ngspice helper tests"""

from pathlib import Path

import pytest

from liptrim.clamp.benches import pulse, trim
from liptrim.kit import spice

CASES = Path(__file__).resolve().parents[1] / "cases"


def fake_ngspice(folder, body):
    """Write a stand-in ngspice that runs this shell body, in a folder for PATH."""
    folder.mkdir(exist_ok=True)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    return folder


# parse the log

def test_good_log_gives_every_measure():
    values = spice.measures(spice.read_log(CASES / "pulse_good.txt"), pulse.SURGE_MEASURES)
    assert values["peak_a"] == pytest.approx(5.596072)
    assert values["peak_b"] == pytest.approx(4.458611)
    assert spice.temperatures(spice.read_log(CASES / "pulse_good.txt")) == [25.0, 25.0]
    assert spice.measures(spice.read_log(CASES / "pulse_stiff_good.txt"), pulse.STIFF_MEASURES)["hold"] == \
        pytest.approx(3.663502)


def test_missing_log_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no ngspice log"):
        spice.read_log(tmp_path / "pulse.log")


def test_empty_log_fails(tmp_path):
    (tmp_path / "pulse.log").write_text("\n")
    with pytest.raises(spice.SpiceError, match="empty"):
        spice.read_log(tmp_path / "pulse.log")


def test_garbled_value_fails():
    with pytest.raises(spice.SpiceError, match="hold has no numeric value"):
        spice.measures(spice.read_log(CASES / "pulse_stiff_garbled.txt"), pulse.STIFF_MEASURES)


def test_failed_measure_fails():
    with pytest.raises(spice.SpiceError, match="out of interval"):
        spice.measures(spice.read_log(CASES / "pulse_stiff_failed_measure.txt"), pulse.STIFF_MEASURES)


def test_aborted_analysis_fails():
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        spice.measures(spice.read_log(CASES / "pulse_stiff_aborted.txt"), pulse.STIFF_MEASURES)


def test_missing_measure_fails():
    text = spice.read_log(CASES / "pulse_good.txt").replace("start_b ", "start_c ")
    with pytest.raises(spice.SpiceError, match="start_b is missing"):
        spice.measures(text, pulse.SURGE_MEASURES)


def test_repeated_measure_fails():
    text = spice.read_log(CASES / "pulse_stiff_good.txt")
    with pytest.raises(spice.SpiceError, match="appears 2 times"):
        spice.measures(text + "hold = 3.7\n", pulse.STIFF_MEASURES)


def test_infinite_value_fails():
    text = spice.read_log(CASES / "pulse_stiff_good.txt").replace("3.663502e+00", "inf")
    with pytest.raises(spice.SpiceError, match="hold has no numeric value"):
        spice.measures(text, pulse.STIFF_MEASURES)


# run ngspice

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run("* title\n.end\n", tmp_path, "deck")


def test_nonzero_exit_fails(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path / "bin", f"cat {CASES / 'pulse_good.txt'}\nexit 3")
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    with pytest.raises(spice.SpiceError, match="status 3"):
        spice.run("* title\n.end\n", tmp_path / "run", "deck")


def test_timeout_fails(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path / "bin", "exec sleep 5")
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    with pytest.raises(spice.SpiceError, match="did not finish"):
        spice.run("* title\n.end\n", tmp_path / "run", "deck", timeout=0.5)


def test_own_spiceinit_without_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    found = spice.environment(tmp_path)
    assert found["SPICE_USERINIT_DIR"] == str(tmp_path)
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()



# measures that a bench lets fail

def test_allowed_failed_measure_is_none():
    text = spice.read_log(CASES / "trim_no_crossing.txt")
    names = trim.trip_names(trim.TRIM_CODES)
    values = spice.measures(text, names, may_fail=["trip_15"])
    assert values["trip_15"] is None
    assert values["trip_8"] == pytest.approx(4.035242)


def test_failed_measure_not_allowed_fails():
    text = spice.read_log(CASES / "trim_no_crossing.txt")
    with pytest.raises(spice.SpiceError, match="trip_15"):
        spice.measures(text, trim.trip_names(trim.TRIM_CODES), may_fail=["trip_8"])


def test_other_problem_fails_beside_an_allowed_failure():
    text = spice.read_log(CASES / "trim_no_crossing.txt") + "doAnalyses: TRAN:  Timestep too small\n"
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        spice.measures(text, trim.trip_names(trim.TRIM_CODES), may_fail=["trip_15"])


def test_measure_both_failed_and_valued_fails():
    text = spice.read_log(CASES / "trim_no_crossing.txt") + "trip_15             =  3.624311e+00\n"
    with pytest.raises(spice.SpiceError, match="both failed and with a value"):
        spice.measures(text, trim.trip_names(trim.TRIM_CODES), may_fail=["trip_15"])
