"""Power-up ramp time bench"""

import time

from liptrim.clamp import hand
from liptrim.clamp import sizes as sizing
from liptrim.clamp.benches import netlists, physical, ramp, settings
from liptrim.clamp.benches.settings import BenchError, _number
from liptrim.clamp.decks import render
from liptrim.clamp.trimcode import pins
from liptrim.kit import spice
from liptrim.kit.bisect import bisect, count

# bracket the ramp time
SHORTEST_S = 100e-9
LONGEST_S = 20e-6
RATIO = 1.05
SHUNT_MAX_A = 10e-6
CODE = settings.POWER_UP_CODE
MEASURES = ("start", "top", "end", "peak")

# Hold the rail 3 us, six time constants of x, after the ramp so that a firing that lags the ramp is seen.
# At every corner the shunt peaked within 5 ns of the end of its ramp or before it.
HOLD_S = 3e-6

# The clamp is at rest over the last 1 us of the hold, where every corner's shunt had fallen back to its
# standby current after the fastest ramp.
REST_S = 1e-6

# Every run is sampled at a fixed count of steps. At tt a 3 us ramp read the same peak within 0.5% at
# 200, 400 and 1,600 steps.
STEPS = 400

# The hand ramp only brings x to the first stage's threshold, while the bench's must also let the chain lift the
# big FET's gate to a 10 uA shunt, which takes x a few tens of mV higher, so the two must agree within 1.5 either way.
HAND_RATIO_MAX = 1.5

# solve the slope well inside the bracket's 5%
HAND_SHARE = 1e-5


def describe(ramp):
    return f"a {ramp * 1e6:.4g} us ramp"


def deck(setting, probes, ramp, probed=None, gear=False):
    end = ramp + HOLD_S
    probed = probed or physical.NOTHING
    return render("powerup.sp.j2", header=setting.header, netlist=setting.netlist, code=CODE, levels=pins(CODE),
                  probes=probes, vdd=setting.vdd, up=ramp, end=end, step=end / STEPS, nets=probed.nets,
                  gate=probed.gate, gear=gear, rest=REST_S, low_v=physical.NET_LOW_V,
                  high_v=setting.vdd + physical.NET_MARGIN_V)


def finger_probes(fingers):
    """The drain current of every big-FET finger.

    ngspice gives a BSIM4 finger's [id] the same sign whichever of vdd and vss is drawn as its drain, so the
    fingers are summed as they are. With the clamp fired at tt their sum came within 0.5% of the rail current.
    """
    return [f"@m.xdut.{name}.{settings.MODEL_DEVICE}[id]" for name in fingers]


def read_peak(text, vdd, temp, probed=None, threshold=None):
    """The peak shunt current of one run, whose rail must rise from 0 V to vdd at the corner's temperature, or None
    and the reason where the run left the physical range."""
    settings.check_analyses(text, temp, 1)
    measured, reason = physical.single(text, probed or physical.NOTHING, threshold, "",
                                       [f"{name}_{CODE}" for name in MEASURES])
    if reason is not None:
        return None, reason
    ramp.check_ramp(measured, vdd, (CODE,))
    return measured[f"peak_{CODE}"], None


def passes(peak):
    return peak <= SHUNT_MAX_A


def search(trial):
    """The final bracket, whose short end fires the clamp and whose long end does not."""
    found = bisect(trial, SHORTEST_S, LONGEST_S, RATIO, scale="log", describe=describe)
    if found.low_passes:
        raise BenchError(f"{describe(found.low)} passes ({found.low_figure:.4g} A) and {describe(found.high)} "
                         f"fires the clamp ({found.high_figure:.4g} A), so a longer ramp is worse")
    return found


