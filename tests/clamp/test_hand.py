"""Hand equation tests"""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from liptrim.clamp import hand
from liptrim.clamp import sizes as sizing
from liptrim.kit import table as device_table

ROOT = Path(__file__).resolve().parents[2]
TABLE_TEXT = hand.TABLE.read_text()

CLEAN = {"ramp_margin_v": 0.15, "handover_s": 130e-9, "static_delay_s": 7e-9, "clamp_v": 4.3, "hold_v": 3.9,
         "stack_a": 0.3e-6, "switch_fraction": 0.005, "temp": 25.0, "trip_v": 4.0}


@pytest.fixture(scope="module")
def table():
    return hand.Table()


@pytest.fixture(scope="module")
def clamp(table):
    return hand.Clamp(sizing.load(), table, hand.corners()[0])


def rewritten(tmp_path, pattern, new):
    text, count = re.subn(pattern, new, TABLE_TEXT, count=1, flags=re.MULTILINE)
    assert count == 1
    path = tmp_path / "devices.toml"
    path.write_text(text)
    return path


def rules(found):
    """Name the rule behind each finding from its wording."""
    names = []
    for text in found:
        if text.startswith("ramp margin"):
            names.append("ramp")
        elif text.startswith("handover"):
            names.append("handover")
        elif "chatters" in text:
            names.append("chatter")
        elif text.startswith("clamp voltage"):
            names.append("clamp")
        elif text.startswith("stack current"):
            names.append("stack")
        elif text.startswith("trim switch"):
            names.append("switch")
        elif text.startswith("trip") and " C is below" in text:
            names.append("hot_trip")
        elif text.startswith("hold") and " C is below" in text:
            names.append("hot_hold")
        elif text.startswith("hold"):
            names.append("hold")
        else:
            names.append(text)
    return names


# apply the design rules

def test_clean_figures_break_no_rule():
    assert hand.findings(CLEAN) == []
    assert hand.findings(CLEAN | {"temp": hand.HOT_C}) == []


@pytest.mark.parametrize("rule, change, past, inside", [
    ("ramp", "ramp_margin_v", 0.0, 0.001),
    ("ramp", "ramp_margin_v", -0.001, 0.001),
    ("handover", "handover_s", 7e-9, 7.1e-9),
    ("clamp", "clamp_v", 5.7, 5.69),
    ("chatter", "clamp_v", 3.999, 4.001),
    ("hold", "hold_v", 3.449, 3.45),
    ("stack", "stack_a", 0.451e-6, 0.45e-6),
    ("switch", "switch_fraction", 0.02, 0.0199),
])
def test_rule_just_past_and_just_inside(rule, change, past, inside):
    assert rule in rules(hand.findings(CLEAN | {change: past}))
    assert rules(hand.findings(CLEAN | {change: inside})) == []


@pytest.mark.parametrize("rule, change, past, inside", [
    ("hot_trip", "trip_v", 3.449, 3.45),
    ("hot_hold", "hold_v", 3.399, 3.4),
])
def test_hot_rule_just_past_and_just_inside(rule, change, past, inside):
    hot = CLEAN | {"temp": hand.HOT_C}
    assert rule in rules(hand.findings(hot | {change: past}))
    assert rule not in rules(hand.findings(hot | {change: inside}))
    assert rule not in rules(hand.findings(hot | {"temp": 124.9, change: past}))


def test_hot_values_at_room_temperature_not_flagged():
    assert rules(hand.findings(CLEAN | {"trip_v": 3.449})) == []
    assert rules(hand.findings(CLEAN | {"hold_v": 3.399})) == ["hold"]


def test_hot_hold_also_breaks_the_hold_floor():
    found = rules(hand.findings(CLEAN | {"temp": hand.HOT_C, "hold_v": 3.399}))
    assert sorted(found) == ["hold", "hot_hold"]


# trim string

