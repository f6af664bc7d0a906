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
STANDBY_CODES = tuple(range(16))
CHECKED_STANDBY_CODES = (3, 12)
ON_POINTS = ("4v5", "5v", "5v5", "6v", "7v", "8v", "10v")
ON_VOLTS = (4.5, 5.0, 5.5, 6.0, 7.0, 8.0, 10.0)
FIRING_RAILS_V = (1.2, 1.6, 2.0, 2.5, 3.3)


def rail_tag(volts):
    """A rail voltage as it appears in figure and parameter names: 1v2, 2v, 4v5."""
    text = f"{volts:g}"
    return text.replace(".", "v") if "." in text else f"{text}v"


FIRING_TAGS = tuple(rail_tag(volts) for volts in FIRING_RAILS_V)

# columns of the fit table: the extracted clamp's figures from the model_fit bench, then hand figures
MEASURED = (*(f"trip_{code}_v" for code in CODES), *(f"hold_{code}_v" for code in CODES),
            *(f"standby_{code}_a" for code in STANDBY_CODES), "i_2v_a", *(f"i_{tag}_a" for tag in ON_POINTS),
            *(f"{name}_{tag}_v" for name in ("fire", "fall") for tag in FIRING_TAGS), "held_low_a", "held_low_v",
            "held_high_a", "held_high_v", "peak_a_8_v", "peak_a_15_v", "threshold_a")
HANDED = ("r_t_ohm", "c_t_f", "vt_big_v", "release_s")
COLUMNS = ("case", "corner", "temp", *MEASURED, *HANDED)

# The DC sweep steps 10 mV. The clamp's hold is a jump, so its crossing only says that the jump lies in the
# step above the last point before it, and the model's fold is put in the middle of that step. The trip is
# a crossing on a continuous branch and is taken as it is.
SWEEP_STEP_V = 0.01

# Around the trip the chain's second stage draws up to about 2 mA while the static path pulls its input
# through mid-rail, rising about e-fold in 20 mV, and it alone carries the rail past the trip current some
# 40 to 50 mV before the big FET regulates. The model draws it as one logistic step of the rail.
CHAIN_A = 2e-3
CHAIN_WIDTH_V = 0.02

# The hysteresis device turns on once the gate passes about half the rail (near 2 V at the trip), so the
# latch engages over this span of the gate's share of the rail and leaves the regulation below it alone.
LATCH_Q = 0.5
LATCH_WIDTH = 0.02

# The static path passes this share of its drive at once and the rest after its delay, as the stack's
# capacitance passes part of a rail step to the sense node. Without it the model's rail rings for about
# 200 ns after 10 mA steps on at tt. At 0.15 of a 5 V rail the gate stays near the big FET's threshold, so
# the surge is still left to the two delays.
LEAD = 0.15

# fixed widths and the gate's own time constant, small against the chain's delay
BIT_WIDTH_V = 0.02
LEAK_WIDTH_V = 0.1
ON_WIDTH_V = 0.02
GATE_TIME_S = 0.1e-9

# The extracted chain takes g from 10 to 90% of the rail within 10 to 25 mV of x, so its logistic step is
# a few millivolts wide. A wider step let the model's chain go early on a hot-plug that holds x within
# 15 mV of the threshold.
DETECTOR_WIDTH_V = 0.005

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

# the static path's DC states, by the logit of its drive, and the bounds of its fitted width
DRIVE_LOGITS = np.linspace(-30.0, 30.0, 12001)
WIDTH_RANGE_V = (0.002, 1.0)

# how each parameter varies: "volts" adds the tt temperature shift, "scaled" works on a log scale
KINDS = {**{f"chain{code}": "volts" for code in CODES}, **{f"centre{code}": "volts" for code in CODES},
         **{f"span{code}": "volts" for code in CODES}, "width": "scaled",
         **{f"leak{code}": "scaled" for code in STANDBY_CODES}, "leak_v": "volts", "beta": "scaled", "vt": "volts",
         "alpha": "scaled", "theta": "scaled", "impact": "scaled", "impact_v": "scaled", "r_t": "scaled", "c_t": "scaled",
         **{f"{name}_{tag}": "volts" for name in ("fire", "fall") for tag in FIRING_TAGS}, "t_on": "scaled",
         "t_off": "scaled", "t_static": "scaled"}


