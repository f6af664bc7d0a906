"""Operating rail bench"""

import time

from liptrim.clamp import sizes as sizing
from liptrim.clamp.benches import physical, pulse, settings, trim
from liptrim.clamp.decks import render
from liptrim.clamp.trimcode import pins
from liptrim.kit import spice
from liptrim.kit.bisect import bisect
from liptrim.kit.deck import number

# bracket the release
EXTRA_CODES = (0, 15)

# The rail is precharged to the bracket's bottom, not to the operating rail, because a hot code 15 can trip
# below 3.3 V (3.297 V at ff_hot), and its rail would never reach the precharge.
BOTTOM_V = 3.0
TOLERANCE_V = 0.01
RELEASED_A = 10e-6
READ_S = 20e-6

# switch onto the stiff rail
SWITCH_ON_OHM = 10e-3
SWITCH_OFF_OHM = 1e12
SWITCH_EDGE_S = 1e-9
TAIL_S = 0.1e-6

# Trials step at up to 200 ns, four times run A's limit, which halves their time. At tt and code 9 the peak
# moved by 0.4 mV and the current at the read by 0.3%, and every trial from 3.865 to 3.875 V kept its outcome.
STEP_S = 200e-9

# A latched clamp draws a few tenths of an amp through the switch, so the rail sits a few mV below the source.
FORCED_V = 0.02

MEASURES = ("zero", "start", "peak", "fired", "rail", "left")
LATE = ("fired", "rail", "left")

# The bisection reads up to 10 mV low and the latch lets go abruptly between two 10 mV points of the DC sweep,
# so 30 mV covers the 18.5 mV seen at tt (code 9) and still catches a latch that lets go at the trip, 125 mV up.
HOLD_AGREEMENT_V = 0.03


def times():
    """Start of the surge's plateau, closing of the switch and the read, all in run A's timing."""
    start = settings.PRECHARGE_UP_S + settings.PRECHARGE_SETTLE_S
    plateau = start + settings.DELAY_S + settings.RISE_S
    close = plateau + settings.WIDTH_S + settings.FALL_S
    return start, plateau, close, close + READ_S


def release_deck(setting, code, forced, probed=None, gear=False):
    start, plateau, close, read = times()
    probed = probed or physical.NOTHING
    return render("release.sp.j2", header=setting.header, netlist=setting.netlist, levels=pins(code),
                  surge=settings.SURGE_A, delay=settings.DELAY_S, rise=settings.RISE_S, fall=settings.FALL_S, width=settings.WIDTH_S,
                  load=settings.LOAD_F, precharge_ohm=settings.PRECHARGE_OHM, precharge_up=settings.PRECHARGE_UP_S,
                  precharge_v=BOTTOM_V,
                  ron=SWITCH_ON_OHM, roff=SWITCH_OFF_OHM, forced=forced, close=close, edge=SWITCH_EDGE_S,
                  stop_v=pulse.STOP_V, start=start, plateau=plateau, firing=settings.FIRING_S, read=read,
                  end=read + TAIL_S, step=STEP_S, probes=probed.nets, gate=probed.gate, gear=gear,
                  settle=physical.SETTLE_S)


def judge_stop(measured):
    if measured["peak"] >= pulse.STOP_V:
        raise settings.BenchError(f"the surge lifted the rail past {pulse.STOP_V:g} V and the run stopped before "
                                  f"the switch closed")


def judge_trial(measured, forced, threshold):
    """Whether the clamp let go of the forced rail, and the current left at the read.

    The run must start discharged, reach the precharge, fire on the plateau and hold the forced rail.
    """
    judge_stop(measured)
    if missing := [name for name in LATE if measured[name] is None]:
        raise settings.BenchError(f"measure {missing[0]} failed, though the run did not stop")

    # check the precharge
    if abs(measured["zero"]) > settings.DISCHARGED_V:
        raise settings.BenchError(f"the run started at {measured['zero']:.3g} V, not from a discharged rail")
    if abs(measured["start"] - BOTTOM_V) > settings.PRECHARGED_V:
        raise settings.BenchError(f"the run reached {measured['start']:.3g} V before the surge, not the rail "
                               f"precharged to {BOTTOM_V:g} V")

    # check the firing and the forced rail
    if measured["fired"] < threshold:
        raise settings.BenchError(f"the clamp never fired: its current on the plateau fell to {measured['fired']:.3g} A, "
                               f"below the trip current of {threshold:.3g} A")
    if abs(measured["rail"] - forced) > FORCED_V:
        raise settings.BenchError(f"the rail is {measured['rail']:.4g} V at the read, not the forced {forced:.3f} V")
    return measured["left"] <= RELEASED_A, measured["left"]


def read_trial(text, forced, setting, threshold, probed=None):
    """Whether the clamp let go and the current left, or None and the reason where the run left the physical range.

    A run that stopped on the surge never reaches the span in which the range is judged, so its stop is
    reported first.
    """
    probed = probed or physical.probes(setting.netlist, physical.FAST_NETS)
    settings.check_analyses(text, setting.temp, 1)
    judge_stop(spice.measures(text, ["peak"], may_fail=[*LATE, *probed.names()]))
    measured, reason = physical.single(text, probed, threshold, "", MEASURES, may_fail=LATE)
    if reason is not None:
        return None, reason
    return judge_trial(measured, forced, threshold), None


