"""Guard ring check"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# The check keeps its own layer table so that it does not share a mistake with the layout generator.
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "resistor": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20),
}
LABELS = {(68, 5): "met1", (69, 5): "met2", (70, 5): "met3", (71, 5): "met4"}

# Diff and poly stay out of the stack, so that a ring never joins a net through a device's silicon.
STACK = ["tap", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4"]

# Largest contact pitch along a ring, in um. ESD Protection Notes, section 5.3, gives a well-contact
# spacing of 0.5 to 2 um as what sets the latch-up trigger current, the large spacing being the sensitive
# corner, and its section 2.3 names dense, close substrate and well contacts as the best measure.
CONTACT_PITCH = 2.0

DEFAULT_GDS = "build/gds/clamp.gds"
GDS_HEADER = b"\x00\x06\x00\x02"
NEEDS = {"NMOS": "p+", "PMOS": "n+", "resistor": "p+"}
PORTS = {"p+": "vss", "n+": "vdd"}
NOUNS = {"NMOS": ("gate", "gates"), "PMOS": ("gate", "gates"), "resistor": ("body", "bodies")}


class CheckError(Exception):
    pass


@dataclass
class Device:
    kind: str
    region: db.Region
    box: db.Box
    area: int


@dataclass
class Ring:
    polygon: db.Polygon
    region: db.Region
    hull: db.Region
    holes: list
    implant: str = None
    problems: list = field(default_factory=list)
    in_nwell: bool = False
    pitch: float = None
    ports: list = field(default_factory=list)
    checked: bool = False


@dataclass
class Group:
    devices: list
    ring: Ring = None
    gap: Ring = None

    def count(self, kind):
        return sum(1 for device in self.devices if device.kind == kind)

    def gate_area(self):
        return sum(device.area for device in self.devices if device.kind == "NMOS")

    def box(self):
        box = db.Box()
        for device in self.devices:
            box += device.box
        return box


def um(value):
    text = f"{value:.2f}"
    return text if abs(float(text) - value) < 1e-9 else f"{value:.3f}"


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def where(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.1f}, {centre.y * dbu:.1f}) um"


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    with open(path, "rb") as stream:
        header = stream.read(4)
    if header != GDS_HEADER:
        raise CheckError(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0].split(", in file:")[0]
        raise CheckError(f"cannot read {path}: {reason}") from None
    return layout


def top_cell(layout):
    tops = layout.top_cells()
    if not tops:
        raise CheckError("the layout has no top cell")
    named = [cell for cell in tops if cell.name == "clamp"]
    if named:
        return named[0]
    if len(tops) > 1:
        raise CheckError(f"no top cell clamp among {', '.join(sorted(cell.name for cell in tops))}")
    return tops[0]


class Geometry:
    def __init__(self, layout, top):
        self.dbu = layout.dbu
        self.regions = {}
        for name, (layer, datatype) in LAYERS.items():
            index = layout.find_layer(layer, datatype)
            region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            self.regions[name] = region.merged()

        # keep every contact whole, because merging touching cuts would move their centres
        index = layout.find_layer(*LAYERS["licon"])
        self.contacts = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        self.contacts.merged_semantics = False

        self.labels = []
        for (layer, datatype), metal in LABELS.items():
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            for text in db.Texts(top.begin_shapes_rec(index)).each():
                self.labels.append((text.string, metal, text.position()))

        # extract the nets of the contact and via stack
        self.netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.stack = {}
        for name in STACK:
            index = layout.find_layer(*LAYERS[name])
            self.stack[name] = self.netlist.make_layer(name) if index is None else self.netlist.make_layer(index, name)
            self.netlist.connect(self.stack[name])
        for lower, upper in zip(STACK, STACK[1:]):
            self.netlist.connect(self.stack[lower], self.stack[upper])
        self.netlist.extract_netlist()

    def net_at(self, name, point):
        return self.netlist.probe_net(self.stack[name], point)

    def __getitem__(self, name):
        return self.regions[name]

    def devices(self):
        found = []
        nwell = self["nwell"]
        for polygon in (self["poly"] & self["diff"]).each():
            region = db.Region(polygon)
            kind = "PMOS" if not region.inside(nwell).is_empty() else "NMOS"
            found.append(Device(kind, region, polygon.bbox(), polygon.area()))
        for polygon in self["resistor"].each():
            found.append(Device("resistor", db.Region(polygon), polygon.bbox(), polygon.area()))
        return found

    def rings(self):
        closed, open_taps = [], []
        for polygon in self["tap"].each():
            region = db.Region(polygon)
            hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
            holes = list((hull - region).each())
            ring = Ring(polygon, region, hull, [db.Region(hole) for hole in holes])
            (closed if polygon.holes() else open_taps).append(ring)
        return closed, open_taps


def enclosing(shape, rings):
    """Closed rings whose hole contains the shape, innermost first."""
    found = []
    for ring in rings:
        for hole in ring.holes:
            if (shape - hole).is_empty():
                found.append((hole.area(), ring))
    return [ring for _, ring in sorted(found, key=lambda pair: pair[0])]


def holds(outer, inner):
    return outer.contains(inner.p1) and outer.contains(inner.p2)


def find_gap(device, open_taps):
    around = [ring for ring in open_taps if holds(ring.polygon.bbox(), device.box)]
    return min(around, key=lambda ring: ring.polygon.bbox().area()) if around else None


def implant(ring, geometry):
    tap = ring.region
    covered = {name: (tap - geometry[name]).is_empty() for name in ("psdm", "nsdm")}
    touched = {name: not (tap & geometry[name]).is_empty() for name in ("psdm", "nsdm")}
    if covered["psdm"] and not touched["nsdm"]:
        return "p+", None
    if covered["nsdm"] and not touched["psdm"]:
        return "n+", None
    if touched["psdm"] and touched["nsdm"]:
        return None, "tap partly under psdm and partly under nsdm"
    return None, "tap not fully covered by psdm or nsdm"


def contact_pitch(ring, geometry):
    """Largest contact pitch along the ring's centre-line in um, None without contacts.

    Diamonds that reach half the pitch from every contact centre must cover a thin band along the
    middle of the ring. A diamond measures along x plus along y, so around a corner the pitch is the
    distance along the ring and never less than the distance between the two contacts. The ring is
    scaled up four times so that contact centres and the band edges fall on whole units, and then
    turned by 45 degrees, where every diamond is a square that sizing draws quickly and exactly.
    """
    scale = db.ICplxTrans(4.0, 0.0, False, 0, 0)
    turn = db.ICplxTrans(math.sqrt(2.0), 45.0, False, 0, 0)
    box = ring.polygon.bbox()
    reach = max(box.width(), box.height())
    width = min((pair.distance() for pair in ring.region.width_check(reach + 1).each()), default=0)
    if width < 1:
        return None
    band = ring.region.transformed(scale).sized(-(2 * width - 1)).transformed(turn)

    # mark every contact centre with a small square
    seeds = db.Region()
    for contact in geometry.contacts.overlapping(ring.region).each():
        centre = contact.bbox().transformed(scale).center()
        x, y = centre.x - centre.y, centre.x + centre.y
        seeds.insert(db.Box(x - 1, y - 1, x + 1, y + 1))
    if seeds.is_empty():
        return None

    def covered(half):
        return (band - seeds.sized(half - 1)).is_empty()

    # bisect for the smallest diamond that covers the band, whose edges lie one unit off the middle
    low, high = 1, 8 * reach
    if not covered(high):
        return None
    while low < high:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle + 1
    return (low - 1) // 2 * geometry.dbu


def trace(ring, geometry):
    """Port labels on the net of the ring's tap."""
    inside = next(ring.region.decompose_trapezoids_to_region().each()).bbox().center()
    net = geometry.net_at("tap", inside)
    if net is None:
        return []
    found = set()
    for text, metal, point in geometry.labels:
        other = geometry.net_at(metal, point)
        if other is not None and other.cluster_id == net.cluster_id:
            found.add(text)
    return sorted(found)


