"""Testbench schematic writer"""

import argparse
import sys
from pathlib import Path

from liptrim.clamp import sizes as sizing
from liptrim.clamp import trimcode
from liptrim.clamp.benches import settings

XSCHEM = sizing.ROOT / "xschem"
NAMES = ("tb_pulse", "tb_ramp", "tb_dc")
SOURCES = "liptrim/clamp/benches/settings.py and design/clamp.sizes.toml"

# clamp symbol pins, unrotated
CLAMP_PINS = {"vdd": (0, -120), "vss": (0, 120), "trim0": (-100, -30), "trim1": (-100, -10),
              "trim2": (-100, 10), "trim3": (-100, 30)}

# drawing positions
RAIL_Y = -280
GROUND_Y = -60
CLAMP = (840, 0)
TRIM_Y = 280
TRIM_PITCH = 200
CODE_X = 1120
SCRIPT_X = 1760
LEFT = -280

# size of code_shown text in schematic units, measured on xschem's bounding boxes
CHARACTER = 9.5
LINE = 20


class SheetError(ValueError):
    pass


def _number(value):
    return f"{value:.6g}"


def _spice(value):
    """A value with its SPICE scale suffix (100n, 22.12u, 10k)."""
    if 0.01 <= abs(value) < 1e3:
        return _number(value)
    for scale, suffix in ((1e3, "k"), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p")):
        if abs(value) >= scale * 0.999999:
            return f"{value / scale:.6g}{suffix}"
    return _number(value)


def _quote(text):
    """An xschem attribute value: braces, quotes and backslashes escaped."""
    for old, new in (("\\", "\\\\"), ('"', '\\"'), ("{", "\\{"), ("}", "\\}")):
        text = text.replace(old, new)
    return f'"{text}"'


class Sheet:
    """Instances, wires and texts in the order drawn."""

    def __init__(self):
        self.lines = []
        self.names = set()
        self.right = self.bottom = 0

    def put(self, symbol, x, y, rot=0, flip=0, **attributes):
        name = attributes.get("name")
        if name in self.names:
            raise SheetError(f"{name} is drawn twice")
        self.names.add(name)
        words = " ".join(f"{key}={value}" for key, value in attributes.items())
        self.lines.append(f"C {{{symbol}}} {x} {y} {rot} {flip} {{{words}}}")

    def wire(self, *points):
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if (x0, y0) != (x1, y1):
                self.lines.append(f"N {x0} {y0} {x1} {y1} {{}}")

    def label(self, x, y, net, flip=0):
        self.put("devices/lab_pin.sym", x, y, 0, flip, name=f"l{len(self.lines)}", sig_type="std_logic", lab=net)

    def name(self, x, y, net):
        """Name a net on a horizontal wire, the text above it."""
        self.put("devices/lab_wire.sym", x, y, 0, 0, name=f"l{len(self.lines)}", sig_type="std_logic", lab=net)

    def ground(self, x, y):
        self.put("devices/gnd.sym", x, y, name=f"l{len(self.lines)}", lab="GND")

    def text(self, x, y, words, size=0.4):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def code(self, x, y, name, value):
        self.put("devices/code_shown.sym", x, y, name=name, only_toplevel="false", value=_quote(value))
        rows = value.splitlines()
        self.right = max(self.right, x + CHARACTER * max(len(row) for row in rows))
        self.bottom = max(self.bottom, y + LINE * len(rows))

    def frame(self, top):
        """A border around the drawing, so that xschem's zoom_full, which leaves texts out, takes in the titles."""
        right, bottom = round(self.right) + 40, max(round(self.bottom) + 60, TRIM_Y + 160)
        for x0, y0, x1, y1 in ((LEFT, top, right, top), (right, top, right, bottom),
                               (right, bottom, LEFT, bottom), (LEFT, bottom, LEFT, top)):
            self.lines.append(f"L 4 {x0} {y0} {x1} {y1} {{}}")

    def two_pin(self, symbol, x, top, name, value, rot=0, **more):
        """A vertical source or passive whose upper pin is at (x, top)."""
        self.put(symbol, x, top + 30, rot, name=name, value=_quote(value) if set(value) & set(" {}\"") else value, **more)
        return (x, top), (x, top + 60)


def _clamp(sheet):
    """The clamp with its sense source from the rail and one trim source a bit; returns the rail's right end."""
    x, y = CLAMP
    sheet.put("clamp.sym", x, y, name="xdut")
    vdd = (x + CLAMP_PINS["vdd"][0], y + CLAMP_PINS["vdd"][1])
    vss = (x + CLAMP_PINS["vss"][0], y + CLAMP_PINS["vss"][1])

    # sense source, the rail on its plus side
    top, bottom = sheet.two_pin("devices/vsource.sym", x, RAIL_Y + 50, "VSENSE", "0", savecurrent="false")
    sheet.wire((x, RAIL_Y), top)
    sheet.wire(bottom, (x, vdd[1] - 25), vdd)
    sheet.label(x, vdd[1] - 25, "vdd", flip=1)
    sheet.ground(*vss)

    # trim pins and their sources
    for bit in range(4):
        dx, dy = CLAMP_PINS[f"trim{bit}"]
        sheet.wire((x + dx, y + dy), (x + dx - 20, y + dy))
        sheet.label(x + dx - 20, y + dy, f"trim{bit}")
        left = CLAMP[0] - 3 * TRIM_PITCH + bit * TRIM_PITCH
        sheet.put("devices/vcvs.sym", left, TRIM_Y, name=f"ETRIM{bit}", value=_quote(f"{{{CODE_PARAM}{bit}*(1-{POWER_UP_PARAM})}}"))
        sheet.wire((left, TRIM_Y - 30), (left, TRIM_Y - 50))
        sheet.label(left, TRIM_Y - 50, f"trim{bit}", flip=1)
        sheet.ground(left, TRIM_Y + 30)
        sheet.wire((left - 40, TRIM_Y - 20), (left - 60, TRIM_Y - 20))
        sheet.label(left - 60, TRIM_Y - 20, "vdd")
        sheet.wire((left - 40, TRIM_Y + 20), (left - 40, TRIM_Y + 50))
        sheet.ground(left - 40, TRIM_Y + 50)
    sheet.text(CLAMP[0] - 3 * TRIM_PITCH - 100, TRIM_Y + 90,
               f"Each ETRIM ties its trim pin to vdd when its bit of the code is set, and to ground when it is clear or {POWER_UP_PARAM}=1.", 0.3)
    return x


def _titles(sheet, title, about):
    sheet.text(LEFT + 40, RAIL_Y - 200, title, 0.6)
    sheet.text(LEFT + 40, RAIL_Y - 140, about, 0.35)


def code_line(code):
    """The .param line that holds the bits of the trim code."""
    return ".param " + " ".join(f"{CODE_PARAM}{bit}={level}" for bit, level in enumerate(trimcode.pins(code)))


def _models(sheet, options, options_reason, code, code_reason):
    """The kit's corner block and the deck's own settings; the corner is chosen on the CORNER symbol."""
    sheet.put("sky130_fd_pr/corner.sym", CODE_X, RAIL_Y - 20, name="CORNER", only_toplevel="true", corner="tt")
    lines = [".param vdd=3.3", ".temp 25", *(f"* {line}" for line in code_reason), code_line(code),
             f".param {POWER_UP_PARAM}=0", *(f"* {line}" for line in options_reason), f".option {options}"]
    sheet.code(CODE_X, RAIL_Y + 180, "SETUP", "\n".join(lines))


def _header():
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{Generated by liptrim.clamp.testbenches from {SOURCES}; do not edit}} {LEFT + 40} {RAIL_Y - 260} 0 0 0.3 0.3 {{}}")
    return lines


