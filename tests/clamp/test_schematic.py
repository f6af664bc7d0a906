"""Schematic writer tests"""

import math
import re
import sys

import pytest

from liptrim.clamp import evaluate, schematic
from liptrim.clamp import sizes as sizing

sys.path.insert(0, str(sizing.ROOT / "layout"))
import netlist  # noqa: E402

NAMED_NETS = {"vdd", "vss", "trim0", "trim1", "trim2", "trim3", "x", "n1", "g", "s", "t0", "t1", "t2", "t3", "t4"}
LABELS = ("lab_pin", "lab_wire", "ipin", "opin", "iopin")

# symbol bodies in symbol units, unrotated; pins lie on their edges
BODIES = {"nfet": (-20, -30, 20, 30), "pfet": (-20, -30, 20, 30), "res": (-20, -30, 8, 30), "cap": (-21, -30, 21, 30)}


def variant(**changes):
    sizes = sizing.load()
    for entry, values in changes.items():
        sizes[entry].update(values)
    return sizes


VARIANTS = {
    "committed": {},
    "nmos stack of 2, one big finger": {
        "stack": {"model": "nfet_g5v0d10v5", "count": 2}, "big": {"w": 20.0},
        "r_t": {"segments": 5}, "r_h": {"segments": 6}, "r_s": {"segments": 20}, "r_g": {"segments": 3}},
    "pmos stack of 3, two fingers each": {
        "stack": {"model": "pfet_g5v0d10v5", "count": 3, "w": 30.0},
        "r_t": {"segments": 1}, "r_h": {"segments": 1}, "r_s": {"segments": 30}},
}


def test_big_fet_split_into_fingers():
    devices = sizing.devices(sizing.load())
    big = [device for device in devices if device.name.startswith("MBIG")]
    total = sizing.load()["big"]["w"]
    assert len(big) == math.ceil(total / 20.0 - 1e-9)
    assert all(device.w <= 20.0 for device in big)
    assert abs(sum(device.w for device in big) - total) < 1e-6


def test_trim_string_is_binary_weighted():
    devices = sizing.devices(sizing.load())
    for bit in range(4):
        units = [device for device in devices if re.fullmatch(rf"RB{bit}(_\d+)?", device.name)]
        assert len(units) == 2 ** bit
        assert {device.l for device in units} == {sizing.load()["r_lsb"]["l"]}


# drawing

def instances(text):
    """Each instance line as (symbol, x, y, rot, flip, attributes)."""
    found = []
    for match in re.finditer(r"^C \{(\S+)\.sym\} (-?\d+) (-?\d+) (\d) (\d) \{(.*)\}$", text, re.M):
        symbol, x, y, rot, flip, attributes = match.groups()
        found.append((symbol, int(x), int(y), int(rot), int(flip), attributes))
    return found


def wires(text):
    return [tuple(map(int, match)) for match in re.findall(r"^N (-?\d+) (-?\d+) (-?\d+) (-?\d+) \{", text, re.M)]


def kind(symbol):
    match = re.fullmatch(r"sky130_fd_pr/(nfet|pfet)3?_g5v0d10v5|sky130_fd_pr/(res)_xhigh_po|sky130_fd_pr/(cap)_mim_m3_1", symbol)
    return next(group for group in match.groups() if group) if match else None


def pins(text):
    """Every pin position: the kit symbols' pins, and the one pin of each label and port."""
    found = []
    for symbol, x, y, rot, flip, attributes in instances(text):
        if symbol in LABELS:
            found.append((x, y))
            continue
        offsets = dict(schematic.PINS[kind(symbol)])
        if "body=" in attributes:
            del offsets["b"]
        found += [schematic.transform(rot, flip, x, y, offset) for offset in offsets.values()]
    return found


def on_wire(point, wire):
    x, y = point
    x0, y0, x1, y1 = wire
    return min(x0, x1) <= x <= max(x0, x1) and min(y0, y1) <= y <= max(y0, y1) and (x0 == x1 or y0 == y1)


