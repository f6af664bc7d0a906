"""Clamp datasheet"""

import argparse
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from liptrim.clamp import sizes as sizing
from liptrim.clamp.benches import settings
from liptrim.clamp.reports.characterise import CharacteriseError, read_values
from liptrim.kit.deck import DeckError, environment

ROOT = sizing.ROOT
SIGNOFF = ROOT / "build" / "signoff" / "clamp" / "spec"
RUNS = ROOT / "build" / "signoff"
LIMITS = ROOT / "signoff" / "clamp.limits.toml"
LEF = ROOT / "views" / "clamp.lef"
SYMBOL = ROOT / "xschem" / "clamp.sym"
HISTOGRAM = ROOT / "doc" / "datasheet" / "untrimmed.csv"
OUT = ROOT / "doc" / "datasheet.rst"
PLOTS = ROOT / "doc" / "datasheet"
TEMPLATE = "datasheet.rst.j2"

CORNER_TEMPS = (-40.0, 25.0, 125.0)
TYPICAL = "tt"
PLOT_NAMES = ("dc_iv", "surge", "trim_curve", "pulsed_iv", "untrimmed", "layout")

# window of the surge plots around the surge's start, in the pulse bench's timing
SURGE_BEFORE_S = 0.1e-6
SURGE_AFTER_S = 1.6e-6
ZOOM_BEFORE_S = 2e-9
ZOOM_AFTER_S = 20e-9
SWEEP_EVERY = 4


class DatasheetError(RuntimeError):
    pass


# inputs

def values(path):
    try:
        return read_values(path)
    except CharacteriseError as error:
        raise DatasheetError(str(error)) from None


def entries(path, key):
    """The [[key]] tables of a TOML file, at least one."""
    try:
        found = tomllib.loads(Path(path).read_text()).get(key, [])
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not found:
        raise DatasheetError(f"{path} has no [[{key}]]")
    return found


def spec_rows(path=LIMITS):
    """The specification's rows, in its order."""
    return entries(path, "spec")


def corner_names(path=LIMITS):
    found = entries(path, "corner")
    return [corner["name"] for corner in found], [float(corner["temp"]) for corner in found]


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    use: str
    layer: str
    box: tuple


def read_lef(path=LEF):
    """Size, origin and pins of the clamp's LEF abstract; each pin's first rectangle and its layer."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror}") from None
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.MULTILINE)
    origin = re.search(r"^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;", text, re.MULTILINE)
    if not size or not origin:
        raise DatasheetError(f"{path} has no SIZE or ORIGIN")
    pins = []
    for match in re.finditer(r"^\s*PIN\s+(\w+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.MULTILINE | re.DOTALL):
        body = match[2]
        direction = re.search(r"DIRECTION\s+(\w+)", body)
        use = re.search(r"USE\s+(\w+)", body)
        layer = re.search(r"LAYER\s+(\w+)\s*;\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", body)
        if not (direction and use and layer):
            raise DatasheetError(f"{path}: pin {match[1]} lacks a direction, a use or a rectangle")
        box = tuple(float(word) for word in layer.groups()[1:])
        pins.append(Pin(match[1], direction[1].lower(), use[1].lower(), layer[1], box))
    if not pins:
        raise DatasheetError(f"{path} has no pin")
    return (float(size[1]), float(size[2])), (float(origin[1]), float(origin[2])), pins


def read_symbol(path=SYMBOL):
    """The direction of each pin of the xschem symbol."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror}") from None
    found = dict(re.findall(r"^B 5 .*\{name=(\w+) dir=(\w+)\}", text, re.MULTILINE))
    if not found:
        raise DatasheetError(f"{path} has no pin")
    return found


def read_histogram(path=HISTOGRAM):
    """Bins of the untrimmed trip from make mc, and the count, mean and sigma in its header."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror}; make mc writes it") from None
    stats = {}
    bins = []
    for number, line in enumerate(lines, start=1):
        if line.startswith("#"):
            for key, value in re.findall(r"(\w+)=(\S+)", line):
                stats[key] = value
            continue
        if line.strip() == "low_v,high_v,count":
            continue
        words = line.split(",")
        try:
            bins.append((float(words[0]), float(words[1]), int(words[2])))
        except (ValueError, IndexError):
            raise DatasheetError(f"{path} line {number} is garbled: {line}") from None
    for key in ("samples", "mean_v", "sigma_v"):
        if key not in stats:
            raise DatasheetError(f"{path} has no {key} in its header")
    if not bins or sum(count for _, _, count in bins) != int(stats["samples"]):
        raise DatasheetError(f"{path}: the bins do not hold its {stats['samples']} samples")
    return bins, {"samples": int(stats["samples"]), "mean": float(stats["mean_v"]), "sigma": float(stats["sigma_v"])}


def read_columns(path, columns):
    """Rows of numbers of a whitespace-separated data file, the first line a header where it has letters."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no data at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or (number == 1 and re.search(r"[a-df-z]", line, re.IGNORECASE)):
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise DatasheetError(f"{path} line {number} is garbled") from None
        if len(row) < columns:
            raise DatasheetError(f"{path} line {number} has {len(row)} columns, not {columns}")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path} holds no data")
    return rows


