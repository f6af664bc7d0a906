"""DC ramp bench tests"""

from pathlib import Path

import pytest

from liptrim.clamp.benches import dc, netlists, settings

CASES = Path(__file__).resolve().parents[2] / "cases"
POINTS = round(settings.SWEEP_TOP_V / settings.SWEEP_STEP_V) + 1
THRESHOLD = 1e-3


def ramp_rows(up_amps=lambda volts: 0.0, down_amps=None, inner=lambda volts: volts / 2):
    """Rows as the bench writes them: time, rail, current, one inner net and the body current."""
    down_amps = down_amps or up_amps
    rows = []
    for k in range(2 * POINTS - 1):
        rising = k < POINTS
        volts = (k if rising else 2 * (POINTS - 1) - k) * settings.SWEEP_STEP_V
        amps = up_amps(volts) if rising else down_amps(volts)
        rows.append([k * 1e-3, volts, amps, inner(volts), 0.1])
    return rows


# find the resistor nets

def test_resistor_nets_of_both_netlists():
    print("reading extracted and schematic resistors")
    nets = netlists.resistor_nets(CASES / "dc_resistors.spice")
    assert nets == ["g__a_395_n7758t4", "net1", "net_98_505__a_19701t0", "s__a_3675_392t0", "vss__label1xt88", "x"]


def test_netlist_without_resistors_fails():
    print("reading a clamp with no resistor")
    with pytest.raises(settings.BenchError, match="no sky130_fd_pr__res_xhigh_po"):
        netlists.resistor_nets(CASES / "dc_no_resistors.spice")


def test_missing_netlist_fails(tmp_path):
    print("reading a missing netlist")
    with pytest.raises(FileNotFoundError):
        netlists.resistor_nets(tmp_path / "none.spice")


# split the ramp

def test_ramp_splits_at_top():
    print("splitting a full ramp")
    up, down = dc.split_sweep(ramp_rows())
    assert len(up) == len(down) == POINTS
    assert up[-1] is down[0]
    dc.check_sweeps(up, down)


@pytest.mark.parametrize("change", [-1, 1])
def test_ramp_one_sample_off_fails(change):
    print(f"splitting a ramp with {change:+d} sample")
    rows = ramp_rows()
    rows = rows[:-1] if change < 0 else rows + [rows[-1]]
    with pytest.raises(settings.BenchError, match="samples"):
        dc.split_sweep(rows)


def test_garbled_sweep_file_fails(tmp_path):
    print("reading a garbled sweep file")
    path = tmp_path / "sweep.dat"
    path.write_text("time v(vdd) i(vsense) v(xdut.x) body\n0 0 0 nan 0\n")
    with pytest.raises(settings.BenchError, match="garbled"):
        dc.read_sweep(path, ("v(vdd)", "i(vsense)", "v(xdut.x)", "body"))


# judge the points

@pytest.mark.parametrize("volts, expected", [(-0.51, False), (-0.49, True), (5.49, True), (5.51, False)])
def test_inner_net_margin(volts, expected):
    print(f"inner net at {volts} V on a 5 V rail")
    assert dc.physical([0.0, 5.0, 0.0, 1.0, volts, 0.2]) is expected


def test_body_column_is_not_judged():
    print("body current far above the rail")
    assert dc.physical([0.0, 5.0, 0.0, 1.0, 2.0, 100.0])


def test_false_point_withholds_figure():
    print("a false inner net at 10 V withholds the top figures")
    rows = ramp_rows(inner=lambda volts: 96.0 if volts > 9.995 else volts / 2)
    figures = dc.dc_figures(*dc.split_sweep(rows), THRESHOLD)
    assert figures["i_10v_a"] is None and figures["body_10v_a"] is None
    assert figures["up_spurious"] == [pytest.approx(10.0)] and figures["down_spurious"] == [pytest.approx(10.0)]


# pick the crossings

def test_trip_is_first_rise_and_hold_last_fall():
    print("two rises up and two falls down, in both orders")
    up = lambda volts: 1.0 if 4.0 < volts < 4.5 or volts > 6.0 else 0.0
    down = lambda volts: 1.0 if volts > 5.0 or 3.0 < volts < 3.5 else 0.0
    figures = dc.dc_figures(*dc.split_sweep(ramp_rows(up, down)), THRESHOLD)
    assert figures["trip_v"] == pytest.approx(4.0, abs=0.011)
    assert figures["hold_v"] == pytest.approx(3.0, abs=0.011)
    assert figures["up_crossings"] == 3 and figures["down_crossings"] == 3


# write the deck

def test_deck_ramps_instead_of_sweeping(tmp_path):
    print("writing the ramp deck")
    setting = settings.Setting(tmp_path / "header.spice", tmp_path / "clamp.spice", tmp_path, "tt", 25.0, 3.3)
    text = dc.dc_deck(setting, ["x0", "x5"], ["g", "net1"])
    assert "\ndc " not in text
    assert "\ntran 0.001 2 0 0.001\n" in text
    assert "vforce rail 0 pwl(0 0 1 10 2 0)" in text
    assert "let body = @m.xdut.x0.msky130_fd_pr__nfet_g5v0d10v5[isub] + @m.xdut.x5.msky130_fd_pr__nfet_g5v0d10v5[isub]" in text
    assert "\nwrdata sweep.dat v(vdd) i(vsense) v(xdut.g) v(xdut.net1) body\n" in text
