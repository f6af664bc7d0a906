"""Optimiser run tests"""

import shutil

import pytest

from liptrim.clamp import evaluate, hand
from liptrim.clamp import sizes as sizing

LOG = """\
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
trip_8              =  4.022952e+00
hold_8              =  3.856300e+00
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
Error: measure  trip_0  find(AT) : out of interval
 meas tran trip_0 find v(vdd) when i(vsense)=0.001 rise=1 failed!
hold_0              =  4.384024e+00
"""


def test_read_takes_values_and_failed_measures():
    found = evaluate.read(LOG, ["trip_8", "hold_8", "trip_0", "hold_0"])
    assert found == {"trip_8": pytest.approx(4.022952), "hold_8": pytest.approx(3.8563), "trip_0": None,
                     "hold_0": pytest.approx(4.384024)}


def test_read_refuses_missing_figure():
    with pytest.raises(evaluate.EvaluateError, match="missing"):
        evaluate.read(LOG, ["trip_8", "trip_15"])


def test_read_refuses_repeated_figure():
    with pytest.raises(evaluate.EvaluateError, match="2 times"):
        evaluate.read(LOG + "trip_8 = 4.1\n", ["trip_8"])


def test_read_refuses_garbled_figure():
    with pytest.raises(evaluate.EvaluateError, match="unreadable"):
        evaluate.read("trip_8 = 4.0x2\n", ["trip_8"])


def test_measure_failure_lines():
    assert evaluate.measure_failure("Error: measure  hold_3  find(AT) : out of interval") == "hold_3"
    assert evaluate.measure_failure(" meas tran ramp_0 max i(vsense) failed!") == "ramp_0"
    assert evaluate.measure_failure("Error: singular matrix") is None


def test_analyses_counted_and_at_corner_temperature():
    evaluate.analyses_done(LOG, 2, 25.0)
    with pytest.raises(evaluate.EvaluateError, match="2 analyses, not 3"):
        evaluate.analyses_done(LOG, 3, 25.0)
    with pytest.raises(evaluate.EvaluateError, match="not 125"):
        evaluate.analyses_done(LOG, 2, 125.0)


# deck

@pytest.mark.parametrize("code, gains", [(1, (1, 0, 0, 0)), (8, (0, 0, 0, 1)), (14, (0, 1, 1, 1))])
def test_trim_alters_set_each_bit(code, gains):
    assert evaluate.trim_alters(code) == [f"alter etrim{bit} gain={gain}" for bit, gain in enumerate(gains)]


@pytest.mark.parametrize("code", [-1, 16])
def test_trim_code_outside_range_refused(code):
    with pytest.raises(evaluate.EvaluateError):
        evaluate.trim_alters(code)


def test_deck_names_each_figure_once():
    text, names = evaluate.deck("* models", "clamp.spice", 25.0, 1e-3, [("trip", 8), ("pulse", 8), ("ramp", 0)])
    assert len(names) == len(set(names))
    for name in names:
        assert text.count(f"meas tran {name} ") == 1
    assert ".temp 25" in text


def test_pulse_run_powers_the_rail_up_before_the_surge():
    text, _ = evaluate.deck("* models", "clamp.spice", 25.0, 1e-3, [("trip", 8), ("pulse", 8), ("ramp", 0)])
    lines = text.splitlines()
    run = lines[lines.index("* pulse at code 8"):lines.index("* ramp at code 0")]
    supply = [line for line in lines if line.startswith("vsupply ")][0]
    assert supply.split("pwl(")[1].rstrip(")").split()[1::2] == ["0", "0"]
    start = evaluate.PRECHARGE_UP_S + evaluate.PRECHARGE_SETTLE_S
    tran = [k for k, line in enumerate(run) if line.startswith("tran ")]
    assert len(tran) == 2
    before_a = run[:tran[0]]
    assert f"alter @vsupply[pwl] = [ 0 0 {evaluate.PRECHARGE_UP_S:g} {evaluate.STANDBY_V:g} ]" in before_a
    surge_a = [line for line in before_a if line.startswith("alter @isurge[pulse]")][0]
    assert float(surge_a.split("= [")[1].split()[2]) == pytest.approx(start + evaluate.DELAY_S)
    start_a = [line for line in run if line.startswith("meas tran start_a ")][0]
    assert start < float(start_a.split("at=")[1]) < start + evaluate.DELAY_S
    before_b = run[tran[0]:tran[1]]
    assert f"alter @vsupply[pwl] = [ 0 0 {evaluate.PRECHARGE_UP_S:g} 0 ]" in before_b
    surge_b = [line for line in before_b if line.startswith("alter @isurge[pulse]")][0]
    assert float(surge_b.split("= [")[1].split()[2]) == pytest.approx(evaluate.DELAY_S)


def test_stiff_runs_hold_the_precharge_at_zero():
    text, _ = evaluate.deck("* models", "clamp.spice", 25.0, 1e-3, [("pulse", 8), ("trip", 8)])
    lines = text.splitlines()
    run = lines[lines.index("* trip at code 8"):]
    assert f"alter @vsupply[pwl] = [ 0 0 {evaluate.PRECHARGE_UP_S:g} 0 ]" in run


def test_deck_refuses_unknown_run():
    with pytest.raises(evaluate.EvaluateError):
        evaluate.deck("* models", "clamp.spice", 25.0, 1e-3, [("sweep", 8)])


