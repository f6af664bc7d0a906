"""Three-step optimiser"""

import argparse
import copy
import json
import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import optuna

from liptrim.clamp import devices as table_maker
from liptrim.clamp import evaluate, hand
from liptrim.clamp import sizes as sizing
from liptrim.kit import rst, spice
from liptrim.kit.table import Corner

SEED = 1
TRIALS = 30
RUNS = sizing.ROOT / "build" / "size"
REPORT = sizing.ROOT / "doc" / "sizing.rst"
SEGMENT_UM = 20.0
SEGMENTED = ("r_t", "r_h", "r_s")

PROCESS_CORNERS = ("tt", "ff", "ss", "fs", "sf")
DRIFT_MAX_V = 0.5
HOT_C = 125.0
WARM_C = 25.0

# weights of the score
HARD_WEIGHT = 10.0
STRETCH_WEIGHT = 2.0
FAILED_EXCESS = 20.0
FAILED_SCORE = 1e6

# design aims, beyond the rules
HYSTERESIS_TARGET_V = 0.2
SEED_CURRENTS_A = (0.4e-6, 0.5e-6, 0.6e-6, 0.7e-6, 0.8e-6)
SEED_STEP_V = (0.05, 0.09)
STANDBY_BUDGET_A = 0.3e-6
REACH_MARGIN_V = 0.15
STEP_AIM_V = 0.085
HOLD_AIM_V = 3.5


class SizeError(RuntimeError):
    pass


# knobs of each step; the kit's 5 V models have no bin above L = 20.2 um

@dataclass(frozen=True)
class Knob:
    name: str
    entry: str
    keys: tuple
    low: float = 0.0
    high: float = 0.0
    step: float = 1.0
    scale: float = 1.0
    choices: tuple = ()
    whole: bool = False
    relative: str = ""

    def base(self, sizes):
        """What the value multiplies: the scale, or the length of another entry for a relative knob."""
        if not self.relative:
            return self.scale
        try:
            return sizes[self.relative]["l"]
        except (KeyError, TypeError):
            raise SizeError(f"the sizes have no [{self.relative}] l") from None

    def read(self, sizes):
        try:
            value = sizes[self.entry][self.keys[0]]
        except (KeyError, TypeError):
            raise SizeError(f"the sizes have no [{self.entry}] {self.keys[0]}") from None
        return value if self.choices else value / self.base(sizes)

    def snap(self, value):
        """The nearest value on this knob's grid."""
        if self.choices:
            if value not in self.choices:
                raise SizeError(f"{self.name}: {value!r} is not one of {', '.join(self.choices)}")
            return value
        value = min(max(value, self.low), self.high)
        snapped = self.low + round((value - self.low) / self.step) * self.step
        return int(round(snapped)) if self.whole else round(min(snapped, self.high), 6)

    def suggest(self, trial):
        if self.choices:
            return trial.suggest_categorical(self.name, list(self.choices))
        if self.whole:
            return trial.suggest_int(self.name, int(self.low), int(self.high), step=int(self.step))
        return trial.suggest_float(self.name, self.low, self.high, step=self.step)

    def write(self, sizes, value):
        if self.choices:
            written = value
        elif self.relative:
            written = round(value * self.base(sizes), 4)
        elif self.scale != 1.0:
            written = float(value * self.scale)
        else:
            written = int(value) if self.whole else float(value)
        for key in self.keys:
            sizes[self.entry][key] = written