def check_ring(ring, geometry):
    """Implant, well, contact pitch and net of one closed ring, done once."""
    if ring.checked:
        return
    ring.checked = True
    ring.implant, problem = implant(ring, geometry)
    if problem:
        ring.problems.append(problem)

    # judge the well
    nwell = geometry["nwell"]
    ring.in_nwell = (ring.region - nwell).is_empty()
    if ring.implant == "n+" and not ring.in_nwell:
        ring.problems.append("n+ ring not inside nwell")
    if ring.implant == "p+" and not ring.region.interacting(nwell).is_empty():
        ring.problems.append("p+ ring touches nwell")

    # measure the contact pitch
    ring.pitch = contact_pitch(ring, geometry)
    if ring.pitch is None:
        ring.problems.append("no contacts on the ring")
    elif ring.pitch > CONTACT_PITCH + 1e-9:
        ring.problems.append(f"contacts {um(ring.pitch)} um apart, over the {CONTACT_PITCH} um limit")

    # follow the net to the port labels
    ring.ports = trace(ring, geometry)
    port = PORTS.get(ring.implant)
    if port and ring.ports != [port]:
        found = ", ".join(ring.ports) if ring.ports else "no port label"
        ring.problems.append(f"tied to {found}, must be tied to {port}")


def describe(ring):
    kind = f"{ring.implant} ring" if ring.implant else "ring of no single implant"
    if ring.implant == "n+" and ring.in_nwell:
        kind += " in nwell"
    pitch = "no contacts"
    if ring.pitch is not None:
        pitch = f"contacts {um(ring.pitch)} um apart at most (limit {CONTACT_PITCH} um)"
    tied = ", ".join(ring.ports) if ring.ports else "no port"
    return f"{kind}, closed, {pitch}, tied to {tied}"