# The pulse and ramp testbenches are drawn at the untrimmed code. make tb sets the code that the trim bench
# chose at tt in the sign-off, by rewriting the line that code_line writes.
CODE_PARAM = "code"
POWER_UP_PARAM = "powerup"
CALIBRATED = ("The trim code's bits, drawn at the untrimmed code 8. make tb sets the code",
              "that the trim bench chose at tt in the sign-off.")


def pulse_sheet():
    sheet = Sheet()
    _titles(sheet, "Pulse testbench of the overvoltage clamp",
           f"{_number(settings.SURGE_A)} A surge, {_number(settings.RISE_S * 1e9)} ns rise and "
           f"{_number(settings.WIDTH_S * 1e6)} us width into {_number(settings.LOAD_F * 1e12)} pF, at the code that the trim bench chose at tt")
    right = _clamp(sheet)

    # surge, load and precharge from left to right
    precharged = settings.PRECHARGE_UP_S + settings.PRECHARGE_SETTLE_S
    edges = f"{_spice(settings.RISE_S)} {_spice(settings.FALL_S)} {_spice(settings.WIDTH_S)} 1"
    surge = f"pulse(0 {_spice(settings.SURGE_A)} {_spice(precharged + settings.DELAY_S)} {edges})"
    top, bottom = sheet.two_pin("devices/isource.sym", 0, GROUND_Y - 60, "ISURGE", surge, rot=2)
    sheet.wire((0, RAIL_Y), top)
    sheet.ground(*bottom)
    top, bottom = sheet.two_pin("devices/capa.sym", 200, GROUND_Y - 60, "CLOAD", _spice(settings.LOAD_F), m=1)
    sheet.wire((200, RAIL_Y), top)
    sheet.ground(*bottom)
    top, middle = sheet.two_pin("devices/res.sym", 400, RAIL_Y + 40, "RPRECHARGE", _spice(settings.PRECHARGE_OHM), m=1)
    sheet.wire((400, RAIL_Y), top)
    supply, bottom = sheet.two_pin("devices/vsource.sym", 400, GROUND_Y - 60, "VSUPPLY",
                                   f"pwl(0 0 {_spice(settings.PRECHARGE_UP_S)} {{vdd}})", savecurrent="false")
    sheet.wire(middle, supply)
    sheet.label(400, supply[1] - 20, "supply", flip=1)
    sheet.ground(*bottom)
    sheet.wire((0, RAIL_Y), (right, RAIL_Y))
    sheet.name(100, RAIL_Y, "rail")
    sheet.text(LEFT + 40, GROUND_Y + 60, f"Run A ramps VSUPPLY up in {_number(settings.PRECHARGE_UP_S * 1e6)} us and lets the rail settle through RPRECHARGE", 0.3)
    sheet.text(LEFT + 40, GROUND_Y + 90, f"for {_number(settings.PRECHARGE_SETTLE_S * 1e6)} us before the surge, as the operating point at the precharged rail can be false.", 0.3)
    sheet.text(LEFT + 40, GROUND_Y + 120, "Run B holds VSUPPLY at 0 V and surges a discharged rail.", 0.3)

    # models, settings and the script
    _models(sheet, "trtol=0.2 noinit klu gminsteps=0", (
        "At the default trtol the firing edge is stepped over",
        "and the peak reads up to 0.7 V low.",
        "Source stepping is kept: gmin stepping found a false operating",
        "point (s at -1.3 V) at ss_cold when it was solved at the precharged rail."), settings.RESET_CODE, CALIBRATED)
    surge_s = settings.DELAY_S + settings.RISE_S + settings.WIDTH_S + settings.FALL_S + settings.RECOVERY_S + 1e-6
    stop_a, stop_b = _spice(precharged + surge_s), _spice(surge_s)
    script = [
        ".control",
        "set num_threads=1",
        "",
        "* run A on the precharged rail",
        f"tran 1n {stop_a} 0 50n",
        f"meas tran start_a find v(vdd) at={_spice(precharged + settings.DELAY_S / 2)}",
        f"meas tran peak_a max v(vdd) from={_spice(precharged)}",
        "echo peak_v = $&peak_a",
        "",
        "* run B from 0 V",
        f"alter @vsupply[pwl] = [ 0 0 {_spice(settings.PRECHARGE_UP_S)} 0 ]",
        f"alter @isurge[pulse] = [ 0 {_spice(settings.SURGE_A)} {_spice(settings.DELAY_S)} {edges} ]",
        f"tran 1n {stop_b} 0 50n",
        f"meas tran start_b find v(vdd) at={_spice(settings.DELAY_S / 2)}",
        "meas tran peak_b max v(vdd)",
        "echo peak_v = $&peak_b",
        ".endc",
    ]
    sheet.code(SCRIPT_X, RAIL_Y - 20, "CONTROL", "\n".join(script))
    return sheet