STEPS = {
    "rc": (
        Knob("r_t_l", "r_t", ("l",), 20.0, 200.0, 1.0),
        Knob("c_t_side", "c_t", ("w", "l"), 10.0, 40.0, 0.5),
    ),
    "big": (
        Knob("big_fingers", "big", ("w",), 30, 80, 1, scale=20.0, whole=True),
        Knob("driver_fingers", "stage2_p", ("w",), 2, 12, 1, scale=20.0, whole=True),
    ),
    "leakage": (
        Knob("stack_model", "stack", ("model",), choices=sizing.STACK_MODELS),
        Knob("stack_count", "stack", ("count",), 1, 3, 1, whole=True),
        Knob("stack_l", "stack", ("l",), 2.0, 20.0, 0.5),
        Knob("r_s_l", "r_s", ("l",), 60.0, 600.0, 2.0),
        Knob("lsb_ratio", "r_lsb", ("l",), 0.02, 0.12, 0.0025, relative="r_s"),
        Knob("hysteresis_ratio", "r_h", ("l",), 0.02, 0.4, 0.005, relative="r_s"),
        Knob("sense_l", "sense", ("l",), 0.5, 20.0, 0.5),
    ),
}


def normalise(sizes):
    """Split each long resistor into equal segments of at most SEGMENT_UM."""
    for entry in SEGMENTED:
        sizes[entry]["segments"] = max(1, math.ceil(sizes[entry]["l"] / SEGMENT_UM - 1e-9))
    return sizes


def apply(sizes, knobs, params):
    """A copy of the sizes with each knob set from params."""
    found = copy.deepcopy(sizes)
    if missing := [knob.name for knob in knobs if knob.name not in params]:
        raise SizeError(f"no value for {missing[0]}")

    # set the absolute knobs before the ones relative to them
    for knob in sorted(knobs, key=lambda each: bool(each.relative)):
        knob.write(found, knob.snap(params[knob.name]))
    return normalise(found)


def current(sizes, knobs):
    return {knob.name: knob.snap(knob.read(sizes)) for knob in knobs}


# hand seeds

def _typical(corners):
    for corner in corners:
        if corner.name == "tt":
            return corner
    raise SizeError("the corners have no tt")


def seed_rc(sizes, table, corners):
    """R_T scaled so that the decay of x sits between the handover and ramp-margin bounds of every corner."""
    slope = hand.RAMP_V / hand.RAMP_S
    highest, lowest = [], []
    for corner in corners:
        clamp = hand.Clamp(sizes, table, corner)
        margin, _ = clamp.ramp_margin()
        highest.append((clamp.decay() + margin / slope, corner.name))
        figures = hand.predict(sizes, table, corner)
        x_peak = (figures["clamp_v"] - corner.vdd) * clamp.share()
        threshold = clamp.first_threshold(figures["clamp_v"])
        if x_peak > threshold and math.isfinite(figures["static_delay_s"]):
            lowest.append((figures["static_delay_s"] / math.log(x_peak / threshold), corner.name))
    upper, _ = hand.least(highest)
    lower, _ = hand.greatest(lowest) if lowest else (0.0, None)
    decay = hand.Clamp(sizes, table, _typical(corners)).decay()
    if upper <= 0:
        return current(sizes, STEPS["rc"])
    target = math.sqrt(lower * upper) if 0 < lower < upper else upper
    return {"r_t_l": sizes["r_t"]["l"] * target / decay, "c_t_side": sizes["c_t"]["w"]}


def seed_big(sizes, table, corners):
    """W_big for 0.5 A at 5.7 V at the weakest corner, the driver scaled with it."""
    per_amp, _ = hand.greatest([(hand.Clamp(sizes, table, corner).width_per_amp(hand.CLAMP_MAX_V), corner.name)
                                for corner in corners])
    fingers = math.ceil(hand.SURGE_A * per_amp / sizes["max_finger_um"])
    ratio = fingers * sizes["max_finger_um"] / sizes["big"]["w"]
    return {"big_fingers": fingers, "driver_fingers": max(1, round(sizes["stage2_p"]["w"] * ratio / sizes["max_finger_um"]))}


def _centred(sizes, table, typical, seed):
    """The seed with the trim unit that puts the hand trip at 4.0 V at tt and code 8, or None."""
    knob = KNOBS["lsb_ratio"]

    def excess(value):
        trial = apply(sizes, STEPS["leakage"], {**seed, "lsb_ratio": value})
        trip, _ = hand.Clamp(trial, table, typical).trip()
        return trip - evaluate.TARGET_V

    if excess(knob.low) > 0 or excess(knob.high) < 0:
        return None
    return {**seed, "lsb_ratio": hand.root(excess, knob.low, knob.high, share=1e-9)}


