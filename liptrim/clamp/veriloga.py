"""Verilog-A model of the clamp"""

import argparse
import csv
import json
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, least_squares

from liptrim.clamp import hand
from liptrim.clamp import sizes as sizing
from liptrim.clamp.decks import render
from liptrim.kit.deck import DeckError, number
from liptrim.kit.table import Corner

ROOT = sizing.ROOT
TABLE = ROOT / "views" / "clamp_va.csv"
MODEL = ROOT / "views" / "clamp.va"
FIT_RUNS = ROOT / "build" / "signoff" / "veriloga.sim.model_fit" / "spec" / "model_fit"
CHECK_RUNS = ROOT / "build" / "signoff" / "veriloga.sim.model" / "spec" / "model"
RUN_FILE = "figures.json"

# fitted cases: the model's suffix, the sign-off corner and its temperature
CASES = {"ss": ("ss", "ss", 25.0), "tt": ("tt", "tt", 25.0), "ff": ("ff", "ff", 25.0),
         "cold": ("tt_cold", "tt", -40.0), "hot": ("tt_hot", "tt", 125.0)}
CODES = (0, 8, 15)
ON_POINTS = ("4v5", "5v", "5v5", "6v", "7v", "8v", "10v")
ON_VOLTS = (4.5, 5.0, 5.5, 6.0, 7.0, 8.0, 10.0)

# columns of the fit table: the extracted clamp's figures from the model_fit bench, then hand figures
MEASURED = (*(f"trip_{code}_v" for code in CODES), *(f"hold_{code}_v" for code in CODES),
            *(f"leak_{code}_a" for code in CODES), "i_2v_a", *(f"i_{tag}_a" for tag in ON_POINTS), "peak_a_8_v",
            "peak_a_15_v")
HANDED = ("r_t_ohm", "c_t_f", "v_m1_v", "vt_big_v", "release_s")
COLUMNS = ("case", "corner", "temp", *MEASURED, *HANDED)

# The DC sweep steps 10 mV, so a crossing only says that the jump lies in the step above the last point
# before it. The model's fold is put in the middle of that step.
SWEEP_STEP_V = 0.01

# shape of the static trigger: the threshold's span over the gate's swing, in widths of its logistic step
FOLD_RATIO = 20.0

# fixed widths and the gate's own time constant, small against the chain's delay
BIT_WIDTH_V = 0.02
DETECTOR_WIDTH_V = 0.02
LEAK_WIDTH_V = 0.1
ON_WIDTH_V = 0.02
GATE_TIME_S = 0.1e-9

# the surge of the pulse bench, for fitting the chain's firing delay
SURGE_A = 0.5
RISE_S = 10e-9
LOAD_F = 100e-12
PRECHARGE_OHM = 10e3
RAIL_V = 3.3
PEAK_WINDOW_S = 50e-9
FIRING_RANGE_S = (0.02e-9, 20e-9)
STATIC_RANGE_S = (0.02e-9, 100e-9)
DETECTOR_CODE = 8
STATIC_CODE = 15
FIT_ROUNDS = 3

# how each parameter varies: "volts" adds the tt temperature shift, "scaled" works on a log scale
KINDS = {"trip0": "volts", "trip8": "volts", "trip15": "volts", "hold0": "volts", "hold8": "volts",
         "hold15": "volts", "leak0": "scaled", "leak8": "scaled", "leak15": "scaled", "leak_v": "volts",
         "beta": "scaled", "vt": "volts", "alpha": "scaled", "theta": "scaled", "impact": "scaled",
         "impact_v": "scaled", "r_t": "scaled", "c_t": "scaled", "v_m1": "volts", "t_on": "scaled",
         "t_off": "scaled", "t_static": "scaled"}


class ModelError(RuntimeError):
    pass


def fold_shape(ratio=FOLD_RATIO):
    """Where the static trigger's folds lie, in widths below its centre: (trip's, hold's).

    With q = s = step((v - centre + ratio * width * q) / width), a fold has s (1 - s) ratio = 1.
    """
    low = (1 - math.sqrt(1 - 4 / ratio)) / 2
    logit = math.log(low / (1 - low))
    return ratio * low - logit, ratio * (1 - low) + logit


def folds(trip, hold, ratio=FOLD_RATIO):
    """Width and centre of the logistic step whose folds are the trip and the hold."""
    if not trip > hold:
        raise ModelError(f"the trip {trip:.4f} V is not above the hold {hold:.4f} V")
    low, high = fold_shape(ratio)
    width = (trip - hold) / (high - low)
    return width, trip + low * width


