"""Clamp command benches"""

import argparse
import json
import math
import os
import re
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

from liptrim import calibrate
from liptrim import hand
from liptrim import sizes as sizing
from liptrim import spice
from liptrim.bisect import BisectError
from liptrim.calibrate import pins
from liptrim.deck import DeckError, macro_lines, render

# shape the surge
DELAY_S = 100e-9
SURGE_A = 0.5
RISE_S = 10e-9
WIDTH_S = 1e-6
FALL_S = 10e-9
LOAD_F = 100e-12
PRECHARGE_OHM = 10e3
RECOVERY_S = 20e-6
FIRING_S = 50e-9

# Run A powers its rail up from 0 V through the precharge resistor rather than solving the operating
# point at vdd. There Newton can settle on a false state in which an xhigh_po body segment holds over
# 100 V, where the kit's voltage coefficient makes its resistance negative (tt mismatch samples 138 and 167).
PRECHARGE_UP_S = 20e-6
PRECHARGE_SETTLE_S = 10e-6

# shape the slow ramp for trip and hold
RAMP_TOP_V = 5.0
RAMP_UP_S = 100e-6
RAMP_DWELL_S = 10e-6
RAMP_BOTTOM_V = 2.5
RAMP_DOWN_S = 250e-6
AMPS_PER_UM = 1e-6

# A clamp whose hold voltage is near or below the rail stays latched on a real supply, but the
# 10 kOhm source of run A cannot keep it on. Recovery is therefore reported only above this hold.
HOLD_MIN_V = 3.45

# The code of the untrimmed trip, applied too where the calibrator refuses
RESET_CODE = calibrate.UNTRIMMED_CODE

DISCHARGED_V = 0.1
PRECHARGED_V = 0.1
MEASURES = ("zero_a", "start_a", "peak_a", "gate_min", "recovered", "start_b", "peak_b", "trip_up", "hold")
GATE_NET = "g"

# A surge run stops once the rail passes this level, and its peak then reads as at least this, which the
# 6.0 V row still fails. The plateau figures of a stopped run A are withheld, as the run ends before them.
STOP_V = 6.3
AFTER_PEAK = ("gate_min", "recovered")
RUNS = 3


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setting:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    temp: float
    vdd: float
    # the netlist as extracted, where the netlist above is a copy scaled for the corner's temperature
    unscaled: Path | None = None


def read_setting(environ=os.environ):
    """The run that signoff describes in its SIGNOFF_* variables."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    if missing := [name for name in names if not environ.get(name)]:
        raise BenchError(f"{', '.join(missing)} not set")
    numbers = {}
    for name in ("SIGNOFF_TEMP", "SIGNOFF_VDD"):
        try:
            numbers[name] = float(environ[name])
        except ValueError:
            raise BenchError(f"{name} is not a number: {environ[name]!r}") from None
    found = Setting(Path(environ["SIGNOFF_HEADER"]).resolve(), Path(environ["SIGNOFF_NETLIST"]).resolve(),
                    Path(environ["SIGNOFF_DIR"]).resolve(), environ["SIGNOFF_CORNER"], numbers["SIGNOFF_TEMP"],
                    numbers["SIGNOFF_VDD"])

    # check the inputs before ngspice sees them
    if not found.header.is_file():
        raise BenchError(f"no corner header at {found.header}")
    if not found.netlist.is_file():
        raise BenchError(f"no clamp netlist at {found.netlist}")
    if not any(line.split()[:2] == [".subckt", "clamp"] for line in found.netlist.read_text().lower().splitlines()):
        raise BenchError(f"{found.netlist} holds no .subckt clamp")
    return found


def threshold_amps(sizes):
    """Rail current that counts as the clamp conducting, scaled to the big FET."""
    try:
        width = sizes["big"]["w"]
    except (KeyError, TypeError):
        raise BenchError("the sizes have no [big] w") from None
    return width * AMPS_PER_UM


def trim_lines(code):
    """Ties each trim pin to the clamp's vdd when its bit is set, else to ground."""
    return macro_lines("clamp.sp.j2", "tied", pins(code))


def _number(value):
    return f"{value:.6g}"


def clamp_nets(netlist):
    """Every word after the name of an element inside .subckt clamp, in lower case: its nets among them."""
    return {word.lower() for words in clamp_elements(netlist) for word in words[1:] if "=" not in word}


def deck(setting, threshold, code=RESET_CODE, gate=True, osdi=None, stiff=True, waveforms=False):
    """The pulse bench's deck; osdi loads a compiled model first, stiff=False leaves out run C, and waveforms
    writes the rail of runs A and B for the datasheet."""
    start = PRECHARGE_UP_S + PRECHARGE_SETTLE_S
    plateau = start + DELAY_S + RISE_S
    return render("pulse.sp.j2", header=setting.header, netlist=setting.netlist, levels=pins(code), threshold=threshold,
                  gate=gate, stop_v=STOP_V, osdi=osdi, stiff=stiff, waveforms=waveforms,
                  surge=SURGE_A, delay=DELAY_S, rise=RISE_S, fall=FALL_S, width=WIDTH_S, load=LOAD_F,
                  precharge_ohm=PRECHARGE_OHM, precharge_up=PRECHARGE_UP_S, ramp_up=RAMP_UP_S, ramp_top=RAMP_TOP_V,
                  ramp_dwell=RAMP_DWELL_S, ramp_bottom=RAMP_BOTTOM_V, ramp_end=RAMP_UP_S + RAMP_DWELL_S + RAMP_DOWN_S,
                  start=start, plateau=plateau, firing=FIRING_S, recovery=plateau + WIDTH_S + FALL_S + RECOVERY_S,
                  discharged_end=DELAY_S + RISE_S + WIDTH_S + FALL_S + RECOVERY_S + 1e-6)


