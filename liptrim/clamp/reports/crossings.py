"""Crossings and the poly temperature study"""

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from liptrim.clamp import sizes as sizing
from liptrim.kit import polytc, spice
from liptrim.kit.deck import DeckError, environment

ROOT = sizing.ROOT
RUNS = ROOT / "build" / "signoff"
SPECS = (ROOT / "signoff" / "clamp.limits.toml", ROOT / "signoff" / "clamp.toml", ROOT / "signoff" / "crossings.toml")
REPORT = ROOT / "doc" / "crossings.rst"
TEMPLATE = "crossings.rst.j2"

# each case with the rows judged there: (row printed by the run, row whose limit applies)
ROOM = (("trip", "trip"), ("trip_centre", "trip_centre"), ("leakage", "leakage"), ("reach_low", "reach_low"),
        ("reach_high", "reach_high"), ("pulse_peak", "pulse_peak"), ("pulse_recovery", "pulse_recovery"),
        ("ramp_peak", "ramp_peak"), ("pulse_hold", "pulse_hold"))
COLD = (("pulse_peak", "pulse_peak"), ("pulse_recovery", "pulse_recovery"), ("ramp_peak", "ramp_peak"),
        ("pulse_hold", "pulse_hold"), ("trip", "trip_temperature"))
HOT = COLD + (("leakage", "leakage_hot"),)
CASES = (("ss_rc_high_cold", COLD), ("ff_rc_low_hot", HOT), ("ss_rc_high", ROOM), ("ff_rc_low", ROOM),
         ("sf_rc_high", ROOM), ("sf_rc_low", ROOM), ("fs_rc_high", ROOM), ("fs_rc_low", ROOM))
LOW_RAIL = "ff_rc_low_hot_2v0"

# the poly study: each row unscaled and with each card's scaling, and the row whose limit applies
POLY_CORNERS = ("ss_cold", "ff_cold", "ss_hot", "ff_hot", "sf_hot", "fs_hot")
POLY_ROWS = (("pulse_peak", "poly_peak", "pulse_peak"), ("pulse_recovery", "poly_recovered", "pulse_recovery"),
             ("pulse_hold", "poly_hold", "pulse_hold"), ("ramp_peak", "poly_ramp", "ramp_peak"),
             ("trip", "poly_trip", "trip_temperature"), ("leakage", "poly_leak", "leakage_hot"))
HOT_ONLY = ("leakage",)
SCALINGS = ("unscaled", "older", "combined")

# The older models reference their body to 27 C, which reads 0.3% low at 25 C, and their field term differs a
# little, so a body scaled by the older card must match them within 1% at -40 and 125 C.
CHECK_SHARE = 0.01


class CrossingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Limit:
    low: float | None
    high: float | None
    unit: str
    stretch: bool
    bench: str
    figure: str

    def met(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)