def ramp_sheet():
    sheet = Sheet()
    _titles(sheet, "Power-up testbench of the overvoltage clamp",
           f"Rail from 0 to vdd in {_number(settings.POWER_UP_S * 1e6)} us, held {_number(settings.POWER_HOLD_S * 1e6)} us, "
           f"at trim code {settings.POWER_UP_CODE} and then at the code that the trim bench chose at tt")
    right = _clamp(sheet)

    # ramp source
    end = _spice(settings.POWER_UP_S + settings.POWER_HOLD_S)
    ramp = f"pwl(0 0 {_spice(settings.POWER_UP_S)} {{vdd}} {end} {{vdd}})"
    top, bottom = sheet.two_pin("devices/vsource.sym", 200, GROUND_Y - 60, "VRAMP", ramp, savecurrent="false")
    sheet.wire((200, RAIL_Y), top)
    sheet.ground(*bottom)
    sheet.wire((200, RAIL_Y), (right, RAIL_Y))
    sheet.name(300, RAIL_Y, "rail")
    sheet.text(LEFT + 40, GROUND_Y + 60, "The operating point is the discharged clamp at 0 V.", 0.3)

    # models, settings and the script
    _models(sheet, "noinit klu", (), settings.RESET_CODE, CALIBRATED)
    script = [".control", "set num_threads=1"]
    for name, about, level in (("powerup", f"code {settings.POWER_UP_CODE}, held from power-up until the code is loaded", 1),
                               ("trimmed", "the calibrated code", 0)):
        script += ["", f"* {about}", f"alterparam {POWER_UP_PARAM}={level}", "reset",
                   f"tran 20n {end} 0 50n",
                   f"meas tran peak_{name} max i(vsense)",
                   f"echo peak_a = $&peak_{name}"]
    sheet.code(SCRIPT_X, RAIL_Y - 20, "CONTROL", "\n".join(script + [".endc"]))
    return sheet


