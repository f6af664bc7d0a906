"""Pulse bench tests"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from liptrim.clamp import calibrate, sizes
from liptrim.clamp.benches import netlists, physical, pulse, settings
from liptrim.clamp.benches import __main__ as runner
from liptrim.kit import spice

from conftest import signoff_environment

ROOT = Path(__file__).resolve().parents[3]
CASES = Path(__file__).resolve().parents[2] / "cases"

MEASURED = {"zero_a": 0.0, "start_a": 3.3, "peak_a": 5.6, "peak_b": 4.46, "gate_min": 4.45, "recovered": 3.29, "start_b": 0.0, "trip_up": 3.93, "hold": 3.66}


def figures(lines):
    return [tuple(part.strip() for part in line.split("=")) for line in lines if " = " in line]


# check the hold rule

def test_hold_just_below_limit_withholds_recovery():
    lines = pulse.figure_lines(MEASURED | {"hold": 3.44})
    assert ("hold_v", "3.44") in figures(lines)
    assert not any(line.startswith("recovered_v =") for line in lines)
    assert any(line.startswith("recovered_v is withheld") for line in lines)


def test_hold_just_above_limit_prints_recovery():
    lines = pulse.figure_lines(MEASURED | {"hold": 3.46})
    assert ("recovered_v", "3.29") in figures(lines)
    assert not any("withheld" in line for line in lines)


def test_hold_at_limit_prints_recovery():
    assert ("recovered_v", "3.29") in figures(pulse.figure_lines(MEASURED | {"hold": pulse.HOLD_MIN_V}))


def test_peak_printed_for_both_runs_in_order():
    for first, second in ((5.6, 4.46), (4.46, 5.6)):
        peaks = [value for name, value in figures(pulse.figure_lines(MEASURED | {"peak_a": first, "peak_b": second})) if name == "peak_v"]
        assert peaks == [f"{first:g}", f"{second:g}"]


def test_withheld_line_is_no_figure():
    line = pulse.figure_lines(MEASURED | {"hold": 3.0})[-1]
    assert "=" not in line


# check the runs

def test_discharged_start_limits():
    pulse.check_runs(MEASURED | {"start_b": 0.09}, 3.3)
    with pytest.raises(settings.BenchError, match="discharged"):
        pulse.check_runs(MEASURED | {"start_b": 0.11}, 3.3)


def test_precharged_start_limits():
    for start in (3.21, 3.39):
        pulse.check_runs(MEASURED | {"start_a": start}, 3.3)
    for start in (3.19, 3.41, 0.66):
        with pytest.raises(settings.BenchError, match="precharged"):
            pulse.check_runs(MEASURED | {"start_a": start}, 3.3)


def test_run_a_discharged_before_precharge_limits():
    for zero in (0.09, -0.09):
        pulse.check_runs(MEASURED | {"zero_a": zero}, 3.3)
    for zero in (0.11, -0.11, 0.99):
        with pytest.raises(settings.BenchError, match="run A started at .* not from a discharged rail"):
            pulse.check_runs(MEASURED | {"zero_a": zero}, 3.3)


def test_false_start_reported_before_precharge():
    with pytest.raises(settings.BenchError, match="run A started at 0.99"):
        pulse.check_runs(MEASURED | {"zero_a": 0.99, "start_a": 0.99}, 3.3)


def test_log_without_zero_a_fails():
    text = spice.read_log(CASES / "pulse_good.txt").replace("zero_a ", "first_a ")
    with pytest.raises(spice.SpiceError, match="zero_a is missing"):
        spice.measures(text, pulse.SURGE_MEASURES)


# check the deck

def deck_lines():
    setting = settings.Setting(CASES / "header_standin.spice", CASES / "clamp_standin.spice", Path("run"), "tt", 25.0, 3.3)
    return pulse.deck(setting, 1e-3).splitlines()


def line_starting(lines, start):
    found = [line for line in lines if line.startswith(start)]
    assert len(found) == 1, f"{len(found)} lines start with {start!r}"
    return found[0]


def source_values(line):
    return line[line.index("(") + 1:line.index(")")].split()


def altered_values(line):
    return line.split("= [")[1].split("]")[0].split()


def test_run_a_powers_up_from_zero_before_the_surge():
    lines = deck_lines()
    start = settings.PRECHARGE_UP_S + settings.PRECHARGE_SETTLE_S
    supply = source_values(line_starting(lines, "vsupply "))
    assert supply == ["0", "0", f"{settings.PRECHARGE_UP_S:g}", "{vdd}"]
    delay = float(source_values(line_starting(lines, "isurge "))[2])
    assert delay == pytest.approx(start + settings.DELAY_S)
    assert float(line_starting(lines, "meas tran zero_a ").split("at=")[1]) == 0
    assert start < float(line_starting(lines, "meas tran start_a ").split("at=")[1]) < delay
    assert float(line_starting(lines, "meas tran peak_a ").split("from=")[1]) == pytest.approx(start)
    gate_from = float(line_starting(lines, "meas tran gate_min ").split("from=")[1].split()[0])
    assert gate_from == pytest.approx(delay + settings.RISE_S + settings.FIRING_S)
    recovered = float(line_starting(lines, "meas tran recovered ").split("at=")[1])
    assert recovered == pytest.approx(delay + settings.RISE_S + settings.WIDTH_S + settings.FALL_S + settings.RECOVERY_S)


def test_run_b_discharged_with_surge_at_its_start():
    lines = deck_lines()
    run_b = lines[lines.index("* run B from 0 V"):lines.index("* run C on the stiff ramp")]
    supply = altered_values(line_starting(run_b, "alter @vsupply[pwl]"))
    assert [float(word) for word in supply[1::2]] == [0, 0]
    surge = altered_values(line_starting(run_b, "alter @isurge[pulse]"))
    assert float(surge[1]) == settings.SURGE_A and float(surge[2]) == pytest.approx(settings.DELAY_S)
    assert float(line_starting(run_b, "meas tran start_b ").split("at=")[1]) < settings.DELAY_S


def test_every_run_of_the_deck_measured_once():
    text = "\n".join(deck_lines())
    for name in pulse.MEASURES:
        assert text.count(f"meas tran {name} ") == 1
    assert text.count("\ntran ") == pulse.RUNS


def test_analyses_counted_and_at_corner_temperature():
    good = spice.read_log(CASES / "pulse_good.txt")
    settings.check_analyses(good, 25.0, 2)
    settings.check_analyses(good, 25.005, 2)
    with pytest.raises(settings.BenchError, match="not 25.02 C"):
        settings.check_analyses(good, 25.02, 2)
    dropped = good.replace("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n", "", 1)
    with pytest.raises(settings.BenchError, match="1 analyses"):
        settings.check_analyses(dropped, 25.0, 2)


# check the inputs

def test_threshold_scales_with_big_width():
    assert settings.threshold_amps({"big": {"w": 1000.0}}) == pytest.approx(1e-3)
    assert settings.threshold_amps({"big": {"w": 250.0}}) == pytest.approx(0.25e-3)
    with pytest.raises(settings.BenchError, match=r"\[big\]"):
        settings.threshold_amps({"stack": {"w": 1.0}})


def test_reset_code_sets_trim3_only():
    lines = settings.trim_lines(settings.RESET_CODE)
    assert lines == ["vtrim0 trim0 0 0", "vtrim1 trim1 0 0", "vtrim2 trim2 0 0", "vtrim3 trim3 vdd 0"]
    with pytest.raises(calibrate.CalibrationError):
        settings.trim_lines(16)


def test_missing_environment_fails():
    with pytest.raises(settings.BenchError, match="SIGNOFF_NETLIST"):
        settings.read_setting({"SIGNOFF_HEADER": "h", "SIGNOFF_DIR": "d", "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "25"})


def test_garbled_temperature_fails(tmp_path):
    with pytest.raises(settings.BenchError, match="SIGNOFF_TEMP"):
        settings.read_setting(signoff_environment(tmp_path) | {"SIGNOFF_TEMP": "hot"})


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(settings.BenchError, match="no clamp netlist"):
        settings.read_setting(signoff_environment(tmp_path, tmp_path / "clamp.spice"))


def test_netlist_without_clamp_fails(tmp_path):
    (tmp_path / "other.spice").write_text("* other\n.subckt other a b\nr1 a b 1k\n.ends\n")
    with pytest.raises(settings.BenchError, match="no .subckt clamp"):
        settings.read_setting(signoff_environment(tmp_path, tmp_path / "other.spice"))


# run the command

@pytest.mark.parametrize("case, stiff, words", [("pulse_good.txt", "pulse_stiff_garbled.txt", "no numeric value"),
                                                ("pulse_good.txt", "pulse_stiff_aborted.txt", "Timestep too small"),
                                                ("pulse_false_start.txt", "pulse_stiff_good.txt",
                                                 "not from a discharged rail")])
def test_bad_log_exits_nonzero(bench_on_log, case, stiff, words):
    status, out, err = bench_on_log("pulse", case, stiff=stiff)
    assert status == 1
    assert words in err
    assert "peak_v" not in out


def test_stiff_ramp_without_a_hold_crossing_withholds_hold_and_recovery(bench_on_log):
    print("run C whose rail current never falls back below the trip current, as with C_T open at ff_cold")
    status, out, err = bench_on_log("pulse", "pulse_good.txt", stiff="pulse_stiff_failed_measure.txt")
    assert status == 0, err
    names = [name for name, _ in figures(out.splitlines())]
    assert names.count("peak_v") == 2 and "trip_up_v" in names
    assert "hold_v" not in names and "recovered_v" not in names
    assert "hold_v is withheld, as the stiff ramp never crossed the trip current" in out
    assert "recovered_v is withheld" in out


def test_good_log_applies_the_calibrated_code(bench_on_log):
    status, out, err = bench_on_log("pulse", "pulse_good.txt")
    assert status == 0, err
    assert figures(out.splitlines())[0] == ("code", "9")
    assert "the calibrator chose code 9" in out


def test_refused_trim_applies_the_reset_code(bench_on_log):
    status, out, err = bench_on_log("pulse", "pulse_good.txt", calibrate="trim_no_crossing.txt")
    assert status == 0, err
    assert figures(out.splitlines())[0] == ("code", "8")
    assert "the calibrator refused: there is no trip at code 15" in out


def test_hot_corner_trims_at_25_c(bench_on_log):
    status, out, err = bench_on_log("pulse", "pulse_hot.txt", temp="125", calibrate="trim_ss.txt",
                                    stiff="pulse_stiff_hot.txt")
    assert status == 0, err
    assert figures(out.splitlines())[0] == ("code", "12")
    assert "corner tt at 25 C" in out and "corner tt at 125 C" in out


def test_trim_analysis_away_from_25_c_exits_nonzero(bench_on_log):
    status, out, err = bench_on_log("pulse", "pulse_good.txt", calibrate="trim_hot.txt")
    assert status == 1
    assert "ran at 125 C, not 25 C" in err
    assert "peak_v" not in out


def test_missing_ngspice_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    for name, value in signoff_environment(tmp_path / "run").items():
        monkeypatch.setenv(name, value)
    assert runner.main(["pulse"]) == 1
    assert "not on PATH" in capsys.readouterr().err


def test_bench_runs_on_standin_clamp(tmp_path):
    assert shutil.which("ngspice"), "ngspice must be on PATH"
    environment = {name: value for name, value in os.environ.items() if name != "SPICE_USERINIT_DIR"}
    done = subprocess.run([sys.executable, "-m", "liptrim.clamp.benches", "pulse"], cwd=ROOT, capture_output=True, text=True,
                          env=environment | signoff_environment(tmp_path), timeout=120)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout.splitlines())
    names = [name for name, _ in found]
    assert names == ["code", "peak_v", "peak_v", "gate_min_v", "trip_up_v", "hold_v", "recovered_v"]

    # the stand-in's trip does not move with the code, so the calibrator refuses and code 8 is applied
    assert found[0] == ("code", "8")

    # the stand-in switch closes at 3.95 V and opens at 3.65 V
    values = dict(found[3:])
    assert float(values["trip_up_v"]) == pytest.approx(3.95, abs=0.02)
    assert float(values["hold_v"]) == pytest.approx(3.65, abs=0.02)
    assert float(values["recovered_v"]) == pytest.approx(3.3, abs=0.02)


# read the sizes

def test_sizes_without_big_fail():
    with pytest.raises(sizes.SizesError, match=r"\[big\]"):
        sizes.load(CASES / "sizes_without_big.toml")


def test_design_sizes_give_threshold():
    assert settings.threshold_amps(sizes.load()) > 0


# probe the gate only where the netlist has it

def test_clamp_nets_read_every_element(tmp_path):
    print("nets of a clamp with parasitic resistors and a continued line")
    netlist = tmp_path / "clamp.spice"
    netlist.write_text(".subckt clamp vdd vss trim0 trim1 trim2 trim3\nR1 g g__1 12.5\nX1 vdd g__1 vss vss\n"
                       "+ sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5\n.ends\n.subckt other a b\nR2 n1 b 1\n.ends\n")
    found = netlists.clamp_nets(netlist)
    assert {"g", "g__1", "vdd", "vss", "sky130_fd_pr__nfet_g5v0d10v5"} <= found
    assert "n1" not in found and "w=20" not in found


def test_pulse_deck_without_gate_probes_no_inner_net():
    setting = settings.Setting(CASES / "header_standin.spice", CASES / "clamp_standin.spice", Path("/tmp"), "tt", 25.0, 3.3)
    assert "v(xdut.g)" in pulse.deck(setting, 0.86e-3, 9)
    assert "xdut." not in pulse.deck(setting, 0.86e-3, 9, gate=False)


def test_figure_lines_without_gate_withhold_gate_min():
    measured = {"peak_a": 5.6, "peak_b": 5.0, "trip_up": 4.0, "hold": 3.8, "recovered": 3.29}
    lines = pulse.figure_lines(measured)
    assert [line.split(" =")[0] for line in lines if " = " in line] == ["peak_v", "peak_v", "trip_up_v", "hold_v", "recovered_v"]
    assert any("gate_min_v is withheld" in line for line in lines)


def test_bench_runs_on_standin_without_gate(tmp_path):
    print("pulse bench on a stand-in clamp without a net g")
    environment = {name: value for name, value in os.environ.items() if name != "SPICE_USERINIT_DIR"}
    done = subprocess.run([sys.executable, "-m", "liptrim.clamp.benches", "pulse"], cwd=ROOT, capture_output=True, text=True,
                          env=environment | signoff_environment(tmp_path, CASES / "clamp_standin_nogate.spice"),
                          timeout=120)
    assert done.returncode == 0, done.stderr
    names = [name for name, _ in figures(done.stdout.splitlines())]
    assert names == ["code", "peak_v", "peak_v", "trip_up_v", "hold_v", "recovered_v"]
    assert "gate_min_v is withheld, as the netlist has no net g" in done.stdout


# stop a surge run above the row

def plateau(**changes):
    return {"peak_a": 5.6, "peak_b": 5.0, "gate_min": 5.5, "trip_up": 4.0, "hold": 3.8, "recovered": 3.29} | changes


@pytest.mark.parametrize("peak, stops", [(6.2999, False), (6.3, True), (6.3001, True)])
def test_run_a_stops_at_the_stop_level(peak, stops):
    print(f"run A peaking at {peak} V")
    lines = pulse.figure_lines(plateau(peak_a=peak))
    names = [line.split(" =")[0] for line in lines if " = " in line]
    assert ("recovered_v" in names) != stops and ("gate_min_v" in names) != stops
    assert any("run A stopped" in line for line in lines) == stops


def test_stopped_run_b_keeps_the_plateau_figures():
    lines = pulse.figure_lines(plateau(peak_b=6.31))
    assert any("run B stopped" in line for line in lines)
    assert [line.split(" =")[0] for line in lines if " = " in line] == \
        ["peak_v", "peak_v", "gate_min_v", "trip_up_v", "hold_v", "recovered_v"]


@pytest.mark.parametrize("name", ["gate_min", "recovered"])
def test_failed_plateau_measure_of_a_run_that_did_not_stop_fails(name):
    with pytest.raises(settings.BenchError, match=f"{name} failed"):
        pulse.check_plateau(plateau(**{name: None}))
    pulse.check_plateau(plateau(peak_a=6.31, **{name: None}))


def test_stopped_log_prints_both_peaks(bench_on_log):
    print("a big FET at a quarter of its width, whose surge runs pass 6.3 V")
    status, out, err = bench_on_log("pulse", "pulse_stopped.txt", stiff="pulse_stiff_stopped.txt")
    assert status == 0, err
    found = figures(out.splitlines())
    assert found[:3] == [("code", "9"), ("peak_v", "6.30634"), ("peak_v", "6.36691")]
    assert [name for name, _ in found[3:]] == ["trip_up_v", "hold_v"]
    assert "run A stopped" in out and "run B stopped" in out


# judge the stiff ramp against the physical range

PROBED = CASES / "clamp_standin_probed.spice"


def stiff_measured(**changes):
    return {"trip_up": 3.98, "hold": 3.85, "s_min": 0.0, "s_max": 1.54, "x_min": -0.005, "x_max": 0.035,
            "rail_top": 5.0, "rail_rest": 2.9e-7, "gate_rest": 0.0} | changes


def test_probed_nets_only_where_the_netlist_names_them():
    assert physical.probes(PROBED).nets == ("s", "x")
    assert physical.probes(CASES / "clamp_standin.spice").nets == ()


@pytest.mark.parametrize("changes, words", [({}, None),
                                            ({"s_min": -0.0999}, None),
                                            ({"s_min": -0.1001}, "net s fell to -0.1001 V"),
                                            ({"x_min": -1.331e5}, "net x fell to -1.331e+05 V"),
                                            ({"s_max": 5.4999}, None),
                                            ({"s_max": 13.77}, "net s rose to 13.77 V"),
                                            ({"rail_rest": 1.62e-3, "gate_rest": 3.7e-3}, "1.62 mA flowed into vdd"),
                                            ({"rail_rest": 1.62e-3, "gate_rest": 2.5}, None),
                                            ({"rail_rest": 0.85e-3, "gate_rest": 3.7e-3}, None)])
def test_false_state_limits(changes, words):
    print(f"stiff ramp with {changes or 'every node in range'}")
    reason = physical.false_state(stiff_measured(**changes), physical.probes(PROBED), 0.86e-3)
    assert reason is None if words is None else words in reason


def test_false_state_without_inner_nets_reads_the_rail_only():
    found = physical.probes(CASES / "clamp_standin.spice")
    assert physical.false_state({"rail_rest": 1.62e-3, "gate_rest": 2.5}, found, 0.86e-3) is None
    assert "flowed into vdd" in physical.false_state({"rail_rest": 1.62e-3, "gate_rest": 0.0}, found, 0.86e-3)


def test_stiff_log_without_range_measures_exits_nonzero(bench_on_log, tmp_path):
    text = "\n".join(line for line in (CASES / "pulse_stiff_gear_good.txt").read_text().splitlines()
                     if not line.startswith(("s_", "x_", "rail_", "gate_")))
    (tmp_path / "stripped.txt").write_text(text + "\n")
    status, out, err = bench_on_log("pulse", "pulse_good.txt", stiff=tmp_path / "stripped.txt", netlist=PROBED)
    assert status == 1
    assert "s_min is missing" in err
    assert "hold_v" not in out


def test_stiff_deck_runs_c_alone_with_probes():
    setting = settings.Setting(CASES / "header_standin.spice", PROBED, Path("run"), "tt", 25.0, 3.3)
    text = pulse.deck(setting, 0.86e-3, 9, surges=False, probes=["s", "x"])
    lines = text.splitlines()
    assert text.count("\ntran ") == 1 and "tran 100n" in text
    assert "delete all" not in text and "stop when v(vdd)" not in text
    assert [float(word) for word in altered_values(line_starting(lines, "alter @vsupply[pwl]"))[1::2]] == [0, 0]
    for net in ("s", "x"):
        assert f"stop when v(xdut.{net}) < -0.1" in lines and f"stop when v(xdut.{net}) > 5.5" in lines
        assert f"meas tran {net}_min min v(xdut.{net})" in lines
    assert "meas tran rail_rest max i(vsense) from=0.00035 to=0.00036" in lines
    assert "option method=gear" not in text
    assert "option method=gear" in pulse.deck(setting, 0.86e-3, 9, surges=False, probes=["s", "x"], gear=True)


def test_surge_deck_leaves_out_run_c():
    setting = settings.Setting(CASES / "header_standin.spice", PROBED, Path("run"), "tt", 25.0, 3.3)
    text = pulse.deck(setting, 0.86e-3, 9, stiff=False)
    assert text.count("\ntran ") == 2 and "trip_up" not in text and "stop when v(vdd) > 6.3" in text


def test_false_state_repeated_with_gear(bench_on_log):
    print("tt sample 64: the detector node runs away on the stiff ramp, and Gear integration repairs it")
    status, out, err = bench_on_log("pulse", "pulse_good.txt", stiff="pulse_stiff_false_detector.txt",
                                    gear="pulse_stiff_gear_good.txt", netlist=PROBED)
    assert status == 0, err
    assert "run C with trapezoidal integration left the physical range (net x fell to -0.1526 V)" in out
    values = dict(figures(out.splitlines()))
    assert values["trip_up_v"] == "3.98281" and values["hold_v"] == "3.84712"


def test_false_state_twice_exits_nonzero(bench_on_log):
    print("tt sample 94: the sense node runs away on the stiff ramp with either method")
    status, out, err = bench_on_log("pulse", "pulse_good.txt", stiff="pulse_stiff_false_sense.txt",
                                    gear="pulse_stiff_false_sense.txt", netlist=PROBED)
    assert status == 1
    assert "both integration methods (net s rose to 13.77 V)" in err
    assert "hold_v" not in out


def test_model_bench_deck_resets_before_run_b_and_probes_both_surges():
    print("surge deck of the model bench: runs A and B judged, the circuit reset before run B")
    setting = settings.Setting(CASES / "header_standin.spice", PROBED, Path("run"), "tt", 25.0, 3.3)
    lines = pulse.deck(setting, 0.86e-3, 9, gate=False, stiff=False, surge_probes=physical.Probes(("s",), True, ()),
                       fresh=True).splitlines()
    run_b = lines[lines.index("* run B from 0 V"):]
    assert run_b[1:3] == ["reset", "stop when v(vdd) > 6.3"]
    for tag in ("a", "b"):
        assert sum(line.startswith(f"meas tran s_min_{tag} min v(xdut.s) from=") for line in lines) == 1
        assert sum(line.startswith(f"meas tran rail_rest_{tag} max i(vsense) from=0 ") for line in lines) == 1
    assert not any(line.startswith("stop when v(xdut.") for line in lines)
    assert "reset" not in pulse.deck(setting, 0.86e-3, 9, stiff=False)
