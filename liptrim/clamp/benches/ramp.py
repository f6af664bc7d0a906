"""Power-up ramp bench"""

import time

from liptrim.clamp import trimcode
from liptrim.clamp import sizes as sizing
from liptrim.clamp.benches import physical, trim
from liptrim.clamp.benches.settings import (POWER_HOLD_S, POWER_UP_CODE, POWER_UP_S, REACHED_V, RESET_CODE, BenchError,
                                            _number, check_analyses, threshold_amps)
from liptrim.clamp.decks import render
from liptrim.kit import spice

# shape the power-up ramp
POWER_UP_CODES = (POWER_UP_CODE, RESET_CODE)
POWER_UP_MEASURES = ("start", "top", "end", "peak", "settled")


def ramp_deck(setting, codes=POWER_UP_CODES, probed=None, gear=False):
    """Every code's ramp in one process, each run after the first from a reset circuit."""
    probed = probed or physical.NOTHING
    return render("ramp.sp.j2", header=setting.header, netlist=setting.netlist, codes=codes,
                  levels={code: trimcode.pins(code) for code in codes}, vdd=setting.vdd, up=POWER_UP_S,
                  end=POWER_UP_S + POWER_HOLD_S, probes=probed.nets, gate=probed.gate, gear=gear,
                  low_v=physical.NET_LOW_V, high_v=setting.vdd + physical.NET_MARGIN_V)


def run_names(code):
    return [f"{name}_{code}" for name in POWER_UP_MEASURES]


def gear_run(setting, code, probed, threshold, log):
    """One code's ramp alone in a fresh ngspice process with Gear integration: (measures, reason)."""
    text = spice.run(ramp_deck(setting, (code,), probed, gear=True), setting.folder, log)
    check_analyses(text, setting.temp, 1)
    return physical.single(text, probed, threshold, f"_{code}", run_names(code))


def simulate(setting, codes, threshold):
    """The measures of every code's ramp, each from a run inside the physical range, one that left it
    repeated alone with Gear integration."""
    probed = physical.probes(setting.netlist)
    if note := physical.unprobed_line("ramp", probed):
        print(note)
    text = spice.run(ramp_deck(setting, codes, probed), setting.folder, "ramp")
    check_analyses(text, setting.temp, len(codes))
    runs = {f"_{code}": code for code in codes}
    measured, outside = physical.split(text, probed, threshold, {tag: run_names(code) for tag, code in runs.items()})

    # repeat each run that left the range alone with Gear integration
    for tag, reason in outside.items():
        log = f"ramp{tag}_gear"
        measured |= physical.with_gear("ramp", f"the run at code {runs[tag]}", reason, setting.folder / "ramp.log",
                                       setting.folder / f"{log}.log",
                                       lambda code=runs[tag], log=log: gear_run(setting, code, probed, threshold, log))
    return measured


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
    codes = tuple(dict.fromkeys((POWER_UP_CODE, trim.applied_code(setting, "ramp"))))
    print(f"ramp: code(s) {', '.join(map(str, codes))} (code {POWER_UP_CODE} from power-up until the code is loaded, "
          f"then the calibrated code)")
    print(f"ramp: corner {setting.corner} at {setting.temp:g} C, 0 to {setting.vdd:g} V in {POWER_UP_S * 1e6:g} us, "
          f"held {POWER_HOLD_S * 1e6:g} us, log in {setting.folder / 'ramp.log'}")

    # simulate every code in one ngspice process
    measured = simulate(setting, codes, threshold_amps(sizing.load()))
    check_ramp(measured, setting.vdd, codes)

    # print the figures
    print(f"code = {codes[-1]}")
    for line in ramp_lines(measured, codes):
        print(line)
    print(f"ramp: done in {time.monotonic() - started:.1f} s")
