"""Clamp layout assembly"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from netlist import merge_fingers, read  # noqa: E402

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "hvi": (75, 20),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# cut size, cut space, lower and upper enclosure
VIAS = {
    "via1": ("met1", "met2", 0.15, 0.17, 0.085, 0.085),
    "via2": ("met2", "met3", 0.20, 0.20, 0.085, 0.065),
    "via3": ("met3", "met4", 0.20, 0.20, 0.09, 0.065),
}

GRID = 0.005
HVI_MARGIN = 0.4
STRAP_SPACE = 0.8
STRAP_WIDTH_SOURCE = 3.0
TRACK_WIDTH = 0.5
TRACK_PITCH = 1.0
DROP_WIDTH = 0.2
STRAP_WIDTH = 0.29
TAP_WIDTH = 0.5
RING_GAP = 1.0
WELL_RING_GAP = 2.0
WELL_MARGIN = 0.6
DEVICE_GAP = 1.2
GROUP_GAP = 3.0
RESISTOR_PITCH = 1.27


def snap(value):
    return round(value / GRID) * GRID


@dataclass
class Drop:
    """A vertical wire from a device terminal to the net's channel track."""
    net: str
    x: float
    y: float


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def cuts(self, via, x0, y0, x1, y1):
        """Fill a rectangle with cuts, centred, and draw both metals around them."""
        lower, upper, size, space, lower_enclosure, upper_enclosure = VIAS[via]
        margin = max(lower_enclosure, upper_enclosure)
        nx = max(1, int((x1 - x0 - 2 * margin + space) // (size + space)))
        ny = max(1, int((y1 - y0 - 2 * margin + space) // (size + space)))
        span_x = nx * size + (nx - 1) * space
        span_y = ny * size + (ny - 1) * space
        left = snap((x0 + x1 - span_x) / 2)
        bottom = snap((y0 + y1 - span_y) / 2)
        for i in range(nx):
            for j in range(ny):
                cx = left + i * (size + space)
                cy = bottom + j * (size + space)
                self.box(via, cx, cy, cx + size, cy + size)
        self.box(lower, min(x0, left - margin), min(y0, bottom - margin),
                 max(x1, left + span_x + margin), max(y1, bottom + span_y + margin))
        self.box(upper, min(x0, left - margin), min(y0, bottom - margin),
                 max(x1, left + span_x + margin), max(y1, bottom + span_y + margin))

    def label(self, layer, text, x, y, half=0.2):
        self.box_spec(PIN[layer], x - half, y - half, x + half, y + half)
        shapes = self.cell.shapes(self.layout.layer(*LABEL[layer]))
        shapes.insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def box_spec(self, spec, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*spec)).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))

    def ring(self, inner, kind):
        """Draw a tap ring around a box; kind is psdm or nsdm."""
        x0, y0, x1, y1 = inner.left, inner.bottom, inner.right, inner.top
        w = TAP_WIDTH
        sides = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w),
                 (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]
        for sx0, sy0, sx1, sy1 in sides:
            self.box("tap", sx0, sy0, sx1, sy1)
            self.box("li", sx0 + 0.085, sy0 + 0.085, sx1 - 0.085, sy1 - 0.085)
            self.box("met1", sx0 + 0.075, sy0 + 0.075, sx1 - 0.075, sy1 - 0.075)
            horizontal = (sx1 - sx0) > (sy1 - sy0)
            start, end = (sx0, sx1) if horizontal else (sy0, sy1)
            count = int((end - start - 0.5) // 0.5) + 1
            first = snap((start + end - (count - 1) * 0.5) / 2)
            for k in range(count):
                along = first + k * 0.5
                across = snap((sy0 + sy1) / 2 if horizontal else (sx0 + sx1) / 2)
                cx, cy = (along, across) if horizontal else (across, along)
                self.box("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
                self.box("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)

        # cover the ring with its implant
        outer = inner.enlarged(w + 0.125, w + 0.125)
        hole = inner.enlarged(-0.125, -0.125)
        region = db.Region(outer.to_itype(self.layout.dbu)) - db.Region(hole.to_itype(self.layout.dbu))
        self.cell.shapes(self.index[kind]).insert(region)
        return inner.enlarged(w, w)


class Device:
    """A placed device cell and its terminals in cell coordinates."""

    def __init__(self, layout, spec, cells):
        self.spec = spec
        self.cell = cells[spec.cell]
        dbu = layout.dbu
        self.bbox = self.cell.bbox().to_dtype(dbu)
        met1 = layout.layer(*LAYERS["met1"])
        diff = layout.layer(*LAYERS["diff"])
        met4 = layout.layer(*LAYERS["met4"])
        boxes = [shape.dbbox() for shape in self.cell.shapes(met1).each()]
        self.trans = db.DTrans()
        if spec.is_mos:
            active = db.DBox()
            for shape in self.cell.shapes(diff).each():
                active += shape.dbbox()
            self.strips = sorted((b for b in boxes if b.top > active.bottom), key=lambda b: b.left)
            self.gates = sorted((b for b in boxes if b.top <= active.bottom), key=lambda b: b.left)
        elif spec.model == "res_xhigh_po":
            self.pads = sorted(boxes, key=lambda b: b.bottom)
        else:
            plates = sorted((shape.dbbox() for shape in self.cell.shapes(met4).each()), key=lambda b: b.area())
            self.bottom_contact, self.top_plate = plates[0], plates[-1]

    def place(self, trans):
        self.trans = trans

    def world(self, box):
        return self.trans * box

    @property
    def extent(self):
        return self.trans * self.bbox


class Clamp:
    def __init__(self, spice, cells_dir):
        self.ports, instances = read(spice)
        self.devices = merge_fingers(instances)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        cells = {}
        for spec in self.devices:
            if spec.cell not in cells:
                self.layout.read(str(Path(cells_dir) / f"{spec.cell}.gds"))
                cells[spec.cell] = self.layout.cell(spec.cell)
        self.top = self.layout.create_cell("clamp")
        self.canvas = Canvas(self.layout, self.top)
        self.placed = [Device(self.layout, spec, cells) for spec in self.devices]
        self.drops = []
        self.ring_drops = []

    def instance(self, device):
        self.top.insert(db.DCellInstArray(device.cell.cell_index(), device.trans))

    def mos_terminals(self, device, gate_up=False):
        """Strap every strip in met1 and met2 and tie the gate pads with a met1 bar."""
        canvas = self.canvas
        nets = device.spec.nets
        ends = []
        for k, strip in enumerate(device.strips):
            box = device.world(strip)
            cx = box.center().x
            canvas.box("met1", cx - STRAP_WIDTH / 2, box.bottom, cx + STRAP_WIDTH / 2, box.top)
            canvas.box("met2", cx - STRAP_WIDTH / 2, box.bottom, cx + STRAP_WIDTH / 2, box.top)
            self.via_column(cx, box.bottom, box.top)
            ends.append((nets["d"] if k % 2 == 0 else nets["s"], cx, box))
        pads = [device.world(pad) for pad in device.gates]
        left = min(p.left for p in pads)
        right = max(p.right for p in pads)
        if gate_up:
            edge = min(p.bottom for p in pads)
            bar = db.DBox(left, edge, right, edge + 0.5)
        else:
            edge = max(p.top for p in pads)
            bar = db.DBox(left, edge - 0.5, right, edge)
        if bar.width() < 0.32:
            bar = db.DBox(bar.center().x - 0.16, bar.bottom, bar.center().x + 0.16, bar.top)
        canvas.box("met1", bar.left, bar.bottom, bar.right, bar.top)
        return ends, pads, bar

    def via_column(self, cx, y0, y1):
        size, space = 0.15, 0.17
        count = max(1, int((y1 - y0 - 0.17 + space) // (size + space)))
        start = snap((y0 + y1 - (count * size + (count - 1) * space)) / 2)
        for k in range(count):
            y = start + k * (size + space)
            self.canvas.box("via1", cx - size / 2, y, cx + size / 2, y + size)

    def gate_drop(self, net, x, bar):
        cy = bar.center().y
        self.canvas.box("via1", x - 0.075, cy - 0.075, x + 0.075, cy + 0.075)
        self.canvas.box("met2", x - 0.13, cy - 0.16, x + 0.13, cy + 0.16)
        self.drops.append(Drop(net, x, cy))

    def upper_mos(self, device):
        ends, pads, bar = self.mos_terminals(device)
        for net, cx, box in ends:
            self.drops.append(Drop(net, cx, box.bottom + 0.1))
        gates = [p.center().x for p in pads]
        self.gate_drop(device.spec.nets["g"], gates[len(gates) // 2] if len(gates) > 1 else bar.center().x, bar)

    def row(self, devices, x, y):
        """Place devices left to right, bottoms on y."""
        for device in devices:
            box = device.bbox
            device.place(db.DTrans(db.DVector(snap(x - box.left), snap(y - box.bottom))))
            self.instance(device)
            x = device.extent.right + DEVICE_GAP
        return x - DEVICE_GAP

    def group(self, devices, x, y, kind, net):
        """Place a row of MOS in a tap ring tied to net; returns the ring's outer box."""
        self.row(devices, x + RING_GAP + TAP_WIDTH, y)
        inner = db.DBox()
        for device in devices:
            inner += device.extent
            self.upper_mos(device)
        inner = inner.enlarged(RING_GAP, RING_GAP)
        outer = self.canvas.ring(inner, "psdm" if kind == "n" else "nsdm")
        self.ring_drops.append((net, outer))
        if kind == "p":
            well = outer.enlarged(0.6, 0.6)
            self.canvas.box("nwell", well.left, well.bottom, well.right, well.top)
            return well
        return outer

    def resistors(self, chain_devices, x, y, ground):
        """Place resistor bars side by side in a substrate ring tied to ground, and join neighbours in series."""
        canvas = self.canvas
        bars = []
        for k, device in enumerate(chain_devices):
            box = device.bbox
            cx = x + k * RESISTOR_PITCH
            device.place(db.DTrans(db.DVector(snap(cx - box.center().x), snap(y - box.bottom))))
            self.instance(device)
            low, high = (device.world(p) for p in device.pads)
            for pad in (low, high):
                canvas.box("met1", pad.center().x - 0.16, pad.bottom, pad.center().x + 0.16, pad.top)
            bars.append({"pads": {"low": low, "high": high}, "nets": (device.spec.nets["r0"], device.spec.nets["r1"])})

        # orient each bar so that shared nets meet at the same end
        junctions = set()
        for k, bar in enumerate(bars):
            before = set(bars[k - 1]["nets"]) if k else set()
            after = set(bars[k + 1]["nets"]) if k + 1 < len(bars) else set()
            shared = set(bar["nets"]) & before
            if shared:
                bar["start"] = (shared.pop(), bars[k - 1]["end"][1])
                bar["joined"] = True
                junctions.add(bar["start"][0])
            else:
                first = bar["nets"][1] if bar["nets"][0] in after else bar["nets"][0]
                bar["start"] = (first, "low")
                bar["joined"] = False
            other = bar["nets"][1] if bar["start"][0] == bar["nets"][0] else bar["nets"][0]
            bar["end"] = (other, "high" if bar["start"][1] == "low" else "low")

        # join neighbours in met1
        for k, bar in enumerate(bars):
            if bar["joined"]:
                side = bar["start"][1]
                self.jumper(bars[k - 1]["pads"][side], bar["pads"][side], side)

        # send every net that leaves the array down to the channel, across its substrate ring in met2
        outside = self.outside_nets(junctions)
        for k, bar in enumerate(bars):
            ends = [bar["end"]] if bar["joined"] else [bar["start"], bar["end"]]
            for net, side in ends:
                if net not in outside:
                    continue
                pad = bar["pads"][side]
                cx = pad.center().x
                cy = pad.bottom + 0.25 if side == "low" else pad.top - 0.25
                canvas.box("via1", cx - 0.075, cy - 0.075, cx + 0.075, cy + 0.075)
                if side == "low":
                    canvas.box("met2", cx - 0.13, cy - 0.16, cx + 0.13, cy + 0.16)
                    self.drops.append(Drop(net, cx, cy))
                else:
                    gap = cx + RESISTOR_PITCH / 2
                    canvas.box("met2", cx - 0.13, cy - 0.16, gap + DROP_WIDTH / 2, cy + 0.16)
                    self.drops.append(Drop(net, gap, cy))

        # surround the array with a substrate ring
        inner = db.DBox()
        for device in chain_devices:
            inner += device.extent
        outer = canvas.ring(inner.enlarged(RING_GAP, RING_GAP), "psdm")
        self.ring_drops.append((ground, outer))
        return outer

    def jumper(self, a, b, side):
        """Join two resistor pads in met1, through the gap between the bars when they differ in height."""
        canvas = self.canvas
        h = 0.4
        ya = a.bottom + h / 2 + 0.05 if side == "low" else a.top - h / 2 - 0.05
        yb = b.bottom + h / 2 + 0.05 if side == "low" else b.top - h / 2 - 0.05
        xa, xb = a.center().x, b.center().x
        if abs(ya - yb) < 1e-6:
            canvas.box("met1", xa, ya - h / 2, xb, ya + h / 2)
            return
        mid = (xa + xb) / 2
        canvas.box("met1", xa, ya - h / 2, mid + h / 2, ya + h / 2)
        canvas.box("met1", mid - h / 2, min(ya, yb) - h / 2, mid + h / 2, max(ya, yb) + h / 2)
        canvas.box("met1", mid - h / 2, yb - h / 2, xb, yb + h / 2)

    def outside_nets(self, junctions):
        """Nets that leave the resistor array: any net on another device or a port, or not a plain junction."""
        counts = {}
        for spec in self.devices:
            if spec.model == "res_xhigh_po":
                for pin in ("r0", "r1"):
                    counts[spec.nets[pin]] = counts.get(spec.nets[pin], 0) + 1
        outside = set(self.ports)
        for spec in self.devices:
            if spec.model != "res_xhigh_po":
                outside |= set(spec.nets.values())
        outside |= {net for net, count in counts.items() if count != 2 or net not in junctions}
        return outside

    def via2_column(self, cx, y0, y1):
        size, space = 0.2, 0.2
        count = int((y1 - y0 - 0.17 + space) // (size + space))
        start = snap((y0 + y1 - (count * size + (count - 1) * space)) / 2)
        for k in range(count):
            y = start + k * (size + space)
            self.canvas.box("via2", cx - size / 2, y, cx + size / 2, y + size)

    def big_fet(self, device, x, top, vdd_track, vss_track):
        """Place the shunt FET with its gate up in a substrate ring and an outer well ring, strap it, and return
        the outer well's box."""
        canvas = self.canvas
        nets = device.spec.nets
        mirrored = db.DTrans(db.DTrans.M0)
        box = mirrored * device.bbox
        x += WELL_MARGIN + TAP_WIDTH + WELL_RING_GAP + STRAP_SPACE + STRAP_WIDTH_SOURCE
        top -= WELL_MARGIN + TAP_WIDTH + WELL_RING_GAP
        inset = RING_GAP + TAP_WIDTH
        device.place(db.DTrans(db.DTrans.M0, db.DVector(snap(x + inset - box.left), snap(top - inset - box.top))))
        self.instance(device)
        ends, pads, bar = self.mos_terminals(device, gate_up=True)
        gates = [p.center().x for p in pads]
        self.gate_rise = (nets["g"], gates[len(gates) // 2], bar)

        # surround it with its own substrate ring
        inner = device.extent.enlarged(RING_GAP, RING_GAP)
        outer = canvas.ring(inner, "psdm")

        # split both plates across the middle of the fingers
        strips = [b for _, _, b in ends]
        bottom = min(b.bottom for b in strips)
        upper = max(b.top for b in strips)
        middle = snap((bottom + upper) / 2)
        left = min(b.left for b in strips) - 0.3
        right = max(b.right for b in strips) + 0.3
        drain_net, source_net = nets["d"], nets["s"]
        for net, cx, strip in ends:
            if net == drain_net:
                self.via2_column(cx, middle + 0.3, strip.top)
            else:
                self.via2_column(cx, strip.bottom, middle - 0.3)

        # drain plate up to the channel, source plate down over the ring
        drain_plate = db.DBox(left, middle + 0.3, right, vdd_track + TRACK_WIDTH / 2)
        strap_right = outer.left - STRAP_SPACE
        strap_left = strap_right - STRAP_WIDTH_SOURCE
        source_plate = db.DBox(strap_left, outer.bottom, right, middle - 0.3)
        for plate in (drain_plate, source_plate):
            for layer in ("met3", "met4"):
                canvas.box(layer, plate.left, plate.bottom, plate.right, plate.top)
        canvas.cuts("via3", left, middle + 0.4, right, upper)
        canvas.cuts("via3", left, bottom, right, middle - 0.4)

        # tie the bottom of the ring into the source plate
        ring_bottom = db.DBox(outer.left + 0.1, outer.bottom + 0.075, outer.right - 0.1, outer.bottom + TAP_WIDTH - 0.075)
        canvas.box("met2", ring_bottom.left, outer.bottom, ring_bottom.right, outer.bottom + TAP_WIDTH)
        canvas.cuts("via1", ring_bottom.left, ring_bottom.bottom, ring_bottom.right, ring_bottom.top)
        canvas.cuts("via2", ring_bottom.left, outer.bottom, ring_bottom.right, outer.bottom + TAP_WIDTH)
        canvas.cuts("via3", strap_left, outer.bottom, strap_right, middle - 0.4)

        # run the source strap up the left side to its track
        canvas.box("met4", strap_left, outer.bottom, strap_right, vss_track + TRACK_WIDTH / 2)
        canvas.cuts("via3", strap_left, vss_track - TRACK_WIDTH / 2, strap_right, vss_track + TRACK_WIDTH / 2)
        self.plates = {drain_net: drain_plate, source_net: source_plate}
        self.track_reach = {drain_net: [drain_plate.left, drain_plate.right], source_net: [strap_left, strap_right]}
        return self.well_ring(db.DBox(strap_left, outer.bottom, outer.right, outer.top), drain_plate)

    def well_ring(self, inside, drain_plate):
        """Draw an n+ ring in its own n-well around the substrate ring and the source strap, and tie its top
        side up into the drain plate beside the gate's rise."""
        canvas = self.canvas
        ring = canvas.ring(inside.enlarged(WELL_RING_GAP, WELL_RING_GAP), "nsdm")
        hole = ring.enlarged(-TAP_WIDTH - WELL_MARGIN, -TAP_WIDTH - WELL_MARGIN)
        well = ring.enlarged(WELL_MARGIN, WELL_MARGIN)
        region = db.Region(well.to_itype(self.layout.dbu)) - db.Region(hole.to_itype(self.layout.dbu))
        self.top.shapes(canvas.index["nwell"]).insert(region)

        # tie the top side to the drain plate in met2, clear of the gate's met2 rise
        gate_x = self.gate_rise[1]
        y0, y1 = ring.top - TAP_WIDTH, ring.top
        for x0, x1 in ((drain_plate.left + 0.1, gate_x - 0.6), (gate_x + 0.6, drain_plate.right - 0.1)):
            if x1 - x0 < 1.0:
                continue
            canvas.box("met2", x0, y0, x1, y1)
            canvas.cuts("via1", x0, y0 + 0.075, x1, y1 - 0.075)
            canvas.cuts("via2", x0, y0, x1, y1)
        return well

    def mim(self, device, x, top, tracks):
        """Place the MIM and raise both plates to their tracks in met4."""
        canvas = self.canvas
        box = device.bbox
        device.place(db.DTrans(db.DVector(snap(x - box.left), snap(top - box.top))))
        self.instance(device)
        plate = device.world(device.top_plate)
        contact = device.world(device.bottom_contact)
        top_net, bottom_net = device.spec.nets["c0"], device.spec.nets["c1"]
        centre = plate.center().x
        rises = [(top_net, centre - 1.0, centre + 1.0, plate.top), (bottom_net, contact.left, contact.right, contact.top)]
        for net, x0, x1, y in rises:
            track = tracks[net]
            canvas.box("met4", x0, y - 0.5, x1, track + TRACK_WIDTH / 2)
            canvas.cuts("via3", x0, track - TRACK_WIDTH / 2, x1, track + TRACK_WIDTH / 2)
            self.track_reach.setdefault(net, []).extend([x0, x1])
        return device.extent

    def free_x(self, left, right, taken, clearance=0.6):
        x = left
        while x < right:
            if all(abs(x - other) >= clearance for other in taken):
                return x
            x += 0.05
        raise RuntimeError("no room for a ring tie")

    def build(self):
        mos = [d for d in self.placed if d.spec.is_mos]
        big = max(mos, key=lambda d: d.spec.w * d.spec.nf)
        nmos = [d for d in mos if d is not big and d.spec.model.startswith("nfet")]
        pmos = [d for d in mos if d.spec.model.startswith("pfet")]
        caps = [d for d in self.placed if d.spec.model == "cap_mim_m3_1"]
        resistors = [d for d in self.placed if d.spec.model == "res_xhigh_po"]
        ground = big.spec.nets["s"]
        supply = big.spec.nets["d"]
        for device in mos:
            if device.spec.model.startswith("nfet") and device.spec.nets["b"] != ground:
                raise ValueError(f"{device.spec.name}: NMOS body must be {ground}, the only substrate net")

        # upper row: NMOS ring, one n-well per PMOS body, resistor array
        x = 0.0
        baseline = TAP_WIDTH + RING_GAP
        boxes = []
        if nmos:
            boxes.append(self.group(nmos, x, baseline, "n", ground))
            x = boxes[-1].right + GROUP_GAP
        bodies = []
        for device in pmos:
            if device.spec.nets["b"] not in bodies:
                bodies.append(device.spec.nets["b"])
        for body in bodies:
            members = [d for d in pmos if d.spec.nets["b"] == body]
            well = self.group(members, x + 0.6, baseline, "p", body)
            boxes.append(well)
            x = well.right + GROUP_GAP
        mos_area = db.DBox()
        for box in boxes:
            mos_area += box
        hvi = mos_area.enlarged(HVI_MARGIN, HVI_MARGIN)
        self.canvas.box("hvi", hvi.left, hvi.bottom, hvi.right, hvi.top)
        self.resistors(resistors, x + RING_GAP + TAP_WIDTH, baseline, ground)

        # tie each ring to its track
        taken = [drop.x for drop in self.drops]
        for net, ring in self.ring_drops:
            cx = self.free_x(ring.left + 0.4, ring.right - 0.4, taken)
            cy = ring.bottom + TAP_WIDTH / 2
            self.canvas.box("via1", cx - 0.075, cy - 0.075, cx + 0.075, cy + 0.075)
            self.canvas.box("met2", cx - 0.13, cy - 0.16, cx + 0.13, cy + 0.16)
            self.drops.append(Drop(net, cx, cy))
            taken.append(cx)

        # stack the channel tracks, lower row nets at the bottom
        lower_nets = [supply, ground, big.spec.nets["g"]]
        for cap in caps:
            lower_nets += [cap.spec.nets["c1"], cap.spec.nets["c0"]]
        lower_nets = list(dict.fromkeys(lower_nets))
        upper_nets = sorted({drop.net for drop in self.drops} - set(lower_nets), key=lambda n: (n in self.ports, n))
        stack = lower_nets + upper_nets
        tracks = {net: snap(-1.0 - TRACK_WIDTH / 2 - (len(stack) - 1 - k) * TRACK_PITCH) for k, net in enumerate(stack)}
        channel_bottom = min(tracks.values()) - TRACK_WIDTH / 2
        self.tracks = tracks

        # place the shunt FET and the MIM below the channel
        lower_top = channel_bottom - 1.2
        ring = self.big_fet(big, 0.0, lower_top, tracks[supply], tracks[ground])
        hvi = ring.enlarged(HVI_MARGIN, HVI_MARGIN)
        self.canvas.box("hvi", hvi.left, hvi.bottom, hvi.right, hvi.top)
        x = ring.right + 2.0
        for cap in caps:
            x = self.mim(cap, x, lower_top, tracks).right + 2.0

        # route every terminal to its track
        self.gate_drop(*self.gate_rise)
        self.check_wires()
        self.draw_channel()

        # label the ports on metal in the top cell
        for port in self.ports:
            if port in self.plates:
                plate = self.plates[port]
                self.canvas.label("met4", port, plate.center().x, plate.center().y)
            else:
                self.canvas.label("met3", port, self.track_left[port] + 0.3, tracks[port])

    def check_wires(self):
        spans = []
        for drop in self.drops:
            track = self.tracks[drop.net]
            spans.append((drop, min(drop.y, track) - 0.2, max(drop.y, track) + 0.2))
        for i, (a, a0, a1) in enumerate(spans):
            for b, b0, b1 in spans[i + 1:]:
                if a.net != b.net and abs(a.x - b.x) < 0.38 and a0 < b1 and b0 < a1:
                    raise RuntimeError(f"met2 wires of {a.net} and {b.net} collide at x={a.x:.3f}")

    def draw_channel(self):
        canvas = self.canvas
        landings = {}
        for drop in self.drops:
            track = self.tracks[drop.net]
            half = DROP_WIDTH / 2
            canvas.box("met2", drop.x - half, min(drop.y, track), drop.x + half, max(drop.y, track))
            canvas.box("via2", drop.x - 0.1, track - 0.1, drop.x + 0.1, track + 0.1)
            landings.setdefault(drop.net, []).append(drop.x)
        self.track_left = {}
        edge = self.top.dbbox().left
        for net, track in self.tracks.items():
            xs = sorted(landings.get(net, []))
            reach = xs + self.track_reach.get(net, [])

            # merge landing pads that would sit closer than the met2 space
            groups = []
            for x in xs:
                if groups and x - groups[-1][-1] < 0.42:
                    groups[-1].append(x)
                else:
                    groups.append([x])
            for group in groups:
                canvas.box("met2", group[0] - 0.14, track - 0.185, group[-1] + 0.14, track + 0.185)
            left, right = min(reach) - 0.4, max(reach) + 0.4
            if net in self.ports:
                left = min(left, edge)
            canvas.box("met3", left, track - TRACK_WIDTH / 2, right, track + TRACK_WIDTH / 2)
            self.track_left[net] = left

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return self.top.dbbox()


def main(argv=None):
    parser = argparse.ArgumentParser(description="assemble the clamp layout from its device cells")
    parser.add_argument("--netlist", default="build/cells/clamp.spice")
    parser.add_argument("--cells", default="build/layout/cells")
    parser.add_argument("--out", default="build/gds/clamp.gds")
    args = parser.parse_args(argv)
    clamp = Clamp(args.netlist, args.cells)
    print(f"clamp: placing {len(clamp.placed)} devices")
    clamp.build()
    box = clamp.write(args.out)
    print(f"clamp: wrote {args.out}, {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