def check_analyses(text, temp, runs=RUNS):
    """Every run must have been simulated, each at the corner's temperature."""
    found = spice.temperatures(text)
    if len(found) != runs:
        raise BenchError(f"the log shows {len(found)} analyses, not {runs}")
    if wrong := [value for value in found if abs(value - temp) > 0.01]:
        raise BenchError(f"an analysis ran at {wrong[0]:g} C, not {temp:g} C")


def check_runs(measured, vdd):
    """Each run must start where it claims to, or its peak belongs to another case."""
    if abs(measured["zero_a"]) > DISCHARGED_V:
        raise BenchError(f"run A started at {measured['zero_a']:.3g} V, not from a discharged rail before its precharge")

    # A clamp that conducts at or below vdd settles lower, and its peak would not be the precharged case.
    # The 0.1 V allowed is 10 uA through the 10 kOhm, the most that the ramp row lets the clamp draw.
    if abs(measured["start_a"] - vdd) > PRECHARGED_V:
        raise BenchError(f"run A reached {measured['start_a']:.3g} V before the surge, not the rail precharged to {vdd:g} V")
    if abs(measured["start_b"]) > DISCHARGED_V:
        raise BenchError(f"run B started at {measured['start_b']:.3g} V, not from a discharged rail")


def stopped(measured, run):
    """Whether a surge run ended at the stop, the rail having passed STOP_V."""
    return measured[f"peak_{run}"] >= STOP_V


def check_plateau(measured):
    """A run A that did not stop must have measured its plateau; one that stopped has no plateau to measure."""
    if stopped(measured, "a"):
        return
    if missing := [name for name in AFTER_PEAK if name in measured and measured[name] is None]:
        raise BenchError(f"measure {missing[0]} failed, though run A did not stop")


def figure_lines(measured):
    """The lines for signoff, peak_v from run A and then run B; gate_min_v only where the gate was probed and
    run A reached the plateau."""
    lines = [f"peak_v = {_number(measured['peak_a'])}", f"peak_v = {_number(measured['peak_b'])}"]
    for run, name in (("a", "A"), ("b", "B")):
        if stopped(measured, run):
            lines.append(f"pulse: run {name} stopped once the rail passed {STOP_V:g} V, so its peak_v is where it stopped")
    if stopped(measured, "a"):
        lines.append("pulse: gate_min_v and recovered_v are withheld, as run A stopped before the plateau")
    elif "gate_min" not in measured:
        lines.append(f"gate_min_v is withheld, as the netlist has no net {GATE_NET} to probe")
    else:
        lines.append(f"gate_min_v = {_number(measured['gate_min'])}")
    lines += [f"trip_up_v = {_number(measured['trip_up'])}", f"hold_v = {_number(measured['hold'])}"]
    if not stopped(measured, "a") and measured["hold"] >= HOLD_MIN_V:
        lines.append(f"recovered_v = {_number(measured['recovered'])}")
    elif not stopped(measured, "a"):
        lines.append(f"recovered_v is withheld because the clamp holds down to {measured['hold']:.3f} V, "
                     f"below {HOLD_MIN_V} V, and would stay latched on a real supply")
    return lines


def pulse(setting):
    started = time.monotonic()
    threshold = threshold_amps(sizing.load())
    code = applied_code(setting, "pulse")
    print(f"pulse: code {code}, corner {setting.corner} at {setting.temp:g} C, hold and trip at {threshold * 1e3:.3g} mA, "
          f"log in {setting.folder / 'pulse.log'}")

    # A layout that does not match the schematic is extracted with only the ports named, so probe the
    # gate only where the netlist has it.
    gate = GATE_NET in clamp_nets(setting.netlist)
    if not gate:
        print(f"pulse: the netlist has no net {GATE_NET}, so its lowest voltage on the plateau is not measured")

    # simulate the three runs in one ngspice process
    text = spice.run(deck(setting, threshold, code, gate, waveforms=True), setting.folder, "pulse")
    measured = spice.measures(text, [name for name in MEASURES if gate or name != "gate_min"], may_fail=AFTER_PEAK)
    check_plateau(measured)
    check_analyses(text, setting.temp)
    check_runs(measured, setting.vdd)

    # print the figures
    print(f"code = {code}")
    for line in figure_lines(measured):
        print(line)
    print(f"pulse: done in {time.monotonic() - started:.1f} s")


# shape the power-up ramp
POWER_UP_S = 20e-6
POWER_HOLD_S = 20e-6
POWER_UP_CODE = 0
POWER_UP_CODES = (POWER_UP_CODE, RESET_CODE)
POWER_UP_MEASURES = ("start", "top", "end", "peak", "settled")
REACHED_V = 1e-3

# sweep the rail for characterisation
SWEEP_TOP_V = 10.0
SWEEP_STEP_V = 0.01
SWEEP_POINTS_V = (3.3, 5.0, 10.0)
SWEEP_FILE = "sweep.dat"
SWEEP_NETS = ("x", "n1", "g", "s")
RAIL_MARGIN_V = 0.5
MODEL_DEVICE = "msky130_fd_pr__nfet_g5v0d10v5"
RESISTOR_MODEL = "sky130_fd_pr__res_xhigh_po"

# The rail climbs at 10 V/s, so the rail capacitance draws about 45 pA, 1e-4 of the leakage at 3.3 V.
# Ramps from 0.1 s to 10 s give the same crossings to 0.1 mV at tt.
SWEEP_RAMP_S = 1.0


