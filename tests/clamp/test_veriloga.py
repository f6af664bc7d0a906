"""Verilog-A model: fit, comparison and planted model faults"""

import json
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from conftest import signoff_environment

from liptrim.clamp import sizes as sizing
from liptrim.clamp import veriloga
from liptrim.clamp.benches import model, model_cases, settings
from liptrim.clamp.benches import __main__ as runner
from liptrim.clamp.veriloga import ModelError

CASES = Path(__file__).resolve().parents[1] / "cases"
FAULTS = Path(__file__).resolve().parents[1] / "faults"
ROOT = Path(__file__).resolve().parents[2]


# static path

def fitted_row(case="tt"):
    """The committed table's row of a case with every parameter but the delays fitted."""
    row = veriloga.read_table()[case]
    return row, veriloga.static_values(row)


def settled_drive(values, code, rail, drive):
    """The static path's drive after settling on a held rail from a start, by plain iteration of its step."""
    centre, span, width = values[f"centre{code}"], values[f"span{code}"], values["width"]
    for _ in range(2000):
        drive = veriloga.step((rail - centre + span * float(veriloga.latch(drive))) / width)
    return drive


def test_static_fit_lands_on_trip_hold_and_regulation():
    print("static path fitted to the tt row, crossings read back off its branch")
    row, values = fitted_row()
    threshold = row["threshold_a"]
    for code in veriloga.CODES:
        states = veriloga.branch(values, code, values[f"chain{code}"], values[f"centre{code}"], values[f"span{code}"],
                                 values["width"])
        assert veriloga.rising_crossing(*states, threshold) == pytest.approx(row[f"trip_{code}_v"], abs=1e-4)
        assert veriloga.falling_crossing(*states, threshold) == pytest.approx(
            row[f"hold_{code}_v"] + veriloga.SWEEP_STEP_V / 2, abs=1e-4)
        if code == 8:
            for level in ("low", "high"):
                held = veriloga.held_rail(*states, row[f"held_{level}_a"])
                assert held == pytest.approx(row[f"held_{level}_v"], abs=1e-4)


def test_latch_holds_between_the_folds_and_not_outside():
    print("plain iteration of the static step at code 8, from off and from latched")
    _, values = fitted_row()
    rails, _ = veriloga.branch(values, 8, values["chain8"], values["centre8"], values["span8"], values["width"])
    up_fold = float(rails[np.flatnonzero(np.diff(rails) <= 0)[0]])
    down_fold = float(rails[::-1][np.flatnonzero(np.diff(rails[::-1]) >= 0)[0]])
    assert down_fold < up_fold
    middle = (up_fold + down_fold) / 2
    assert settled_drive(values, 8, middle, 0.0) < veriloga.LATCH_Q
    assert settled_drive(values, 8, middle, 1.0) > veriloga.LATCH_Q
    assert settled_drive(values, 8, down_fold - 0.002, 1.0) < veriloga.LATCH_Q
    assert settled_drive(values, 8, up_fold + 0.002, 0.0) > veriloga.LATCH_Q


def test_regulation_sits_below_the_latch():
    print("the held currents lie on the lower branch, well short of the latch")
    row, values = fitted_row()
    drive = settled_drive(values, 8, row["held_low_v"], 0.0)
    assert drive < veriloga.LATCH_Q - 5 * veriloga.LATCH_WIDTH


def test_static_fit_refuses_held_rails_below_the_trip():
    print("held rail under the trip")
    row = dict(veriloga.read_table()["tt"], held_low_v=4.0)
    with pytest.raises(ModelError, match="not rising from above its trip"):
        veriloga.static_values(row)


def test_firing_threshold_follows_the_rail_and_the_chain_state():
    print("firing threshold between and beyond the fitted rails, rising and falling")
    _, values = fitted_row("cold")
    low, high = veriloga.FIRING_TAGS[0], veriloga.FIRING_TAGS[-1]
    assert veriloga.firing_threshold(values, 0.5, 0.0) == pytest.approx(values[f"fire_{low}"])
    assert veriloga.firing_threshold(values, 5.0, 0.0) == pytest.approx(values[f"fire_{high}"])
    assert veriloga.firing_threshold(values, 5.0, 1.0) == pytest.approx(values[f"fall_{high}"])
    middle = (veriloga.FIRING_RAILS_V[1] + veriloga.FIRING_RAILS_V[2]) / 2
    tags = veriloga.FIRING_TAGS[1:3]
    assert veriloga.firing_threshold(values, middle, 0.0) == pytest.approx(
        (values[f"fire_{tags[0]}"] + values[f"fire_{tags[1]}"]) / 2)


