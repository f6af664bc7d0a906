"""Model bench case tests"""

from pathlib import Path

import pytest

from liptrim.clamp import veriloga
from liptrim.clamp.benches import model, model_cases, settings
from liptrim.kit import spice

CASES = Path(__file__).resolve().parents[2] / "cases"
THRESHOLD = 0.86e-3


def test_netlist_copy_brings_out_x(tmp_path):
    print("clamp netlist with its port list continued on a second line")
    netlist = tmp_path / "clamp.spice"
    netlist.write_text(".subckt clamp vdd vss trim0 trim1\n+ trim2 trim3\nr1 x vss 1k\nc1 vdd x 1p\n.ends clamp\n")
    setting = settings.Setting(tmp_path / "header.spice", netlist, tmp_path, "tt", 25.0, 3.3)
    copy = model_cases.exposed_netlist(setting).read_text().splitlines()
    assert copy[1:3] == [".subckt clamp vdd vss trim0 trim1", "+ trim2 trim3 x"]


def test_netlist_copy_needs_a_net_x(tmp_path):
    print("clamp netlist without x")
    setting = settings.Setting(tmp_path / "header.spice", CASES / "clamp_standin.spice", tmp_path, "tt", 25.0, 3.3)
    with pytest.raises(settings.BenchError, match="no net x"):
        model_cases.exposed_netlist(setting)


def canned(monkeypatch, text):
    """Let every ngspice run of liptrim.clamp.benches.model_cases return this log."""
    monkeypatch.setattr(model_cases.spice, "run", lambda deck, folder, name: text)