def ramp_deck(setting, codes=POWER_UP_CODES):
    return render("ramp.sp.j2", header=setting.header, netlist=setting.netlist, codes=codes,
                  levels={code: pins(code) for code in codes}, vdd=setting.vdd, up=POWER_UP_S, end=POWER_UP_S + POWER_HOLD_S)


def check_ramp(measured, vdd, codes=POWER_UP_CODES):
    """Each run must start discharged and bring the rail to vdd, and hold it there."""
    for code in codes:
        if abs(measured[f"start_{code}"]) > REACHED_V:
            raise BenchError(f"the run at code {code} started at {measured[f'start_{code}']:.3g} V, not from 0 V")
        for name, when in (("top", "the end of the ramp"), ("end", "the end of the hold")):
            if abs(measured[f"{name}_{code}"] - vdd) > REACHED_V:
                raise BenchError(f"the rail of the run at code {code} is {measured[f'{name}_{code}']:.4g} V at {when}, "
                                 f"not {vdd:g} V")


def ramp_lines(measured, codes=POWER_UP_CODES):
    """peak_a for each code, in run order, and the current left at the end of the hold."""
    lines = [f"peak_a = {_number(measured[f'peak_{code}'])}" for code in codes]
    lines += [f"settled_a = {_number(measured[f'settled_{code}'])}" for code in codes]
    return lines


def ramp(setting):
    started = time.monotonic()
    codes = tuple(dict.fromkeys((POWER_UP_CODE, applied_code(setting, "ramp"))))
    print(f"ramp: code(s) {', '.join(map(str, codes))} (code {POWER_UP_CODE} from power-up until the code is loaded, "
          f"then the calibrated code)")
    print(f"ramp: corner {setting.corner} at {setting.temp:g} C, 0 to {setting.vdd:g} V in {POWER_UP_S * 1e6:g} us, "
          f"held {POWER_HOLD_S * 1e6:g} us, log in {setting.folder / 'ramp.log'}")

    # simulate every code in one ngspice process
    text = spice.run(ramp_deck(setting, codes), setting.folder, "ramp")
    names = [f"{name}_{code}" for code in codes for name in POWER_UP_MEASURES]
    measured = spice.measures(text, names)
    check_analyses(text, setting.temp, len(codes))
    check_ramp(measured, setting.vdd, codes)

    # print the figures
    print(f"code = {codes[-1]}")
    for line in ramp_lines(measured, codes):
        print(line)
    print(f"ramp: done in {time.monotonic() - started:.1f} s")


# shape the trip ramp: a lead from 0 V to below every trip, a settle, then a slow rise across the window
TRIP_LEAD_V = 3.0
TRIP_LEAD_S = 20e-6
TRIP_SETTLE_S = 5e-6
TRIP_TOP_V = 5.5
TRIP_RATE_V_PER_S = 5e3
TRIP_STEP_S = 2e-6
TRIM_CODES = (0, RESET_CODE, 15)
STEP_CODES = tuple(range(16))
TRIP_MEASURES = ("zero", "base", "start", "trip")

# The slow part rises at 5 mV/us, a tenth of the pulse bench's ramp. At 50 mV/us the trip at tt and code 8
# read 9 mV above the 5 mV/us figure and single steps came out up to 3.5 mV short. A 2 us step reads the
# trip within 0.2 mV of a 0.5 us step.
# The lead climbs at 0.15 V/us, slower than the power-up ramp, so it does not fire the detector.

# A run stops once the rail current on the slow part passes this multiple of the trip current, so the
# latched clamp is not simulated up to the top of the ramp.
TRIP_STOP = 2.0

# power up for the standby current, then hold the rail; the current must be steady over the last part
TRIM_TEMP = 25.0
STANDBY_UP_S = 20e-6
STANDBY_HOLD_S = 30e-6
STANDBY_STEP_S = 0.5e-6
STANDBY_SETTLED_S = 10e-6
STANDBY_MEASURES = ("zero_standby", "rail_standby", "early_standby", "leak_standby")
STANDBY_STEADY = 0.01
STANDBY_STEADY_A = 1e-9
RETRIP_V = 1e-4


def trip_times():
    """Start of the slow part and end of the ramp."""
    slow = TRIP_LEAD_S + TRIP_SETTLE_S
    return slow, slow + (TRIP_TOP_V - TRIP_LEAD_V) / TRIP_RATE_V_PER_S


def trip_deck(setting, threshold, codes, title, temp=None, standby=None):
    """The trip of each code in one process, optionally at another temperature and followed by a standby run."""
    slow, end = trip_times()
    held = STANDBY_UP_S + STANDBY_HOLD_S
    first = codes[0] if codes else standby
    levels = {code: pins(code) for code in (*codes, standby) if code is not None}
    return render("trip.sp.j2", title=title, header=setting.header, netlist=setting.netlist, temp=temp, codes=codes,
                  standby=standby, first=first, levels=levels, threshold=threshold, stop=TRIP_STOP, vdd=setting.vdd,
                  lead_up=TRIP_LEAD_S, lead_v=TRIP_LEAD_V, top_v=TRIP_TOP_V, slow=slow, end=end, step=TRIP_STEP_S,
                  standby_up=STANDBY_UP_S, standby_step=STANDBY_STEP_S, early=held - STANDBY_SETTLED_S, held=held)


def trip_names(codes):
    return [f"{name}_{code}" for code in codes for name in TRIP_MEASURES]


