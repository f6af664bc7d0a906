"""Testbench comparison"""

import argparse
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from liptrim.clamp import calibrate, hand
from liptrim.clamp import sizes as sizing
from liptrim.clamp.benches import trim
from liptrim.clamp.reports.compare import TOLERANCES
from liptrim.clamp.testbenches import CODE_PARAM, code_line
from liptrim.kit import spice

CORNER = "tt"
SIGNOFF = sizing.ROOT / "build" / "signoff" / "clamp"
EXPORTS = sizing.ROOT / "build" / "tb"

PARAM_VDD = re.compile(r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE)
TEMP = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.IGNORECASE)
STEP_TRIP = re.compile(r"^steps: code (\d+) trips at (\S+) V$")
MODELS = re.compile(r"^\s*\.lib\s+\S*sky130\.lib\.spice\s+(\S+)\s*$", re.IGNORECASE)


class TbError(RuntimeError):
    pass


@dataclass(frozen=True)
class Testbench:
    bench: str
    analyses: int
    figures: dict


@dataclass(frozen=True)
class Pair:
    label: str
    testbench: str
    figure: str
    bench: str
    bench_figure: str
    index: int
    limit: float
    relative: bool = False
    unit: str = "V"


# The DC testbench takes the pulse bench's header, as its crossing is compared with that bench, and keeps
# the untrimmed code that it is drawn at; the other two run at the code that the trim bench chose at tt.
TESTBENCHES = {
    "tb_pulse": Testbench("pulse", 2, {"peak_v": 2}),
    "tb_ramp": Testbench("ramp", 2, {"peak_a": 2}),
    "tb_dc": Testbench("pulse", 1, {"trip_v": 1}),
}
CALIBRATED = ("tb_pulse", "tb_ramp")
BENCHES = {"pulse": {"code": 1, "peak_v": 2, "trip_up_v": 1}, "ramp": {"code": 1, "peak_a": 2},
           "trim": {"untrimmed_v": 1, "trip_highest_v": 1, "trip_lowest_v": 1, "start_a": 3, "code": 1, "trip_v": 1,
                    "trip_error_v": 1, "leak_a": 1},
           "steps": {"step_max_v": 1, "step_min_v": 1}}

# Figures that no testbench prints are compared with the hand equations instead, under the testbench name
# "hand", at liptrim.clamp.reports.compare's limits for the whole-clamp trip, the trim step and the standby current.
# Codes 0 and 15 swapped would be 0.9 V off, and a step twice too large 100%.
HAND = "hand"

# The trim bench's code and trimmed trip are compared with the steps bench's trip of every code, a second
# simulation of the same ramp in another process, and the pulse bench's trip at the same code with the trim
# bench's, read on a ramp ten times slower. One code off moves the trip by a step, about 60 mV.
STEPS = "steps"
SECOND_RUN_V = 1e-3

PAIRS = (
    Pair("peak_v run A", "tb_pulse", "peak_v", "pulse", "peak_v", 0, 0.05),
    Pair("peak_v run B", "tb_pulse", "peak_v", "pulse", "peak_v", 1, 0.05),
    Pair("peak_a code 0", "tb_ramp", "peak_a", "ramp", "peak_a", 0, 0.2, relative=True, unit="A"),
    Pair("peak_a calibrated code", "tb_ramp", "peak_a", "ramp", "peak_a", 1, 0.2, relative=True, unit="A"),
    Pair("trip_up_v", "trim", "trip_v", "pulse", "trip_up_v", 0, 0.05),
    Pair("untrimmed_v", "tb_dc", "trip_v", "trim", "untrimmed_v", 0, 0.02),
    Pair("trip_highest_v", HAND, "trip_0", "trim", "trip_highest_v", 0, TOLERANCES["trip"]),
    Pair("trip_lowest_v", HAND, "trip_15", "trim", "trip_lowest_v", 0, TOLERANCES["trip"]),
    Pair("step_max_v", HAND, "step_max", "steps", "step_max_v", 0, TOLERANCES["step"], relative=True),
    Pair("step_min_v", HAND, "step_min", "steps", "step_min_v", 0, TOLERANCES["step"], relative=True),
    *(Pair(f"start_a code {code}", HAND, "start_a", "trim", "start_a", k, TOLERANCES["standby"], relative=True, unit="A")
      for k, code in enumerate(trim.TRIM_CODES)),
    Pair("code", STEPS, "nearest", "trim", "code", 0, 0, unit="code"),
    Pair("trip_v", STEPS, "trip", "trim", "trip_v", 0, SECOND_RUN_V),
    Pair("trip_error_v", STEPS, "error", "trim", "trip_error_v", 0, SECOND_RUN_V),
    Pair("leak_a", HAND, "leak_a", "trim", "leak_a", 0, TOLERANCES["standby"], relative=True, unit="A"),
)

