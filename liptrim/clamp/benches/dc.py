"""DC sweep bench"""

import math
import time
from pathlib import Path

from liptrim.clamp import sizes as sizing
from liptrim.clamp import trimcode
from liptrim.clamp.benches import physical as ranges
from liptrim.clamp.benches.netlists import big_fets, finger_count, probed_netlist, resistor_nets
from liptrim.clamp.benches.settings import (MODEL_DEVICE, RAIL_MARGIN_V, RESET_CODE, SWEEP_FILE, SWEEP_NETS,
                                            SWEEP_POINTS_V, SWEEP_RAMP_S, SWEEP_STEP_V, SWEEP_TOP_V, BenchError,
                                            _number, check_analyses, threshold_amps)
from liptrim.clamp.decks import render
from liptrim.kit import spice

def sweep_columns(nets):
    return ("v(vdd)", "i(vsense)", *(f"v(xdut.{net})" for net in nets), "body")


def dc_deck(setting, fingers, nets, code=RESET_CODE):
    return render("dc.sp.j2", header=setting.header, netlist=setting.netlist, levels=trimcode.pins(code), nets=nets,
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


def physical(row, nets=(), threshold=None, vdd=None):
    """A sweep point whose inner nets lie within half a volt of the rails; ngspice also finds others.

    Given the nets of its columns, the point must also lie inside the physical range of every bench, at
    rest wherever the rail is at or below vdd.
    """
    rail = row[1]
    if not all(-RAIL_MARGIN_V <= volts <= rail + RAIL_MARGIN_V for volts in row[3:-1]):
        return False
    if not nets:
        return True
    return ranges.point_state(dict(zip(nets, row[3:-1])), rail, row[2], threshold, rail <= vdd) is None


def split_sweep(rows):
    """The ramp's rows as the up sweep and the down sweep, which share the top point."""
    points = round(SWEEP_TOP_V / SWEEP_STEP_V) + 1
    if len(rows) != 2 * points - 1:
        raise BenchError(f"the ramp has {len(rows)} samples, not {2 * points - 1}")
    return rows[:points], rows[points - 1:]


def crossings(rows, threshold, judge=physical):
    """Rail voltages at which the current passes the threshold between two physical points, interpolated."""
    found = []
    for before, after in zip(rows, rows[1:]):
        if not (judge(before) and judge(after)):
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


def dc_figures(up, down, threshold, nets=(), vdd=None):
    """Currents at the sweep points, the body current at the top and the crossings of each sweep.

    A figure at a point outside the physical range is left out (None). nets names the columns between the
    current and the body current.
    """
    check_sweeps(up, down)

    def judge(row):
        return physical(row, nets, threshold, vdd)

    figures = {}
    for name, volts in zip(("leak_a", "i_5v_a", "i_10v_a"), SWEEP_POINTS_V):
        row = point(up, volts)
        figures[name] = row[2] if judge(row) else None
    top = point(up, SWEEP_TOP_V)
    figures["body_10v_a"] = top[-1] if judge(top) else None
    rising, falling = crossings(up, threshold, judge), crossings(down, threshold, judge)
    figures.update(trip_v=rising[0] if rising else None, hold_v=falling[-1] if falling else None,
                   up_crossings=len(rising), down_crossings=len(falling),
                   up_spurious=[row[1] for row in up if not judge(row)],
                   down_spurious=[row[1] for row in down if not judge(row)])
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
    print(f"dc: body current summed over {len(fingers)} big-FET fingers, {len(nets)} nets held within the rails, "
          f"{ranges.SENSE_NET} and {ranges.DETECTOR_NET} above {ranges.NET_LOW_V:g} V, and no more than the trip "
          f"current with {ranges.GATE_NET} below {ranges.GATE_LOW_V:g} V at or below {setting.vdd:g} V")

    # ramp up and down in one ngspice process
    (setting.folder / SWEEP_FILE).unlink(missing_ok=True)
    text = spice.run(dc_deck(setting, fingers, nets), setting.folder, "dc")
    if wrong := spice.problems(text):
        raise BenchError(f"ngspice reported {len(wrong)} problem(s), first: {wrong[0]}")
    check_analyses(text, setting.temp, 1)

    # split the ramp and print the figures
    up, down = split_sweep(read_sweep(setting.folder / SWEEP_FILE, sweep_columns(nets)))
    for line in dc_lines(dc_figures(up, down, threshold, nets, setting.vdd)):
        print(line)
    print(f"dc: done in {time.monotonic() - started:.1f} s")
