"""Power-up ramp time bench tests"""

import math
import re
import sys
from pathlib import Path

import pytest

from liptrim.clamp import sizes
from liptrim.clamp.benches import netlists, physical, powerup, settings
from liptrim.clamp.benches import __main__ as runner
from liptrim.kit import spice
from liptrim.kit.bisect import BisectError

from conftest import signoff_environment

CASES = Path(__file__).resolve().parents[2] / "cases"
SETTING = settings.Setting(CASES / "header_standin.spice", CASES / "clamp_standin.spice", Path("/tmp"), "tt", 25.0, 3.3)

# An ngspice stand-in that reads the ramp time from the deck it is given and prints a log whose shunt peak
# fires below the edge and leaks above it.
STANDIN = """#!{python}
import re, sys
deck = open(sys.argv[2]).read()
ramp = float(re.search(r"pwl\\(0 0 (\\S+) ", deck)[1])
peak = {fired} if ramp < {edge} else {leak}
false = "_gear" not in sys.argv[2] and ramp < {false_below} or ramp < {gear_false_below}
print("Doing analysis at TEMP = {temp} and TNOM = 27.000000")
print("start_0 = 0.000000e+00")
print("top_0 = 3.300000e+00")
print("end_0 = 3.300000e+00")
print(f"peak_0 = {{peak:e}} at= 1.0e-06")
print("x_min = -1.331000e+05 at= 1.0e-06" if false else "x_min = 0.000000e+00 at= 0.0")
print("x_max = 1.465000e+00 at= 1.0e-06")
print("rail_top = 3.300000e+00 at= 4.0e-06")
print("rail_rest = 7.460000e-07 at= 3.5e-06")
print("gate_rest = 2.070000e-06 at= 3.5e-06")
"""


def figures(text):
    return [tuple(part.strip() for part in line.split("=")) for line in text.splitlines() if " = " in line]


def edge_trial(edge, fired=0.2, leak=1e-9):
    """A stand-in trial that fires the clamp on ramps shorter than edge."""
    calls = []

    def trial(ramp):
        calls.append(ramp)
        peak = fired if ramp < edge else leak
        return powerup.passes(peak), peak
    return trial, calls


# judge one run's log

def test_peak_just_inside_the_limit_passes():
    peak, reason = powerup.read_peak((CASES / "powerup_inside.txt").read_text(), 3.3, 25.0)
    assert peak == pytest.approx(9.99e-6) and reason is None
    assert powerup.passes(peak)


def test_peak_just_past_the_limit_fires():
    peak, reason = powerup.read_peak((CASES / "powerup_over.txt").read_text(), 3.3, 25.0)
    assert peak == pytest.approx(10.01e-6) and reason is None
    assert not powerup.passes(peak)


@pytest.mark.parametrize("case, error, words", [
    ("powerup_garbled.txt", spice.SpiceError, "peak_0 has no numeric value"),
    ("powerup_no_peak.txt", spice.SpiceError, "peak_0 is missing"),
    ("powerup_failed_measure.txt", spice.SpiceError, "out of interval"),
    ("powerup_hot.txt", settings.BenchError, "ran at 125 C, not 25 C"),
    ("powerup_short_rail.txt", settings.BenchError, "3.297 V at the end of the hold")])
def test_bad_log_fails(case, error, words):
    print(f"reading {case}")
    with pytest.raises(error, match=re.escape(words)):
        powerup.read_peak((CASES / case).read_text(), 3.3, 25.0)


# write the deck

def test_deck_ties_code_zero_and_sums_every_finger(tmp_path):
    setting = netlists.probed_netlist(settings.Setting(SETTING.header, CASES / "fingers.spice", tmp_path, "tt", 25.0, 3.3))
    fingers = netlists.big_fets(setting.netlist, 3)
    deck = powerup.deck(setting, powerup.finger_probes(fingers), 2e-6)
    assert all(f"vtrim{bit} trim{bit} 0 0" in deck for bit in range(4))
    assert "let shunt = @m.xdut.xmbig_2.msky130_fd_pr__nfet_g5v0d10v5[id] + " \
           "@m.xdut.xmbig_1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xmbig_0.msky130_fd_pr__nfet_g5v0d10v5[id]" in deck
    assert "vramp rail 0 pwl(0 0 2e-06 3.3 5e-06 3.3)" in deck
    assert "tran 1.25e-08 5.0125e-06 0 1.25e-08" in deck
    assert "meas tran end_0 find v(vdd) at=5e-06" in deck


# bisect the ramp time

