"""Mismatch report tests"""

from pathlib import Path

import pytest

from liptrim.clamp.reports import mc

ROOT = Path(__file__).resolve().parents[3]
LIMITS = ROOT / "signoff" / "clamp.limits.toml"


def trim_log(untrimmed, highest, lowest, code=9, trip=3.9781, leak=5.1e-07, error=None, drop=(), note=""):
    """A trim bench log, without the figures named in drop and with an optional note before the end."""
    figures = {"untrimmed_v": untrimmed, "trip_highest_v": highest, "trip_lowest_v": lowest, "code": code,
               "trip_v": trip, "trip_error_v": round(abs(trip - 4.0), 4) if error is None else error, "leak_a": leak}
    printed = "".join(f"{name} = {value}\n" for name, value in figures.items() if name not in drop)
    return (f"trim: codes 0, 8, 15, corner tt at 25 C\n{printed}" + "start_a = 4e-07\n" * 3
            + (f"trim: {note}\n" if note else "") + "trim: done in 1.6 s\n")


def refused_log(untrimmed=4.03, leak=5.2e-07):
    return (f"trim: codes 0, 8, 15, corner tt at 25 C\nuntrimmed_v = {untrimmed}\n"
            "trim: calibrator refused: the trips do not fall with the code: 3.6200 V at code 0 and 4.5100 V at code 15\n"
            f"leak_a = {leak}\ntrim: done in 1.2 s\n")


GOOD_TRIMS = (trim_log(4.03, 4.51, 3.62, code=9, trip=3.9781, leak=5.1e-07),
              trim_log(4.05, 4.53, 3.64, code=9, trip=3.9952, leak=4.8e-07),
              trim_log(4.02, 4.49, 3.61, code=8, trip=4.0203, leak=5.3e-07))


def pulse_log(first=5.65, second=5.0, recovered=3.29, hold=3.9, trip=4.04):
    return (f"pulse: corner tt at 25 C\npeak_v = {first}\npeak_v = {second}\ngate_min_v = 4.9\ntrip_up_v = {trip}\n"
            f"hold_v = {hold}\nrecovered_v = {recovered}\npulse: done in 8.5 s\n")


def lay_out(folder, bench, logs, seeds=None):
    """Sample folders as signoff sim leaves them, one log each."""
    for number, log in enumerate(logs, start=1):
        path = folder / f"clamp.sim.{bench}" / "spec" / bench / f"tt_sample_{number}"
        path.mkdir(parents=True)
        seed = (seeds or {}).get(number, number)
        (path / "header.spice").write_text(f"* tt sample {number}\n.param MC_MM_SWITCH=1\n.option seed={seed} \n.temp 25\n")
        if log is not None:
            (path / "command.log").write_text(log)


def good(folder, trims=None):
    lay_out(folder, "trim", trims or list(GOOD_TRIMS))
    lay_out(folder, "pulse", [pulse_log(), pulse_log(first=5.7)])


def run(folder, trim=3, pulse=2, limits=LIMITS):
    return mc.main(["--sims", str(folder), "--limits", str(limits), "--out", str(folder / "mc.rst"),
                    "--table", str(folder / "untrimmed.csv"), "--trim", str(trim), "--pulse", str(pulse)])


def row(text, label):
    """The cells of the table row that begins with the label."""
    lines = [line for line in text.splitlines() if line.startswith(label + " ")]
    assert len(lines) == 1, f"{label}: {lines}"
    return lines[0][len(label):].split()


def section(text, title):
    """The lines of one section of the report, below its title and up to the next title."""
    lines = text.splitlines()
    start = lines.index(title) + 2
    titles = [k for k in range(start, len(lines) - 1) if lines[k] and lines[k + 1] == "-" * len(lines[k])]
    return "\n".join(lines[start:titles[0] if titles else len(lines)])


def sample(number, **figures):
    return mc.Sample(number, number, figures)


# pick and count