def body(symbol, x, y, rot, flip):
    left, top, right, bottom = BODIES[kind(symbol)]
    corners = [schematic.transform(rot, flip, x, y, corner) for corner in ((left, top), (right, bottom))]
    xs, ys = zip(*corners)
    return min(xs), min(ys), max(xs), max(ys)


def crosses(wire, box):
    """Whether a straight wire runs through the inside of a box (its edges do not count)."""
    x0, y0, x1, y1 = wire
    left, top, right, bottom = box
    if y0 == y1:
        return top < y0 < bottom and max(min(x0, x1), left) < min(max(x0, x1), right)
    return left < x0 < right and max(min(y0, y1), top) < min(max(y0, y1), bottom)


@pytest.fixture(scope="module", params=list(VARIANTS))
def drawn(request):
    sizes = variant(**VARIANTS[request.param])
    print(f"drawing {request.param}")
    return request.param, sizes, schematic.render(sizing.devices(sizes))


def test_labels_only_on_ports_and_named_nets(drawn):
    name, _, text = drawn
    labelled = {re.search(r"\blab=(\S+)", attributes).group(1)
                for symbol, *_, attributes in instances(text) if symbol in LABELS}
    bodies = set(re.findall(r"\bbody=(\S+)", text))
    print(f"{name}: labels {sorted(labelled)}, bodies named {sorted(bodies)}")
    assert labelled == NAMED_NETS
    assert bodies <= {"vdd", "vss"}


def test_every_wire_end_and_pin_is_connected(drawn):
    name, _, text = drawn
    lines, points = wires(text), pins(text)
    print(f"{name}: {len(lines)} wires, {len(points)} pins")
    assert all(x0 == x1 or y0 == y1 for x0, y0, x1, y1 in lines)
    for k, wire in enumerate(lines):
        for end in (wire[:2], wire[2:]):
            others = lines[:k] + lines[k + 1:]
            assert end in points or any(on_wire(end, other) for other in others), f"wire end {end} is loose"
    for point in points:
        assert any(on_wire(point, wire) for wire in lines), f"pin at {point} has no wire"


def test_no_symbol_overlaps_or_is_crossed(drawn):
    name, _, text = drawn
    boxes = [(attributes.split()[0], body(symbol, x, y, rot, flip))
             for symbol, x, y, rot, flip, attributes in instances(text) if kind(symbol)]
    print(f"{name}: {len(boxes)} symbols")
    for k, (first, (l0, t0, r0, b0)) in enumerate(boxes):
        for second, (l1, t1, r1, b1) in boxes[k + 1:]:
            assert not (max(l0, l1) < min(r0, r1) and max(t0, t1) < min(b0, b1)), f"{first} overlaps {second}"
    for wire in wires(text):
        for instance, box in boxes:
            assert not crosses(wire, box), f"wire {wire} crosses {instance}"


def test_fingers_drawn_as_instance_arrays():
    text = schematic.render(sizing.devices(sizing.load()))
    count = len([device for device in sizing.devices(sizing.load()) if device.name.startswith("MBIG")])
    assert f"name=MBIG[{count - 1}:0] " in text
    single = schematic.render(sizing.devices(variant(big={"w": 20.0})))
    assert "name=MBIG " in single and "MBIG[" not in single


def test_no_multiplier_on_instances():
    text = schematic.render(sizing.devices(sizing.load()))
    assert not re.search(r"\bmult=[2-9]", text)
    assert not re.search(r"\b(m|MF)=[2-9]", text)


def test_committed_schematic_matches_sizes():
    committed = (sizing.ROOT / "xschem" / "clamp.sch").read_text()
    assert committed == schematic.render(sizing.devices(sizing.load()))
    assert committed.splitlines()[6].startswith("T {Generated by liptrim.clamp.schematic")


