"""Verilog-A model bench"""

import json
import time
from dataclasses import replace
from pathlib import Path

from liptrim.clamp import sizes as sizing
from liptrim.clamp import trimcode
from liptrim.clamp.benches import model_cases, physical, pulse
from liptrim.clamp.benches.dc import check_sweeps, crossings, point, read_sweep, split_sweep
from liptrim.clamp.benches.settings import (RESET_CODE, SWEEP_RAMP_S, SWEEP_STEP_V, SWEEP_TOP_V, BenchError, _number,
                                            check_analyses, threshold_amps)
from liptrim.clamp.decks import render
from liptrim.kit import spice

# compare the Verilog-A model with the extracted clamp on the same decks
MODEL_CODES = (0, RESET_CODE, 15)
MODEL_SIDES = ("clamp", "model")
MODEL_LEAK_V = 3.3
MODEL_ON_V = 5.0
MODEL_POINTS_V = (2.0, 4.5, 5.0, 5.5, 6.0, 7.0, 8.0, 10.0)
MODEL_FILE = "figures.json"
MODEL_PROCESSES = {"ss": -1, "tt": 0, "ff": 1}
MODEL_SUBCKT = """* clamp subcircuit around the compiled Verilog-A model, written by liptrim.clamp.benches.model
.model clamp_model clamp_va process={process}
.subckt clamp vdd vss trim0 trim1 trim2 trim3
nmodel vdd vss trim0 trim1 trim2 trim3 clamp_model
.ends clamp
"""


def point_tag(volts):
    return f"{volts:g}".replace(".", "v") + ("" if "." in f"{volts:g}" else "v")


def sweep_deck(setting, codes, files, osdi=None, nets=()):
    return render("sweep.sp.j2", header=setting.header, netlist=setting.netlist, codes=codes,
                  levels={code: trimcode.pins(code) for code in codes}, files=files, osdi=osdi, ramp=SWEEP_RAMP_S,
                  top=SWEEP_TOP_V, step=SWEEP_RAMP_S * SWEEP_STEP_V / SWEEP_TOP_V, nets=nets)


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


def check_sweep_range(rows, nets, threshold, vdd, code):
    """Every point of the clamp's sweep must lie inside the physical range, at rest wherever the rail is at or
    below vdd, since every point can feed a figure."""
    for row in rows:
        volts = dict(zip(nets, row[3:]))
        if reason := physical.point_state(volts, row[1], row[2], threshold, row[1] <= vdd):
            raise BenchError(f"the clamp's sweep at code {code} left the physical range at {row[1]:.3f} V ({reason})")


def model_side(setting, side, threshold, osdi=None):
    """Every compared figure of one side: the sweeps of the three codes in one process, then a pulse run per code.

    On the clamp's side every run is judged against the physical range, and the bench fails where one leaves it.
    """
    found = {}
    files = {code: f"sweep_{side}_{code}.dat" for code in MODEL_CODES}
    for name in files.values():
        (setting.folder / name).unlink(missing_ok=True)
    slow = model_cases.probes(setting, physical.SLOW_NETS, side)
    nets = (*slow.nets, *([physical.GATE_NET] if slow.gate else []))
    text = spice.run(sweep_deck(setting, MODEL_CODES, files, osdi, nets), setting.folder, f"sweep_{side}")
    if wrong := spice.problems(text):
        raise BenchError(f"the {side} sweep: ngspice reported {len(wrong)} problem(s), first: {wrong[0]}")
    check_analyses(text, setting.temp, len(MODEL_CODES))
    for code in MODEL_CODES:
        up, down = split_sweep(read_sweep(setting.folder / files[code],
                                          ("v(vdd)", "i(vsense)", *(f"v(xdut.{net})" for net in nets))))
        check_sweep_range([*up, *down], nets, threshold, setting.vdd, code)
        found.update(sweep_figures(side, code, up, down, threshold, MODEL_POINTS_V if code == RESET_CODE else ()))

    # the surge from 3.3 V and from 0 V at each code, timed for the model's speed-up
    fast = model_cases.probes(setting, physical.FAST_NETS, side)
    runs = {"_a": ("zero_a", "start_a", "peak_a", "recovered"), "_b": ("start_b", "peak_b")}
    started = time.monotonic()
    for code in MODEL_CODES:
        text = spice.run(pulse.deck(setting, threshold, code, gate=False, osdi=osdi, stiff=False, surge_probes=fast,
                                    fresh=True), setting.folder, f"pulse_{side}_{code}")
        check_analyses(text, setting.temp, 2)
        measured = physical.inside(text, fast, threshold, runs, lambda tag: f"run {tag[1:].upper()} at code {code}",
                                   may_fail=("recovered",))
        pulse.check_runs(measured, setting.vdd)
        found[f"{side}_peak_a_{code}_v"] = measured["peak_a"]
        found[f"{side}_peak_b_{code}_v"] = measured["peak_b"]
        if measured["recovered"] is not None and not pulse.stopped(measured, "a"):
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

    # run each side on the same decks, then the fit's own runs or the check's further cases
    found = {}
    for side in sides:
        netlist = setting.netlist if side == "clamp" else setting.folder / "model.spice"
        side_setting = replace(setting, netlist=netlist)
        side_osdi = osdi if side == "model" else None
        found.update(model_side(side_setting, side, threshold, side_osdi))
        if osdi is None:
            found.update(model_cases.fit_figures(side_setting, threshold))
        else:
            found.update(model_cases.check_figures(side_setting, side, threshold, side_osdi))
        timing = f"its three pulse runs in {found[f'{side}_pulse_s']:.1f} s"
        if f"{side}_overdrive_s" in found:
            timing += f" and its overdrive in {found[f'{side}_overdrive_s']:.1f} s"
        print(f"model: {side} done, {timing}")

    # print the figures and keep them for liptrim.clamp.veriloga
    for name, value in found.items():
        print(f"{name} = {_number(value)}")
    (setting.folder / MODEL_FILE).write_text(json.dumps({"corner": setting.corner, "temp": setting.temp,
                                                          "figures": found}, indent=1) + "\n")
    print(f"model: done in {time.monotonic() - started:.1f} s")