@pytest.mark.parametrize("values", [(4.01, 4.05, 4.03), (4.05, 4.01, 4.03)])
def test_summary_finds_least_and_greatest_in_either_order(values):
    print(f"summary of {values}")
    found = mc.summary([sample(k + 1, untrimmed_v=value) for k, value in enumerate(values)], "untrimmed_v")
    assert found["least"].figures["untrimmed_v"] == 4.01
    assert found["greatest"].figures["untrimmed_v"] == 4.05
    assert found["least"].number == values.index(4.01) + 1
    assert found["mean"] == pytest.approx(4.03)
    assert found["sigma"] == pytest.approx(0.02)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("label, values", [("code", (3, 12, 7)), ("trip_v", (3.9712, 4.0291, 4.0003)),
                                           ("trip_error_v", (0.0003, 0.0291, 0.0188)),
                                           ("leak_a", (4.8e-07, 5.3e-07, 5.1e-07))])
def test_summary_of_trimmed_figures_in_either_order(label, values, reverse):
    values = values[::-1] if reverse else values
    print(f"summary of {label} {values}")
    found = mc.summary([sample(k + 1, **{label: value}) for k, value in enumerate(values)], label)
    assert found["least"].figures[label] == min(values)
    assert found["greatest"].figures[label] == max(values)
    assert found["least"].number == values.index(min(values)) + 1
    assert found["greatest"].number == values.index(max(values)) + 1


def test_summary_of_too_few_samples_fails():
    with pytest.raises(mc.McError, match="too few"):
        mc.summary([sample(1, untrimmed_v=4.0), sample(2)], "untrimmed_v")


def test_histogram_bins_and_counts():
    print("histogram of three values")
    assert mc.histogram([4.001, 4.0099, 4.011, 4.031]) == [
        pytest.approx((4.00, 4.01, 2)), pytest.approx((4.01, 4.02, 1)), pytest.approx((4.02, 4.03, 0)),
        pytest.approx((4.03, 4.04, 1))]


def test_histogram_of_nothing_fails():
    with pytest.raises(mc.McError):
        mc.histogram([])


def test_code_counts_of_unequal_groups():
    print("codes 9, 7, 9, 12, 9, 7 and a sample without a code")
    samples = [sample(k + 1, code=code) for k, code in enumerate((9, 7, 9, 12, 9, 7))] + [sample(7)]
    assert mc.code_counts(samples) == [(7, 2), (9, 3), (12, 1)]


# judge the reach

def test_reach_limits_come_from_the_specification():
    assert mc.reach_limits(LIMITS) == (4.2, 3.8)


@pytest.mark.parametrize("text", ["", "[[spec]]\nname = 'reach_low_mc'\n", "not toml ["])
def test_missing_or_garbled_limits_fail(tmp_path, text):
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(mc.McError, match="reach_low_mc"):
        mc.reach_limits(tmp_path / "limits.toml")


def test_trip_limits_come_from_the_specification():
    assert mc.trip_limits(LIMITS) == (3.8, 4.2, 0.07)


REACH_ROWS = ("[[spec]]\nname = 'reach_low_mc'\nmax = 4.2\n\n[[spec]]\nname = 'reach_high_mc'\nmin = 3.8\n")


@pytest.mark.parametrize("text", ["", REACH_ROWS, REACH_ROWS + "[[spec]]\nname = 'trip_mc'\nmin = 3.8\nmax = 4.2\n",
                                  REACH_ROWS + "[[spec]]\nname = 'trip_centre_mc'\nmax = 0.07\n",
                                  REACH_ROWS + "[[spec]]\nname = 'trip_mc'\nmin = 3.8\nmax = '4.2'\n"
                                               "[[spec]]\nname = 'trip_centre_mc'\nmax = 0.07\n"])
def test_limits_without_the_trip_rows_fail(tmp_path, capsys, text):
    print(f"limits of {len(text)} characters")
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(mc.McError, match="trip_mc min, trip_mc max and trip_centre_mc max"):
        mc.trip_limits(tmp_path / "limits.toml")
    good(tmp_path)
    assert run(tmp_path, limits=tmp_path / "limits.toml") == 1
    assert "gives no" in capsys.readouterr().err
    assert not (tmp_path / "mc.rst").exists()


# Each window case relaxes the centre limit to 0.25 V, so that the window alone is judged.
@pytest.mark.parametrize("trip, error, centre, fault", [
    (3.8, 0.2, 0.25, None), (4.2, 0.2, 0.25, None), (3.8001, 0.1999, 0.25, None), (3.7999, 0.2001, 0.25, "outside"),
    (4.1999, 0.1999, 0.25, None), (4.2001, 0.2001, 0.25, "outside"), (4.07, 0.07, 0.07, None),
    (4.0699, 0.0699, 0.07, None), (4.0701, 0.0701, 0.07, "more than 70 mV"), (3.9301, 0.0699, 0.07, None),
    (3.9299, 0.0701, 0.07, "more than 70 mV")])
