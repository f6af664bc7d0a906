"""Power-up ramp bench tests"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest


from conftest import signoff_environment

from liptrim.clamp.benches import ramp, settings
from liptrim.clamp.benches import __main__ as runner

ROOT = Path(__file__).resolve().parents[3]
CASES = Path(__file__).resolve().parents[2] / "cases"

REACHED = {f"{name}_{code}": value for code in ramp.POWER_UP_CODES
           for name, value in (("start", 0.0), ("top", 3.3), ("end", 3.3), ("peak", 1.2e-6), ("settled", 0.5e-6))}


def figures(text):
    return [tuple(part.strip() for part in line.split("=")) for line in text.splitlines() if " = " in line]


# judge the rail of each run

def test_rail_just_inside_limits_passes():
    for offset in (0.0009, -0.0009):
        ramp.check_ramp(REACHED | {"start_0": offset, "top_8": 3.3 + offset, "end_0": 3.3 + offset}, 3.3)


@pytest.mark.parametrize("name", sorted(REACHED))
def test_rail_just_past_limits_fails(name):
    if name.startswith(("peak", "settled")):
        return
    target = 0.0 if name.startswith("start") else 3.3
    for offset in (0.0011, -0.0011):
        with pytest.raises(settings.BenchError, match=f"code {name.split('_')[1]}"):
            ramp.check_ramp(REACHED | {name: target + offset}, 3.3)


def test_rail_that_never_rises_fails():
    with pytest.raises(settings.BenchError, match="not 3.3 V"):
        ramp.check_ramp(REACHED | {"top_0": 0.0, "end_0": 0.0}, 3.3)


# print the figures

def test_peaks_printed_in_code_order():
    for first, second in ((1.1e-6, 2.3e-6), (2.3e-6, 1.1e-6)):
        lines = ramp.ramp_lines(REACHED | {"peak_0": first, "peak_8": second})
        assert [value for name, value in figures("\n".join(lines)) if name == "peak_a"] == [f"{first:g}", f"{second:g}"]


def test_deck_runs_code_zero_first_and_alters_to_the_reset_code():
    setting = settings.Setting(CASES / "header_standin.spice", CASES / "clamp_standin.spice", Path("/tmp"), "tt", 25.0, 3.3)
    deck = ramp.ramp_deck(setting)
    assert "etrim3 trim3 0 vdd 0 0" in deck
    assert deck.index("* run at code 0") < deck.index("* run at code 8") < deck.index("alter etrim3 gain=1") \
        < deck.rindex("tran 20n")
    assert deck.count("tran 20n 4e-05 0 50n") == 2


# read the ngspice log

def test_good_log_prints_code_zero_and_the_calibrated_code(bench_on_log):
    status, out, err = bench_on_log("ramp", "ramp_calibrated.txt")
    assert status == 0, err
    assert figures(out) == [("code", "9"), ("peak_a", "1.16121e-06"), ("peak_a", "1.27152e-06"),
                            ("settled_a", "4.59139e-07"), ("settled_a", "5.73151e-07")]
    assert "code(s) 0, 9" in out


def test_refused_trim_runs_the_reset_code(bench_on_log):
    status, out, err = bench_on_log("ramp", "ramp_good.txt", calibrate="trim_conducting.txt")
    assert status == 0, err
    assert figures(out) == [("code", "8"), ("peak_a", "1.16121e-06"), ("peak_a", "1.25425e-06"),
                            ("settled_a", "4.59139e-07"), ("settled_a", "5.54527e-07")]
    assert "the calibrator refused" in out and "code 8 is applied" in out


def test_calibrated_log_at_the_reset_code_exits_nonzero(bench_on_log):
    status, out, err = bench_on_log("ramp", "ramp_good.txt")
    assert status == 1
    assert "rail_rest_9 is missing" in err


@pytest.mark.parametrize("case, words", [("ramp_failed_measure.txt", "out of interval"),
                                         ("ramp_garbled.txt", "settled_0 has no numeric value"),
                                         ("ramp_one_code.txt", "1 analyses, not 2"),
                                         ("ramp_cold.txt", "ran at -40 C, not 25 C"),
                                         ("ramp_short_rail.txt", "3.298 V at the end of the ramp")])
def test_bad_log_exits_nonzero(bench_on_log, case, words):
    status, out, err = bench_on_log("ramp", case, calibrate="trim_conducting.txt")
    assert status == 1
    assert words in err
    assert "peak_a" not in out


def test_missing_log_exits_nonzero(bench_on_log):
    status, out, err = bench_on_log("ramp", None)
    assert status == 1
    assert "empty" in err
    assert "peak_a" not in out


def test_missing_ngspice_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    for name, value in signoff_environment(tmp_path / "run").items():
        monkeypatch.setenv(name, value)
    assert runner.main(["ramp"]) == 1
    assert "not on PATH" in capsys.readouterr().err


# judge every run against the physical range

PROBED = CASES / "clamp_standin_probed.spice"
RANGE = ("s_min", "s_max", "x_min", "x_max", "rail_top", "rail_rest", "gate_rest")


def test_false_state_twice_exits_nonzero(bench_on_log):
    print("code 9 drawing 1.62 mA at rest with g low, with either method")
    status, out, err = bench_on_log("ramp", "ramp_false_state.txt", gear="ramp_false_state_gear.txt", netlist=PROBED)
    assert status == 1
    assert "the run at code 9 with trapezoidal integration left the physical range (1.62 mA flowed into vdd" in out
    assert "the run at code 9 left the physical range with both integration methods" in err
    assert "peak_a" not in out


def test_false_state_repeated_with_gear(bench_on_log):
    print("code 9 in a false state, and its Gear repeat inside the range")
    status, out, err = bench_on_log("ramp", "ramp_false_state.txt", gear="ramp_gear_good.txt", netlist=PROBED)
    assert status == 0, err
    assert figures(out)[:3] == [("code", "9"), ("peak_a", "1.16121e-06"), ("peak_a", "1.272e-06")]


@pytest.mark.parametrize("edits, words", [
    ({"x_min_9": "-9.990000e-02"}, None),
    ({"x_min_9": "-1.001000e-01"}, "net x fell to -0.1001 V"),
    ({"rail_rest_9": "8.599000e-04", "gate_rest_9": "0.000000e+00"}, None),
    ({"rail_rest_9": "8.601000e-04", "gate_rest_9": "0.000000e+00"}, "0.86 mA flowed into vdd at rest"),
    ({"rail_rest_9": "1.620000e-03", "gate_rest_9": "9.999000e-01"}, "1.62 mA flowed into vdd at rest"),
    ({"rail_rest_9": "1.620000e-03", "gate_rest_9": "1.000100e+00"}, None)])
def test_range_limits(bench_on_log, tmp_path, edits, words):
    print(f"ramp at code 9 with {edits}")
    text = (CASES / "ramp_calibrated.txt").read_text()
    for name, value in edits.items():
        old = next(line for line in text.splitlines() if line.startswith(f"{name} "))
        text = text.replace(old, f"{name:<20}=  {value}")
    (tmp_path / "edited.txt").write_text(text)
    status, out, err = bench_on_log("ramp", tmp_path / "edited.txt", netlist=PROBED)
    if words is None:
        assert status == 0, err
        assert "physical range" not in out
    else:
        assert status == 1
        assert f"the run at code 9 with trapezoidal integration left the physical range ({words}" in out


def test_log_without_range_measures_exits_nonzero(bench_on_log, tmp_path):
    text = "\n".join(line for line in (CASES / "ramp_calibrated.txt").read_text().splitlines() if not line.startswith(RANGE))
    (tmp_path / "stripped.txt").write_text(text + "\n")
    status, out, err = bench_on_log("ramp", tmp_path / "stripped.txt", netlist=PROBED)
    assert status == 1
    assert "s_min_0 is missing" in err
    assert "peak_a" not in out


# run ngspice on the stand-in clamp

def test_bench_runs_on_standin_clamp(tmp_path):
    assert shutil.which("ngspice"), "ngspice must be on PATH"
    environment = {name: value for name, value in os.environ.items() if name != "SPICE_USERINIT_DIR"}
    done = subprocess.run([sys.executable, "-m", "liptrim.clamp.benches", "ramp"], cwd=ROOT, capture_output=True, text=True,
                          env=environment | signoff_environment(tmp_path), timeout=120)
    assert done.returncode == 0, done.stderr

    # the stand-in's trip does not move with the code, so the calibrator refuses and code 8 is applied
    found = figures(done.stdout)
    assert found[0] == ("code", "8")

    # the stand-in switch stays open below 3.8 V, so only its 1 GOhm conducts
    assert [name for name, _ in found[1:]] == ["peak_a", "peak_a", "settled_a", "settled_a"]
    assert all(float(value) == pytest.approx(3.3e-9, rel=0.01) for _, value in found[1:])
