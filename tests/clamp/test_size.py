"""Optimiser tests"""

import pytest

from liptrim.clamp import hand, size
from liptrim.clamp import sizes as sizing


def result(corner="tt", temp=25.0, **changes):
    """One corner's figures, every rule met."""
    found = {
        "corner": corner, "temp": temp, "process": corner.split("_")[0], "code": 8,
        "trip_v": 4.0, "hold_v": 3.85, "hold_reset_v": 3.85, "standby_a": 0.5e-6, "ramp_a": 1e-6,
        "start_a": 3.3, "peak_a": 5.5, "plateau_low": 4.3, "plateau_high": 4.3, "gate_min": 4.3,
        "recovered": 3.29, "start_b": 0.0, "peak_b": 4.3,
        "untrimmed_v": 4.0, "untrimmed_hold_v": 3.85, "trip_highest_v": 4.45, "trip_lowest_v": 3.6, "drift_v": 0.0,
    }
    found.update(changes)
    return found


# each rule's figure set just past its limit and just inside it
EDGES = {
    "peak": ({"peak_a": 5.701}, {"peak_a": 5.699}),
    "clamp_voltage": ({"plateau_high": 5.701}, {"plateau_high": 5.699}),
    "chatter": ({"plateau_low": 3.949}, {"plateau_low": 3.951}),
    "recovery": ({"recovered": 3.199}, {"recovered": 3.201}),
    "hold": ({"hold_v": 3.449, "plateau_low": 4.3}, {"hold_v": 3.451}),
    "hold_reset": ({"hold_reset_v": 3.449}, {"hold_reset_v": 3.451}),
    "hot_trip": ({"temp": 125.0, "trip_v": 3.449}, {"temp": 125.0, "trip_v": 3.451}),
    "hot_hold": ({"temp": 125.0, "hold_v": 3.399, "hold_reset_v": 3.5}, {"temp": 125.0, "hold_v": 3.401, "hold_reset_v": 3.5}),
    "ramp": ({"ramp_a": 10.01e-6}, {"ramp_a": 9.99e-6}),
    "trip_centre": ({"trip_v": 4.071}, {"trip_v": 3.931}),
    "step": ({"trip_highest_v": 3.6 + 15 * 0.1001}, {"trip_highest_v": 3.6 + 15 * 0.0999}),
    "standby": ({"standby_a": 1.01e-6}, {"standby_a": 0.99e-6}),
    "drift": ({"drift_v": 0.501}, {"drift_v": 0.499}),
    "start_precharged": ({"start_a": 3.199}, {"start_a": 3.201}),
    "start_discharged": ({"start_b": 0.101}, {"start_b": 0.099}),
    "trip_temperature": ({"corner": "ss_hot", "temp": 125.0, "trip_v": 3.599}, {"corner": "ss_hot", "temp": 125.0, "trip_v": 3.601}),
}


def test_every_rule_has_edge_cases():
    assert set(EDGES) == {rule.name for rule in size.RULES}


@pytest.mark.parametrize("name", sorted(EDGES))
def test_rule_just_past_and_just_inside(name):
    rule = size.rule(name)
    for changes, broken in zip(EDGES[name], (True, False)):
        changes = dict(changes)
        corner = changes.pop("corner", "tt")
        assert (rule.excess([result(corner, **changes), result("ff")]) > 0) is broken


def test_failed_figure_counts_as_worst():
    rule = size.rule("recovery")
    assert rule.worst([result("tt"), result("ff", recovered=None)]) == (None, "ff")
    assert rule.excess([result("tt"), result("ff", recovered=None)]) == size.FAILED_EXCESS


def test_rule_with_no_corner_to_hold_at_fails():
    with pytest.raises(size.SizeError):
        size.rule("hot_trip").worst([result("tt")])


# drift flag

def untrimmed(**changes):
    found = {"tt": 4.0, "ff": 3.8, "ss": 4.2, "fs": 4.1, "sf": 3.9}
    found.update(changes)
    return found


def test_drift_flag_just_past_limit():
    assert size.drift_flags(untrimmed(ff=3.499)) == [("ff", pytest.approx(-0.501))]
    assert size.drift_flags(untrimmed(ss=4.501)) == [("ss", pytest.approx(0.501))]


def test_drift_flag_just_inside_limit():
    assert size.drift_flags(untrimmed(ff=3.501, ss=4.499)) == []


def test_drift_flag_names_every_corner_past():
    flagged = size.drift_flags(untrimmed(sf=3.2, fs=4.9))
    assert [name for name, _ in flagged] == ["fs", "sf"]


def test_drift_flag_failed_trip_is_flagged():
    assert size.drift_flags(untrimmed(fs=None)) == [("fs", None)]


def test_drift_flag_needs_every_process_corner():
    found = untrimmed()
    del found["sf"]
    with pytest.raises(size.SizeError):
        size.drift_flags(found)


