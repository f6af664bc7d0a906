"""Guard ring check tests"""

import subprocess
import sys

import klayout.db as db
import pytest

from liptrim.clamp import sizes as sizing

sys.path.insert(0, str(sizing.ROOT / "layout"))
import guard  # noqa: E402

GRID = 0.005
TAP = 0.5
RING_GAP = 1.0
WELL_GAP = 2.0
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "resistor": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}


def snap(value):
    return round(value / GRID) * GRID


class Sketch:
    """A small layout drawn the way layout/clamp.py draws devices, rings and port labels."""

    def __init__(self, top="clamp"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)
        self.cells = 0

    def box(self, layer, x0, y0, x1, y1, cell=None):
        index = self.layout.layer(*LAYERS[layer])
        (cell or self.top).shapes(index).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))

    def region(self, layer, region):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(region)

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))
        return cell.dbbox().moved(db.DVector(snap(x), snap(y)))

    def mos(self, x, y, fingers=1, width=2.0, kind="n"):
        """A MOS cell with poly fingers across one diff, contacts on source and drain, at (x, y)."""
        self.cells += 1
        cell = self.layout.create_cell(f"{kind}fet_{self.cells}")
        right = fingers + 0.5
        self.box("diff", 0, 0, right, width, cell)
        for k in range(fingers):
            self.box("poly", 0.5 + k, -0.3, 1.0 + k, width + 0.3, cell)
        for k in range(fingers + 1):
            self.box("licon", 0.165 + k, 0.3, 0.335 + k, 0.47, cell)
            self.box("li", 0.165 + k, 0.2, 0.335 + k, width - 0.2, cell)
        self.box("nsdm" if kind == "n" else "psdm", -0.125, -0.125, right + 0.125, width + 0.125, cell)
        if kind == "p":
            self.box("nwell", -0.5, -0.5, right + 0.5, width + 0.5, cell)
        return self.place(cell, x, y)

    def resistor(self, x, y, length=6.0):
        """A poly resistor bar with its body marker and p+ implant at (x, y)."""
        self.cells += 1
        cell = self.layout.create_cell(f"rxhigh_{self.cells}")
        self.box("poly", 0, 0, 0.35, length, cell)
        self.box("resistor", 0, 1.0, 0.35, length - 1.0, cell)
        self.box("psdm", -0.2, -0.2, 0.55, length + 0.2, cell)
        for end in (0.2, length - 0.39):
            self.box("licon", 0.09, end, 0.26, end + 0.19, cell)
        return self.place(cell, x, y)

    def ring(self, inner, implant="psdm", pitch=0.5, gap=0.0, skip=None):
        """Draw a tap ring around a box like Canvas.ring, a contact at every corner and every pitch along it.

        gap shortens the left side at its top, and no contact is drawn inside the box skip.
        """
        x0, y0, x1, y1 = inner.left, inner.bottom, inner.right, inner.top
        w = TAP
        sides = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w),
                 (x0 - w, y0, x0, y1 - gap), (x1, y0, x1 + w, y1)]
        for sx0, sy0, sx1, sy1 in sides:
            self.box("tap", sx0, sy0, sx1, sy1)
            self.box("li", sx0 + 0.085, sy0 + 0.085, sx1 - 0.085, sy1 - 0.085)
            self.box("met1", sx0 + 0.075, sy0 + 0.075, sx1 - 0.075, sy1 - 0.075)

        # place contacts along the centre-line
        left, bottom, right, top = x0 - w / 2, y0 - w / 2, x1 + w / 2, y1 + w / 2
        centres = []
        for y in (bottom, top):
            centres += [(x, y) for x in steps(left, right, pitch, ends=True)]
        for x in (left, right):
            centres += [(x, y) for y in steps(bottom, top, pitch, ends=False)]
        for cx, cy in centres:
            if skip and skip.contains(db.DPoint(cx, cy)):
                continue
            for layer in ("licon", "mcon"):
                self.box(layer, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)

        # cover the ring with its implant
        outer = inner.enlarged(w, w)
        if implant:
            dbu = self.layout.dbu
            cover = db.Region(inner.enlarged(w + 0.125, w + 0.125).to_itype(dbu))
            cover -= db.Region(inner.enlarged(-0.125, -0.125).to_itype(dbu))
            self.region(implant, cover)
        return outer

    def well_ring(self, inner):
        """An n+ ring around a box, in an nwell that leaves the box itself out."""
        outer = self.ring(inner, "nsdm")
        dbu = self.layout.dbu
        well = db.Region(outer.enlarged(0.6, 0.6).to_itype(dbu)) - db.Region(inner.enlarged(-0.6, -0.6).to_itype(dbu))
        self.region("nwell", well)
        return outer

    def tie(self, outer, net, metal="met3"):
        """Run the bottom side of a ring up to a labelled metal stub and label the port there."""
        x, y = snap(outer.center().x), snap(outer.bottom + TAP / 2)
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met2", x - 0.2, y - 2.0, x + 0.2, y + 0.2)
        self.box("via2", x - 0.1, y - 1.9, x + 0.1, y - 1.7)
        self.box("met3", x - 3.0, y - 2.05, x + 0.25, y - 1.55)
        point = (x - 2.7, y - 1.8)
        if metal == "met4":
            self.box("via3", x - 2.8, y - 1.9, x - 2.6, y - 1.7)
            self.box("met4", x - 3.0, y - 2.1, x - 2.4, y - 1.5)
        if metal == "met1":
            point = (x, y)
        self.label(metal, net, *point)

    def label(self, metal, net, x, y):
        index = self.layout.layer(*LABEL[metal])
        self.top.shapes(index).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))

    def write(self, folder, name="clamp.gds"):
        path = folder / name
        self.layout.write(str(path))
        return path