# Pairs that may disagree, by label, with the reason printed beside them. A listed pair that agrees fails,
# so that the entry is removed.
KNOWN_MISSES = {}


def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise TbError(f"no {what} at {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise TbError(f"the {what} at {path} is empty")
    return text


def figures(text, counts, source):
    """The values printed as 'name = number' for each wanted name, each exactly as often as counted."""
    found = {name: [] for name in counts}
    for number, line in enumerate(text.splitlines(), start=1):
        match = spice.FIGURE.match(line)
        if not match or match[1] not in counts:
            continue
        word = match[2].strip()
        if not spice.NUMBER.fullmatch(word) or not math.isfinite(float(word)):
            raise TbError(f"{source} line {number} is garbled: {line.strip()}")
        found[match[1]].append(float(word))
    for name, count in counts.items():
        if len(found[name]) != count:
            raise TbError(f"{source} prints {name} {len(found[name])} times, not {count}")
    return found


def _one(lines, pattern, source, what):
    found = [(k, match) for k, line in enumerate(lines) if (match := pattern.match(line))]
    if len(found) != 1:
        raise TbError(f"{source} has {len(found)} {what} lines, not one")
    return found[0]


def _value(word, source, what):
    try:
        return float(word)
    except ValueError:
        raise TbError(f"{source} gives {what} as {word!r}, not a number") from None


def swap(text, netlist, header, source="the testbench"):
    """The exported testbench with the extracted clamp and the sign-off's corner header in place of the schematic
    clamp and the kit's library, after checking that both set the same vdd and temperature."""
    lines = text.splitlines()
    header_lines = read(header, "corner header").splitlines()
    if not any(line.lower().split()[:2] == [".subckt", "clamp"] for line in read(netlist, "clamp netlist").splitlines()):
        raise TbError(f"{netlist} holds no .subckt clamp")

    # vdd and temperature must agree, as the header sets them too
    for pattern, what in ((PARAM_VDD, ".param vdd"), (TEMP, ".temp")):
        ours = _value(_one(lines, pattern, source, what)[1][1], source, what)
        theirs = _value(_one(header_lines, pattern, str(header), what)[1][1], str(header), what)
        if abs(ours - theirs) > 1e-9:
            raise TbError(f"{source} sets {what} {ours:g} but {header} sets {theirs:g}")

    # models
    at, match = _one(lines, MODELS, source, "kit library")
    if match[1].lower() != CORNER:
        raise TbError(f"{source} loads corner {match[1]}, not {CORNER}")
    lines[at] = f'.include "{Path(header).resolve()}"'

    # clamp subcircuit
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "clamp"]]
    if len(starts) != 1:
        raise TbError(f"{source} has {len(starts)} clamp subcircuits, not one")
    ends = [k for k in range(starts[0], len(lines)) if lines[k].lower().split()[:1] == [".ends"]]
    if not ends:
        raise TbError(f"{source} does not close its clamp subcircuit")
    lines[starts[0]:ends[0] + 1] = [f'.include "{Path(netlist).resolve()}"']

    # the testbench itself
    if not any(re.match(r"^x\S*\s.*\sclamp\s*$", line, re.IGNORECASE) for line in lines):
        raise TbError(f"{source} places no clamp")
    for word in (".control", ".endc"):
        if sum(line.strip().lower() == word for line in lines) != 1:
            raise TbError(f"{source} must have exactly one {word} line")
    return "\n".join(lines) + "\n"


def set_code(text, code, source="the testbench"):
    """The testbench with its trim code's .param line set to the code."""
    lines = text.splitlines()
    found = [k for k, line in enumerate(lines) if re.match(rf"^\.param\s+{CODE_PARAM}0\s*=", line, re.IGNORECASE)]
    if len(found) != 1:
        raise TbError(f"{source} has {len(found)} lines that set the trim code's bits, not one")
    lines[found[0]] = code_line(code)
    return "\n".join(lines) + "\n"