# fit table

def _finite(value, where):
    try:
        found = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{where}: {value!r} is not a number") from None
    if not math.isfinite(found):
        raise ModelError(f"{where}: {value!r} is not finite")
    return found


def read_run(path):
    """Corner, temperature and figures of one model bench run."""
    path = Path(path)
    try:
        found = json.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"can't read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is garbled: {error.msg} at line {error.lineno}") from None
    if not isinstance(found, dict) or not isinstance(found.get("corner"), str) or not isinstance(found.get("figures"), dict):
        raise ModelError(f"{path} has no corner and figures")
    figures = {name: _finite(value, f"{path} {name}") for name, value in found["figures"].items()}
    return found["corner"], _finite(found.get("temp"), f"{path} temp"), figures


def read_runs(folder):
    """Figures of every fitted case from the runs of a model bench under folder."""
    folder = Path(folder)
    paths = sorted(folder.glob(f"*/{RUN_FILE}"))
    if not paths:
        raise ModelError(f"no {RUN_FILE} under {folder}; run the model bench first")
    by_corner = {}
    for path in paths:
        corner, temp, figures = read_run(path)
        if corner in by_corner:
            raise ModelError(f"{folder} has two runs of corner {corner}")
        by_corner[corner] = (temp, figures)
    found = {}
    for case, (corner, _, temp) in CASES.items():
        if corner not in by_corner:
            raise ModelError(f"{folder} has no run of corner {corner}")
        if abs(by_corner[corner][0] - temp) > 0.01:
            raise ModelError(f"corner {corner} ran at {by_corner[corner][0]:g} C, not {temp:g} C")
        found[case] = by_corner[corner][1]
    return found


def hand_figures(sizes, table, corner):
    """Detector, threshold and delays of the clamp by hand at one corner."""
    clamp = hand.Clamp(sizes, table, corner)
    figures = hand.predict(sizes, table, corner)
    big, _ = clamp.device("big")

    # The chain lets go once the first stage's weak load has lifted n1 to half the rail.
    n1 = sum(hand.gate_capacitance(table, sizes[part], corner.process, corner.temp, "on", sizes["max_finger_um"])
             for part in ("stage2_n", "stage2_p"))
    pull_up = clamp.current("stage1_p", corner.vdd, vds=corner.vdd / 2)
    return {"r_t_ohm": figures["r_t_ohm"], "c_t_f": figures["c_t_f"], "v_m1_v": figures["v_m1_v"],
            "vt_big_v": big.threshold(corner.temp), "release_s": n1 * corner.vdd / 2 / pull_up}


def table_rows(runs, sizes, table):
    rows = []
    for case, (corner_name, process, temp) in CASES.items():
        figures = runs[case]
        row = {"case": case, "corner": corner_name, "temp": temp}
        for column in MEASURED:
            name = f"clamp_{column}"
            if name not in figures:
                raise ModelError(f"the run of corner {corner_name} printed no {name}")
            row[column] = figures[name]
        corner = Corner(corner_name, process, "nom", "nom", temp, RAIL_V)
        row.update(hand_figures(sizes, table, corner))
        rows.append(row)
    return rows


def write_table(rows, path, source):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as out:
        out.write(f"# Generated by liptrim.clamp.veriloga table from {source} and the hand equations; do not edit.\n")
        writer = csv.writer(out, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row[name] if isinstance(row[name], str) else number(row[name]) for name in COLUMNS])


def read_table(path=TABLE):
    """The fit table's rows by case, every column present and every number finite."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise ModelError(f"can't read {path}: {error.strerror}") from None
    reader = csv.reader(lines)
    header = next(reader, None)
    if header is None or tuple(header) != COLUMNS:
        raise ModelError(f"{path} has not the columns {', '.join(COLUMNS)}")
    rows = {}
    for number_, words in enumerate(reader, start=2):
        if len(words) != len(COLUMNS):
            raise ModelError(f"{path} row {number_} has {len(words)} fields, not {len(COLUMNS)}")
        row = dict(zip(COLUMNS, words))
        where = f"{path} row {number_}"
        if row["case"] not in CASES or row["case"] in rows:
            raise ModelError(f"{where}: case {row['case']!r} is unknown or repeated")
        if row["corner"] != CASES[row["case"]][0]:
            raise ModelError(f"{where}: case {row['case']} is corner {CASES[row['case']][0]}, not {row['corner']}")
        rows[row["case"]] = {name: _finite(row[name], f"{where} {name}") for name in COLUMNS[2:]}
    if missing := [case for case in CASES if case not in rows]:
        raise ModelError(f"{path} has no row for case {missing[0]}")
    return rows


# fit

def soft(u, width):
    return u + width * math.log1p(math.exp(-u / width)) if u > 0 else width * math.log1p(math.exp(u / width))


def on_current(values, gate, rail):
    """The model's big-FET current, as in the template."""
    over = soft(gate - values["vt"], ON_WIDTH_V)
    return (values["beta"] * over ** values["alpha"] / (1 + values["theta"] * over)
            * math.tanh(2 * max(rail, 0.0) / max(over, 0.05)) * (1 + values["impact"] * math.exp(-values["impact_v"] / max(rail, 0.1))))