def seed_leakage(sizes, table, corners, report=print):
    """The static path at the lowest stack current that a stack candidate of the device table can serve.

    At each current, R_S follows from the sense threshold and R_H from the target hysteresis, and the
    trim unit is chosen for a 4.0 V trip at tt and code 8. A candidate must give a step of 0.05 to 0.09 V
    and a hold at 125 C 0.1 V above the rule. Of those at the lowest current, the one whose trip moves
    least from -40 to 125 C is kept.
    """
    typical = _typical(corners)
    sense_v = hand.Clamp(sizes, table, typical).sense_threshold(evaluate.TARGET_V)
    per_um = hand.resistance(table, sizes["r_s"], typical, typical.temp, 100.0) / 100.0
    extremes = [Corner(f"tt_{temp:g}", "tt", "nom", "nom", temp, typical.vdd) for temp in (-40.0, HOT_C)]
    for amps in SEED_CURRENTS_A:
        base = {**current(sizes, STEPS["leakage"]), "r_s_l": sense_v / amps / per_um,
                "hysteresis_ratio": HYSTERESIS_TARGET_V / sense_v}
        chosen = []
        for model, _, length in table_maker.stack_candidates():
            for count in range(int(KNOBS["stack_count"].low), int(KNOBS["stack_count"].high) + 1):
                seed = _centred(sizes, table, typical, {**base, "stack_model": model, "stack_count": count, "stack_l": length})
                if seed is None:
                    continue
                trial = apply(sizes, STEPS["leakage"], seed)
                step = hand.Clamp(trial, table, typical).step()
                hot_hold, _ = hand.Clamp(trial, table, extremes[1]).hold()
                if SEED_STEP_V[0] <= step <= SEED_STEP_V[1] and hot_hold >= rule("hot_hold").low + 0.1:
                    drift = max(abs(hand.Clamp(trial, table, corner).trip()[0] - evaluate.TARGET_V) for corner in extremes)
                    chosen.append((drift, seed))
        if chosen:
            drift, seed = hand.least(chosen)
            report(f"size: leakage: hand seed at {amps * 1e6:.2f} uA, {seed['stack_count']} x {seed['stack_model']} "
                   f"L {seed['stack_l']:g} um, trip moves {drift * 1e3:.0f} mV from -40 to 125 C by hand")
            return seed
    report("size: leakage: no stack candidate serves any seed current, so the seed is the present static path")
    return current(sizes, STEPS["leakage"])


SEEDS = {"rc": seed_rc, "big": seed_big, "leakage": seed_leakage}
KNOBS = {knob.name: knob for step in STEPS.values() for knob in step}


# rules that every trial is scored against

def _is_warm(result):
    return abs(result["temp"] - WARM_C) < 0.01


def _is_hot(result):
    return abs(result["temp"] - HOT_C) < 0.01


def _everywhere(result):
    return True


def _process(result):
    return result["corner"] in PROCESS_CORNERS


def _extreme(result):
    return result["corner"] in {f"{p}_{t}" for p in PROCESS_CORNERS for t in ("hot", "cold")}


def _peak(result):
    return evaluate.greatest([result["peak_a"], result["peak_b"]])


def _chatter(result):
    if result["plateau_low"] is None or result["hold_v"] is None:
        return None
    return result["plateau_low"] - result["hold_v"]


def _centre(result):
    return None if result["trip_v"] is None else abs(result["trip_v"] - evaluate.TARGET_V)


def _step(result):
    if result.get("trip_highest_v") is None or result.get("trip_lowest_v") is None:
        return None
    return (result["trip_highest_v"] - result["trip_lowest_v"]) / (evaluate.TRIM_CODES - 1)


def _start_a(result):
    return None if result["start_a"] is None else abs(result["start_a"] - evaluate.STANDBY_V)


