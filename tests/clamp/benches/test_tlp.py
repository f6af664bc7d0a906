"""Pulsed I-V bench"""

from pathlib import Path

import pytest

from liptrim.clamp.benches import tlp
from liptrim.clamp.benches.settings import BenchError

CASES = Path(__file__).resolve().parents[2] / "cases"

# a clamp of 3 ohm from 2 V, read at the bench's amplitudes
LINE = [(amps, 2.0 + 3.0 * amps) for amps in tlp.AMPLITUDES_A]


def test_figures_of_a_straight_line():
    print("3 ohm from 2 V")
    found = tlp.figures(LINE)
    assert found["v_500ma_v"] == pytest.approx(3.5)
    assert found["v_1a_v"] == pytest.approx(5.0)
    assert found["v_2a_v"] == pytest.approx(8.0)
    assert found["r_on_ohm"] == pytest.approx(3.0)
    assert found["i_6v_a"] == pytest.approx(4.0 / 3.0)


def test_top_pulse_just_short_of_two_amps_is_extended():
    print("top pulse at 1.99 A, then at 1.95 A")
    short = LINE[:-1] + [(1.99, 2.0 + 3.0 * 1.99)]
    assert tlp.voltage_at(short, 2.0) == pytest.approx(8.0)
    too_short = LINE[:-1] + [(1.95, 2.0 + 3.0 * 1.95)]
    with pytest.raises(BenchError, match="no point at 2 A"):
        tlp.voltage_at(too_short, 2.0)


def test_rail_that_never_reaches_six_volts_withholds_the_current():
    print("1 ohm from 2 V never reaches 6 V by 2 A")
    low = [(amps, 2.0 + amps) for amps in tlp.AMPLITUDES_A]
    assert tlp.figures(low)["i_6v_a"] is None
    lines = tlp.figure_lines({"rail": (low, tlp.figures(low)), "zero": (LINE, tlp.figures(LINE))})
    assert any("i_6v_a from the rail start is withheld" in line for line in lines)
    assert "i_6v_a = 1.33333" in lines


def test_six_volts_is_read_on_the_first_rise_through_it():
    print("a curve that folds back below 6 V and rises again")
    folded = [(0.1, 6.5), (0.2, 5.0), (0.5, 5.5), (1.0, 7.0)]
    assert tlp.current_at(folded, 6.0) == pytest.approx(0.5 + 0.5 / 1.5 * 0.5)


def test_voltage_may_fall_but_current_must_rise():
    print("from 3.3 V the rail falls at the first pulses; a current that falls is refused")
    tlp.check_curve([(0.045, 2.01), (0.099, 1.99), (0.2, 2.5)], "rail")
    with pytest.raises(BenchError, match="does not rise"):
        tlp.check_curve([(0.1, 2.0), (0.09, 2.5)], "rail")


def test_lines_keep_the_rail_start_before_the_zero_start():
    print("rail start at 3 ohm, zero start at 2 ohm")
    other = [(amps, 1.0 + 2.0 * amps) for amps in tlp.AMPLITUDES_A]
    lines = tlp.figure_lines({"rail": (LINE, tlp.figures(LINE)), "zero": (other, tlp.figures(other))})
    ohms = [line for line in lines if line.startswith("r_on_ohm")]
    assert ohms == ["r_on_ohm = 3", "r_on_ohm = 2"]
    assert len([line for line in lines if line.startswith("point_a")]) == 2 * len(tlp.AMPLITUDES_A)


def test_start_far_from_its_case_is_refused():
    print("a rail start at 3.1 V")
    measured = {f"start_{start}_{index}": (3.3 if start == "rail" else 0.0)
                for start in tlp.STARTS for index in range(1, len(tlp.AMPLITUDES_A) + 1)}
    tlp.check_starts(measured, 3.3)
    measured["start_rail_4"] = 3.1
    with pytest.raises(BenchError, match="pulse 4 from the rail started at 3.1 V"):
        tlp.check_starts(measured, 3.3)


def test_bench_on_a_stored_log_prints_each_figure_twice(bench_on_log):
    print("pulsed_iv bench on the log of tt at 25 C")
    status, out, err = bench_on_log("pulsed_iv", "pulsed_iv_good.txt")
    assert status == 0, err
    lines = out.splitlines()
    assert [line for line in lines if line.startswith("v_500ma_v")] == ["v_500ma_v = 5.01102", "v_500ma_v = 5.01084"]
    assert len([line for line in lines if line.startswith("point_v")]) == 2 * len(tlp.AMPLITUDES_A)