def limits(paths=SPECS):
    """The limit of every row of the specification and the project's configurations."""
    found = {}
    for path in paths:
        try:
            rows = tomllib.loads(Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingError(f"can't read {path}: {error}") from None
        for row in rows:
            bench, _, name = row["figure"].partition(".")
            found[row["name"]] = Limit(row.get("min"), row.get("max"), row.get("unit", ""), bool(row.get("stretch")),
                                       bench, name)
    return found


def printed(path):
    """Every 'name = number' line of a bench's log, by name, in order."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"no bench log at {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = spice.FIGURE.match(line)
        if not match:
            continue
        word = match[2].strip()
        if not spice.NUMBER.fullmatch(word):
            raise CrossingError(f"{path} has a garbled line: {line.strip()}")
        found.setdefault(match[1], []).append(float(word))
    return found


def figure(folder, rule, corner):
    """The figures that a row reads at a corner, from its bench's log in a run folder."""
    found = printed(Path(folder) / "spec" / rule.bench / corner / "command.log")
    if rule.figure not in found:
        raise CrossingError(f"the {rule.bench} bench printed no {rule.figure} at {corner}")
    return found[rule.figure]


@dataclass(frozen=True)
class Judged:
    case: str
    row: str
    limit_row: str
    scaling: str
    values: list
    limit: Limit

    @property
    def met(self):
        return all(self.limit.met(value) for value in self.values)


def judge_cases(folder, rules):
    return [Judged(case, row, limit_row, "unscaled", figure(folder, rules[row], case), rules[limit_row])
            for case, rows in CASES for row, limit_row in rows]


def judge_poly(folder, rules):
    judged = []
    for corner in POLY_CORNERS:
        for row, scaled, limit_row in POLY_ROWS:
            if row in HOT_ONLY and not corner.endswith("_hot"):
                continue
            for scaling in SCALINGS:
                source = row if scaling == "unscaled" else f"{scaled}_{scaling}"
                judged.append(Judged(corner, row, limit_row, scaling, figure(folder, rules[source], corner), rules[limit_row]))
    return judged


def shown(values, unit):
    if unit == "A":
        return " / ".join(f"{value * 1e6:.3f} uA" for value in values)
    return " / ".join(f"{value:.3f} {unit}" for value in values)


def limit_text(limit):
    unit = limit.unit
    if limit.low is not None and limit.high is not None:
        return f"{shown([limit.low], unit)} to {shown([limit.high], unit)}"
    return f"{shown([limit.low], unit)} min" if limit.low is not None else f"{shown([limit.high], unit)} max"


def verdict(judged):
    if judged.met:
        return "met"
    return "missed (stretch)" if judged.limit.stretch else "MISSED"


def check_lines(rows):
    """The scaling check's table, and the misses of a body scaled by the older card against the older models."""
    misses = []
    for temp in (-40.0, 125.0):
        share = rows[("scaled older", temp)] / rows[("older", temp)] - 1
        if abs(share) > CHECK_SHARE:
            misses.append(f"at {temp:g} C the older card's scaling reads {share * 100:+.2f}% from the older models")
    return misses


def render(cases, poly, low_rail, check_rows, check_misses):
    engine = environment(Path(__file__).resolve().parent / "templates")
    engine.filters["shown"] = lambda judged: shown(judged.values, judged.limit.unit)
    engine.filters["verdict"] = verdict
    engine.filters["limit"] = limit_text
    poly_table = {}
    for judged in poly:
        poly_table.setdefault((judged.case, judged.row), {})[judged.scaling] = judged
    trip_range = {}
    for scaling in SCALINGS:
        trips = [value for judged in poly if judged.row == "trip" and judged.scaling == scaling for value in judged.values]
        trip_range[scaling] = (min(trips), max(trips))
    return engine.get_template(TEMPLATE).render(cases=cases, poly=poly_table, low_rail=low_rail, low_rail_corner=LOW_RAIL, trip_range=trip_range,
                                                poly_misses=[judged for judged in poly if not judged.met],
                                                case_misses=[judged for judged in cases if not judged.met], temps=(-40.0, 25.0, 125.0),
                                                check=check_rows, check_misses=check_misses, share=CHECK_SHARE,
                                                case_names=[name for name, _ in CASES], poly_corners=POLY_CORNERS)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m liptrim.clamp.reports.crossings", description="write doc/crossings.rst from make crossings")
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--out", default=str(REPORT))
    args = parser.parse_args(argv)
    runs = Path(args.runs)
    try:
        rules = limits()
        cases = judge_cases(runs / "crossings.cases", rules)
        low_rail = figure(runs / "crossings.low_rail", rules["leakage"], LOW_RAIL)
        poly = judge_poly(runs / "crossings.poly", rules)
        print("crossings: running the scaling check of one resistor")
        check_rows = polytc.check()
        check_misses = check_lines(check_rows)
        text = render(cases, poly, low_rail, check_rows, check_misses)
    except (CrossingError, polytc.CardError, DeckError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    missed = [judged for judged in cases + poly if not judged.met and not judged.limit.stretch]
    stretch = [judged for judged in cases + poly if not judged.met and judged.limit.stretch]
    for judged in missed + stretch:
        print(f"crossings: {judged.case} {judged.row} ({judged.scaling}) {shown(judged.values, judged.limit.unit)} "
              f"against {limit_text(judged.limit)}: {verdict(judged)}")
    for miss in check_misses:
        print(f"crossings: scaling check: {miss}")
    print(f"crossings: wrote {args.out}, {len(missed)} row(s) missed, {len(stretch)} stretch row(s) missed")
    return 1 if missed or check_misses else 0


if __name__ == "__main__":
    sys.exit(main())