@pytest.mark.parametrize("edge", [150e-9, 3.1e-6, 19e-6])
def test_bracket_holds_the_edge(edge):
    print(f"the stand-in clamp fires below {edge * 1e6:g} us")
    trial, calls = edge_trial(edge)
    found = powerup.search(trial)
    assert found.low < edge <= found.high
    assert found.high / found.low <= powerup.RATIO
    assert found.high_figure == 1e-9 and found.low_figure == 0.2
    assert len(calls) == 9


@pytest.mark.parametrize("edge, outcome", [(50e-9, "passes at both ends"), (30e-6, "fails at both ends")])
def test_bracket_that_does_not_straddle_is_refused(edge, outcome):
    print(f"the stand-in clamp fires below {edge * 1e6:g} us, outside 0.1 to 20 us")
    trial, calls = edge_trial(edge)
    with pytest.raises(BisectError, match=outcome) as error:
        powerup.search(trial)
    assert "a 0.1 us ramp" in str(error.value) and "a 20 us ramp" in str(error.value)
    assert len(calls) == 2


def test_inverted_bracket_is_refused():
    print("the stand-in clamp passes a 0.1 us ramp and fires on a 20 us one")

    def trial(ramp):
        peak = 1e-9 if ramp < 3e-6 else 1e-3
        return powerup.passes(peak), peak

    with pytest.raises(settings.BenchError, match="a longer ramp is worse"):
        powerup.search(trial)


# compare with the hand equations

@pytest.mark.parametrize("ratio", [1.49, 1 / 1.49, 1.5])
def test_hand_ratio_just_inside_the_limit_is_no_miss(ratio):
    lines = powerup.hand_lines(3e-6, 3e-6 * ratio)
    assert figures("\n".join(lines)) == [("hand_ramp_s", f"{3e-6 * ratio:.6g}"), ("hand_ratio", f"{ratio:.6g}")]
    assert not any("miss" in line for line in lines)


@pytest.mark.parametrize("ratio", [1.51, 1 / 1.51, 2.0, 0.5])
def test_hand_ratio_just_past_the_limit_is_a_miss(ratio):
    lines = powerup.hand_lines(3e-6, 3e-6 * ratio)
    assert ("hand_ratio", f"{ratio:.6g}") in figures("\n".join(lines))
    assert lines[-1].startswith("power_up: miss:") and " = " not in lines[-1]


def test_hand_ramp_solves_the_margin_for_the_slope(monkeypatch):
    print("a stand-in clamp whose margin is 0.5 V less 0.5 us of slope")

    class Clamp:
        def __init__(self, sizes, table, corner):
            self.corner = corner

        def ramp_margin(self, slope, top):
            return 0.5 - slope * 0.5e-6, 1.0

    monkeypatch.setattr(powerup.hand, "Clamp", Clamp)
    assert powerup.hand_ramp("tt", 3.3) == pytest.approx(3.3e-6, rel=1e-4)


def test_hand_margin_without_a_zero_fails(monkeypatch):
    print("a stand-in clamp whose margin stays at 0.1 V on every ramp")

    class Clamp:
        def __init__(self, sizes, table, corner):
            pass

        def ramp_margin(self, slope, top):
            return 0.1, 1.0

    monkeypatch.setattr(powerup.hand, "Clamp", Clamp)
    with pytest.raises(settings.BenchError, match="does not reach zero between a 20 us ramp and a 0.1 us ramp"):
        powerup.hand_ramp("tt", 3.3)


def test_hand_ramp_at_an_unknown_corner_fails():
    with pytest.raises(settings.BenchError, match="no corner tt_warm"):
        powerup.hand_ramp("tt_warm", 3.3)


# run the command

@pytest.fixture
def bench_on_standin(tmp_path, monkeypatch, capsys):
    """Run the bench on the three-finger netlist with an ngspice stand-in, giving status, out and err.

    The stand-in's x runs away on ramps shorter than false_below, and on those shorter than gear_false_below
    with Gear integration too.
    """
    def run(edge, hand_s=3e-6, temp="25.000000", false_below=0.0, gear_false_below=0.0):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        (folder / "ngspice").write_text(STANDIN.format(python=sys.executable, edge=edge, fired=0.2, leak=1e-9, temp=temp,
                                                       false_below=false_below, gear_false_below=gear_false_below))
        (folder / "ngspice").chmod(0o755)
        (tmp_path / "run").mkdir(exist_ok=True)
        monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
        for key, value in signoff_environment(tmp_path / "run", netlist=CASES / "fingers.spice").items():
            monkeypatch.setenv(key, value)
        three = sizes.load()
        three["big"] = three["big"] | {"w": 3 * three["max_finger_um"]}
        monkeypatch.setattr(powerup.sizing, "load", lambda: three)
        monkeypatch.setattr(powerup, "hand_ramp", lambda name, vdd: hand_s)
        status = runner.main(["power_up"])
        out, err = capsys.readouterr()
        return status, out, err
    return run


