"""Device parameter table"""

import math
import os
import time
from pathlib import Path

import numpy
from scipy import optimize

from liptrim.kit import spice
from liptrim.kit.project import ROOT

KIT = "sky130"
TABLE = ROOT / "design" / "devices.toml"
RUNS = ROOT / "build" / "devices"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("nom", "high", "low")
TEMPERATURES = (-40.0, 25.0, 125.0)
MOS_MODELS = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")

# sweep and fit settings
SWEEP_TOP_V = 6.0
SWEEP_STEP_V = 0.005
FIT_LOW_A_PER_SQ = 1e-9
FIT_HIGH_A_PER_SQ = 3e-4
FIT_TOL = 1e-15
FIT_MIN_SLOPE = 0.5
ON_VOLTS = tuple(3.0 + 0.25 * k for k in range(13))
OFF_V = 3.3
ON_DROP_V = 0.05
ON_LOW_V = 2.0
BODY_V = 2.0
TWO_PHI_V = 0.8
REF_A_PER_SQ = 1e-7
AC_HZ = 1e6
RES_FIELD_V_PER_UM = 0.01
RES_LENGTHS = (10.0, 100.0)
CAP_SIDES = (10.0, 30.0)

BOLTZMANN_V_PER_K = 8.617333e-5
KELVIN = 273.15


class TableError(ValueError):
    pass