def test_drift_flag_needs_typical():
    with pytest.raises(size.SizeError):
        size.drift_flags(untrimmed(tt=None))


def test_add_drift_measures_from_typical():
    hot = result("ss_hot", temp=125.0)
    del hot["drift_v"], hot["untrimmed_v"]
    found = size.add_drift([result("tt", untrimmed_v=4.0), result("ss", untrimmed_v=4.3), hot])
    assert found[1]["drift_v"] == pytest.approx(0.3)
    assert "drift_v" not in found[2]


# big-FET window

@pytest.mark.parametrize("order", [1, -1])
def test_window_takes_greatest_peak(order):
    results = [result("ss_hot", temp=125.0, peak_a=5.75), result("tt", peak_a=5.5)][::order]
    peak, _, met = size.window(results)
    assert peak == (5.75, "ss_hot")
    assert not met


@pytest.mark.parametrize("order", [1, -1])
def test_window_takes_least_plateau_margin(order):
    results = [result("ff_cold", temp=-40.0, plateau_low=3.94, hold_v=3.85), result("tt", plateau_low=4.5)][::order]
    _, chatter, met = size.window(results)
    assert chatter == (pytest.approx(0.09), "ff_cold")
    assert not met


@pytest.mark.parametrize("order", [1, -1])
def test_window_met_inside_both_edges(order):
    results = [result("ss_hot", temp=125.0, peak_a=5.69), result("ff_cold", temp=-40.0, plateau_low=3.96, hold_v=3.85)][::order]
    assert size.window(results)[2]


def test_window_fails_on_failed_peak():
    assert not size.window([result("tt", peak_b=None)])[2]


# knobs

def test_knob_snaps_to_grid_and_range():
    knob = size.Knob("r_s_l", "r_s", ("l",), 60.0, 600.0, 2.0)
    assert knob.snap(177.1) == 178.0
    assert knob.snap(10.0) == 60.0
    assert knob.snap(1e4) == 600.0


def test_whole_knob_writes_scaled_width():
    knob = size.STEPS["big"][0]
    sizes = sizing.load()
    found = size.apply(sizes, size.STEPS["big"], {"big_fingers": 43.4, "driver_fingers": 4})
    assert found["big"]["w"] == 860.0
    assert knob.read(found) == 43


def test_choice_knob_refuses_unknown_model():
    with pytest.raises(size.SizeError):
        size.STEPS["leakage"][0].snap("nokit_pfet")


def test_apply_needs_every_knob():
    with pytest.raises(size.SizeError):
        size.apply(sizing.load(), size.STEPS["rc"], {"r_t_l": 50.0})


def test_apply_leaves_the_input_alone():
    sizes = sizing.load()
    size.apply(sizes, size.STEPS["rc"], {"r_t_l": 50.0, "c_t_side": 30.0})
    assert sizes == sizing.load()


def test_normalise_splits_long_resistors():
    sizes = size.normalise(sizing.load())
    for entry in size.SEGMENTED:
        assert sizes[entry]["l"] / sizes[entry]["segments"] <= size.SEGMENT_UM


def test_knob_read_of_missing_entry_fails():
    sizes = sizing.load()
    del sizes["big"]
    with pytest.raises(size.SizeError):
        size.STEPS["big"][0].read(sizes)


# hand seeds

@pytest.mark.parametrize("step", sorted(size.STEPS))
def test_hand_seed_gives_every_knob(step):
    sizes, table, corners = size.normalise(sizing.load()), hand.Table(), hand.corners()
    seed = size.SEEDS[step](sizes, table, corners)
    assert set(seed) == {knob.name for knob in size.STEPS[step]}
    size.apply(sizes, size.STEPS[step], seed)


def test_big_seed_meets_clamp_voltage_at_weakest_corner():
    sizes, table, corners = size.normalise(sizing.load()), hand.Table(), hand.corners()
    seed = size.seed_big(sizes, table, corners)
    trial = size.apply(sizes, size.STEPS["big"], seed)
    worst = max(hand.Clamp(trial, table, corner).clamp_voltage() for corner in corners)
    assert worst <= hand.CLAMP_MAX_V


def centring(sizes, table, typical, seed, value):
    trial = size.apply(sizes, size.STEPS["leakage"], {**seed, "lsb_ratio": value})
    return hand.Clamp(trial, table, typical).trip()[0] - size.evaluate.TARGET_V


def test_centred_trim_unit_takes_nearer_grid_point():
    sizes, table = size.normalise(sizing.load()), hand.Table()
    typical = next(corner for corner in hand.corners() if corner.name == "tt")
    seed = size.current(sizes, size.STEPS["leakage"])
    knob = size.KNOBS["lsb_ratio"]
    value = knob.snap(size._centred(sizes, table, typical, seed)["lsb_ratio"])
    misses = {point: abs(centring(sizes, table, typical, seed, point)) for point in (value - knob.step, value, value + knob.step)}
    print("centred trim unit: " + ", ".join(f"{point:.4f} misses by {miss * 1e3:.1f} mV" for point, miss in misses.items()))
    assert misses[value] == min(misses.values())


