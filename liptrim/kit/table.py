"""Device parameter table"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from scipy import optimize

from liptrim.kit.project import ROOT

KIT = "sky130"
TABLE = ROOT / "design" / "devices.toml"

BOLTZMANN_V_PER_K = 8.617333e-5
KELVIN = 273.15

# root solves
ROOT_SHARE = 1e-15

MOS_KEYS = ("model", "w", "l", "process", "temp", "vt", "slope", "slope_strong", "beta", "theta", "r_on", "r_on_low", "v_ref", "i_off_per_um",
            "c_gate_off_per_um2", "c_gate_on_per_um2", "i_on_per_um")
RES_KEYS = ("model", "w", "corner", "ohm_per_um", "tc1", "tc2", "end_ohm", "end_tc1", "c_per_um")
CAP_KEYS = ("model", "corner", "f_per_um2", "tc1", "dw_um")
PASSIVES = ("nom", "high", "low")


class HandError(ValueError):
    pass


def thermal_volts(temp):
    return BOLTZMANN_V_PER_K * (temp + KELVIN)


def _number(row, key, where):
    value = row.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HandError(f"{where}: {key} is missing or not a number")
    return float(value)


def _numbers(values, where):
    if not isinstance(values, list) or not values:
        raise HandError(f"{where} is missing or not a list")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise HandError(f"{where} holds {value!r}, which is not a number")
    return [float(value) for value in values]


def _interpolate(points, temp, where):
    """Linear in temperature between the table's points, flat outside them."""
    temps = sorted(points)
    if not temps:
        raise HandError(f"{where}: no temperature in the table")
    if temp <= temps[0]:
        return points[temps[0]]
    if temp >= temps[-1]:
        return points[temps[-1]]
    for low, high in zip(temps, temps[1:]):
        if low <= temp <= high:
            share = (temp - low) / (high - low)
            return points[low] + share * (points[high] - points[low])
    raise HandError(f"{where}: can't place {temp} C")


# read the table

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    cap: str
    temp: float
    vdd: float