def _start_b(result):
    return None if result["start_b"] is None else abs(result["start_b"])


@dataclass(frozen=True)
class Rule:
    name: str
    text: str
    figure: object
    where: object = _everywhere
    low: float = None
    high: float = None
    scale: float = 0.05
    unit: str = "V"
    stretch: bool = False

    def worst(self, results):
        """The worst (value, corner) over the corners the rule holds at; a failed figure is worst."""
        samples = [(self.figure(result), result["corner"]) for result in results if self.where(result)]
        if not samples:
            raise SizeError(f"rule {self.name} holds at none of the corners evaluated")
        for value, corner in samples:
            if value is None:
                return None, corner
        if self.high is not None:
            return hand.greatest(samples)
        return hand.least(samples)

    def excess(self, results):
        """How far the worst corner lies past the limit, in units of the rule's scale; 0 when met."""
        value, _ = self.worst(results)
        if value is None:
            return FAILED_EXCESS
        if self.high is not None:
            return max(0.0, (value - self.high) / self.scale)
        return max(0.0, (self.low - value) / self.scale)


RULES = (
    Rule("peak", "surge peak, from 3.3 V and from 0 V", _peak, high=5.7, scale=0.1),
    Rule("clamp_voltage", "rail on the 0.5 A plateau", lambda r: r["plateau_high"], high=5.7, scale=0.1),
    Rule("chatter", "plateau above the hold voltage", _chatter, low=0.1),
    Rule("recovery", "rail 20 us after the surge", lambda r: r["recovered"], low=3.2),
    Rule("hold", "hold voltage at the trimmed code", lambda r: r["hold_v"], low=3.45),
    Rule("hold_reset", "hold voltage at code 8, which the benches apply until a calibrator exists",
         lambda r: r["hold_reset_v"], low=3.45),
    Rule("hot_trip", "trip at 125 C with the 25 C code", lambda r: r["trip_v"], _is_hot, low=3.45),
    Rule("hot_hold", "hold at 125 C with the 25 C code", lambda r: r["hold_v"], _is_hot, low=3.4),
    Rule("ramp", "peak current on the 20 us power-up ramp", lambda r: r["ramp_a"], high=10e-6, scale=2e-6, unit="A"),
    Rule("trip_centre", "trimmed trip from 4.0 V at 25 C", _centre, _is_warm, high=0.07, scale=0.02),
    Rule("step", "mean trim step at 25 C", _step, _is_warm, high=0.1, scale=0.01),
    Rule("standby", "rail current at 3.3 V, trimmed, at 25 C", lambda r: r["standby_a"], _is_warm, high=1e-6,
         scale=0.1e-6, unit="A"),
    Rule("drift", "untrimmed trip from the typical one at 25 C", lambda r: r.get("drift_v"), _process, high=DRIFT_MAX_V),
    Rule("start_precharged", "rail before the surge, from its 3.3 V start", _start_a, high=0.1),
    Rule("start_discharged", "rail before the surge, from 0 V", _start_b, high=0.1),
    Rule("trip_temperature", "trimmed trip at -40 C and 125 C", lambda r: r["trip_v"], _extreme, low=3.6, stretch=True),
)


def rule(name):
    for each in RULES:
        if each.name == name:
            return each
    raise SizeError(f"no rule {name!r}")


def add_drift(results):
    """Each process corner's untrimmed trip less the typical one."""
    by_name = {result["corner"]: result for result in results}
    typical = by_name.get("tt", {}).get("untrimmed_v")
    for name in PROCESS_CORNERS:
        if name in by_name:
            trip = by_name[name].get("untrimmed_v")
            by_name[name]["drift_v"] = None if trip is None or typical is None else abs(trip - typical)
    return results


