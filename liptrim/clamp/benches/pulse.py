"""Surge bench"""

import time

from liptrim.clamp import sizes as sizing
from liptrim.clamp import trimcode
from liptrim.clamp.benches import trim
from liptrim.clamp.benches.netlists import clamp_nets
from liptrim.clamp.benches.settings import (DELAY_S, DISCHARGED_V, FALL_S, FIRING_S, LOAD_F, PRECHARGE_OHM,
                                            PRECHARGE_SETTLE_S, PRECHARGE_UP_S, PRECHARGED_V, RECOVERY_S, RESET_CODE,
                                            RISE_S, SURGE_A, WIDTH_S, BenchError, _number, check_analyses,
                                            threshold_amps)
from liptrim.clamp.decks import render
from liptrim.kit import spice

# shape the slow ramp for trip and hold
RAMP_TOP_V = 5.0
RAMP_UP_S = 100e-6
RAMP_DWELL_S = 10e-6
RAMP_BOTTOM_V = 2.5
RAMP_DOWN_S = 250e-6

# A clamp whose hold voltage is near or below the rail stays latched on a real supply, but the
# 10 kOhm source of run A cannot keep it on. Recovery is therefore reported only above this hold.
HOLD_MIN_V = 3.45

MEASURES = ("zero_a", "start_a", "peak_a", "gate_min", "recovered", "start_b", "peak_b", "trip_up", "hold")
GATE_NET = "g"

# A surge run stops once the rail passes this level, and its peak then reads as at least this, which the
# 6.0 V row still fails. The plateau figures of a stopped run A are withheld, as the run ends before them.
STOP_V = 6.3
AFTER_PEAK = ("gate_min", "recovered")
RUNS = 3


def deck(setting, threshold, code=RESET_CODE, gate=True, osdi=None, stiff=True, waveforms=False):
    """The pulse bench's deck; osdi loads a compiled model first, stiff=False leaves out run C, and waveforms
    writes the rail of runs A and B for the datasheet."""
    start = PRECHARGE_UP_S + PRECHARGE_SETTLE_S
    plateau = start + DELAY_S + RISE_S
    return render("pulse.sp.j2", header=setting.header, netlist=setting.netlist, levels=trimcode.pins(code), threshold=threshold,
                  gate=gate, stop_v=STOP_V, osdi=osdi, stiff=stiff, waveforms=waveforms,
                  surge=SURGE_A, delay=DELAY_S, rise=RISE_S, fall=FALL_S, width=WIDTH_S, load=LOAD_F,
                  precharge_ohm=PRECHARGE_OHM, precharge_up=PRECHARGE_UP_S, ramp_up=RAMP_UP_S, ramp_top=RAMP_TOP_V,
                  ramp_dwell=RAMP_DWELL_S, ramp_bottom=RAMP_BOTTOM_V, ramp_end=RAMP_UP_S + RAMP_DWELL_S + RAMP_DOWN_S,
                  start=start, plateau=plateau, firing=FIRING_S, recovery=plateau + WIDTH_S + FALL_S + RECOVERY_S,
                  discharged_end=DELAY_S + RISE_S + WIDTH_S + FALL_S + RECOVERY_S + 1e-6)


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
    code = trim.applied_code(setting, "pulse")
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
    check_analyses(text, setting.temp, RUNS)
    check_runs(measured, setting.vdd)

    # print the figures
    print(f"code = {code}")
    for line in figure_lines(measured):
        print(line)
    print(f"pulse: done in {time.monotonic() - started:.1f} s")
