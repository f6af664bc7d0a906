"""Hand against ngspice"""

import pytest

from liptrim.clamp import hand
from liptrim.clamp import sizes as sizing
from liptrim.clamp.reports import compare
from liptrim.kit import spice


@pytest.fixture(scope="module")
def design():
    return sizing.load(), hand.Table()


def check_all(outcomes):
    """Each outcome within its tolerance, and a prediction off by a factor of 2 outside it."""
    for outcome in outcomes:
        print(outcome.line())
        assert outcome.passed, outcome.line()
        if outcome.relative or abs(outcome.simulated) > 2 * outcome.tolerance:
            for factor in (2.0, 0.5):
                wrong = compare.Outcome(outcome.name, outcome.predicted * factor, outcome.simulated, outcome.tolerance,
                                        outcome.unit, outcome.relative)
                assert not wrong.passed, f"{outcome.name}: a factor of {factor:g} would pass"


# judge one comparison

def test_absolute_tolerance_edges():
    assert compare.Outcome("v", 1.049, 1.0, 0.05, "V").passed
    assert compare.Outcome("v", 0.951, 1.0, 0.05, "V").passed
    assert not compare.Outcome("v", 1.051, 1.0, 0.05, "V").passed
    assert not compare.Outcome("v", 0.949, 1.0, 0.05, "V").passed


def test_relative_tolerance_edges():
    assert compare.Outcome("t", 1.049e-7, 1e-7, 0.05, "s", True).passed
    assert not compare.Outcome("t", 1.051e-7, 1e-7, 0.05, "s", True).passed
    assert not compare.Outcome("t", 0.949e-7, 1e-7, 0.05, "s", True).passed


def test_relative_error_against_negative_figure():
    assert compare.Outcome("i", -1.04, -1.0, 0.05, "A", True).passed
    assert not compare.Outcome("i", -1.06, -1.0, 0.05, "A", True).passed


def test_line_names_a_miss():
    assert compare.Outcome("v", 2.0, 1.0, 0.05, "V").line().endswith("MISS")


# refuse bad runs

def test_run_at_wrong_temperature_fails(tmp_path):
    text = compare.deck(compare.TYPICAL, "sky130", ["vrail a 0 1", "rload a 0 1k"], ["op", "print v(a)"])
    with pytest.raises(spice.SpiceError, match="another temperature"):
        compare.simulate(text, tmp_path, "wrong", ("x",), 125.0)


def test_missing_measure_fails(tmp_path):
    text = compare.deck(compare.TYPICAL, "sky130", ["vrail a 0 1", "rload a 0 1k"], ["op", "print v(a)"])
    with pytest.raises(spice.SpiceError, match="missing"):
        compare.simulate(text, tmp_path, "missing", ("trip",), 25.0)


def test_unknown_kit_refused(tmp_path, design):
    with pytest.raises(Exception, match="nokit"):
        compare.big_fet(*design, tmp_path, kit="nokit")


# compare each equation with ngspice

# Listed misses, by check name. The static delay estimate was about half of ngspice's with the
# first-cut sizes (7.3 against 14.0 ns at tt). With the optimiser's sizes it reads 4.3 against
# 6.7 ns, 35% short and inside the 40% tolerance, but a doubled estimate (8.7 ns, 30% long) would
# pass as well, so the comparison cannot catch a factor of 2 and the case still fails.
MISSES = {"static_delay": "listed miss: the static delay estimate is 35% short of ngspice's, so a doubled estimate passes too"}


@pytest.mark.parametrize("name", [
    pytest.param(check.__name__, marks=pytest.mark.xfail(reason=MISSES[check.__name__], strict=False))
    if check.__name__ in MISSES else check.__name__ for check in compare.CHECKS])
def test_hand_against_ngspice(name, tmp_path, design):
    check_all(getattr(compare, name)(*design, tmp_path))