def fit_on(row):
    """Current factor, power, degradation and impact ionisation of the on-state I-V, threshold by hand."""
    volts = np.array(ON_VOLTS)
    amps = np.array([row[f"i_{tag}_a"] for tag in ON_POINTS])
    if not (amps > 0).all():
        raise ModelError("an on-state current is not positive")

    def residuals(guess):
        values = dict(zip(("beta", "alpha", "theta", "impact", "impact_v"), guess), vt=row["vt_big_v"])
        return [math.log(on_current(values, v, v) / a) for v, a in zip(volts, amps)]

    found = least_squares(residuals, [0.1, 1.5, 0.2, 50.0, 40.0], bounds=([1e-4, 0.5, 0.0, 0.0, 1.0], [10.0, 3.0, 10.0, 1e4, 300.0]),
                          x_scale="jac")
    if not found.success:
        raise ModelError(f"the on-state fit did not converge: {found.message}")
    return dict(zip(("beta", "alpha", "theta", "impact", "impact_v"), (float(value) for value in found.x)))


def fit_leak_v(row):
    """Knee of the standby current, from its ratio at 2.0 V to that at 3.3 V (code 8)."""
    ratio = row["i_2v_a"] / row["leak_8_a"]
    if not 0 < ratio < 1:
        raise ModelError(f"the standby current at 2.0 V is {ratio:.3g} of that at 3.3 V, not between 0 and 1")

    def share(knee):
        return soft(2.0 - knee, LEAK_WIDTH_V) / soft(RAIL_V - knee, LEAK_WIDTH_V) - ratio

    return brentq(share, -5.0, 2.0 - 1e-6, xtol=1e-9)


def static_values(row):
    """Every parameter of one case but the chain's firing delay."""
    values = {f"trip{code}": row[f"trip_{code}_v"] + SWEEP_STEP_V / 2 for code in CODES}
    values.update({f"hold{code}": row[f"hold_{code}_v"] + SWEEP_STEP_V / 2 for code in CODES})
    values.update({f"leak{code}": row[f"leak_{code}_a"] for code in CODES})
    values.update(leak_v=fit_leak_v(row), vt=row["vt_big_v"], r_t=row["r_t_ohm"], c_t=row["c_t_f"], v_m1=row["v_m1_v"],
                  t_off=row["release_s"])
    values.update(fit_on(row))
    for code in CODES:
        folds(values[f"trip{code}"], values[f"hold{code}"])
    return values


def step(u):
    return 0.5 * (1 + math.tanh(0.5 * u))


def surge_peak(values, t_on, t_static, code):
    """Highest rail of the model on the pulse bench's surge from the precharged rail, by its own equations."""
    trip, hold, leak = values[f"trip{code}"], values[f"hold{code}"], values[f"leak{code}"]
    width, centre = folds(trip, hold)

    def standby(rail):
        return leak * soft(rail - values["leak_v"], LEAK_WIDTH_V) / soft(RAIL_V - values["leak_v"], LEAK_WIDTH_V)

    def surge(time_s):
        return SURGE_A * min(max(time_s / RISE_S, 0.0), 1.0)

    def slopes(time_s, state):
        rail, x, a, b, g = state
        d = step((x - values["v_m1"]) / DETECTOR_WIDTH_V)
        rate = step((d - a) / 0.01) / t_on + (1 - step((d - a) / 0.01)) / values["t_off"]
        fired = step((a - 0.5) / 0.05)
        q = g / max(rail, 0.1)
        s = step((rail - centre + FOLD_RATIO * width * q) / width)
        drive = 1 - (1 - fired) * (1 - b)
        drawn = on_current(values, g, rail) + standby(rail) + x / values["r_t"]
        rail_slope = (surge(time_s) + (RAIL_V - rail) / PRECHARGE_OHM - drawn) / LOAD_F
        return [rail_slope, rail_slope - x / (values["r_t"] * values["c_t"]), (d - a) * rate, (s - b) / t_static,
                (rail * drive - g) / GATE_TIME_S]

    start = brentq(lambda rail: (RAIL_V - rail) / PRECHARGE_OHM - standby(rail), 0.0, RAIL_V)
    solved = solve_ivp(slopes, (0.0, PEAK_WINDOW_S), [start, 0.0, 0.0, 0.0, 0.0], method="LSODA", max_step=0.02e-9,
                       rtol=1e-6, atol=1e-9)
    if not solved.success:
        raise ModelError(f"the surge of the model did not integrate: {solved.message}")
    return float(solved.y[0].max())