class ModelError(RuntimeError):
    pass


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
    """Detector, the big FET's threshold and the chain's release of the clamp by hand at one corner."""
    clamp = hand.Clamp(sizes, table, corner)
    figures = hand.predict(sizes, table, corner)
    big, _ = clamp.device("big")

    # The chain lets go once the first stage's weak load has lifted n1 to half the rail.
    n1 = sum(hand.gate_capacitance(table, sizes[part], corner.process, corner.temp, "on", sizes["max_finger_um"])
             for part in ("stage2_n", "stage2_p"))
    pull_up = clamp.current("stage1_p", corner.vdd, vds=corner.vdd / 2)
    return {"r_t_ohm": figures["r_t_ohm"], "c_t_f": figures["c_t_f"], "vt_big_v": big.threshold(corner.temp),
            "release_s": n1 * corner.vdd / 2 / pull_up}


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


def step(u):
    return 0.5 * (1 + math.tanh(0.5 * u))


def on_current(values, gate, rail):
    """The model's big-FET current, as in the template; gate and rail may be arrays."""
    over = ON_WIDTH_V * np.logaddexp(0.0, (np.asarray(gate) - values["vt"]) / ON_WIDTH_V)
    rail = np.asarray(rail)
    found = (values["beta"] * over ** values["alpha"] / (1 + values["theta"] * over)
             * np.tanh(2 * np.maximum(rail, 0.0) / np.maximum(over, 0.05))
             * (1 + values["impact"] * np.exp(-values["impact_v"] / np.maximum(rail, 0.1))))
    return float(found) if found.ndim == 0 else found


def standby_current(values, code, rail):
    """The model's standby current of a fitted code at a rail, besides the chain's and the big FET's."""
    shape = LEAK_WIDTH_V * np.logaddexp(0.0, (np.asarray(rail) - values["leak_v"]) / LEAK_WIDTH_V)
    found = values[f"leak{code}"] * shape / soft(RAIL_V - values["leak_v"], LEAK_WIDTH_V)
    return float(found) if np.ndim(found) == 0 else found


def firing_threshold(values, rail, fired):
    """The detector's threshold at a rail, straight between the fitted rails and flat beyond them; a chain that
    has fired lets go at its lower, falling threshold."""
    rising = np.interp(rail, FIRING_RAILS_V, [values[f"fire_{tag}"] for tag in FIRING_TAGS])
    falling = np.interp(rail, FIRING_RAILS_V, [values[f"fall_{tag}"] for tag in FIRING_TAGS])
    return float(rising - fired * (rising - falling))


def binary(values, name, code):
    """A parameter fitted at codes 0, 8 and 15 at any code, by the trim string's binary weights as in the template."""
    bits = [code >> bit & 1 for bit in range(4)]
    lower = (bits[0] + 2 * bits[1] + 4 * bits[2]) / 7
    top, middle, bottom = (values[f"{name}{each}"] for each in CODES)
    return top - bits[3] * (top - middle) - lower * (middle - bottom)


def chain_current(chain, rail):
    return CHAIN_A * 0.5 * (1 + np.tanh(0.5 * (np.asarray(rail) - chain) / CHAIN_WIDTH_V))


def latch(q):
    return 0.5 * (1 + np.tanh(0.5 * (q - LATCH_Q) / LATCH_WIDTH))


def fit_on(row):
    """Current factor, power, degradation and impact ionisation of the on-state I-V, threshold by hand.

    The chain's current is spent at these rails and is taken off each point.
    """
    volts = np.array(ON_VOLTS)
    amps = np.array([row[f"i_{tag}_a"] for tag in ON_POINTS]) - CHAIN_A
    if not (amps > 0).all():
        raise ModelError("an on-state current is not positive")

    def residuals(guess):
        values = dict(zip(("beta", "alpha", "theta", "impact", "impact_v"), guess), vt=row["vt_big_v"])
        return np.log(on_current(values, volts, volts) / amps)

    found = least_squares(residuals, [0.1, 1.5, 0.2, 50.0, 40.0], bounds=([1e-4, 0.5, 0.0, 0.0, 1.0], [10.0, 3.0, 10.0, 1e4, 300.0]),
                          x_scale="jac")
    if not found.success:
        raise ModelError(f"the on-state fit did not converge: {found.message}")
    return dict(zip(("beta", "alpha", "theta", "impact", "impact_v"), (float(value) for value in found.x)))


