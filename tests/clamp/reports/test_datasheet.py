"""Datasheet generator"""

import shutil
from pathlib import Path

import pytest

from liptrim.clamp.reports import datasheet
from liptrim.clamp.reports.datasheet import DatasheetError

CASES = Path(__file__).resolve().parents[2] / "cases" / "datasheet"
ROOT = Path(__file__).resolve().parents[3]
SOURCES = {"signoff": "signoff/values.csv", "histogram": "untrimmed.csv"}


def inputs(tmp_path, edit=None, file="signoff/values.csv"):
    """The stand-in runs, with one file edited in a copy."""
    folder = tmp_path / "cases"
    shutil.copytree(CASES, folder)
    if edit:
        path = folder / file
        path.write_text(edit(path.read_text()))
    return datasheet.gather(folder / "signoff", folder / "runs", histogram=folder / "untrimmed.csv")


def test_trip_row_matches_its_source_values(tmp_path):
    print("the trip row of the electrical characteristics against the sign-off's values")
    found = inputs(tmp_path)
    trips = found.signoff["trip"]
    text = datasheet.render(found, SOURCES)
    block = text[text.index("   * - ``trip``\n"):].split("   * - ``trip_mc``")[0]
    listed = [value for values in trips.values() for value in values]
    assert f"     - {min(listed):.3f} V" in block
    assert f"     - {trips['tt'][0]:.3f} V" in block
    assert f"     - {max(listed):.3f} V" in block


def test_operating_rail_is_the_least_release_at_the_calibrated_code(tmp_path):
    print("highest operating rail from the operating_rail runs, the first figure of each corner")
    found = inputs(tmp_path)
    release = {corner: values[0] for corner, values in found.characterised["release_top"].items()}
    corner = min(release, key=release.get)
    assert f"at most {release[corner]:.3f} V, the lowest rail at which a fired clamp lets go at its calibrated code ({corner})" \
        in datasheet.render(found, SOURCES)


def test_trim_pins_are_held_at_code_zero_from_power_up(tmp_path):
    print("the pin table and the calibration say code 0 until the code is loaded")
    text = datasheet.render(inputs(tmp_path), SOURCES)
    assert text.count("low (code 0) until the calibrated code is loaded") == 4
    assert "hold the pins at code 0 until the code is loaded" in text


def test_no_commit_is_named(tmp_path):
    print("the datasheet names its commands and files, never a commit")
    text = datasheet.render(inputs(tmp_path), SOURCES)
    assert "make datasheet" in text and "commit" not in text.lower()


def test_missing_row_fails_with_its_name(tmp_path):
    print("no leakage row in the sign-off's values")
    with pytest.raises(DatasheetError, match="no figure of leakage"):
        datasheet.render(inputs(tmp_path, lambda text: "\n".join(line for line in text.splitlines()
                                                                  if not line.startswith("leakage,")) + "\n"), SOURCES)


def test_garbled_number_fails_with_its_line(tmp_path):
    print("a trip of 3.97x58")
    with pytest.raises(DatasheetError, match=r"line 2: '3\.97x58' is not a number"):
        inputs(tmp_path, lambda text: text.replace("trip,tt,3.97458", "trip,tt,3.97x58", 1))


def test_missing_file_fails_with_its_path(tmp_path):
    print("no power_up run")
    folder = tmp_path / "cases"
    shutil.copytree(CASES, folder)
    (folder / "runs" / "characterise.sim.power_up" / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="characterise.sim.power_up"):
        datasheet.gather(folder / "signoff", folder / "runs", histogram=folder / "untrimmed.csv")


def test_histogram_that_does_not_hold_its_samples_fails(tmp_path):
    print("a histogram header of 11 samples over bins of 10")
    with pytest.raises(DatasheetError, match="do not hold its 11 samples"):
        inputs(tmp_path, lambda text: text.replace("samples=10", "samples=11"), "untrimmed.csv")


def test_missing_histogram_names_make_mc(tmp_path):
    print("no histogram")
    folder = tmp_path / "cases"
    shutil.copytree(CASES, folder)
    with pytest.raises(DatasheetError, match="make mc writes it"):
        datasheet.gather(folder / "signoff", folder / "runs", histogram=folder / "none.csv")


def test_pin_direction_that_differs_between_symbol_and_lef_fails(tmp_path):
    print("trim2 an output on the symbol")
    symbol = tmp_path / "clamp.sym"
    symbol.write_text((ROOT / "xschem" / "clamp.sym").read_text().replace("name=trim2 dir=in", "name=trim2 dir=out"))
    found = inputs(tmp_path)
    found.symbol = datasheet.read_symbol(symbol)
    with pytest.raises(DatasheetError, match="trim2 is output on the symbol and input in the LEF"):
        datasheet.render(found, SOURCES)


def test_check_names_a_stale_file(tmp_path):
    print("committed datasheet differs from the one just written")
    built = tmp_path / "built"
    built.mkdir()
    plots = tmp_path / "plots"
    plots.mkdir()
    for name in datasheet.PLOT_NAMES:
        (built / f"{name}.svg").write_text("<svg/>")
        (plots / f"{name}.svg").write_text("<svg/>")
    out = tmp_path / "datasheet.rst"
    out.write_text("old\n")
    assert datasheet.check("old\n", out, plots, built) == []
    assert datasheet.check("new\n", out, plots, built) == [str(out)]
    (plots / "surge.svg").write_text("<svg>old</svg>")
    assert datasheet.check("old\n", out, plots, built) == [str(plots / "surge.svg")]


def test_garbled_limits_file_fails_with_its_path(tmp_path):
    print("a limits file that is not TOML")
    limits = tmp_path / "clamp.limits.toml"
    limits.write_text("[[corner]\nname = tt\n")
    folder = tmp_path / "cases"
    shutil.copytree(CASES, folder)
    with pytest.raises(DatasheetError, match="clamp.limits.toml"):
        datasheet.gather(folder / "signoff", folder / "runs", limits=limits, histogram=folder / "untrimmed.csv")
