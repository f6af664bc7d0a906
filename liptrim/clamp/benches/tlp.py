"""Pulsed I-V bench"""

import time

from liptrim.clamp import sizes as sizing
from liptrim.clamp.benches import physical, settings
from liptrim.clamp.benches.settings import BenchError, Setting, _number
from liptrim.clamp.decks import render
from liptrim.clamp.trimcode import pins
from liptrim.kit import spice

# rising pulse amplitudes, and the points read from the curve
AMPLITUDES_A = (0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.25, 1.5, 1.75, 2.0)
AT_A = {"v_500ma_v": 0.5, "v_1a_v": 1.0, "v_2a_v": 2.0}
RESISTANCE_A = (0.5, 2.0)
LIMIT_V = 6.0

# shape each pulse: 100 ns flat top, read over its last 20 ns
RISE_S = 10e-9
WIDTH_S = 100e-9
WINDOW_S = 20e-9
TAIL_S = 100e-9
ZERO_START_S = 100e-9
STARTS = ("rail", "zero")

# A top pulse that lands a little short of 2 A (the precharge and the rail's capacitance take their share)
# is read by extending the last segment of the curve by at most this much.
REACH = 0.02

# the clamp is read at code 8, the trim does not bear on the on-state path
CODE = settings.RESET_CODE


def every_pulse(amplitudes=AMPLITUDES_A):
    """(start, index, amplitude) of every pulse, the rail start's first, indices from 1."""
    return [(start, index, amplitude) for start in STARTS for index, amplitude in enumerate(amplitudes, start=1)]


def deck(setting, pulses=None, probed=None, gear=False):
    """Every pulse in one process, each after the first from a reset circuit."""
    pulses = pulses or every_pulse()
    probed = probed or physical.NOTHING
    return render("tlp.sp.j2", header=setting.header, netlist=setting.netlist, levels=pins(CODE), pulses=pulses,
                  load=settings.LOAD_F, rise=RISE_S, width=WIDTH_S, window=WINDOW_S, tail=TAIL_S,
                  rail_start=settings.PRECHARGE_UP_S + settings.PRECHARGE_SETTLE_S, zero_start=ZERO_START_S,
                  precharge_ohm=settings.PRECHARGE_OHM, precharge_up=settings.PRECHARGE_UP_S, vdd_text=f"{setting.vdd:g} V",
                  probes=probed.nets, gate=probed.gate, gear=gear)


def pulse_names(start, index):
    return [f"{kind}_{start}_{index}" for kind in ("start", "v", "i")]


def gear_run(setting, pulse, probed, threshold, log):
    """One pulse alone in a fresh ngspice process with Gear integration: (measures, reason)."""
    start, index, _ = pulse
    text = spice.run(deck(setting, [pulse], probed, gear=True), setting.folder, log)
    settings.check_analyses(text, setting.temp, 1)
    return physical.single(text, probed, threshold, f"_{start}_{index}", pulse_names(start, index))


def simulate(setting, threshold):
    """The measures of every pulse, each from a run inside the physical range, one that left it repeated alone
    with Gear integration."""
    probed = physical.probes(setting.netlist, physical.FAST_NETS)
    if note := physical.unprobed_line("pulsed_iv", probed):
        print(note)
    pulses = {f"_{start}_{index}": (start, index, amplitude) for start, index, amplitude in every_pulse()}
    text = spice.run(deck(setting, list(pulses.values()), probed), setting.folder, "pulsed_iv")
    settings.check_analyses(text, setting.temp, len(pulses))
    measured, outside = physical.split(text, probed, threshold,
                                       {tag: pulse_names(*pulse[:2]) for tag, pulse in pulses.items()})

    # repeat each pulse that left the range alone with Gear integration
    for tag, reason in outside.items():
        start, index, _ = pulses[tag]
        log = f"pulsed_iv{tag}_gear"
        measured |= physical.with_gear(
            "pulsed_iv", f"pulse {index} from the {start} start", reason, setting.folder / "pulsed_iv.log",
            setting.folder / f"{log}.log",
            lambda pulse=pulses[tag], log=log: gear_run(setting, pulse, probed, threshold, log))
    return measured