def fit_leak_v(row):
    """Knee of the standby current, from its ratio at 2.0 V to that at 3.3 V (code 8)."""
    ratio = row["i_2v_a"] / row["standby_8_a"]
    if not 0 < ratio < 1:
        raise ModelError(f"the standby current at 2.0 V is {ratio:.3g} of that at 3.3 V, not between 0 and 1")

    def share(knee):
        return soft(2.0 - knee, LEAK_WIDTH_V) / soft(RAIL_V - knee, LEAK_WIDTH_V) - ratio

    return brentq(share, -5.0, 2.0 - 1e-6, xtol=1e-9)


# static path

def branch(values, code, chain, centre, span, width):
    """The model's DC states at one code on a held rail, by the static path's drive: (rails, currents).

    At rest the detector is quiet and the gate sits at the rail times the drive s, so each state solves
    s = step((rail - centre + span * latch(s)) / width), which gives the rail of each s directly.
    """
    drive = 1 / (1 + np.exp(-DRIVE_LOGITS))
    rails = centre + width * DRIVE_LOGITS - span * latch(drive)
    currents = on_current(values, rails * drive, rails) + standby_current(values, code, rails) + chain_current(chain, rails)
    return rails, currents


def _first(flags):
    found = np.flatnonzero(flags)
    return int(found[0]) if found.size else None


def _between(rails, currents, index, level):
    """Rail at which the current passes level between the states before index and at index."""
    (v0, v1), (i0, i1) = rails[index - 1:index + 1], currents[index - 1:index + 1]
    return float(v0 + (level - i0) * (v1 - v0) / (i1 - i0))


def rising_crossing(rails, currents, level):
    """Where a rising rail first draws level: on the lower branch, or at its fold where the latch engages first."""
    fold = _first(np.diff(rails) <= 0)
    reached = _first(currents >= level)
    if reached is None or reached == 0:
        raise ModelError("the lower branch never draws the trip current, or already draws it at rest")
    if fold is not None and fold < reached:
        return float(rails[fold])
    return _between(rails, currents, reached, level)


def falling_crossing(rails, currents, level):
    """Where a falling rail first draws less than level: on the latched branch, or at its fold."""
    rails, currents = rails[::-1], currents[::-1]
    fold = _first(np.diff(rails) >= 0)
    reached = _first(currents < level)
    if reached is None or reached == 0:
        raise ModelError("the latched branch never falls below the trip current, or starts below it")
    if fold is not None and fold < reached:
        return float(rails[fold])
    return _between(rails, currents, reached, level)


def held_rail(rails, currents, amps):
    """Rail of the lower branch at which the clamp takes amps; the fold's rail where the latch engages first."""
    fold = _first(np.diff(rails) <= 0)
    reached = _first(currents >= amps)
    if reached is None or (fold is not None and fold < reached):
        return float(rails[fold if fold is not None else -1])
    return _between(rails, currents, reached, amps)


def _solve(function, low, high, what):
    try:
        return brentq(function, low, high, xtol=1e-7)
    except ValueError:
        raise ModelError(f"no {what} from {low:.4g} to {high:.4g} fits") from None


def _bracketed(function, guess, what, reach=0.05):
    """The root of a function that moves nearly one for one with its argument, from a guess."""
    for _ in range(4):
        guess -= function(guess)
    return _solve(function, guess - reach, guess + reach, what)


