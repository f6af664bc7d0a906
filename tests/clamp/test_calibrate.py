"""Trim calibrator tests"""

import math

import pytest

from liptrim.clamp import calibrate

STEP = 0.06
DESIGN = 0.055


def line(untrimmed, step=STEP):
    """Trips at codes 0, 8 and 15 on a straight trim line through the untrimmed trip."""
    return {0: untrimmed + 8 * step, 8: untrimmed, 15: untrimmed - 7 * step}


# choose the code

@pytest.mark.parametrize("offset, code", [(0.49, 8), (0.51, 9), (-0.49, 8), (-0.51, 7)])
def test_half_a_step_from_the_target(offset, code):
    print(f"untrimmed trip {offset:+} steps from 4.0 V")
    assert calibrate.calibrate(line(4.0 + offset * STEP), DESIGN) == code


def test_code_follows_the_sample_own_step():
    print("the same untrimmed trip with two sample steps")
    assert calibrate.calibrate(line(4.1, step=0.05), DESIGN) == 10
    assert calibrate.calibrate(line(4.1, step=0.09), DESIGN) == 9


@pytest.mark.parametrize("untrimmed, code", [(4.0 + 7.4 * STEP, 15), (4.0 + 7.6 * STEP, 15), (4.0 + 9.0 * STEP, 15),
                                             (4.0 - 8.4 * STEP, 0), (4.0 - 9.0 * STEP, 0)])
def test_code_clipped_to_the_range(untrimmed, code):
    print(f"untrimmed trip {untrimmed:.3f} V")
    assert calibrate.calibrate(line(untrimmed), DESIGN) == code


def test_nearest_rounds_half_up():
    print("a trip exactly half a step above the target")
    assert calibrate.nearest(4.03, 0.06) == 9
    assert calibrate.nearest(3.97, 0.06) == 8


# refuse

def test_zero_step_refused():
    print("codes 0 and 15 at the same trip")
    with pytest.raises(calibrate.CalibrationError, match="step is zero"):
        calibrate.calibrate({0: 3.95, 8: 3.95, 15: 3.95}, DESIGN)


def test_rising_trips_refused():
    print("code 15 a little above code 0")
    with pytest.raises(calibrate.CalibrationError, match="do not fall"):
        calibrate.calibrate({0: 3.95, 8: 3.952, 15: 3.9501}, DESIGN)


def test_step_just_below_half_the_design_step_refused():
    print("a step of 27.4 mV against half of 55 mV")
    with pytest.raises(calibrate.CalibrationError, match="below half the design step"):
        calibrate.calibrate(line(4.0, step=0.0274), DESIGN)
    assert calibrate.calibrate(line(4.0, step=0.0276), DESIGN) == 8


@pytest.mark.parametrize("trips, refused", [
    ({0: 4.5, 8: 4.5001, 15: 3.6}, True), ({0: 4.5, 8: 4.4999, 15: 3.6}, False),
    ({0: 4.5, 8: 3.5999, 15: 3.6}, True), ({0: 4.5, 8: 3.6001, 15: 3.6}, False)])
def test_untrimmed_trip_just_outside_the_range_refused(trips, refused):
    print(f"untrimmed trip {trips[8]} V between {trips[15]} and {trips[0]} V")
    if refused:
        with pytest.raises(calibrate.CalibrationError, match="outside the range of codes 0 to 15"):
            calibrate.calibrate(trips, DESIGN)
    else:
        assert 0 <= calibrate.calibrate(trips, DESIGN) <= 15


@pytest.mark.parametrize("trips, words", [
    ({0: 4.5, 15: 3.6}, "no trip at code 8"), ({0: 4.5, 8: None, 15: 3.6}, "no trip at code 8"),
    ({8: 4.0, 15: 3.6}, "no trip at code 0"), ({0: 4.5, 8: 4.0}, "no trip at code 15"),
    ({0: 4.5, 8: "4.0", 15: 3.6}, "not a number"), ({0: 4.5, 8: math.nan, 15: 3.6}, "not a number"),
    ({0: math.inf, 8: 4.0, 15: 3.6}, "not a number"), ({0: 4.5, 8: True, 15: 3.6}, "not a number"),
    (None, "no trip at code 0"), ([4.5, 4.0, 3.6], "no trip at code 0")])
def test_missing_or_garbled_trip_refused(trips, words):
    print(f"trips {trips}")
    with pytest.raises(calibrate.CalibrationError, match=words):
        calibrate.calibrate(trips, DESIGN)


@pytest.mark.parametrize("step", [0, -0.055, math.nan, None, "0.055"])
def test_bad_design_step_refused(step):
    print(f"design step {step!r}")
    with pytest.raises(calibrate.CalibrationError, match="design step"):
        calibrate.calibrate(line(4.0), step)


def test_design_step_by_hand():
    print("design step of the committed sizes")
    assert 0.04 < calibrate.design_step() < 0.08


# map the code to the pins

PINS = {0: (0, 0, 0, 0), 1: (1, 0, 0, 0), 2: (0, 1, 0, 0), 3: (1, 1, 0, 0), 4: (0, 0, 1, 0), 5: (1, 0, 1, 0),
        6: (0, 1, 1, 0), 7: (1, 1, 1, 0), 8: (0, 0, 0, 1), 9: (1, 0, 0, 1), 10: (0, 1, 0, 1), 11: (1, 1, 0, 1),
        12: (0, 0, 1, 1), 13: (1, 0, 1, 1), 14: (0, 1, 1, 1), 15: (1, 1, 1, 1)}


@pytest.mark.parametrize("code", range(16))
def test_pins_of_every_code(code):
    print(f"pins of code {code}")
    assert calibrate.pins(code) == PINS[code]


@pytest.mark.parametrize("code", [-1, 16, 8.0, True, "8", None])
def test_pins_of_a_bad_code_refused(code):
    print(f"pins of {code!r}")
    with pytest.raises(calibrate.CalibrationError, match="not a whole number"):
        calibrate.pins(code)


# run the command

def test_command_prints_code_and_pins(capsys):
    print("liptrim calibrate on the tt trips")
    capsys.readouterr()
    assert calibrate.main(["4.51206", "4.03524", "3.62431", "--design-step", "0.055"]) == 0
    assert capsys.readouterr().out.splitlines() == ["code = 9", "trim0=1 trim1=0 trim2=0 trim3=1"]


@pytest.mark.parametrize("words, said", [(["4.5", "four", "3.6"], "not a number"), (["3.6", "4.0", "4.5"], "do not fall")])
def test_command_refuses_with_status_1(capsys, words, said):
    print(f"liptrim calibrate {' '.join(words)}")
    capsys.readouterr()
    assert calibrate.main([*words, "--design-step", "0.055"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and said in captured.err
