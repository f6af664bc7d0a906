"""Physical range of a clamp run"""

from dataclasses import dataclass

from liptrim.clamp.benches.netlists import clamp_nets
from liptrim.clamp.benches.settings import BenchError
from liptrim.kit import spice

SENSE_NET = "s"
DETECTOR_NET = "x"
GATE_NET = "g"

# x swings well past both rails on a surge's edges through C_T, so only runs without a fast edge probe it
SLOW_NETS = (SENSE_NET, DETECTOR_NET)
FAST_NETS = (SENSE_NET,)

# A probed net must stay above NET_LOW_V and within NET_MARGIN_V of the run's highest rail. While the clamp
# is at rest, no more than the trip current may flow into vdd with g below GATE_LOW_V. Near the trip the
# chain's second stage alone carries the trip current with g at 0.3 to 1 V, so the rule holds only in the
# rest window that each bench names.
NET_LOW_V = -0.1
NET_MARGIN_V = 0.5
GATE_LOW_V = 1.0

# A fast edge of the rail couples the sense node below the range for a few nanoseconds (-0.30 V at the end of
# the surge at tt and code 15, -0.11 V when the release bench's switch closes), so runs with such an edge
# judge their nets from this long after it.
SETTLE_S = 1e-6


@dataclass(frozen=True)
class Probes:
    """Nets whose range a run measures, whether g is probed for the rail current at rest, and the nets that the
    netlist lacks."""
    nets: tuple
    gate: bool
    missing: tuple

    def names(self, tag=""):
        """Every range measure of one run, the rest window's last."""
        found = [f"{net}_{end}{tag}" for net in self.nets for end in ("min", "max")]
        if self.nets:
            found.append(f"rail_top{tag}")
        return found + self.rest_names(tag)

    def rest_names(self, tag=""):
        return [f"rail_rest{tag}", f"gate_rest{tag}"] if self.gate else []


# a run that probes nothing, as on the model's side of the model bench
NOTHING = Probes((), False, ())


def probes(netlist, wanted=SLOW_NETS):
    """The wanted nets and g where the netlist names them; a layout that fails LVS is extracted with only its ports."""
    named = clamp_nets(netlist)
    return Probes(tuple(net for net in wanted if net in named), GATE_NET in named,
                  tuple(net for net in (*wanted, GATE_NET) if net not in named))


def unprobed_line(bench, found):
    """A line naming the nets that the check could not probe, or None."""
    if not found.missing:
        return None
    left = [f"{net} between {NET_LOW_V:g} V and the rail" for net in found.nets]
    if found.gate:
        left.append(f"the rail current at rest with {GATE_NET} low")
    covered = ", ".join(left) if left else "nothing"
    return (f"{bench}: the netlist names no net {', '.join(found.missing)}, so the physical range check covers "
            f"{covered}")


def read(text, found, tags, may_fail=()):
    """The range measures of every run tag in a log, None where the run stopped before the window measured."""
    names = [name for tag in tags for name in found.names(tag)]
    return spice.measures(text, names, may_fail=[*names, *may_fail])


def split(text, found, threshold, runs, may_fail=()):
    """Judge every run of a log against the physical range before reading it.

    runs maps each run's tag to the names of its own measures. Gives the measures of the runs inside the
    range, whose names in may_fail may fail, and the reason of each run outside it by its tag.
    """
    ranges = read(text, found, list(runs), may_fail=[name for names in runs.values() for name in names])
    outside = {tag: reason for tag in runs if (reason := false_state(ranges, found, threshold, tag)) is not None}
    left = [name for tag in outside for name in (*runs[tag], *found.names(tag))]
    inside = [name for tag, names in runs.items() if tag not in outside for name in names]
    return spice.measures(text, inside, may_fail=[*may_fail, *left]), outside


def inside(text, found, threshold, runs, what, may_fail=()):
    """The measures of every run of a log, failing where a run left the physical range; what(tag) names a run."""
    measured, outside = split(text, found, threshold, runs, may_fail)
    if outside:
        tag, reason = next(iter(outside.items()))
        raise BenchError(f"{what(tag)} left the physical range ({reason})")
    return measured


def single(text, found, threshold, tag, names, may_fail=()):
    """One run's measures and None where it stayed inside the physical range, else None and the reason."""
    measured, outside = split(text, found, threshold, {tag: names}, may_fail)
    return (None, outside[tag]) if outside else (measured, None)


def false_state(measured, found, threshold, tag=""):
    """Why one run left the physical range, or None where it stayed inside it."""
    # A run that stopped early leaves its windows unmeasured, which must not pass as a run inside the range.
    if any(measured[name] is None for name in found.names(tag)):
        return "the run stopped before the window in which its range is judged"
    for net in found.nets:
        low, high = measured[f"{net}_min{tag}"], measured[f"{net}_max{tag}"]
        if low < NET_LOW_V:
            return f"net {net} fell to {low:.4g} V"
        if high > measured[f"rail_top{tag}"] + NET_MARGIN_V:
            return f"net {net} rose to {high:.4g} V"

    if not found.gate:
        return None
    current, gate = measured[f"rail_rest{tag}"], measured[f"gate_rest{tag}"]
    if current > threshold and gate < GATE_LOW_V:
        return f"{current * 1e3:.3g} mA flowed into vdd at rest with {GATE_NET} at most {gate * 1e3:.3g} mV"
    return None


def point_state(volts, rail, current, threshold, rest):
    """Why one sweep point lies outside the physical range, from its nets' voltages by name, or None; rest says
    that the clamp must be at rest there."""
    measured = {"rail_top": rail, "rail_rest": current, "gate_rest": volts.get(GATE_NET)}
    for net, value in volts.items():
        measured[f"{net}_min"] = measured[f"{net}_max"] = value
    found = Probes(tuple(net for net in SLOW_NETS if net in volts), rest and GATE_NET in volts, ())
    return false_state(measured, found, threshold)


def with_gear(bench, what, reason, log, repeat_log, repeat):
    """The result of a run repeated with Gear integration once its first run, logged in log, left the physical
    range for reason. repeat() gives (result, reason), reason None inside the range."""
    print(f"{bench}: {what} with trapezoidal integration left the physical range ({reason}), log in {log}")
    result, again = repeat()
    if again is None:
        return result
    print(f"{bench}: {what} with Gear integration left the physical range ({again}), log in {repeat_log}")
    raise BenchError(f"{what} left the physical range with both integration methods ({again})")
