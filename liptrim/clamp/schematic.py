"""Clamp schematic writer"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from liptrim.clamp import sizes as sizing

KIT = "sky130_fd_pr"
PORTS = ("vdd", "vss")
NAMED = {"vdd", "vss", "trim0", "trim1", "trim2", "trim3", "x", "n1", "g", "s", "t0", "t1", "t2", "t3", "t4"}

# pin offsets of the kit symbols, unrotated
PINS = {
    "nfet": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pfet": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "res": {"r0": (0, 30), "r1": (0, -30), "b": (-20, 0)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
}

MOS_DEFAULTS = ("nf=1 mult=1 "
                "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
                "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
                "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")

# drawing pitches
SEGMENT = 80
STACK = 140
FINGER = 200
NODE_Y = 140
RAIL_GAP = 40
SECTION_GAP = 200
TITLE = ("Overvoltage clamp", "RC detector, inverter chain and shunt FET; below them the static trigger with its 4-bit trim")


class SchematicError(ValueError):
    pass


@dataclass
class Part:
    """One drawn instance: a device, or the equal fingers of one as an instance array."""
    base: str
    devices: list

    @property
    def first(self):
        return self.devices[0]

    @property
    def name(self):
        count = len(self.devices)
        return self.first.name if count == 1 else f"{self.base}[{count - 1}:0]"

    @property
    def kind(self):
        return {"nfet_g5v0d10v5": "nfet", "pfet_g5v0d10v5": "pfet",
                "res_xhigh_po": "res", "cap_mim_m3_1": "cap"}[self.first.model]


def _number(value):
    return f"{value:g}"


def parts(devices):
    """Join the fingers NAME_0..NAME_k of one MOS, equal in model, size and nets, into one instance array.

    Fingers on a net without a name stay apart, because xschem gives each element of an array its own
    copy of an unnamed net.
    """
    found = []
    for device in devices:
        base = re.sub(r"_\d+$", "", device.name)
        last = found[-1] if found else None
        if (last and last.base == base and last.first.model == device.model and last.first.pins == device.pins
                and (last.first.w, last.first.l) == (device.w, device.l) and set(device.pins) <= NAMED):
            last.devices.append(device)
        else:
            found.append(Part(base, [device]))
    return found


def transform(rot, flip, x, y, offset):
    dx, dy = offset
    if flip:
        dx = -dx
    return {0: (x + dx, y + dy), 1: (x - dy, y + dx), 2: (x - dx, y - dy), 3: (x + dy, y - dx)}[rot]


class Sheet:
    """The drawing: placed instances by name, and wires, labels and texts in the order drawn."""

    def __init__(self, parts_list):
        self.parts = parts_list
        self.placed = {}
        self.lines = []
        self.xs, self.ys = [], []

    def reach(self, *points):
        for x, y in points:
            self.xs.append(x)
            self.ys.append(y)

    def find(self, pattern):
        return [part for part in self.parts if re.fullmatch(pattern, part.base)]

    def one(self, base):
        found = self.find(re.escape(base))
        if len(found) != 1:
            raise SchematicError(f"expected one {base}, found {len(found)}")
        return found[0]

    def wire(self, *points):
        self.reach(*points)
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if (x0, y0) != (x1, y1):
                self.lines.append(f"N {x0} {y0} {x1} {y1} {{}}")

    def label(self, x, y, net, flip=0, symbol="lab_pin"):
        self.lines.append(f"C {{{symbol}.sym}} {x} {y} 0 {flip} {{name=l{len(self.lines)} sig_type=std_logic lab={net}}}")

    def name(self, x, y, net):
        """Name a net on a wire, the text above it."""
        self.label(x, y, net, symbol="lab_wire")

    def port(self, x, y, net, symbol="iopin", flip=1):
        self.lines.append(f"C {{{symbol}.sym}} {x} {y} 0 {flip} {{name=p{len(self.lines)} lab={net}}}")

    def text(self, x, y, words, size=0.4):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def frame(self):
        """A border around everything drawn, with the title inside; xschem's zoom_full leaves texts out."""
        left, top = min(self.xs) - 80, min(self.ys) - 280
        right, bottom = max(self.xs) + 260, max(self.ys) + 80
        self.text(left + 40, top + 20, TITLE[0], 0.6)
        self.text(left + 40, top + 80, TITLE[1], 0.35)
        for x0, y0, x1, y1 in ((left, top, right, top), (right, top, right, bottom),
                               (right, bottom, left, bottom), (left, bottom, left, top)):
            self.lines.append(f"L 4 {x0} {y0} {x1} {y1} {{}}")

    def put(self, part, x, y, rot=0, flip=0):
        """Place a part and return its pin positions by pin name."""
        if part.name in self.placed:
            raise SchematicError(f"{part.name} is drawn twice")
        device = part.first
        kind = part.kind
        attributes = f"name={part.name} model={device.model} W={_number(device.w)} L={_number(device.l)}"
        symbol = f"{KIT}/{device.model}.sym"
        pins = dict(PINS[kind])
        if kind == "cap":
            attributes += " MF=1 spiceprefix=X"
        elif kind == "res":
            attributes += " mult=1 spiceprefix=X"
        elif device.pins[3] in PORTS:
            # a body on a port is named on the three-pin symbol and needs no wire
            symbol = f"{KIT}/{kind}3_g5v0d10v5.sym"
            attributes += f" body={device.pins[3]} {MOS_DEFAULTS} spiceprefix=X"
            del pins["b"]
        else:
            attributes += f" {MOS_DEFAULTS} spiceprefix=X"
        self.reach((x, y))
        self.placed[part.name] = f"C {{{symbol}}} {x} {y} {rot} {flip} {{{attributes}}}"
        return {pin: transform(rot, flip, x, y, offset) for pin, offset in pins.items()}

    def mos(self, part, axis, y, flip=0):
        """A MOS with its drain and source on the vertical line x = axis."""
        return self.put(part, axis + (20 if flip else -20), y, flip=flip)

    def chain(self, segments, x, top):
        """Series resistor segments downward from the node at (x, top); returns the bottom node and body pins."""
        if not segments:
            raise SchematicError(f"no resistor segments at x={x}")
        y, bodies = top, []
        for part in segments:
            pins = self.put(part, x, y + SEGMENT // 2, rot=2, flip=1)
            self.wire((x, y), pins["r0"])
            y += SEGMENT
            self.wire(pins["r1"], (x, y))
            bodies.append(pins["b"])
        return y, bodies

    def text_lines(self):
        missing = [part.name for part in self.parts if part.name not in self.placed]
        if missing:
            raise SchematicError(f"no place in the drawing for {', '.join(missing)}")
        return [self.placed[part.name] for part in self.parts] + self.lines


def _segments(sheet, base):
    found = sheet.find(re.escape(base))
    if not found:
        raise SchematicError(f"no {base} in the device list")
    return found


def _inverter(sheet, pmos, nmos, axis, rail):
    """An inverter on a vertical line, input tied at the left, output at NODE_Y."""
    up = sheet.mos(pmos, axis, NODE_Y - 70)
    down = sheet.mos(nmos, axis, NODE_Y + 70)
    tie = axis - 60
    sheet.wire((axis, 0), up["s"])
    sheet.wire(up["d"], down["d"])
    sheet.wire(down["s"], (axis, rail))
    sheet.wire(up["g"], (tie, up["g"][1]), (tie, down["g"][1]), down["g"])
    return (tie, NODE_Y), (axis, NODE_Y)


def _upper(sheet, left):
    """Detector, chain and big FET between the vdd rail at y=0 and the vss rail."""
    detector, stage1, stage2, pull_down, big = 0, 260, 520, 720, 960

    # set the vss rail below the tallest column
    timing, pull = _segments(sheet, "RT"), _segments(sheet, "RG")
    rail = max(NODE_Y + SEGMENT * max(len(timing), len(pull)), NODE_Y + 100) + RAIL_GAP

    # detector
    cap = sheet.put(sheet.one("CT"), detector, NODE_Y - 70)
    sheet.wire((detector, 0), cap["c0"])
    sheet.wire(cap["c1"], (detector, NODE_Y))
    bottom, bodies = sheet.chain(timing, detector, NODE_Y)
    sheet.wire((detector, bottom), (detector, rail))
    sheet.wire(bodies[0], (bodies[0][0], rail))

    # inverter chain
    into1, n1 = _inverter(sheet, sheet.one("MP1"), sheet.one("MN1"), stage1, rail)
    into2, g = _inverter(sheet, sheet.one("MP2"), sheet.one("MN2"), stage2, rail)
    sheet.wire((detector, NODE_Y), into1)
    sheet.wire(n1, into2)

    # gate pull-down and big FET
    bottom, bodies = sheet.chain(pull, pull_down, NODE_Y)
    sheet.wire((pull_down, bottom), (pull_down, rail))
    sheet.wire(bodies[0], (bodies[0][0], rail))
    shunt = sheet.mos(sheet.one("MBIG"), big, NODE_Y)
    sheet.wire(g, (pull_down, NODE_Y), shunt["g"])
    sheet.wire((big, 0), shunt["d"])
    sheet.wire(shunt["s"], (big, rail))

    # named nets
    sheet.name(stage1 - 80, NODE_Y, "x")
    sheet.name(stage2 - 80, NODE_Y, "n1")
    sheet.name(big - 60, NODE_Y, "g")

    # block names
    for x, words in ((detector - 60, "RC detector"), (stage1 - 60, "inverter chain"), (big - 80, "shunt FET")):
        sheet.text(x, -50, words)

    # rails and ports
    for y, net in ((0, "vdd"), (rail, "vss")):
        sheet.wire((left, y), (big, y))
        sheet.port(left, y, net)
    return rail


def _stack(sheet, axis, top):
    """Diode-connected stack from vdd at the top, split fingers side by side; returns the bottom node."""
    bases = list(dict.fromkeys(part.base for part in sheet.find(r"MS\d+")))
    if not bases:
        raise SchematicError("no diode stack in the device list")
    sheet.label(axis, top, "vdd")
    y = top
    for base in bases:
        fingers = sheet.find(re.escape(base))
        sheet.wire((axis, y), (axis + FINGER * (len(fingers) - 1), y))
        sheet.wire((axis, y + STACK), (axis + FINGER * (len(fingers) - 1), y + STACK))
        for k, part in enumerate(fingers):
            x = axis + FINGER * k
            pins = sheet.mos(part, x, y + STACK // 2)
            upper, lower = ("s", "d") if part.kind == "pfet" else ("d", "s")
            sheet.wire((x, y), pins[upper])
            sheet.wire(pins[lower], (x, y + STACK))
            tie = pins["d"][1] + (20 if part.kind == "pfet" else -20)
            sheet.wire(pins["g"], (x - 60, pins["g"][1]), (x - 60, tie), (x, tie))
            if "b" in pins:
                sheet.wire(pins["b"], pins["s"])
        y += STACK
    return y


def _lower(sheet, top):
    """Static trigger: stack, trim string with its switches, hysteresis, R_S and the sense FET."""
    string, switches, sense = 100, 460, 720

    # stack from vdd down to t4
    sheet.text(string - 60, top - 80, "static trigger: diode stack, trim string with its switches, hysteresis and sense")
    y = _stack(sheet, string, top)

    # trim string, each group bridged by its switch; then R_H bridged by MH
    groups = [(f"RB{bit}", f"MW{bit}", f"t{bit}") for bit in (3, 2, 1, 0)] + [("RH", "MH", "s")]
    nodes, bodies, gates = [("t4", y)], [], {}
    for resistor, switch, node in groups:
        start = y
        y, found = sheet.chain(_segments(sheet, resistor), string, start)
        bodies += found
        nodes.append((node, y))
        centre = (start + y) // 2
        pins = sheet.mos(sheet.one(switch), switches, centre, flip=1)
        sheet.wire((switches, start), pins["d"])
        sheet.wire(pins["s"], (switches, y))
        gate = (switches + 100, centre)
        sheet.wire(pins["g"], gate)
        gates[switch] = gate

    # The benches connect the clamp by port position, and xschem orders the ports as their pins
    # appear in the file, so the trim pins are written from trim0 up.
    sheet.label(*gates.pop("MH"), "g", flip=1)
    for switch in sorted(gates):
        sheet.port(*gates[switch], f"trim{switch[2:]}", symbol="ipin")

    # tap each node to the switch column and name it
    for node, at in nodes:
        sheet.wire((string, at), (switches, at))
        sheet.name(string + 240, at, node)

    # sense FET on s, pulling n1 down
    sense_node = nodes[-1][1]
    pins = sheet.mos(sheet.one("MSN"), sense, sense_node)
    sheet.wire((switches, sense_node), pins["g"])
    sheet.wire(pins["d"], (sense, sense_node - 60))
    sheet.label(sense, sense_node - 60, "n1", flip=1)
    sheet.wire(pins["s"], (sense, sense_node + 60))
    sheet.label(sense, sense_node + 60, "vss", flip=1)

    # R_S down to vss, every resistor body on one bus
    y, found = sheet.chain(_segments(sheet, "RS"), string, sense_node)
    bodies += found
    end = y + 20
    sheet.wire((string, y), (string, end))
    sheet.wire(bodies[0], (bodies[0][0], end), (string, end))
    sheet.label(string, end, "vss", flip=1)


def render(devices, source="design/clamp.sizes.toml"):
    if not devices:
        raise SchematicError("no devices to draw")
    sheet = Sheet(parts(devices))
    left = -200
    rail = _upper(sheet, left)
    _lower(sheet, rail + SECTION_GAP)

    sheet.frame()

    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{Generated by liptrim.clamp.schematic from {source}; do not edit}} {left - 40} -130 0 0 0.3 0.3 {{}}")
    return "\n".join(lines + sheet.text_lines()) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="liptrim schematic", description="write the clamp schematic from the sizes file")
    parser.add_argument("--sizes", default=str(sizing.SIZES))
    parser.add_argument("--out", default=str(sizing.ROOT / "xschem" / "clamp.sch"))
    args = parser.parse_args(argv)
    devices = sizing.devices(sizing.load(args.sizes))
    Path(args.out).write_text(render(devices))
    print(f"wrote {args.out} with {len(devices)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