def test_binary_weights_meet_the_fitted_codes():
    print("binary interpolation of a parameter fitted at codes 0, 8 and 15")
    values = {"chain0": 4.5, "chain8": 4.0, "chain15": 3.6}
    assert [veriloga.binary(values, "chain", code) for code in veriloga.CODES] == [4.5, 4.0, 3.6]
    assert veriloga.binary(values, "chain", 7) == pytest.approx(4.5 - 0.4)


# comparison limits

def figures(**pairs):
    """Both sides of every limit's figures, clamp first, with both firing flags set for a firing limit."""
    found = {}
    for limit in veriloga.LIMITS:
        clamp, model = pairs[limit.name]
        for name in limit.figures():
            found[f"clamp_{name}"], found[f"model_{name}"] = clamp, model
        if limit.kind == veriloga.FIRING:
            found[f"clamp_{limit.name}_fired"] = found[f"model_{limit.name}_fired"] = 1.0
    return found


def every_case(found):
    return {case: dict(found) for case in veriloga.CASES}


def missed_pairs(runs):
    return {(pair.case, pair.name) for pair in veriloga.pairs(runs) if not pair.met}


def limit_named(name):
    return next(limit for limit in veriloga.LIMITS if limit.name == name)


def expected_misses(name):
    limit = limit_named(name)
    return {(case, figure) for case in veriloga.CASES if limit.applies(case) for figure in limit.figures()}


GOOD = dict(leak=(5e-7, 5e-7), trip=(4.0, 4.0), hold=(3.9, 3.9), i5v=(0.5, 0.5), peak_a=(5.6, 5.6),
            peak_b=(5.0, 5.0), recovered=(3.29, 3.29), standby=(5e-7, 5e-7), hotplug=(0.3, 0.3),
            overdrive=(4.02, 4.02), overdrive_swing=(0.0, 0.0))

# each limit with a model just inside and just past it, above and below the clamp
EDGES = [("leak", 5e-7, 0.099, 0.101), ("trip", 4.0, 0.019, 0.021), ("hold", 3.9, 0.019, 0.021),
         ("i5v", 0.5, 0.099, 0.101), ("peak_a", 5.6, 0.099, 0.101), ("peak_b", 5.0, 0.099, 0.101),
         ("recovered", 3.29, 0.049, 0.051), ("standby", 5e-7, 0.099, 0.101), ("hotplug", 0.3, 0.199, 0.201),
         ("overdrive", 4.02, 0.049, 0.051)]


@pytest.mark.parametrize("name, clamp, inside, past", EDGES)
@pytest.mark.parametrize("sign", [1, -1])
def test_limits_just_inside_and_just_past(name, clamp, inside, past, sign):
    print(f"{name}: model {sign * inside} and {sign * past} from the clamp")
    relative = limit_named(name).kind in (veriloga.RELATIVE, veriloga.FIRING)
    for gap, met in ((inside, True), (past, False)):
        model = clamp * (1 + sign * gap) if relative else clamp + sign * gap
        runs = every_case(figures(**{**GOOD, name: (clamp, model)}))
        assert missed_pairs(runs) == (set() if met else expected_misses(name))


def test_limits_cover_the_new_cases_where_named():
    print("standby at codes 3 and 12 everywhere, hot-plug at tt and cold, overdrive at tt and ff")
    names = {(pair.case, pair.name) for pair in veriloga.pairs(every_case(figures(**GOOD)))}
    assert {("hot", "standby_3_a"), ("ss", "standby_12_a")} <= names
    assert {case for case, name in names if name == "hotplug_a"} == {"tt", "cold"}
    assert {case for case, name in names if name == "overdrive_v"} == {"tt", "ff"}
    assert {case for case, name in names if name == "overdrive_swing_v"} == {"tt", "ff"}