def check_trip_rails(measured, codes):
    """Each run must start from 0 V and reach the lead voltage where its slow ramp starts."""
    for code in codes:
        if abs(measured[f"zero_{code}"]) > REACHED_V:
            raise BenchError(f"the run at code {code} started at {measured[f'zero_{code}']:.3g} V, not from 0 V")
        if abs(measured[f"base_{code}"] - TRIP_LEAD_V) > REACHED_V:
            raise BenchError(f"the rail of the run at code {code} is {measured[f'base_{code}']:.4g} V at the start of "
                             f"the slow ramp, not {TRIP_LEAD_V:g} V")


def check_standby(measured, vdd):
    """The standby run must power the rail up from 0 V to vdd and settle there."""
    if abs(measured["zero_standby"]) > REACHED_V:
        raise BenchError(f"the standby run started at {measured['zero_standby']:.3g} V, not from 0 V")
    if abs(measured["rail_standby"] - vdd) > REACHED_V:
        raise BenchError(f"the rail of the standby run is {measured['rail_standby']:.4g} V at its end, not {vdd:g} V")
    early, leak = measured["early_standby"], measured["leak_standby"]
    if abs(leak - early) > STANDBY_STEADY * abs(leak) + STANDBY_STEADY_A:
        raise BenchError(f"the standby current moved from {early:.4g} A to {leak:.4g} A over the last "
                         f"{STANDBY_SETTLED_S * 1e6:g} us of the hold, so it has not settled")


def read_trips(text, codes, temp, vdd=None):
    """The measures of every run, the trip None where the ramp never crossed the trip current.

    With vdd given, the log also holds the standby run at that rail, after the trip runs.
    """
    names = trip_names(codes) + (list(STANDBY_MEASURES) if vdd is not None else [])
    measured = spice.measures(text, names, may_fail=[f"trip_{code}" for code in codes])
    check_analyses(text, temp, len(codes) + (vdd is not None))
    check_trip_rails(measured, codes)
    if vdd is not None:
        check_standby(measured, vdd)
    return measured


def trips(measured, codes, threshold):
    """The trip of each code, None where it has none, and a message for each code without one.

    The trip is the first rising crossing of the whole run, on the lead too where the current fell back
    before the slow ramp. A clamp that still draws the trip current where the slow ramp starts has no
    rising crossing there, and its crossing on the lead is not taken as a trip.
    """
    found, notes = {}, []
    for code in codes:
        start, trip = measured[f"start_{code}"], measured[f"trip_{code}"]
        if start >= threshold:
            found[code] = None
            notes.append(f"code {code} already draws {start:.3g} A at {TRIP_LEAD_V:g} V, above the trip current of "
                         f"{threshold:.3g} A, so it has no rising crossing and its trip is withheld")
        elif trip is None:
            found[code] = None
            notes.append(f"code {code} never draws the trip current of {threshold:.3g} A up to {TRIP_TOP_V:g} V, "
                         f"so its trip is withheld")
        else:
            found[code] = trip
    return found, notes


def trim_figure_lines(found, measured, codes=TRIM_CODES):
    """untrimmed_v, trip_highest_v and trip_lowest_v where their codes tripped, then each code's start current."""
    lines = []
    for name, code in (("untrimmed_v", RESET_CODE), ("trip_highest_v", codes[0]), ("trip_lowest_v", codes[-1])):
        if found[code] is None:
            lines.append(f"trim: {name} is withheld, as code {code} has no trip")
        else:
            lines.append(f"{name} = {_number(found[code])}")
    lines += [f"start_a = {_number(measured[f'start_{code}'])}" for code in codes]
    return lines


def simulate_trips(setting, name, codes, title, log=None, temp=None, standby=None):
    """The trip of every code from one ngspice process, with the measures; says why a code has none.

    With temp, the process runs at that temperature instead of the corner's; with standby, it then
    holds the rail at vdd at that code.
    """
    threshold = threshold_amps(sizing.load())
    log = log or name
    at = setting.temp if temp is None else temp
    if standby is not None:
        print(f"{name}: standby at code {standby}, corner {setting.corner} at {at:g} C, rail from 0 to {setting.vdd:g} V "
              f"in {STANDBY_UP_S * 1e6:g} us and held {STANDBY_HOLD_S * 1e6:g} us, log in {setting.folder / f'{log}.log'}")
    if codes:
        listed = ", ".join(map(str, codes)) if len(codes) < 4 else f"{codes[0]} to {codes[-1]}"
        print(f"{name}: code(s) {listed}, corner {setting.corner} at {at:g} C, trip at {threshold * 1e3:.3g} mA, "
              f"rail from 0 to {TRIP_LEAD_V:g} V in {TRIP_LEAD_S * 1e6:g} us, then {TRIP_RATE_V_PER_S * 1e-3:g} mV/us "
              f"up to {TRIP_TOP_V:g} V, log in {setting.folder / f'{log}.log'}")
    text = spice.run(trip_deck(setting, threshold, codes, title, temp, standby), setting.folder, log)
    measured = read_trips(text, codes, at, None if standby is None else setting.vdd)
    found, notes = trips(measured, codes, threshold)
    for note in notes:
        print(f"{name}: {note}")
    return found, measured


