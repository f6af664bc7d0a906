"""Clamp netlist readers"""

import math
import re
from dataclasses import replace
from pathlib import Path

from liptrim.clamp.benches.settings import BenchError
from liptrim.kit.polytc import RESISTOR_MODEL

def _base(net):
    return net.split("__")[0].lower()


def clamp_nets(netlist):
    """Every word after the name of an element inside .subckt clamp, in lower case: its nets among them."""
    return {word.lower() for words in clamp_elements(netlist) for word in words[1:] if "=" not in word}


def clamp_elements(netlist):
    """The words of every element inside .subckt clamp, with its continuation lines joined on."""
    inside, element = False, None
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if element is not None:
                element += [word for word in [words[0][1:], *words[1:]] if word]
            continue
        if element is not None:
            yield element
        element = None
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "clamp"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            element = words
    if element is not None:
        yield element


def clamp_instances(netlist):
    """The words of every subcircuit instance inside .subckt clamp."""
    return (words for words in clamp_elements(netlist) if words[0][0] in "xX")


def big_fets(netlist, count):
    """Instances of the big FET in a clamp netlist: NMOS from vdd to vss with the gate on g."""
    found = []
    for words in clamp_instances(netlist):
        if len(words) > 5 and words[5].lower() == "sky130_fd_pr__nfet_g5v0d10v5":
            drain, gate, source = (_base(net) for net in words[1:4])
            if gate == "g" and {drain, source} == {"vdd", "vss"}:
                found.append(words[0].lower())
    if len(found) != count:
        raise BenchError(f"{netlist} has {len(found)} big-FET fingers (gate on g, from vdd to vss), not {count}")
    if bad := [name for name in found if not re.fullmatch(r"x\w+", name)]:
        raise BenchError(f"the big-FET finger {bad[0]} has a name that ngspice can't probe")
    return found


def probed_netlist(setting):
    """The netlist with xschem's array elements NAME[k] renamed NAME_k, which ngspice can probe."""
    text = setting.netlist.read_text()
    renamed = re.sub(r"^([xX]\w*)\[(\d+)\]", r"\1_\2", text, flags=re.MULTILINE)
    if renamed == text:
        return setting
    path = setting.folder / "clamp_probed.spice"
    path.write_text(f"* {setting.netlist} with its array elements renamed by liptrim.clamp.benches\n{renamed}")
    return replace(setting, netlist=path)


def resistor_nets(netlist):
    """Nets on the terminals of every poly resistor in a clamp netlist, where false DC solutions hide."""
    found = set()
    for words in clamp_instances(netlist):
        if len(words) > 4 and words[4].lower().startswith(RESISTOR_MODEL):
            found.update(net.lower() for net in words[1:3])
    found -= {"vdd", "vss"}
    if not found:
        raise BenchError(f"{netlist} has no {RESISTOR_MODEL} resistor")
    if bad := sorted(net for net in found if not re.fullmatch(r"\w+", net)):
        raise BenchError(f"the resistor net {bad[0]} has a name that ngspice can't probe")
    return sorted(found)


def finger_count(sizes):
    return max(1, math.ceil(sizes["big"]["w"] / sizes["max_finger_um"] - 1e-9))