def trial_runner(setting, code, threshold, probed=None):
    """A trial for the bisection: one ngspice process at the forced rail, with a log of its own, repeated once
    with Gear integration where it leaves the physical range."""
    probed = probed or physical.probes(setting.netlist, physical.FAST_NETS)
    count = 0

    def attempt(forced, name, gear):
        text = spice.run(release_deck(setting, code, forced, probed, gear), setting.folder, name)
        return read_trial(text, forced, setting, threshold, probed)

    def trial(forced):
        nonlocal count
        count += 1
        name = f"release_{code}_{count:02d}"
        what = f"the trial at code {code} and {forced:.4f} V"
        try:
            outcome, reason = attempt(forced, name, False)
            if reason is not None:
                outcome = physical.with_gear("operating_rail", what, reason, setting.folder / f"{name}.log",
                                             setting.folder / f"{name}_gear.log",
                                             lambda: attempt(forced, f"{name}_gear", True))
        except settings.BenchError as error:
            raise settings.BenchError(f"code {code} at {forced:.4f} V ({name}.log): {error}") from None
        released, left = outcome
        print(f"operating_rail: code {code} at {forced:.4f} V leaves {left:.3g} A, "
              f"{'released' if released else 'not released'} ({name}.log)")
        return released, left
    return trial


def release_top(trial, code, trip, threshold):
    """The highest tested rail that released, between BOTTOM_V and the code's trip, with a note where the
    clamp let go above it but its static path still draws more than RELEASED_A."""
    if trip is None:
        raise settings.BenchError(f"code {code} has no trip, so its release has no bracket")
    if trip <= BOTTOM_V:
        raise settings.BenchError(f"code {code} trips at {trip:.4f} V, not above the {BOTTOM_V:g} V bottom of the bracket")
    found = bisect(trial, BOTTOM_V, trip, TOLERANCE_V, describe=lambda value: f"{value:.4f} V")

    # The bracket straddles, but the other way round where the clamp lets go only at the top.
    if not found.low_passes:
        raise settings.BenchError(f"code {code} stays latched at {BOTTOM_V:g} V and releases at its trip, {trip:.4f} V")
    note = None
    if found.high_figure < threshold:
        note = (f"code {code} draws {found.high_figure:.3g} A at {found.high:.4f} V without staying latched, so its "
                f"release_top_v is set by the static path's current, not by the latch")
    return found.low, note


def check_hold(release, hold):
    if abs(release - hold) > HOLD_AGREEMENT_V:
        raise settings.BenchError(f"release_top_v of {release:.4f} V and the pulse bench's hold_v of {hold:.4f} V differ "
                               f"by {abs(release - hold) * 1e3:.1f} mV, more than {HOLD_AGREEMENT_V * 1e3:g} mV")


def pulse_hold(setting, threshold, code):
    """hold_v from the pulse bench's own stiff ramp at the code."""
    hold = pulse.stiff_run(setting, threshold, code, name="hold")["hold"]
    if hold is None:
        raise settings.BenchError(f"the pulse bench's stiff ramp at code {code} never fell below the trip current, "
                                  "so it gives no hold_v to compare")
    return hold


def operating_rail(setting):
    started = time.monotonic()
    threshold = settings.threshold_amps(sizing.load())
    code = trim.applied_code(setting, "operating_rail")
    codes = tuple(dict.fromkeys((code, *EXTRA_CODES)))

    # find each code's trip at the corner's temperature
    title = "trips of the rail clamp for the operating rail bench"
    trips, _ = trim.simulate_trips(setting, "operating_rail", codes, title)
    print(f"operating_rail: surge of {settings.SURGE_A:g} A on the rail precharged to {BOTTOM_V:g} V, "
          f"then a stiff rail through {SWITCH_ON_OHM * 1e3:g} mOhm, released at {RELEASED_A * 1e6:g} uA "
          f"{READ_S * 1e6:g} us later, bisected from {BOTTOM_V:g} V to each trip to {TOLERANCE_V * 1e3:g} mV")

    # bisect each code
    probed = physical.probes(setting.netlist, physical.FAST_NETS)
    if note := physical.unprobed_line("operating_rail", probed):
        print(note)
    print(f"code = {code}")
    found = {}
    for each in codes:
        found[each], note = release_top(trial_runner(setting, each, threshold, probed), each, trips[each], threshold)
        print(f"release_top_v = {number(found[each])}")
        if note:
            print(f"operating_rail: {note}")

    # compare with the pulse bench's hold at tt
    if setting.corner == "tt":
        print(f"operating_rail: pulse bench stiff ramp at code {code} for its hold, "
              f"log in {setting.folder / 'hold_stiff.log'}")
        hold = pulse_hold(setting, threshold, code)
        print(f"hold_v = {number(hold)}")
        check_hold(found[code], hold)
        print(f"operating_rail: release_top_v lies {(found[code] - hold) * 1e3:+.1f} mV from hold_v")
    print(f"operating_rail: done in {time.monotonic() - started:.1f} s")