def drift_flags(untrimmed, limit=DRIFT_MAX_V):
    """Process corners whose untrimmed trip at 25 C lies more than limit from the typical one, with the distance."""
    missing = [name for name in PROCESS_CORNERS if name not in untrimmed]
    if missing:
        raise SizeError(f"no untrimmed trip at {', '.join(missing)}")
    typical = untrimmed["tt"]
    if typical is None:
        raise SizeError("the typical untrimmed trip failed, so no corner can be judged")
    flagged = []
    for name in PROCESS_CORNERS:
        trip = untrimmed[name]
        if trip is None:
            flagged.append((name, None))
        elif abs(trip - typical) > limit:
            flagged.append((name, trip - typical))
    return flagged


def window(results, top=5.7, margin=0.1):
    """The big-FET window: the greatest peak and the least plateau-over-hold margin, each with its corner."""
    peak = Rule("peak", "", _peak, high=top).worst(results)
    chatter = Rule("chatter", "", _chatter, low=margin).worst(results)
    met = peak[0] is not None and chatter[0] is not None and peak[0] <= top and chatter[0] >= margin
    return peak, chatter, met


def cost(step, sizes, results):
    """What a step aims at once the rules are met: a low peak, a small FET, a low standby with reach to spare.

    The leakage step also keeps the mean trim step 15 mV under the 0.1 V row, because the row bounds the
    largest step, and the hold at code 8 50 mV over its rule, for the shift that extraction brings.
    """
    peak, _ = Rule("peak", "", _peak, high=0.0).worst(results)
    if peak is None:
        return FAILED_EXCESS
    if step == "rc":
        ramp, _ = rule("ramp").worst(results)
        return peak / 5.7 + 0.25 * (FAILED_EXCESS if ramp is None else ramp / 10e-6)
    if step == "big":
        return peak / 5.7 + 0.1 * sizes["big"]["w"] / 1000.0
    standby, _ = rule("standby").worst(results)
    warm = [result for result in results if _is_warm(result)]
    reach = [min(result["trip_highest_v"] - evaluate.TARGET_V, evaluate.TARGET_V - result["trip_lowest_v"])
             for result in warm if result.get("trip_highest_v") is not None and result.get("trip_lowest_v") is not None]
    mean_step, _ = rule("step").worst(results)
    hold, _ = rule("hold_reset").worst(results)
    if None in (standby, mean_step, hold) or len(reach) != len(warm):
        return FAILED_EXCESS
    return (standby / STANDBY_BUDGET_A + max(0.0, REACH_MARGIN_V - min(reach)) / 0.05
            + max(0.0, mean_step - STEP_AIM_V) / 0.005 + max(0.0, HOLD_AIM_V - hold) / 0.01)


def score(step, sizes, results):
    hard = sum(rule.excess(results) for rule in RULES if not rule.stretch)
    stretch = sum(rule.excess(results) for rule in RULES if rule.stretch)
    return HARD_WEIGHT * hard + STRETCH_WEIGHT * stretch + cost(step, sizes, results)


# the search

def search(knobs, objective, trials, seed, start=()):
    """TPE search over the knobs: the given starting points first, then the sampler's own."""
    if trials < 1:
        raise SizeError("a search needs one trial or more")
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(direction="minimize", sampler=optuna.samplers.TPESampler(seed=seed))
    queued = []
    for params in start:
        snapped = {knob.name: knob.snap(params[knob.name]) for knob in knobs}
        if snapped not in queued:
            queued.append(snapped)
            study.enqueue_trial(snapped)

    def wrapped(trial):
        return objective({knob.name: knob.suggest(trial) for knob in knobs}, trial.number)

    study.optimize(wrapped, n_trials=trials)
    best = study.best_trial
    return {knob.name: knob.snap(best.params[knob.name]) for knob in knobs}, best.value, [t.value for t in study.trials]