def check_starts(measured, vdd, amplitudes=AMPLITUDES_A):
    """Each pulse must start where its case says: the precharged rail, or 0 V."""
    for index in range(1, len(amplitudes) + 1):
        rail, zero = measured[f"start_rail_{index}"], measured[f"start_zero_{index}"]
        if abs(rail - vdd) > settings.PRECHARGED_V:
            raise BenchError(f"pulse {index} from the rail started at {rail:.3g} V, not {vdd:g} V")
        if abs(zero) > settings.DISCHARGED_V:
            raise BenchError(f"pulse {index} from 0 V started at {zero:.3g} V")


def curve(measured, start, amplitudes=AMPLITUDES_A):
    """The (current, voltage) points of one start, in the order of the amplitudes."""
    return [(measured[f"i_{start}_{index}"], measured[f"v_{start}_{index}"]) for index in range(1, len(amplitudes) + 1)]


def check_curve(points, start):
    """The current must rise from pulse to pulse, or the curve can't be read.

    The voltage need not: from 3.3 V a small pulse fires the detector, and the clamp then pulls the rail below
    its start until the pulse's current flows with the gate at the rail.
    """
    for (i0, v0), (i1, v1) in zip(points, points[1:]):
        if not i1 > i0:
            raise BenchError(f"the pulsed I-V from the {start} start does not rise: {i0:.4g} A at {v0:.4g} V, "
                             f"then {i1:.4g} A at {v1:.4g} V")


def voltage_at(points, amps):
    """Rail voltage at a current, interpolated, or extended a little past the top pulse."""
    for (i0, v0), (i1, v1) in zip(points, points[1:]):
        if i0 <= amps <= i1:
            return v0 + (amps - i0) * (v1 - v0) / (i1 - i0)
    (i0, v0), (i1, v1) = points[-2:]
    if i1 < amps <= i1 * (1 + REACH):
        return v1 + (amps - i1) * (v1 - v0) / (i1 - i0)
    raise BenchError(f"the pulsed I-V runs from {points[0][0]:.4g} to {points[-1][0]:.4g} A and has no point at {amps:g} A")


def current_at(points, volts):
    """Current at which the rail first rises through volts, or None where no pulse took it there."""
    for (i0, v0), (i1, v1) in zip(points, points[1:]):
        if v0 < volts <= v1:
            return i0 + (volts - v0) * (i1 - i0) / (v1 - v0)
    return None


def figures(points):
    found = {name: voltage_at(points, amps) for name, amps in AT_A.items()}
    low, high = RESISTANCE_A
    found["r_on_ohm"] = (voltage_at(points, high) - voltage_at(points, low)) / (high - low)
    found["i_6v_a"] = current_at(points, LIMIT_V)
    return found


def figure_lines(by_start):
    """Each point and then each figure, the rail start before the zero start."""
    lines = []
    for start in STARTS:
        lines += [f"point_a = {_number(amps)}" for amps, _ in by_start[start][0]]
    for start in STARTS:
        lines += [f"point_v = {_number(volts)}" for _, volts in by_start[start][0]]
    for name in (*AT_A, "r_on_ohm", "i_6v_a"):
        for start in STARTS:
            value = by_start[start][1][name]
            if value is None:
                lines.append(f"pulsed_iv: {name} from the {start} start is withheld, as no pulse took the rail to {LIMIT_V:g} V")
            else:
                lines.append(f"{name} = {_number(value)}")
    return lines


def pulsed_iv(setting: Setting):
    started = time.monotonic()
    print(f"pulsed_iv: code {CODE}, corner {setting.corner} at {setting.temp:g} C, {len(AMPLITUDES_A)} pulses of "
          f"{WIDTH_S * 1e9:g} ns from {AMPLITUDES_A[0]:g} to {AMPLITUDES_A[-1]:g} A, read over the last "
          f"{WINDOW_S * 1e9:g} ns, from {setting.vdd:g} V and from 0 V, log in {setting.folder / 'pulsed_iv.log'}")

    # every pulse of both starts in one ngspice process
    measured = simulate(setting, settings.threshold_amps(sizing.load()))
    check_starts(measured, setting.vdd)

    # read each start's curve
    by_start = {}
    for start in STARTS:
        points = curve(measured, start)
        check_curve(points, start)
        by_start[start] = (points, figures(points))
    for line in figure_lines(by_start):
        print(line)
    print(f"pulsed_iv: done in {time.monotonic() - started:.1f} s")