def check_log(text, analyses, temp, source):
    if wrong := spice.problems(text):
        raise TbError(f"{source}: ngspice reported {len(wrong)} problem(s), first: {wrong[0]}")
    found = spice.temperatures(text)
    if len(found) != analyses:
        raise TbError(f"{source} shows {len(found)} analyses, not {analyses}")
    if any(abs(value - temp) > 0.01 for value in found):
        raise TbError(f"{source} ran an analysis at {found[0]:g} C, not {temp:g} C")


def header_path(bench, signoff=SIGNOFF):
    return Path(signoff) / "spec" / bench / CORNER / "header.spice"


def header_temp(path):
    lines = read(path, "corner header").splitlines()
    return _value(_one(lines, TEMP, str(path), ".temp")[1][1], str(path), ".temp")


def simulate(name, code, exports=EXPORTS, signoff=SIGNOFF):
    """Swap the extracted clamp into one exported testbench, set the calibrated code where it runs at that code,
    run it in its own folder and return its log."""
    testbench = TESTBENCHES[name]
    header = header_path(testbench.bench, signoff)
    netlist = Path(signoff) / "netlists" / "clamp.spice"
    exported = Path(exports) / f"{name}.spice"
    deck = swap(read(exported, "exported testbench"), netlist, header, str(exported))
    if name in CALIBRATED:
        deck = set_code(deck, code, str(exported))
    started = time.monotonic()
    text = spice.run(deck, Path(exports) / name, name)
    print(f"tb: {name} ran in {time.monotonic() - started:.1f} s, log in {Path(exports) / name / f'{name}.log'}")
    return text


def step_trips(text, source):
    """The trip of every code from the steps bench's progress lines, exactly one each."""
    found = {}
    for line in text.splitlines():
        if match := STEP_TRIP.match(line.strip()):
            code = int(match[1])
            if code in found or code not in trim.STEP_CODES:
                raise TbError(f"{source} gives code {code} twice or out of range: {line.strip()}")
            found[code] = _value(match[2], source, f"the trip of code {code}")
    if missing := [code for code in trim.STEP_CODES if code not in found]:
        raise TbError(f"{source} gives no trip for code(s) {', '.join(map(str, missing))}")
    return found


def second_run(trips, code):
    """The code nearest 4.0 V among the steps bench's trips, and that bench's trip and distance at the trim code."""
    if code not in trips:
        raise TbError(f"the steps bench has no trip at the trim bench's code {code}")
    nearest = min(trips, key=lambda each: abs(trips[each] - calibrate.TARGET_V))
    return {"nearest": [nearest], "trip": [trips[code]], "error": [abs(trips[code] - calibrate.TARGET_V)]}


def check_codes(bench_figures):
    """The one code that the pulse, ramp and trim benches applied at tt, the trim bench's calibrated code."""
    codes = {name: bench_figures[name]["code"][0] for name in ("trim", "pulse", "ramp")}
    if len(set(codes.values())) != 1:
        raise TbError(f"the benches chose different codes at {CORNER}: " + ", ".join(f"{name} {code:g}" for name, code in codes.items()))
    code = codes["trim"]
    if code != int(code) or not 0 <= code <= 15:
        raise TbError(f"the trim bench gives code {code:g} at {CORNER}, not a code from 0 to 15")
    return int(code)


def hand_figures(code, sizes=sizing.SIZES, table=hand.TABLE, limits=hand.LIMITS):
    """The hand trips at codes 0 and 15, the greatest and least hand step over the codes, the standby
    current of each trim bench code where its slow ramp starts, and the standby current at vdd at the trim
    bench's code, at tt."""
    try:
        corner = next((each for each in hand.corners(limits) if each.name == CORNER), None)
        if corner is None:
            raise TbError(f"{limits} has no corner {CORNER}")
        clamp = hand.Clamp(sizing.load(sizes), hand.Table(table), corner)
        steps = [clamp.step(code) for code in range(15)]
        return {"trip_0": [clamp.trip(0)[0]], "trip_15": [clamp.trip(15)[0]], "step_max": [max(steps)],
                "step_min": [min(steps)],
                "start_a": [clamp.standby(trim.TRIP_LEAD_V, each)[0] for each in trim.TRIM_CODES],
                "leak_a": [clamp.standby(corner.vdd, code)[0]]}
    except (hand.HandError, sizing.SizesError) as error:
        raise TbError(f"hand figures: {error}") from None


