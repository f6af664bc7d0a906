"""DC sweep bench tests"""

from pathlib import Path

import pytest

from liptrim.clamp.benches import dc, netlists, settings
from liptrim.clamp.benches import __main__ as runner

CASES = Path(__file__).resolve().parents[2] / "cases"
COLUMNS = ("v(vdd)", "i(vsense)", "v(xdut.x)", "v(xdut.n1)", "v(xdut.g)", "v(xdut.s)")
THRESHOLD = 1e-3


def row(volts, amps, inner=None, body=0.0):
    """One sweep point: sweep value, rail, current, the inner nets x, n1, g and s, and the body current."""
    x, n1, g, s = inner if inner else (0.0, volts, 0.0, volts / 5)
    return [volts, volts, amps, x, n1, g, s, body]


def sweep(trip, hold=None, down=False, spurious=()):
    """A full sweep of a clamp that switches on above trip and off below hold."""
    points = round(settings.SWEEP_TOP_V / settings.SWEEP_STEP_V) + 1
    volts = [k * settings.SWEEP_STEP_V for k in range(points)]
    if down:
        volts.reverse()
    edge = hold if down and hold is not None else trip
    rows = [row(v, 0.1 * v if v >= edge else 1e-7 * v, body=2e-3 * v) for v in volts]
    for index in spurious:
        rows[index] = row(volts[index], 0.05, inner=(-6.0, -0.5, 25.7, 1.0))
    return rows


