"""Characterisation summary and cross-checks"""

import shutil
from pathlib import Path

import pytest

from liptrim.clamp.reports import characterise
from liptrim.clamp.reports.characterise import CharacteriseError

CASES = Path(__file__).resolve().parents[2] / "cases" / "characterise"


def runs(tmp_path, bench=None, edit=None):
    """A copy of the stand-in runs, one bench's values.csv edited."""
    folder = tmp_path / "runs"
    shutil.copytree(CASES, folder)
    if bench:
        path = folder / f"characterise.sim.{bench}" / "spec" / "values.csv"
        path.write_text(edit(path.read_text()))
    return folder


def test_stand_in_runs_meet_both_comparisons(tmp_path, capsys):
    print("stand-in runs")
    assert characterise.main(["--runs", str(runs(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "release_top worst 3.29 at ff_hot" in out
    assert "power_up_min worst 1.17e-05 at sf_hot" in out


@pytest.mark.parametrize("current, met", [("0.524", True), ("0.527", False), ("0.477", True), ("0.475", False)])
def test_pulsed_current_just_inside_and_past_five_percent(tmp_path, current, met):
    print(f"DC current at 5 V of {current} A against 0.5 A pulsed")
    folder = runs(tmp_path, "dc", lambda text: text.replace("dc_i_5v,tt temp=25.0,0.5", f"dc_i_5v,tt temp=25.0,{current}"))
    found = characterise.comparisons(characterise.read_all(folder))
    assert found[0].met is met and found[1].met


@pytest.mark.parametrize("trip, met", [("3.891", True), ("3.889", False), ("3.909", True), ("3.911", False)])
def test_trip_just_inside_and_past_ten_millivolts(tmp_path, trip, met):
    print(f"DC trip {trip} V against 3.9 V at code 8")
    folder = runs(tmp_path, "dc", lambda text: text.replace("3.895", trip))
    found = characterise.comparisons(characterise.read_all(folder))
    assert found[1].met is met and found[0].met


def test_worst_is_picked_in_either_order(tmp_path):
    print("the lower release first, then last")
    values = characterise.read_all(runs(tmp_path))
    first = [line for line in characterise.worst_lines(values) if "release_top" in line]
    values["release_top"] = dict(reversed(list(values["release_top"].items())))
    values["release_top"] = {where: list(reversed(found)) for where, found in values["release_top"].items()}
    second = [line for line in characterise.worst_lines(values) if "release_top" in line]
    assert first == second == ["characterise: release_top worst 3.29 at ff_hot"]


def test_worst_voltage_is_the_greatest(tmp_path):
    print("tlp_v_2a at tt and at ss hot")
    lines = characterise.worst_lines(characterise.read_all(runs(tmp_path)))
    assert "characterise: tlp_v_2a worst 11 at ss temp=125.0" in lines


def test_missing_row_fails_with_its_name(tmp_path, capsys):
    print("no dc_trip")
    folder = runs(tmp_path, "dc", lambda text: "\n".join(line for line in text.splitlines() if "dc_trip" not in line) + "\n")
    assert characterise.main(["--runs", str(folder)]) == 1
    assert "no figure of dc_trip at tt temp=125.0" in capsys.readouterr().err


def test_garbled_number_fails_with_its_line(tmp_path, capsys):
    print("a current of 0.5x")
    folder = runs(tmp_path, "dc", lambda text: text.replace("0.5,A", "0.5x,A"))
    assert characterise.main(["--runs", str(folder)]) == 1
    assert "line 2: '0.5x' is not a number" in capsys.readouterr().err


def test_missing_file_fails_with_its_path(tmp_path, capsys):
    print("no power_up run")
    folder = runs(tmp_path)
    (folder / "characterise.sim.power_up" / "spec" / "values.csv").unlink()
    assert characterise.main(["--runs", str(folder)]) == 1
    assert "characterise.sim.power_up" in capsys.readouterr().err


def test_trim_curve_short_of_sixteen_codes_fails(tmp_path):
    print("trim curve with fifteen codes")
    folder = runs(tmp_path, "steps", lambda text: "\n".join(text.splitlines()[:-1]) + "\n")
    with pytest.raises(CharacteriseError, match="15 values, not 16"):
        characterise.comparisons(characterise.read_all(folder))