def judge(pair, ours, theirs):
    """The difference of one pair, absolute or relative to the bench, and whether it lies within the limit."""
    difference = ours - theirs
    if pair.relative:
        if theirs == 0:
            return math.inf, False
        difference /= abs(theirs)
    return difference, abs(difference) <= pair.limit


def compare(tb_figures, bench_figures, pairs=PAIRS, known=None):
    """Print each pair and return how many agree, are known misses and fail.

    A pair fails when it disagrees and is not listed, or when it is listed and agrees.
    """
    known = KNOWN_MISSES if known is None else known
    if stray := set(known) - {pair.label for pair in pairs}:
        raise TbError(f"known miss for no pair: {', '.join(sorted(stray))}")
    agreed = missed = failed = 0
    for pair in pairs:
        ours = tb_figures[pair.testbench][pair.figure][pair.index]
        theirs = bench_figures[pair.bench][pair.bench_figure][pair.index]
        difference, agrees = judge(pair, ours, theirs)
        if pair.unit == "code":
            spread = f"difference {difference:+.0f}, limit {pair.limit:g}"
        elif pair.relative:
            spread = f"difference {difference * 100:+.2f} %, limit {pair.limit * 100:g} %"
        else:
            spread = f"difference {difference * 1e3:+.2f} mV, limit {pair.limit * 1e3:g} mV"
        line = (f"tb: {pair.label:15} {pair.testbench} {ours:.6g} {pair.unit}, {pair.bench} bench "
                f"{theirs:.6g} {pair.unit}, {spread}")
        if agrees and pair.label in known:
            failed += 1
            print(f"{line}: FAIL, agrees but is listed as a known miss")
        elif agrees:
            agreed += 1
            print(f"{line}: ok")
        elif pair.label in known:
            missed += 1
            print(f"{line}: known miss, {known[pair.label]}")
        else:
            failed += 1
            print(f"{line}: FAIL")
    return agreed, missed, failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m liptrim.clamp.reports.tb",
                                     description="run the exported testbenches on the extracted clamp and compare "
                                                 "them with the sign-off's command benches at tt")
    parser.add_argument("--exports", default=str(EXPORTS), help="folder of the exported testbenches and their runs")
    parser.add_argument("--signoff", default=str(SIGNOFF), help="the sign-off run's folder")
    parser.add_argument("--no-run", action="store_true", help="compare the logs of an earlier run")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        # read the command benches' figures
        bench_figures = {}
        for bench, counts in BENCHES.items():
            path = Path(args.signoff) / "spec" / bench / CORNER / "command.log"
            bench_figures[bench] = figures(read(path, f"{bench} bench log"), counts, str(path))

        # run each testbench at the trim bench's code and read its figures
        code = check_codes(bench_figures)
        print(f"tb: the trim bench chose code {code} at {CORNER}; tb_pulse and tb_ramp run at it")
        tb_figures = {}
        for name, testbench in TESTBENCHES.items():
            log = Path(args.exports) / name / f"{name}.log"
            if args.no_run:
                text = read(log, f"{name} log")
            else:
                print(f"tb: running {name} on the extracted clamp at {CORNER}")
                text = simulate(name, code, args.exports, args.signoff)
            check_log(text, testbench.analyses, header_temp(header_path(testbench.bench, args.signoff)), str(log))
            tb_figures[name] = figures(text, testbench.figures, str(log))
        print(f"tb: hand figures at {CORNER} and code {code} from {sizing.SIZES.name} and {hand.TABLE.name}")
        tb_figures[HAND] = hand_figures(code)
        path = Path(args.signoff) / "spec" / "steps" / CORNER / "command.log"
        print(f"tb: trips of every code from {path}")
        tb_figures[STEPS] = second_run(step_trips(read(path, "steps bench log"), str(path)), code)
        tb_figures["trim"] = bench_figures["trim"]

        agreed, missed, failed = compare(tb_figures, bench_figures)
    except (TbError, spice.SpiceError) as error:
        print(f"tb: {error}", file=sys.stderr)
        print("tb: FAIL")
        return 1
    print(f"tb: {agreed} of {len(PAIRS)} pairs agree, {missed} known miss(es), {failed} failed, "
          f"in {time.monotonic() - started:.1f} s")
    print("tb: FAIL" if failed else "tb: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