def calibrated(setting, name):
    """The code that the calibrator chooses from this corner's or sample's trips at 25 C, or None where it refuses.

    The trips at codes 0, 8 and 15 come from their own ngspice process at 25 C, whatever the corner's
    temperature, with the same process corner, passives and mismatch sample.
    """
    step = calibrate.design_step()
    at_trim = replace(setting, netlist=setting.unscaled) if setting.unscaled else setting
    found, measured = simulate_trips(at_trim, name, TRIM_CODES, "trim analysis of the rail clamp at 25 C",
                                     log="calibrate", temp=TRIM_TEMP)
    try:
        code = calibrate.calibrate(found, step)
    except calibrate.CalibrationError as error:
        print(f"{name}: the calibrator refused: {error}")
        return None, found, measured
    levels = " ".join(f"trim{bit}={level}" for bit, level in enumerate(pins(code)))
    print(f"{name}: the calibrator chose code {code} ({levels}) at 25 C, from a step of "
          f"{(found[0] - found[15]) / 15 * 1e3:.1f} mV and an untrimmed trip of {found[RESET_CODE]:.4f} V")
    return code, found, measured


def applied_code(setting, name):
    """The calibrated code for a bench at any temperature, or the reset code where the calibrator refused."""
    code, _, _ = calibrated(setting, name)
    if code is None:
        print(f"{name}: code {RESET_CODE} is applied, so the trimmed rows fail on the trim bench")
        return RESET_CODE
    return code


def check_retrip(code, found, trimmed):
    """A code also measured in the trim analysis at 25 C must trip where it did there, or the samples differ."""
    if found.get(code) is None or trimmed.get(code) is None:
        return
    if abs(found[code] - trimmed[code]) > RETRIP_V:
        raise BenchError(f"code {code} trips at {trimmed[code]:.5f} V in the trimmed run and at {found[code]:.5f} V "
                         f"in the trim analysis at the same temperature, so the two runs are not the same clamp")


def trimmed_lines(code, found, measured, trimmed, leak, temp, warm):
    """The trim bench's figures: the 25 C trips at a 25 C corner, then code, trip_v, trip_error_v and leak_a.

    Where the calibrator refused (code None), only untrimmed_v and leak_a at code 8 are printed.
    """
    lines = []
    if code is None:
        lines += trim_figure_lines(found, measured)[:1] if warm else []
    elif warm:
        lines += trim_figure_lines(found, measured)
    else:
        lines += [f"trim: at 25 C code {each} trips at " + ("no voltage" if found[each] is None else f"{found[each]:.4f} V")
                  for each in TRIM_CODES]
    if code is not None:
        lines.append(f"code = {code}")
        if trimmed[code] is None:
            lines.append(f"trim: trip_v and trip_error_v are withheld, as code {code} has no trip at {temp:g} C")
        else:
            lines += [f"trip_v = {_number(trimmed[code])}", f"trip_error_v = {_number(abs(trimmed[code] - calibrate.TARGET_V))}"]
    lines.append(f"leak_a = {_number(leak)}")
    return lines


def trim(setting):
    started = time.monotonic()
    warm = abs(setting.temp - TRIM_TEMP) < 0.01
    code, found, measured = calibrated(setting, "trim")

    # re-simulate at the corner's temperature: standby, then the trip at the code
    applied = RESET_CODE if code is None else code
    codes = () if code is None else (code,)
    trimmed, standby = simulate_trips(setting, "trim", codes, "trimmed trip and standby current of the rail clamp",
                                      standby=applied)
    if warm and code is not None:
        check_retrip(code, found, trimmed)

    # print the figures
    for line in trimmed_lines(code, found, measured, trimmed, standby["leak_standby"], setting.temp, warm):
        print(line)
    print(f"trim: done in {time.monotonic() - started:.1f} s")


# Each set bit leaves its switch's on-resistance in series with the string, so a step that sets a bit and
# clears the ones below it changes by their difference. The bit-3 switch sees the least gate drive, because
# its source sits highest in the string (about 1.5 V at a 4.0 V trip at tt) and it has the most body effect.
# It still dropped only 0.23 mV at tt and code 8, about 300 Ohm or 0.4% of R_LSB. On a 50 mV/us ramp the
# steps that set a higher bit read up to 3.5 mV short, on the schematic too, while on 10 mV/us and slower
# ramps every step at tt fell smoothly with the code; that came from the ramp, not from the switches.
def trip_changes(found, codes=STEP_CODES):
    """The trip change from each code to the next, positive where the trip falls as the code rises."""
    return [found[low] - found[high] for low, high in zip(codes, codes[1:])]


def steps_lines(found, codes=STEP_CODES):
    """step_max_v and step_min_v, with the codes whose trip does not fall, or a message where a code has no trip."""
    if missing := [code for code in codes if found[code] is None]:
        return [f"steps: step_max_v and step_min_v are withheld, as code(s) {', '.join(map(str, missing))} have no trip"]
    changes = trip_changes(found, codes)
    lines = [f"step_max_v = {_number(max(changes))}", f"step_min_v = {_number(min(changes))}"]
    for low, high, change in zip(codes, codes[1:], changes):
        if change <= 0:
            lines.append(f"steps: the trip does not fall from code {low} to code {high}: "
                         f"{found[low]:.4f} V to {found[high]:.4f} V")
    return lines


def steps(setting):
    started = time.monotonic()
    found, _ = simulate_trips(setting, "steps", STEP_CODES, "trim step bench of the rail clamp")

    # print each code's trip, then the figures; trip_v only where every code has one, so that its order is the codes'
    for code in STEP_CODES:
        if found[code] is not None:
            print(f"steps: code {code} trips at {found[code]:.4f} V")
    if all(found[code] is not None for code in STEP_CODES):
        for code in STEP_CODES:
            print(f"trip_v = {_number(found[code])}")
    for line in steps_lines(found):
        print(line)
    print(f"steps: done in {time.monotonic() - started:.1f} s")


def _base(net):
    return net.split("__")[0].lower()