class Sizer:
    """Evaluates sizes on the schematic at every corner, once each."""

    def __init__(self, corners, folder, jobs, report=print):
        self.corners, self.folder, self.jobs, self.report = corners, Path(folder), jobs, report
        self.seen = {}
        self.count = 0

    def results(self, sizes):
        key = json.dumps(sizes, sort_keys=True)
        if key not in self.seen:
            folder = self.folder / f"run{self.count:03d}"
            self.count += 1
            started = time.monotonic()
            self.report(f"size: run {folder.name} in {folder}")
            try:
                self.seen[key] = add_drift(evaluate.evaluate(sizes, self.corners, folder, self.jobs, report=self.report))
            except (evaluate.EvaluateError, spice.SpiceError) as error:
                self.report(f"size: run {folder.name} failed: {error}")
                self.seen[key] = error
            self.report(f"size: run {folder.name} took {time.monotonic() - started:.1f} s")
        return self.seen[key]


def run_step(step, sizes, table, sizer, trials, seed, report=print):
    knobs = STEPS[step]
    start = [current(sizes, knobs)]
    try:
        start.append(SEEDS[step](sizes, table, sizer.corners))
    except hand.HandError as error:
        report(f"size: {step}: no hand seed ({error}); the search starts from the present sizes only")

    def objective(params, number):
        trial_sizes = apply(sizes, knobs, params)
        results = sizer.results(trial_sizes)
        if isinstance(results, Exception):
            value = FAILED_SCORE
        else:
            value = score(step, trial_sizes, results)
        shown = ", ".join(f"{knob.name} {knob.snap(params[knob.name])}" for knob in knobs)
        report(f"size: {step} trial {number + 1}/{trials}: {shown}: score {value:.4g}")
        return value

    best, value, _ = search(knobs, objective, trials, seed, start)
    if value >= FAILED_SCORE:
        raise SizeError(f"step {step}: every trial failed to simulate")
    return apply(sizes, knobs, best), value


# report

def rule_lines(results):
    lines = []
    for rule in RULES:
        value, corner = rule.worst(results)
        limit = f"<= {rule.high:g}" if rule.high is not None else f">= {rule.low:g}"
        shown = "failed" if value is None else f"{value:.4g}"
        state = "met" if rule.excess(results) == 0 else "NOT MET"
        kind = " (stretch)" if rule.stretch else ""
        lines.append((rule.name, rule.text + kind, shown, rule.unit, limit, corner, state))
    return lines


FIELDS = (("code", "code", "{}"), ("untrimmed_v", "trip at 8 V", "{:.3f}"), ("trip_v", "trip V", "{:.3f}"),
          ("hold_v", "hold V", "{:.3f}"), ("hold_reset_v", "hold at 8 V", "{:.3f}"), ("standby_a", "standby uA", "{:.3f}"),
          ("peak_a", "peak 3.3 V", "{:.3f}"), ("peak_b", "peak 0 V", "{:.3f}"), ("plateau_low", "plateau V", "{:.3f}"),
          ("recovered", "recovered V", "{:.3f}"), ("ramp_a", "ramp uA", "{:.3f}"))


def _cell(result, key, form):
    value = result.get(key)
    if value is None:
        return "failed" if key in result else "-"
    if key in ("standby_a", "ramp_a"):
        value *= 1e6
    return form.format(value)


def render_report(sizes, results, flags, command, steps):
    lines = ["Sizing report", "=============", "",
             f"This file is generated by ``{command}``; do not edit it. The run sized the clamp in the steps "
             f"{', '.join(steps)} and simulated the schematic netlist that xschem exports from the result at the "
             "13 sign-off corners. Each corner uses the trim code that the trips at codes 0, 8 and 15 give at 25 C, "
             "and a corner at -40 C or 125 C uses the code of its process at 25 C.", "",
             "Sizes", "-----", ""]
    rows = [(entry, sizes[entry]["model"], f"{sizes[entry]['w']:g}", f"{sizes[entry]['l']:g}",
             str(sizes[entry].get("count", sizes[entry].get("segments", "")))) for entry in sizing.ENTRIES]
    lines += rst.table(("entry", "model", "W um", "L um", "count"), rows)
    lines += ["", "Rules", "-----", "", "The worst corner of each rule:", ""]
    lines += rst.table(("rule", "figure", "worst", "unit", "limit", "corner", "state"), rule_lines(results))
    lines += ["", "Corners", "-------", ""]
    rows = [(result["corner"], *[_cell(result, key, form) for key, _, form in FIELDS]) for result in results]
    lines += rst.table(("corner", *[title for _, title, _ in FIELDS]), rows)
    lines += ["", "Drift flag", "----------", ""]
    if flags:
        lines.append("These process corners need a redesign, because their untrimmed trip at 25 C lies more than "
                     f"{DRIFT_MAX_V} V from the typical one: "
                     + ", ".join(f"{name} ({'failed' if delta is None else f'{delta:+.3f} V'})" for name, delta in flags) + ".")
    else:
        lines.append(f"No process corner's untrimmed trip at 25 C lies more than {DRIFT_MAX_V} V from the typical one.")
    return "\n".join(lines) + "\n"


