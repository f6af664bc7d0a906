"""Schematic runs of the optimiser"""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

from liptrim.clamp import calibrate, schematic, trimcode
from liptrim.clamp import sizes as sizing
from liptrim.clamp.benches.settings import (AMPS_PER_UM, DELAY_S, FALL_S, FIRING_S, LOAD_F, POWER_HOLD_S, POWER_UP_S,
                                            PRECHARGE_OHM, PRECHARGE_SETTLE_S, PRECHARGE_UP_S, RECOVERY_S, RISE_S,
                                            SURGE_A, WIDTH_S)
from liptrim.clamp.benches.settings import RESET_CODE as UNTRIMMED_CODE
from liptrim.clamp.decks import macro_lines, render
from liptrim.kit import devices as table_maker
from liptrim.kit import spice
from liptrim.kit.deck import DeckError
from liptrim.kit.spice import measure_failure

KIT = "sky130"
XSCHEM_TIMEOUT_S = 120
SETTLED_S = 200e-9

# power-up ramp of the ramp row
POWER_UP_V = 3.3

# slow ramp for trip and hold: it rises at 50 mV/us as the pulse bench does, but falls at
# 50 mV/us where the pulse bench falls at 10 mV/us, to keep each optimiser run short, so
# the hold it measures can differ from the pulse bench's. At ff_hot with code 8 the sizing
# report's run gives 3.529 V on the schematic and the sign-off run 3.572 V on the extracted
# layout; that gap mixes the fall rate with extraction and was not split between them.
SLOW_BOTTOM_V = 2.8
SLOW_START_V = 3.0
SLOW_LEAD_S = 10e-6
SLOW_TOP_V = 5.0
SLOW_UP_S = 40e-6
SLOW_DWELL_S = 2e-6
SLOW_DOWN_S = 44e-6
STANDBY_V = 3.3

POWER_UP_CODE = 0
TARGET_V = 4.0
TRIM_CODES = 16

RESULT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class EvaluateError(RuntimeError):
    pass


class SetupError(RuntimeError):
    """A fault of the machine or the inputs rather than of the sizes, which no trial can get past."""


def threshold_amps(sizes):
    return sizes["big"]["w"] * AMPS_PER_UM


# export the schematic netlist