@pytest.mark.parametrize("target", [0.0, 100.0])
def test_centred_trim_unit_without_crossing_gives_none(monkeypatch, target):
    sizes, table = size.normalise(sizing.load()), hand.Table()
    typical = next(corner for corner in hand.corners() if corner.name == "tt")
    monkeypatch.setattr(size.evaluate, "TARGET_V", target)
    print(f"centred trim unit for a {target:g} V trip")
    assert size._centred(sizes, table, typical, size.current(sizes, size.STEPS["leakage"])) is None


# search

def bowl(params, number):
    return (params["r_t_l"] - 90.0) ** 2 / 1e3 + (params["c_t_side"] - 17.5) ** 2 / 10


def test_search_repeats_with_fixed_seed():
    start = [{"r_t_l": 68.0, "c_t_side": 22.0}]
    first = size.search(size.STEPS["rc"], bowl, 12, 7, start)
    second = size.search(size.STEPS["rc"], bowl, 12, 7, start)
    assert first == second
    assert first[2][0] == bowl({"r_t_l": 68.0, "c_t_side": 22.0}, 0)


def test_search_keeps_best_start_when_sampler_does_worse():
    start = [{"r_t_l": 90.0, "c_t_side": 17.5}]
    best, value, _ = size.search(size.STEPS["rc"], bowl, 3, 7, start)
    assert best == {"r_t_l": 90.0, "c_t_side": 17.5}
    assert value == 0


def test_search_needs_a_trial():
    with pytest.raises(size.SizeError):
        size.search(size.STEPS["rc"], bowl, 0, 7)


# command line

def test_missing_sizes_entry_fails(tmp_path, capsys):
    text = sizing.SIZES.read_text()
    start = text.index("[big]")
    end = text.index("[", start + 1)
    path = tmp_path / "sizes.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(sizing.SizesError):
        sizing.load(path)
    assert size.main(["--sizes", str(path), "--out", str(tmp_path / "out.toml"), "--report", str(tmp_path / "r.rst"),
                      "--runs", str(tmp_path / "runs"), "--trials", "1"]) == 2
    assert "[big] is missing" in capsys.readouterr().err
    assert not (tmp_path / "out.toml").exists()


def test_wrong_kit_is_refused(tmp_path, capsys):
    assert size.main(["--kit", "nokit", "--out", str(tmp_path / "out.toml"), "--runs", str(tmp_path / "runs")]) == 2
    assert "nokit" in capsys.readouterr().err


def test_unknown_step_is_refused(tmp_path, capsys):
    assert size.main(["--steps", "rc,gate", "--out", str(tmp_path / "out.toml"), "--runs", str(tmp_path / "runs")]) == 2
    assert "gate" in capsys.readouterr().err


# report

def test_report_names_flagged_corners():
    sizes = sizing.load()
    text = size.render_report(sizes, [result("tt"), result("ss_hot", temp=125.0)], [("ss", 0.61)], "liptrim size", ["rc"])
    assert "ss (+0.610 V)" in text
    assert "do not edit" in text


def test_report_says_when_nothing_is_flagged():
    text = size.render_report(sizing.load(), [result("tt"), result("ss_hot", temp=125.0)], [], "liptrim size", ["rc"])
    assert "No process corner" in text


def test_sizes_written_read_back_equal(tmp_path):
    sizes = size.normalise(sizing.load())
    path = tmp_path / "sizes.toml"
    path.write_text(sizing.dump(sizes, ["Generated by a test"]))
    assert sizing.load(path) == sizes


def test_relative_knob_follows_its_base():
    sizes = sizing.load()
    found = size.apply(sizes, size.STEPS["leakage"], {**size.current(sizes, size.STEPS["leakage"]),
                                                      "r_s_l": 200.0, "lsb_ratio": 0.05, "hysteresis_ratio": 0.2})
    assert found["r_s"]["l"] == 200.0
    assert found["r_lsb"]["l"] == pytest.approx(10.0)
    assert found["r_h"]["l"] == pytest.approx(40.0)
    assert size.KNOBS["lsb_ratio"].read(found) == pytest.approx(0.05)


def test_leakage_seed_centres_trip_by_hand():
    sizes, table, corners = size.normalise(sizing.load(sizing.START)), hand.Table(), hand.corners()
    seed = size.seed_leakage(sizes, table, corners)
    trial = size.apply(sizes, size.STEPS["leakage"], seed)
    typical = next(corner for corner in corners if corner.name == "tt")
    trip, _ = hand.Clamp(trial, table, typical).trip()
    print(f"leakage seed: hand trip {trip:.3f} V at tt and code 8")
    # the grid of the trim-unit knob moves the trip by up to half a grid step
    assert trip == pytest.approx(4.0, abs=0.03)