def clamp_elements(netlist):
    """The words of every element inside .subckt clamp, with its continuation lines joined on."""
    inside, element = False, None
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if element is not None:
                element += [word for word in [words[0][1:], *words[1:]] if word]
            continue
        if element is not None:
            yield element
        element = None
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "clamp"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            element = words
    if element is not None:
        yield element


def clamp_instances(netlist):
    """The words of every subcircuit instance inside .subckt clamp."""
    return (words for words in clamp_elements(netlist) if words[0][0] in "xX")


def big_fets(netlist, count):
    """Instances of the big FET in a clamp netlist: NMOS from vdd to vss with the gate on g."""
    found = []
    for words in clamp_instances(netlist):
        if len(words) > 5 and words[5].lower() == "sky130_fd_pr__nfet_g5v0d10v5":
            drain, gate, source = (_base(net) for net in words[1:4])
            if gate == "g" and {drain, source} == {"vdd", "vss"}:
                found.append(words[0].lower())
    if len(found) != count:
        raise BenchError(f"{netlist} has {len(found)} big-FET fingers (gate on g, from vdd to vss), not {count}")
    if bad := [name for name in found if not re.fullmatch(r"x\w+", name)]:
        raise BenchError(f"the big-FET finger {bad[0]} has a name that ngspice can't probe")
    return found


def probed_netlist(setting):
    """The netlist with xschem's array elements NAME[k] renamed NAME_k, which ngspice can probe."""
    text = setting.netlist.read_text()
    renamed = re.sub(r"^([xX]\w*)\[(\d+)\]", r"\1_\2", text, flags=re.MULTILINE)
    if renamed == text:
        return setting
    path = setting.folder / "clamp_probed.spice"
    path.write_text(f"* {setting.netlist} with its array elements renamed by liptrim.bench\n{renamed}")
    return replace(setting, netlist=path)


def resistor_nets(netlist):
    """Nets on the terminals of every poly resistor in a clamp netlist, where false DC solutions hide."""
    found = set()
    for words in clamp_instances(netlist):
        if len(words) > 4 and words[4].lower().startswith(RESISTOR_MODEL):
            found.update(net.lower() for net in words[1:3])
    found -= {"vdd", "vss"}
    if not found:
        raise BenchError(f"{netlist} has no {RESISTOR_MODEL} resistor")
    if bad := sorted(net for net in found if not re.fullmatch(r"\w+", net)):
        raise BenchError(f"the resistor net {bad[0]} has a name that ngspice can't probe")
    return sorted(found)


def finger_count(sizes):
    return max(1, math.ceil(sizes["big"]["w"] / sizes["max_finger_um"] - 1e-9))


def sweep_columns(nets):
    return ("v(vdd)", "i(vsense)", *(f"v(xdut.{net})" for net in nets), "body")


def dc_deck(setting, fingers, nets, code=RESET_CODE):
    return render("dc.sp.j2", header=setting.header, netlist=setting.netlist, levels=pins(code), nets=nets,
                  probes=[f"@m.xdut.{name}.{MODEL_DEVICE}[isub]" for name in fingers], columns=sweep_columns(nets),
                  file=SWEEP_FILE, ramp=SWEEP_RAMP_S, top=SWEEP_TOP_V, step=SWEEP_RAMP_S * SWEEP_STEP_V / SWEEP_TOP_V)


def read_sweep(path, columns):
    """The rows of a wrdata file: the sweep, then the named columns, every value finite."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no sweep data at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or len(lines[0]) != len(columns) + 1:
        raise BenchError(f"{path} has no header of {len(columns) + 1} columns")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path} line {number} is not numeric: {' '.join(words)}") from None
        if len(row) != len(columns) + 1 or not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path} line {number} is garbled: {' '.join(words)}")
        rows.append(row)
    return rows


def physical(row):
    """A sweep point whose inner nets lie within half a volt of the rails; ngspice also finds others."""
    rail = row[1]
    return all(-RAIL_MARGIN_V <= volts <= rail + RAIL_MARGIN_V for volts in row[3:-1])


def split_sweep(rows):
    """The ramp's rows as the up sweep and the down sweep, which share the top point."""
    points = round(SWEEP_TOP_V / SWEEP_STEP_V) + 1
    if len(rows) != 2 * points - 1:
        raise BenchError(f"the ramp has {len(rows)} samples, not {2 * points - 1}")
    return rows[:points], rows[points - 1:]


def crossings(rows, threshold):
    """Rail voltages at which the current passes the threshold between two physical points, interpolated."""
    found = []
    for before, after in zip(rows, rows[1:]):
        if not (physical(before) and physical(after)):
            continue
        (v0, i0), (v1, i1) = before[1:3], after[1:3]
        if (i0 < threshold) != (i1 < threshold):
            found.append(v0 + (threshold - i0) * (v1 - v0) / (i1 - i0))
    return found


def point(rows, volts):
    """The sweep point at the rail voltage, which must lie on the grid."""
    nearest = min(rows, key=lambda row: abs(row[1] - volts))
    if abs(nearest[1] - volts) > SWEEP_STEP_V / 10:
        raise BenchError(f"the sweep has no point at {volts:g} V")
    return nearest


def check_sweeps(up, down):
    """The up sweep must run from 0 V to the top and the down sweep back, every point of each."""
    points = round(SWEEP_TOP_V / SWEEP_STEP_V) + 1
    for name, rows, first, last in (("up", up, 0.0, SWEEP_TOP_V), ("down", down, SWEEP_TOP_V, 0.0)):
        if len(rows) != points:
            raise BenchError(f"the {name} sweep has {len(rows)} points, not {points}")
        if abs(rows[0][1] - first) > SWEEP_STEP_V / 10 or abs(rows[-1][1] - last) > SWEEP_STEP_V / 10:
            raise BenchError(f"the {name} sweep runs from {rows[0][1]:g} V to {rows[-1][1]:g} V, not {first:g} V to {last:g} V")