def test_trimmed_trip_just_inside_and_just_past_each_limit(trip, error, centre, fault):
    print(f"trip {trip} V, {error} V from 4.0 V, centre limit {centre} V")
    faults = mc.trim_faults([sample(1, trip_v=4.0, trip_error_v=0.0), sample(2, trip_v=trip, trip_error_v=error)],
                            3.8, 4.2, centre)
    if fault is None:
        assert faults == []
    else:
        assert [found.number for found, _ in faults] == [2]
        assert fault in faults[0][1]


def test_trimmed_trip_past_both_limits_and_missing():
    print("one sample past both limits, one without a trimmed trip")
    faults = mc.trim_faults([sample(1, trip_v=4.3, trip_error_v=0.3), sample(2, code=9),
                             sample(3, trip_v=4.0, trip_error_v=0.0)], 3.8, 4.2, 0.07)
    assert faults == [(faults[0][0], "outside 3.8 to 4.2 V and more than 70 mV from 4.0 V"),
                      (faults[1][0], "no trimmed trip")]
    assert [found.number for found, _ in faults] == [1, 2]


def test_reach_margin_just_inside_and_just_past_each_limit():
    print("worst samples 0.1 mV inside and outside the window")
    inside = [sample(1, trip_lowest_v=4.1999, trip_highest_v=4.5), sample(2, trip_lowest_v=3.6, trip_highest_v=3.8001)]
    (low, low_at), (high, high_at) = mc.reach_margins(inside, 4.2, 3.8)
    assert low == pytest.approx(1e-4) and high == pytest.approx(1e-4)
    assert (low_at.number, high_at.number) == (1, 2)
    outside = [sample(1, trip_lowest_v=3.6, trip_highest_v=3.7999), sample(2, trip_lowest_v=4.2001, trip_highest_v=4.5)]
    (low, low_at), (high, high_at) = mc.reach_margins(outside, 4.2, 3.8)
    assert low == pytest.approx(-1e-4) and high == pytest.approx(-1e-4)
    assert (low_at.number, high_at.number) == (2, 1)


# read the runs

def test_report_of_good_runs(tmp_path, capsys):
    good(tmp_path)
    assert run(tmp_path) == 0
    text = (tmp_path / "mc.rst").read_text()
    print(text)
    assert "``signoff sim signoff/clamp.toml trim --corner tt --samples 3``" in text
    figures = section(text, "Figures")
    assert row(figures, "untrimmed_v")[:8] == ["trim", "3", "of", "3", "V", "4.0333", "15.3", "mV"]
    assert row(figures, "code") == ["trim", "3", "of", "3", "LSB", "8.67", "0.58", "LSB", "8", "3", "(seed", "3)",
                                    "9", "1", "(seed", "1)"]
    assert row(figures, "trip_v")[4:] == ["V", "3.9979", "21.2", "mV", "3.9781", "1", "(seed", "1)", "4.0203", "3",
                                          "(seed", "3)"]
    assert row(figures, "trip_error_v")[8:] == ["0.0048", "2", "(seed", "2)", "0.0219", "1", "(seed", "1)"]
    assert row(figures, "leak_a")[4:] == ["uA", "0.507", "25.2", "nA", "0.480", "2", "(seed", "2)", "0.530", "3",
                                          "(seed", "3)"]
    assert row(text, "code 15, lowest trip")[:5] == ["2", "(seed", "2)", "3.6400", "4.2"]
    assert row(text, "code 0, highest trip")[-1] == "690"
    codes = section(text, "Trim codes")
    assert "a code for 3 of the 3 samples" in codes
    assert (row(codes, "8"), row(codes, "9")) == (["1", "33.3"], ["2", "66.7"])
    trimmed = section(text, "Trimmed trip")
    assert "15.7 mV from 4.0 V on average, and 21.9 mV at most in sample 1 (seed 1)" in trimmed
    assert "from 3.8 V to 4.2 V, at most 70 mV from 4.0 V" in trimmed
    assert row(trimmed, "3.97") == ["3.98", "1", "#"] and row(trimmed, "4.02") == ["4.03", "1", "#"]
    assert "All 3 samples hold both limits." in trimmed
    assert "Every sample of every run printed all its figures" in text
    assert "0 sample(s) failing the trimmed limits" in capsys.readouterr().out