def export(sizes, folder, rcfile=None):
    """Type out the schematic of these sizes and let xschem netlist it, as make netlist does."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    root = os.environ.get("PDK_ROOT")
    if rcfile is None:
        if not root:
            raise SetupError("PDK_ROOT is not set")
        rcfile = Path(root) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    if not Path(rcfile).is_file():
        raise SetupError(f"no xschemrc at {rcfile}")
    (folder / "clamp.sch").write_text(schematic.render(sizing.devices(sizes), source="liptrim size trial"))
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    command = ["xschem", "--rcfile", str(rcfile), "-n", "-s", "-q", "-x", "--tcl",
               "set top_is_subckt 1; set undo_type memory", "-o", str(folder), "-N", "clamp.spice",
               str(folder / "clamp.sch")]
    try:
        subprocess.run(command, cwd=folder, env=dict(os.environ, HOME=str(home)), stdin=subprocess.DEVNULL,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=XSCHEM_TIMEOUT_S)
    except FileNotFoundError:
        raise SetupError("xschem is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SetupError(f"xschem did not finish within {XSCHEM_TIMEOUT_S} s") from None
    netlist = folder / "clamp.spice"
    if not netlist.is_file() or not any(line.lower().startswith(".subckt clamp ") for line in netlist.read_text().splitlines()):
        raise SetupError(f"xschem wrote no .subckt clamp to {netlist}")
    return netlist


# write one corner's deck

@contextmanager
def _template_faults():
    """A missing or broken deck template fails every trial alike, so it is a setup fault."""
    try:
        yield
    except DeckError as error:
        raise SetupError(str(error)) from None


def trim_levels(code):
    if not 0 <= code < TRIM_CODES:
        raise EvaluateError(f"trim code {code} is outside 0 to {TRIM_CODES - 1}")
    return trimcode.pins(code)


def trim_alters(code):
    levels = trim_levels(code)
    with _template_faults():
        return macro_lines("clamp.sp.j2", "retrim", levels)


# The slow ramp starts from 0 V, because an operating point solved at 3 V was found latched
# with s above the rail. Its lead-in can fire the detector, so trip and hold are read after it.
SLOW = ((0, 0.0), (SLOW_LEAD_S, SLOW_START_V), (2 * SLOW_LEAD_S, SLOW_START_V),
        (2 * SLOW_LEAD_S + SLOW_UP_S, SLOW_TOP_V), (2 * SLOW_LEAD_S + SLOW_UP_S + SLOW_DWELL_S, SLOW_TOP_V),
        (2 * SLOW_LEAD_S + SLOW_UP_S + SLOW_DWELL_S + SLOW_DOWN_S, SLOW_BOTTOM_V))
POWER_UP = ((0, 0.0), (POWER_UP_S, POWER_UP_V), (POWER_UP_S + POWER_HOLD_S, POWER_UP_V))

# The pulse run powers the precharge up from 0 V, as the pulse bench does, because the operating
# point solved with the rail precharged can be a false state.
PRECHARGE = ((0, 0.0), (PRECHARGE_UP_S, STANDBY_V))
DISCHARGE = ((0, 0.0), (PRECHARGE_UP_S, 0.0))


PULSE_MEASURES = ("start_a", "peak_a", "plateau_low", "plateau_high", "gate_min", "recovered", "start_b", "peak_b")


def measured(kind, code):
    """The figures that one run measures."""
    if kind == "trip":
        return [f"trip_{code}", f"hold_{code}"]
    if kind == "ramp":
        return [f"ramp_{code}", f"standby_{code}"]
    if kind == "pulse":
        return list(PULSE_MEASURES)
    raise EvaluateError(f"unknown run {kind!r}")


def deck(header, netlist, temp, threshold, runs, title="optimiser runs"):
    """One ngspice deck for a list of runs: ("trip", code), ("pulse", code) and ("ramp", code)."""
    levels, names = {}, []
    for kind, code in runs:
        levels[code] = trim_levels(code)
        names += measured(kind, code)
    start = PRECHARGE_UP_S + PRECHARGE_SETTLE_S
    plateau = start + DELAY_S + RISE_S
    values = dict(title=title, header=header.rstrip(), temp=temp, netlist=netlist, threshold=threshold, runs=runs,
                  levels=levels, surge=SURGE_A, delay=DELAY_S, rise=RISE_S, fall=FALL_S, width=WIDTH_S, load=LOAD_F,
                  precharge_ohm=PRECHARGE_OHM, slow=SLOW, power_up=POWER_UP, precharge=PRECHARGE, discharge=DISCHARGE,
                  lead_end=SLOW[2][0], slow_end=SLOW[-1][0], ramp_end=POWER_UP[-1][0], start=start, plateau=plateau,
                  settled=SETTLED_S, firing=FIRING_S, recovery=plateau + WIDTH_S + FALL_S + RECOVERY_S,
                  discharged_end=DELAY_S + RISE_S + WIDTH_S + FALL_S + 1e-6)
    with _template_faults():
        return render("optimiser.sp.j2", **values), names


def read(text, names):
    """Each named figure from a log, None where its measure failed; an unreadable log raises."""
    found = {}
    failed = set()
    for line in text.splitlines():
        if match := measure_failure(line):
            failed.add(match)
            continue
        if (match := RESULT.match(line)) and match[1].lower() in {name.lower() for name in names}:
            try:
                found.setdefault(match[1].lower(), []).append(float(match[2]))
            except ValueError:
                raise EvaluateError(f"unreadable figure line: {line.strip()}") from None
    figures = {}
    for name in names:
        values = found.get(name.lower(), [])
        if len(values) > 1:
            raise EvaluateError(f"figure {name} appears {len(values)} times")
        if values:
            figures[name] = values[0]
        elif name.lower() in failed:
            figures[name] = None
        else:
            raise EvaluateError(f"figure {name} is missing from the log")
    return figures


def analyses_done(text, count, temp):
    found = spice.temperatures(text)
    if len(found) != count:
        raise EvaluateError(f"the log shows {len(found)} analyses, not {count}")
    if wrong := [value for value in found if abs(value - temp) > 0.01]:
        raise EvaluateError(f"an analysis ran at {wrong[0]:g} C, not {temp:g} C")


def analysis_count(runs):
    return sum(2 if kind == "pulse" else 1 for kind, _ in runs)


def simulate(corner, netlist, threshold, runs, folder, kit=KIT):
    header = table_maker.header(kit, corner.process, corner.res, corner.cap)
    text, names = deck(header, netlist, corner.temp, threshold, runs, title=f"optimiser runs at {corner.name}")
    log = spice.run(text, folder, corner.name)
    errors = [line for line in spice.problems(log) if not measure_failure(line)]
    if errors:
        raise EvaluateError(f"{corner.name}: ngspice reported {errors[0]}")
    analyses_done(log, analysis_count(runs), corner.temp)
    return read(log, names)


# choose the code as the calibrator will

def trim_code(trip_8, trip_0, trip_15, target=TARGET_V):
    """Code nearest the target from the trips at codes 8, 0 and 15, or None where they can't give one."""
    if None in (trip_8, trip_0, trip_15):
        return None
    step = (trip_0 - trip_15) / (TRIM_CODES - 1)
    if step <= 0:
        return None
    return calibrate.nearest(trip_8, step, target)


