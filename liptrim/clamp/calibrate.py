"""Trim calibrator"""

import argparse
import math
import sys

from liptrim.clamp import hand
from liptrim.clamp import sizes as sizing
from liptrim.clamp.trimcode import CODES, UNTRIMMED_CODE, CalibrationError, pins

TARGET_V = 4.0
MEASURED_CODES = (0, UNTRIMMED_CODE, CODES - 1)


def nearest(trip_8, step, target=TARGET_V):
    """The code whose trip lies nearest the target on a straight trim line, clipped to 0 to 15."""
    code = UNTRIMMED_CODE + math.floor((trip_8 - target) / step + 0.5)
    return min(max(code, 0), CODES - 1)


def _trip(trips, code):
    value = trips.get(code) if isinstance(trips, dict) else None
    if value is None:
        raise CalibrationError(f"there is no trip at code {code}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CalibrationError(f"the trip at code {code} is not a number: {value!r}")
    return float(value)


def design_step():
    """The trim step of the committed sizes by hand at tt and 25 C, code 8 (about 55 mV)."""
    typical = [corner for corner in hand.corners() if corner.name == "tt"]
    if not typical:
        raise CalibrationError("the limits file has no tt corner to take the design step from")
    return hand.Clamp(sizing.load(), hand.Table(), typical[0]).step()


def calibrate(trips, step_v, target=TARGET_V):
    """The code for one sample from its trips at codes 0, 8 and 15 (a dict by code) and the design step.

    The sample's own step is the fall from code 0 to code 15 over 15 codes. The calibrator refuses a step
    of zero, a trip at code 15 above the one at code 0, a step below half the design step, and an untrimmed
    trip outside the range of codes 0 to 15.
    """
    if not isinstance(step_v, (int, float)) or not step_v > 0 or not math.isfinite(step_v):
        raise CalibrationError(f"the design step {step_v!r} is not a positive number")
    highest, untrimmed, lowest = (_trip(trips, code) for code in MEASURED_CODES)
    step = (highest - lowest) / (CODES - 1)
    if step == 0:
        raise CalibrationError(f"the step is zero: codes 0 and 15 both trip at {highest:.4f} V")
    if step < 0:
        raise CalibrationError(f"the trips do not fall with the code: {highest:.4f} V at code 0 and {lowest:.4f} V "
                               f"at code {CODES - 1}")
    if step < step_v / 2:
        raise CalibrationError(f"the step of {step * 1e3:.2f} mV is below half the design step of {step_v * 1e3:.2f} mV")
    if not lowest <= untrimmed <= highest:
        raise CalibrationError(f"the untrimmed trip of {untrimmed:.4f} V lies outside the range of codes 0 to "
                               f"{CODES - 1}, {lowest:.4f} to {highest:.4f} V")
    return nearest(untrimmed, step, target)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="liptrim calibrate", description="choose the trim code nearest 4.0 V")
    parser.add_argument("trips", nargs=3, metavar="TRIP", help="the trips in V at codes 0, 8 and 15, in that order")
    parser.add_argument("--design-step", type=float, help="the design step in V (default: by hand at tt)")
    args = parser.parse_args(argv)
    try:
        trips = {}
        for code, word in zip(MEASURED_CODES, args.trips):
            try:
                trips[code] = float(word)
            except ValueError:
                raise CalibrationError(f"the trip at code {code} is not a number: {word!r}") from None
        step = design_step() if args.design_step is None else args.design_step
        code = calibrate(trips, step)
    except CalibrationError as error:
        print(f"calibrate: refused: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(" ".join(f"trim{bit}={level}" for bit, level in enumerate(pins(code))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
