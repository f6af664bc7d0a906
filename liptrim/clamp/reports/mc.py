"""Mismatch report"""

import argparse
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from liptrim.clamp import sizes as sizing
from liptrim.clamp.calibrate import TARGET_V
from liptrim.kit import rst, spice

CORNER = "tt"
SIMS = sizing.ROOT / "build" / "signoff"
LIMITS = sizing.ROOT / "signoff" / "clamp.limits.toml"
REPORT = sizing.ROOT / "doc" / "mc.rst"
TABLE = sizing.ROOT / "doc" / "datasheet" / "untrimmed.csv"
BIN_V = 0.01
BAR_WIDTH = 50
TRIM_CODES = range(16)

SEED = re.compile(r"^\s*\.option\s+seed\s*=\s*(\d+)\s*$", re.IGNORECASE)


class McError(RuntimeError):
    pass


@dataclass(frozen=True)
class Study:
    bench: str
    samples: int
    figures: tuple

    @property
    def command(self):
        return f"signoff sim signoff/clamp.toml {self.bench} --corner {CORNER} --samples {self.samples}"


@dataclass(frozen=True)
class Unit:
    """How the values of a figure are printed, and its mean and sigma, each scaled and rounded."""
    name: str
    scale: float
    digits: int
    mean_digits: int
    sigma_name: str
    sigma_scale: float
    sigma_digits: int

    def value(self, value):
        return f"{value * self.scale:.{self.digits}f}"

    def mean(self, value):
        return f"{value * self.scale:.{self.mean_digits}f}"

    def sigma(self, value):
        return f"{value * self.sigma_scale:.{self.sigma_digits}f} {self.sigma_name}"


VOLT = Unit("V", 1, 4, 4, "mV", 1e3, 1)
MICROAMP = Unit("uA", 1e6, 3, 3, "nA", 1e9, 1)
LSB = Unit("LSB", 1, 0, 2, "LSB", 1, 2)

# Each figure is (label, printed name, index among the lines of that name, unit).
FIGURES = {
    "trim": (("untrimmed_v", "untrimmed_v", 0, VOLT), ("trip_highest_v", "trip_highest_v", 0, VOLT),
             ("trip_lowest_v", "trip_lowest_v", 0, VOLT), ("code", "code", 0, LSB), ("trip_v", "trip_v", 0, VOLT),
             ("trip_error_v", "trip_error_v", 0, VOLT), ("leak_a", "leak_a", 0, MICROAMP)),
    "pulse": (("peak_v from 3.3 V", "peak_v", 0, VOLT), ("peak_v from 0 V", "peak_v", 1, VOLT),
              ("recovered_v", "recovered_v", 0, VOLT), ("hold_v", "hold_v", 0, VOLT), ("trip_up_v", "trip_up_v", 0, VOLT)),
}


@dataclass(frozen=True)
class Sample:
    number: int
    seed: int
    figures: dict
    problem: str = ""


def relative(text, root=sizing.ROOT):
    """A message with every path inside the project's root given from that root, as the report names it."""
    return text.replace(f"{Path(root).resolve()}/", "")


def read_seed(path):
    if not path.is_file():
        raise McError(f"no corner header at {path}")
    found = [match[1] for line in path.read_text().splitlines() if (match := SEED.match(line))]
    if len(found) != 1:
        raise McError(f"{path} sets the seed {len(found)} times, not once")
    return int(found[0])


def read_sample(folder, number, study):
    """The seed and figures of one sample's run; a figure it did not print makes the sample a failed one."""
    seed = read_seed(folder / "header.spice")
    log = folder / "command.log"
    if not log.is_file():
        return Sample(number, seed, {}, relative(f"no command log at {log}"))
    lines = log.read_text(errors="replace").splitlines()

    # collect the printed figures, refusing any that is not a number or a code that is not a trim code
    wanted = {name for _, name, _, _ in study.figures}
    printed = {name: [] for name in wanted}
    for line in lines:
        match = spice.FIGURE.match(line)
        if not match or match[1] not in wanted:
            continue
        word = match[2].strip()
        if not spice.NUMBER.fullmatch(word) or not math.isfinite(float(word)):
            raise McError(f"{log} has a garbled line: {line.strip()}")
        value = float(word)
        if match[1] == "code":
            if value not in TRIM_CODES:
                raise McError(f"{log} has a garbled line, not a code from {TRIM_CODES[0]} to {TRIM_CODES[-1]}: "
                              f"{line.strip()}")
            value = int(value)
        printed[match[1]].append(value)

    # pick each figure, or say why it is missing
    figures, missing = {}, []
    for label, name, index, _ in study.figures:
        if index < len(printed[name]):
            figures[label] = printed[name][index]
        else:
            missing.append(label)
    if not missing:
        return Sample(number, seed, figures)
    # Skip figure lines when looking for the reason, because trip_error_v contains "error".
    said = [line.strip() for line in lines if not spice.FIGURE.match(line)
            and ("withheld" in line or "refused" in line or "error" in line.lower())]
    reason = said[-1] if said else (lines[-1].strip() if lines else "the log is empty")
    return Sample(number, seed, figures, relative(f"no {', '.join(missing)}: {reason}"))