def test_trim_code_range(clamp):
    for code in (-1, 16):
        with pytest.raises(hand.HandError, match="outside 0 to 15"):
            clamp.trim_resistance(code)
    unit = hand.resistance(clamp.table, clamp.sizes["r_lsb"], clamp.corner, clamp.temp)
    assert clamp.trim_resistance(0) == pytest.approx(15 * unit)
    assert clamp.trim_resistance(15) == 0.0
    assert clamp.trim_resistance(8) == pytest.approx(7 * unit)


def test_trim_code_zero_is_largest(clamp):
    values = [clamp.trim_resistance(code) for code in range(16)]
    assert max(values) == values[0]
    assert min(values) == values[15]


# pick the least and the greatest

def test_least_in_both_orders():
    assert hand.least([(0.2, "a"), (0.1, "b")]) == (0.1, "b")
    assert hand.least([(0.1, "b"), (0.2, "a")]) == (0.1, "b")
    assert hand.least([(-0.005, 1.2), (0.3, 0.8), (0.0, 3.3)]) == (-0.005, 1.2)


def test_greatest_in_both_orders():
    assert hand.greatest([(0.004, 0), (0.006, 3)]) == (0.006, 3)
    assert hand.greatest([(0.006, 3), (0.004, 0)]) == (0.006, 3)


def test_tie_goes_to_first_listed():
    assert hand.least([(1.0, "a"), (1.0, "b")]) == (1.0, "a")
    assert hand.greatest([(1.0, "b"), (1.0, "a")]) == (1.0, "b")


def test_empty_pick_fails():
    with pytest.raises(hand.HandError):
        hand.least([])
    with pytest.raises(hand.HandError):
        hand.greatest([])


# interpolate in temperature

def test_interpolate_linear_between_points():
    points = {-40.0: 1.0, 25.0: 2.0, 125.0: 4.0}
    assert device_table._interpolate(points, -7.5, "test") == pytest.approx(1.5)
    assert device_table._interpolate(points, 75.0, "test") == pytest.approx(3.0)
    assert device_table._interpolate(points, 25.0, "test") == 2.0


def test_interpolate_flat_outside():
    points = {125.0: 4.0, -40.0: 1.0, 25.0: 2.0}
    assert device_table._interpolate(points, -40.0, "test") == 1.0
    assert device_table._interpolate(points, -41.0, "test") == 1.0
    assert device_table._interpolate(points, 126.0, "test") == 4.0
    with pytest.raises(hand.HandError):
        device_table._interpolate({}, 25.0, "test")


# solve for roots

def test_root_finds_root():
    assert hand.root(lambda x: x - 1.0, 0.0, 3.0) == pytest.approx(1.0, abs=1e-12)
    assert hand.root(lambda x: 1.0 - x, 0.0, 3.0) == pytest.approx(1.0, abs=1e-12)
    assert hand.root(lambda x: x - 3.0, 0.0, 3.0) == 3.0
    assert hand.root(lambda x: x, 0.0, 3.0) == 0.0


def test_root_resolves_small_currents():
    assert hand.root(lambda amps: amps - 3.21e-7, 1e-15, 1e-6) == pytest.approx(3.21e-7, rel=1e-12)


def test_root_without_sign_change_fails():
    with pytest.raises(hand.HandError, match="no root"):
        hand.root(lambda x: x * x + 1.0, -1.0, 1.0)


def test_root_passes_function_errors_on():
    def outside(x):
        raise hand.HandError("outside the on-state points")

    with pytest.raises(hand.HandError, match="outside the on-state points"):
        hand.root(outside, 0.0, 1.0)


# solve the clamp at the edges of its brackets

@pytest.fixture
def fresh(table):
    return hand.Clamp(sizing.load(), table, hand.corners()[0])


