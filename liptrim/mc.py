"""Mismatch report"""

import argparse
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from liptrim import rst, spice
from liptrim import sizes as sizing

CORNER = "tt"
SIMS = sizing.ROOT / "build" / "signoff"
LIMITS = sizing.ROOT / "signoff" / "clamp.limits.toml"
REPORT = sizing.ROOT / "doc" / "mc.rst"
BIN_V = 0.01
BAR_WIDTH = 50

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


# Each figure is (label, printed name, index among the lines of that name).
FIGURES = {
    "trim": (("untrimmed_v", "untrimmed_v", 0), ("trip_highest_v", "trip_highest_v", 0),
             ("trip_lowest_v", "trip_lowest_v", 0)),
    "pulse": (("peak_v from 3.3 V", "peak_v", 0), ("peak_v from 0 V", "peak_v", 1), ("recovered_v", "recovered_v", 0),
              ("hold_v", "hold_v", 0), ("trip_up_v", "trip_up_v", 0)),
}


@dataclass(frozen=True)
class Sample:
    number: int
    seed: int
    figures: dict
    problem: str = ""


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
        return Sample(number, seed, {}, f"no command log at {log}")
    lines = log.read_text(errors="replace").splitlines()

    # collect the printed figures, refusing any that is not a number
    wanted = {name for _, name, _ in study.figures}
    printed = {name: [] for name in wanted}
    for line in lines:
        match = spice.FIGURE.match(line)
        if not match or match[1] not in wanted:
            continue
        word = match[2].strip()
        if not spice.NUMBER.fullmatch(word) or not math.isfinite(float(word)):
            raise McError(f"{log} has a garbled line: {line.strip()}")
        printed[match[1]].append(float(word))

    # pick each figure, or say why it is missing
    figures, missing = {}, []
    for label, name, index in study.figures:
        if index < len(printed[name]):
            figures[label] = printed[name][index]
        else:
            missing.append(label)
    if not missing:
        return Sample(number, seed, figures)
    said = [line.strip() for line in lines if "withheld" in line or "error" in line.lower()]
    reason = said[-1] if said else (lines[-1].strip() if lines else "the log is empty")
    return Sample(number, seed, figures, f"no {', '.join(missing)}: {reason}")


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


def reach_limits(path=LIMITS):
    """The window that the reach rows ask the trim range to cover, from the specification."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
        return rows["reach_low_mc"]["max"], rows["reach_high_mc"]["min"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise McError(f"{path} gives no reach_low_mc max and reach_high_mc min ({error})") from None


def reach_margins(samples, top, bottom):
    """How far the worst sample's lowest and highest trips lie inside the window (negative where outside)."""
    low = summary(samples, "trip_lowest_v")["greatest"]
    high = summary(samples, "trip_highest_v")["least"]
    return ((top - low.figures["trip_lowest_v"], low), (high.figures["trip_highest_v"] - bottom, high))


def _sample(sample):
    return f"{sample.number} (seed {sample.seed})"


def render(results, limits):
    top, bottom = limits
    trim = next(study for study in results if study.bench == "trim")
    lines = ["Mismatch samples", "================", "",
             "This file is generated by ``python3 -m liptrim.mc`` after ``make mc``; do not edit it. It reads the run "
             "folders of these commands, which ``make mc`` runs on the extracted layout of ``design/clamp.sizes.toml`` "
             f"at ``{CORNER}`` with the kit's mismatch and signoff's fixed seeds:", ""]
    lines += [f"* ``{study.command}``" for study in results]
    lines += ["", "The trim bench runs at code 8 (``untrimmed_v``), code 0 (``trip_highest_v``) and code 15 "
              "(``trip_lowest_v``). The pulse bench applies code 8.", ""]

    # figures of each study
    lines += ["Figures", "-------", ""]
    rows = []
    for study, samples in results.items():
        for label, _, _ in study.figures:
            found = summary(samples, label)
            rows.append((label, study.bench, f"{found['count']} of {study.samples}", f"{found['mean']:.4f}",
                         f"{found['sigma'] * 1e3:.1f}", f"{found['least'].figures[label]:.4f}", _sample(found["least"]),
                         f"{found['greatest'].figures[label]:.4f}", _sample(found["greatest"])))
    lines += rst.table(("figure", "run", "samples", "mean V", "sigma mV", "least V", "at sample", "greatest V",
                        "at sample"), rows)

    # histogram of the untrimmed trip
    samples = results[trim]
    values = [sample.figures["untrimmed_v"] for sample in samples if "untrimmed_v" in sample.figures]
    bins = histogram(values)
    scale = max(1, math.ceil(max(count for _, _, count in bins) / BAR_WIDTH))
    lines += ["", "Untrimmed trip", "--------------", "",
              f"The ``untrimmed_v`` of the {len(values)} samples of the ``{trim.bench}`` run, in bins of "
              f"{BIN_V * 1e3:g} mV" + (f", each mark standing for {scale} samples:" if scale > 1 else ":"), ""]
    lines += rst.table(("from V", "to V", "samples", "marks"),
                       [(f"{low:.2f}", f"{high:.2f}", str(count), "#" * math.ceil(count / scale)) for low, high, count in bins])

    # reach margin
    (low_margin, low), (high_margin, high) = reach_margins(samples, top, bottom)
    lines += ["", "Reach margin", "------------", "",
              f"The trim range must cover the window from {bottom:g} V to {top:g} V in every sample. The margin is "
              "how far the worst sample's trip lies inside the window, from the same run.", ""]
    lines += rst.table(("end", "worst sample", "trip V", "limit V", "margin mV"),
                       [("code 15, lowest trip", _sample(low), f"{low.figures['trip_lowest_v']:.4f}", f"{top:g}",
                         f"{low_margin * 1e3:.0f}"),
                        ("code 0, highest trip", _sample(high), f"{high.figures['trip_highest_v']:.4f}", f"{bottom:g}",
                         f"{high_margin * 1e3:.0f}")])

    # samples that gave no figure
    lines += ["", "Failed samples", "--------------", ""]
    failed = [(study, sample) for study, samples in results.items() for sample in samples if sample.problem]
    if failed:
        lines += ["These samples gave no figure, so their rows fail:", ""]
        lines += rst.table(("run", "sample", "reason"), [(study.bench, _sample(sample), sample.problem) for study, sample in failed])
    else:
        lines.append(f"Every sample of every run printed all its figures ({', '.join(f'{study.samples} of {study.bench}' for study in results)}).")
    return "\n".join(lines) + "\n", len(failed)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m liptrim.mc", description="write the mismatch report from the runs of make mc")
    parser.add_argument("--sims", default=str(SIMS), help="folder that holds signoff's clamp.sim.* run folders")
    parser.add_argument("--limits", default=str(LIMITS), help="the locked specification")
    parser.add_argument("--out", default=str(REPORT), help="report to write")
    for bench in FIGURES:
        parser.add_argument(f"--{bench}", type=int, required=True, metavar="SAMPLES", help=f"samples of the {bench} run")
    args = parser.parse_args(argv)
    try:
        limits = reach_limits(args.limits)
        results = {}
        for study in [Study(bench, getattr(args, bench), figures) for bench, figures in FIGURES.items()]:
            if study.samples < 2:
                raise McError(f"the {study.bench} run needs 2 samples or more, not {study.samples}")
            print(f"mc: reading {study.samples} samples of the {study.bench} run")
            results[study] = read_study(study, args.sims)
        text, failed = render(results, limits)
    except McError as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"mc: wrote {args.out}, {failed} failed sample(s)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