def steps(start, end, pitch, ends):
    """Points from start to end at the pitch, with or without both ends, the last step shorter."""
    points = []
    k = 0 if ends else 1
    while start + k * pitch < end - 1e-9:
        points.append(snap(start + k * pitch))
        k += 1
    return points + [end] if ends else points


def check(path, capsys):
    status = guard.main([str(path)])
    out = capsys.readouterr().out
    print(out)
    return status, out


def nmos_in_ring(sketch, x=0.0, fingers=2, width=2.0, implant="psdm", net="vss", **ring):
    device = sketch.mos(x, 0.0, fingers, width)
    outer = sketch.ring(device.enlarged(RING_GAP, RING_GAP), implant, **ring)
    if net:
        sketch.tie(outer, net)
    return outer


def big_fet(sketch, x=40.0, outer_ring=True):
    """A wide NMOS in its p+ ring and, when asked, an n+ ring in nwell around that.

    The largest NMOS group of every layout is taken as the big FET, so a test of some other group
    draws a correct big FET beside it.
    """
    inner = nmos_in_ring(sketch, x=x, fingers=6, width=4.0)
    if outer_ring:
        outer = sketch.well_ring(inner.enlarged(WELL_GAP, WELL_GAP))
        sketch.tie(outer, "vdd", "met4")


# groups and rings

def test_good_ring_passes(tmp_path, capsys):
    print("NMOS in a contacted p+ ring tied to vss through met3")
    sketch = Sketch()
    big_fet(sketch)
    nmos_in_ring(sketch)
    status, out = check(sketch.write(tmp_path), capsys)
    assert status == 0
    assert "NMOS group of 2 gates" in out and "p+ ring, closed" in out and "tied to vss: ok" in out
    assert "contacts 0.50 um apart at most (limit 2.0 um)" in out
    assert "guard: 2 groups, 3 rings: PASS" in out


def test_ring_with_a_one_grid_gap_fails(tmp_path, capsys):
    print("p+ ring with a 0.005 um gap in its left side")
    sketch = Sketch()
    big_fet(sketch)
    nmos_in_ring(sketch, gap=GRID)
    status, out = check(sketch.write(tmp_path), capsys)
    assert status == 1
    assert "not closed" in out and "guard ring missing" in out
    assert "guard: FAIL: 2 NMOS gates" in out


