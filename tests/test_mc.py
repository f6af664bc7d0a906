"""Mismatch report tests"""

from pathlib import Path

import pytest

from liptrim import mc

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "clamp.limits.toml"


def trim_log(untrimmed, highest, lowest):
    return (f"trim: codes 0, 8, 15, corner tt at 25 C\nuntrimmed_v = {untrimmed}\ntrip_highest_v = {highest}\n"
            f"trip_lowest_v = {lowest}\nstart_a = 4e-07\ntrim: done in 1.6 s\n")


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
    lay_out(folder, "trim", trims or [trim_log(4.03, 4.51, 3.62), trim_log(4.05, 4.53, 3.64), trim_log(4.02, 4.49, 3.61)])
    lay_out(folder, "pulse", [pulse_log(), pulse_log(first=5.7)])


def run(folder, trim=3, pulse=2):
    return mc.main(["--sims", str(folder), "--limits", str(LIMITS), "--out", str(folder / "mc.rst"),
                    "--trim", str(trim), "--pulse", str(pulse)])


def row(text, label):
    """The cells of the table row that begins with the label."""
    lines = [line for line in text.splitlines() if line.startswith(label + " ")]
    assert len(lines) == 1, f"{label}: {lines}"
    return lines[0][len(label):].split()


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


# judge the reach

def test_reach_limits_come_from_the_specification():
    assert mc.reach_limits(LIMITS) == (4.2, 3.8)


@pytest.mark.parametrize("text", ["", "[[spec]]\nname = 'reach_low_mc'\n", "not toml ["])
def test_missing_or_garbled_limits_fail(tmp_path, text):
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(mc.McError, match="reach_low_mc"):
        mc.reach_limits(tmp_path / "limits.toml")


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
    assert row(text, "untrimmed_v")[:6] == ["trim", "3", "of", "3", "4.0333", "15.3"]
    assert row(text, "code 15, lowest trip")[:5] == ["2", "(seed", "2)", "3.6400", "4.2"]
    assert row(text, "code 0, highest trip")[-1] == "690"
    assert "Every sample of every run printed all its figures" in text


def test_sample_without_figure_is_listed_with_its_seed(tmp_path, capsys):
    withheld = "trim: code 8 already draws 0.232 A at 3 V, so its trip is withheld\ntrim: untrimmed_v is withheld\n" \
               "trip_highest_v = 4.5\ntrip_lowest_v = 3.6\n"
    lay_out(tmp_path, "trim", [trim_log(4.03, 4.51, 3.62), withheld, trim_log(4.02, 4.49, 3.61)], seeds={2: 27})
    lay_out(tmp_path, "pulse", [pulse_log(), pulse_log()])
    assert run(tmp_path) == 1
    text = (tmp_path / "mc.rst").read_text()
    assert row(text, "untrimmed_v")[:5] == ["trim", "2", "of", "3", "4.0250"]
    assert " ".join(row(text, "trim")) == "2 (seed 27) no untrimmed_v: trim: untrimmed_v is withheld"
    assert "1 failed sample(s)" in capsys.readouterr().out


def test_sample_whose_bench_failed_is_listed(tmp_path):
    good(tmp_path, [trim_log(4.03, 4.51, 3.62), "trim: ngspice exited with status 1, see trim.log\n",
                    trim_log(4.02, 4.49, 3.61)])
    assert run(tmp_path) == 1
    assert "ngspice exited with status 1" in (tmp_path / "mc.rst").read_text()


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


def test_header_without_one_seed_fails(tmp_path, capsys):
    good(tmp_path)
    header = tmp_path / "clamp.sim.trim" / "spec" / "trim" / "tt_sample_2" / "header.spice"
    header.write_text(header.read_text() + ".option seed=9\n")
    assert run(tmp_path) == 1
    assert "sets the seed 2 times" in capsys.readouterr().err


def test_missing_runs_fail(tmp_path, capsys):
    assert run(tmp_path) == 1
    assert "no run of sample 1" in capsys.readouterr().err
