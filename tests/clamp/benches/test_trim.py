"""Trim and steps bench tests"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest


from conftest import signoff_environment

from liptrim.clamp.benches import settings, trim

ROOT = Path(__file__).resolve().parents[3]
CASES = Path(__file__).resolve().parents[2] / "cases"
THRESHOLD = 0.86e-3


def figures(text):
    return [tuple(part.strip() for part in line.split("=")) for line in text.splitlines() if " = " in line]


def measured(codes, trips, starts=None):
    starts = starts or {}
    found = {}
    for code in codes:
        found.update({f"zero_{code}": 0.0, f"base_{code}": trim.TRIP_LEAD_V, f"start_{code}": starts.get(code, 4e-7),
                      f"trip_{code}": trips.get(code)})
    return found


# write the deck

def test_deck_runs_each_code_from_zero_in_order():
    print("writing the trim deck")
    setting = settings.Setting(CASES / "header_standin.spice", CASES / "clamp_standin.spice", Path("/tmp"), "tt", 25.0, 3.3)
    deck = trim.trip_deck(setting, THRESHOLD, trim.TRIM_CODES, "trim bench")
    slow, end = trim.trip_times()
    assert "vramp rail 0 pwl(0 0 2e-05 3 2.5e-05 3 0.000525 5.5)" in deck
    assert (slow, end) == pytest.approx((25e-6, 525e-6))
    assert deck.count("tran 2e-06 0.000525 0 2e-06") == 3
    assert deck.index("* run at code 0") < deck.index("* run at code 8") < deck.index("* run at code 15")
    assert "etrim3 trim3 0 vdd 0 0" in deck
    assert deck.index("* run at code 8") < deck.index("alter etrim3 gain=1") < deck.index("* run at code 15")
    assert deck.count("stop when time > 2.7e-05 when i(vsense) > 0.00172") == 3
    assert deck.count("\nreset\n") == 2
    assert deck.index("* run at code 8") < deck.index("reset") < deck.index("alter etrim3 gain=1")
    assert "meas tran trip_15 find v(vdd) when i(vsense)=0.00086 rise=1" in deck
    assert " td=" not in deck


def test_steps_deck_alters_through_every_code():
    print("writing the steps deck")
    setting = settings.Setting(CASES / "header_standin.spice", CASES / "clamp_standin.spice", Path("/tmp"), "tt", 25.0, 3.3)
    deck = trim.trip_deck(setting, THRESHOLD, trim.STEP_CODES, "steps bench")
    assert deck.count("tran 2e-06") == 16
    assert [line for line in deck.splitlines() if line.startswith("* run at code")] == \
        [f"* run at code {code}" for code in range(16)]


# judge the start of the slow ramp

def test_start_just_below_trip_current_keeps_the_trip():
    print("start current just below the trip current")
    found, notes = trim.trips(measured([8], {8: 4.03}, {8: THRESHOLD * 0.999}), [8], THRESHOLD)
    assert found == {8: 4.03} and notes == []


def test_start_just_above_trip_current_withholds_the_trip():
    print("start current just above the trip current")
    found, notes = trim.trips(measured([8], {8: 0.86}, {8: THRESHOLD * 1.001}), [8], THRESHOLD)
    assert found == {8: None}
    assert "no rising crossing" in notes[0] and "code 8" in notes[0]


def test_crossing_on_the_lead_is_the_trip():
    print("a clamp that fired on the lead and fell back below the trip current")
    found, notes = trim.trips(measured([8], {8: 1.2}, {8: 5e-7}), [8], THRESHOLD)
    assert found == {8: 1.2} and notes == []


def test_no_crossing_withholds_the_trip():
    print("a ramp that never reaches the trip current")
    found, notes = trim.trips(measured([15], {}), [15], THRESHOLD)
    assert found == {15: None}
    assert "up to 5.5 V" in notes[0]


@pytest.mark.parametrize("name, value, words", [("zero_8", 0.0011, "started at"), ("zero_8", -0.0011, "started at"),
                                                ("base_8", 3.0011, "start of the slow ramp"),
                                                ("base_8", 2.9989, "start of the slow ramp")])
def test_rail_just_past_limits_fails(name, value, words):
    print(f"{name} at {value} V")
    values = measured([0, 8], {0: 4.5, 8: 4.0})
    with pytest.raises(settings.BenchError, match=words):
        trim.check_trip_rails(values | {name: value}, [0, 8])


def test_rail_just_inside_limits_passes():
    print("rail 0.9 mV from its marks")
    values = measured([0, 8], {0: 4.5, 8: 4.0})
    trim.check_trip_rails(values | {"zero_0": 0.0009, "base_8": 3.0009, "base_0": 2.9991}, [0, 8])


# print the trim figures

def test_trim_figures_name_their_codes():
    print("trim figures from unequal trips")
    values = measured(trim.TRIM_CODES, {0: 4.51, 8: 4.03, 15: 3.62})
    found, _ = trim.trips(values, trim.TRIM_CODES, THRESHOLD)
    assert figures("\n".join(trim.trim_figure_lines(found, values)))[:3] == \
        [("untrimmed_v", "4.03"), ("trip_highest_v", "4.51"), ("trip_lowest_v", "3.62")]


def test_reversed_trim_is_printed_as_it_is():
    print("a trim whose trip rises with the code")
    values = measured(trim.TRIM_CODES, {0: 3.62, 8: 4.03, 15: 4.51})
    found, _ = trim.trips(values, trim.TRIM_CODES, THRESHOLD)
    assert figures("\n".join(trim.trim_figure_lines(found, values)))[:3] == \
        [("untrimmed_v", "4.03"), ("trip_highest_v", "3.62"), ("trip_lowest_v", "4.51")]


# compute the steps

def test_steps_with_unequal_steps_in_both_orders():
    print("largest and smallest step, each in both places")
    codes = (0, 1, 2)
    for trips, largest, smallest in (({0: 4.10, 1: 4.03, 2: 3.98}, 0.07, 0.05), ({0: 4.10, 1: 4.05, 2: 3.98}, 0.07, 0.05)):
        found = dict(trips)
        assert trim.trip_changes(found, codes) == pytest.approx(
            [trips[0] - trips[1], trips[1] - trips[2]])
        lines = figures("\n".join(trim.steps_lines(found, codes)))
        assert [name for name, _ in lines] == ["step_max_v", "step_min_v"]
        assert float(lines[0][1]) == pytest.approx(largest)
        assert float(lines[1][1]) == pytest.approx(smallest)


def test_step_just_past_the_limit_is_printed():
    print("a step of 0.1001 V")
    lines = figures("\n".join(trim.steps_lines({0: 4.1001, 1: 4.0}, (0, 1))))
    assert float(lines[0][1]) == pytest.approx(0.1001)


def test_non_falling_trip_is_printed_as_it_is():
    print("a trip that rises from code 1 to code 2")
    lines = trim.steps_lines({0: 4.10, 1: 4.04, 2: 4.05, 3: 3.93}, (0, 1, 2, 3))
    values = dict(figures("\n".join(lines)))
    assert float(values["step_min_v"]) == pytest.approx(-0.01)
    assert float(values["step_max_v"]) == pytest.approx(0.12)
    assert any("does not fall from code 1 to code 2" in line for line in lines)
    assert not any("from code 0 to code 1" in line for line in lines)


def test_code_without_trip_withholds_the_steps():
    print("a code without a trip")
    lines = trim.steps_lines({0: 4.10, 1: None, 2: 3.98}, (0, 1, 2))
    assert figures("\n".join(lines)) == []
    assert "code(s) 1" in lines[0]


# read the ngspice logs

CALIBRATED = [("code", "9"), ("trip_v", "3.97624"), ("trip_error_v", "0.023763"), ("leak_a", "5.731e-07")]


def test_good_trim_log(bench_on_log):
    status, out, err = bench_on_log("trim", "trimmed_good.txt")
    assert status == 0, err
    assert figures(out) == [("untrimmed_v", "4.03524"), ("trip_highest_v", "4.51206"), ("trip_lowest_v", "3.62431"),
                            ("start_a", "3.81491e-07"), ("start_a", "4.45787e-07"), ("start_a", "5.35732e-07"),
                            *CALIBRATED]
    assert "the calibrator chose code 9 (trim0=1 trim1=0 trim2=0 trim3=1)" in out


def test_hot_trim_log_trims_at_25_c(bench_on_log):
    status, out, err = bench_on_log("trim", "trimmed_hot.txt", temp="125")
    assert status == 0, err
    assert figures(out) == [("code", "9"), ("trip_v", "3.806"), ("trip_error_v", "0.194"), ("leak_a", "7.92791e-07")]
    assert "at 25 C code 8 trips at 4.0352 V" in out


def test_trim_analysis_at_the_hot_corner_temperature_exits_nonzero(bench_on_log):
    status, out, err = bench_on_log("trim", "trimmed_hot.txt", temp="125", calibrate="trim_hot.txt")
    assert status == 1
    assert "ran at 125 C, not 25 C" in err
    assert figures(out) == []


def test_trimmed_run_at_25_c_in_a_hot_corner_exits_nonzero(bench_on_log):
    status, out, err = bench_on_log("trim", "trimmed_good.txt", temp="125")
    assert status == 1
    assert "ran at 25 C, not 125 C" in err


@pytest.mark.parametrize("calibrate, words, untrimmed", [
    ("trim_no_crossing.txt", "there is no trip at code 15", [("untrimmed_v", "4.03524")]),
    ("trim_conducting.txt", "there is no trip at code 8", [])])
def test_refused_trim_prints_untrimmed_and_standby_at_code_8(bench_on_log, calibrate, words, untrimmed):
    status, out, err = bench_on_log("trim", "standby_only.txt", calibrate=calibrate)
    assert status == 0, err
    assert figures(out) == [*untrimmed, ("leak_a", "5.54476e-07")]
    assert f"the calibrator refused: {words}" in out


def trimmed_case(folder, old, new, source="trimmed_good.txt"):
    text = (CASES / source).read_text()
    assert old in text
    path = folder / f"edited_{source}"
    path.write_text(text.replace(old, new))
    return path


def test_trimmed_trip_without_crossing_is_withheld(bench_on_log, tmp_path):
    case = trimmed_case(tmp_path, "trip_9              =  3.976237e+00",
                        "meas tran trip_9 find v(vdd) when i(vsense)=0.00086 rise=1 failed!")
    status, out, err = bench_on_log("trim", case)
    assert status == 0, err
    assert ("code", "9") in figures(out) and ("leak_a", "5.731e-07") in figures(out)
    assert "trip_v" not in dict(figures(out)) and "trip_error_v" not in dict(figures(out))
    assert "trip_v and trip_error_v are withheld" in out


@pytest.mark.parametrize("old, new, words", [
    ("early_standby       =  5.732334e-07", "early_standby       =  5.81e-07", "has not settled"),
    ("early_standby       =  5.732334e-07", "early_standby       =  5.65e-07", "has not settled"),
    ("rail_standby        =  3.300000e+00", "rail_standby        =  3.298900e+00", "3.299 V at its end"),
    ("zero_standby        =  0.000000e+00", "zero_standby        =  1.100000e-03", "started at 0.0011 V"),
    ("leak_standby        =  5.731000e-07", "leak_standby        =  garbled", "leak_standby has no numeric value"),
    ("leak_standby        =  5.731000e-07\n", "", "leak_standby is missing"),
    ("trip_9              =  3.976237e+00\n", "", "trip_9 is missing")])
def test_bad_trimmed_log_exits_nonzero(bench_on_log, tmp_path, old, new, words):
    status, out, err = bench_on_log("trim", trimmed_case(tmp_path, old, new))
    assert status == 1
    assert words in err
    assert figures(out) == []


def test_standby_just_inside_its_settling_limit_passes():
    print("standby current moving just under 1% and 1 nA over the last 10 us")
    values = {"zero_standby": 0.0, "rail_standby": 3.3, "leak_standby": 5e-7}
    trim.check_standby(values | {"early_standby": 5e-7 * 1.0099 + 0.99e-9}, 3.3)
    trim.check_standby(values | {"early_standby": 5e-7 * 0.9901 - 0.99e-9}, 3.3)
    with pytest.raises(settings.BenchError, match="not settled"):
        trim.check_standby(values | {"early_standby": 5e-7 * 1.0101 + 1.01e-9}, 3.3)


def test_retrimmed_code_must_trip_where_the_trim_analysis_did(bench_on_log, tmp_path):
    calibrate = trimmed_case(tmp_path, "trip_8              =  4.035242e+00", "trip_8              =  4.010000e+00",
                             source="trim_good.txt")
    case = trimmed_case(tmp_path, "_9 ", "_8 ")
    status, out, err = bench_on_log("trim", case, calibrate=calibrate)
    assert status == 1
    assert "code 8 trips at 3.97624 V in the trimmed run and at 4.01000 V in the trim analysis" in err


def test_retrip_just_inside_its_limit_passes():
    print("the same code 0.09 mV apart in the two runs")
    trim.check_retrip(8, {8: 4.01}, {8: 4.01009})
    with pytest.raises(settings.BenchError, match="not the same clamp"):
        trim.check_retrip(8, {8: 4.01}, {8: 4.01011})
    trim.check_retrip(9, {8: 4.01}, {9: 3.9})


def logged_trips(case):
    found = [float(line.split("=")[1]) for line in (CASES / case).read_text().splitlines() if line.startswith("trip_")]
    assert len(found) == 16
    return found


def test_good_steps_log(bench_on_log):
    status, out, err = bench_on_log("steps", "steps_good.txt")
    assert status == 0, err
    values = dict(figures(out))
    trips = logged_trips("steps_good.txt")
    changes = [high - low for high, low in zip(trips, trips[1:])]
    assert float(values["step_max_v"]) == pytest.approx(max(changes), abs=1e-6)
    assert float(values["step_min_v"]) == pytest.approx(min(changes), abs=1e-6)
    assert max(changes) == pytest.approx(4.452234 - 4.392399) and min(changes) == pytest.approx(3.682620 - 3.624311)
    assert "does not fall" not in out


def test_non_falling_steps_log(bench_on_log):
    status, out, err = bench_on_log("steps", "steps_not_falling.txt")
    assert status == 0, err
    values = dict(figures(out))
    assert float(values["step_min_v"]) == pytest.approx(4.035242 - 4.040118)
    assert float(values["step_max_v"]) == pytest.approx(4.040118 - 3.917206)
    assert "does not fall from code 8 to code 9" in out


def test_no_crossing_log_withholds_the_lowest_trip():
    print("trim figures where code 15 never reaches the trip current")
    values = measured(trim.TRIM_CODES, {0: 4.51, 8: 4.03})
    found, _ = trim.trips(values, trim.TRIM_CODES, THRESHOLD)
    lines = trim.trim_figure_lines(found, values)
    assert [name for name, _ in figures("\n".join(lines))] == ["untrimmed_v", "trip_highest_v", "start_a", "start_a", "start_a"]
    assert any("trip_lowest_v is withheld" in line for line in lines)


@pytest.mark.parametrize("case, words", [("trim_missing_code.txt", "2 analyses, not 3"),
                                         ("trim_garbled.txt", "start_8 has no numeric value"),
                                         ("trim_failed_measure.txt", "out of interval"),
                                         ("trim_hot.txt", "ran at 125 C, not 25 C"),
                                         ("trim_short_lead.txt", "2.998 V at the start of the slow ramp")])
def test_bad_trim_analysis_log_exits_nonzero(bench_on_log, case, words):
    status, out, err = bench_on_log("trim", "trimmed_good.txt", calibrate=case)
    assert status == 1
    assert words in err
    assert figures(out) == []


def test_steps_log_lacking_codes_exits_nonzero(bench_on_log):
    status, out, err = bench_on_log("steps", "trim_good.txt")
    assert status == 1
    assert "3 analyses, not 16" in err
    assert figures(out) == []


@pytest.mark.parametrize("case, calibrate", [(None, "trim_good.txt"), ("trimmed_good.txt", None)])
def test_missing_trim_log_exits_nonzero(bench_on_log, case, calibrate):
    status, out, err = bench_on_log("trim", case, calibrate=calibrate)
    assert status == 1
    assert "empty" in err
    assert figures(out) == []


# judge every run against the physical range

PROBED = CASES / "clamp_standin_probed.spice"
RANGE = ("s_min", "s_max", "x_min", "x_max", "rail_top", "rail_rest", "gate_rest")


def test_false_state_repeated_with_gear(bench_on_log):
    print("trim analysis with code 8 in a false state, and its Gear repeat inside the range")
    status, out, err = bench_on_log("trim", "trimmed_good.txt", calibrate="trim_false_state.txt",
                                    gear="trim_gear_good.txt", netlist=PROBED)
    assert status == 0, err
    assert "the run at code 8 with trapezoidal integration left the physical range (net s fell to -1.3 V)" in out
    assert ("untrimmed_v", "4.0355") in figures(out)


def test_false_state_twice_exits_nonzero(bench_on_log):
    print("trim analysis with code 8 in a false state with either method")
    status, out, err = bench_on_log("trim", "trimmed_good.txt", calibrate="trim_false_state.txt",
                                    gear="trim_false_state_gear.txt", netlist=PROBED)
    assert status == 1
    assert "the run at code 8 left the physical range with both integration methods (net s fell to -1.3 V)" in err
    assert figures(out) == []


def test_false_steps_run_exits_nonzero(bench_on_log):
    print("steps log with code 11 in a false state with either method")
    status, out, err = bench_on_log("steps", "steps_false_state.txt", gear="steps_false_state_gear.txt", netlist=PROBED)
    assert status == 1
    assert "code 11 left the physical range with both integration methods (net x fell to -1.331e+05 V)" in err
    assert figures(out) == []


@pytest.mark.parametrize("edits, words", [
    ({"s_min_8": "-9.990000e-02"}, None),
    ({"s_min_8": "-1.001000e-01"}, "net s fell to -0.1001 V"),
    ({"rail_rest_8": "8.599000e-04", "gate_rest_8": "0.000000e+00"}, None),
    ({"rail_rest_8": "8.601000e-04", "gate_rest_8": "0.000000e+00"}, "0.86 mA flowed into vdd at rest"),
    ({"rail_rest_8": "1.620000e-03", "gate_rest_8": "9.999000e-01"}, "1.62 mA flowed into vdd at rest"),
    ({"rail_rest_8": "1.620000e-03", "gate_rest_8": "1.000100e+00"}, None)])
def test_range_limits_on_the_trim_analysis(bench_on_log, tmp_path, edits, words):
    print(f"trim analysis at code 8 with {edits}")
    text = (CASES / "trim_good.txt").read_text()
    for name, value in edits.items():
        old = next(line for line in text.splitlines() if line.startswith(f"{name} "))
        text = text.replace(old, f"{name:<20}=  {value}")
    (tmp_path / "edited.txt").write_text(text)
    status, out, err = bench_on_log("trim", "trimmed_good.txt", calibrate=tmp_path / "edited.txt", netlist=PROBED)
    if words is None:
        assert status == 0, err
        assert "physical range" not in out
    else:
        assert status == 1
        assert f"the run at code 8 with trapezoidal integration left the physical range ({words}" in out


def stripped(folder, source):
    """A stored log without its range measures."""
    text = "\n".join(line for line in (CASES / source).read_text().splitlines() if not line.startswith(RANGE))
    path = folder / f"stripped_{source}"
    path.write_text(text + "\n")
    return path


@pytest.mark.parametrize("bench, source, role", [("trim", "trim_good.txt", "calibrate"),
                                                 ("trim", "trimmed_good.txt", "case"),
                                                 ("steps", "steps_good.txt", "case")])
def test_log_without_range_measures_exits_nonzero(bench_on_log, tmp_path, bench, source, role):
    print(f"{bench} bench with {source} as its {role} log, without its range measures")
    logs = {"case": "trimmed_good.txt", "calibrate": "trim_good.txt"} | {role: stripped(tmp_path, source)}
    status, out, err = bench_on_log(bench, logs["case"], calibrate=logs["calibrate"], netlist=PROBED)
    assert status == 1
    assert "s_min_" in err and "is missing" in err
    assert figures(out) == []


def test_standin_without_inner_nets_says_what_it_probes(bench_on_log):
    status, out, err = bench_on_log("trim", "trimmed_good.txt")
    assert status == 0, err
    assert "trim: the netlist names no net s, x, so the physical range check covers the rail current at rest" in out


# run ngspice on stand-in clamps

def run_bench(name, netlist, folder):
    assert shutil.which("ngspice"), "ngspice must be on PATH"
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    return subprocess.run([sys.executable, "-m", "liptrim.clamp.benches", name], cwd=ROOT, capture_output=True, text=True,
                          env=environment | signoff_environment(folder, netlist), timeout=300)


def test_trim_bench_on_standin_latch_refuses_a_flat_trim(tmp_path):
    print("trim bench on the stand-in latch, whose trip does not move with the code")
    done = run_bench("trim", CASES / "clamp_standin.spice", tmp_path)
    assert done.returncode == 0, done.stderr

    # the stand-in switch closes at 3.95 V whatever the code, so only the untrimmed figures are printed
    found = figures(done.stdout)
    assert [name for name, _ in found] == ["untrimmed_v", "leak_a"]
    assert float(found[0][1]) == pytest.approx(3.95, abs=0.02)
    assert float(found[1][1]) == pytest.approx(3.3e-9, rel=0.05)
    assert "the calibrator refused" in done.stdout


def test_trim_bench_on_trimmable_standin(tmp_path):
    print("trim bench on a stand-in whose trip falls 60 mV a code from 4.58 V")
    done = run_bench("trim", CASES / "clamp_standin_trim.spice", tmp_path)
    assert done.returncode == 0, done.stderr
    found = dict(figures(done.stdout))

    # code 8 trips at 4.10 V, so the code nearest 4.0 V is 10, which trips at 3.98 V
    assert float(found["untrimmed_v"]) == pytest.approx(4.10, abs=0.01)
    assert float(found["trip_highest_v"]) == pytest.approx(4.58, abs=0.01)
    assert float(found["trip_lowest_v"]) == pytest.approx(3.68, abs=0.01)
    assert found["code"] == "10"
    assert float(found["trip_v"]) == pytest.approx(3.98, abs=0.01)
    assert float(found["trip_error_v"]) == pytest.approx(abs(float(found["trip_v"]) - 4.0), abs=1e-5)
    assert float(found["leak_a"]) == pytest.approx(3.3 / 10e6 + 3.3e-9, rel=0.02)


def test_trim_bench_on_clamp_that_conducts_from_the_start(tmp_path):
    print("trim bench on a 1 kOhm stand-in")
    done = run_bench("trim", CASES / "clamp_conducting.spice", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert [name for name, _ in found] == ["leak_a"]
    assert float(found[0][1]) == pytest.approx(3.3e-3, rel=0.01)
    assert done.stdout.count("no rising crossing") == 3
    assert "the calibrator refused: there is no trip at code 0" in done.stdout
