"""Trim and trim-step benches"""

import time
from dataclasses import replace

from liptrim.clamp import calibrate, trimcode
from liptrim.clamp import sizes as sizing
from liptrim.clamp.benches import physical
from liptrim.clamp.benches.settings import REACHED_V, RESET_CODE, BenchError, _number, check_analyses, threshold_amps
from liptrim.clamp.decks import render
from liptrim.kit import spice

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


def trip_deck(setting, threshold, codes, title, temp=None, standby=None, probed=None, gear=False):
    """The trip of each code in one process, optionally at another temperature and followed by a standby run.

    Every run after the first starts from a reset circuit. probed names the nets whose physical range each run
    measures, and gear sets Gear integration.
    """
    slow, end = trip_times()
    held = STANDBY_UP_S + STANDBY_HOLD_S
    first = codes[0] if codes else standby
    levels = {code: trimcode.pins(code) for code in (*codes, standby) if code is not None}
    probed = probed or physical.NOTHING
    return render("trip.sp.j2", title=title, header=setting.header, netlist=setting.netlist, temp=temp, codes=codes,
                  standby=standby, first=first, levels=levels, threshold=threshold, stop=TRIP_STOP, vdd=setting.vdd,
                  lead_up=TRIP_LEAD_S, lead_v=TRIP_LEAD_V, top_v=TRIP_TOP_V, slow=slow, end=end, step=TRIP_STEP_S,
                  standby_up=STANDBY_UP_S, standby_step=STANDBY_STEP_S, early=held - STANDBY_SETTLED_S, held=held,
                  probes=probed.nets, gate=probed.gate, gear=gear, low_v=physical.NET_LOW_V,
                  high_v=TRIP_TOP_V + physical.NET_MARGIN_V, standby_v=setting.vdd + physical.NET_MARGIN_V)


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


def run_names(code):
    """The measures of one run of a trip deck: a trip run at its code, or the standby run at None."""
    return list(STANDBY_MEASURES) if code is None else trip_names([code])


def run_tag(code):
    return "_standby" if code is None else f"_{code}"


def gear_run(setting, threshold, codes, title, temp, standby, probed, log):
    """One run of a trip deck alone in a fresh ngspice process with Gear integration: (measures, reason)."""
    code = codes[0] if codes else None
    text = spice.run(trip_deck(setting, threshold, codes, title, temp, standby, probed, gear=True), setting.folder, log)
    check_analyses(text, setting.temp if temp is None else temp, 1)
    return physical.single(text, probed, threshold, run_tag(code), run_names(code),
                           may_fail=[] if code is None else [f"trip_{code}"])


def judged_trips(setting, name, log, threshold, codes, title, temp, standby):
    """The measures of every run of a trip deck, each from a run inside the physical range.

    A run that left the range is repeated alone in a fresh ngspice process with Gear integration, and the
    bench fails where that run leaves the range too.
    """
    probed = physical.probes(setting.netlist)
    if note := physical.unprobed_line(name, probed):
        print(note)
    runs = {run_tag(code): code for code in (*codes, *([None] if standby is not None else []))}
    text = spice.run(trip_deck(setting, threshold, codes, title, temp, standby, probed), setting.folder, log)
    check_analyses(text, setting.temp if temp is None else temp, len(runs))
    measured, outside = physical.split(text, probed, threshold, {tag: run_names(code) for tag, code in runs.items()},
                                       may_fail=[f"trip_{code}" for code in codes])

    # repeat each run that left the range alone with Gear integration
    for tag, reason in outside.items():
        code = runs[tag]
        what = "the standby run" if code is None else f"the run at code {code}"
        alone = ((), standby) if code is None else ((code,), None)
        repeat = f"{log}{tag}_gear"
        measured |= physical.with_gear(
            name, what, reason, setting.folder / f"{log}.log", setting.folder / f"{repeat}.log",
            lambda alone=alone, repeat=repeat: gear_run(setting, threshold, alone[0], title, temp, alone[1], probed,
                                                        repeat))

    check_trip_rails(measured, codes)
    if standby is not None:
        check_standby(measured, setting.vdd)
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
    measured = judged_trips(setting, name, log, threshold, codes, title, temp, standby)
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
    levels = " ".join(f"trim{bit}={level}" for bit, level in enumerate(trimcode.pins(code)))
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