def read_study(study, sims=SIMS):
    """Every sample of one study, in order; a sample without a run folder stops the report."""
    folder = Path(sims) / f"clamp.sim.{study.bench}" / "spec" / study.bench
    samples = []
    for number in range(1, study.samples + 1):
        path = folder / f"{CORNER}_sample_{number}"
        if not path.is_dir():
            raise McError(f"no run of sample {number} at {path}; run {study.command}")
        samples.append(read_sample(path, number, study))
    if (folder / f"{CORNER}_sample_{study.samples + 1}").is_dir():
        raise McError(f"{folder} holds more than {study.samples} samples, so it is not the run of {study.command}")
    return samples


def summary(samples, label):
    """Count, mean, sigma and the samples that hold the least and the greatest value of one figure."""
    held = [sample for sample in samples if label in sample.figures]
    if len(held) < 2:
        raise McError(f"{label} is printed by {len(held)} samples, too few for a sigma")
    values = [sample.figures[label] for sample in held]
    least = min(held, key=lambda sample: sample.figures[label])
    greatest = max(held, key=lambda sample: sample.figures[label])
    return {"count": len(held), "mean": statistics.fmean(values), "sigma": statistics.stdev(values),
            "least": least, "greatest": greatest}


def histogram(values, width=BIN_V):
    """Bins of the given width from the least value to the greatest, with the count in each."""
    if not values:
        raise McError("no values for a histogram")
    first = math.floor(min(values) / width + 1e-9)
    last = math.floor(max(values) / width + 1e-9)
    counts = [0] * (last - first + 1)
    for value in values:
        counts[math.floor(value / width + 1e-9) - first] += 1
    return [((first + k) * width, (first + k + 1) * width, count) for k, count in enumerate(counts)]


def histogram_table(samples, command):
    """The untrimmed trip's histogram with its count, mean and sigma, for the datasheet."""
    values = [sample.figures["untrimmed_v"] for sample in samples if "untrimmed_v" in sample.figures]
    if len(values) < 2:
        raise McError(f"untrimmed_v is printed by {len(values)} samples, too few for a histogram")
    lines = [f"# Generated by liptrim.clamp.reports.mc from the runs of {command}; do not edit.",
             f"# samples={len(values)} mean_v={statistics.fmean(values):.6g} sigma_v={statistics.stdev(values):.6g}",
             "low_v,high_v,count"]
    lines += [f"{low:.3f},{high:.3f},{count}" for low, high, count in histogram(values)]
    return "\n".join(lines) + "\n"


def spec_limits(path, *wanted):
    """The limits named by (row, key) pairs, in that order, from the specification."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
        limits = tuple(rows[name][key] for name, key in wanted)
        for limit in limits:
            if isinstance(limit, bool) or not isinstance(limit, (int, float)):
                raise TypeError(f"{limit!r} is not a number")
        return limits
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        named = [f"{name} {key}" for name, key in wanted]
        raise McError(f"{path} gives no {', '.join(named[:-1])} and {named[-1]} ({error})") from None


def reach_limits(path=LIMITS):
    """The window that the reach rows ask the trim range to cover."""
    return spec_limits(path, ("reach_low_mc", "max"), ("reach_high_mc", "min"))


def trip_limits(path=LIMITS):
    """The window of the trimmed trip and the greatest distance of it from 4.0 V, in every sample."""
    return spec_limits(path, ("trip_mc", "min"), ("trip_mc", "max"), ("trip_centre_mc", "max"))


def reach_margins(samples, top, bottom):
    """How far the worst sample's lowest and highest trips lie inside the window (negative where outside)."""
    low = summary(samples, "trip_lowest_v")["greatest"]
    high = summary(samples, "trip_highest_v")["least"]
    return ((top - low.figures["trip_lowest_v"], low), (high.figures["trip_highest_v"] - bottom, high))


