"""Fixed-count bisection"""

import math

import pytest

from liptrim.kit.bisect import BisectError, bisect, count


def threshold_trial(edge, below_passes=True):
    """Passes below edge (or above it), with the value itself as the figure."""
    calls = []

    def trial(value):
        calls.append(value)
        return (value < edge) == below_passes, value
    return trial, calls


@pytest.mark.parametrize("edge", [3.4567, 3.0001, 4.4999])
def test_linear_bracket_holds_the_edge_within_tolerance(edge):
    print(f"edge at {edge} V between 3.0 and 4.5 V to 10 mV")
    trial, calls = threshold_trial(edge)
    found = bisect(trial, 3.0, 4.5, 0.01)
    assert found.low <= edge <= found.high
    assert found.high - found.low <= 0.01
    assert found.low_passes and found.trials == len(calls) == count(3.0, 4.5, 0.01) + 2


def test_tolerance_just_met_and_just_missed_by_the_count():
    print("a 1.28 V bracket: 7 steps reach exactly 10 mV, 1 mV less needs one more")
    assert count(3.0, 4.28, 0.01) == 7
    assert count(3.0, 4.28, 0.0099) == 8


@pytest.mark.parametrize("edge", [150e-9, 1.234e-6, 19e-6])
def test_log_bracket_holds_the_edge_within_five_percent(edge):
    print(f"edge at {edge} s between 100 ns and 20 us, passing above it")
    trial, _ = threshold_trial(edge, below_passes=False)
    found = bisect(trial, 100e-9, 20e-6, 1.05, scale="log")
    assert found.low <= edge <= found.high
    assert found.high / found.low <= 1.05
    assert not found.low_passes


def test_log_count_just_inside_and_past_the_ratio():
    print("ratio 200 to 5%: 7 steps; to 2.3%: 8 steps")
    assert count(100e-9, 20e-6, 1.05, "log") == 7
    assert 200 ** (1 / 2 ** 7) <= 1.05 < 200 ** (1 / 2 ** 6)
    assert count(100e-9, 20e-6, 1.023, "log") == 8


@pytest.mark.parametrize("edge, outcome", [(2.0, "fails at both ends"), (5.0, "passes at both ends")])
def test_bracket_that_does_not_straddle_is_refused_with_both_figures(edge, outcome):
    print(f"edge at {edge} V outside 3.0 to 4.5 V")
    trial, _ = threshold_trial(edge)
    with pytest.raises(BisectError, match=outcome) as error:
        bisect(trial, 3.0, 4.5, 0.01, describe=lambda value: f"{value:g} V")
    assert "3 V (3)" in str(error.value) and "4.5 V (4.5)" in str(error.value)


@pytest.mark.parametrize("low, high, tolerance, scale", [(4.5, 3.0, 0.01, "linear"), (3.0, 4.5, 0.0, "linear"),
                                                         (0.0, 1e-6, 1.05, "log"), (1e-7, 2e-5, 1.0, "log"),
                                                         (1.0, 2.0, 0.1, "cubic")])
def test_garbled_bracket_is_refused(low, high, tolerance, scale):
    print(f"bracket {low} to {high}, tolerance {tolerance}, scale {scale}")
    with pytest.raises(BisectError):
        count(low, high, tolerance, scale)


def test_a_failing_trial_stops_the_search():
    print("a trial that raises")

    def trial(value):
        if value > 3.5:
            raise RuntimeError("ngspice failed")
        return True, value
    with pytest.raises(RuntimeError, match="ngspice failed"):
        bisect(trial, 3.0, 4.5, 0.01)
    assert math.isfinite(count(3.0, 4.5, 0.01))