def fit_delay(peak_of, peak, bounds, name):
    """The delay within bounds at which peak_of(delay) gives the measured peak; the bound nearest it where none does."""
    low, high = bounds
    least, most = peak_of(low), peak_of(high)
    if least > most:
        raise ModelError(f"the model's surge peak falls as the {name} delay grows ({least:.3f} to {most:.3f} V)")
    if peak < least:
        raise ModelError(f"no {name} delay from {low * 1e9:g} to {high * 1e9:g} ns gives a peak of {peak:.3f} V "
                         f"(the model gives {least:.3f} to {most:.3f} V)")
    if peak > most:
        return high
    return brentq(lambda delay: peak_of(delay) - peak, low, high, xtol=1e-12)


def fit_delays(values, row, rounds=FIT_ROUNDS):
    """Delays of the detector's path and of the static path.

    The detector's path is fitted to the surge peak at code 8 and the static path to the peak at code 15, where
    its trip lies nearest the rail and it can fire first. The first round holds the static path off, and each
    later one refits both with the other's last delay. Where the clamp's peak at code 15 is not lower than the
    model's, the static path gets the longest delay.
    """
    t_static = STATIC_RANGE_S[1]
    for _ in range(rounds):
        t_on = float(number(fit_delay(lambda delay: surge_peak(values, delay, t_static, DETECTOR_CODE),
                                      row[f"peak_a_{DETECTOR_CODE}_v"], FIRING_RANGE_S, "detector")))
        t_static = float(number(fit_delay(lambda delay: surge_peak(values, t_on, delay, STATIC_CODE),
                                          row[f"peak_a_{STATIC_CODE}_v"], STATIC_RANGE_S, "static")))
    return t_on, t_static


def rounded(values):
    """Each value as the model file will hold it."""
    return {name: float(number(value)) for name, value in values.items()}


def fit(rows):
    """Every parameter of the model at every case."""
    found = {}
    for case, row in rows.items():
        started = time.monotonic()
        values = rounded(static_values(row))
        values["t_on"], values["t_static"] = fit_delays(values, row)
        found[case] = values
        print(f"veriloga: case {case} fitted in {time.monotonic() - started:.1f} s, detector delay "
              f"{values['t_on'] * 1e9:.3f} ns, static delay {values['t_static'] * 1e9:.3f} ns")
    return found


def model_text(fitted, table=TABLE):
    """The Verilog-A file of the fitted parameters."""
    low, high = fold_shape()
    source = table.relative_to(ROOT) if Path(table).is_relative_to(ROOT) else table
    parameters = {name: {case: fitted[case][name] for case in CASES} for name in KINDS}
    return render("clamp.va.j2", table=source, cases=tuple(CASES), parameters=parameters, kinds=KINDS,
                  fold_span=high - low, fold_low=low, fold_ratio=FOLD_RATIO, bit_width=BIT_WIDTH_V,
                  detector_width=DETECTOR_WIDTH_V, leak_width=LEAK_WIDTH_V, on_width=ON_WIDTH_V, gate_time=GATE_TIME_S)


# comparison with the extracted clamp

@dataclass(frozen=True)
class Limit:
    name: str
    relative: bool
    limit: float
    reason: str