def write_sweep(path, rows, columns=COLUMNS + ("body",)):
    lines = [" ".join(("v-sweep",) + columns)] + [" ".join(f"{value:.6e}" for value in values) for values in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# read the wrdata files

def test_sweep_file_read_back(tmp_path):
    rows = sweep(4.0)
    found = dc.read_sweep(write_sweep(tmp_path / "up.dat", rows), COLUMNS + ("body",))
    assert len(found) == len(rows)
    assert found[401] == pytest.approx(rows[401])


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(settings.BenchError, match="no sweep data"):
        dc.read_sweep(tmp_path / "up.dat", COLUMNS)


def test_empty_sweep_file_fails(tmp_path):
    (tmp_path / "up.dat").write_text("")
    with pytest.raises(settings.BenchError, match="no header"):
        dc.read_sweep(tmp_path / "up.dat", COLUMNS)


def test_sweep_file_with_other_columns_fails(tmp_path):
    path = write_sweep(tmp_path / "up.dat", sweep(4.0))
    with pytest.raises(settings.BenchError, match="no header of 7 columns"):
        dc.read_sweep(path, COLUMNS)


@pytest.mark.parametrize("word, words", [("4.0l0e+00", "not numeric"), ("nan", "garbled"), ("inf", "garbled")])
def test_garbled_sweep_line_fails(tmp_path, word, words):
    path = write_sweep(tmp_path / "up.dat", sweep(4.0))
    lines = path.read_text().splitlines()
    parts = lines[10].split()
    parts[2] = word
    lines[10] = " ".join(parts)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(settings.BenchError, match=f"line 11 is {words}"):
        dc.read_sweep(path, COLUMNS + ("body",))


def test_short_sweep_line_fails(tmp_path):
    path = write_sweep(tmp_path / "up.dat", sweep(4.0))
    lines = path.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(settings.BenchError, match="line 6 is garbled"):
        dc.read_sweep(path, COLUMNS + ("body",))


# tell physical points from spurious ones

@pytest.mark.parametrize("net", range(4))
def test_inner_net_just_inside_the_rails_is_physical(net):
    for volts in (-0.49, 4.49):
        inner = [1.0] * 4
        inner[net] = volts
        assert dc.physical(row(4.0, 1e-6, inner=inner))


@pytest.mark.parametrize("net", range(4))
def test_inner_net_just_outside_the_rails_is_spurious(net):
    for volts in (-0.51, 4.51):
        inner = [1.0] * 4
        inner[net] = volts
        assert not dc.physical(row(4.0, 1e-6, inner=inner))


# find the crossings

def test_crossing_interpolated_between_points():
    rows = [row(3.99, 0.5e-3), row(4.00, 1.5e-3)]
    assert dc.crossings(rows, THRESHOLD) == [pytest.approx(3.995)]


def test_crossing_next_to_spurious_point_is_ignored():
    rows = [row(3.98, 0.5e-3), row(3.99, 0.5e-3, inner=(-6.0, 0.0, 0.0, 0.0)), row(4.00, 1.5e-3)]
    assert dc.crossings(rows, THRESHOLD) == []


def test_crossings_in_both_directions():
    rows = [row(3.9, 0.5e-3), row(4.0, 2e-3), row(4.1, 0.5e-3)]
    assert dc.crossings(rows, THRESHOLD) == [pytest.approx(3.9333, abs=1e-4), pytest.approx(4.0667, abs=1e-4)]


# check the sweeps and pick the figures

def test_whole_sweeps_give_every_figure():
    figures = dc.dc_figures(sweep(4.03), sweep(4.03, hold=3.9, down=True), THRESHOLD)
    assert figures["trip_v"] == pytest.approx(4.03, abs=settings.SWEEP_STEP_V)
    assert figures["hold_v"] == pytest.approx(3.9, abs=settings.SWEEP_STEP_V)
    assert figures["leak_a"] == pytest.approx(3.3e-7)
    assert figures["i_5v_a"] == pytest.approx(0.5)
    assert figures["i_10v_a"] == pytest.approx(1.0)
    assert figures["body_10v_a"] == pytest.approx(0.02)
    assert (figures["up_spurious"], figures["down_spurious"]) == ([], [])


def test_trip_is_the_first_up_crossing_and_hold_the_last_down_crossing():
    up = sweep(3.9)
    for index in range(410, 420):
        up[index][2] = 1e-7
    down = sweep(4.0, hold=3.5, down=True)
    for index in range(550, 560):
        down[index][2] = 1e-7
    figures = dc.dc_figures(up, down, THRESHOLD)
    assert figures["trip_v"] == pytest.approx(3.9, abs=settings.SWEEP_STEP_V)
    assert figures["hold_v"] == pytest.approx(3.5, abs=settings.SWEEP_STEP_V)
    assert (figures["up_crossings"], figures["down_crossings"]) == (3, 3)


def test_figure_at_spurious_point_is_withheld():
    up = sweep(4.0, spurious=(330, 1000))
    figures = dc.dc_figures(up, sweep(4.0, hold=3.9, down=True), THRESHOLD)
    assert figures["leak_a"] is None and figures["i_10v_a"] is None and figures["body_10v_a"] is None
    assert figures["i_5v_a"] == pytest.approx(0.5)
    lines = dc.dc_lines(figures)
    assert "dc: leak_a is withheld, as the sweep has no physical point for it" in lines
    assert not any(line.startswith(("leak_a =", "i_10v_a =", "body_10v_a =")) for line in lines)
    assert "dc: the up sweep settles outside the rails at 2 points, from 3.3 V to 10 V" in lines


def test_sweep_with_no_crossing_withholds_trip():
    up = [row(r[1], 1e-7) for r in sweep(4.0)]
    figures = dc.dc_figures(up, sweep(4.0, hold=3.9, down=True), THRESHOLD)
    assert figures["trip_v"] is None
    assert "dc: trip_v is withheld, as the sweep has no physical point for it" in dc.dc_lines(figures)


def test_short_sweep_fails():
    with pytest.raises(settings.BenchError, match="up sweep has 1000 points, not 1001"):
        dc.dc_figures(sweep(4.0)[:-1], sweep(4.0, down=True), THRESHOLD)


def test_sweep_in_the_wrong_direction_fails():
    with pytest.raises(settings.BenchError, match="down sweep runs from 0 V to 10 V"):
        dc.dc_figures(sweep(4.0), sweep(4.0), THRESHOLD)


def test_off_grid_point_fails():
    rows = sweep(4.0)
    with pytest.raises(settings.BenchError, match="no point at 3.305 V"):
        dc.point(rows, 3.305)


# find the big FET in a netlist

def test_big_fet_fingers_found(tmp_path):
    path = tmp_path / "clamp.spice"
    path.write_text(".subckt clamp vdd vss trim0 trim1 trim2 trim3\n"
                    "X0 vdd__a g__b vss__c vss__d sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5\n"
                    "X1 vss__a g__b vdd__c vss__d sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5\n"
                    "X2 s__a g__b t0__c vss__d sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n"
                    "X3 vdd__a x__b vss__c vss__d sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5\n"
                    ".ends\n")
    assert netlists.big_fets(path, 2) == ["x0", "x1"]
    with pytest.raises(settings.BenchError, match="has 2 big-FET fingers"):
        netlists.big_fets(path, 3)


def test_finger_count_rounds_up():
    assert netlists.finger_count({"big": {"w": 860.0}, "max_finger_um": 20.0}) == 43
    assert netlists.finger_count({"big": {"w": 861.0}, "max_finger_um": 20.0}) == 44


# run the command

def test_netlist_without_big_fet_exits_nonzero(tmp_path, monkeypatch, capsys):
    for name, value in {"SIGNOFF_HEADER": CASES / "header_standin.spice", "SIGNOFF_NETLIST": CASES / "clamp_standin.spice",
                        "SIGNOFF_DIR": tmp_path, "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "25", "SIGNOFF_VDD": "3.3"}.items():
        monkeypatch.setenv(name, str(value))
    assert runner.main(["dc"]) == 1
    out, err = capsys.readouterr()
    assert "has 0 big-FET fingers" in err
    assert " = " not in out


# rename array elements for probing

def test_array_elements_renamed_in_a_copy(tmp_path):
    setting = settings.Setting(CASES / "header_standin.spice", CASES / "fingers.spice", tmp_path, "tt", 25.0, 3.3)
    probed = netlists.probed_netlist(setting)
    assert probed.netlist == tmp_path / "clamp_probed.spice"
    text = probed.netlist.read_text()
    assert "XMBIG_2 vdd g vss vss" in text and "XRT_0 net1 vss vss" in text
    assert not [line for line in text.splitlines() if line.startswith("X") and "[" in line]
    assert netlists.big_fets(probed.netlist, 3) == ["xmbig_2", "xmbig_1", "xmbig_0"]


def test_netlist_without_arrays_used_as_it_is(tmp_path):
    setting = settings.Setting(CASES / "header_standin.spice", CASES / "clamp_standin.spice", tmp_path, "tt", 25.0, 3.3)
    assert netlists.probed_netlist(setting) is setting
    assert not (tmp_path / "clamp_probed.spice").exists()


# hold every figure to the physical range of the benches

NETS = ("x", "n1", "g", "s")


def test_stored_false_state_withholds_its_figures(tmp_path):
    print("the tt sweep with s at -0.15 V at 3.3 V and 1.6 mA at rest at 3.0 V")
    lines = (CASES / "dc_false_state_sweep.txt").read_text().splitlines()
    path = tmp_path / "sweep.dat"
    path.write_text("\n".join(lines[1:]) + "\n")
    up, down = dc.split_sweep(dc.read_sweep(path, COLUMNS + ("body",)))
    figures = dc.dc_figures(up, down, 0.86e-3, NETS, 3.3)
    assert figures["leak_a"] is None
    assert figures["trip_v"] == pytest.approx(4.03238, abs=1e-5) and figures["up_crossings"] == 1
    assert figures["up_spurious"] == pytest.approx([3.0, 3.3])
    assert "dc: leak_a is withheld, as the sweep has no physical point for it" in dc.dc_lines(figures)

    # the bench's own margins alone pass both points
    assert dc.dc_figures(up, down, 0.86e-3)["leak_a"] is not None


@pytest.mark.parametrize("inner, amps, rail, expected", [
    ((0.0, 3.3, 0.0, -0.0999), 1e-6, 3.3, True),
    ((0.0, 3.3, 0.0, -0.1001), 1e-6, 3.3, False),
    ((-0.1001, 3.3, 0.0, 0.6), 1e-6, 3.3, False),
    ((0.0, 3.3, 0.0, 0.6), 0.8599e-3, 3.3, True),
    ((0.0, 3.3, 0.0, 0.6), 0.8601e-3, 3.3, False),
    ((0.0, 3.3, 0.9999, 0.6), 1.62e-3, 3.3, False),
    ((0.0, 3.3, 1.0001, 0.6), 1.62e-3, 3.3, True),
    ((0.0, 4.05, 0.36, 0.99), 1.01e-3, 4.05, True)])
def test_point_limits_of_the_shared_range(inner, amps, rail, expected):
    print(f"point at {rail} V with {amps} A and x, n1, g, s at {inner}")
    assert dc.physical(row(rail, amps, inner=inner), NETS, 0.86e-3, 3.3) is expected


def test_sweep_without_the_range_nets_fails(tmp_path):
    path = write_sweep(tmp_path / "sweep.dat", [values[:3] + values[-1:] for values in sweep(4.0)],
                       ("v(vdd)", "i(vsense)", "body"))
    with pytest.raises(settings.BenchError, match="no header of 8 columns"):
        dc.read_sweep(path, COLUMNS + ("body",))
