"""Device table tests"""

import math
import shutil
import tomllib
from pathlib import Path

import numpy
import pytest

from liptrim.clamp import devices as clamp_devices
from liptrim.clamp import hand
from liptrim.clamp import sizes as sizing
from liptrim.kit import devices

SWEEP = numpy.arange(0.0, devices.SWEEP_TOP_V + 1e-9, devices.SWEEP_STEP_V)
CASES = Path(__file__).resolve().parents[1] / "cases"

# The previous fit's result, from the damped Gauss-Newton loop that scipy replaced, for the stack
# PMOS 0.42/20 at tt and 25 C on the stored ngspice sweep (vt, slope, specific current, theta, rms misfit).
PREVIOUS_FIT = (0.9222935957929316, 1.7285270723864479, 2.7449238866715636e-09, 0.09071350602994221, 0.020137952317051202)


def same(committed, regenerated, key=""):
    if isinstance(committed, list):
        return len(committed) == len(regenerated) and all(same(a, b) for a, b in zip(committed, regenerated))
    if isinstance(committed, str):
        return committed == regenerated

    # A fitted temperature coefficient of a value that does not drift is rounding noise, which
    # differs between numerical libraries, so anything below 1e-8 per K counts as zero.
    floor = 1e-8 if "tc" in key else 0.0
    return math.isclose(committed, regenerated, rel_tol=1e-6, abs_tol=floor)


def differences(committed, regenerated):
    if set(committed) != set(regenerated):
        return [f"keys {sorted(set(committed) ^ set(regenerated))}"]
    return [f"{key}: {committed[key]} against {regenerated[key]}" for key in committed if not same(committed[key], regenerated[key], key)]


# refuse other kits

def test_check_kit_refuses_nokit():
    with pytest.raises(devices.TableError, match="nokit"):
        devices.check_kit("nokit")


def test_check_kit_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(devices.TableError, match="PDK_ROOT"):
        devices.check_kit(devices.KIT)


def test_header_refuses_nokit():
    with pytest.raises(devices.TableError, match="nokit"):
        devices.header("nokit", "tt")


def test_header_refuses_unknown_corners():
    with pytest.raises(devices.TableError, match="process corner"):
        devices.header(devices.KIT, "typ")
    with pytest.raises(devices.TableError, match="passive corner"):
        devices.header(devices.KIT, "tt", res="max")


# read the sweep columns

def test_read_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep i(vd0) i(vo0)\n 0 1e-12 -2e-12\n 0.005 2e-12 -3e-12\n")
    volts, columns = devices.read_columns(path, ["i(vd0)", "i(vo0)"])
    assert list(volts) == [0.0, 0.005]
    assert list(columns["i(vo0)"]) == [-2e-12, -3e-12]


def test_read_columns_missing_file_fails(tmp_path):
    with pytest.raises(devices.TableError, match="no sweep output"):
        devices.read_columns(tmp_path / "sweep.txt", ["i(vd0)"])


