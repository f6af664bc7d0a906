"""Model bench cases"""

import time

from liptrim.clamp import trimcode, veriloga
from liptrim.clamp.benches import physical, settings, trim
from liptrim.clamp.benches.netlists import clamp_nets
from liptrim.clamp.benches.settings import BenchError, check_analyses
from liptrim.clamp.decks import render
from liptrim.kit import spice

# The chain's thresholds are read at code 0, whose trip lies above every rail here. x is swept at 12 mV/us,
# because at a low rail the chain takes microseconds to follow a faster sweep.
FIRING_CODE = 0
FIRING_RISE_S = 10e-6
FIRING_SWEEP_S = 100e-6
FIRING_TOP_V = 1.2
FIRING_STEP_S = 50e-9
FIRING_NETLIST = "clamp_x.spice"

# standby at 3.3 V, powered up and held as in the trim bench
STANDBY_STEP_S = 0.5e-6

# The regulation is read on a slow current ramp into the precharged load at code 8. The lead to 1 mA lifts
# the rail at under 1 V/us, so the detector stays quiet, and the ramp after it moves the rail by well under
# 1 mV/us, so the load takes next to nothing.
HELD_A = (10e-3, 20e-3)
HELD_CODE = settings.RESET_CODE
HELD_LEAD_S = 20e-6
HELD_LEAD_A = 1e-3
HELD_RAMP_S = 200e-6
HELD_TOP_A = 21e-3

# hot-plug from a stiff supply at the power-up code
HOTPLUG_RISE_S = 2e-6
HOTPLUG_END_S = 10e-6
HOTPLUG_OHM = 1e-3
HOTPLUG_STEP_S = 5e-9
HOTPLUG_CODE = settings.POWER_UP_CODE
HOTPLUG_REST_S = 2e-6

# Overdrive onto the precharged load with the surge's edge. The edge fires the detector and then couples x
# to -0.26 V at tt, so only the sense node is probed.
OVERDRIVE_A = 10e-3
OVERDRIVE_CODE = 9
OVERDRIVE_WINDOW_S = (20e-6, 50e-6)
OVERDRIVE_STEP_S = 50e-9


def probes(setting, wanted, side="clamp"):
    """The nets that a run of one side probes; only the clamp's side is judged against the physical range."""
    if side != "clamp":
        return physical.NOTHING
    found = physical.probes(setting.netlist, wanted)
    if note := physical.unprobed_line("model", found):
        print(note)
    return found


def checked_corners(name):
    """Corners at which the check compares a figure, from its limit."""
    limit = next(each for each in veriloga.LIMITS if each.name == name)
    return {veriloga.CASES[case][0] for case in limit.cases or tuple(veriloga.CASES)}


def precharged_start():
    return settings.PRECHARGE_UP_S + settings.PRECHARGE_SETTLE_S


def exposed_netlist(setting):
    """A copy of the clamp's netlist with the detector's node x brought out as a seventh port."""
    if "x" not in clamp_nets(setting.netlist):
        raise BenchError(f"{setting.netlist} has no net x inside .subckt clamp")
    lines = setting.netlist.read_text().splitlines()
    heads = [number for number, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "clamp"]]
    if len(heads) != 1:
        raise BenchError(f"{setting.netlist} holds {len(heads)} lines .subckt clamp, not one")

    # append the port after the header's last continuation line
    last = heads[0]
    while last + 1 < len(lines) and lines[last + 1].lstrip().startswith("+"):
        last += 1
    if any("=" in word for line in lines[heads[0]:last + 1] for word in line.split()):
        raise BenchError(f"the .subckt clamp line of {setting.netlist} has parameters, which the copy can't extend")
    lines[last] += " x"
    path = setting.folder / FIRING_NETLIST
    path.write_text(f"* {setting.netlist} with x as a port, written by liptrim.clamp.benches.model_cases\n"
                    + "\n".join(lines) + "\n")
    return path