def test_ring_of_the_wrong_implant_fails(tmp_path, capsys):
    print("NMOS in an n+ ring")
    sketch = Sketch()
    big_fet(sketch)
    nmos_in_ring(sketch, implant="nsdm")
    status, out = check(sketch.write(tmp_path), capsys)
    assert status == 1
    assert "p+ guard ring missing, its ring is n+" in out
    assert "n+ ring not inside nwell" in out


@pytest.mark.parametrize("cover, reason", [("mixed", "partly under psdm and partly under nsdm"),
                                           ("none", "not fully covered by psdm or nsdm")])
def test_ring_of_no_single_implant_fails(tmp_path, capsys, cover, reason):
    print(f"NMOS in a ring with implant {cover}")
    sketch = Sketch()
    big_fet(sketch)
    outer = nmos_in_ring(sketch, implant=None)
    if cover == "mixed":
        middle = snap(outer.center().x)
        sketch.box("psdm", outer.left - 0.125, outer.bottom - 0.125, middle, outer.top + 0.125)
        sketch.box("nsdm", middle, outer.bottom - 0.125, outer.right + 0.125, outer.top + 0.125)
    status, out = check(sketch.write(tmp_path), capsys)
    assert status == 1
    assert reason in out and "guard ring missing" in out


@pytest.mark.parametrize("pitch, status, shown", [(1.995, 0, "1.995"), (2.0, 0, "2.00"), (2.005, 1, "2.005")])
def test_contact_pitch_limit(tmp_path, capsys, pitch, status, shown):
    print(f"p+ ring with contacts every {pitch} um")
    sketch = Sketch()
    big_fet(sketch)

    # size the ring so that every step along its centre-line is the full pitch
    inner = db.DBox(0, 0, snap(6 * pitch - TAP), snap(4 * pitch - TAP))
    sketch.mos(2.0, 1.5, fingers=2)
    sketch.tie(sketch.ring(inner, pitch=pitch), "vss")
    found, out = check(sketch.write(tmp_path), capsys)
    assert found == status
    if status:
        assert f"contacts {shown} um apart, over the 2.0 um limit" in out
    else:
        assert f"contacts {shown} um apart at most" in out and "PASS" in out


@pytest.mark.parametrize("bottom, left, status, shown", [(1.5, 0.5, 0, "2.00"), (2.0, 0.5, 1, "2.50"),
                                                         (1.5, 1.5, 1, "3.00")])
def test_contact_pitch_around_a_corner(tmp_path, capsys, bottom, left, status, shown):
    print(f"p+ ring whose first contacts lie {bottom} um and {left} um from its lower left corner")
    sketch = Sketch()
    big_fet(sketch)
    device = sketch.mos(0.0, 0.0, fingers=4)
    inner = device.enlarged(RING_GAP, RING_GAP)
    x, y = inner.left - TAP / 2, inner.bottom - TAP / 2
    sketch.tie(sketch.ring(inner, skip=db.DBox(x - 0.1, y - 0.1, x + bottom - 0.01, y + left - 0.01)), "vss")
    found, out = check(sketch.write(tmp_path), capsys)
    assert found == status
    assert f"contacts {shown} um apart" in out


def test_ring_without_contacts_fails(tmp_path, capsys):
    print("p+ ring without a single contact")
    sketch = Sketch()
    big_fet(sketch)
    device = sketch.mos(0.0, 0.0)
    inner = device.enlarged(RING_GAP, RING_GAP)
    sketch.ring(inner, skip=inner.enlarged(TAP, TAP))
    sketch.label("met1", "vss", inner.left - TAP / 2, inner.center().y)
    status, out = check(sketch.write(tmp_path), capsys)
    assert status == 1
    assert "no contacts on the ring" in out


# nets

@pytest.mark.parametrize("nets, found", [(["vdd"], "tied to vdd, must be tied to vss"),
                                         ([], "tied to no port label, must be tied to vss"),
                                         (["vdd", "vss"], "tied to vdd, vss, must be tied to vss")])
