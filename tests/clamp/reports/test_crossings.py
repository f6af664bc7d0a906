"""Crossing report"""

from pathlib import Path

import pytest

from liptrim.clamp.reports import crossings
from liptrim.clamp.reports.crossings import CrossingError, Limit

CASES = Path(__file__).resolve().parents[2] / "cases" / "crossings"
ONE_CASE = (("ss_rc_high", (("trip", "trip"), ("leakage", "leakage"), ("pulse_peak", "pulse_peak"),
                            ("pulse_hold", "pulse_hold"))),)


def runs(tmp_path, edit=None):
    """A run folder holding the stored trim and pulse logs of ss_rc_high, the pulse log edited."""
    folder = tmp_path / "runs"
    for bench in ("trim", "pulse"):
        path = folder / "spec" / bench / "ss_rc_high" / "command.log"
        path.parent.mkdir(parents=True)
        text = (CASES / f"{bench}.txt").read_text()
        path.write_text(edit(text) if edit and bench == "pulse" else text)
    return folder


def test_every_row_has_its_bench_and_limit():
    print("rows of the specification, clamp.toml and crossings.toml")
    rules = crossings.limits()
    assert (rules["pulse_peak"].bench, rules["pulse_peak"].figure, rules["pulse_peak"].high) == ("pulse", "peak_v", 6.0)
    assert (rules["poly_leak_combined"].bench, rules["poly_leak_combined"].figure) == ("trim_combined", "leak_a")
    assert rules["pulse_hold"].low == 3.45 and rules["pulse_hold"].stretch


@pytest.mark.parametrize("value, met", [(5.999, True), (6.001, False)])
def test_limit_just_inside_and_past_a_maximum(value, met):
    print(f"peak of {value} V against 6.0 V")
    assert Limit(None, 6.0, "V", False, "pulse", "peak_v").met(value) is met


@pytest.mark.parametrize("value, met", [(3.801, True), (3.799, False), (4.199, True), (4.201, False)])
def test_limit_just_inside_and_past_a_window(value, met):
    print(f"trip of {value} V against 3.8 to 4.2 V")
    assert Limit(3.8, 4.2, "V", False, "trim", "trip_v").met(value) is met


def test_stand_in_case_is_judged_from_its_logs(tmp_path, monkeypatch):
    print("ss_rc_high from its stored trim and pulse logs")
    monkeypatch.setattr(crossings, "CASES", ONE_CASE)
    judged = {item.row: item for item in crossings.judge_cases(runs(tmp_path), crossings.limits())}
    assert judged["trip"].values == [3.97216]
    assert judged["pulse_peak"].values == [5.76697, 5.1243]
    assert all(item.met for item in judged.values())


def test_one_peak_past_six_volts_misses_the_row(tmp_path, monkeypatch):
    print("the peak from 0 V raised to 6.01 V")
    monkeypatch.setattr(crossings, "CASES", ONE_CASE)
    folder = runs(tmp_path, lambda text: text.replace("peak_v = 5.1243", "peak_v = 6.01"))
    judged = {item.row: item for item in crossings.judge_cases(folder, crossings.limits())}
    assert not judged["pulse_peak"].met and crossings.verdict(judged["pulse_peak"]) == "MISSED"


def test_stretch_miss_is_named_as_such(tmp_path, monkeypatch):
    print("a hold of 3.40 V against the stretch row's 3.45 V")
    monkeypatch.setattr(crossings, "CASES", ONE_CASE)
    folder = runs(tmp_path, lambda text: text.replace("hold_v = 3.82769", "hold_v = 3.40"))
    judged = {item.row: item for item in crossings.judge_cases(folder, crossings.limits())}
    assert crossings.verdict(judged["pulse_hold"]) == "missed (stretch)"


def test_missing_figure_fails_with_the_bench_and_corner(tmp_path, monkeypatch):
    print("a pulse log without hold_v")
    monkeypatch.setattr(crossings, "CASES", ONE_CASE)
    folder = runs(tmp_path, lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("hold_v")))
    with pytest.raises(CrossingError, match="pulse bench printed no hold_v at ss_rc_high"):
        crossings.judge_cases(folder, crossings.limits())


def test_garbled_figure_fails(tmp_path, monkeypatch):
    print("a peak of 5.7x")
    monkeypatch.setattr(crossings, "CASES", ONE_CASE)
    folder = runs(tmp_path, lambda text: text.replace("peak_v = 5.76697", "peak_v = 5.7x"))
    with pytest.raises(CrossingError, match="garbled line: peak_v = 5.7x"):
        crossings.judge_cases(folder, crossings.limits())


def test_missing_run_fails_with_its_path(tmp_path, monkeypatch):
    print("no ramp run at ss_rc_high")
    monkeypatch.setattr(crossings, "CASES", (("ss_rc_high", (("ramp_peak", "ramp_peak"),)),))
    with pytest.raises(CrossingError, match="no bench log at .*ramp/ss_rc_high/command.log"):
        crossings.judge_cases(runs(tmp_path), crossings.limits())


@pytest.mark.parametrize("older, misses", [(64.844e3 * 1.009, 0), (64.844e3 * 1.011, 1)])
def test_scaling_check_just_inside_and_past_one_percent(older, misses):
    print(f"older card's scaling {older:.0f} Ohm against the older models' 64844 Ohm at 125 C")
    rows = {("scaled older", -40.0): 81.648e3, ("older", -40.0): 81.648e3,
            ("scaled older", 125.0): older, ("older", 125.0): 64.844e3}
    assert len(crossings.check_lines(rows)) == misses