def firing(setting, threshold):
    """Detector voltage at which the chain drives g through half the rail, rising and falling, at each rail."""
    if "g" not in clamp_nets(setting.netlist):
        raise BenchError(f"{setting.netlist} has no net g inside .subckt clamp")
    netlist = exposed_netlist(setting)
    rails = veriloga.FIRING_RAILS_V
    probed = probes(setting, physical.FAST_NETS)
    print(f"model: clamp's firing thresholds at rails of {', '.join(f'{rail:g}' for rail in rails)} V, "
          f"log in {setting.folder / 'firing.log'}")
    deck = render("firing.sp.j2", header=setting.header, netlist=netlist, levels=trimcode.pins(FIRING_CODE),
                  rails=rails, rise=FIRING_RISE_S, sweep=FIRING_SWEEP_S, end=FIRING_RISE_S + 2 * FIRING_SWEEP_S,
                  top=FIRING_TOP_V, step=FIRING_STEP_S, probes=probed.nets, gate=probed.gate,
                  low_v=physical.NET_LOW_V, margin_v=physical.NET_MARGIN_V)
    text = spice.run(deck, setting.folder, "firing")
    check_analyses(text, setting.temp, len(rails))
    runs = {f"_{index}": (f"rail_{index}", f"fire_{index}", f"fall_{index}") for index in range(len(rails))}
    measured = physical.inside(text, probed, threshold, runs,
                               lambda tag: f"the firing run at {rails[int(tag[1:])]:g} V",
                               may_fail=[name for names in runs.values() for name in names[1:]])

    # read both crossings at each rail
    found = {}
    for index, rail in enumerate(rails):
        if abs(measured[f"rail_{index}"] - rail) > settings.REACHED_V:
            raise BenchError(f"the firing run at {rail:g} V held the rail at {measured[f'rail_{index}']:.4g} V")
        for name, way in (("fire", "up"), ("fall", "back down")):
            if measured[f"{name}_{index}"] is None:
                raise BenchError(f"g never passes half of a {rail:g} V rail while x is swept {way}")
            found[f"clamp_{name}_{veriloga.rail_tag(rail)}_v"] = measured[f"{name}_{index}"]
    return found


def standby(setting, side, codes, threshold, osdi=None):
    """Standby current at vdd of each code, powered up from 0 V and held, in one ngspice process."""
    end = trim.STANDBY_UP_S + trim.STANDBY_HOLD_S
    print(f"model: {side}'s standby at code(s) {', '.join(map(str, codes))}")
    probed = probes(setting, physical.SLOW_NETS, side)
    deck = render("standby.sp.j2", header=setting.header, netlist=setting.netlist, osdi=osdi, codes=codes,
                  levels={code: trimcode.pins(code) for code in codes}, up=trim.STANDBY_UP_S, end=end,
                  early=end - trim.STANDBY_SETTLED_S, settled=trim.STANDBY_SETTLED_S, step=STANDBY_STEP_S,
                  probes=probed.nets, gate=probed.gate, low_v=physical.NET_LOW_V,
                  high_v=setting.vdd + physical.NET_MARGIN_V)
    text = spice.run(deck, setting.folder, f"standby_{side}")
    check_analyses(text, setting.temp, len(codes))
    runs = {f"_{code}": [f"{name}_{code}" for name in ("rail", "early", "standby")] for code in codes}
    measured = physical.inside(text, probed, threshold, runs, lambda tag: f"the {side}'s standby run at code {tag[1:]}")

    # each code must reach the rail and settle there
    found = {}
    for code in codes:
        rail, early, held = (measured[f"{name}_{code}"] for name in ("rail", "early", "standby"))
        if abs(rail - setting.vdd) > settings.REACHED_V:
            raise BenchError(f"the {side}'s standby run at code {code} ended at {rail:.4g} V, not {setting.vdd:g} V")
        if abs(held - early) > trim.STANDBY_STEADY * abs(held) + trim.STANDBY_STEADY_A:
            raise BenchError(f"the {side}'s standby current at code {code} moved from {early:.4g} A to "
                             f"{held:.4g} A, so it has not settled")
        found[f"{side}_standby_{code}_a"] = held
    return found


def overdrive_deck(setting, code, current, end, osdi=None, window=None, held=None, probed=physical.NOTHING):
    return render("overdrive.sp.j2", header=setting.header, netlist=setting.netlist, osdi=osdi,
                  levels=trimcode.pins(code), load=settings.LOAD_F, precharge_ohm=settings.PRECHARGE_OHM,
                  precharge_up=settings.PRECHARGE_UP_S, current=current, end=end,
                  start=precharged_start() - settings.PRECHARGE_SETTLE_S / 2, step=OVERDRIVE_STEP_S, window=window,
                  held=held, probes=probed.nets, gate=probed.gate, low_v=physical.NET_LOW_V, high_v=None,
                  rest=(0, precharged_start()))


def check_precharge(measured, vdd, side, name):
    if abs(measured["zero"]) > settings.DISCHARGED_V:
        raise BenchError(f"the {side}'s {name} run started at {measured['zero']:.3g} V, not from a discharged rail")
    if abs(measured["start"] - vdd) > settings.PRECHARGED_V:
        raise BenchError(f"the {side}'s {name} run reached {measured['start']:.3g} V before the current, "
                         f"not the rail precharged to {vdd:g} V")