def check_kit(kit):
    if kit != KIT:
        raise TableError(f"kit {kit!r} is not on this machine; liptrim supports {KIT!r}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    library = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not (library / "continuous" / "models_fet.spice").is_file():
        raise TableError(f"no sky130A models under {library}")
    return library


def header(kit, process, res="nom", cap="nom"):
    """Model includes for one process and passive corner, as the kit's own library sections have them."""
    library = check_kit(kit)
    if process not in PROCESSES:
        raise TableError(f"unknown process corner {process!r}")
    if res not in PASSIVES or cap not in PASSIVES:
        raise TableError(f"unknown passive corner res={res!r} cap={cap!r}")
    rescap = {"nom": "typical", "high": "high", "low": "low"}
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{rescap[res]}__cap_{rescap[cap]}.spice", f"rescap/res_{rescap[res]}__cap_{rescap[cap]}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    return "\n".join(lines + [f'.include "{library / name}"' for name in files]) + "\n"


def thermal_volts(temp):
    return BOLTZMANN_V_PER_K * (temp + KELVIN)


def mos_line(name, model, drain, gate, source, body, w, l):
    area = f"ad={w * 0.29:.6g} as={w * 0.29:.6g} pd={2 * (w + 0.29):.6g} ps={2 * (w + 0.29):.6g}"
    return f"x{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} w={w:g} l={l:g} nf=1 {area}"


# write the MOS deck

def mos_deck(kit, process, shapes):
    lines = [f"* device sweeps at {process}", header(kit, process), "vsweep a 0 0", f"vbody nb 0 {-BODY_V:g}",
             f"vhigh hi 0 {OFF_V:g}", f"vlow lo 0 {ON_LOW_V:g}", f"vlowp lop 0 {OFF_V - ON_LOW_V:g}"]
    probes = []
    for k, (model, w, l) in enumerate(shapes):
        if model.startswith("n"):
            lines += [f"vd{k} a d{k} 0", mos_line(f"d{k}", model, f"d{k}", f"d{k}", 0, 0, w, l),
                      f"vb{k} a b{k} 0", mos_line(f"b{k}", model, f"b{k}", f"b{k}", 0, "nb", w, l),
                      f"vh{k} hi h{k} 0", mos_line(f"h{k}", model, f"h{k}", "a", 0, 0, w, l),
                      f"vt{k} a t{k} 0", mos_line(f"t{k}", model, f"t{k}", "hi", 0, 0, w, l),
                      f"vu{k} a u{k} 0", mos_line(f"u{k}", model, f"u{k}", "lo", 0, 0, w, l),
                      f"vo{k} a o{k} 0", mos_line(f"o{k}", model, f"o{k}", 0, 0, 0, w, l),
                      f"vgoff{k} goff{k} 0 dc 0 ac 1", mos_line(f"coff{k}", model, 0, f"goff{k}", 0, 0, w, l),
                      f"vgon{k} gon{k} 0 dc {OFF_V:g} ac 1", mos_line(f"con{k}", model, 0, f"gon{k}", 0, 0, w, l)]
            probes += [f"i(vd{k})", f"i(vb{k})", f"i(vh{k})", f"i(vt{k})", f"i(vu{k})", f"i(vo{k})"]
        else:
            lines += [f"vd{k} a s{k} 0", mos_line(f"d{k}", model, 0, 0, f"s{k}", f"s{k}", w, l),
                      f"eh{k} e{k} 0 a 0 1", f"vhd{k} e{k} f{k} {OFF_V:g}",
                      f"vh{k} a h{k} 0", mos_line(f"h{k}", model, f"f{k}", 0, f"h{k}", f"h{k}", w, l),
                      f"et{k} q{k} hi 0 a 1", f"vt{k} hi t{k} 0", mos_line(f"t{k}", model, f"q{k}", 0, f"t{k}", f"t{k}", w, l),
                      f"vu{k} hi u{k} 0", mos_line(f"u{k}", model, f"q{k}", "lop", f"u{k}", f"u{k}", w, l),
                      f"vo{k} a o{k} 0", mos_line(f"o{k}", model, 0, f"o{k}", f"o{k}", f"o{k}", w, l),
                      f"vgoff{k} goff{k} 0 dc {OFF_V:g} ac 1", mos_line(f"coff{k}", model, "hi", f"goff{k}", "hi", "hi", w, l),
                      f"vgon{k} gon{k} 0 dc 0 ac 1", mos_line(f"con{k}", model, "hi", f"gon{k}", "hi", "hi", w, l)]
            probes += [f"i(vd{k})", f"i(vh{k})", f"i(vt{k})", f"i(vu{k})", f"i(vo{k})"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for temp in TEMPERATURES:
        tag = _tag(temp)
        lines += [f"option temp={temp:g}", f"dc vsweep 0 {SWEEP_TOP_V:g} {SWEEP_STEP_V:g}", f"wrdata sweep_{tag}.txt {' '.join(probes)}",
                  f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
        lines += [f"print imag(i(vgoff{k})) imag(i(vgon{k}))" for k in range(len(shapes))]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def _tag(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def read_columns(path, names):
    """The columns of a wrdata file, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no sweep output at {path}")
    rows = path.read_text().split("\n")
    heading = rows[0].split()
    if heading[1:] != names:
        raise TableError(f"{path}: columns {heading[1:]} are not {names}")
    try:
        data = numpy.array([[float(word) for word in row.split()] for row in rows[1:] if row.strip()])
    except ValueError:
        raise TableError(f"{path}: a row is not numeric") from None
    if data.ndim != 2 or data.shape[1] != len(names) + 1 or not numpy.isfinite(data).all():
        raise TableError(f"{path}: the sweep is incomplete")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}


def printed(text, name):
    """The numbers that ngspice printed under one name, in order."""
    found = []
    key = name.lower() + " = "
    for line in text.splitlines():
        line = line.strip()
        if line.lower().startswith(key.rstrip()):
            try:
                found.append(float(line[len(key):].split()[0]))
            except (ValueError, IndexError):
                raise TableError(f"unreadable line: {line}") from None
    return found


# fit the weak-to-strong inversion law

def ekv_current(volts, vt, slope, specific, theta, temp):
    """Saturation current of a diode-connected device, source at zero: the EKV law with mobility reduction."""
    ut = thermal_volts(temp)
    level = numpy.logaddexp(0.0, (numpy.asarray(volts, dtype=float) - vt) / (2 * slope * ut))
    return specific * level ** 2 / (1 + theta * 2 * slope * ut * level)


def fit_ekv(volts, amps, squares, temp):
    """Threshold, slope factor, specific current and mobility reduction from a diode sweep, fitted in log current."""
    volts, amps = numpy.asarray(volts), numpy.abs(numpy.asarray(amps))
    window = (amps >= FIT_LOW_A_PER_SQ * squares) & (amps <= FIT_HIGH_A_PER_SQ * squares)
    if window.sum() < 20:
        raise TableError("too few sweep points between the fit limits")
    x, y = volts[window], numpy.log(amps[window])
    ut = thermal_volts(temp)

    # start from the weak-inversion slope and the square-law intercept
    slope = max(1.0, (x[5] - x[0]) / (ut * (y[5] - y[0])))
    strong = numpy.sqrt(amps[window][-10:])
    gain = (strong[-1] - strong[0]) / (x[-1] - x[-10])
    vt = x[-1] - strong[-1] / gain
    start = numpy.array([vt, slope, math.log(4 * slope ** 2 * ut ** 2 * gain ** 2)])

    # refine in log current, first without and then with the mobility term, kept positive as its square root
    def residual(p):
        theta = p[3] ** 2 if len(p) > 3 else 0.0
        return numpy.log(ekv_current(x, p[0], p[1], math.exp(p[2]), theta, temp)) - y

    params = _refine(residual, start)
    params = _refine(residual, numpy.append(params, 0.3))
    error = residual(params)
    params[3] = params[3] ** 2
    return float(params[0]), float(params[1]), float(math.exp(params[2])), float(params[3]), float(numpy.sqrt((error ** 2).mean()))


def _refine(residual, start):
    # Tolerances sit far below scipy's defaults because the table keeps seven digits and a
    # regenerated table must match the committed one to one part in a million.
    lower = numpy.full(len(start), -numpy.inf)
    lower[1] = FIT_MIN_SLOPE
    found = optimize.least_squares(residual, start, bounds=(lower, numpy.inf), method="trf", ftol=FIT_TOL, xtol=FIT_TOL, gtol=FIT_TOL)
    if not found.success:
        raise TableError(f"the EKV fit did not converge: {found.message}")
    return found.x


def crossing(volts, first, second):
    """The voltage where two positive current curves meet, searched from the top of the sweep down."""
    difference = numpy.log(numpy.abs(first) + 1e-30) - numpy.log(numpy.abs(second) + 1e-30)
    for k in range(len(volts) - 1, 0, -1):
        if difference[k] == 0 or difference[k] * difference[k - 1] < 0:
            fraction = difference[k] / (difference[k] - difference[k - 1])
            return float(volts[k] - fraction * (volts[k] - volts[k - 1]))
    return None


def voltage_at(volts, amps, target):
    """The first sweep voltage at which the current reaches target."""
    amps = numpy.abs(amps)
    above = numpy.nonzero(amps >= target)[0]
    if not len(above) or above[0] == 0:
        raise TableError(f"the sweep never crosses {target:.3g} A")
    k = above[0]
    low, high = math.log(amps[k - 1] + 1e-30), math.log(amps[k])
    return float(volts[k - 1] + (math.log(target) - low) / (high - low) * (volts[k] - volts[k - 1]))


def strong_slope(volts, amps, overdrive):
    """Strong-inversion slope factor from the output curve at a gate drive of OFF_V.

    The square law puts three quarters of the saturation current at a drain voltage of
    overdrive / (2 n), so n follows from where the curve reaches that share.
    """
    amps = numpy.abs(amps)
    inside = volts <= OFF_V + 1e-9
    saturated = numpy.interp(OFF_V, volts, amps)
    share = amps[inside] / saturated
    above = numpy.nonzero(share >= 0.75)[0]
    if not len(above) or above[0] == 0:
        raise TableError("the output curve never reaches three quarters of its saturation current")
    k = above[0]
    drain = volts[k - 1] + (0.75 - share[k - 1]) / (share[k] - share[k - 1]) * (volts[k] - volts[k - 1])
    return float(overdrive / (2 * drain))


def measure_mos(kit, process, shapes, folder):
    text = spice.run(mos_deck(kit, process, shapes), folder, f"mos_{process}")
    if spice.problems(text):
        raise TableError(f"ngspice reported a problem at {process}: {spice.problems(text)[0]}")
    if spice.temperatures(text).count(TEMPERATURES[0]) < 1:
        raise TableError(f"the {process} log shows no analysis at {TEMPERATURES[0]:g} C")
    rows = []
    for t_index, temp in enumerate(TEMPERATURES):
        names = []
        for k, (model, _, _) in enumerate(shapes):
            names += ([f"i(vd{k})", f"i(vb{k})", f"i(vh{k})", f"i(vt{k})", f"i(vu{k})", f"i(vo{k})"] if model.startswith("n")
                      else [f"i(vd{k})", f"i(vh{k})", f"i(vt{k})", f"i(vu{k})", f"i(vo{k})"])
        volts, columns = read_columns(Path(folder) / f"sweep_{_tag(temp)}.txt", names)
        for k, (model, w, l) in enumerate(shapes):
            squares = w / l
            diode = columns[f"i(vd{k})"]
            vt, slope, specific, theta, misfit = fit_ekv(volts, diode, squares, temp)
            reference = voltage_at(volts, diode, REF_A_PER_SQ * squares)
            row = {"model": model, "w": w, "l": l, "process": process, "temp": temp, "vt": vt, "slope": slope,
                   "beta": specific / (2 * slope * thermal_volts(temp) ** 2), "theta": theta, "fit_rms": misfit, "v_ref": reference}
            if model.startswith("n"):
                row["v_ref_body"] = voltage_at(volts, columns[f"i(vb{k})"], REF_A_PER_SQ * squares)
            row["v_ref_drain"] = voltage_at(volts, columns[f"i(vh{k})"], REF_A_PER_SQ * squares)
            row["slope_strong"] = strong_slope(volts, columns[f"i(vt{k})"], OFF_V - vt)
            row["r_on"] = float(ON_DROP_V / numpy.interp(ON_DROP_V, volts, numpy.abs(columns[f"i(vt{k})"])))
            row["r_on_low"] = float(ON_DROP_V / numpy.interp(ON_DROP_V, volts, numpy.abs(columns[f"i(vu{k})"])))
            off = numpy.interp(OFF_V, volts, numpy.abs(columns[f"i(vo{k})"]))
            row["i_off_per_um"] = float(off / w)
            row["i_on_per_um"] = [float(numpy.interp(v, volts, numpy.abs(diode)) / w) for v in ON_VOLTS]
            gate = [abs(printed(text, f"imag(i(vg{state}{k}))")[t_index]) / (2 * math.pi * AC_HZ) for state in ("off", "on")]
            row["c_gate_off_per_um2"], row["c_gate_on_per_um2"] = (value / (w * l) for value in gate)
            row["sweep"] = (volts, numpy.abs(diode))
            rows.append(row)
    return rows


def temperature_terms(rows):
    """Temperature coefficients of threshold and slope, the mobility exponent, and the zero-TC point."""
    by_temp = {row["temp"]: row for row in rows}
    temps = numpy.array(sorted(by_temp))
    vt = numpy.array([by_temp[t]["vt"] for t in temps])
    slope = numpy.array([by_temp[t]["slope"] for t in temps])
    beta = numpy.array([by_temp[t]["beta"] for t in temps])
    kelvin = numpy.log((temps + KELVIN) / (25.0 + KELVIN))
    theta = numpy.array([by_temp[t]["theta"] for t in temps])
    terms = {"vt_tc": float(numpy.polyfit(temps, vt, 1)[0]), "slope_tc": float(numpy.polyfit(temps, slope, 1)[0]),
             "theta_tc": float(numpy.polyfit(temps, theta, 1)[0]),
             "beta_exponent": float(-numpy.polyfit(kelvin, numpy.log(beta), 1)[0])}

    # read the zero-TC point where the 25 C and 125 C curves meet
    cold, hot = by_temp[25.0]["sweep"], by_temp[125.0]["sweep"]
    meet = crossing(cold[0], cold[1], hot[1])
    if meet is None:
        terms["ztc_v"], terms["ztc_a_per_sq"] = None, None
    else:
        squares = by_temp[25.0]["w"] / by_temp[25.0]["l"]
        terms["ztc_v"] = meet
        terms["ztc_a_per_sq"] = float(numpy.exp(numpy.interp(meet, cold[0], numpy.log(cold[1] + 1e-30)))) / squares
    return terms


# write the passive deck

def passive_deck(kit, res, cap, widths):
    lines = [f"* passive values, res {res}, cap {cap}", header(kit, "tt", res, cap)]
    for k, w in enumerate(widths):
        for j, length in enumerate(RES_LENGTHS):
            lines += [f"vr{k}_{j} r{k}_{j} 0 {RES_FIELD_V_PER_UM * length:g}",
                      f"xr{k}_{j} r{k}_{j} 0 0 sky130_fd_pr__res_xhigh_po w={w:g} l={length:g}"]
        lines += [f"vrc{k} rc{k} 0 dc 0 ac 1", f"xrc{k} rc{k} rc{k} 0 sky130_fd_pr__res_xhigh_po w={w:g} l={RES_LENGTHS[1]:g}"]
    for j, side in enumerate(CAP_SIDES):
        lines += [f"vc{j} c{j} 0 dc 1 ac 1", f"xc{j} c{j} 0 sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}"]
    lines += [".control", "set num_threads=1"]
    for temp in TEMPERATURES:
        lines += [f"option temp={temp:g}", "op"]
        lines += [f"print i(vr{k}_{j})" for k in range(len(widths)) for j in range(len(RES_LENGTHS))]
        lines += [f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
        lines += [f"print imag(i(vrc{k}))" for k in range(len(widths))]
        lines += [f"print imag(i(vc{j}))" for j in range(len(CAP_SIDES))]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def quadratic_tc(temps, values):
    """First and second temperature coefficients about 25 C, through the three points."""
    offsets = numpy.array(temps) - 25.0
    second, first, nominal = numpy.polyfit(offsets, numpy.array(values), 2)
    return float(nominal), float(first / nominal), float(second / nominal)


def measure_passives(kit, res, cap, widths, folder):
    text = spice.run(passive_deck(kit, res, cap, widths), folder, f"passive_{res}_{cap}")
    if spice.problems(text):
        raise TableError(f"ngspice reported a problem at res {res}: {spice.problems(text)[0]}")
    count = len(TEMPERATURES)
    resistors, capacitors = [], []
    for k, w in enumerate(widths):
        values = []
        for j, length in enumerate(RES_LENGTHS):
            amps = printed(text, f"i(vr{k}_{j})")
            if len(amps) != count:
                raise TableError(f"res {res}: {len(amps)} readings of i(vr{k}_{j}), not {count}")
            values.append([RES_FIELD_V_PER_UM * length / abs(a) for a in amps])
        parasitic = printed(text, f"imag(i(vrc{k}))")
        per_um = [(long - short) / (RES_LENGTHS[1] - RES_LENGTHS[0]) for short, long in zip(*values)]
        ends = [short - rate * RES_LENGTHS[0] for short, rate in zip(values[0], per_um)]
        nominal, tc1, tc2 = quadratic_tc(TEMPERATURES, per_um)
        resistors.append({"model": "res_xhigh_po", "w": w, "corner": res, "ohm_per_um": nominal, "tc1": tc1, "tc2": tc2,
                          "end_ohm": float(ends[1]), "end_tc1": quadratic_tc(TEMPERATURES, ends)[1],
                          "c_per_um": abs(parasitic[1]) / (2 * math.pi * AC_HZ) / RES_LENGTHS[1]})
    sides = []
    for j in range(len(CAP_SIDES)):
        farads = [abs(value) / (2 * math.pi * AC_HZ) for value in printed(text, f"imag(i(vc{j}))")]
        if len(farads) != count:
            raise TableError(f"cap {cap}: {len(farads)} readings of the MIM capacitor, not {count}")
        sides.append(farads)
    rows = []
    for t_index in range(count):
        roots = [math.sqrt(sides[j][t_index]) for j in range(len(CAP_SIDES))]
        unit = (roots[1] - roots[0]) / (CAP_SIDES[1] - CAP_SIDES[0])
        rows.append((unit ** 2, roots[0] / unit - CAP_SIDES[0]))
    nominal, tc1, _ = quadratic_tc(TEMPERATURES, [area for area, _ in rows])
    capacitors.append({"model": "cap_mim_m3_1", "corner": cap, "f_per_um2": nominal, "tc1": tc1, "dw_um": rows[1][1]})
    return resistors, capacitors


# write the table

def _value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    if value is None:
        raise TableError("a table entry has no value")
    return f"{value:.7g}" if isinstance(value, float) else str(value)


def render(mos, terms, resistors, capacitors, sizes_path):
    lines = [f"# Generated by liptrim devices from {sizes_path} and the {KIT} models; do not edit",
             "# One diode-connected finger of each geometry that the clamp draws, and of each stack candidate",
             "# of the optimiser, swept from 0 to 6 V.",
             f"# vt, slope and beta fit the EKV law between {FIT_LOW_A_PER_SQ * 1e9:g} nA and {FIT_HIGH_A_PER_SQ * 1e6:g} uA"
             " per square; beta is for the whole finger.",
             "# v_ref is the diode voltage at 100 nA per square, v_ref_body the same with the body 2 V below the source,",
             "# and v_ref_drain the gate voltage at that current with the drain 3.3 V from the source.",
             "# slope_strong is the slope factor that places the output curve at a 3.3 V gate drive, and r_on",
             "# the channel resistance on that curve at 50 mV; r_on_low is the same at a 2.0 V gate drive.",
             "# i_on_per_um is the diode current per um at 3.0 to 6.0 V in steps of 0.25 V, and i_off_per_um the",
             "# drain current at 3.3 V with the gate on the source.",
             "", f'kit = "{KIT}"', f"temperatures = {_value(list(TEMPERATURES))}", f"on_volts = {_value(list(ON_VOLTS))}",
             f"off_v = {OFF_V:g}", f"on_low_v = {ON_LOW_V:g}", f"body_v = {BODY_V:g}", f"two_phi_v = {TWO_PHI_V:g}", f"ref_a_per_sq = {REF_A_PER_SQ:g}", ""]
    keys = ("model", "w", "l", "process", "temp", "vt", "slope", "beta", "theta", "fit_rms", "slope_strong", "r_on", "r_on_low", "v_ref", "v_ref_body", "v_ref_drain", "i_off_per_um",
            "c_gate_off_per_um2", "c_gate_on_per_um2", "i_on_per_um")
    for row in mos:
        lines.append("[[mos]]")
        lines += [f"{key} = {_value(row[key])}" for key in keys if key in row]
        lines.append("")
    for term in terms:
        lines.append("[[mos_tc]]")
        lines += [f"{key} = {_value(value)}" for key, value in term.items() if value is not None]
        lines.append("")
    for row in resistors:
        lines.append("[[res]]")
        lines += [f"{key} = {_value(value)}" for key, value in row.items()]
        lines.append("")
    for row in capacitors:
        lines.append("[[cap]]")
        lines += [f"{key} = {_value(value)}" for key, value in row.items()]
        lines.append("")
    return "\n".join(lines)


def generate(kit, shapes, widths, source, folder, processes=PROCESSES, passives=PASSIVES, report=print):
    """The table for every MOS geometry (model, w, l) and every res_xhigh_po width, as source names them."""
    check_kit(kit)
    shapes = sorted(set(shapes))
    mos, terms = [], []

    # sweep every geometry at each process corner
    for process in processes:
        started = time.monotonic()
        rows = measure_mos(kit, process, shapes, Path(folder) / process)
        for model, w, l in shapes:
            own = [row for row in rows if (row["model"], row["w"], row["l"]) == (model, w, l)]
            terms.append({"model": model, "w": w, "l": l, "process": process} | temperature_terms(own))
        mos += rows
        report(f"devices: {process}: {len(shapes)} geometries at {len(TEMPERATURES)} temperatures in {time.monotonic() - started:.1f} s")

    # measure the passives at each passive corner
    resistors, capacitors = [], []
    for corner in passives:
        started = time.monotonic()
        found = measure_passives(kit, corner, corner, sorted(set(widths)), Path(folder) / f"passive_{corner}")
        resistors += found[0]
        capacitors += found[1]
        report(f"devices: res and cap {corner} in {time.monotonic() - started:.1f} s")
    return render(mos, terms, resistors, capacitors, source)


def shown(path):
    """A path relative to the project's root where it lies inside it."""
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
