"""Verilog-A model: fit, comparison and planted model faults"""

import json
import math
import shutil
import subprocess
from pathlib import Path

import pytest
from conftest import signoff_environment

from liptrim.clamp import sizes as sizing
from liptrim.clamp import veriloga
from liptrim.clamp.benches import model, settings
from liptrim.clamp.benches import __main__ as runner
from liptrim.clamp.veriloga import ModelError

CASES = Path(__file__).resolve().parents[1] / "cases"
FAULTS = Path(__file__).resolve().parents[1] / "faults"
ROOT = Path(__file__).resolve().parents[2]


# static trigger folds

def quasi_static_jumps(trip, hold, step_v=1e-4):
    """Where the model's DC fixed point q = s(q) jumps, sweeping the rail up and then down."""
    width, centre = veriloga.folds(trip, hold)
    ratio = veriloga.FOLD_RATIO

    def settle(rail, q):
        for _ in range(400):
            q = veriloga.step((rail - centre + ratio * width * q) / width)
        return q

    rails = [hold - 0.05 + k * step_v for k in range(int((trip - hold + 0.1) / step_v))]
    q, up = 0.0, None
    for rail in rails:
        q = settle(rail, q)
        if up is None and q > 0.5:
            up = rail
    down = None
    for rail in reversed(rails):
        q = settle(rail, q)
        if down is None and q < 0.5:
            down = rail
    return up, down


@pytest.mark.parametrize("trip, hold", [(4.03, 3.91), (4.28, 4.25), (3.62, 3.48)])
def test_folds_land_on_trip_and_hold(trip, hold):
    print(f"folds for trip {trip} V and hold {hold} V")
    up, down = quasi_static_jumps(trip, hold)
    assert up == pytest.approx(trip, abs=2e-4)
    assert down == pytest.approx(hold, abs=2e-4)


def test_folds_refuse_hold_at_or_above_trip():
    print("hold equal to and above the trip")
    with pytest.raises(ModelError, match="not above the hold"):
        veriloga.folds(4.0, 4.0)
    with pytest.raises(ModelError, match="not above the hold"):
        veriloga.folds(3.9, 4.0)


# comparison limits

def figures(**pairs):
    """Both sides of each named figure at every code, clamp first."""
    found = {}
    for name, (clamp, model) in pairs.items():
        for code in veriloga.CODES:
            found[f"clamp_{name}_{code}_{veriloga.UNITS.get(name, 'v')}"] = clamp
            found[f"model_{name}_{code}_{veriloga.UNITS.get(name, 'v')}"] = model
    return found


GOOD = dict(leak=(5e-7, 5e-7), trip=(4.0, 4.0), hold=(3.9, 3.9), i5v=(0.5, 0.5), peak_a=(5.6, 5.6),
            peak_b=(5.0, 5.0), recovered=(3.29, 3.29))

# each limit with a model just inside and just past it, above and below the clamp
EDGES = [("leak", 5e-7, 0.099, 0.101, True), ("trip", 4.0, 0.019, 0.021, False), ("hold", 3.9, 0.019, 0.021, False),
         ("i5v", 0.5, 0.099, 0.101, True), ("peak_a", 5.6, 0.099, 0.101, False), ("peak_b", 5.0, 0.099, 0.101, False),
         ("recovered", 3.29, 0.049, 0.051, False)]


@pytest.mark.parametrize("name, clamp, inside, past, relative", EDGES)
@pytest.mark.parametrize("sign", [1, -1])
def test_limits_just_inside_and_just_past(name, clamp, inside, past, relative, sign):
    print(f"{name}: model {sign * inside} and {sign * past} from the clamp")
    for gap, met in ((inside, True), (past, False)):
        model = clamp * (1 + sign * gap) if relative else clamp + sign * gap
        runs = {"tt": figures(**{**GOOD, name: (clamp, model)})}
        missed = {pair.name for pair in veriloga.pairs(runs) if not pair.met}
        expected = set() if met else {f"{name}_{code}_{veriloga.UNITS.get(name, 'v')}" for code in veriloga.CODES}
        assert missed == expected