@pytest.mark.parametrize("clamp, model", [(0.021, 0.0), (0.0, 0.021), (0.021, 0.019), (0.019, 0.021)])
def test_a_swing_past_the_limit_on_either_side_is_missed(clamp, model):
    print(f"overdrive swing {clamp * 1e3:g} mV on the clamp and {model * 1e3:g} mV on the model")
    runs = every_case(figures(**{**GOOD, "overdrive_swing": (clamp, model)}))
    assert missed_pairs(runs) == expected_misses("overdrive_swing")


@pytest.mark.parametrize("clamp, model", [(0.019, 0.0), (0.0, 0.019)])
def test_a_swing_within_the_limit_on_both_sides_is_met(clamp, model):
    print(f"overdrive swing {clamp * 1e3:g} mV on the clamp and {model * 1e3:g} mV on the model")
    assert missed_pairs(every_case(figures(**{**GOOD, "overdrive_swing": (clamp, model)}))) == set()


@pytest.mark.parametrize("fired", [(1.0, 0.0), (0.0, 1.0)])
def test_hotplug_disagreeing_on_firing_is_missed(fired):
    print(f"hot-plug with equal peaks, clamp fired {fired[0]:g}, model fired {fired[1]:g}")
    found = figures(**GOOD)
    found["clamp_hotplug_fired"], found["model_hotplug_fired"] = fired
    runs = every_case(found)
    assert missed_pairs(runs) == expected_misses("hotplug")
    pair = next(pair for pair in veriloga.pairs(runs) if pair.name == "hotplug_a")
    assert "quiet" in veriloga.pair_line(pair) and "MISSED" in veriloga.pair_line(pair)


def test_hotplug_quiet_on_both_sides_is_met():
    print("hot-plug that fires neither side, peaks within 20%")
    found = figures(**{**GOOD, "hotplug": (6e-6, 6.5e-6)})
    found["clamp_hotplug_fired"] = found["model_hotplug_fired"] = 0.0
    assert missed_pairs(every_case(found)) == set()


def test_a_figure_missing_on_either_side_is_missed():
    print("model without its trip at code 8, clamp without its leak at code 0")
    found = figures(**GOOD)
    del found["model_trip_8_v"], found["clamp_leak_0_a"]
    missing = [pair for pair in veriloga.pairs({"tt": found}) if not pair.met]
    assert {pair.name for pair in missing} == {"trip_8_v", "leak_0_a"}
    assert all(pair.difference is None for pair in missing)
    assert "missing" in veriloga.pair_line(missing[0])


@pytest.mark.parametrize("name, limit, figure", [("model_hotplug_fired", "hotplug", "hotplug_a"),
                                                  ("clamp_hotplug_a", "hotplug", "hotplug_a"),
                                                  ("model_overdrive_swing_v", "overdrive_swing", "overdrive_swing_v"),
                                                  ("clamp_standby_12_a", "standby", "standby_12_a")])
def test_a_new_figure_missing_where_compared_is_missed(name, limit, figure):
    print(f"runs without {name}")
    found = figures(**GOOD)
    del found[name]
    runs = every_case(found)
    expected = {(case, figure) for case in veriloga.CASES if limit_named(limit).applies(case)}
    assert missed_pairs(runs) == expected
    assert all(pair.difference is None for pair in veriloga.pairs(runs) if not pair.met)


# reading the runs

def write_runs(folder, figures_by_corner, temps=None):
    for case, (corner, _, temp) in veriloga.CASES.items():
        if corner not in figures_by_corner:
            continue
        (folder / corner).mkdir(parents=True)
        run = {"corner": corner, "temp": (temps or {}).get(corner, temp), "figures": figures_by_corner[corner]}
        (folder / corner / veriloga.RUN_FILE).write_text(json.dumps(run))


def all_corners(found):
    return {corner: found for corner, _, _ in veriloga.CASES.values()}


def test_check_passes_and_fails_by_exit(tmp_path, capsys):
    print("every pair met, then one trip 25 mV off")
    write_runs(tmp_path / "good", all_corners(figures(**GOOD)))
    assert veriloga.main(["check", "--runs", str(tmp_path / "good")]) == 0
    bad = figures(**GOOD)
    bad["model_trip_8_v"] = 4.025
    write_runs(tmp_path / "bad", all_corners(bad))
    assert veriloga.main(["check", "--runs", str(tmp_path / "bad")]) == 1
    assert "trip_8_v" in capsys.readouterr().err