def code_counts(samples):
    """Each trim code that some sample was given, with the number of those samples, lowest code first."""
    counts = {}
    for sample in samples:
        if "code" in sample.figures:
            counts[sample.figures["code"]] = counts.get(sample.figures["code"], 0) + 1
    return sorted(counts.items())


def trim_faults(samples, low, high, centre):
    """The samples whose trimmed trip is missing, outside the window or too far from 4.0 V, each with why."""
    faults = []
    for sample in samples:
        trip, error = sample.figures.get("trip_v"), sample.figures.get("trip_error_v")
        if trip is None or error is None:
            faults.append((sample, "no trimmed trip"))
            continue
        reasons = []
        if not low <= trip <= high:
            reasons.append(f"outside {low:g} to {high:g} V")
        if error > centre:
            reasons.append(f"more than {centre * 1e3:g} mV from {TARGET_V:.1f} V")
        if reasons:
            faults.append((sample, " and ".join(reasons)))
    return faults


def _sample(sample):
    return f"{sample.number} (seed {sample.seed})"


def _histogram(values, what):
    """The lead sentence and table of a histogram of trips."""
    bins = histogram(values)
    scale = max(1, math.ceil(max(count for _, _, count in bins) / BAR_WIDTH))
    lines = [f"{what}, in bins of {BIN_V * 1e3:g} mV" + (f", each mark standing for {scale} samples:" if scale > 1 else ":"), ""]
    return lines + rst.table(("from V", "to V", "samples", "marks"),
                             [(f"{low:.2f}", f"{high:.2f}", str(count), "#" * math.ceil(count / scale))
                              for low, high, count in bins])


def _figure(sample, label, unit):
    return unit.value(sample.figures[label]) if label in sample.figures else "none"