# figures

def pick(found, row, where):
    if row not in found or where not in found[row]:
        raise DatasheetError(f"no figure of {row} at {where}")
    return found[row][where]


def corner_values(found, row, corners):
    """The values of a row at every corner where it ran, by corner."""
    if row not in found:
        raise DatasheetError(f"no figure of {row}")
    return {corner: found[row][corner] for corner in corners if corner in found[row]}


def sample_values(found, row):
    return [value for where, listed in found.get(row, {}).items() if " sample " in where for value in listed]


def number_text(value, unit):
    """A figure in the datasheet's own units and precision."""
    if unit == "A":
        if abs(value) >= 0.1:
            return f"{value:.3f} A"
        if abs(value) >= 1e-4:
            return f"{value * 1e3:.3f} mA"
        return f"{value * 1e6:.3f} uA"
    if unit == "V":
        if abs(value) < 0.1:
            return f"{value * 1e3:.1f} mV"
        return f"{value:.3f} V"
    if unit == "um2":
        return f"{value:,.0f} um2"
    if unit == "s":
        return f"{value * 1e6:.2f} us"
    if unit == "Ohm":
        return f"{value:.2f} Ohm"
    return f"{value:.4g} {unit}"


def limit_text(row):
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number_text(low, unit)} to {number_text(high, unit)}"
    if low is not None:
        return f"{number_text(low, unit)} min"
    return f"{number_text(high, unit)} max"


def electrical_rows(spec, found):
    """Every row of the specification: limit, least, typical and greatest over the corners, and the
    mismatch mean and sigma where the row has samples."""
    rows = []
    for row in spec:
        unit = row.get("unit", "")
        entry = {"name": row["name"], "about": row["about"], "limit": limit_text(row), "stretch": row.get("stretch", False),
                 "least": "", "typical": "", "greatest": "", "mean": "", "sigma": ""}
        if row.get("samples"):
            listed = sample_values(found, row["name"])
            if len(listed) != row["samples"]:
                raise DatasheetError(f"{row['name']} has {len(listed)} samples, not {row['samples']}")
            entry.update(least=number_text(min(listed), unit), greatest=number_text(max(listed), unit),
                         mean=number_text(statistics.fmean(listed), unit), sigma=number_text(statistics.stdev(listed), unit))
        else:
            places = {where: listed for where, listed in found.get(row["name"], {}).items() if " sample " not in where}
            if not places:
                raise DatasheetError(f"no figure of {row['name']}")
            listed = [value for values_ in places.values() for value in values_]
            typical = [value for where, values_ in places.items() if where.split()[0] == TYPICAL for value in values_]
            if not typical and len(places) == 1:
                typical = listed
            entry.update(least=number_text(min(listed), unit), greatest=number_text(max(listed), unit),
                         typical=" / ".join(number_text(value, unit) for value in typical))
        rows.append(entry)
    return rows


def worst_corner(found, corners):
    """The corner with the highest surge peak from the precharged rail."""
    peaks = corner_values(found, "pulse_peak", corners)
    return max(peaks, key=lambda corner: peaks[corner][0])


@dataclass
class Inputs:
    signoff: dict
    characterised: dict
    spec: list
    corners: list
    temps: list
    size: tuple
    origin: tuple
    pins: list
    symbol: dict
    bins: list
    mc: dict
    runs: Path
    signoff_folder: Path


def gather(signoff=SIGNOFF, runs=RUNS, limits=LIMITS, lef=LEF, symbol=SYMBOL, histogram=HISTOGRAM):
    found = values(Path(signoff) / "values.csv")
    characterised = {}
    for bench_name in ("dc", "steps", "pulsed_iv", "operating_rail", "power_up"):
        characterised.update(values(Path(runs) / f"characterise.sim.{bench_name}" / "spec" / "values.csv"))
    corners, temps = corner_names(limits)
    size, origin, pins = read_lef(lef)
    bins, mc = read_histogram(histogram)
    return Inputs(found, characterised, spec_rows(limits), corners, temps, size, origin, pins, read_symbol(symbol), bins,
                  mc, Path(runs), Path(signoff))