def test_a_figure_missing_on_either_side_is_missed():
    print("model without its trip at code 8, clamp without its leak at code 0")
    found = figures(**GOOD)
    del found["model_trip_8_v"], found["clamp_leak_0_a"]
    missed = [pair for pair in veriloga.pairs({"tt": found}) if not pair.met]
    assert {pair.name for pair in missed} == {"trip_8_v", "leak_0_a"}
    assert all(pair.difference is None for pair in missed)
    assert "missing" in veriloga.pair_line(missed[0])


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
                                           ('{"corner": "tt", "temp": 25, "figures": {"clamp_trip_0_v": NaN}}', "not finite")])
def test_garbled_run_file_fails(tmp_path, text, message):
    print(f"run file {text!r}")
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / veriloga.RUN_FILE).write_text(text)
    with pytest.raises(ModelError, match=message):
        veriloga.read_runs(tmp_path)


# fit table

def table_text(path=veriloga.TABLE):
    return Path(path).read_text()


def test_committed_table_reads():
    print("the committed fit table")
    rows = veriloga.read_table()
    assert set(rows) == set(veriloga.CASES)
    assert rows["tt"]["trip_0_v"] > rows["tt"]["trip_8_v"] > rows["tt"]["trip_15_v"]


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
        assert veriloga.on_current(values, volts, volts) == pytest.approx(row[f"i_{tag}_a"], rel=0.01)


# the model in ngspice, with planted faults

def tools():
    return shutil.which("openvaf") and shutil.which("ngspice")


def model_figures(tmp_path, model_text):
    """The model's side of the model bench at tt, 25 C, from a copy of the model."""
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "clamp.va").write_text(model_text)
    done = subprocess.run(["openvaf", "clamp.va", "-o", "clamp.osdi"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    (folder / "model.spice").write_text(model.MODEL_SUBCKT.format(process=0))
    setting = settings.Setting(CASES / "header_standin.spice", folder / "model.spice", folder, "tt", 25.0, 3.3)
    threshold = settings.threshold_amps(sizing.load())
    return model.model_side(setting, "model", threshold, folder / "clamp.osdi")


def patched(tmp_path, fault):
    copy = tmp_path / "copy"
    (copy / "views").mkdir(parents=True)
    shutil.copy(ROOT / "views" / "clamp.va", copy / "views" / "clamp.va")
    done = subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(FAULTS / fault)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return (copy / "views" / "clamp.va").read_text()


def missed_at_tt(model_found):
    clamp = json.loads((CASES / "model_clamp_tt.json").read_text())["figures"]
    return {pair.name for pair in veriloga.pairs({"tt": {**clamp, **model_found}}) if not pair.met}


@pytest.mark.skipif(not tools(), reason="openvaf or ngspice is not on PATH")
def test_committed_model_meets_the_clamp_at_tt(tmp_path):
    print("committed model against the clamp's figures at tt")
    assert missed_at_tt(model_figures(tmp_path, (ROOT / "views" / "clamp.va").read_text())) == set()


@pytest.mark.skipif(not tools(), reason="openvaf or ngspice is not on PATH")
@pytest.mark.parametrize("fault, expected", [("va_trip_shift.patch", {"trip_0_v", "trip_8_v", "trip_15_v"}),
                                             ("va_on_doubled.patch", {"i5v_0_a", "i5v_8_a", "i5v_15_a"}),
                                             ("va_trim_reversed.patch", {"trip_0_v", "trip_15_v", "hold_0_v", "hold_15_v"})])
def test_planted_model_faults_fail_the_comparison(tmp_path, fault, expected):
    print(f"model with {fault}")
    missed = missed_at_tt(model_figures(tmp_path, patched(tmp_path, fault)))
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