@pytest.mark.parametrize("case, message", [("pulsed_iv_garbled.txt", "v_zero_7"), ("pulsed_iv_missing.txt", "i_rail_3")])
def test_bench_on_a_garbled_or_short_log_fails(bench_on_log, case, message):
    print(f"pulsed_iv bench on {case}")
    status, out, err = bench_on_log("pulsed_iv", case)
    assert status == 1
    assert message in err
    assert "v_500ma_v" not in out


def test_bench_at_another_temperature_fails(bench_on_log):
    print("pulsed_iv bench at 125 C on a log made at 25 C")
    status, _, err = bench_on_log("pulsed_iv", "pulsed_iv_good.txt", temp="125")
    assert status == 1 and "not 125 C" in err


# judge every pulse against the physical range

PROBED = CASES / "clamp_standin_probed.spice"


def test_false_state_twice_exits_nonzero(bench_on_log):
    print("pulse 5 from 0 V with the sense node at -0.85 V, with either method")
    status, out, err = bench_on_log("pulsed_iv", "pulsed_iv_false_state.txt", gear="pulsed_iv_false_state_gear.txt",
                                    netlist=PROBED)
    assert status == 1
    assert "pulse 5 from the zero start with trapezoidal integration left the physical range (net s fell to -0.85 V)" in out
    assert "pulse 5 from the zero start left the physical range with both integration methods" in err
    assert "v_500ma_v" not in out


def test_false_state_repeated_with_gear(bench_on_log, tmp_path):
    print("pulse 5 from 0 V in a false state, and its Gear repeat inside the range")
    gear = (CASES / "pulsed_iv_false_state_gear.txt").read_text().replace("s_min_zero_5        =  -8.500000e-01",
                                                                         "s_min_zero_5        =  -3.096077e-25")
    (tmp_path / "gear.txt").write_text(gear)
    status, out, err = bench_on_log("pulsed_iv", "pulsed_iv_false_state.txt", gear=tmp_path / "gear.txt", netlist=PROBED)
    assert status == 0, err
    assert "v_500ma_v = 5.01102" in out


@pytest.mark.parametrize("edits, words", [
    ({"s_min_rail_3": "-9.990000e-02"}, None),
    ({"s_min_rail_3": "-1.001000e-01"}, "net s fell to -0.1001 V"),
    ({"rail_rest_rail_3": "8.599000e-04", "gate_rest_rail_3": "0.000000e+00"}, None),
    ({"rail_rest_rail_3": "8.601000e-04", "gate_rest_rail_3": "0.000000e+00"}, "0.86 mA flowed into vdd at rest"),
    ({"rail_rest_rail_3": "1.620000e-03", "gate_rest_rail_3": "9.999000e-01"}, "1.62 mA flowed into vdd at rest"),
    ({"rail_rest_rail_3": "1.620000e-03", "gate_rest_rail_3": "1.000100e+00"}, None)])
def test_range_limits(bench_on_log, tmp_path, edits, words):
    print(f"pulse 3 from the rail with {edits}")
    text = (CASES / "pulsed_iv_good.txt").read_text()
    for name, value in edits.items():
        old = next(line for line in text.splitlines() if line.startswith(f"{name} "))
        text = text.replace(old, f"{name:<20}=  {value}")
    (tmp_path / "edited.txt").write_text(text)
    status, out, err = bench_on_log("pulsed_iv", tmp_path / "edited.txt", netlist=PROBED)
    if words is None:
        assert status == 0, err
        assert "physical range" not in out
    else:
        assert status == 1
        assert f"pulse 3 from the rail start with trapezoidal integration left the physical range ({words}" in out


def test_log_without_range_measures_exits_nonzero(bench_on_log, tmp_path):
    text = "\n".join(line for line in (CASES / "pulsed_iv_good.txt").read_text().splitlines()
                     if not line.startswith(("s_", "rail_", "gate_")))
    (tmp_path / "stripped.txt").write_text(text + "\n")
    status, out, err = bench_on_log("pulsed_iv", tmp_path / "stripped.txt", netlist=PROBED)
    assert status == 1
    assert "s_min_rail_1 is missing" in err