def figures(inputs):
    """Every figure that the template prints."""
    found, characterised, corners = inputs.signoff, inputs.characterised, inputs.corners

    # operating conditions
    release = corner_values(characterised, "release_top", corners)
    if not release:
        raise DatasheetError("no figure of release_top at any corner")
    release_corner = min(release, key=lambda corner: release[corner][0])
    ramps = corner_values(characterised, "power_up_min", corners)
    if not ramps:
        raise DatasheetError("no figure of power_up_min at any corner")
    ramp_corner = max(ramps, key=lambda corner: ramps[corner][0])

    # trim table at tt
    trips = {temp: pick(characterised, "trim_curve", f"{TYPICAL} temp={temp:.1f}") for temp in CORNER_TEMPS}
    for temp, listed in trips.items():
        if len(listed) != 16:
            raise DatasheetError(f"trim_curve at {TYPICAL} and {temp:g} C has {len(listed)} codes, not 16")
    steps = {temp: (listed[0] - listed[15]) / 15 for temp, listed in trips.items()}

    # pulsed I-V at tt and 25 C, from 3.3 V then from 0 V
    pulsed = {}
    for row in ("tlp_v_500ma", "tlp_v_1a", "tlp_v_2a", "tlp_r_on", "tlp_i_6v"):
        pulsed[row] = pick(characterised, row, f"{TYPICAL} temp=25.0")

    width, height = inputs.size
    if len(found.get("area", {})) != 1:
        raise DatasheetError("no single figure of area")
    area = next(iter(found["area"].values()))[0]
    return {
        "electrical": electrical_rows(inputs.spec, found),
        "release_v": release[release_corner][0], "release_corner": release_corner,
        "ramp_s": ramps[ramp_corner][0], "ramp_corner": ramp_corner,
        "temp_low": min(inputs.temps), "temp_high": max(inputs.temps),
        "trips": trips, "steps": steps, "pulsed": pulsed,
        "body_10v": pick(characterised, "dc_body_10v", f"{TYPICAL} temp=25.0")[0],
        "current_10v": pick(characterised, "dc_i_10v", f"{TYPICAL} temp=25.0")[0],
        "width": width, "height": height, "area": area, "mc": inputs.mc,
        "worst": worst_corner(found, corners), "threshold": settings.threshold_amps(sizing.load()),
    }


def pin_rows(inputs):
    """Each pin with its direction from the symbol and the LEF, and its place in the abstract."""
    functions = {"vdd": "storage rail, 3.3 V in operation", "vss": "ground and substrate"}
    rows = []
    for pin in inputs.pins:
        if pin.name not in inputs.symbol:
            raise DatasheetError(f"pin {pin.name} of the LEF is not on the symbol")
        symbol_direction = {"in": "input", "out": "output", "inout": "inout"}.get(inputs.symbol[pin.name], inputs.symbol[pin.name])
        if symbol_direction != pin.direction:
            raise DatasheetError(f"pin {pin.name} is {symbol_direction} on the symbol and {pin.direction} in the LEF")
        x0, y0, x1, y1 = pin.box
        ox, oy = inputs.origin
        rows.append({"name": pin.name, "direction": pin.direction,
                     "function": functions.get(pin.name, f"trim bit {pin.name[-1]}, set when at the rail"),
                     "power_up": "low (code 0) until the calibrated code is loaded" if pin.name.startswith("trim")
                     else {"vdd": "rises with the harvester", "vss": "ground"}.get(pin.name, "not held"),
                     "place": f"{pin.layer}, {x0 + ox:.1f} to {x1 + ox:.1f} by {y0 + oy:.1f} to {y1 + oy:.1f} um"})
    if missing := sorted(set(inputs.symbol) - {pin.name for pin in inputs.pins}):
        raise DatasheetError(f"pin {missing[0]} of the symbol is not in the LEF")
    return rows


def render(inputs, sources):
    found = figures(inputs)
    engine = environment(Path(__file__).resolve().parent / "templates")
    engine.filters["show"] = number_text
    engine.filters["cell"] = lambda value: f" {value}" if value else ""
    try:
        return engine.get_template(TEMPLATE).render(pins=pin_rows(inputs), sources=sources, **found)
    except Exception as error:
        if isinstance(error, DatasheetError):
            raise
        raise DatasheetError(f"template {TEMPLATE}: {error}") from None


# plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    matplotlib.rcParams.update({"svg.hashsalt": "liptrim", "svg.fonttype": "none", "font.size": 9,
                                "axes.grid": True, "grid.alpha": 0.3, "figure.figsize": (6.0, 3.6)})
    from matplotlib import pyplot as plt
    return plt


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, format="svg", metadata={"Date": None})
    plt.close(figure)


def plot_dc(plt, runs, path):
    figure, axes = plt.subplots()
    for temp in CORNER_TEMPS:
        rows = read_columns(Path(runs) / "characterise.sim.dc" / "spec" / "dc" / f"{TYPICAL}_temp_{temp:.1f}" / settings.SWEEP_FILE, 3)
        rail = [row[1] for row in rows][::SWEEP_EVERY]
        amps = [max(abs(row[2]), 1e-12) for row in rows][::SWEEP_EVERY]
        axes.semilogy(rail, amps, label=f"{temp:g} C")
    axes.set_xlabel("rail (V)")
    axes.set_ylabel("rail current (A)")
    axes.set_title(f"DC sweep up and down at {TYPICAL}, code {settings.RESET_CODE}")
    axes.legend()
    save(plt, figure, path)


def plot_surge(plt, signoff_folder, worst, path):
    """The rail over the whole surge, and its first nanoseconds, where the peak lies."""
    start_a = settings.PRECHARGE_UP_S + settings.PRECHARGE_SETTLE_S + settings.DELAY_S
    figure, panels = plt.subplots(2, 2, sharey=True, figsize=(7.0, 5.6))
    for column, (run, start, title) in enumerate((("a", start_a, "from 3.3 V"), ("b", settings.DELAY_S, "from 0 V"))):
        for corner in dict.fromkeys((TYPICAL, worst)):
            rows = read_columns(Path(signoff_folder) / "pulse" / corner / f"surge_{run}.dat", 2)
            for row_index, (before, after, scale, unit) in enumerate(((SURGE_BEFORE_S, SURGE_AFTER_S, 1e6, "us"),
                                                                      (ZOOM_BEFORE_S, ZOOM_AFTER_S, 1e9, "ns"))):
                kept = [(row[0] - start, row[1]) for row in rows if -before <= row[0] - start <= after]
                panel = panels[row_index][column]
                panel.plot([time_s * scale for time_s, _ in kept], [volts for _, volts in kept], label=corner)
                panel.set_xlabel(f"time from the surge ({unit})")
        for panel in (panels[0][column], panels[1][column]):
            panel.axhline(6.0, color="red", linewidth=0.8, linestyle="--")
            panel.legend(loc="lower right" if column == 0 else "center right")
        panels[0][column].set_title(title)
    panels[0][0].set_ylabel("rail (V)")
    panels[1][0].set_ylabel("rail (V)")
    save(plt, figure, path)


def plot_trim(plt, trips, path):
    figure, axes = plt.subplots()
    for temp, listed in trips.items():
        axes.plot(range(16), listed, marker="o", markersize=3, label=f"{temp:g} C")
    axes.axhspan(3.8, 4.2, color="green", alpha=0.1, label="trip window at 25 C")
    axes.set_xlabel("trim code")
    axes.set_ylabel("trip (V)")
    axes.set_title(f"trip against code at {TYPICAL}, code held from 25 C")
    axes.legend()
    save(plt, figure, path)


def plot_pulsed(plt, characterised, path):
    figure, axes = plt.subplots()
    for temp in (25.0, 125.0):
        amps = pick(characterised, "tlp_point_a", f"{TYPICAL} temp={temp:.1f}")
        volts = pick(characterised, "tlp_point_v", f"{TYPICAL} temp={temp:.1f}")
        half = len(amps) // 2
        axes.plot(volts[:half], amps[:half], marker="o", markersize=3, label=f"{temp:g} C, from 3.3 V")
        axes.plot(volts[half:], amps[half:], marker="s", markersize=3, linestyle="--", label=f"{temp:g} C, from 0 V")
    axes.axvline(6.0, color="red", linewidth=0.8, linestyle="--")
    axes.set_xlabel("rail (V), last 20 ns of the pulse")
    axes.set_ylabel("current (A)")
    axes.set_title(f"pulsed I-V at {TYPICAL}, 100 ns pulses")
    axes.legend()
    save(plt, figure, path)


