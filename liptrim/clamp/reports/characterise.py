"""Characterisation summary and cross-checks"""

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from liptrim.clamp import sizes as sizing

RUNS = sizing.ROOT / "build" / "signoff"
BENCHES = ("dc", "steps", "pulsed_iv", "operating_rail", "power_up")
COLUMNS = ["row", "where", "value", "unit", "netlist"]

# each figure's worst: the least or the greatest over the corners
WORST = {"tlp_v_500ma": max, "tlp_v_1a": max, "tlp_v_2a": max, "tlp_r_on": max, "tlp_i_6v": min,
         "release_top": min, "power_up_min": max}

# The pulsed I-V from 0 V and the DC up sweep both read the big FET with its gate at the rail, so the current
# at 5 V must agree within 5%, which the linear reading between the 0.4 and 0.5 A pulses leaves room for.
TLP_SHARE = 0.05
TLP_VOLTS = 5.0
TLP_WHERE = "tt temp=25.0"

# The steps bench's slow ramp and the DC sweep read the same trip at code 8, the sweep on a 10 mV grid.
TRIP_V = 0.010
TRIP_CODE = 8
TRIP_WHERE = "tt temp=125.0"


class CharacteriseError(RuntimeError):
    pass


def read_values(path):
    """The rows of a values.csv as {row: {where: [values in order]}}, every value a finite number."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacteriseError(f"can't read {path}: {error.strerror}") from None
    reader = csv.reader(text.splitlines())
    if next(reader, None) != COLUMNS:
        raise CharacteriseError(f"{path} has not the columns {','.join(COLUMNS)}")
    found = {}
    for number, words in enumerate(reader, start=2):
        if len(words) != len(COLUMNS):
            raise CharacteriseError(f"{path} line {number} has {len(words)} fields, not {len(COLUMNS)}")
        try:
            value = float(words[2])
        except ValueError:
            raise CharacteriseError(f"{path} line {number}: {words[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise CharacteriseError(f"{path} line {number}: {words[2]!r} is not finite")
        found.setdefault(words[0], {}).setdefault(words[1], []).append(value)
    return found


def read_all(folder=RUNS):
    values = {}
    for bench in BENCHES:
        for row, places in read_values(Path(folder) / f"characterise.sim.{bench}" / "spec" / "values.csv").items():
            values.setdefault(row, {}).update(places)
    return values


def pick(values, row, where, count=None):
    if row not in values or where not in values[row]:
        raise CharacteriseError(f"no figure of {row} at {where}")
    found = values[row][where]
    if count is not None and len(found) != count:
        raise CharacteriseError(f"{row} at {where} has {len(found)} values, not {count}")
    return found


@dataclass(frozen=True)
class Comparison:
    name: str
    first: float
    second: float
    difference: float
    limit: float
    relative: bool

    @property
    def met(self):
        return abs(self.difference) <= self.limit


def tlp_current_at(points_a, points_v, volts):
    """Current at which the curve first rises through volts."""
    for (i0, v0), (i1, v1) in zip(zip(points_a, points_v), zip(points_a[1:], points_v[1:])):
        if v0 < volts <= v1:
            return i0 + (volts - v0) * (i1 - i0) / (v1 - v0)
    raise CharacteriseError(f"the pulsed I-V never rises through {volts:g} V")


def comparisons(values):
    """The pulsed I-V against the DC sweep, and the steps bench against the DC sweep's trip."""
    amps, volts = pick(values, "tlp_point_a", TLP_WHERE), pick(values, "tlp_point_v", TLP_WHERE)
    if len(amps) != len(volts) or len(amps) % 2:
        raise CharacteriseError(f"the pulsed I-V at {TLP_WHERE} has {len(amps)} currents and {len(volts)} voltages")
    half = len(amps) // 2
    pulsed = tlp_current_at(amps[half:], volts[half:], TLP_VOLTS)
    swept = pick(values, "dc_i_5v", TLP_WHERE, 1)[0]
    trips = pick(values, "trim_curve", TRIP_WHERE, 16)
    crossing = pick(values, "dc_trip", TRIP_WHERE, 1)[0]
    return [Comparison(f"current at {TLP_VOLTS:g} V, pulsed I-V from 0 V against the DC sweep, {TLP_WHERE}",
                       pulsed, swept, (pulsed - swept) / swept, TLP_SHARE, True),
            Comparison(f"trip at code {TRIP_CODE}, steps bench against the DC sweep, {TRIP_WHERE}",
                       trips[TRIP_CODE], crossing, trips[TRIP_CODE] - crossing, TRIP_V, False)]


def worst_lines(values):
    lines = []
    for row, choose in WORST.items():
        if row not in values:
            raise CharacteriseError(f"no figure of {row}")
        place, value = choose(((where, value) for where, found in values[row].items() for value in found),
                              key=lambda item: item[1])
        lines.append(f"characterise: {row} worst {value:.5g} at {place}")
    return lines


def comparison_line(item):
    gap = f"{item.difference * 100:+.2f}% (limit {item.limit * 100:g}%)" if item.relative else \
        f"{item.difference * 1e3:+.1f} mV (limit {item.limit * 1e3:g} mV)"
    return f"characterise: {item.name}: {item.first:.5g} and {item.second:.5g}, {gap}, {'met' if item.met else 'MISSED'}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m liptrim.clamp.reports.characterise",
                                     description="print the characterisation's worst figures and compare its benches")
    parser.add_argument("--runs", default=str(RUNS))
    args = parser.parse_args(argv)
    try:
        values = read_all(args.runs)
        for line in worst_lines(values):
            print(line)
        found = comparisons(values)
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for item in found:
        print(comparison_line(item))
    missed = [item for item in found if not item.met]
    if missed:
        print(f"characterise: {len(missed)} comparison(s) missed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
