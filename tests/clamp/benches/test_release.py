"""Operating rail bench tests"""

from pathlib import Path

import pytest

from liptrim.clamp.benches import pulse, release, settings, trim
from liptrim.kit import spice
from liptrim.kit.bisect import BisectError

CASES = Path(__file__).resolve().parents[2] / "cases"
THRESHOLD = 0.86e-3
SETTING = settings.Setting(CASES / "header_standin.spice", CASES / "clamp_standin.spice", Path("run"), "tt", 25.0, 3.3)


def trial_log(case, forced, setting=SETTING, text=None):
    print(f"reading {case} at {forced} V")
    outcome, reason = release.read_trial(text or spice.read_log(CASES / case), forced, setting, THRESHOLD)
    assert reason is None, reason
    return outcome


def standin(tmp_path, monkeypatch, case):
    """An ngspice that prints a stored log, and the setting of a run folder beside it."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text(f"#!/bin/sh\ncat {CASES / case}\n")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    return settings.Setting(SETTING.header, SETTING.netlist, tmp_path / "run", "tt", 25.0, 3.3)


# judge a trial

def test_released_trial_passes_with_its_current():
    assert trial_log("release_released.txt", 3.915) == (True, pytest.approx(3.501427e-06))


def test_latched_trial_fails_with_its_current():
    assert trial_log("release_latched.txt", 3.935) == (False, pytest.approx(0.2951466))


def test_released_at_exactly_ten_microamps():
    text = spice.read_log(CASES / "release_released.txt").replace("3.501427e-06", "1.000000e-05")
    assert trial_log("release_released.txt at 10 uA", 3.915, text=text)[0]
    text = text.replace("1.000000e-05", "1.000100e-05")
    assert not trial_log("release_released.txt just above 10 uA", 3.915, text=text)[0]


def test_clamp_that_never_fired_fails():
    with pytest.raises(settings.BenchError, match="never fired"):
        trial_log("release_not_fired.txt", 3.915)


def test_stopped_surge_fails_before_its_failed_measures():
    with pytest.raises(settings.BenchError, match="past 6.3 V"):
        trial_log("release_stopped.txt", 3.915)


def test_garbled_log_fails():
    with pytest.raises(spice.SpiceError, match="left has no numeric value"):
        trial_log("release_garbled.txt", 3.915)


def test_log_missing_a_measure_fails():
    with pytest.raises(spice.SpiceError, match="left is missing"):
        trial_log("release_missing.txt", 3.915)


def test_failed_late_measure_without_a_stop_fails():
    text = spice.read_log(CASES / "release_released.txt").replace(
        "left                =  3.501427e-06", " meas tran left find i(vsense) at=5.112000e-05 failed!")
    with pytest.raises(settings.BenchError, match="measure left failed"):
        trial_log("release_released.txt without left", 3.915, text=text)


def test_rail_that_was_not_forced_fails():
    with pytest.raises(settings.BenchError, match="not the forced 3.955 V"):
        trial_log("release_released.txt", 3.955)


def test_trial_at_another_temperature_fails():
    with pytest.raises(settings.BenchError, match="ran at 25 C, not 125 C"):
        trial_log("release_released.txt", 3.915, settings.Setting(SETTING.header, SETTING.netlist, Path("run"), "tt_hot",
                                                               125.0, 3.3))


@pytest.mark.parametrize("name, value, words", [("zero", "9.000000e-01", "not from a discharged rail"),
                                                ("start", "3.150000e+00", "not the rail precharged")])
def test_rail_that_missed_its_precharge_fails(name, value, words):
    text = spice.read_log(CASES / "release_released.txt")
    old = next(line for line in text.splitlines() if line.startswith(f"{name} "))
    text = text.replace(old, f"{name:<20}=  {value}")
    with pytest.raises(settings.BenchError, match=words):
        trial_log(f"release_released.txt with {name} {value}", 3.915, text=text)


def test_trial_runs_in_the_folder_with_a_log_each(tmp_path, monkeypatch, capsys):
    setting = standin(tmp_path, monkeypatch, "release_released.txt")
    trial = release.trial_runner(setting, 8, THRESHOLD)
    assert trial(3.915)[0] and trial(3.915)[0]
    logs = sorted(path.name for path in setting.folder.glob("release_*.log"))
    assert logs == ["release_8_01.log", "release_8_02.log"]
    assert "release_8_02.log" in capsys.readouterr().out


def test_failed_trial_names_its_code_and_log(tmp_path, monkeypatch):
    setting = standin(tmp_path, monkeypatch, "release_not_fired.txt")
    with pytest.raises(settings.BenchError, match=r"code 15 at 3.9150 V \(release_15_01.log\): the clamp never fired"):
        release.trial_runner(setting, 15, THRESHOLD)(3.915)


# check the deck

def deck_lines(forced=3.9):
    return release.release_deck(SETTING, 9, forced).splitlines()


def test_surge_is_that_of_run_a():
    surge = [line for line in pulse.deck(SETTING, THRESHOLD, 9).splitlines() if line.startswith("isurge ")]
    assert [line for line in deck_lines() if line.startswith("isurge ")] == surge


def test_switch_closes_at_the_end_of_the_fall_and_the_read_follows():
    lines = deck_lines()
    _, plateau, close, read = release.times()
    control = [line for line in lines if line.startswith("vclose ")][0]
    assert float(control.split("(")[1].split()[2]) == pytest.approx(plateau + settings.WIDTH_S + settings.FALL_S)
    left = [line for line in lines if line.startswith("meas tran left ")][0]
    assert float(left.split("at=")[1]) == pytest.approx(close + release.READ_S)
    assert "vforce force 0 3.9" in lines


# bracket a code

def edge_trial(edge):
    """Releases below edge, with a current of 1 uA released and 0.3 A latched."""
    def trial(forced):
        return forced < edge, 1e-6 if forced < edge else 0.3
    return trial


def test_release_top_is_the_low_end_within_ten_millivolts():
    top, note = release.release_top(edge_trial(3.872), 9, 3.9746, THRESHOLD)
    assert 3.862 <= top < 3.872 and note is None


def test_release_set_by_the_static_current_is_noted():
    top, note = release.release_top(lambda forced: (forced < 4.38, 8e-6 if forced < 4.38 else 1.2e-5), 0, 4.5102,
                                    THRESHOLD)
    assert 4.37 <= top < 4.38
    assert "static path" in note


def test_bracket_that_does_not_straddle_is_refused():
    with pytest.raises(BisectError, match="fails at both ends, 3.0000 V .* and 3.9746 V"):
        release.release_top(edge_trial(2.9), 9, 3.9746, THRESHOLD)


def test_bracket_the_wrong_way_round_is_refused():
    with pytest.raises(settings.BenchError, match="stays latched at 3 V"):
        release.release_top(lambda forced: (forced > 3.5, 0.3 if forced <= 3.5 else 1e-6), 9, 3.9746, THRESHOLD)


@pytest.mark.parametrize("trip, words", [(None, "has no trip"), (2.95, "not above the 3 V bottom")])
def test_code_without_a_bracket_fails(trip, words):
    with pytest.raises(settings.BenchError, match=words):
        release.release_top(edge_trial(3.872), 9, trip, THRESHOLD)


# compare with the pulse bench's hold

def test_hold_just_inside_the_limit():
    release.check_hold(3.8795, 3.85)
    release.check_hold(3.8205, 3.85)


def test_hold_just_past_the_limit_fails():
    for top in (3.8805, 3.8195):
        with pytest.raises(settings.BenchError, match="differ by 30.5 mV, more than 30 mV"):
            release.check_hold(top, 3.85)


def test_hold_read_from_the_pulse_deck(tmp_path, monkeypatch):
    setting = standin(tmp_path, monkeypatch, "pulse_stiff_good.txt")
    assert release.pulse_hold(setting, THRESHOLD, 9) == pytest.approx(3.663502)
    assert (setting.folder / "hold_stiff.log").is_file()


# print the figures

def run_bench(monkeypatch, capsys, corner, code, hold=3.85):
    trips = {0: 4.51, 9: 3.97, 15: 3.62}
    edges = {0: 4.38, 9: 3.872, 15: 3.52}
    monkeypatch.setattr(release.sizing, "load", lambda: {"big": {"w": 860.0}})
    monkeypatch.setattr(trim, "applied_code", lambda setting, name: code)
    monkeypatch.setattr(trim, "simulate_trips",
                        lambda setting, name, codes, title: ({each: trips[each] for each in codes}, {}))
    monkeypatch.setattr(release, "trial_runner", lambda setting, each, threshold, probed: edge_trial(edges[each]))
    monkeypatch.setattr(release, "pulse_hold", lambda setting, threshold, each: hold)
    release.operating_rail(settings.Setting(SETTING.header, SETTING.netlist, Path("run"), corner, 25.0, 3.3))
    out = capsys.readouterr().out
    return [line for line in out.splitlines() if " = " in line and not line.startswith("operating_rail:")]


def test_codes_in_order_and_hold_at_tt(monkeypatch, capsys):
    lines = run_bench(monkeypatch, capsys, "tt", 9)
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["code", "release_top_v", "release_top_v", "release_top_v", "hold_v"]
    tops = [float(line.split(" = ")[1]) for line in lines[1:4]]
    assert 3.862 <= tops[0] < 3.872 and 4.37 <= tops[1] < 4.38 and 3.51 <= tops[2] < 3.52


def test_repeated_code_runs_once_and_no_hold_away_from_tt(monkeypatch, capsys):
    lines = run_bench(monkeypatch, capsys, "ss_hot", 15)
    assert lines[0] == "code = 15"
    assert [line.split(" = ")[0] for line in lines[1:]] == ["release_top_v", "release_top_v"]


def test_tt_hold_far_from_release_fails(monkeypatch, capsys):
    with pytest.raises(settings.BenchError, match="hold_v of 3.9700 V"):
        run_bench(monkeypatch, capsys, "tt", 9, hold=3.97)


def test_hold_comparison_without_a_hold_fails(monkeypatch, tmp_path):
    print("a stiff ramp that never falls below the trip current gives no hold to compare")
    monkeypatch.setattr(release.pulse, "stiff_run", lambda setting, threshold, code, name: {"trip_up": 3.97, "hold": None})
    setting = settings.Setting(SETTING.header, SETTING.netlist, tmp_path, "tt", 25.0, 3.3)
    with pytest.raises(settings.BenchError, match="no hold_v to compare"):
        release.pulse_hold(setting, THRESHOLD, 9)


# judge every trial against the physical range

PROBED = settings.Setting(SETTING.header, CASES / "clamp_standin_probed.spice", Path("run"), "tt", 25.0, 3.3)


def test_false_state_twice_fails_the_trial(tmp_path, monkeypatch, capsys):
    print("a trial whose sense node runs to 830 V, with either method")
    setting = standin(tmp_path, monkeypatch, "release_false_state.txt")
    setting = settings.Setting(setting.header, PROBED.netlist, setting.folder, "tt", 25.0, 3.3)
    with pytest.raises(settings.BenchError, match=r"code 9 at 3.9150 V \(release_9_01.log\): the trial at code 9 and "
                                                  r"3.9150 V left the physical range with both integration methods "
                                                  r"\(net s rose to 830 V\)"):
        release.trial_runner(setting, 9, THRESHOLD)(3.915)
    assert "with trapezoidal integration left the physical range" in capsys.readouterr().out


@pytest.mark.parametrize("edits, words", [
    ({"s_min": "-9.990000e-02"}, None),
    ({"s_min": "-1.001000e-01"}, "net s fell to -0.1001 V"),
    ({"rail_rest": "8.599000e-04", "gate_rest": "0.000000e+00"}, None),
    ({"rail_rest": "8.601000e-04", "gate_rest": "0.000000e+00"}, "0.86 mA flowed into vdd at rest"),
    ({"rail_rest": "1.620000e-03", "gate_rest": "9.999000e-01"}, "1.62 mA flowed into vdd at rest"),
    ({"rail_rest": "1.620000e-03", "gate_rest": "1.000100e+00"}, None)])
def test_range_limits(edits, words):
    print(f"released trial with {edits}")
    text = spice.read_log(CASES / "release_released.txt")
    for name, value in edits.items():
        old = next(line for line in text.splitlines() if line.startswith(f"{name} "))
        text = text.replace(old, f"{name:<20}=  {value}")
    outcome, reason = release.read_trial(text, 3.915, PROBED, THRESHOLD)
    if words is None:
        assert reason is None and outcome[0]
    else:
        assert outcome is None and words in reason


def test_log_without_range_measures_fails():
    text = "\n".join(line for line in spice.read_log(CASES / "release_released.txt").splitlines()
                     if not line.startswith(("s_", "rail_", "gate_")))
    with pytest.raises(spice.SpiceError, match="s_min is missing"):
        release.read_trial(text, 3.915, PROBED, THRESHOLD)