def plot_histogram(plt, bins, mc, path):
    figure, axes = plt.subplots()
    axes.bar([low for low, _, _ in bins], [count for _, _, count in bins], width=[high - low for low, high, _ in bins],
             align="edge", edgecolor="black", linewidth=0.5)
    axes.set_xlabel("untrimmed trip at code 8 (V)")
    axes.set_ylabel("samples")
    axes.set_title(f"{mc['samples']} mismatch samples at {TYPICAL}, 25 C")
    save(plt, figure, path)


def plot_layout(plt, inputs, path):
    (width, height), (ox, oy) = inputs.size, inputs.origin
    figure, axes = plt.subplots(figsize=(6.0, 6.0 * height / width + 0.6))
    axes.add_patch(plt.Rectangle((0, 0), width, height, fill=False, linewidth=1.2))
    trims = []
    for pin in inputs.pins:
        x0, y0, x1, y1 = pin.box
        axes.add_patch(plt.Rectangle((x0 + ox, y0 + oy), x1 - x0, y1 - y0, alpha=0.5))
        if pin.name.startswith("trim"):
            trims.append((pin.name, x1 + ox, (y0 + y1) / 2 + oy))
        else:
            axes.annotate(pin.name, ((x0 + x1) / 2 + ox, (y0 + y1) / 2 + oy), ha="center", va="center", fontsize=8)

    # The trim pins lie 1 um apart, so they are named as a group beside them.
    if trims:
        trims.sort(key=lambda item: item[2])
        right = max(x for _, x, _ in trims)
        middle = sum(y for _, _, y in trims) / len(trims)
        axes.annotate(f"{trims[0][0]} (lowest) to {trims[-1][0]}", (right, middle), xytext=(right + 8, middle),
                      va="center", fontsize=8, arrowprops={"arrowstyle": "->", "linewidth": 0.6})
    axes.set_xlim(-2, width + 2)
    axes.set_ylim(-2, height + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("outline and pins of the LEF abstract")
    save(plt, figure, path)


def draw(inputs, folder):
    plt = pyplot()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = figures(inputs)
    plot_dc(plt, inputs.runs, folder / "dc_iv.svg")
    plot_surge(plt, inputs.signoff_folder, found["worst"], folder / "surge.svg")
    plot_trim(plt, found["trips"], folder / "trim_curve.svg")
    plot_pulsed(plt, inputs.characterised, folder / "pulsed_iv.svg")
    plot_histogram(plt, inputs.bins, inputs.mc, folder / "untrimmed.svg")
    plot_layout(plt, inputs, folder / "layout.svg")


def check(text, out, plots, built):
    """The committed datasheet and plots that differ from those just regenerated under built."""
    differ = []
    if not Path(out).is_file() or Path(out).read_text() != text:
        differ.append(str(out))
    for name in PLOT_NAMES:
        committed, fresh = Path(plots) / f"{name}.svg", Path(built) / f"{name}.svg"
        if not committed.is_file() or committed.read_bytes() != fresh.read_bytes():
            differ.append(str(committed))
    return differ


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m liptrim.clamp.reports.datasheet", description="write the clamp's datasheet and its plots")
    parser.add_argument("--signoff", default=str(SIGNOFF), help="spec folder of the last signoff run")
    parser.add_argument("--runs", default=str(RUNS), help="folder that holds the characterise.sim.* runs")
    parser.add_argument("--histogram", default=str(HISTOGRAM))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--plots", default=str(PLOTS))
    parser.add_argument("--check", metavar="FOLDER", help="draw into FOLDER and fail where the committed files differ")
    args = parser.parse_args(argv)
    try:
        inputs = gather(args.signoff, args.runs, histogram=args.histogram)
        sources = {"signoff": "build/signoff/clamp/spec/values.csv", "histogram": "doc/datasheet/untrimmed.csv"}
        text = render(inputs, sources)
        folder = args.check or args.plots
        print(f"datasheet: drawing {len(PLOT_NAMES)} plots into {folder}")
        draw(inputs, folder)
    except (DatasheetError, DeckError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    if args.check:
        if differ := check(text, args.out, args.plots, args.check):
            print(f"datasheet: {len(differ)} committed file(s) differ from the datasheet of these runs, first {differ[0]}; "
                  f"run make datasheet and commit", file=sys.stderr)
            return 1
        print(f"datasheet: {args.out} and its {len(PLOT_NAMES)} plots match these runs")
        return 0
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