def test_command_prints_the_shortest_passing_ramp(bench_on_standin):
    status, out, err = bench_on_standin(3.1e-6)
    assert status == 0, err
    found = dict(figures(out))
    assert 3.1e-6 <= float(found["ramp_min_s"]) <= 3.1e-6 * powerup.RATIO
    assert float(found["peak_shunt_a"]) == 1e-9
    assert math.isclose(float(found["hand_ratio"]), 3e-6 / float(found["ramp_min_s"]), rel_tol=1e-5)
    assert out.count("power_up: run ") == 9 and "miss" not in out


def test_command_reports_a_hand_miss_without_failing(bench_on_standin):
    status, out, err = bench_on_standin(3.1e-6, hand_s=6.5e-6)
    assert status == 0, err
    assert "power_up: miss:" in out and "ramp_min_s" in dict(figures(out))


def test_command_with_a_bracket_that_does_not_straddle_exits_nonzero(bench_on_standin):
    status, out, err = bench_on_standin(50e-6)
    assert status == 1
    assert "fails at both ends" in err and "ramp_min_s" not in out


def test_command_with_an_analysis_at_another_temperature_exits_nonzero(bench_on_standin):
    status, out, err = bench_on_standin(3.1e-6, temp="125.000000")
    assert status == 1
    assert "ran at 125 C, not 25 C" in err and "ramp_min_s" not in out


# judge every run against the physical range

PROBED = settings.Setting(SETTING.header, CASES / "clamp_standin_probed.spice", Path("/tmp"), "tt", 25.0, 3.3)


def test_false_state_is_repeated_with_gear(bench_on_standin):
    print("x runs away on ramps below 1 us with trapezoidal integration only")
    status, out, err = bench_on_standin(3.1e-6, false_below=1e-6)
    assert status == 0, err
    assert "with trapezoidal integration left the physical range (net x fell to -1.331e+05 V)" in out
    assert 3.1e-6 <= float(dict(figures(out))["ramp_min_s"]) <= 3.1e-6 * powerup.RATIO


def test_false_state_twice_exits_nonzero(bench_on_standin):
    print("x runs away on ramps below 1 us with either method")
    status, out, err = bench_on_standin(3.1e-6, false_below=1e-6, gear_false_below=1e-6)
    assert status == 1
    assert "the run of a 0.1 us ramp left the physical range with both integration methods" in err
    assert "ramp_min_s" not in out


def test_stored_false_state_fails_the_run():
    reading = powerup.read_peak((CASES / "powerup_false_state.txt").read_text(), 3.3, 25.0,
                                physical.probes(PROBED.netlist), 0.86e-3)
    assert reading == (None, "1.6 mA flowed into vdd at rest with g at most 4 mV")


@pytest.mark.parametrize("edits, words", [
    ({"s_min": "-9.990000e-02"}, None),
    ({"s_min": "-1.001000e-01"}, "net s fell to -0.1001 V"),
    ({"rail_rest": "8.599000e-04", "gate_rest": "0.000000e+00"}, None),
    ({"rail_rest": "8.601000e-04", "gate_rest": "0.000000e+00"}, "0.86 mA flowed into vdd at rest"),
    ({"rail_rest": "1.620000e-03", "gate_rest": "9.999000e-01"}, "1.62 mA flowed into vdd at rest"),
    ({"rail_rest": "1.620000e-03", "gate_rest": "1.000100e+00"}, None)])
def test_range_limits(edits, words):
    print(f"power-up run with {edits}")
    text = (CASES / "powerup_inside.txt").read_text()
    for name, value in edits.items():
        old = next(line for line in text.splitlines() if line.startswith(f"{name} "))
        text = text.replace(old, f"{name:<20}=  {value}")
    peak, reason = powerup.read_peak(text, 3.3, 25.0, physical.probes(PROBED.netlist), 0.86e-3)
    if words is None:
        assert reason is None and peak == pytest.approx(9.99e-6)
    else:
        assert peak is None and words in reason


def test_log_without_range_measures_fails():
    text = "\n".join(line for line in (CASES / "powerup_inside.txt").read_text().splitlines()
                     if not line.startswith(("s_", "x_", "rail_", "gate_")))
    with pytest.raises(spice.SpiceError, match="s_min is missing"):
        powerup.read_peak(text, 3.3, 25.0, physical.probes(PROBED.netlist), 0.86e-3)