def calibrated_at(corner, corners):
    """The 25 C corner whose code a corner uses: its own at 25 C, else the nominal corner of its process."""
    if abs(corner.temp - 25.0) < 0.01:
        return corner.name
    for other in corners:
        if other.process == corner.process and other.res == "nom" and other.cap == "nom" and abs(other.temp - 25.0) < 0.01:
            return other.name
    raise EvaluateError(f"no 25 C corner of process {corner.process} to take {corner.name}'s code from")


def evaluate(sizes, corners, folder, jobs=1, kit=KIT, report=print):
    """Every optimiser figure of one set of sizes at every corner, two waves of ngspice runs."""
    folder = Path(folder).resolve()
    netlist = export(sizes, folder)
    threshold = threshold_amps(sizes)
    warm = [corner for corner in corners if abs(corner.temp - 25.0) < 0.01]

    # first wave: the trips at 25 C that choose each corner's code
    first = [("trip", UNTRIMMED_CODE), ("trip", 0), ("trip", TRIM_CODES - 1)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        untrimmed = dict(zip([c.name for c in warm], pool.map(
            lambda corner: simulate(corner, netlist, threshold, first, folder / "trim" / corner.name, kit), warm)))
    codes = {}
    for name, figures in untrimmed.items():
        codes[name] = trim_code(figures[f"trip_{UNTRIMMED_CODE}"], figures["trip_0"], figures[f"trip_{TRIM_CODES - 1}"])

    # second wave: surge, power-up, trimmed trip, hold and standby at every corner
    def second(corner):
        code = codes[calibrated_at(corner, corners)]
        applied = UNTRIMMED_CODE if code is None else code
        runs = [("trip", applied), ("pulse", applied), ("ramp", POWER_UP_CODE)]
        if applied != UNTRIMMED_CODE:
            runs.append(("trip", UNTRIMMED_CODE))
        if applied != POWER_UP_CODE:
            runs.append(("ramp", applied))
        figures = simulate(corner, netlist, threshold, runs, folder / "corner" / corner.name, kit)
        result = {"corner": corner.name, "temp": corner.temp, "process": corner.process, "code": code,
                  "trip_v": figures[f"trip_{applied}"], "hold_v": figures[f"hold_{applied}"],
                  "hold_reset_v": figures[f"hold_{UNTRIMMED_CODE}"], "standby_a": figures[f"standby_{applied}"],
                  "ramp_a": greatest([figures[f"ramp_{code}"] for code in {POWER_UP_CODE, applied}]),
                  **{key: figures[key] for key in ("start_a", "peak_a", "plateau_low", "plateau_high", "gate_min",
                                                   "recovered", "start_b", "peak_b")}}
        if corner.name in untrimmed:
            trips = untrimmed[corner.name]
            result.update(untrimmed_v=trips[f"trip_{UNTRIMMED_CODE}"], untrimmed_hold_v=trips[f"hold_{UNTRIMMED_CODE}"],
                          trip_highest_v=trips["trip_0"], trip_lowest_v=trips[f"trip_{TRIM_CODES - 1}"])
        report(f"size:   {corner.name}: code {code}, peak {_shown(result['peak_a'])}/{_shown(result['peak_b'])} V, "
               f"trip {_shown(result['trip_v'])} V, hold {_shown(result['hold_v'])} V")
        return result

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(second, corners))


def greatest(values):
    """The greatest figure, or None where any of them failed."""
    values = list(values)
    if not values or None in values:
        return None
    return max(values)


def _shown(value):
    return "failed" if value is None else f"{value:.3f}"