def test_check_fails_on_a_missing_corner(tmp_path, capsys):
    print("no run of tt_hot")
    runs = all_corners(figures(**GOOD))
    del runs["tt_hot"]
    write_runs(tmp_path, runs)
    assert veriloga.main(["check", "--runs", str(tmp_path)]) == 1
    assert "no run of corner tt_hot" in capsys.readouterr().err


def test_check_fails_on_a_run_at_the_wrong_temperature(tmp_path, capsys):
    print("tt_cold run at 25 C")
    write_runs(tmp_path, all_corners(figures(**GOOD)), temps={"tt_cold": 25.0})
    assert veriloga.main(["check", "--runs", str(tmp_path)]) == 1
    assert "tt_cold ran at 25 C" in capsys.readouterr().err


def test_check_fails_without_runs(tmp_path, capsys):
    print("empty runs folder")
    assert veriloga.main(["check", "--runs", str(tmp_path)]) == 1
    assert "no figures.json" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [("{not json", "garbled"), ('{"corner": "tt"}', "no corner and figures"),
                                           ('{"corner": "tt", "temp": 25, "figures": {"clamp_trip_0_v": "4.x"}}', "not a number"),
                                           ('{"corner": "tt", "temp": 25, "figures": {"clamp_trip_0_v": NaN}}', "not finite"),
                                           ('{"corner": "tt", "temp": 25, "figures": {"model_hotplug_fired": "yes"}}', "not a number")])
def test_garbled_run_file_fails(tmp_path, text, message):
    print(f"run file {text!r}")
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / veriloga.RUN_FILE).write_text(text)
    with pytest.raises(ModelError, match=message):
        veriloga.read_runs(tmp_path)


def test_check_prints_the_speed_ratios(capsys):
    print("pulse and overdrive times on both sides at tt")
    found = figures(**GOOD) | {"clamp_pulse_s": 30.0, "model_pulse_s": 1.5, "clamp_overdrive_s": 12.0, "model_overdrive_s": 0.4}
    veriloga.check({"tt": found})
    out = capsys.readouterr().out
    assert "three pulse runs took 30.00 s on the clamp and 1.50 s on the model, 20.0 times faster" in out
    assert "overdrive run took 12.00 s on the clamp and 0.40 s on the model, 30.0 times faster" in out


# fit table

def table_text(path=veriloga.TABLE):
    return Path(path).read_text()


def test_committed_table_reads():
    print("the committed fit table")
    rows = veriloga.read_table()
    assert set(rows) == set(veriloga.CASES)
    assert rows["tt"]["trip_0_v"] > rows["tt"]["trip_8_v"] > rows["tt"]["trip_15_v"]
    standby = [rows["tt"][f"standby_{code}_a"] for code in veriloga.STANDBY_CODES]
    assert standby == sorted(standby)
    assert rows["tt"]["trip_8_v"] < rows["tt"]["held_low_v"] < rows["tt"]["held_high_v"]


@pytest.mark.parametrize("edit, message", [(lambda text: text.replace("4.03238", "4.03x38"), "not a number"),
                                           (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("hot,")), "no row for case hot"),
                                           (lambda text: text.replace("case,corner,temp,", "case,corner,"), "has not the columns")])
def test_garbled_table_fails(tmp_path, edit, message):
    print(f"table edited to fail with {message!r}")
    path = tmp_path / "table.csv"
    path.write_text(edit(table_text()))
    with pytest.raises(ModelError, match=message):
        veriloga.read_table(path)


def test_missing_table_fails(tmp_path, capsys):
    print("no table")
    assert veriloga.main(["write", "--table", str(tmp_path / "none.csv"), "--out", str(tmp_path / "clamp.va")]) == 1
    assert "can't read" in capsys.readouterr().err


def test_on_state_fit_matches_its_points():
    print("on-state I-V of the tt row")
    row = veriloga.read_table()["tt"]
    values = dict(veriloga.fit_on(row), vt=row["vt_big_v"])
    for tag, volts in zip(veriloga.ON_POINTS, veriloga.ON_VOLTS):
        assert veriloga.on_current(values, volts, volts) + veriloga.CHAIN_A == pytest.approx(row[f"i_{tag}_a"], rel=0.01)