def _sweep_script(sweep, first_or_last, span):
    """Marks the points of one half of the ramp with an inner net outside the rails, reports them and finds the crossing."""
    outside = [f"(v(xdut.{net}){span} lt -margin) | (v(xdut.{net}){span} gt rail + margin)" for net in settings.SWEEP_NETS]
    keep = "if crossings eq 1" if first_or_last == "first" else "if crossings gt 0"
    return [
        f"let rail = v(vdd){span}",
        f"let amps = i(vsense){span}",
        f"let outside = {outside[0]}",
        *(f"let outside = outside | {term}" for term in outside[1:]),
        "let points = length(rail)",
        "let count = mean(outside) * points",
        f"echo tb_dc: the {sweep} sweep has $&count of $&points points outside the rails",
        "let crossings = 0",
        "let was = 0",
        "let k = 0",
        "while k lt points",
        "  let previous = k - 1",
        "  if outside[k] ne was",
        "    if was eq 0",
        "      let from = rail[k]",
        "    else",
        "      let to = rail[previous]",
        f"      echo tb_dc: the {sweep} sweep is outside the rails from $&from V to $&to V",
        "    end",
        "  end",
        "  let was = outside[k]",
        "  if k gt 0",
        "    if (outside[previous] eq 0) & (outside[k] eq 0)",
        "      if (amps[previous] lt threshold) ne (amps[k] lt threshold)",
        "        let crossings = crossings + 1",
        f"        {keep}",
        "          let crossing = rail[previous] + (threshold - amps[previous]) * (rail[k] - rail[previous]) / (amps[k] - amps[previous])",
        "        end",
        "      end",
        "    end",
        "  end",
        "  let k = k + 1",
        "end",
        "if was eq 1",
        "  let to = rail[points - 1]",
        f"  echo tb_dc: the {sweep} sweep is outside the rails from $&from V to $&to V",
        "end",
        f"echo tb_dc: the {sweep} sweep crosses the threshold $&crossings times between points inside the rails",
    ]