def analyses(count, temp=25):
    return "".join(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000\n" for _ in range(count))


def firing_log(missing=None):
    lines = []
    for index, rail in enumerate(veriloga.FIRING_RAILS_V):
        lines += [f"rail_{index} = {rail:e}", f"fire_{index} = 7.000000e-01", f"fall_{index} = 6.500000e-01",
                  f"rail_rest_{index} = 1.000000e-06", f"gate_rest_{index} = 3.000000e-03"]
    if missing:
        lines = [line if not line.startswith(f"{missing} =") else f"meas tran {missing} when v(xdut.g)=1 rise=1 failed!"
                 for line in lines]
    return analyses(len(veriloga.FIRING_RAILS_V)) + "\n".join(lines) + "\n"


def firing_setting(tmp_path):
    netlist = tmp_path / "clamp.spice"
    netlist.write_text(".subckt clamp vdd vss trim0 trim1 trim2 trim3\nr1 x vss 1k\nr2 g vss 1k\n.ends clamp\n")
    return settings.Setting(tmp_path / "header.spice", netlist, tmp_path, "tt", 25.0, 3.3)


def test_firing_thresholds_read_at_every_rail(tmp_path, monkeypatch):
    print("firing log with both crossings at every rail")
    canned(monkeypatch, firing_log())
    found = model_cases.firing(firing_setting(tmp_path), THRESHOLD)
    assert set(found) == {f"clamp_{name}_{tag}_v" for name in ("fire", "fall") for tag in veriloga.FIRING_TAGS}


@pytest.mark.parametrize("missing, message", [("fire_0", "swept up"), ("fall_4", "swept back down")])
def test_firing_without_a_crossing_fails(tmp_path, monkeypatch, missing, message):
    print(f"firing log without {missing}")
    canned(monkeypatch, firing_log(missing))
    with pytest.raises(settings.BenchError, match=message):
        model_cases.firing(firing_setting(tmp_path), THRESHOLD)


def standby_log(codes, early=5e-7, held=5e-7, rail=3.3):
    lines = [f"{name}_{code} = {value:e}" for code in codes for name, value in (("rail", rail), ("early", early), ("standby", held))]
    return analyses(len(codes)) + "\n".join(lines) + "\n"


def test_standby_read_at_the_checked_codes(tmp_path, monkeypatch):
    print("standby log at codes 3 and 12")
    canned(monkeypatch, standby_log(veriloga.CHECKED_STANDBY_CODES))
    setting = settings.Setting(tmp_path / "header.spice", tmp_path / "model.spice", tmp_path, "tt", 25.0, 3.3)
    found = model_cases.standby(setting, "model", veriloga.CHECKED_STANDBY_CODES, THRESHOLD)
    assert found == {"model_standby_3_a": 5e-7, "model_standby_12_a": 5e-7}


@pytest.mark.parametrize("log, message", [(dict(early=4e-7), "not settled"), (dict(rail=3.2), "not 3.3 V")])
def test_standby_unsettled_or_off_the_rail_fails(tmp_path, monkeypatch, log, message):
    print(f"standby log with {log}")
    canned(monkeypatch, standby_log(veriloga.CHECKED_STANDBY_CODES, **log))
    setting = settings.Setting(tmp_path / "header.spice", tmp_path / "model.spice", tmp_path, "tt", 25.0, 3.3)
    with pytest.raises(settings.BenchError, match=message):
        model_cases.standby(setting, "model", veriloga.CHECKED_STANDBY_CODES, THRESHOLD)


def test_garbled_overdrive_log_fails(tmp_path, monkeypatch):
    print("overdrive log with a garbled level")
    canned(monkeypatch, analyses(1) + "zero = 0\nstart = 3.29\nlevel = 4.0x\nlow = 4.0\nhigh = 4.0\n")
    setting = settings.Setting(tmp_path / "header.spice", tmp_path / "model.spice", tmp_path, "tt", 25.0, 3.3)
    with pytest.raises(spice.SpiceError, match="level"):
        model_cases.overdrive(setting, "model", THRESHOLD)


# judge the clamp's side against the physical range

PROBED = CASES / "clamp_standin_probed.spice"


def clamp_setting(tmp_path):
    return settings.Setting(tmp_path / "header.spice", PROBED, tmp_path, "tt", 25.0, 3.3)


def test_clamp_standby_inside_the_range(tmp_path, monkeypatch):
    canned(monkeypatch, spice.read_log(CASES / "model_standby_clamp.txt"))
    found = model_cases.standby(clamp_setting(tmp_path), "clamp", veriloga.CHECKED_STANDBY_CODES, THRESHOLD)
    assert found == {"clamp_standby_3_a": 4.879011e-07, "clamp_standby_12_a": 6.559901e-07}


def test_stored_false_state_fails_the_bench(tmp_path, monkeypatch):
    print("the clamp's standby at code 12 with the sense node at -0.4 V")
    canned(monkeypatch, spice.read_log(CASES / "model_standby_false_state.txt"))
    with pytest.raises(settings.BenchError, match=r"the clamp's standby run at code 12 left the physical range "
                                                  r"\(net s fell to -0.4 V\)"):
        model_cases.standby(clamp_setting(tmp_path), "clamp", veriloga.CHECKED_STANDBY_CODES, THRESHOLD)


@pytest.mark.parametrize("edits, words", [
    ({"s_min_3": "-9.990000e-02"}, None),
    ({"s_min_3": "-1.001000e-01"}, "net s fell to -0.1001 V"),
    ({"rail_rest_3": "8.599000e-04", "gate_rest_3": "0.000000e+00"}, None),
    ({"rail_rest_3": "8.601000e-04", "gate_rest_3": "0.000000e+00"}, "0.86 mA flowed into vdd at rest"),
    ({"rail_rest_3": "1.620000e-03", "gate_rest_3": "9.999000e-01"}, "1.62 mA flowed into vdd at rest"),
    ({"rail_rest_3": "1.620000e-03", "gate_rest_3": "1.000100e+00"}, None)])
def test_range_limits(tmp_path, monkeypatch, edits, words):
    print(f"the clamp's standby at code 3 with {edits}")
    text = spice.read_log(CASES / "model_standby_clamp.txt")
    for name, value in edits.items():
        old = next(line for line in text.splitlines() if line.startswith(f"{name} "))
        text = text.replace(old, f"{name:<20}=  {value}")
    canned(monkeypatch, text)
    if words is None:
        model_cases.standby(clamp_setting(tmp_path), "clamp", veriloga.CHECKED_STANDBY_CODES, THRESHOLD)
    else:
        with pytest.raises(settings.BenchError, match=f"code 3 left the physical range \\({words}"):
            model_cases.standby(clamp_setting(tmp_path), "clamp", veriloga.CHECKED_STANDBY_CODES, THRESHOLD)


def test_clamp_log_without_range_measures_fails(tmp_path, monkeypatch):
    text = "\n".join(line for line in spice.read_log(CASES / "model_standby_clamp.txt").splitlines()
                     if not line.startswith(("s_", "x_", "rail_top", "rail_rest", "gate_rest")))
    canned(monkeypatch, text)
    with pytest.raises(spice.SpiceError, match="s_min_3 is missing"):
        model_cases.standby(clamp_setting(tmp_path), "clamp", veriloga.CHECKED_STANDBY_CODES, THRESHOLD)


def test_model_side_probes_nothing(tmp_path, monkeypatch):
    print("the model's standby log, which has no inner nets")
    text = "\n".join(line for line in spice.read_log(CASES / "model_standby_clamp.txt").splitlines()
                     if not line.startswith(("s_", "x_", "rail_top", "rail_rest", "gate_rest")))
    canned(monkeypatch, text)
    setting = settings.Setting(tmp_path / "header.spice", tmp_path / "model.spice", tmp_path, "tt", 25.0, 3.3)
    assert model_cases.standby(setting, "model", veriloga.CHECKED_STANDBY_CODES, THRESHOLD)["model_standby_3_a"] == 4.879011e-07


@pytest.mark.parametrize("row, words", [
    ([1.0, 3.3, 1e-6, 0.5, 0.0, 0.01], None),
    ([1.0, 3.3, 1e-6, -0.1001, 0.0, 0.01], "net s fell to -0.1001 V"),
    ([1.0, 3.3, 1.62e-3, 0.5, 0.0, 0.01], "1.62 mA flowed into vdd"),
    ([1.0, 4.05, 1.62e-3, 0.9, 0.0, 0.5], None)])
def test_clamp_sweep_points_are_judged(row, words):
    print(f"sweep point {row}")
    rows = [[0.0, 0.0, 0.0, 0.0, 0.0, 0.0], row]
    if words is None:
        model.check_sweep_range(rows, ("s", "x", "g"), THRESHOLD, 3.3, 8)
    else:
        with pytest.raises(settings.BenchError, match=f"sweep at code 8 left the physical range at .* V \\({words}"):
            model.check_sweep_range(rows, ("s", "x", "g"), THRESHOLD, 3.3, 8)
