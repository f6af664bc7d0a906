"""Surge bench"""

import time

from liptrim.clamp import sizes as sizing
from liptrim.clamp import trimcode
from liptrim.clamp.benches import physical, trim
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

SURGE_MEASURES = ("zero_a", "start_a", "peak_a", "gate_min", "recovered", "start_b", "peak_b")
STIFF_MEASURES = ("trip_up", "hold")
MEASURES = SURGE_MEASURES + STIFF_MEASURES

# Run C gets its own ngspice process and is judged against the physical range before its trip and hold are
# read. Its trapezoidal steps shrank to femtoseconds at the trip and left tt samples 64 and 94 on false states,
# after runs A and B or alone, so a run that leaves the range is repeated once with Gear integration. Its
# rest window is the last 10 us of the ramp, at 2.6 V to 2.5 V.
END_WINDOW_S = 10e-6

# A surge run stops once the rail passes this level, and its peak then reads as at least this, which the
# 6.0 V row still fails. The plateau figures of a stopped run A are withheld, as the run ends before them.
STOP_V = 6.3
AFTER_PEAK = ("gate_min", "recovered")
RUNS = 3


def deck(setting, threshold, code=RESET_CODE, gate=True, osdi=None, stiff=True, waveforms=False, surges=True,
         probes=(), gear=False, surge_probes=None, fresh=False):
    """The pulse bench's deck; osdi loads a compiled model first, stiff=False leaves out run C, surges=False
    leaves out runs A and B, and waveforms writes the rail of runs A and B for the datasheet. Run C measures
    the range of each net in probes and stops once one leaves it, and gear sets its integration method.
    surge_probes measures the physical range of runs A and B, and fresh resets the circuit before run B."""
    surge_probes = surge_probes or physical.NOTHING
    start = PRECHARGE_UP_S + PRECHARGE_SETTLE_S
    plateau = start + DELAY_S + RISE_S
    ramp_end = RAMP_UP_S + RAMP_DWELL_S + RAMP_DOWN_S
    return render("pulse.sp.j2", header=setting.header, netlist=setting.netlist, levels=trimcode.pins(code), threshold=threshold,
                  gate=gate, stop_v=STOP_V, osdi=osdi, stiff=stiff, waveforms=waveforms, surges=surges,
                  probes=probes, gear=gear, low_v=physical.NET_LOW_V, high_v=RAMP_TOP_V + physical.NET_MARGIN_V,
                  surge_probes=surge_probes.nets, surge_gate=surge_probes.gate, fresh=fresh, settle=physical.SETTLE_S,
                  end_from=ramp_end - END_WINDOW_S,
                  surge=SURGE_A, delay=DELAY_S, rise=RISE_S, fall=FALL_S, width=WIDTH_S, load=LOAD_F,
                  precharge_ohm=PRECHARGE_OHM, precharge_up=PRECHARGE_UP_S, ramp_up=RAMP_UP_S, ramp_top=RAMP_TOP_V,
                  ramp_dwell=RAMP_DWELL_S, ramp_bottom=RAMP_BOTTOM_V, ramp_end=ramp_end,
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


def stiff_attempt(setting, threshold, code, probed, gear, log):
    """Run C alone in its own ngspice process: (trip and hold, reason), reason None inside the physical range."""
    text = spice.run(deck(setting, threshold, code, probed.gate, surges=False, probes=probed.nets, gear=gear),
                     setting.folder, log)
    check_analyses(text, setting.temp, 1)
    return physical.single(text, probed, threshold, "", STIFF_MEASURES, may_fail=STIFF_MEASURES)


def stiff_run(setting, threshold, code, name="pulse"):
    """trip_up and hold from run C in its own ngspice process, repeated once with Gear integration where the
    first run leaves the physical range. A crossing that the ramp never makes is None."""
    probed = physical.probes(setting.netlist)
    if note := physical.unprobed_line(name, probed):
        print(note)
    log = f"{name}_stiff"
    measured, reason = stiff_attempt(setting, threshold, code, probed, False, log)
    if reason is None:
        return measured
    return physical.with_gear(name, "run C", reason, setting.folder / f"{log}.log", setting.folder / f"{log}_gear.log",
                              lambda: stiff_attempt(setting, threshold, code, probed, True, f"{log}_gear"))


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
        lines.append(f"gate_min_v is withheld, as the netlist has no net {physical.GATE_NET} to probe")
    else:
        lines.append(f"gate_min_v = {_number(measured['gate_min'])}")
    for name in STIFF_MEASURES:
        if measured[name] is None:
            lines.append(f"pulse: {name}_v is withheld, as the stiff ramp never crossed the trip current there")
        else:
            lines.append(f"{name}_v = {_number(measured[name])}")
    if not stopped(measured, "a") and measured["hold"] is None:
        lines.append("pulse: recovered_v is withheld, as the hold voltage that it needs is unknown")
    elif not stopped(measured, "a") and measured["hold"] >= HOLD_MIN_V:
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
          f"logs in {setting.folder / 'pulse.log'} (surges) and {setting.folder / 'pulse_stiff.log'} (stiff ramp)")

    # A layout that does not match the schematic is extracted with only the ports named, so probe the
    # gate only where the netlist has it.
    gate = physical.GATE_NET in clamp_nets(setting.netlist)
    if not gate:
        print(f"pulse: the netlist has no net {physical.GATE_NET}, so its lowest voltage on the plateau is not measured")

    # simulate runs A and B in one ngspice process
    text = spice.run(deck(setting, threshold, code, gate, stiff=False, waveforms=True), setting.folder, "pulse")
    measured = spice.measures(text, [name for name in SURGE_MEASURES if gate or name != "gate_min"],
                              may_fail=AFTER_PEAK)
    check_plateau(measured)
    check_analyses(text, setting.temp, RUNS - 1)
    check_runs(measured, setting.vdd)

    # simulate run C in its own
    measured |= stiff_run(setting, threshold, code)

    # print the figures
    print(f"code = {code}")
    for line in figure_lines(measured):
        print(line)
    print(f"pulse: done in {time.monotonic() - started:.1f} s")