def dc_figures(up, down, threshold):
    """Currents at the sweep points, the body current at the top and the crossings of each sweep.

    A figure at a point where ngspice settled outside the rails is left out (None).
    """
    check_sweeps(up, down)
    figures = {}
    for name, volts in zip(("leak_a", "i_5v_a", "i_10v_a"), SWEEP_POINTS_V):
        row = point(up, volts)
        figures[name] = row[2] if physical(row) else None
    top = point(up, SWEEP_TOP_V)
    figures["body_10v_a"] = top[-1] if physical(top) else None
    rising, falling = crossings(up, threshold), crossings(down, threshold)
    figures.update(trip_v=rising[0] if rising else None, hold_v=falling[-1] if falling else None,
                   up_crossings=len(rising), down_crossings=len(falling),
                   up_spurious=[row[1] for row in up if not physical(row)],
                   down_spurious=[row[1] for row in down if not physical(row)])
    return figures


def dc_lines(figures):
    lines = []
    for name in ("leak_a", "i_5v_a", "i_10v_a", "body_10v_a", "trip_v", "hold_v"):
        if figures[name] is None:
            lines.append(f"dc: {name} is withheld, as the sweep has no physical point for it")
        else:
            lines.append(f"{name} = {_number(figures[name])}")
    for name in ("up", "down"):
        if spurious := figures[f"{name}_spurious"]:
            lines.append(f"dc: the {name} sweep settles outside the rails at {len(spurious)} points, "
                         f"from {min(spurious):g} V to {max(spurious):g} V")
        if figures[f"{name}_crossings"] > 1:
            lines.append(f"dc: the {name} sweep crosses the threshold {figures[f'{name}_crossings']} times, "
                         f"as it jumps between the latch's branches")
    return lines


def dc(setting):
    started = time.monotonic()
    sizes = sizing.load()
    threshold = threshold_amps(sizes)
    setting = probed_netlist(setting)
    fingers = big_fets(setting.netlist, finger_count(sizes))
    nets = sorted(set(SWEEP_NETS) | set(resistor_nets(setting.netlist)))
    print(f"dc: trim code {RESET_CODE}, corner {setting.corner} at {setting.temp:g} C, 0 to {SWEEP_TOP_V:g} V and back "
          f"in {SWEEP_RAMP_S:g} s each way, sampled every {SWEEP_STEP_V * 1e3:g} mV, crossings at {threshold * 1e3:.3g} mA, "
          f"log in {setting.folder / 'dc.log'}")
    print(f"dc: body current summed over {len(fingers)} big-FET fingers, {len(nets)} nets held within the rails")

    # ramp up and down in one ngspice process
    (setting.folder / SWEEP_FILE).unlink(missing_ok=True)
    text = spice.run(dc_deck(setting, fingers, nets), setting.folder, "dc")
    if wrong := spice.problems(text):
        raise BenchError(f"ngspice reported {len(wrong)} problem(s), first: {wrong[0]}")
    check_analyses(text, setting.temp, 1)

    # split the ramp and print the figures
    up, down = split_sweep(read_sweep(setting.folder / SWEEP_FILE, sweep_columns(nets)))
    for line in dc_lines(dc_figures(up, down, threshold)):
        print(line)
    print(f"dc: done in {time.monotonic() - started:.1f} s")


# compare the Verilog-A model with the extracted clamp on the same decks
MODEL_CODES = (0, RESET_CODE, 15)
MODEL_SIDES = ("clamp", "model")
MODEL_LEAK_V = 3.3
MODEL_ON_V = 5.0
MODEL_POINTS_V = (2.0, 4.5, 5.0, 5.5, 6.0, 7.0, 8.0, 10.0)
MODEL_FILE = "figures.json"
MODEL_PROCESSES = {"ss": -1, "tt": 0, "ff": 1}
MODEL_SUBCKT = """* clamp subcircuit around the compiled Verilog-A model, written by liptrim.bench
.model clamp_model clamp_va process={process}
.subckt clamp vdd vss trim0 trim1 trim2 trim3
nmodel vdd vss trim0 trim1 trim2 trim3 clamp_model
.ends clamp
"""


def point_tag(volts):
    return f"{volts:g}".replace(".", "v") + ("" if "." in f"{volts:g}" else "v")


def sweep_deck(setting, codes, files, osdi=None):
    return render("sweep.sp.j2", header=setting.header, netlist=setting.netlist, codes=codes,
                  levels={code: pins(code) for code in codes}, files=files, osdi=osdi, ramp=SWEEP_RAMP_S,
                  top=SWEEP_TOP_V, step=SWEEP_RAMP_S * SWEEP_STEP_V / SWEEP_TOP_V)


def sweep_figures(side, code, up, down, threshold, points=()):
    """Crossings of the threshold, the current at 3.3 V and 5 V, and at the fit points, of one code's sweep."""
    check_sweeps(up, down)
    found = {}
    rising, falling = crossings(up, threshold), crossings(down, threshold)
    if rising:
        found[f"{side}_trip_{code}_v"] = rising[0]
    if falling:
        found[f"{side}_hold_{code}_v"] = falling[-1]
    found[f"{side}_leak_{code}_a"] = point(up, MODEL_LEAK_V)[2]
    found[f"{side}_i5v_{code}_a"] = point(up, MODEL_ON_V)[2]
    for volts in points:
        found[f"{side}_i_{point_tag(volts)}_a"] = point(up, volts)[2]
    return found