def test_ring_on_the_wrong_net_fails(tmp_path, capsys, nets, found):
    print(f"p+ ring labelled {nets or 'nothing'}")
    sketch = Sketch()
    big_fet(sketch)
    outer = nmos_in_ring(sketch, net=None)
    for k, net in enumerate(nets):
        sketch.label("met1", net, outer.left + TAP / 2, outer.bottom + 1.0 + k)
    status, out = check(sketch.write(tmp_path), capsys)
    assert status == 1
    assert found in out


def test_label_on_met1_of_the_ring_counts(tmp_path, capsys):
    print("p+ ring labelled vss on its own met1")
    sketch = Sketch()
    big_fet(sketch)
    outer = nmos_in_ring(sketch, net=None)
    sketch.label("met1", "vss", outer.left + TAP / 2, outer.center().y)
    status, out = check(sketch.write(tmp_path), capsys)
    assert status == 0


def test_label_off_the_ring_net_does_not_count(tmp_path, capsys):
    print("vss label on a met3 stub that no via joins to the ring")
    sketch = Sketch()
    big_fet(sketch)
    outer = nmos_in_ring(sketch, net=None)
    sketch.box("met3", outer.left, outer.bottom - 3.0, outer.right, outer.bottom - 2.5)
    sketch.label("met3", "vss", outer.left + 0.3, outer.bottom - 2.75)
    status, out = check(sketch.write(tmp_path), capsys)
    assert status == 1
    assert "tied to no port label" in out


# devices without rings

def test_device_without_ring_fails(tmp_path, capsys):
    print("NMOS in a ring and a second NMOS without one")
    sketch = Sketch()
    big_fet(sketch)
    nmos_in_ring(sketch)
    sketch.mos(20.0, 0.0)
    status, out = check(sketch.write(tmp_path), capsys)
    assert status == 1
    assert "guard: FAIL: 1 NMOS gate at" in out and "p+ guard ring missing, no tap ring encloses it" in out


def test_resistor_without_ring_fails(tmp_path, capsys):
    print("poly resistor bodies without a ring")
    sketch = Sketch()
    big_fet(sketch)
    nmos_in_ring(sketch)
    for k in range(3):
        sketch.resistor(20.0 + 1.27 * k, 0.0)
    status, out = check(sketch.write(tmp_path), capsys)
    assert status == 1
    assert "3 resistor bodies" in out and "guard ring missing" in out


def test_resistor_in_p_ring_passes(tmp_path, capsys):
    print("poly resistor bodies in a p+ ring tied to vss")
    sketch = Sketch()
    extent = db.DBox()
    for k in range(3):
        extent += sketch.resistor(1.27 * k, 0.0)
    sketch.tie(sketch.ring(extent.enlarged(RING_GAP, RING_GAP)), "vss")
    status, out = check(sketch.write(tmp_path), capsys)
    assert status == 0
    assert "resistor group of 3 bodies" in out


# PMOS

def pmos_in_ring(sketch, implant, net, x=0.0):
    device = sketch.mos(x, 0.0, fingers=2, kind="p")
    outer = sketch.ring(device.enlarged(RING_GAP, RING_GAP), implant)
    well = outer.enlarged(0.6, 0.6)
    sketch.box("nwell", well.left, well.bottom, well.right, well.top)
    sketch.tie(outer, net)


def test_pmos_in_n_ring_in_its_nwell_passes(tmp_path, capsys):
    print("PMOS in an n+ ring in the group's nwell, tied to vdd")
    sketch = Sketch()
    pmos_in_ring(sketch, "nsdm", "vdd")
    status, out = check(sketch.write(tmp_path), capsys)
    assert status == 0
    assert "PMOS group of 2 gates" in out and "n+ ring in nwell" in out


def test_pmos_in_p_ring_fails(tmp_path, capsys):
    print("PMOS in a p+ ring in the group's nwell")
    sketch = Sketch()
    pmos_in_ring(sketch, "psdm", "vss")
    status, out = check(sketch.write(tmp_path), capsys)
    assert status == 1
    assert "n+ guard ring missing, its ring is p+" in out and "p+ ring touches nwell" in out