def corners(path):
    """The sign-off corners of a limits file."""
    try:
        found = tomllib.loads(Path(path).read_text()).get("corner", [])
    except OSError as error:
        raise HandError(f"can't read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise HandError(f"{path}: {error}") from None
    if not found:
        raise HandError(f"{path} has no [[corner]]")
    result = []
    for entry in found:
        where = f"{path}: corner {entry.get('name')!r}"
        if not isinstance(entry.get("name"), str) or not isinstance(entry.get("process"), str):
            raise HandError(f"{where} lacks a name or a process")
        result.append(Corner(entry["name"], entry["process"], entry.get("res", "nom"), entry.get("cap", "nom"),
                             _number(entry, "temp", where), _number(entry, "vdd", where)))
    return result


class Table:
    """The device parameter table that liptrim devices measured."""

    def __init__(self, path=TABLE):
        self.path = Path(path)
        try:
            data = tomllib.loads(self.path.read_text())
        except OSError as error:
            raise HandError(f"can't read the device table {self.path}: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise HandError(f"{self.path}: {error}") from None
        if data.get("kit") != KIT:
            raise HandError(f"{self.path} is for kit {data.get('kit')!r}; the hand equations take {KIT!r}")
        self.mos_rows = self._rows(data, "mos", MOS_KEYS)
        self.res_rows = self._rows(data, "res", RES_KEYS)
        self.cap_rows = self._rows(data, "cap", CAP_KEYS)
        self.terms = data.get("mos_tc", [])
        self.body = {}
        for row in self.mos_rows:
            if "v_ref_body" in row:
                self.body[self._mos_key(row)] = row
        self.two_phi = _number(data, "two_phi_v", self.path)
        self.off_v = _number(data, "off_v", self.path)
        self.on_low_v = _number(data, "on_low_v", self.path)
        self.body_v = _number(data, "body_v", self.path)
        self.on_volts = _numbers(data.get("on_volts"), f"{self.path}: on_volts")
        if len(self.on_volts) < 2:
            raise HandError(f"{self.path}: on_volts needs two points or more")

    def _rows(self, data, name, keys):
        rows = data.get(name)
        if not isinstance(rows, list) or not rows:
            raise HandError(f"{self.path} has no [[{name}]] rows")
        for k, row in enumerate(rows):
            for key in keys:
                if key not in row:
                    raise HandError(f"{self.path}: [[{name}]] row {k + 1} lacks {key}")
                if key == "i_on_per_um":
                    _numbers(row[key], f"{self.path}: [[{name}]] row {k + 1} {key}")
                elif key not in ("model", "process", "corner"):
                    _number(row, key, f"{self.path}: [[{name}]] row {k + 1}")
        return rows

    @staticmethod
    def _mos_key(row):
        return row["model"], float(row["w"]), float(row["l"]), row["process"], float(row["temp"])

    def mos(self, model, w, l, process):
        rows = [row for row in self.mos_rows
                if (row["model"], float(row["w"]), float(row["l"]), row["process"]) == (model, float(w), float(l), process)]
        if not rows:
            raise HandError(f"the device table has no {model} {w:g}/{l:g} at {process}; run liptrim devices")
        return Mos(model, float(w), float(l), process, {float(row["temp"]): row for row in rows}, self)

    def res(self, model, w, corner):
        rows = [row for row in self.res_rows if (row["model"], float(row["w"]), row["corner"]) == (model, float(w), corner)]
        if len(rows) != 1:
            raise HandError(f"the device table has no single {model} of width {w:g} at res {corner}")
        return rows[0]

    def cap(self, model, corner):
        rows = [row for row in self.cap_rows if (row["model"], row["corner"]) == (model, corner)]
        if len(rows) != 1:
            raise HandError(f"the device table has no single {model} at cap {corner}")
        return rows[0]


class Mos:
    """One finger geometry at one process corner, across temperature."""

    def __init__(self, model, w, l, process, rows, table):
        self.model, self.w, self.l, self.process, self.rows, self.table = model, w, l, process, rows, table
        self.where = f"{model} {w:g}/{l:g} at {process}"

    def param(self, key, temp):
        return _interpolate({t: _number(row, key, self.where) for t, row in self.rows.items()}, temp, self.where)

    def gamma(self, temp):
        """Body-effect factor from the shift of the 100 nA per square voltage under body bias."""
        points = {t: _number(row, "v_ref_body", self.where) - _number(row, "v_ref", self.where)
                  for t, row in self.rows.items() if "v_ref_body" in row}
        if not points:
            raise HandError(f"{self.where}: no body-bias sweep in the table")
        phi, bias = self.table.two_phi, self.table.body_v
        return _interpolate(points, temp, self.where) / (math.sqrt(phi + bias) - math.sqrt(phi))

    def threshold(self, temp, body=0.0):
        vt = self.param("vt", temp)
        if body and self.model.startswith("n"):
            phi = self.table.two_phi
            vt += self.gamma(temp) * (math.sqrt(phi + body) - math.sqrt(phi))
        return vt

    def current(self, vgs, temp, body=0.0, vds=None):
        """Drain current at a gate-source voltage, source-referenced; in saturation when vds is None."""
        ut, slope = thermal_volts(temp), self.param("slope", temp)
        specific = 2 * slope * self.param("beta", temp) * ut ** 2
        overdrive = vgs - self.threshold(temp, body)
        level = _softplus(overdrive / (2 * slope * ut))
        reverse = 0.0 if vds is None else _softplus((overdrive - self.param("slope_strong", temp) * vds) / (2 * slope * ut))
        return specific * (level ** 2 - reverse ** 2) / (1 + self.param("theta", temp) * 2 * slope * ut * level)

    def voltage(self, amps, temp, body=0.0):
        """Gate-source voltage at which the saturation current is amps, the inverse of current."""
        if not amps > 0:
            raise HandError(f"{self.where}: a diode current must be positive, not {amps}")
        ut, slope = thermal_volts(temp), self.param("slope", temp)
        specific = 2 * slope * self.param("beta", temp) * ut ** 2
        pull = amps * self.param("theta", temp) * 2 * slope * ut
        level = (pull + math.sqrt(pull ** 2 + 4 * specific * amps)) / (2 * specific)
        return self.threshold(temp, body) + 2 * slope * ut * _softplus_inverse(level)

    def on_resistance(self, vgs, temp, body=0.0):
        """Channel resistance near zero drain-source voltage, scaled from the table's by the overdrive."""
        ut, slope = thermal_volts(temp), self.param("slope", temp)

        def overdrive(volts, bias):
            return 2 * slope * ut * _softplus((volts - self.threshold(temp, bias)) / (2 * slope * ut))

        # The table's two gate drives split the resistance into a series part and a part that falls
        # as 1 / overdrive, which the drift regions of these 5 V devices need.
        high, low = overdrive(self.table.off_v, 0.0), overdrive(self.table.on_low_v, 0.0)
        r_high, r_low = self.param("r_on", temp), self.param("r_on_low", temp)
        channel = (r_low - r_high) / (1 / low - 1 / high)
        return r_high - channel / high + channel / overdrive(vgs, body)

    def on_current_per_um(self, volts, temp):
        """Current per um with gate and drain both at volts, from the table's on-state points."""
        grid = [float(v) for v in self.table.on_volts]
        if not grid[0] <= volts <= grid[-1]:
            raise HandError(f"{self.where}: {volts:.3g} V is outside the on-state points {grid[0]:g} to {grid[-1]:g} V")
        points = {}
        for t, row in self.rows.items():
            values = row["i_on_per_um"]
            if not isinstance(values, list) or len(values) != len(grid):
                raise HandError(f"{self.where}: i_on_per_um does not match on_volts")
            points[t] = _along(grid, [float(v) for v in values], volts)
        return _interpolate(points, temp, self.where)


def _softplus(x):
    return x + math.log1p(math.exp(-x)) if x > 0 else math.log1p(math.exp(x))


def _softplus_inverse(y):
    return y + math.log(-math.expm1(-y)) if y > 30 else math.log(math.expm1(y))


def _along(xs, ys, x):
    for k in range(len(xs) - 1):
        if xs[k] <= x <= xs[k + 1]:
            return ys[k] + (x - xs[k]) / (xs[k + 1] - xs[k]) * (ys[k + 1] - ys[k])
    raise HandError(f"{x} is outside {xs[0]} to {xs[-1]}")


def root(function, low, high, share=ROOT_SHARE):
    """A root of a function that changes sign between low and high, to share of the bracket."""
    # Check the signs here rather than catch brentq's ValueError, because a HandError raised
    # inside the function is a ValueError too and must pass on unchanged.
    if function(low) * function(high) > 0:
        raise HandError(f"no root between {low:.4g} and {high:.4g}")

    # Scale the tolerance with the bracket, because the current solves are a fraction of a
    # microamp wide and scipy's default xtol would stop them at 2 pA.
    return optimize.brentq(function, low, high, xtol=share * abs(high - low))


# passives

def resistance(table, part, corner, temp, length=None):
    row = table.res(part["model"], part["w"], corner.res)
    length = part["l"] if length is None else length
    offset = temp - 25.0
    body = row["ohm_per_um"] * length * (1 + row["tc1"] * offset + row["tc2"] * offset ** 2)
    return body + row["end_ohm"] * (1 + row["end_tc1"] * offset)


def segmented(table, part, corner, temp):
    """A resistor drawn as equal series segments."""
    count = int(part.get("segments", 1))
    return count * resistance(table, part, corner, temp, part["l"] / count)


def capacitance(table, part, corner, temp):
    row = table.cap(part["model"], corner.cap)
    return row["f_per_um2"] * (1 + row["tc1"] * (temp - 25.0)) * (part["w"] + row["dw_um"]) * (part["l"] + row["dw_um"])


def parasitic(table, part, corner):
    return table.res(part["model"], part["w"], corner.res)["c_per_um"] * part["l"]


def gate_capacitance(table, part, process, temp, state, finger):
    """Gate capacitance of a whole device, state 'on' or 'off'."""
    fingers = max(1, math.ceil(part["w"] / finger - 1e-9))
    mos = table.mos(part["model"], round(part["w"] / fingers, 4), part["l"], process)
    return mos.param(f"c_gate_{state}_per_um2", temp) * part["w"] * part["l"]