def model_side(setting, side, threshold, osdi=None):
    """Every compared figure of one side: the sweeps of the three codes in one process, then a pulse run per code."""
    found = {}
    files = {code: f"sweep_{side}_{code}.dat" for code in MODEL_CODES}
    for name in files.values():
        (setting.folder / name).unlink(missing_ok=True)
    text = spice.run(sweep_deck(setting, MODEL_CODES, files, osdi), setting.folder, f"sweep_{side}")
    if wrong := spice.problems(text):
        raise BenchError(f"the {side} sweep: ngspice reported {len(wrong)} problem(s), first: {wrong[0]}")
    check_analyses(text, setting.temp, len(MODEL_CODES))
    for code in MODEL_CODES:
        up, down = split_sweep(read_sweep(setting.folder / files[code], ("v(vdd)", "i(vsense)")))
        found.update(sweep_figures(side, code, up, down, threshold, MODEL_POINTS_V if code == RESET_CODE else ()))

    # the surge from 3.3 V and from 0 V at each code, timed for the model's speed-up
    started = time.monotonic()
    for code in MODEL_CODES:
        text = spice.run(deck(setting, threshold, code, gate=False, osdi=osdi, stiff=False), setting.folder,
                         f"pulse_{side}_{code}")
        measured = spice.measures(text, ("zero_a", "start_a", "peak_a", "recovered", "start_b", "peak_b"),
                                  may_fail=("recovered",))
        check_analyses(text, setting.temp, 2)
        check_runs(measured, setting.vdd)
        found[f"{side}_peak_a_{code}_v"] = measured["peak_a"]
        found[f"{side}_peak_b_{code}_v"] = measured["peak_b"]
        if measured["recovered"] is not None and not stopped(measured, "a"):
            found[f"{side}_recovered_{code}_v"] = measured["recovered"]
    found[f"{side}_pulse_s"] = time.monotonic() - started
    return found


def model(setting, osdi=None, process=None):
    started = time.monotonic()
    threshold = threshold_amps(sizing.load())
    sides = ["clamp"]
    if osdi is not None:
        osdi = Path(osdi).resolve()
        if not osdi.is_file():
            raise BenchError(f"no compiled model at {osdi}; make veriloga writes it")
        if process not in MODEL_PROCESSES:
            raise BenchError(f"the model is fitted at processes {', '.join(MODEL_PROCESSES)}, not {process!r}")
        sides.append("model")
        (setting.folder / "model.spice").write_text(MODEL_SUBCKT.format(process=MODEL_PROCESSES[process]))
    print(f"model: {' and '.join(sides)} at codes {', '.join(map(str, MODEL_CODES))}, corner {setting.corner} at "
          f"{setting.temp:g} C, crossings at {threshold * 1e3:.3g} mA, logs in {setting.folder}")

    # run each side on the same decks
    found = {}
    for side in sides:
        netlist = setting.netlist if side == "clamp" else setting.folder / "model.spice"
        found.update(model_side(replace(setting, netlist=netlist), side, threshold, osdi if side == "model" else None))
        print(f"model: {side} done, its three pulse runs in {found[f'{side}_pulse_s']:.1f} s")

    # print the figures and keep them for liptrim.veriloga
    for name, value in found.items():
        print(f"{name} = {_number(value)}")
    (setting.folder / MODEL_FILE).write_text(json.dumps({"corner": setting.corner, "temp": setting.temp,
                                                          "figures": found}, indent=1) + "\n")
    print(f"model: done in {time.monotonic() - started:.1f} s")


# characterisation benches, in modules of their own that import this one
def pulsed_iv(setting):
    from liptrim import tlp
    tlp.pulsed_iv(setting)


def operating_rail(setting):
    from liptrim import release
    release.operating_rail(setting)


def power_up(setting):
    from liptrim import powerup
    powerup.power_up(setting)


# benches that run on a netlist scaled for the poly resistors' temperature coefficient; the trim analysis at
# 25 C keeps the netlist as extracted
POLY_BENCHES = ("pulse", "ramp", "trim")

BENCHES = {"pulse": pulse, "ramp": ramp, "trim": trim, "steps": steps, "dc": dc, "model": model, "pulsed_iv": pulsed_iv,
           "operating_rail": operating_rail, "power_up": power_up}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m liptrim.bench", description="run a clamp bench for signoff")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--osdi", help="compiled Verilog-A model that the model bench runs beside the clamp")
    parser.add_argument("--poly", choices=("older", "combined"),
                        help="scale every res_xhigh_po body for the corner's temperature by this card's coefficients")
    args = parser.parse_args(argv)
    if args.osdi is not None and args.bench != "model":
        parser.error("--osdi is only for the model bench")
    if args.poly is not None and args.bench not in POLY_BENCHES:
        parser.error(f"--poly is only for the {', '.join(POLY_BENCHES)} benches")
    try:
        setting = read_setting()
        if args.poly is not None:
            from liptrim import polytc
            setting = replace(polytc.scaled_setting(setting, args.poly), unscaled=setting.netlist)
        if args.bench == "model":
            model(setting, args.osdi, os.environ.get("SIGNOFF_PROCESS"))
        else:
            BENCHES[args.bench](setting)
    except (BenchError, BisectError, DeckError, spice.SpiceError, sizing.SizesError, calibrate.CalibrationError,
            hand.HandError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


# Run the package's copy of this module, because the characterisation benches import it by name and a
# BenchError of __main__ would be another class, which main would not catch.
if __name__ == "__main__":
    from liptrim import bench as package
    sys.exit(package.main())