@pytest.mark.parametrize("trip, fails", [(4.0699, False), (4.0701, True), (3.9301, False), (3.9299, True)])
def test_report_of_a_sample_at_the_centre_limit(tmp_path, capsys, trip, fails):
    print(f"sample 2 trims to {trip} V")
    good(tmp_path, [GOOD_TRIMS[0], trim_log(4.05, 4.53, 3.64, code=10, trip=trip), GOOD_TRIMS[2]])
    assert run(tmp_path) == (1 if fails else 0)
    trimmed = section((tmp_path / "mc.rst").read_text(), "Trimmed trip")
    out = capsys.readouterr().out
    assert "0 failed sample(s)" in out
    if fails:
        assert row(trimmed, "2") == ["(seed", "2)", "10", f"{trip:.4f}", "0.0701", "more", "than", "70", "mV", "from",
                                     "4.0", "V"]
        assert "1 sample(s) failing the trimmed limits" in out
    else:
        assert "All 3 samples hold both limits." in trimmed


def test_sample_without_figure_is_listed_with_its_seed(tmp_path, capsys):
    withheld = "trim: code 8 already draws 0.232 A at 3 V, so its trip is withheld\ntrim: untrimmed_v is withheld\n" \
               "trip_highest_v = 4.5\ntrip_lowest_v = 3.6\nleak_a = 2.3e-07\n"
    lay_out(tmp_path, "trim", [GOOD_TRIMS[0], withheld, GOOD_TRIMS[2]], seeds={2: 27})
    lay_out(tmp_path, "pulse", [pulse_log(), pulse_log()])
    assert run(tmp_path) == 1
    text = (tmp_path / "mc.rst").read_text()
    assert row(section(text, "Figures"), "untrimmed_v")[:6] == ["trim", "2", "of", "3", "V", "4.0250"]
    assert " ".join(row(text, "trim")) == ("2 (seed 27) no untrimmed_v, code, trip_v, trip_error_v: "
                                           "trim: untrimmed_v is withheld")
    assert " ".join(row(section(text, "Trimmed trip"), "2")) == "(seed 27) none none none no trimmed trip"
    assert "1 failed sample(s), 1 sample(s) failing the trimmed limits" in capsys.readouterr().out


def test_refused_sample_is_listed_with_the_reason(tmp_path, capsys):
    good(tmp_path, [GOOD_TRIMS[0], refused_log(), GOOD_TRIMS[1], GOOD_TRIMS[2]])
    assert run(tmp_path, trim=4) == 1
    text = (tmp_path / "mc.rst").read_text()
    print(text)
    assert row(section(text, "Figures"), "leak_a")[:4] == ["trim", "4", "of", "4"]
    assert row(section(text, "Figures"), "code")[:4] == ["trim", "3", "of", "4"]
    assert "a code for 3 of the 4 samples" in section(text, "Trim codes")
    assert " ".join(row(text, "trim")).startswith("2 (seed 2) no trip_highest_v, trip_lowest_v, code, trip_v, "
                                                  "trip_error_v: trim: calibrator refused: the trips do not fall")
    assert " ".join(row(section(text, "Trimmed trip"), "2")) == "(seed 2) none none none no trimmed trip"
    assert "1 failed sample(s), 1 sample(s) failing the trimmed limits" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["code", "trip_v", "trip_error_v", "leak_a"])
def test_sample_without_a_trimmed_figure_fails(tmp_path, capsys, name):
    print(f"sample 2 prints no {name}")
    note = f"{name} is withheld, as code 9 has no trip" if name != "code" else ""
    good(tmp_path, [GOOD_TRIMS[0], trim_log(4.05, 4.53, 3.64, drop=(name,), note=note), GOOD_TRIMS[2]])
    assert run(tmp_path) == 1
    text = (tmp_path / "mc.rst").read_text()
    reason = f"trim: {note}" if note else "trim: done in 1.6 s"
    assert " ".join(row(text, "trim")) == f"2 (seed 2) no {name}: {reason}"
    faults = section(text, "Trimmed trip")
    if name in ("trip_v", "trip_error_v"):
        assert row(faults, "2")[-3:] == ["no", "trimmed", "trip"]
    else:
        assert "All 3 samples hold both limits." in faults
    assert "1 failed sample(s)" in capsys.readouterr().out


