"""Worst figure of each spec row"""

import argparse
import csv
import json
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

REPORT = Path("build/signoff/clamp/report.json")
CONFIG = Path("signoff/clamp.toml")
TEXT_SHOWN = 100


class ReportError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    min: float = None
    max: float = None
    unit: str = ""
    stretch: bool = False

    def margin(self, value):
        """Distance from the nearer limit as a fraction of that limit, negative when it fails."""
        found = []
        if self.min is not None:
            found.append((value - self.min) / (abs(self.min) or 1))
        if self.max is not None:
            found.append((self.max - value) / (abs(self.max) or 1))
        return min(found)

    @property
    def limits(self):
        words = [f"{word} {bar:g}" for word, bar in (("at least", self.min), ("at most", self.max)) if bar is not None]
        return ", ".join(words)


def worst(row, values):
    """The (value, corner) nearest to failing. Ties keep the first one listed."""
    if not values:
        raise ReportError(f"row {row.name} has no values")
    return min(values, key=lambda pair: row.margin(pair[0]))


def _toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise ReportError(f"can't read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: {error}") from None


def rows(config):
    """The [[spec]] rows of a configuration and the file that it includes."""
    settings = _toml(config)
    included = settings.get("include", [])
    found = []
    for path in [included] if isinstance(included, str) else included:
        found += _toml(path).get("spec", [])
    found += settings.get("spec", [])

    # check every row for a name and a limit
    result = {}
    for entry in found:
        if not isinstance(entry, dict) or "name" not in entry:
            raise ReportError(f"{config}: a [[spec]] row has no name")
        if "min" not in entry and "max" not in entry and not entry.get("stretch"):
            raise ReportError(f"{config}: row {entry['name']} has neither min nor max")
        result[entry["name"]] = Row(entry["name"], entry.get("min"), entry.get("max"), entry.get("unit", ""), bool(entry.get("stretch")))
    if not result:
        raise ReportError(f"{config} has no [[spec]] row")
    return result


def spec_items(path):
    """{item name: (status, text)} of the spec check in report.json."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise ReportError(f"can't read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    try:
        items = report["checks"]["spec"]["items"]
        return {item["name"]: ("open" if "pending" in item and item["status"] != "pass" else item["status"], item["text"])
                for item in items}
    except (KeyError, TypeError):
        raise ReportError(f"{path} has no spec check with items") from None


def values(path, known):
    """{row: [(value, corner)]} from the values.csv that signoff writes beside report.json."""
    path = Path(path)
    found = {}
    try:
        with open(path, newline="") as stream:
            table = csv.DictReader(stream)
            if not {"row", "where", "value"} <= set(table.fieldnames or ()):
                raise ReportError(f"{path} lacks the columns row, where and value")
            for number, line in enumerate(table, start=2):
                if line["row"] not in known:
                    raise ReportError(f"{path} line {number}: no [[spec]] row named {line['row']!r}")
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise ReportError(f"{path} line {number}: {line['value']!r} is not a number") from None
                if not math.isfinite(value):
                    raise ReportError(f"{path} line {number}: {line['value']!r} is not finite")
                found.setdefault(line["row"], []).append((value, line["where"]))
    except OSError as error:
        raise ReportError(f"can't read {path}: {error.strerror}") from None
    return found


def lines(report, config):
    known = rows(config)
    items = spec_items(report)
    measured = values(Path(report).parent / "spec" / "values.csv", known)

    # print one line for each row
    found = [f"{'row':<20} {'worst':>10} {'unit':<4} {'corner':<16} {'limit':<26} status"]
    for name, row in known.items():
        status, text = items.get(name, items.get(f"{name}/schematic", ("stretch" if row.stretch else "not run", "")))
        if name in measured:
            value, corner = worst(row, measured[name])
            found.append(f"{name:<20} {value:>10.5g} {row.unit:<4} {corner:<16} {row.limits:<26} {status}")
        else:
            found.append(f"{name:<20} {'none':>10} {row.unit:<4} {'':<16} {row.limits:<26} {status} {text[:TEXT_SHOWN]}".rstrip())
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m liptrim.report", description="print the worst figure of each spec row")
    parser.add_argument("report", nargs="?", default=str(REPORT))
    parser.add_argument("--config", default=str(CONFIG))
    args = parser.parse_args(argv)
    try:
        print("\n".join(lines(args.report, args.config)))
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