def regulation(setting, threshold):
    """Rails at which the clamp takes each of HELD_A on a slow current ramp at code 8."""
    start = precharged_start()
    current = ((0.0, 0.0), (start, 0.0), (start + HELD_LEAD_S, HELD_LEAD_A),
               (start + HELD_LEAD_S + HELD_RAMP_S, HELD_TOP_A))
    print(f"model: clamp's regulation at code {HELD_CODE} on {', '.join(f'{amps * 1e3:g}' for amps in HELD_A)} mA, "
          f"log in {setting.folder / 'held.log'}")
    probed = probes(setting, physical.SLOW_NETS)
    deck = overdrive_deck(setting, HELD_CODE, current, start + HELD_LEAD_S + HELD_RAMP_S, held=HELD_A, probed=probed)
    text = spice.run(deck, setting.folder, "held")
    check_analyses(text, setting.temp, 1)
    names = [f"held_{index}" for index in range(len(HELD_A))]
    measured = physical.inside(text, probed, threshold, {"": ("zero", "start", *names)},
                               lambda tag: "the clamp's regulation run")
    check_precharge(measured, setting.vdd, "clamp", "regulation")
    found = {}
    for level, amps, name in zip(("low", "high"), HELD_A, names):
        found[f"clamp_held_{level}_a"] = amps
        found[f"clamp_held_{level}_v"] = measured[name]
    return found


def hotplug(setting, side, threshold, osdi=None):
    """Largest current into vdd while a stiff supply rises from 0 V, and whether it reached the trip current."""
    print(f"model: {side}'s hot-plug to {setting.vdd:g} V in {HOTPLUG_RISE_S * 1e6:g} us at code {HOTPLUG_CODE}")
    probed = probes(setting, physical.SLOW_NETS, side)
    deck = render("hotplug.sp.j2", header=setting.header, netlist=setting.netlist, osdi=osdi,
                  levels=trimcode.pins(HOTPLUG_CODE), source_ohm=HOTPLUG_OHM, rise=HOTPLUG_RISE_S, end=HOTPLUG_END_S,
                  step=HOTPLUG_STEP_S, probes=probed.nets, gate=probed.gate, low_v=physical.NET_LOW_V,
                  high_v=setting.vdd + physical.NET_MARGIN_V, rest=(HOTPLUG_END_S - HOTPLUG_REST_S, HOTPLUG_END_S))
    text = spice.run(deck, setting.folder, f"hotplug_{side}")
    check_analyses(text, setting.temp, 1)
    measured = physical.inside(text, probed, threshold, {"": ("zero", "top", "peak")},
                               lambda tag: f"the {side}'s hot-plug run")
    if abs(measured["zero"]) > settings.DISCHARGED_V or abs(measured["top"] - setting.vdd) > settings.PRECHARGED_V:
        raise BenchError(f"the {side}'s hot-plug ran from {measured['zero']:.3g} V to {measured['top']:.3g} V, "
                         f"not from 0 V to {setting.vdd:g} V")
    return {f"{side}_hotplug_a": measured["peak"], f"{side}_hotplug_fired": float(measured["peak"] >= threshold)}


def overdrive(setting, side, threshold, osdi=None):
    """Level and swing of the rail while OVERDRIVE_A is held into the precharged load, and the run's time."""
    start = precharged_start()
    current = ((0.0, 0.0), (start, 0.0), (start + settings.RISE_S, OVERDRIVE_A))
    window = tuple(start + settings.RISE_S + offset for offset in OVERDRIVE_WINDOW_S)
    print(f"model: {side}'s overdrive of {OVERDRIVE_A * 1e3:g} mA at code {OVERDRIVE_CODE}")
    started = time.monotonic()
    probed = probes(setting, physical.FAST_NETS, side)
    text = spice.run(overdrive_deck(setting, OVERDRIVE_CODE, current, window[1], osdi, window, probed=probed),
                     setting.folder, f"overdrive_{side}")
    seconds = time.monotonic() - started
    check_analyses(text, setting.temp, 1)
    measured = physical.inside(text, probed, threshold, {"": ("zero", "start", "level", "low", "high")},
                               lambda tag: f"the {side}'s overdrive run")
    check_precharge(measured, setting.vdd, side, "overdrive")
    return {f"{side}_overdrive_v": measured["level"], f"{side}_overdrive_swing_v": measured["high"] - measured["low"],
            f"{side}_overdrive_s": seconds}


def fit_figures(setting, threshold):
    """The clamp's figures that the fit takes besides the sweeps and the surges."""
    found = {"clamp_threshold_a": threshold}
    found.update(firing(setting, threshold))
    found.update(standby(setting, "clamp", veriloga.STANDBY_CODES, threshold))
    found.update(regulation(setting, threshold))
    return found


def check_figures(setting, side, threshold, osdi=None):
    """One side's figures for the check's standby, hot-plug and overdrive pairs at this corner."""
    found = standby(setting, side, veriloga.CHECKED_STANDBY_CODES, threshold, osdi)
    if setting.corner in checked_corners("hotplug"):
        found.update(hotplug(setting, side, threshold, osdi))
    if setting.corner in checked_corners("overdrive"):
        found.update(overdrive(setting, side, threshold, osdi))
    return found