def test_read_columns_wrong_names_fail(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep i(vd0) i(vo0)\n 0 1e-12 -2e-12\n")
    with pytest.raises(devices.TableError, match="columns"):
        devices.read_columns(path, ["i(vo0)", "i(vd0)"])
    with pytest.raises(devices.TableError, match="columns"):
        devices.read_columns(path, ["i(vd0)"])


def test_read_columns_non_numeric_row_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep i(vd0)\n 0 1e-12\n 0.005 garbage\n")
    with pytest.raises(devices.TableError, match="not numeric"):
        devices.read_columns(path, ["i(vd0)"])


def test_read_columns_short_row_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep i(vd0) i(vo0)\n 0 1e-12 -2e-12\n 0.005 2e-12\n")
    with pytest.raises(devices.TableError):
        devices.read_columns(path, ["i(vd0)", "i(vo0)"])


# read printed values

def test_printed_in_order():
    text = "Index   v-sweep\nimag(i(vgoff0)) = -1.5e-14\nimag(i(vgon0)) = -2.0e-14\n  IMAG(I(VGOFF0)) = -1.6e-14\n"
    assert devices.printed(text, "imag(i(vgoff0))") == [-1.5e-14, -1.6e-14]
    assert devices.printed(text, "i(vr0_0)") == []


def test_printed_garbled_number_fails():
    with pytest.raises(devices.TableError, match="unreadable"):
        devices.printed("i(vr0_0) = 1.2.3e-6\n", "i(vr0_0)")


def test_printed_empty_value_fails():
    with pytest.raises(devices.TableError, match="unreadable"):
        devices.printed("i(vr0_0) = \n", "i(vr0_0)")


# write the table

def test_render_reads_back():
    row = {"model": "nfet_g5v0d10v5", "w": 2.0, "l": 2.0, "process": "tt", "temp": 25.0, "vt": 0.8123456789,
           "i_on_per_um": [1.25e-4, 2.5e-4]}
    resistor = {"model": "res_xhigh_po", "w": 0.35, "corner": "nom", "ohm_per_um": 7375.5}
    text = devices.render([row], [{"model": "nfet_g5v0d10v5", "ztc_v": None}], [resistor], [], "design/clamp.sizes.toml")
    data = tomllib.loads(text)
    assert data["kit"] == devices.KIT
    assert data["mos"][0]["vt"] == pytest.approx(0.8123457, rel=1e-9)
    assert data["mos"][0]["i_on_per_um"] == [1.25e-4, 2.5e-4]
    assert "ztc_v" not in data["mos_tc"][0]
    assert data["res"][0]["ohm_per_um"] == 7375.5


def test_render_none_value_fails():
    row = {"model": "nfet_g5v0d10v5", "w": 2.0, "l": 2.0, "process": "tt", "temp": 25.0, "vt": None}
    with pytest.raises(devices.TableError, match="no value"):
        devices.render([row], [], [], [], "design/clamp.sizes.toml")
    with pytest.raises(devices.TableError, match="no value"):
        devices.render([], [], [{"model": "res_xhigh_po", "tc2": None}], [], "design/clamp.sizes.toml")


# fit the inversion law

@pytest.mark.parametrize("vt, slope, specific, theta, temp", [
    (0.90, 1.80, 6e-6, 0.5, 25.0),
    (0.75, 1.40, 2e-5, 2.0, 125.0),
    (1.00, 2.05, 3e-6, 0.3, -40.0),
])
def test_fit_ekv_recovers_synthetic_device(vt, slope, specific, theta, temp):
    amps = -devices.ekv_current(SWEEP, vt, slope, specific, theta, temp)
    found = devices.fit_ekv(SWEEP, amps, 2.0, temp)
    assert found[0] == pytest.approx(vt, abs=5e-3)
    assert found[1] == pytest.approx(slope, rel=0.02)


def test_fit_ekv_matches_previous_fit():
    volts, columns = devices.read_columns(CASES / "sweep_pfet_w0p42_l20_tt_25.txt", ["i(vd16)"])
    found = devices.fit_ekv(volts, columns["i(vd16)"], 0.42 / 20.0, 25.0)
    print("fit against the previous one: " + ", ".join(f"{new / old - 1:+.1e}" for new, old in zip(found, PREVIOUS_FIT)))

    # hold the fit to the tolerance of a regenerated table
    assert found == pytest.approx(PREVIOUS_FIT, rel=1e-6)


def test_fit_ekv_needs_points_in_window():
    amps = devices.ekv_current(SWEEP, 0.9, 1.8, 6e-6, 0.5, 25.0) * 1e-9
    with pytest.raises(devices.TableError, match="too few"):
        devices.fit_ekv(SWEEP, amps, 2.0, 25.0)


def test_quadratic_tc_recovers_known_terms():
    temps = devices.TEMPERATURES
    values = [7375.0 * (1 + 1.2e-3 * (t - 25) + 4e-6 * (t - 25) ** 2) for t in temps]
    nominal, tc1, tc2 = devices.quadratic_tc(temps, values)
    assert nominal == pytest.approx(7375.0, rel=1e-9)
    assert tc1 == pytest.approx(1.2e-3, rel=1e-6)
    assert tc2 == pytest.approx(4e-6, rel=1e-6)


# find crossings

def test_crossing_between_points():
    volts = numpy.linspace(0.0, 1.0, 4)
    first, second = numpy.exp(volts), numpy.exp(1.0 - volts)
    assert devices.crossing(volts, first, second) == pytest.approx(0.5)
    assert devices.crossing(volts, second, first) == pytest.approx(0.5)


def test_crossing_takes_topmost():
    volts = numpy.array([0.0, 1.0, 2.0, 3.0])
    first, second = numpy.exp([-1.0, 1.0, 1.0, -1.0]), numpy.ones(4)
    assert devices.crossing(volts, first, second) == pytest.approx(2.5)
    assert devices.crossing(volts, second, first) == pytest.approx(2.5)


def test_crossing_absent_gives_none():
    volts = numpy.linspace(0.0, 1.0, 5)
    assert devices.crossing(volts, 2 * numpy.exp(volts), numpy.exp(volts)) is None


def test_voltage_at_interpolates_in_log():
    volts = numpy.array([0.0, 1.0, 2.0, 3.0])
    amps = -numpy.array([1e-9, 1e-7, 1e-5, 1e-3])
    assert devices.voltage_at(volts, amps, 1e-6) == pytest.approx(1.5)
    assert devices.voltage_at(volts, amps, 1e-8) == pytest.approx(0.5)
    assert devices.voltage_at(volts, amps, 1e-3) == pytest.approx(3.0)


def test_voltage_at_outside_sweep_fails():
    volts = numpy.array([0.0, 1.0, 2.0, 3.0])
    amps = numpy.array([1e-9, 1e-7, 1e-5, 1e-3])
    for target in (1e-9, 1.1e-3):
        with pytest.raises(devices.TableError, match="never crosses"):
            devices.voltage_at(volts, amps, target)


# regenerate the table

def test_committed_table_matches_generator(tmp_path):
    assert shutil.which("ngspice"), "ngspice must be on PATH"
    text = clamp_devices.generate(devices.KIT, [sizing.START, sizing.SIZES], tmp_path, processes=("tt",), passives=("nom",), report=lambda line: None)
    regenerated = tomllib.loads(text)
    committed = tomllib.loads(devices.TABLE.read_text())

    # match MOS rows by geometry and temperature
    def key(row):
        return row["model"], row["w"], row["l"], row["temp"]

    fresh = {key(row): row for row in regenerated["mos"]}
    rows = [row for row in committed["mos"] if row["process"] == "tt"]
    assert rows and sorted(map(key, rows)) == sorted(fresh)
    for row in rows:
        assert differences(row, fresh[key(row)]) == [], key(row)

    # match passives at the nominal corner
    for kind in ("res", "cap"):
        rows = [row for row in committed[kind] if row["corner"] == "nom"]
        assert len(rows) == len(regenerated[kind]) > 0
        for row, new in zip(rows, regenerated[kind]):
            assert differences(row, new) == [], kind


def test_table_holds_start_sizes_and_stack_candidates():
    table = hand.Table()
    shapes = {(row["model"], row["w"], row["l"]) for row in table.mos_rows}
    wanted = set(clamp_devices.stack_candidates())
    for path in (sizing.START, sizing.SIZES):
        wanted |= set(clamp_devices.geometries(sizing.load(path)))
    assert wanted <= shapes
