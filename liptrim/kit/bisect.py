"""Bisection with a fixed count of steps"""

import math
from dataclasses import dataclass


class BisectError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bracket:
    """The last bracket: low and high with their outcomes, and the figure read at each."""
    low: float
    high: float
    low_passes: bool
    low_figure: float
    high_figure: float
    trials: int


def count(low, high, tolerance, scale="linear"):
    """Steps that narrow the bracket to tolerance: an absolute width, or on the log scale a ratio above 1."""
    if scale == "log":
        if not (0 < low < high and tolerance > 1):
            raise BisectError(f"a log bisection needs 0 < low < high and a ratio above 1, not {low:g}, {high:g}, {tolerance:g}")
        span = math.log(high / low) / math.log(tolerance)
    elif scale == "linear":
        if not (low < high and tolerance > 0):
            raise BisectError(f"a bisection needs low < high and a positive tolerance, not {low:g}, {high:g}, {tolerance:g}")
        span = (high - low) / tolerance
    else:
        raise BisectError(f"no bisection scale {scale!r}")
    return max(0, math.ceil(math.log2(span))) if span > 1 else 0


def bisect(trial, low, high, tolerance, scale="linear", describe=str):
    """Narrow [low, high] to tolerance about the point where trial's outcome changes.

    trial(value) returns (passes, figure). The two ends must have different outcomes, or the bracket is refused
    with both ends' figures; describe(value) words a value for that message. The count of steps is fixed by the
    bracket and the tolerance before the first trial.
    """
    steps = count(low, high, tolerance, scale)
    low_passes, low_figure = trial(low)
    high_passes, high_figure = trial(high)
    if low_passes == high_passes:
        outcome = "passes" if low_passes else "fails"
        raise BisectError(f"the bracket does not straddle the condition: it {outcome} at both ends, "
                          f"{describe(low)} ({low_figure:.4g}) and {describe(high)} ({high_figure:.4g})")
    for _ in range(steps):
        middle = math.sqrt(low * high) if scale == "log" else (low + high) / 2
        passes, figure = trial(middle)
        if passes == low_passes:
            low, low_figure = middle, figure
        else:
            high, high_figure = middle, figure
    return Bracket(low, high, low_passes, low_figure, high_figure, steps + 2)
