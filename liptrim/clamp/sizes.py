"""Clamp sizes"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from liptrim.kit.project import ROOT

SIZES = ROOT / "design" / "clamp.sizes.toml"
START = ROOT / "design" / "clamp.start.toml"

MODELS = {"nfet_g5v0d10v5", "pfet_g5v0d10v5", "res_xhigh_po", "cap_mim_m3_1"}
STACK_MODELS = ("pfet_g5v0d10v5", "nfet_g5v0d10v5")
ENTRIES = ("c_t", "r_t", "stage1_n", "stage1_p", "stage2_n", "stage2_p", "r_g", "big", "stack",
           "r_lsb", "trim_switch", "r_h", "hysteresis", "r_s", "sense")


class SizesError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    pins: tuple
    w: float
    l: float


def load(path=SIZES):
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"no sizes file at {path}")
    try:
        sizes = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: {error}") from None

    # check every entry before anything is built from it
    for entry in ENTRIES:
        part = sizes.get(entry)
        if not isinstance(part, dict):
            raise SizesError(f"{path}: entry [{entry}] is missing")
        if part.get("model") not in MODELS:
            raise SizesError(f"{path}: [{entry}] has no known model")
        for key in ("w", "l"):
            value = part.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
                raise SizesError(f"{path}: [{entry}] {key} must be a positive number")
    if sizes["stack"]["model"] not in STACK_MODELS:
        raise SizesError(f"{path}: [stack] must be one of {', '.join(STACK_MODELS)}")
    if not sizes.get("max_finger_um", 0) > 0:
        raise SizesError(f"{path}: max_finger_um must be a positive number")
    return sizes


def _mos(name, part, drain, gate, source, body, finger):
    count = max(1, math.ceil(part["w"] / finger - 1e-9))
    width = round(part["w"] / count, 4)
    names = [name] if count == 1 else [f"{name}_{k}" for k in range(count)]
    return [Device(each, part["model"], (drain, gate, source, body), width, part["l"]) for each in names]


def _resistor(name, part, top, bottom, units=None):
    count = units or int(part.get("segments", 1))
    if count < 1:
        raise SizesError(f"{name}: segments must be 1 or more")
    length = part["l"] if units else round(part["l"] / count, 4)
    nodes = [top] + [f"{name.lower()}_{k}" for k in range(1, count)] + [bottom]
    names = [name] if count == 1 else [f"{name}_{k}" for k in range(count)]
    return [Device(names[k], part["model"], (nodes[k], nodes[k + 1], "vss"), part["w"], length) for k in range(count)]


def devices(sizes):
    """Every instance of the clamp, in schematic order, with its nets."""
    finger = sizes["max_finger_um"]
    found = []

    # detector
    found.append(Device("CT", sizes["c_t"]["model"], ("vdd", "x"), sizes["c_t"]["w"], sizes["c_t"]["l"]))
    found += _resistor("RT", sizes["r_t"], "x", "vss")

    # inverter chain
    found += _mos("MN1", sizes["stage1_n"], "n1", "x", "vss", "vss", finger)
    found += _mos("MP1", sizes["stage1_p"], "n1", "x", "vdd", "vdd", finger)
    found += _mos("MN2", sizes["stage2_n"], "g", "n1", "vss", "vss", finger)
    found += _mos("MP2", sizes["stage2_p"], "g", "n1", "vdd", "vdd", finger)

    # gate pull-down
    found += _resistor("RG", sizes["r_g"], "g", "vss")

    # big FET
    found += _mos("MBIG", sizes["big"], "vdd", "g", "vss", "vss", finger)

    # diode stack: each PMOS in its own well with its body on its source, each NMOS in the substrate
    count = int(sizes["stack"].get("count", 1))
    if count < 1:
        raise SizesError("stack: count must be 1 or more")
    upper = "vdd"
    for k in range(count):
        lower = "t4" if k == count - 1 else f"k{k + 1}"
        if sizes["stack"]["model"].startswith("p"):
            found += _mos(f"MS{k}", sizes["stack"], lower, lower, upper, upper, finger)
        else:
            found += _mos(f"MS{k}", sizes["stack"], upper, upper, lower, "vss", finger)
        upper = lower

    # trim string of unit segments, bit k bridging 2**k of them
    for bit in (3, 2, 1, 0):
        top, bottom = f"t{bit + 1}", f"t{bit}"
        found += _resistor(f"RB{bit}", sizes["r_lsb"], top, bottom, units=2 ** bit)
        found += _mos(f"MW{bit}", sizes["trim_switch"], top, f"trim{bit}", bottom, "vss", finger)

    # hysteresis and sense
    found += _resistor("RH", sizes["r_h"], "t0", "s")
    found += _mos("MH", sizes["hysteresis"], "t0", "g", "s", "vss", finger)
    found += _resistor("RS", sizes["r_s"], "s", "vss")
    found += _mos("MSN", sizes["sense"], "n1", "s", "vss", "vss", finger)
    return found


def _toml_value(value):
    if isinstance(value, bool):
        raise SizesError("a size can't be true or false")
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(round(value, 6))
    raise SizesError(f"can't write {value!r} as a size")


def dump(sizes, header):
    """The sizes as TOML, entries in schematic order, under the given comment lines."""
    lines = [f"# {line}".rstrip() for line in header] + ["", f"max_finger_um = {_toml_value(sizes['max_finger_um'])}"]
    for entry in ENTRIES:
        lines += ["", f"[{entry}]"]
        lines += [f"{key} = {_toml_value(value)}" for key, value in sizes[entry].items()]
    return "\n".join(lines) + "\n"