def test_pmos_ring_in_another_nwell_fails(tmp_path, capsys):
    print("PMOS in its own nwell island, inside an n+ ring whose nwell is a separate frame")
    sketch = Sketch()
    device = sketch.mos(0.0, 0.0, fingers=2, kind="p")
    outer = sketch.well_ring(device.enlarged(RING_GAP, RING_GAP))
    sketch.tie(outer, "vdd")
    status, out = check(sketch.write(tmp_path), capsys)
    assert status == 1
    assert "n+ ring not in the nwell of its PMOS" in out


# big FET

@pytest.mark.parametrize("big_first", [True, False])
def test_big_fet_with_only_its_inner_ring_fails(tmp_path, capsys, big_first):
    print(f"big FET with only its p+ ring, placed {'before' if big_first else 'after'} a small NMOS group")
    sketch = Sketch()
    draw = [lambda: big_fet(sketch, 0.0 if big_first else 20.0, outer_ring=False),
            lambda: nmos_in_ring(sketch, x=20.0 if big_first else 0.0, fingers=1)]
    for step in draw if big_first else reversed(draw):
        step()
    status, out = check(sketch.write(tmp_path), capsys)
    assert status == 1
    assert "guard: FAIL: big FET (NMOS group of 6 gates" in out
    assert "outer n+ guard ring missing" in out
    assert "NMOS group of 1 gate at" in out and "big FET (NMOS group of 1 gate" not in out


@pytest.mark.parametrize("big_first", [True, False])
def test_big_fet_with_both_rings_passes(tmp_path, capsys, big_first):
    print(f"big FET with its p+ ring and an n+ ring in nwell, {'before' if big_first else 'after'} a small group")
    sketch = Sketch()
    draw = [lambda: big_fet(sketch, 0.0 if big_first else 25.0),
            lambda: nmos_in_ring(sketch, x=25.0 if big_first else 0.0, fingers=1)]
    for step in draw if big_first else reversed(draw):
        step()
    status, out = check(sketch.write(tmp_path), capsys)
    assert status == 0
    assert "big FET (NMOS group of 6 gates" in out and "outer n+ ring in nwell" in out
    assert "guard: 2 groups, 3 rings: PASS" in out


@pytest.mark.parametrize("big_first", [True, False])
def test_outer_ring_around_the_small_group_fails(tmp_path, capsys, big_first):
    print(f"n+ ring in nwell around the small NMOS group, not the big FET, big FET {'first' if big_first else 'last'}")
    sketch = Sketch()

    def small():
        inner = nmos_in_ring(sketch, x=40.0 if big_first else 0.0, fingers=1)
        sketch.tie(sketch.well_ring(inner.enlarged(WELL_GAP, WELL_GAP)), "vdd", "met4")

    draw = [lambda: nmos_in_ring(sketch, x=0.0 if big_first else 40.0, fingers=6, width=4.0), small]
    for step in draw if big_first else reversed(draw):
        step()
    status, out = check(sketch.write(tmp_path), capsys)
    assert status == 1
    assert "big FET (NMOS group of 6 gates" in out and "outer n+ guard ring missing" in out


def test_big_fet_with_only_its_outer_ring_fails(tmp_path, capsys):
    print("big FET in an n+ ring in nwell without its p+ ring")
    sketch = Sketch()
    device = sketch.mos(0.0, 0.0, fingers=6, width=4.0)
    outer = sketch.well_ring(device.enlarged(RING_GAP + WELL_GAP, RING_GAP + WELL_GAP))
    sketch.tie(outer, "vdd", "met4")
    status, out = check(sketch.write(tmp_path), capsys)
    assert status == 1
    assert "inner p+ guard ring missing" in out