def tally(group):
    parts = []
    for kind in ("NMOS", "PMOS", "resistor"):
        count = group.count(kind)
        if count:
            parts.append((kind, count, NOUNS[kind][count != 1]))
    return parts


def name_group(group, dbu):
    parts = tally(group)
    if len(parts) == 1:
        kind, count, noun = parts[0]
        return f"{kind} group of {count} {noun} at {where(group.box(), dbu)}"
    listed = " and ".join(f"{count} {kind} {noun}" for kind, count, noun in parts)
    return f"group of {listed} at {where(group.box(), dbu)}"


def name_strays(group, dbu):
    listed = " and ".join(f"{count} {kind} {noun}" for kind, count, noun in tally(group))
    return f"{listed} at {where(group.box(), dbu)}"


def type_problems(group, closed, open_taps, dbu):
    """Ring type against what every device in the group needs."""
    problems = []
    found = group.ring.implant or "of no single implant"
    for need in ("p+", "n+"):
        devices = [device for device in group.devices if NEEDS[device.kind] == need]
        if not devices or group.ring.implant == need:
            continue
        around = set()
        for device in devices:
            around |= {ring.implant for ring in enclosing(device.region, closed)}
        if need in around:
            problems.append(f"innermost ring is {found}, not {need}")
            continue
        problems.append(f"{need} guard ring missing, its ring is {found}")

        # name an open ring inside, which is most likely the one meant
        gap = find_gap(devices[0], open_taps)
        if gap and holds(group.ring.polygon.bbox(), gap.polygon.bbox()):
            problems.append(f"the tap ring at {where(gap.polygon.bbox(), dbu)} is not closed")
    return problems


def well_problems(group, geometry):
    """An n+ ring must sit in the very nwell that holds its PMOS."""
    gates = db.Region()
    for device in group.devices:
        if device.kind == "PMOS":
            gates += device.region
    if gates.is_empty() or group.ring.implant != "n+":
        return []
    wells = geometry["nwell"].overlapping(gates)
    if group.ring.region.inside(wells).is_empty():
        return ["n+ ring not in the nwell of its PMOS"]
    return []


def big_fet_rings(ring, closed, open_taps, geometry):
    """Status and problems of the big FET's outer ring, given its innermost ring."""
    if ring.implant != "p+":
        found = ring.implant or "of no single implant"
        problems = [f"inner p+ guard ring missing, its innermost ring is {found}"]
        if ring.implant == "n+":
            return f"outer {describe(ring)}", problems + ring.problems
        return "no inner ring", problems + ["outer n+ guard ring missing"]

    # find the ring around the inner ring
    around = enclosing(ring.hull, closed)
    if not around:
        gaps = [tap for tap in open_taps if holds(tap.polygon.bbox(), ring.polygon.bbox())]
        reason = "a tap ring around it is not closed" if gaps else "no ring encloses the inner ring"
        return "no outer ring", [f"outer n+ guard ring missing, {reason}"]
    outer = around[0]
    check_ring(outer, geometry)
    problems = list(outer.problems)
    if outer.implant != "n+":
        found = outer.implant or "of no single implant"
        problems.insert(0, f"outer n+ guard ring missing, the ring around the inner ring is {found}")
    return f"outer {describe(outer)}", problems


