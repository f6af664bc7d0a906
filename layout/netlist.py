"""Clamp netlist reader"""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

PREFIX = "sky130_fd_pr__"
PINS = {
    "nfet_g5v0d10v5": ("d", "g", "s", "b"),
    "pfet_g5v0d10v5": ("d", "g", "s", "b"),
    "res_xhigh_po": ("r0", "r1", "sub"),
    "cap_mim_m3_1": ("c0", "c1"),
}


@dataclass
class Device:
    name: str
    model: str
    nets: dict
    w: float
    l: float
    nf: int = 1
    members: list = field(default_factory=list)

    @property
    def is_mos(self):
        return self.model.endswith("fet_g5v0d10v5")

    @property
    def cell(self):
        def number(value):
            return f"{value:g}".replace(".", "p")
        kind = {"nfet_g5v0d10v5": "nfet", "pfet_g5v0d10v5": "pfet",
                "res_xhigh_po": "rxhigh", "cap_mim_m3_1": "mim"}[self.model]
        name = f"{kind}_w{number(self.w)}_l{number(self.l)}"
        return name + (f"_nf{self.nf}" if self.is_mos else "")


def _value(text, key):
    match = re.search(rf"\s{key}=([-+0-9.eE]+)(?=\s|$)", text)
    return float(match.group(1)) if match else None


def read(path, subckt="clamp"):
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    # collect instances of the cell
    devices, inside = [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
            ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].upper().startswith("X"):
            continue
        at = next(k for k, word in enumerate(words) if word.startswith(PREFIX))
        model = words[at][len(PREFIX):]
        if model not in PINS:
            raise ValueError(f"{words[0]}: no layout for model {model}")
        for key in ("m", "mult", "MF"):
            count = _value(line, key)
            if count not in (None, 1.0):
                raise ValueError(f"{words[0]}: {key}={count:g} is not drawn")
        nets = dict(zip(PINS[model], words[1:at]))
        name = words[0][1:]
        devices.append(Device(name, model, nets, _value(line, "W"), _value(line, "L"), members=[name]))
    return ports, devices


def merge_fingers(devices):
    """Join NAME_0..NAME_k, or the elements NAME[k] of an instance array, with equal model, size and nets
    into one multi-finger device."""
    groups, order = {}, []
    for device in devices:
        base = re.sub(r"(_\d+|\[\d+\])$", "", device.name)
        key = (base, device.model, device.w, device.l, tuple(sorted(device.nets.items())))
        if not device.is_mos or base == device.name:
            key = (device.name,)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)
    merged = []
    for key in order:
        members = groups[key]
        first = members[0]
        name = key[0] if len(members) > 1 else first.name
        merged.append(Device(name, first.model, first.nets, first.w, first.l, len(members),
                             [member.name for member in members]))
    return merged


def write_cells(devices, path):
    """List each distinct geometry once, as magic reads it: cell model w l nf."""
    seen = {}
    for device in devices:
        seen.setdefault(device.cell, f"{device.cell} {PREFIX}{device.model} {device.w:g} {device.l:g} {device.nf}")
    Path(path).write_text("\n".join(seen.values()) + "\n")
    return len(seen)


if __name__ == "__main__":
    ports, devices = read(sys.argv[1])
    merged = merge_fingers(devices)
    count = write_cells(merged, sys.argv[2])
    print(f"netlist: {len(devices)} instances, {len(merged)} placed devices, {count} cells in {sys.argv[2]}")