def fit_static(values, row, rounds=FIT_ROUNDS):
    """The static path's width and, at each fitted code, the chain's centre, the step's centre and the latch's span.

    At code 8 the two held rails set the width and the step's centre, and the trip the chain's centre. The
    other codes keep code 8's distance between the two centres, and each code's hold sets its span. The
    standby current at each code is what the clamp draws at 3.3 V less the model's chain current there.
    """
    threshold = row["threshold_a"]
    trip = {code: row[f"trip_{code}_v"] for code in CODES}
    hold = {code: row[f"hold_{code}_v"] + SWEEP_STEP_V / 2 for code in CODES}
    (low_a, low_v), (high_a, high_v) = ((row[f"held_{level}_a"], row[f"held_{level}_v"]) for level in ("low", "high"))
    if not (trip[8] < low_v < high_v and 0 < low_a < high_a):
        raise ModelError(f"the clamp takes {low_a * 1e3:g} and {high_a * 1e3:g} mA at {low_v:.4f} and {high_v:.4f} V, "
                         f"not rising from above its trip of {trip[8]:.4f} V")
    found = {"width": 0.03}
    for code in CODES:
        found.update({f"chain{code}": trip[code], f"centre{code}": trip[code] + low_v - trip[8],
                      f"span{code}": trip[code] - hold[code] + 0.2})

    def states(code, chain=None, centre=None, span=None, width=None):
        return branch(values, code, found[f"chain{code}"] if chain is None else chain,
                      found[f"centre{code}"] if centre is None else centre, found[f"span{code}"] if span is None else span,
                      found["width"] if width is None else width)

    def centre_at(width):
        return _bracketed(lambda centre: held_rail(*states(8, centre=centre, width=width), low_a) - low_v,
                          found["centre8"], "step centre at code 8")

    for _ in range(rounds):
        # width and step centre from the held rails, chain centre from the trip
        found["width"] = _solve(lambda width: held_rail(*states(8, centre=centre_at(width), width=width), high_a) - high_v,
                                *WIDTH_RANGE_V, "static width")
        found["centre8"] = centre_at(found["width"])
        found["chain8"] = _bracketed(lambda chain: rising_crossing(*states(8, chain=chain), threshold) - trip[8],
                                     found["chain8"], "chain centre at code 8")
        gap = found["centre8"] - found["chain8"]

        # the other codes with the same gap, then every span
        for code in CODES[::2]:
            found[f"chain{code}"] = _bracketed(
                lambda chain: rising_crossing(*states(code, chain=chain, centre=chain + gap), threshold) - trip[code],
                found[f"chain{code}"], f"chain centre at code {code}")
            found[f"centre{code}"] = found[f"chain{code}"] + gap
        for code in CODES:
            found[f"span{code}"] = _solve(lambda span: falling_crossing(*states(code, span=span), threshold) - hold[code],
                                          found["width"], 20 * found["width"] + 2.0, f"latch span at code {code}")

        # standby without the chain's share
        for code in STANDBY_CODES:
            values[f"leak{code}"] = row[f"standby_{code}_a"] - float(chain_current(binary(found, "chain", code), RAIL_V))
            if values[f"leak{code}"] <= 0:
                raise ModelError(f"the chain's current alone exceeds the standby current at code {code}")
    return found


def static_values(row):
    """Every parameter of one case but the chain's firing delay and the static path's delay."""
    values = {f"leak{code}": row[f"standby_{code}_a"] for code in STANDBY_CODES}
    values.update({f"{name}_{tag}": row[f"{name}_{tag}_v"] for name in ("fire", "fall") for tag in FIRING_TAGS})
    values.update(leak_v=fit_leak_v(row), vt=row["vt_big_v"], r_t=row["r_t_ohm"], c_t=row["c_t_f"], t_off=row["release_s"])
    values.update(fit_on(row))
    values.update(fit_static(values, row))
    return values