# Each limit is the specification's, with the use that needs it.
LIMITS = (
    Limit("leak", True, 0.10, "standby current at 3.3 V, the storage rail's drain in a system simulation"),
    Limit("trip", False, 0.020, "DC up crossing, two 10 mV sweep steps, so that a model in the same step always passes"),
    Limit("hold", False, 0.020, "DC down crossing, for the same reason as the trip"),
    Limit("i5v", True, 0.10, "rail current at 5 V on the latched branch, which sets the clamp voltage of a surge"),
    Limit("peak_a", False, 0.100, "surge peak from the rail at 3.3 V, a tenth of the margin between 5.7 V and the 6.0 V row"),
    Limit("peak_b", False, 0.100, "surge peak from 0 V, as from 3.3 V"),
    Limit("recovered", False, 0.050, "rail 20 us after the surge, which says that the clamp let go"),
)
UNITS = {"leak": "a", "i5v": "a"}


@dataclass(frozen=True)
class Pair:
    case: str
    name: str
    clamp: float | None
    model: float | None
    difference: float | None
    limit: Limit

    @property
    def met(self):
        return self.difference is not None and abs(self.difference) <= self.limit.limit


def figure_name(limit, code):
    return f"{limit.name}_{code}_{UNITS.get(limit.name, 'v')}"


def pairs(runs):
    """Every compared pair of every case, a figure missing on either side giving no difference."""
    found = []
    for case, figures in runs.items():
        for limit in LIMITS:
            for code in CODES:
                name = figure_name(limit, code)
                clamp, model = figures.get(f"clamp_{name}"), figures.get(f"model_{name}")
                difference = None
                if clamp is not None and model is not None:
                    difference = model - clamp
                    if limit.relative:
                        difference = difference / clamp if clamp > 0 else math.inf
                found.append(Pair(case, name, clamp, model, difference, limit))
    return found


def pair_line(pair):
    def shown(value):
        return "missing" if value is None else f"{value:.5g}"

    if pair.difference is None:
        gap = "no difference"
    elif pair.limit.relative:
        gap = f"{pair.difference * 100:+.2f}% (limit {pair.limit.limit * 100:g}%)"
    else:
        gap = f"{pair.difference * 1e3:+.1f} mV (limit {pair.limit.limit * 1e3:g} mV)"
    verdict = "met" if pair.met else "MISSED"
    return f"{pair.case:<5} {pair.name:<18} clamp {shown(pair.clamp):>11} model {shown(pair.model):>11}  {gap}  {verdict}"


def check(runs):
    """Print every pair and return the missed ones."""
    found = pairs(runs)
    for pair in found:
        print(pair_line(pair))
    for case, figures in runs.items():
        if figures.get("model_pulse_s") and figures.get("clamp_pulse_s"):
            print(f"veriloga: {case}: three pulse runs took {figures['clamp_pulse_s']:.2f} s on the clamp and "
                  f"{figures['model_pulse_s']:.2f} s on the model, {figures['clamp_pulse_s'] / figures['model_pulse_s']:.0f} times faster")
    return [pair for pair in found if not pair.met]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m liptrim.clamp.veriloga", description="fit, write and check the clamp's Verilog-A model")
    commands = parser.add_subparsers(dest="command", required=True)
    table_command = commands.add_parser("table", help="write the fit table from the model_fit runs")
    table_command.add_argument("--runs", default=str(FIT_RUNS))
    table_command.add_argument("--out", default=str(TABLE))
    write_command = commands.add_parser("write", help="fit the table and write the model")
    write_command.add_argument("--table", default=str(TABLE))
    write_command.add_argument("--out", default=str(MODEL))
    check_command = commands.add_parser("check", help="compare the model with the extracted clamp")
    check_command.add_argument("--runs", default=str(CHECK_RUNS))
    args = parser.parse_args(argv)
    try:
        if args.command == "table":
            rows = table_rows(read_runs(args.runs), sizing.load(), hand.Table(hand.TABLE))
            write_table(rows, args.out, Path(args.runs).relative_to(ROOT) if Path(args.runs).is_relative_to(ROOT) else args.runs)
            print(f"veriloga: {len(rows)} cases written to {args.out}")
        elif args.command == "write":
            table = Path(args.table).resolve()
            text = model_text(fit(read_table(table)), table)
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(text)
            print(f"veriloga: model written to {args.out}")
        else:
            missed = check(read_runs(args.runs))
            if missed:
                print(f"veriloga: {len(missed)} pair(s) missed, first: {pair_line(missed[0])}", file=sys.stderr)
                return 1
            print("veriloga: every pair met")
    except (ModelError, DeckError, hand.HandError, sizing.SizesError) as error:
        print(f"veriloga: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