def test_first_threshold_without_crossing_fails(fresh, monkeypatch):
    monkeypatch.setattr(fresh, "current", lambda entry, vgs, body=0.0, vds=None: 0.0 if entry == "stage1_n" else 1e-6)
    with pytest.raises(hand.HandError, match="no root between 0 and 3.3"):
        fresh.first_threshold(3.3)


def test_first_threshold_with_input_at_ground_fails(fresh):
    with pytest.raises(hand.HandError, match="input at ground"):
        fresh.first_threshold(0.2)


def test_lowest_rail_is_zero_when_the_stage_rises_at_once(fresh, monkeypatch):
    monkeypatch.setattr(fresh, "current", lambda entry, vgs, body=0.0, vds=None: 1e-6 if entry == "stage1_p" else 0.0)
    assert fresh.lowest_rail() == 0.0


def test_lowest_rail_above_top_fails(fresh):
    assert 0.05 < fresh.lowest_rail() < hand.RAMP_V
    with pytest.raises(hand.HandError, match="no root between 0.001 and 0.05"):
        fresh.lowest_rail(top=0.05)


def test_cold_firing_rise_at_lowest_rail(fresh, monkeypatch):
    bottom = fresh.lowest_rail() * 1.01
    assert fresh.firing_rise(0.0) == bottom
    monkeypatch.setattr(fresh, "share", lambda: 0.5)
    monkeypatch.setattr(fresh, "first_threshold", lambda vdd: 0.6)
    assert fresh.firing_rise(0.0) == pytest.approx(1.2, abs=1e-12)


def test_cold_firing_rise_out_of_reach_fails(fresh, monkeypatch):
    monkeypatch.setattr(fresh, "share", lambda: 1e-3)
    with pytest.raises(hand.HandError, match="no root"):
        fresh.firing_rise(0.0)


def test_clamp_voltage_outside_on_state_points_fails(fresh):
    assert 3.0 < fresh.clamp_voltage() < 6.0
    for amps in (1e-9, 1e3):
        with pytest.raises(hand.HandError, match="no root between 3 and 6"):
            fresh.clamp_voltage(amps)


def test_feed_with_node_above_rail_fails(fresh):
    assert fresh.feed(4.5, 1.0) > 0
    with pytest.raises(hand.HandError, match="no root"):
        fresh.feed(1.0, 3.0)


def test_standby_below_stack_drop_fails(fresh):
    total, string = fresh.standby(3.3)
    assert total > string > 0
    with pytest.raises(hand.HandError, match="no root"):
        fresh.standby(1e-3)


# device model

def geometry(table, model):
    """The longest geometry of a model in the table."""
    return max(((row["w"], row["l"]) for row in table.mos_rows if row["model"] == model), key=lambda shape: shape[1])


def test_voltage_inverts_current(table):
    for model in ("nfet_g5v0d10v5", "pfet_g5v0d10v5"):
        w, l = geometry(table, model)
        mos = table.mos(model, w, l, "tt")
        for temp in (-40.0, 25.0, 125.0):
            for amps in (1e-10, 1e-7, 1e-5, 1e-3):
                volts = mos.voltage(amps, temp)
                assert mos.current(volts, temp) == pytest.approx(amps, rel=1e-9)


def test_voltage_inverts_current_with_body(table):
    mos = table.mos("nfet_g5v0d10v5", *geometry(table, "nfet_g5v0d10v5"), "tt")
    volts = mos.voltage(1e-7, 25.0, body=1.5)
    assert volts > mos.voltage(1e-7, 25.0)
    assert mos.current(volts, 25.0, body=1.5) == pytest.approx(1e-7, rel=1e-9)


def test_voltage_needs_positive_current(table):
    mos = table.mos("nfet_g5v0d10v5", *geometry(table, "nfet_g5v0d10v5"), "tt")
    with pytest.raises(hand.HandError, match="positive"):
        mos.voltage(0.0, 25.0)
    assert mos.voltage(1e-15, 25.0) < mos.voltage(1e-12, 25.0)