def run(path):
    """Check one layout and return its failures."""
    print(f"guard: reading {path}")
    layout = load(path)
    top = top_cell(layout)
    dbu = layout.dbu
    geometry = Geometry(layout, top)
    devices = geometry.devices()
    counts = {kind: sum(1 for device in devices if device.kind == kind) for kind in ("NMOS", "PMOS", "resistor")}
    print(f"guard: top cell {top.name}, {counts['NMOS']} NMOS gates, {counts['PMOS']} PMOS gates, "
          f"{counts['resistor']} resistor bodies")
    if not devices:
        raise CheckError(f"no device in top cell {top.name}")
    closed, open_taps = geometry.rings()
    print(f"guard: {len(closed) + len(open_taps)} tap polygons, {len(closed)} closed")

    # group the devices by their innermost ring
    groups, strays = {}, {}
    for device in devices:
        around = enclosing(device.region, closed)
        if around:
            groups.setdefault(id(around[0]), Group([], ring=around[0])).devices.append(device)
            continue
        gap = find_gap(device, open_taps)
        key = ("gap", id(gap)) if gap else ("none", device.kind)
        strays.setdefault(key, Group([], gap=gap)).devices.append(device)
    ordered = sorted(groups.values(), key=lambda group: (group.box().left, group.box().bottom))
    print(f"guard: {plural(len(ordered), 'device group')}, checking {plural(len(closed), 'ring')}")

    # pick the big FET among every NMOS group, ringed or not
    candidates = [group for group in ordered + list(strays.values()) if group.gate_area()]
    big = max(candidates, key=lambda group: group.gate_area()) if candidates else None

    failures = []

    def report(subject, status, problems):
        if problems:
            print(f"guard: {subject}: {status}: FAIL: {'; '.join(problems)}")
            failures.append(f"{subject}: {problems[0]}")
        else:
            print(f"guard: {subject}: {status}: ok")

    # check every group and its ring
    for group in ordered:
        check_ring(group.ring, geometry)
        problems = type_problems(group, closed, open_taps, dbu) + well_problems(group, geometry) + group.ring.problems
        subject = name_group(group, dbu)
        report(subject, describe(group.ring), problems)
        if group is big:
            status, problems = big_fet_rings(group.ring, closed, open_taps, geometry)
            report(f"big FET ({subject})", status, problems)

    # report the devices that no closed ring holds
    for group in strays.values():
        needs = sorted({NEEDS[device.kind] for device in group.devices})
        missing = " and ".join(needs)
        if group.gap:
            place = where(group.gap.polygon.bbox(), dbu)
            reason = f"{missing} guard ring missing, the tap ring at {place} is not closed"
        else:
            reason = f"{missing} guard ring missing, no tap ring encloses it"
        subject = name_strays(group, dbu)
        report(subject, "no closed ring", [reason])
        if group is big:
            report(f"big FET ({subject})", "no rings",
                   ["inner p+ guard ring missing", "outer n+ guard ring missing"])

    # check the rings that hold no device of their own
    for ring in closed:
        if not ring.checked:
            check_ring(ring, geometry)
            report(f"ring at {where(ring.polygon.bbox(), dbu)} with no device", describe(ring), ring.problems)
    return failures, len(ordered), len(closed)


def main(argv=None):
    parser = argparse.ArgumentParser(description="check that every device sits in a correct guard ring")
    parser.add_argument("gds", nargs="?", default=DEFAULT_GDS)
    args = parser.parse_args(argv)
    try:
        failures, groups, rings = run(args.gds)
    except CheckError as error:
        print(f"guard: FAIL: {error}")
        return 1
    if failures:
        print(f"guard: FAIL: {failures[0]}")
        return 1
    print(f"guard: {plural(groups, 'group')}, {plural(rings, 'ring')}: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
