"""Physical range tests"""

from pathlib import Path

import pytest

from liptrim.clamp.benches import physical
from liptrim.clamp.benches.settings import BenchError
from liptrim.kit import spice

CASES = Path(__file__).resolve().parents[2] / "cases"
THRESHOLD = 0.86e-3
PROBED = physical.Probes(("s", "x"), True, ())


def measured(tag="", **changes):
    values = {"s_min": 0.0, "s_max": 1.0, "x_min": -1e-4, "x_max": 0.08, "rail_top": 4.5, "rail_rest": 1e-6,
              "gate_rest": 3e-3} | changes
    return {f"{name}{tag}": value for name, value in values.items()}


# judge one run

@pytest.mark.parametrize("changes, words", [
    ({}, None),
    ({"s_min": -0.0999}, None),
    ({"s_min": -0.1001}, "net s fell to -0.1001 V"),
    ({"x_min": -0.1001}, "net x fell to -0.1001 V"),
    ({"s_max": 4.9999}, None),
    ({"s_max": 5.0001}, "net s rose to 5 V"),
    ({"x_max": 830.0}, "net x rose to 830 V"),
    ({"rail_rest": 0.8599e-3, "gate_rest": 0.0}, None),
    ({"rail_rest": 0.8601e-3, "gate_rest": 0.0}, "0.86 mA flowed into vdd at rest with g at most 0 mV"),
    ({"rail_rest": 1.62e-3, "gate_rest": 0.9999}, "1.62 mA flowed into vdd"),
    ({"rail_rest": 1.62e-3, "gate_rest": 1.0001}, None),
])
def test_limits_just_inside_and_just_past(changes, words):
    print(f"run with {changes or 'every measure in range'}")
    reason = physical.false_state(measured(**changes), PROBED, THRESHOLD)
    assert reason is None if words is None else words in reason


def test_tagged_run_is_judged_by_its_own_measures():
    print("two runs, the second at code 8 in a false state")
    values = measured("_0") | measured("_8", s_min=-1.3)
    assert physical.false_state(values, PROBED, THRESHOLD, "_0") is None
    assert "net s fell to -1.3 V" in physical.false_state(values, PROBED, THRESHOLD, "_8")


@pytest.mark.parametrize("name", ["s_min", "rail_top", "rail_rest", "gate_rest"])
def test_unmeasured_window_is_a_false_state(name):
    print(f"run whose {name} failed, as it stopped before its window")
    assert "stopped before" in physical.false_state(measured(**{name: None}), PROBED, THRESHOLD)


def test_without_gate_the_rail_current_is_not_judged():
    print("a netlist without g, whose rail current at rest is high")
    found = physical.Probes(("s",), False, ("x", "g"))
    assert physical.false_state(measured(rail_rest=1.62e-3, gate_rest=None), found, THRESHOLD) is None
    assert found.names() == ["s_min", "s_max", "rail_top"]


def test_single_point_of_a_sweep():
    print("sweep points at rest and above the rail")
    volts = {"s": 0.5, "x": 0.0, "g": 0.01}
    assert physical.point_state(volts, 3.3, 1e-6, THRESHOLD, True) is None
    assert "flowed into vdd" in physical.point_state(volts, 3.3, 1.6e-3, THRESHOLD, True)
    assert physical.point_state(volts, 4.05, 1.6e-3, THRESHOLD, False) is None
    assert "net s fell" in physical.point_state(volts | {"s": -0.15}, 4.05, 1e-3, THRESHOLD, False)


# probe only the nets that the netlist names

def test_probes_follow_the_netlist():
    probed = physical.probes(CASES / "clamp_standin_probed.spice")
    assert (probed.nets, probed.gate, probed.missing) == (("s", "x"), True, ())
    assert physical.unprobed_line("trim", probed) is None
    standin = physical.probes(CASES / "clamp_standin.spice")
    assert (standin.nets, standin.gate, standin.missing) == ((), True, ("s", "x"))
    assert physical.unprobed_line("trim", standin) == ("trim: the netlist names no net s, x, so the physical range "
                                                       "check covers the rail current at rest with g low")
    bare = physical.probes(CASES / "clamp_standin_nogate.spice", physical.FAST_NETS)
    assert (bare.nets, bare.gate, bare.missing) == ((), False, ("s", "g"))
    assert physical.unprobed_line("pulsed_iv", bare).endswith("covers nothing")


# read a log

def test_split_reads_the_runs_inside_and_names_the_others():
    print("trim analysis log with its run at code 8 in a false state")
    text = spice.read_log(CASES / "trim_false_state.txt")
    runs = {f"_{code}": [f"{name}_{code}" for name in ("zero", "base", "start", "trip")] for code in (0, 8, 15)}
    found, outside = physical.split(text, PROBED, THRESHOLD, runs)
    assert list(outside) == ["_8"] and "net s fell to -1.3 V" in outside["_8"]
    assert "trip_0" in found and "trip_8" not in found


def test_log_missing_the_range_measures_fails():
    print("trim analysis log without its range measures")
    text = "\n".join(line for line in spice.read_log(CASES / "trim_good.txt").splitlines()
                     if not line.startswith(("s_", "x_", "rail_top", "rail_rest", "gate_rest")))
    with pytest.raises(spice.SpiceError, match="s_min_0 is missing"):
        physical.split(text, PROBED, THRESHOLD, {"_0": ["trip_0"]})


def test_inside_fails_on_a_run_outside():
    text = spice.read_log(CASES / "trim_false_state.txt")
    with pytest.raises(BenchError, match=r"code 8 left the physical range \(net s fell to -1.3 V\)"):
        physical.inside(text, PROBED, THRESHOLD, {"_8": ["trip_8"]}, lambda tag: f"code {tag[1:]}")


# repeat with Gear

def test_gear_repeat_inside_the_range_gives_its_result(capsys):
    result = physical.with_gear("trim", "the run at code 8", "net s fell to -1.3 V", "calibrate.log",
                                "calibrate_8_gear.log", lambda: ({"trip_8": 4.03}, None))
    assert result == {"trip_8": 4.03}
    assert "the run at code 8 with trapezoidal integration left the physical range" in capsys.readouterr().out


def test_gear_repeat_outside_the_range_fails(capsys):
    with pytest.raises(BenchError, match=r"both integration methods \(net s fell to -1.2 V\)"):
        physical.with_gear("trim", "the run at code 8", "net s fell to -1.3 V", "calibrate.log",
                           "calibrate_8_gear.log", lambda: (None, "net s fell to -1.2 V"))
    assert "with Gear integration left the physical range" in capsys.readouterr().out