def render(results, reach, window):
    """The report, the number of samples that gave no figure and the number that fail a trimmed limit."""
    top, bottom = reach
    low, high, centre = window
    trim = next(study for study in results if study.bench == "trim")
    samples = results[trim]
    lines = ["Mismatch samples", "================", "",
             "This file is generated by ``python3 -m liptrim.clamp.reports.mc`` after ``make mc``. Do not edit it by hand. It reads the run "
             "folders of these commands, which ``make mc`` runs on the extracted layout of ``design/clamp.sizes.toml`` "
             f"at ``{CORNER}`` with the kit's mismatch and signoff's fixed seeds:", ""]
    lines += [f"* ``{study.command}``" for study in results]
    lines += ["", "The trim bench trims each sample at 25 C. It measures the trip at code 8 (``untrimmed_v``), code 0 "
              "(``trip_highest_v``) and code 15 (``trip_lowest_v``), and the calibrator chooses the code (``code``) "
              "from these three trips. The bench then re-simulates the trip at the chosen code (``trip_v``), with its "
              f"distance from {TARGET_V:.1f} V (``trip_error_v``), and the rail current at 3.3 V (``leak_a``). "
              "The pulse bench applies the code chosen at 25 C.", ""]

    # tabulate the figures of each study
    lines += ["Figures", "-------", ""]
    rows = []
    for study, found_samples in results.items():
        for label, _, _, unit in study.figures:
            found = summary(found_samples, label)
            rows.append((label, study.bench, f"{found['count']} of {study.samples}", unit.name, unit.mean(found["mean"]),
                         unit.sigma(found["sigma"]), unit.value(found["least"].figures[label]), _sample(found["least"]),
                         unit.value(found["greatest"].figures[label]), _sample(found["greatest"])))
    lines += rst.table(("figure", "run", "samples", "unit", "mean", "sigma", "least", "at sample", "greatest",
                        "at sample"), rows)

    # plot the untrimmed trip
    values = [sample.figures["untrimmed_v"] for sample in samples if "untrimmed_v" in sample.figures]
    lines += ["", "Untrimmed trip", "--------------", ""]
    lines += _histogram(values, f"The ``untrimmed_v`` of the {len(values)} samples of the ``{trim.bench}`` run")

    # compare the trim range with the window
    (low_margin, lowest), (high_margin, highest) = reach_margins(samples, top, bottom)
    lines += ["", "Reach margin", "------------", "",
              f"The trim range must cover the window from {bottom:g} V to {top:g} V in every sample. The margin is "
              "how far the worst sample's trip lies inside the window, from the same run.", ""]
    lines += rst.table(("end", "worst sample", "trip V", "limit V", "margin mV"),
                       [("code 15, lowest trip", _sample(lowest), f"{lowest.figures['trip_lowest_v']:.4f}", f"{top:g}",
                         f"{low_margin * 1e3:.0f}"),
                        ("code 0, highest trip", _sample(highest), f"{highest.figures['trip_highest_v']:.4f}",
                         f"{bottom:g}", f"{high_margin * 1e3:.0f}")])

    # count the chosen codes
    counts = code_counts(samples)
    coded = sum(count for _, count in counts)
    lines += ["", "Trim codes", "----------", "",
              f"The calibrator chose a code for {coded} of the {len(samples)} samples. A sample without a code is "
              "listed under the failed samples.", ""]
    lines += rst.table(("code", "samples", "share %"),
                       [(str(code), str(count), f"{count / coded * 100:.1f}") for code, count in counts])

    # judge the trimmed trip
    values = [sample.figures["trip_v"] for sample in samples if "trip_v" in sample.figures]
    error = summary(samples, "trip_error_v")
    lines += ["", "Trimmed trip", "------------", ""]
    lines += _histogram(values, f"The ``trip_v`` of the {len(values)} samples that were trimmed")
    lines += ["", f"The trimmed trip lies {error['mean'] * 1e3:.1f} mV from {TARGET_V:.1f} V on average, and "
              f"{error['greatest'].figures['trip_error_v'] * 1e3:.1f} mV at most in sample {_sample(error['greatest'])}. "
              f"The rows ``trip_mc`` and ``trip_centre_mc`` of the locked specification ask for a trimmed trip from "
              f"{low:g} V to {high:g} V, at most {centre * 1e3:g} mV from {TARGET_V:.1f} V, in every sample.", ""]
    faults = trim_faults(samples, low, high, centre)
    if faults:
        lines += ["These samples fail a trimmed limit or have no trimmed trip:", ""]
        lines += rst.table(("sample", "code", "trip V", "error V", "fault"),
                           [(_sample(sample), _figure(sample, "code", LSB), _figure(sample, "trip_v", VOLT),
                             _figure(sample, "trip_error_v", VOLT), fault) for sample, fault in faults])
    else:
        lines.append(f"All {len(samples)} samples hold both limits.")

    # list the samples that gave no figure
    lines += ["", "Failed samples", "--------------", ""]
    failed = [(study, sample) for study, found_samples in results.items() for sample in found_samples if sample.problem]
    if failed:
        lines += ["These samples gave no figure, so their rows fail:", ""]
        lines += rst.table(("run", "sample", "reason"), [(study.bench, _sample(sample), sample.problem) for study, sample in failed])
    else:
        lines.append(f"Every sample of every run printed all its figures ({', '.join(f'{study.samples} of {study.bench}' for study in results)}).")
    return "\n".join(lines) + "\n", len(failed), len(faults)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m liptrim.clamp.reports.mc", description="write the mismatch report from the runs of make mc")
    parser.add_argument("--sims", default=str(SIMS), help="folder that holds signoff's clamp.sim.* run folders")
    parser.add_argument("--limits", default=str(LIMITS), help="the locked specification")
    parser.add_argument("--out", default=str(REPORT), help="report to write")
    parser.add_argument("--table", default=str(TABLE), help="histogram of the untrimmed trip to write for the datasheet")
    for bench in FIGURES:
        parser.add_argument(f"--{bench}", type=int, required=True, metavar="SAMPLES", help=f"samples of the {bench} run")
    args = parser.parse_args(argv)
    try:
        reach = reach_limits(args.limits)
        window = trip_limits(args.limits)
        results = {}
        for study in [Study(bench, getattr(args, bench), figures) for bench, figures in FIGURES.items()]:
            if study.samples < 2:
                raise McError(f"the {study.bench} run needs 2 samples or more, not {study.samples}")
            print(f"mc: reading {study.samples} samples of the {study.bench} run")
            results[study] = read_study(study, args.sims)
        text, failed, faults = render(results, reach, window)
        trim = next(study for study in results if study.bench == "trim")
        table = histogram_table(results[trim], trim.command)
    except McError as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    Path(args.table).parent.mkdir(parents=True, exist_ok=True)
    Path(args.table).write_text(table)
    print(f"mc: wrote {args.out}, {failed} failed sample(s), {faults} sample(s) failing the trimmed limits")
    return 1 if failed or faults else 0


if __name__ == "__main__":
    sys.exit(main())