def test_on_current_grid_edges(table):
    mos = table.mos("nfet_g5v0d10v5", 20.0, 0.5, "tt")
    row = next(row for row in table.mos_rows
               if (row["model"], row["w"], row["l"], row["process"], row["temp"]) == ("nfet_g5v0d10v5", 20, 0.5, "tt", 25))
    assert mos.on_current_per_um(3.0, 25.0) == pytest.approx(row["i_on_per_um"][0])
    assert mos.on_current_per_um(4.0, 25.0) == pytest.approx(row["i_on_per_um"][4])
    assert mos.on_current_per_um(6.0, 25.0) == pytest.approx(row["i_on_per_um"][-1])
    for volts in (2.999, 6.001):
        with pytest.raises(hand.HandError, match="outside the on-state points"):
            mos.on_current_per_um(volts, 25.0)


def test_geometry_not_in_table_fails(table):
    with pytest.raises(hand.HandError, match="run liptrim devices"):
        table.mos("nfet_g5v0d10v5", 3.0, 0.5, "tt")


# read the table

def test_committed_table_loads(table):
    assert table.on_volts[0] == 3.0 and table.on_volts[-1] == 6.0
    assert {corner.process for corner in hand.corners()} <= {row["process"] for row in table.mos_rows}


def test_missing_table_fails(tmp_path):
    with pytest.raises(hand.HandError, match="can't read the device table"):
        hand.Table(tmp_path / "devices.toml")


def test_table_not_toml_fails(tmp_path):
    path = tmp_path / "devices.toml"
    path.write_text('kit = "sky130"\n[[mos]\nmodel = \n')
    with pytest.raises(hand.HandError):
        hand.Table(path)


@pytest.mark.parametrize("pattern, new, message", [
    (r"^vt = .*\n", "", "row 1 lacks vt"),
    (r"^vt = (.*)$", r'vt = "\1"', "vt is missing or not a number"),
    (r"^i_on_per_um = \[[^,]+,", 'i_on_per_um = ["x",', "i_on_per_um holds 'x'"),
    (r"^kit = .*$", 'kit = "nokit"', "nokit"),
])
def test_garbled_table_fails(tmp_path, pattern, new, message):
    with pytest.raises(hand.HandError, match=message):
        hand.Table(rewritten(tmp_path, pattern, new))


# read the corners

def test_committed_corners():
    names = [entry["name"] for entry in tomllib.loads(hand.LIMITS.read_text())["corner"]]
    found = hand.corners()
    assert [corner.name for corner in found] == names
    assert len(found) == 13
    high = next(corner for corner in found if corner.name == "ff_rc_high")
    assert (high.process, high.res, high.cap, high.temp) == ("ff", "high", "high", 25.0)


def test_missing_limits_fails(tmp_path):
    with pytest.raises(hand.HandError, match="can't read"):
        hand.corners(tmp_path / "clamp.limits.toml")


def test_corner_without_process_fails(tmp_path):
    path = tmp_path / "clamp.limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 25\n\n[[corner]]\nname = "hot"\nvdd = 3.3\ntemp = 125\n')
    with pytest.raises(hand.HandError, match="'hot' lacks a name or a process"):
        hand.corners(path)


# run the command

def run_hand(*arguments):
    return subprocess.run([sys.executable, "-m", "liptrim.clamp.hand", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_command_refuses_other_kit():
    result = run_hand("--kit", "nokit")
    assert result.returncode == 1
    assert "nokit" in result.stderr


def test_command_prints_every_corner():
    result = run_hand()
    assert result.returncode == 0, result.stderr
    names = [entry["name"] for entry in tomllib.loads(hand.LIMITS.read_text())["corner"]]
    rows = [line.split()[0] for line in result.stdout.splitlines()
            if line.split() and line.split()[0] in names and len(line.split()) == len(hand.COLUMNS) + 1]
    assert rows == names
    assert "over 13 corners" in result.stdout