def surge_peak(values, t_on, t_static, code):
    """Highest rail of the model on the pulse bench's surge from the precharged rail, by its own equations."""
    chain, centre, span, width = values[f"chain{code}"], values[f"centre{code}"], values[f"span{code}"], values["width"]

    def surge(time_s):
        return SURGE_A * min(max(time_s / RISE_S, 0.0), 1.0)

    def slopes(time_s, state):
        rail, x, a, b, g = state
        fired = step((a - 0.5) / 0.05)
        d = step((x - firing_threshold(values, rail, fired)) / DETECTOR_WIDTH_V)
        rate = step((d - a) / 0.01) / t_on + (1 - step((d - a) / 0.01)) / values["t_off"]
        q = g / max(rail, 0.1)
        s = step((rail - centre + span * float(latch(q))) / width)
        static = b + LEAD * (s - b)
        drive = 1 - (1 - fired) * (1 - static)
        drawn = (on_current(values, g, rail) + standby_current(values, code, rail) + float(chain_current(chain, rail))
                 + x / values["r_t"])
        rail_slope = (surge(time_s) + (RAIL_V - rail) / PRECHARGE_OHM - drawn) / LOAD_F
        return [rail_slope, rail_slope - x / (values["r_t"] * values["c_t"]), (d - a) * rate, (s - b) / t_static,
                (rail * drive - g) / GATE_TIME_S]

    start = brentq(lambda rail: (RAIL_V - rail) / PRECHARGE_OHM - standby_current(values, code, rail)
                   - float(chain_current(chain, rail)), 0.0, RAIL_V)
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
        print(f"veriloga: case {case} fitted in {time.monotonic() - started:.1f} s, static width "
              f"{values['width'] * 1e3:.1f} mV, detector delay {values['t_on'] * 1e9:.3f} ns, static delay "
              f"{values['t_static'] * 1e9:.3f} ns")
    return found


def model_text(fitted, table=TABLE):
    """The Verilog-A file of the fitted parameters."""
    source = table.relative_to(ROOT) if Path(table).is_relative_to(ROOT) else table
    parameters = {name: {case: fitted[case][name] for case in CASES} for name in KINDS}
    return render("clamp.va.j2", table=source, cases=tuple(CASES), parameters=parameters, kinds=KINDS,
                  standby_codes=STANDBY_CODES, firing=tuple(zip(FIRING_RAILS_V, FIRING_TAGS)),
                  segments=tuple((*low, *high) for low, high in zip(zip(FIRING_RAILS_V, FIRING_TAGS),
                                                                   zip(FIRING_RAILS_V[1:], FIRING_TAGS[1:]))),
                  latch_q=LATCH_Q,
                  latch_width=LATCH_WIDTH, lead=LEAD, chain_amps=CHAIN_A, chain_width=CHAIN_WIDTH_V, bit_width=BIT_WIDTH_V, detector_width=DETECTOR_WIDTH_V,
                  leak_width=LEAK_WIDTH_V, on_width=ON_WIDTH_V, gate_time=GATE_TIME_S)


# comparison with the extracted clamp

@dataclass(frozen=True)
class Limit:
    name: str
    kind: str
    limit: float
    reason: str
    codes: tuple = CODES
    cases: tuple = ()
    unit: str = "v"

    def figures(self):
        """Names of the compared figures, one a code, or one where the figure has no code."""
        if not self.codes:
            return (f"{self.name}_{self.unit}",)
        return tuple(f"{self.name}_{code}_{self.unit}" for code in self.codes)

    def applies(self, case):
        return not self.cases or case in self.cases


# Kinds of limit: the model's difference from the clamp as a share of the clamp's figure or in volts, the
# larger of the two sides' own figures (which must both be small), and a share where both sides must also
# agree on whether the clamp fired.
RELATIVE, ABSOLUTE, STEADY, FIRING = "relative", "absolute", "steady", "firing"