def test_sample_whose_bench_failed_is_listed(tmp_path):
    good(tmp_path, [trim_log(4.03, 4.51, 3.62), "trim: ngspice exited with status 1, see trim.log\n",
                    trim_log(4.02, 4.49, 3.61)])
    assert run(tmp_path) == 1
    assert "ngspice exited with status 1" in (tmp_path / "mc.rst").read_text()


def test_failure_names_paths_from_the_project_root(tmp_path):
    print("a sample whose bench stopped with a path inside the project and one outside it")
    inside = f"pulse: ngspice did not finish within 600 s, see {mc.sizing.ROOT}/build/signoff/clamp.sim.pulse/pulse.log\n"
    good(tmp_path, [trim_log(4.03, 4.51, 3.62), "trim: " + inside.split(": ", 1)[1], trim_log(4.02, 4.49, 3.61)])
    assert run(tmp_path) == 1
    text = (tmp_path / "mc.rst").read_text()
    assert "see build/signoff/clamp.sim.pulse/pulse.log" in text
    assert str(mc.sizing.ROOT) not in text
    assert mc.relative(f"see {tmp_path}/trim.log") == f"see {tmp_path}/trim.log"


def test_sample_without_log_is_listed(tmp_path):
    good(tmp_path, [trim_log(4.03, 4.51, 3.62), None, trim_log(4.02, 4.49, 3.61)])
    assert run(tmp_path) == 1
    assert "no command log" in (tmp_path / "mc.rst").read_text()


@pytest.mark.parametrize("trim, pulse, words", [(4, 2, "no run of sample 4"), (2, 2, "more than 2 samples"),
                                                (3, 3, "no run of sample 3"), (1, 2, "2 samples or more")])
def test_run_of_another_size_fails(tmp_path, capsys, trim, pulse, words):
    good(tmp_path)
    assert run(tmp_path, trim, pulse) == 1
    assert words in capsys.readouterr().err
    assert not (tmp_path / "mc.rst").exists()


def test_garbled_figure_fails(tmp_path, capsys):
    good(tmp_path, [trim_log(4.03, 4.51, 3.62), trim_log("4.0#5", 4.53, 3.64), trim_log(4.02, 4.49, 3.61)])
    assert run(tmp_path) == 1
    assert "garbled line: untrimmed_v = 4.0#5" in capsys.readouterr().err


@pytest.mark.parametrize("word", ["8.5", "16", "-1", "9#"])
def test_garbled_code_fails(tmp_path, capsys, word):
    print(f"sample 2 prints code = {word}")
    good(tmp_path, [GOOD_TRIMS[0], trim_log(4.05, 4.53, 3.64, code=word), GOOD_TRIMS[2]])
    assert run(tmp_path) == 1
    assert "garbled line" in capsys.readouterr().err
    assert not (tmp_path / "mc.rst").exists()
    with pytest.raises(mc.McError, match=f"garbled line.*code = {word}"):
        mc.read_sample(tmp_path / "clamp.sim.trim" / "spec" / "trim" / "tt_sample_2", 2, mc.Study("trim", 3, mc.FIGURES["trim"]))


def test_header_without_one_seed_fails(tmp_path, capsys):
    good(tmp_path)
    header = tmp_path / "clamp.sim.trim" / "spec" / "trim" / "tt_sample_2" / "header.spice"
    header.write_text(header.read_text() + ".option seed=9\n")
    assert run(tmp_path) == 1
    assert "sets the seed 2 times" in capsys.readouterr().err


def test_missing_runs_fail(tmp_path, capsys):
    assert run(tmp_path) == 1
    assert "no run of sample 1" in capsys.readouterr().err


def test_histogram_table_holds_every_sample(tmp_path):
    print("three trim samples, written as the datasheet's histogram table")
    good(tmp_path)
    assert run(tmp_path) == 0
    lines = (tmp_path / "untrimmed.csv").read_text().splitlines()
    assert lines[0].startswith("# Generated by liptrim.clamp.reports.mc")
    assert "samples=3" in lines[1]
    assert sum(int(line.split(",")[2]) for line in lines[3:]) == 3