def hand_ramp(name, vdd):
    """Ramp time from 0 V to vdd at which the hand equations' ramp margin just reaches zero at a named corner."""
    found = [corner for corner in hand.corners() if corner.name == name]
    if not found:
        raise BenchError(f"no corner {name} in {hand.LIMITS}")
    clamp = hand.Clamp(sizing.load(), hand.Table(hand.TABLE), found[0])

    # solve for the slope, where the margin is smooth
    def margin(slope):
        return clamp.ramp_margin(slope, vdd)[0]

    try:
        return vdd / hand.root(margin, vdd / LONGEST_S, vdd / SHORTEST_S, share=HAND_SHARE)
    except hand.HandError as error:
        raise BenchError(f"the hand equations' ramp margin at {name} does not reach zero between {describe(LONGEST_S)} "
                         f"and {describe(SHORTEST_S)}: {error}") from None


def hand_lines(ramp_min, figure):
    """The hand figure and its ratio to ramp_min_s, and a note where the ratio lies outside HAND_RATIO_MAX."""
    ratio = figure / ramp_min
    lines = [f"hand_ramp_s = {_number(figure)}", f"hand_ratio = {_number(ratio)}"]
    if not 1 / HAND_RATIO_MAX <= ratio <= HAND_RATIO_MAX:
        lines.append(f"power_up: miss: the hand equations give {figure * 1e6:.3g} us, {ratio:.2f} times ramp_min_s, "
                     f"outside the ratio of {HAND_RATIO_MAX:g} either way")
    return lines


def power_up(setting):
    started = time.monotonic()
    sizes = sizing.load()
    setting = netlists.probed_netlist(setting)
    fingers = netlists.big_fets(setting.netlist, netlists.finger_count(sizes))
    runs = count(SHORTEST_S, LONGEST_S, RATIO, "log") + 2
    print(f"power_up: code {CODE}, corner {setting.corner} at {setting.temp:g} C, rail from 0 to {setting.vdd:g} V in "
          f"{SHORTEST_S * 1e9:g} ns to {LONGEST_S * 1e6:g} us, bisected on a log scale to {(RATIO - 1) * 100:g}% in {runs} runs, "
          f"each held {HOLD_S * 1e6:g} us")
    print(f"power_up: shunt current summed over {len(fingers)} big-FET fingers, limit {SHUNT_MAX_A * 1e6:g} uA, "
          f"logs in {setting.folder}")

    # simulate each ramp in its own ngspice process, repeated once with Gear integration where it leaves the range
    probed = physical.probes(setting.netlist)
    if note := physical.unprobed_line("power_up", probed):
        print(note)
    threshold = settings.threshold_amps(sizes)
    logs = []

    def attempt(ramp, log, gear):
        text = spice.run(deck(setting, finger_probes(fingers), ramp, probed, gear), setting.folder, log)
        return read_peak(text, setting.vdd, setting.temp, probed, threshold)

    def trial(ramp):
        logs.append(f"power_up_{len(logs) + 1}")
        peak, reason = attempt(ramp, logs[-1], False)
        if reason is not None:
            peak = physical.with_gear("power_up", f"the run of {describe(ramp)}", reason,
                                      setting.folder / f"{logs[-1]}.log", setting.folder / f"{logs[-1]}_gear.log",
                                      lambda: attempt(ramp, f"{logs[-1]}_gear", True))
        print(f"power_up: run {len(logs)} of {runs}, {describe(ramp)}: peak shunt {peak * 1e6:.4g} uA, "
              f"{'passes' if passes(peak) else 'fires'} ({logs[-1]}.log)")
        return passes(peak), peak

    found = search(trial)

    # compare with the hand equations at tt
    lines = [f"ramp_min_s = {_number(found.high)}", f"peak_shunt_a = {_number(found.high_figure)}"]
    if setting.corner == "tt":
        print("power_up: solving the hand equations' ramp margin at tt")
        lines += hand_lines(found.high, hand_ramp(setting.corner, setting.vdd))

    # print the figures
    print(f"power_up: {describe(found.low)} fires the clamp with {found.low_figure * 1e6:.4g} uA")
    for line in lines:
        print(line)
    print(f"power_up: done in {time.monotonic() - started:.1f} s")