# code choice

def test_trim_code_rounds_to_nearest():
    # step 0.06 V; 4.1 V at code 8 lies 1.67 steps high
    assert evaluate.trim_code(4.1, 4.5, 3.6) == 10
    assert evaluate.trim_code(3.9, 4.5, 3.6) == 6


def test_trim_code_clips_to_range():
    assert evaluate.trim_code(4.9, 5.3, 4.4) == 15
    assert evaluate.trim_code(3.0, 3.4, 2.5) == 0


def test_trim_code_refuses_rising_or_flat_trim():
    assert evaluate.trim_code(4.0, 3.6, 4.5) is None
    assert evaluate.trim_code(4.0, 4.0, 4.0) is None


def test_trim_code_of_failed_trip_is_none():
    assert evaluate.trim_code(None, 4.5, 3.6) is None


def test_calibrated_at_process_corner():
    corners = hand.corners()
    by_name = {corner.name: corner for corner in corners}
    assert evaluate.calibrated_at(by_name["ss_hot"], corners) == "ss"
    assert evaluate.calibrated_at(by_name["ff_cold"], corners) == "ff"
    assert evaluate.calibrated_at(by_name["ss_rc_low"], corners) == "ss_rc_low"
    with pytest.raises(evaluate.EvaluateError):
        evaluate.calibrated_at(by_name["ss_hot"], [by_name["tt"], by_name["ss_hot"]])


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0], [2.0, 1.0, 3.0]])
def test_greatest_in_any_order(values):
    assert evaluate.greatest(values) == 3.0


def test_greatest_of_failed_is_none():
    assert evaluate.greatest([1.0, None]) is None
    assert evaluate.greatest([]) is None


# netlist export

def test_export_refuses_missing_rcfile(tmp_path):
    with pytest.raises(evaluate.SetupError, match="xschemrc"):
        evaluate.export(sizing.load(), tmp_path, rcfile=tmp_path / "none")


def test_export_without_xschem_fails(tmp_path, monkeypatch):
    rcfile = tmp_path / "xschemrc"
    rcfile.write_text("")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(evaluate.SetupError, match="not on PATH"):
        evaluate.export(sizing.load(), tmp_path / "run", rcfile=rcfile)


# one corner against the hand equations

@pytest.fixture(scope="module")
def typical_runs(tmp_path_factory):
    if not shutil.which("xschem") or not shutil.which("ngspice"):
        pytest.fail("xschem and ngspice are needed")
    folder = tmp_path_factory.mktemp("evaluate")
    sizes = sizing.load()
    corner = next(corner for corner in hand.corners() if corner.name == "tt")
    netlist = evaluate.export(sizes, folder)
    figures = evaluate.simulate(corner, netlist, evaluate.threshold_amps(sizes), [("trip", 8), ("pulse", 8), ("ramp", 8)],
                                folder / "tt")
    return figures, hand.predict(sizes, hand.Table(), corner)


# Tolerances as in liptrim.compare: 80 mV on the whole-clamp trip and hold and 25% on the standby
# current. The plateau gets 60 mV, not the 30 mV of the DC comparison, because the exported netlist
# gives each finger its source and drain diffusion resistance (nrd, nrs), which the device table's
# on-current lacks. Half or twice the current would move it by about 0.5 V.
@pytest.mark.parametrize("figure, predicted, tolerance", [
    ("trip_8", "trip_v", 0.08), ("hold_8", "hold_v", 0.08), ("plateau_high", "clamp_v", 0.06)])
def test_runs_agree_with_hand_volts(typical_runs, figure, predicted, tolerance):
    figures, hand_figures = typical_runs
    print(f"{figure}: ngspice {figures[figure]:.3f} V, hand {hand_figures[predicted]:.3f} V")
    assert abs(figures[figure] - hand_figures[predicted]) <= tolerance


def test_runs_agree_with_hand_standby(typical_runs):
    figures, hand_figures = typical_runs
    print(f"standby: ngspice {figures['standby_8'] * 1e6:.3f} uA, hand {hand_figures['standby_a'] * 1e6:.3f} uA")
    assert abs(figures["standby_8"] / hand_figures["standby_a"] - 1) <= 0.25
    assert not abs(2 * figures["standby_8"] / hand_figures["standby_a"] - 1) <= 0.25


def test_runs_put_trip_above_hold(typical_runs):
    figures, _ = typical_runs
    assert figures["trip_8"] > figures["hold_8"]
    assert figures["start_a"] == pytest.approx(3.3, abs=0.1)
    assert figures["peak_a"] > figures["plateau_high"]


def test_ramp_peak_agrees_with_standby_and_displacement(typical_runs):
    # At the top of the ramp the rail draws the standby current plus the slope times the capacitance
    # that couples the rail to ground through R_T and the off chain, C_T foremost.
    figures, hand_figures = typical_runs
    sizes, table = sizing.load(), hand.Table()
    corner = next(corner for corner in hand.corners() if corner.name == "tt")
    slope = evaluate.POWER_UP_V / evaluate.POWER_UP_S
    expected = hand_figures["standby_a"] + slope * hand.Clamp(sizes, table, corner).c_t()
    print(f"ramp peak: ngspice {figures['ramp_8'] * 1e6:.3f} uA, hand {expected * 1e6:.3f} uA")
    assert abs(figures["ramp_8"] / expected - 1) <= 0.25
