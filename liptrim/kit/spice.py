"""ngspice helpers"""

import math
import os
import re
import subprocess
from pathlib import Path

TIMEOUT_S = 600
INIT = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue")

RESULT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
ANALYSIS = re.compile(r"^Doing analysis at TEMP = (\S+)")
MEASURE_FAILED = (re.compile(r"^\s*error: measure\s+(\w+)\s", re.IGNORECASE),
                  re.compile(r"^\s*meas\s+\w+\s+(\w+)\s.*failed!\s*$", re.IGNORECASE))
PROBLEMS = re.compile(
    r"^\s*(error|fatal)\b|failed!|out of interval|timestep too small|simulation\(s\) aborted|"
    r"no such vector|unable to open|could not find|is not a valid .* line|undefined parameter",
    re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


def environment(folder):
    """The caller's environment, with a start-up file of our own where none is given."""
    found = dict(os.environ)
    if not found.get("SPICE_USERINIT_DIR"):
        (Path(folder) / ".spiceinit").write_text("\n".join(INIT) + "\n")
        found["SPICE_USERINIT_DIR"] = str(folder)
    return found


def run(deck, folder, name, timeout=TIMEOUT_S):
    """Run one deck in batch mode in folder and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path, log_path = folder / f"{name}.sp", folder / f"{name}.log"
    deck_path.write_text(deck)
    log_path.unlink(missing_ok=True)

    # start ngspice with its output in the log
    try:
        with open(log_path, "w") as log:
            done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, env=environment(folder), timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice did not finish within {timeout} s, see {log_path}") from None

    # judge the exit and the log
    text = read_log(log_path)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with status {done.returncode}, see {log_path}")
    return text


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no ngspice log at {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise SpiceError(f"the ngspice log {path} is empty")
    return text


def problems(text):
    """Lines of a log that void its results: errors, failed measures and aborted analyses."""
    return [line.strip() for line in text.splitlines() if PROBLEMS.search(line)]


def measure_failure(line):
    """The name of the measure that a line reports as failed, else None."""
    for pattern in MEASURE_FAILED:
        if match := pattern.match(line):
            return match[1].lower()
    return None


def temperatures(text):
    found = []
    for line in text.splitlines():
        match = ANALYSIS.match(line)
        if match:
            try:
                found.append(float(match[1]))
            except ValueError:
                raise SpiceError(f"unreadable analysis line: {line.strip()}") from None
    return found


def measures(text, names, may_fail=()):
    """The value of every named measure in a log, each present exactly once and finite.

    A measure named in may_fail that ngspice reports as failed is None; any other problem raises.
    """
    allowed = {name.lower() for name in may_fail}
    failed = {measure_failure(line) for line in text.splitlines()} & allowed
    if wrong := [line for line in problems(text) if measure_failure(line) not in allowed]:
        raise SpiceError(f"ngspice reported {len(wrong)} problem(s), first: {wrong[0]}")

    # collect the lines of the wanted names
    wanted = {name.lower() for name in names}
    seen = {}
    for line in text.splitlines():
        match = RESULT.match(line)
        if match and match[1].lower() in wanted:
            seen.setdefault(match[1].lower(), []).append((match[2], line.strip()))

    # demand one numeric value each
    values = {}
    for name in names:
        found = seen.get(name.lower(), [])
        if name.lower() in failed:
            if found:
                raise SpiceError(f"measure {name} is reported both failed and with a value")
            values[name] = None
            continue
        if not found:
            raise SpiceError(f"measure {name} is missing from the log")
        if len(found) > 1:
            raise SpiceError(f"measure {name} appears {len(found)} times in the log")
        word, line = found[0]
        if not NUMBER.fullmatch(word) or not math.isfinite(float(word)):
            raise SpiceError(f"measure {name} has no numeric value: {line}")
        values[name] = float(word)
    return values