def dc_sheet():
    sheet = Sheet()
    threshold = settings.threshold_amps(sizing.load())
    top_v, ramp_s = _number(settings.SWEEP_TOP_V), settings.SWEEP_RAMP_S
    step_s = _number(ramp_s * settings.SWEEP_STEP_V / settings.SWEEP_TOP_V)
    points = round(settings.SWEEP_TOP_V / settings.SWEEP_STEP_V)
    _titles(sheet, "DC testbench of the overvoltage clamp",
            f"Rail ramped from 0 to {top_v} V and back, {_number(ramp_s)} s each way, sampled every "
            f"{_number(settings.SWEEP_STEP_V * 1e3)} mV, trim code {settings.RESET_CODE}")
    right = _clamp(sheet)

    # ramped source
    top, bottom = sheet.two_pin("devices/vsource.sym", 200, GROUND_Y - 60, "VFORCE",
                                f"pwl(0 0 {_number(ramp_s)} {top_v} {_number(2 * ramp_s)} 0)", savecurrent="false")
    sheet.wire((200, RAIL_Y), top)
    sheet.ground(*bottom)
    sheet.wire((200, RAIL_Y), (right, RAIL_Y))
    sheet.name(300, RAIL_Y, "rail")
    sheet.text(LEFT + 40, GROUND_Y + 60, "The rail is ramped slowly instead of swept: a DC sweep of this latch lands on false", 0.3)
    sheet.text(LEFT + 40, GROUND_Y + 90, "solutions, with a poly resistor body past the zero of its voltage coefficient.", 0.3)
    sheet.text(LEFT + 40, GROUND_Y + 120, f"A point counts only if x, n1, g and s lie within {_number(settings.RAIL_MARGIN_V)} V of 0 V and the rail.", 0.3)
    sheet.text(LEFT + 40, GROUND_Y + 150, "Crossings are read only between two such points.", 0.3)

    # models, settings and the script
    _models(sheet, "noinit klu", (), settings.RESET_CODE, ("The trim code's bits, the untrimmed code 8.",))
    indices = {name: round(volts / settings.SWEEP_STEP_V)
               for name, volts in zip(("leak_a", "i_5v_a", "i_10v_a"), settings.SWEEP_POINTS_V)}
    nets = " ".join(f"v(xdut.{net})" for net in settings.SWEEP_NETS)
    script = [
        ".control",
        "set num_threads=1",
        f"* 1 uA per um of the big FET's {_number(threshold / settings.AMPS_PER_UM)} um",
        f"let threshold = {_spice(threshold)}",
        f"let margin = {_number(settings.RAIL_MARGIN_V)}",
        "",
        "* ramp at most one sample a time step, then sample every 10 mV",
        f"tran {step_s} {_number(2 * ramp_s)} 0 {step_s}",
        f"linearize v(vdd) i(vsense) {nets}",
        "",
        f"* read the way up and the currents at {', '.join(_number(volts) for volts in settings.SWEEP_POINTS_V[:-1])} "
        f"and {_number(settings.SWEEP_POINTS_V[-1])} V",
        *_sweep_script("up", "first", f"[0,{points}]"),
        "if crossings gt 0",
        "  echo trip_v = $&crossing",
        "else",
        "  echo tb_dc: trip_v is withheld as no crossing lies between points inside the rails",
        "end",
    ]
    for name, index in indices.items():
        script += [
            f"if outside[{index}] eq 0",
            f"  let current = amps[{index}]",
            f"  echo {name} = $&current",
            "else",
            f"  echo tb_dc: {name} is withheld as the point lies outside the rails",
            "end",
        ]
    script += [
        "",
        "* read the way down",
        *_sweep_script("down", "last", f"[{points},{2 * points}]"),
        "if crossings gt 0",
        "  echo hold_v = $&crossing",
        "else",
        "  echo tb_dc: hold_v is withheld as no crossing lies between points inside the rails",
        "end",
        ".endc",
    ]
    sheet.code(SCRIPT_X, RAIL_Y - 20, "CONTROL", "\n".join(script))
    return sheet


SHEETS = {"tb_pulse": pulse_sheet, "tb_ramp": ramp_sheet, "tb_dc": dc_sheet}


def render(name):
    if name not in SHEETS:
        raise SheetError(f"no testbench named {name}")
    sheet = SHEETS[name]()
    sheet.frame(RAIL_Y - 300)
    return "\n".join(_header() + sheet.lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="liptrim testbenches", description="write the xschem testbenches")
    parser.add_argument("--out", default=str(XSCHEM), help="folder for the .sch files")
    args = parser.parse_args(argv)
    for name in NAMES:
        path = Path(args.out) / f"{name}.sch"
        path.write_text(render(name))
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