# netlist exported by xschem

def element_name(name):
    return re.sub(r"\[(\d+)\]$", r"_\1", name)


def test_exported_netlist_matches_sizes(drawn, tmp_path):
    name, sizes, _ = drawn
    ports, found = netlist.read(evaluate.export(sizes, tmp_path))
    wanted = sizing.devices(sizes)
    print(f"{name}: xschem netlisted {len(found)} instances, the sizes list {len(wanted)}")
    assert ports == ["vdd", "vss", "trim0", "trim1", "trim2", "trim3"]
    by_name = {element_name(device.name): device for device in found}
    assert sorted(by_name) == sorted(device.name for device in wanted)

    # unnamed nets may take any name, one for one
    renamed = {}
    for device in wanted:
        got = by_name[device.name]
        assert (got.model, got.w, got.l) == (device.model, pytest.approx(device.w), pytest.approx(device.l)), device.name
        for want, net in zip(device.pins, got.nets.values()):
            if want in NAMED_NETS or net in NAMED_NETS:
                assert net == want, f"{device.name}: {net} where {want} belongs"
            else:
                assert renamed.setdefault(want, net) == net, f"{device.name}: {want} drawn as {net} and {renamed[want]}"
    assert len(set(renamed.values())) == len(renamed)


# refused input

def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(sizing.SizesError, match="no sizes file"):
        schematic.main(["--sizes", str(tmp_path / "none.toml"), "--out", str(tmp_path / "clamp.sch")])
    assert not (tmp_path / "clamp.sch").exists()


def test_garbled_sizes_file_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(sizing.SIZES.read_text().replace("[big]", "[big"))
    with pytest.raises(sizing.SizesError):
        schematic.main(["--sizes", str(path), "--out", str(tmp_path / "clamp.sch")])
    assert not (tmp_path / "clamp.sch").exists()


def test_device_list_without_big_fet_fails():
    devices = [device for device in sizing.devices(sizing.load()) if not device.name.startswith("MBIG")]
    with pytest.raises(schematic.SchematicError, match="MBIG"):
        schematic.render(devices)


def test_unknown_device_fails():
    devices = sizing.devices(sizing.load())
    extra = sizing.Device("MX", "nfet_g5v0d10v5", ("g", "x", "vss", "vss"), 1.0, 0.5)
    with pytest.raises(schematic.SchematicError, match="MX"):
        schematic.render(devices + [extra])


def test_no_devices_fails():
    with pytest.raises(schematic.SchematicError):
        schematic.render([])


# stack

def test_nmos_stack_runs_from_vdd_down_to_the_string():
    sizes = sizing.load()
    sizes["stack"].update(model="nfet_g5v0d10v5", count=2)
    stack = [device for device in sizing.devices(sizes) if device.name.startswith("MS") and device.name[2:].isdigit()]
    assert [device.pins for device in stack] == [("vdd", "vdd", "k1", "vss"), ("k1", "k1", "t4", "vss")]


def test_pmos_stack_has_body_on_source():
    sizes = sizing.load()
    sizes["stack"].update(model="pfet_g5v0d10v5", count=2)
    stack = [device for device in sizing.devices(sizes) if device.name.startswith("MS") and device.name[2:].isdigit()]
    assert [device.pins for device in stack] == [("k1", "k1", "vdd", "vdd"), ("t4", "t4", "k1", "k1")]


def test_stack_of_resistors_refused(tmp_path):
    text = sizing.SIZES.read_text()
    start = text.index("[stack]")
    path = tmp_path / "sizes.toml"
    path.write_text(text[:start] + re.sub(r'model = "[^"]+"', 'model = "res_xhigh_po"', text[start:], count=1))
    try:
        sizing.load(path)
    except sizing.SizesError as error:
        assert "[stack]" in str(error)
    else:
        raise AssertionError("a resistor stack was accepted")