def test_big_fet_with_a_gap_in_its_inner_ring_fails(tmp_path, capsys):
    print("big FET whose p+ ring has a 0.005 um gap, inside a closed n+ ring in nwell")
    sketch = Sketch()
    inner = nmos_in_ring(sketch, fingers=6, width=4.0, gap=GRID)
    sketch.tie(sketch.well_ring(inner.enlarged(WELL_GAP, WELL_GAP)), "vdd", "met4")
    status, out = check(sketch.write(tmp_path), capsys)
    assert status == 1
    assert "p+ guard ring missing, its ring is n+; the tap ring at" in out and "is not closed" in out
    assert "inner p+ guard ring missing" in out


def test_full_clamp_like_layout_passes(tmp_path, capsys):
    print("NMOS group, PMOS group, resistor group and big FET with both rings")
    sketch = Sketch()
    nmos_in_ring(sketch, x=0.0, fingers=3)
    pmos_in_ring(sketch, "nsdm", "vdd", x=12.0)
    extent = db.DBox()
    for k in range(4):
        extent += sketch.resistor(22.0 + 1.27 * k, 0.0)
    sketch.tie(sketch.ring(extent.enlarged(RING_GAP, RING_GAP)), "vss")
    big_fet(sketch)
    status, out = check(sketch.write(tmp_path), capsys)
    assert status == 0
    assert "guard: 4 groups, 5 rings: PASS" in out


# files the check cannot use

def test_empty_layout_fails(tmp_path, capsys):
    print("top cell without a device")
    status, out = check(Sketch().write(tmp_path), capsys)
    assert status == 1
    assert "guard: FAIL: no device in top cell clamp" in out


def test_layout_without_top_cell_fails(tmp_path, capsys):
    print("layout without any cell")
    path = tmp_path / "bare.gds"
    db.Layout().write(str(path))
    status, out = check(path, capsys)
    assert status == 1
    assert "guard: FAIL: the layout has no top cell" in out


def test_several_top_cells_without_clamp_fail(tmp_path, capsys):
    print("two top cells, neither of them clamp")
    sketch = Sketch(top="first")
    nmos_in_ring(sketch)
    sketch.layout.create_cell("second")
    status, out = check(sketch.write(tmp_path), capsys)
    assert status == 1
    assert "no top cell clamp among" in out


def test_single_top_cell_of_another_name_is_checked(tmp_path, capsys):
    print("single top cell named other than clamp")
    sketch = Sketch(top="shunt")
    big_fet(sketch)
    nmos_in_ring(sketch)
    status, out = check(sketch.write(tmp_path), capsys)
    assert status == 0
    assert "top cell shunt" in out


def test_missing_file_fails(tmp_path, capsys):
    print("GDS that does not exist")
    status, out = check(tmp_path / "absent.gds", capsys)
    assert status == 1
    assert "does not exist" in out


@pytest.mark.parametrize("content, reason", [(b"clamp layout\n" * 20, "is not a GDS file"),
                                             (b"\x00\x06\x00\x02\x02\x58" + bytes(range(200)), "cannot read")])
def test_garbled_file_fails(tmp_path, capsys, content, reason):
    print(f"garbled file, expected: {reason}")
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    status, out = check(path, capsys)
    assert status == 1
    assert reason in out


def test_truncated_file_fails(tmp_path, capsys):
    print("good layout cut off halfway")
    sketch = Sketch()
    big_fet(sketch)
    nmos_in_ring(sketch)
    data = sketch.write(tmp_path).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(data[:len(data) // 2])
    status, out = check(path, capsys)
    assert status == 1
    assert "cannot read" in out


@pytest.mark.parametrize("net, code", [("vss", 0), ("vdd", 1)])
def test_command_exit_status(tmp_path, net, code):
    print(f"python layout/guard.py on a p+ ring tied to {net}")
    sketch = Sketch()
    big_fet(sketch)
    nmos_in_ring(sketch, net=net)
    path = sketch.write(tmp_path)
    done = subprocess.run([sys.executable, str(sizing.ROOT / "layout" / "guard.py"), str(path)],
                          capture_output=True, text=True, timeout=120)
    print(done.stdout)
    assert done.returncode == code
    assert done.stdout.startswith(f"guard: reading {path}")