# Each limit is the specification's, with the use that needs it.
LIMITS = (
    Limit("leak", RELATIVE, 0.10, "standby current at 3.3 V, the storage rail's drain in a system simulation", unit="a"),
    Limit("trip", ABSOLUTE, 0.020, "DC up crossing, two 10 mV sweep steps, so that a model in the same step always passes"),
    Limit("hold", ABSOLUTE, 0.020, "DC down crossing, for the same reason as the trip"),
    Limit("i5v", RELATIVE, 0.10, "rail current at 5 V on the latched branch, which sets the clamp voltage of a surge", unit="a"),
    Limit("peak_a", ABSOLUTE, 0.100, "surge peak from the rail at 3.3 V, a tenth of the margin between 5.7 V and the 6.0 V row"),
    Limit("peak_b", ABSOLUTE, 0.100, "surge peak from 0 V, as from 3.3 V"),
    Limit("recovered", ABSOLUTE, 0.050, "rail 20 us after the surge, which says that the clamp let go"),
    Limit("standby", RELATIVE, 0.10, "standby current at 3.3 V between the codes of the trip fit, as at those codes",
          codes=CHECKED_STANDBY_CODES, unit="a"),
    Limit("hotplug", FIRING, 0.20, "largest current while a stiff supply rises to 3.3 V in 2 us, where a cold detector "
          "fires on the first stage's threshold at a low rail", codes=(), cases=("tt", "cold"), unit="a"),
    Limit("overdrive", ABSOLUTE, 0.050, "rail while 10 mA is held into 100 pF at code 9, the static path regulating",
          codes=(), cases=("tt", "ff")),
    Limit("overdrive_swing", STEADY, 0.020, "rail's swing over that hold, which a limit cycle of the model would show "
          "and which also slows a system simulation", codes=(), cases=("tt", "ff")),
)


@dataclass(frozen=True)
class Pair:
    case: str
    name: str
    clamp: float | None
    model: float | None
    difference: float | None
    limit: Limit
    fired: tuple | None = None

    @property
    def agree(self):
        return self.fired is None or self.fired[0] == self.fired[1]

    @property
    def met(self):
        return self.difference is not None and self.agree and abs(self.difference) <= self.limit.limit


def _difference(limit, clamp, model):
    if limit.kind == STEADY:
        return max(clamp, model)
    if limit.kind == ABSOLUTE:
        return model - clamp
    return (model - clamp) / clamp if clamp > 0 else math.inf


def pairs(runs):
    """Every compared pair of every case, a figure or firing flag missing on either side giving no difference."""
    found = []
    for case, figures in runs.items():
        for limit in LIMITS:
            if not limit.applies(case):
                continue
            for name in limit.figures():
                clamp, model = figures.get(f"clamp_{name}"), figures.get(f"model_{name}")
                difference, fired = None, None
                if limit.kind == FIRING:
                    flags = [figures.get(f"{side}_{limit.name}_fired") for side in ("clamp", "model")]
                    fired = tuple(bool(flag) for flag in flags) if None not in flags else None
                    if fired is None:
                        clamp = model = None
                if clamp is not None and model is not None:
                    difference = _difference(limit, clamp, model)
                found.append(Pair(case, name, clamp, model, difference, limit, fired))
    return found


def pair_line(pair):
    def shown(value):
        return "missing" if value is None else f"{value:.5g}"

    if pair.difference is None:
        gap = "no difference"
    elif pair.limit.kind in (RELATIVE, FIRING):
        gap = f"{pair.difference * 100:+.2f}% (limit {pair.limit.limit * 100:g}%)"
    elif pair.limit.kind == STEADY:
        gap = f"swing {pair.difference * 1e3:.1f} mV (limit {pair.limit.limit * 1e3:g} mV)"
    else:
        gap = f"{pair.difference * 1e3:+.1f} mV (limit {pair.limit.limit * 1e3:g} mV)"
    if pair.fired is not None:
        gap += ", clamp " + ("fired" if pair.fired[0] else "quiet") + ", model " + ("fired" if pair.fired[1] else "quiet")
    verdict = "met" if pair.met else "MISSED"
    return f"{pair.case:<5} {pair.name:<20} clamp {shown(pair.clamp):>11} model {shown(pair.model):>11}  {gap}  {verdict}"


def speed_lines(runs):
    """Time on the clamp over time on the model, of the pulse runs and of the overdrive, per case."""
    lines = []
    for case, figures in runs.items():
        for name, what in (("pulse", "three pulse runs"), ("overdrive", "overdrive run")):
            clamp, model = figures.get(f"clamp_{name}_s"), figures.get(f"model_{name}_s")
            if clamp and model:
                lines.append(f"veriloga: {case}: the {what} took {clamp:.2f} s on the clamp and {model:.2f} s on the "
                             f"model, {clamp / model:.1f} times faster")
    return lines


def check(runs):
    """Print every pair and return the missed ones."""
    found = pairs(runs)
    for pair in found:
        print(pair_line(pair))
    for line in speed_lines(runs):
        print(line)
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