def _shown(path):
    path = Path(path).resolve()
    return path.relative_to(sizing.ROOT) if path.is_relative_to(sizing.ROOT) else path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="liptrim size", description="size the clamp in three steps over every corner")
    parser.add_argument("--kit", default=evaluate.KIT)
    parser.add_argument("--sizes", default=str(sizing.START), help="starting sizes")
    parser.add_argument("--table", default=str(hand.TABLE))
    parser.add_argument("--limits", default=str(hand.LIMITS))
    parser.add_argument("--out", default=str(sizing.SIZES))
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--runs", default=str(RUNS), help="run folder")
    parser.add_argument("--trials", type=int, default=TRIALS, help="trials in each step")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--steps", default=",".join(STEPS))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--allow-flag", action="store_true", help="exit 0 even when the drift flag is raised")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        if args.kit != evaluate.KIT:
            raise SizeError(f"kit {args.kit!r} is not on this machine; liptrim sizes for {evaluate.KIT!r}")
        steps = [step.strip() for step in args.steps.split(",") if step.strip()]
        if unknown := [step for step in steps if step not in STEPS]:
            raise SizeError(f"unknown step {unknown[0]!r}; the steps are {', '.join(STEPS)}")
        sizes = normalise(sizing.load(args.sizes))
        table = hand.Table(args.table)
        corners = hand.corners(args.limits)
        sizer = Sizer(corners, args.runs, args.jobs)

        # run the steps in order, each from the last one's best
        for number, step in enumerate(steps):
            print(f"size: step {number + 1}, {step}, {args.trials} trials, seed {args.seed + number}")
            sizes, value = run_step(step, sizes, table, sizer, args.trials, args.seed + number)
            print(f"size: step {step} done, best score {value:.4g}")

        # judge the result
        results = sizer.results(sizes)
        if isinstance(results, Exception):
            raise SizeError(f"the chosen sizes failed to simulate: {results}")
        flags = drift_flags({r["corner"]: r.get("untrimmed_v") for r in results if r["corner"] in PROCESS_CORNERS})
    except (SizeError, sizing.SizesError, hand.HandError, evaluate.EvaluateError, evaluate.SetupError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 2

    # write the sizes and the report
    command = (f"liptrim size --sizes {_shown(args.sizes)} --trials {args.trials} --seed {args.seed} --steps {','.join(steps)}")
    header = [f"Generated by {command}; do not edit.", "Lengths and widths in um. A MOS wider than max_finger_um is drawn as equal fingers,",
              "each its own instance, and a resistor with segments as equal series pieces."]
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(sizing.dump(sizes, header))
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(render_report(sizes, results, flags, command, steps))
    for name, text, shown, unit, limit, corner, state in rule_lines(results):
        print(f"size: {name}: worst {shown} {unit} at {corner}, limit {limit}: {state}")
    print(f"size: wrote {args.out} and {args.report} after {sizer.count} runs in {time.monotonic() - started:.0f} s")

    # raise the drift flag
    for name, delta in flags:
        shown = "failed" if delta is None else f"{delta:+.3f} V from tt"
        print(f"size: drift flag: {name} untrimmed trip {shown}; this corner needs a redesign")
    if flags and not args.allow_flag:
        print("size: the drift flag is raised (use --allow-flag to exit 0)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