# the model in ngspice, with planted faults

def tools():
    return shutil.which("openvaf") and shutil.which("ngspice")


# the model's corners with their stored clamp figures
STORED = {"tt": ("tt", 25.0, "model_clamp_tt.json"), "cold": ("tt_cold", -40.0, "model_clamp_cold.json")}


def model_figures(tmp_path, model_text, case="tt"):
    """The model's side of the model bench at a stored case, from a copy of the model."""
    corner, temp, _ = STORED[case]
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "clamp.va").write_text(model_text)
    done = subprocess.run(["openvaf", "clamp.va", "-o", "clamp.osdi"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    (folder / "model.spice").write_text(model.MODEL_SUBCKT.format(process=0))
    header = folder / "header.spice"
    header.write_text((CASES / "header_standin.spice").read_text().replace(".temp 25", f".temp {temp:g}"))
    setting = settings.Setting(header, folder / "model.spice", folder, corner, temp, 3.3)
    threshold = settings.threshold_amps(sizing.load())
    found = model.model_side(setting, "model", threshold, folder / "clamp.osdi")
    return found | model_cases.check_figures(setting, "model", threshold, folder / "clamp.osdi")


def patched(tmp_path, fault):
    copy = tmp_path / "copy"
    (copy / "views").mkdir(parents=True)
    shutil.copy(ROOT / "views" / "clamp.va", copy / "views" / "clamp.va")
    done = subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(FAULTS / fault)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return (copy / "views" / "clamp.va").read_text()


def missed_against_stored(model_found, case="tt"):
    clamp = json.loads((CASES / STORED[case][2]).read_text())["figures"]
    return {pair.name for pair in veriloga.pairs({case: {**clamp, **model_found}}) if not pair.met}


@pytest.mark.skipif(not tools(), reason="openvaf or ngspice is not on PATH")
@pytest.mark.parametrize("case", sorted(STORED))
def test_committed_model_meets_the_stored_clamp(tmp_path, case):
    print(f"committed model against the clamp's figures at {case}")
    assert missed_against_stored(model_figures(tmp_path, (ROOT / "views" / "clamp.va").read_text(), case), case) == set()


@pytest.mark.skipif(not tools(), reason="openvaf or ngspice is not on PATH")
@pytest.mark.parametrize("fault, case, expected", [
    ("va_trip_shift.patch", "tt", {"trip_0_v", "trip_8_v", "trip_15_v"}),
    ("va_on_doubled.patch", "tt", {"i5v_0_a", "i5v_8_a", "i5v_15_a"}),
    ("va_trim_reversed.patch", "tt", {"trip_0_v", "trip_15_v", "hold_0_v", "hold_15_v"}),
    ("va_latch_early.patch", "tt", {"overdrive_v", "overdrive_swing_v"}),
    ("va_threshold_flat.patch", "cold", {"hotplug_a"})])
def test_planted_model_faults_fail_the_comparison(tmp_path, fault, case, expected):
    print(f"model with {fault} at {case}")
    missed = missed_against_stored(model_figures(tmp_path, patched(tmp_path, fault), case), case)
    print(f"missed: {sorted(missed)}")
    assert expected <= missed


def test_missing_osdi_fails_the_bench(tmp_path, monkeypatch, capsys):
    print("model bench with no compiled model")
    for key, value in signoff_environment(tmp_path / "run").items():
        monkeypatch.setenv(key, value)
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    assert runner.main(["model", "--osdi", str(tmp_path / "none.osdi")]) == 1
    assert "no compiled model" in capsys.readouterr().err


def test_model_bench_refuses_an_unfitted_process(tmp_path):
    print("model bench at sf")
    (tmp_path / "clamp.osdi").write_text("")
    setting = settings.Setting(CASES / "header_standin.spice", CASES / "clamp_standin.spice", tmp_path, "sf", 25.0, 3.3)
    with pytest.raises(settings.BenchError, match="not 'sf'"):
        model.model(setting, tmp_path / "clamp.osdi", "sf")
