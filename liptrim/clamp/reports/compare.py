"""Hand predictions against ngspice"""

import argparse
import math
import re
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

from liptrim.clamp import hand, trimcode
from liptrim.clamp import sizes as sizing
from liptrim.kit import devices as table_maker
from liptrim.kit import spice
from liptrim.kit.table import Corner

RUNS = sizing.ROOT / "build" / "compare"
SWEEP_FROM_V = 3.0
SWEEP_STEP_V = 0.002
TYPICAL = Corner("tt", "tt", "nom", "nom", 25.0, 3.3)
FF_HOT = Corner("ff_hot", "ff", "nom", "nom", 125.0, 3.3)
HOT = Corner("tt_hot", "tt", "nom", "nom", 125.0, 3.3)

# Each tolerance is well under the error of a factor of 2 in the quantity compared, and under the
# shift that a swapped edge or sense would cause; the reason for each is given beside it.
TOLERANCES = {
    # tau: a factor of 2 is 100%, and leaving out one of R_T's two segments is 50%
    "decay": 0.05,
    # x at the end of the 20 us ramp settles at S * tau, so it follows tau
    "ramp_x": 0.05,
    # share of an edge lost to C_x: about 3%; a factor of 2 in C_x is 100%
    "edge": 0.30,
    # trim switch resistance: a factor of 2 is 100%
    "switch": 0.25,
    # drift of a zero-TC stack: the scratch four-PMOS stack fell by 8 mV/K
    "ztc": 0.0005,
    # V_M1: about 0.75 V; a factor of 2 is 0.37 V, and a stage read with the devices swapped is off by volts
    "v_m1": 0.05,
    # stack trip and hold: a factor of 2 in I_t moves the trip by about 0.5 V
    "stack": 0.05,
    # temperature drift of the stack trip: a swapped sense is a change of sign
    "drift": 0.05,
    # static delay: a factor of 2 is +100% or -50%
    "static": 0.40,
    # trim step: about 57 mV; a factor of 2 is 100%
    "step": 0.10,
    # V_c at 0.5 A: a factor of 2 in width moves it by more than 0.5 V
    "clamp": 0.03,
    # standby current: a factor of 2 is 100%
    "standby": 0.25,
    # whole trip and hold, with the sense threshold: a factor of 2 in I_t moves them by about 0.5 V
    "trip": 0.08,
}


@dataclass(frozen=True)
class Outcome:
    name: str
    predicted: float
    simulated: float
    tolerance: float
    unit: str
    relative: bool = False
    note: str = ""

    @property
    def error(self):
        return (self.predicted - self.simulated) / abs(self.simulated) if self.relative else self.predicted - self.simulated

    @property
    def passed(self):
        return abs(self.error) <= self.tolerance

    def line(self):
        bound = f"{self.tolerance * 100:g}%" if self.relative else f"{self.tolerance:g} {self.unit}"
        error = f"{self.error * 100:+.2f}%" if self.relative else f"{self.error:+.4f} {self.unit}"
        verdict = "pass" if self.passed else "MISS"
        return f"{self.name:<24} hand {self.predicted:>12.5g} ngspice {self.simulated:>12.5g} {self.unit:<3} error {error:>12} within {bound:<8} {verdict}"


def device_lines(devices, nets=None):
    """Instance lines for kit devices, with nets renamed."""
    nets = nets or {}
    lines = []
    for device in devices:
        pins = " ".join(nets.get(pin, pin) for pin in device.pins)
        size = f"w={device.w:g} l={device.l:g}"
        if device.model in table_maker.MOS_MODELS:
            area = f"ad={device.w * 0.29:.6g} as={device.w * 0.29:.6g} pd={2 * (device.w + 0.29):.6g} ps={2 * (device.w + 0.29):.6g}"
            size += f" nf=1 {area}"
        lines.append(f"x{device.name} {pins} sky130_fd_pr__{device.model} {size}")
    return lines


def pick(devices, *prefixes):
    return [device for device in devices if any(device.name == p or device.name.startswith(p + "_") for p in prefixes)]


def static_devices(devices):
    """The stack, trim string and switches, R_H and its switch, and R_S."""
    return [device for device in devices if re.fullmatch(r"(MS\d+|RB\d|MW\d|RH|MH|RS)(_\d+)?", device.name)]


def deck(corner, kit, body, control):
    lines = [f"* hand comparison at {corner.name}", table_maker.header(kit, corner.process, corner.res, corner.cap),
             f".temp {corner.temp:g}", ".option gminsteps=0", *body, ".control", "set num_threads=1", *control,
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(text, folder, name, names, temp):
    log = spice.run(text, folder, name)
    if any(abs(value - temp) > 0.01 for value in spice.temperatures(log)) or not spice.temperatures(log):
        raise spice.SpiceError(f"{name}: an analysis ran at another temperature than {temp:g} C")
    return spice.measures(log, names)


def operating_point(corner, kit, body, folder, name, vector):
    """One vector printed at the operating point."""
    log = spice.run(deck(corner, kit, body, ["op", f"print {vector}"]), folder, name)
    if spice.problems(log):
        raise spice.SpiceError(f"{name}: {spice.problems(log)[0]}")
    if [abs(value - corner.temp) > 0.01 for value in spice.temperatures(log)] != [False]:
        raise spice.SpiceError(f"{name}: the operating point did not run once at {corner.temp:g} C")
    values = table_maker.printed(log, vector)
    if len(values) != 1:
        raise spice.SpiceError(f"{name}: the operating point printed no {vector}")
    return values[0]


# detector

def detector(sizes, table, folder, kit="sky130", corner=TYPICAL):
    """C_T, R_T and the first stage: a small step from the powered rail, then a 20 us power-up ramp."""
    clamp = hand.Clamp(sizes, table, corner)
    devices = sizing.devices(sizes)
    step, edge_s = 0.5, 1e-9
    body = [f"vrail vdd 0 pwl(0 {corner.vdd:g} 10n {corner.vdd:g} {10e-9 + edge_s:g} {corner.vdd + step:g})",
            *device_lines(pick(devices, "CT", "RT", "MN1", "MP1"), {"vss": "0"})]
    ramp_s, ramp_v = hand.RAMP_S, hand.RAMP_V
    control = [
        f"tran 1n {6 * clamp.tau():.4g} 0 1n",
        "meas tran x_peak max v(x)",
        "meas tran t_peak when v(x)=$&x_peak",
        "let x_tau = x_peak * exp(-1)",
        "meas tran t_decay when v(x)=$&x_tau fall=1",
        f"alter @vrail[pwl] = [ 0 0 {ramp_s:g} {ramp_v:g} ]",
        f"tran 10n {ramp_s:g} 0 10n",
        f"meas tran x_ramp find v(x) at={ramp_s:g}",
    ]
    found = simulate(deck(corner, kit, body, control), folder, "detector", ("x_peak", "t_peak", "t_decay", "x_ramp"), corner.temp)
    decay = clamp.decay()
    slope = ramp_v / ramp_s
    ramp_x = slope * decay * (1 - math.exp(-ramp_s / decay))

    # x also decays through R_T during the 1 ns edge of the step, by about half the edge over the decay
    # constant, which is comparable with the share lost to C_x once C_T is large
    kept = clamp.share() * decay / edge_s * (1 - math.exp(-edge_s / decay))
    return [
        Outcome("decay of x", decay, found["t_decay"] - found["t_peak"], TOLERANCES["decay"], "s", True,
                f"tau = R_T C_T alone is {clamp.tau():.4g} s"),
        Outcome("edge lost to C_x and the 1 ns edge", 1 - kept, 1 - found["x_peak"] / step, TOLERANCES["edge"], "", True,
                f"C_x alone takes {1 - clamp.share():.4g}"),
        Outcome("x after 20 us ramp", ramp_x, found["x_ramp"], TOLERANCES["ramp_x"], "V", True),
    ]


def switch(sizes, table, folder, kit="sky130", corner=TYPICAL, code=hand.UNTRIMMED_CODE):
    """The set trim switch's channel resistance where it sits at the trip, from 1 uA through it."""
    clamp = hand.Clamp(sizes, table, corner)
    bit, (vgs, node) = next(iter(clamp.switch_bias(code).items()))
    part = sizes["trim_switch"]
    body = [f"vgate gate 0 {vgs + node:.6g}", f"vsource src 0 {node:.6g}", "itest src drn 1u",
            *device_lines([sizing.Device("MW", part["model"], ("drn", "gate", "src", "0"), part["w"], part["l"])])]
    drop = operating_point(corner, kit, body, folder, "switch", "v(src)-v(drn)")
    mos, _ = clamp.device("trim_switch")
    return [Outcome(f"switch bit {bit} at the trip", mos.on_resistance(vgs, corner.temp, node), abs(drop) / 1e-6,
                    TOLERANCES["switch"], "Ohm", True)]


def ztc_stack(sizes, table, folder, kit="sky130", count=4, temps=(-40.0, 25.0, 125.0)):
    """A stack of the clamp's stack device fed at the zero-TC current density that the table read
    between 25 and 125 C, at three temperatures, so the drift from -40 to 25 C is an independent check."""
    part = sizes["stack"]
    terms = [row for row in table.terms if (row["model"], float(row["w"]), float(row["l"]), row["process"])
             == (part["model"], float(part["w"]), float(part["l"]), "tt")]
    if len(terms) != 1 or "ztc_a_per_sq" not in terms[0]:
        raise hand.HandError("the device table has no zero-TC point for the stack device at tt")
    amps = terms[0]["ztc_a_per_sq"] * part["w"] / part["l"]
    if part["model"].startswith("n"):
        stack = [sizing.Device(f"MZ{k}", part["model"], (f"z{k}", f"z{k}", f"z{k + 1}", "0"), part["w"], part["l"])
                 for k in range(count)]
    else:
        stack = [sizing.Device(f"MZ{k}", part["model"], (f"z{k + 1}", f"z{k + 1}", f"z{k}", f"z{k}"), part["w"], part["l"])
                 for k in range(count)]
    body = [f"ifeed 0 z0 {amps:.6g}", f"rground z{count} 0 1", *device_lines(stack)]
    found = {}
    for temp in temps:
        corner = Corner(f"tt_{temp:g}", "tt", "nom", "nom", temp, 3.3)
        found[temp] = operating_point(corner, kit, body, folder, f"ztc_{temp:g}", "v(z0)")
    mos = table.mos(part["model"], part["w"], part["l"], "tt")
    outcomes = []
    for low, high in zip(temps, temps[1:]):
        predicted = count * (mos.voltage(amps, high) - mos.voltage(amps, low)) / (high - low)
        simulated = (found[high] - found[low]) / (high - low)
        outcomes.append(Outcome(f"{count}-stack drift {low:g} to {high:g} C", predicted, simulated, TOLERANCES["ztc"], "V/K",
                                note=f"{amps * 1e6:.3g} uA, stack {found[low]:.3f} V at {low:g} C"))
    return outcomes


def first_stage(sizes, table, folder, kit="sky130", corner=TYPICAL, rails=(1.5, 3.3)):
    clamp = hand.Clamp(sizes, table, corner)
    devices = sizing.devices(sizes)
    body = ["vrail vdd 0 1", "vin x 0 0", *device_lines(pick(devices, "MN1", "MP1"), {"vss": "0"})]
    control = []
    for k, rail in enumerate(rails):
        control += [f"alter vrail dc={rail:g}", f"dc vin 0 {rail:g} 1m",
                    f"meas dc v_m1_{k} when v(n1)={rail / 2:g} fall=1"]
    found = simulate(deck(corner, kit, body, control), folder, "first_stage", [f"v_m1_{k}" for k in range(len(rails))], corner.temp)
    return [Outcome(f"V_M1 at {rail:g} V", clamp.first_threshold(rail), found[f"v_m1_{k}"], TOLERANCES["v_m1"], "V")
            for k, rail in enumerate(rails)]


def ramp_margin(sizes, table, folder, kit="sky130", corner=None):
    """V_M1 - x at the rail where the hand finds the least margin on the 20 us ramp, both from ngspice."""
    corner = corner or FF_HOT
    clamp = hand.Clamp(sizes, table, corner)
    margin, rail = clamp.ramp_margin()
    devices = sizing.devices(sizes)
    at = rail / (hand.RAMP_V / hand.RAMP_S)
    body = [f"vrail vdd 0 pwl(0 0 {hand.RAMP_S:g} {hand.RAMP_V:g})", "vin xin 0 0",
            *device_lines(pick(devices, "CT", "RT", "MN1", "MP1"), {"vss": "0"}),
            *device_lines([replace(device, name=f"{device.name}_DC") for device in pick(devices, "MN1", "MP1")],
                          {"vss": "0", "vdd": "dc_rail", "x": "xin", "n1": "n1dc"}),
            f"vdc dc_rail 0 {rail:.6g}"]
    control = [f"tran 10n {at * 1.01:.4g} 0 10n", f"meas tran x_at find v(x) at={at:.6g}",
               f"dc vin 0 {rail:.6g} 1m", f"meas dc v_m1 when v(n1dc)={rail / 2:.6g} fall=1"]
    found = simulate(deck(corner, kit, body, control), folder, "ramp_margin", ("x_at", "v_m1"), corner.temp)
    return [Outcome(f"ramp margin at {corner.name}", margin, found["v_m1"] - found["x_at"], TOLERANCES["v_m1"], "V",
                    note=f"least at a {rail:.3f} V rail")]


# static path

def static_path(sizes, table, folder, kit="sky130", corners=(TYPICAL, HOT), code=hand.UNTRIMMED_CODE, sense_v=None):
    """The stack, trim string, R_H and R_S alone, swept up, read where s reaches a fixed sense voltage."""
    path = static_devices(sizing.devices(sizes))
    nets = {"vss": "0", "vdd": "rail", "g": "gate"}
    nets |= {f"trim{bit}": "rail" if level else "0" for bit, level in enumerate(trimcode.pins(code))}
    outcomes = []
    trips = {}
    for corner in corners:
        clamp = hand.Clamp(sizes, table, corner)
        level = sense_v if sense_v is not None else hand.Clamp(sizes, table, TYPICAL).trip(code)[1]
        body = ["vrail rail 0 0", "vgate gate 0 0", *device_lines(path, nets)]
        control = [f"dc vrail {SWEEP_FROM_V:g} 6 {SWEEP_STEP_V:g}", f"meas dc trip when v(s)={level:.6g} rise=1",
                   "alter vgate dc=6", f"dc vrail {SWEEP_FROM_V:g} 6 {SWEEP_STEP_V:g}", f"meas dc hold when v(s)={level:.6g} rise=1"]
        name = f"static_{corner.name}"
        found = simulate(deck(corner, kit, body, control), folder, name, ("trip", "hold"), corner.temp)
        predicted = clamp.stack_trip(level, code)
        trips[corner.name] = (predicted, found["trip"])
        outcomes.append(Outcome(f"stack trip at {corner.temp:g} C", predicted, found["trip"], TOLERANCES["stack"], "V"))
        outcomes.append(Outcome(f"stack hold at {corner.temp:g} C", clamp.stack_trip(level, code, shorted=True), found["hold"],
                                TOLERANCES["stack"], "V"))
    if len(corners) == 2:
        (cold_hand, cold_sim), (hot_hand, hot_sim) = trips[corners[0].name], trips[corners[1].name]
        span = corners[1].temp - corners[0].temp
        outcomes.append(Outcome(f"stack drift per K", (hot_hand - cold_hand) / span, (hot_sim - cold_sim) / span,
                                TOLERANCES["drift"] / span, "V/K"))
    return outcomes


def static_delay(sizes, table, folder, kit="sky130", corner=TYPICAL, code=hand.UNTRIMMED_CODE):
    """The static path with g high, its rail stepped from the operating rail to the clamp voltage."""
    figures = hand.predict(sizes, table, corner, code)
    clamp = hand.Clamp(sizes, table, corner)
    level = clamp.sense_threshold(figures["hold_v"])
    devices = sizing.devices(sizes)
    nets = {"vss": "0", "vdd": "rail", "g": "rail", "n1": "rail"}
    nets |= {f"trim{bit}": "rail" if level else "0" for bit, level in enumerate(trimcode.pins(code))}
    body = [f"vrail rail 0 pwl(0 {corner.vdd:g} 100n {corner.vdd:g} 101n {figures['clamp_v']:.6g})",
            *device_lines(static_devices(devices) + pick(devices, "MSN"), nets)]
    control = ["tran 0.2n 3u 0 0.2n", f"meas tran t_static trig at=101n targ v(s) val={level:.6g} rise=1"]
    found = simulate(deck(corner, kit, body, control), folder, "static_delay", ("t_static",), corner.temp)
    return [Outcome("static delay t_s", figures["static_delay_s"], found["t_static"], TOLERANCES["static"], "s", True)]


def trim_step(sizes, table, folder, kit="sky130", corner=TYPICAL, code=hand.UNTRIMMED_CODE):
    """The step between code and code + 1 on the static path alone."""
    path = static_devices(sizing.devices(sizes))
    clamp = hand.Clamp(sizes, table, corner)
    level = clamp.trip(code)[1]
    body = ["vrail rail 0 0", *[f"vtrim{bit} trim{bit} 0 0" for bit in range(4)],
            *device_lines(path, {"vss": "0", "vdd": "rail", "g": "0"})]
    control = []
    for k, each in enumerate((code, code + 1)):
        control += [f"alter vtrim{bit} dc={6 if level else 0}" for bit, level in enumerate(trimcode.pins(each))]
        control += [f"dc vrail {SWEEP_FROM_V:g} 6 {SWEEP_STEP_V:g}", f"meas dc trip_{k} when v(s)={level:.6g} rise=1"]
    found = simulate(deck(corner, kit, body, control), folder, "trim_step", ("trip_0", "trip_1"), corner.temp)
    predicted = clamp.stack_trip(level, code) - clamp.stack_trip(level, code + 1)
    return [Outcome(f"step code {code} to {code + 1}", predicted, found["trip_0"] - found["trip_1"], TOLERANCES["step"], "V", True)]


# big FET and the whole clamp

def big_fet(sizes, table, folder, kit="sky130", corner=TYPICAL):
    devices = sizing.devices(sizes)
    body = [f"isurge 0 vdd {hand.SURGE_A:g}", *device_lines(pick(devices, "MBIG"), {"vss": "0", "g": "vdd"})]
    volts = operating_point(corner, kit, body, folder, "big_fet", "v(vdd)")
    predicted = hand.Clamp(sizes, table, corner).clamp_voltage()
    return [Outcome("V_c at 0.5 A", predicted, volts, TOLERANCES["clamp"], "V")]


def standby(sizes, table, folder, kit="sky130", corner=TYPICAL, code=hand.UNTRIMMED_CODE):
    devices = sizing.devices(sizes)
    nets = {"vss": "0"} | {f"trim{bit}": "vdd" if level else "0" for bit, level in enumerate(trimcode.pins(code))}
    body = [f"vrail vdd 0 {corner.vdd:g}", *device_lines(devices, nets)]
    amps = operating_point(corner, kit, body, folder, "standby", "i(vrail)")
    predicted = hand.Clamp(sizes, table, corner).standby(corner.vdd, code)[0]
    return [Outcome(f"standby at {corner.vdd:g} V", predicted, -amps, TOLERANCES["standby"], "A", True)]


def trip(sizes, table, folder, kit="sky130", corner=TYPICAL, code=hand.UNTRIMMED_CODE):
    """The whole clamp on a slow ramp of the rail up and down, read at 1 uA per um of big FET."""
    devices = sizing.devices(sizes)
    nets = {"vss": "0"} | {f"trim{bit}": "vdd" if level else "0" for bit, level in enumerate(trimcode.pins(code))}
    clamp = hand.Clamp(sizes, table, corner)
    threshold = clamp.trip_current()
    body = ["vrail rail 0 pwl(0 0 100u 5 110u 5 360u 2.5)", "vsense rail vdd 0", *device_lines(devices, nets)]
    control = ["tran 100n 360u 0 200n", f"meas tran trip find v(vdd) when i(vsense)={threshold:g} rise=1",
               f"meas tran hold find v(vdd) when i(vsense)={threshold:g} fall=last"]
    found = simulate(deck(corner, kit, body, control), folder, "trip", ("trip", "hold"), corner.temp)
    return [Outcome("clamp trip, code 8", clamp.trip(code)[0], found["trip"], TOLERANCES["trip"], "V"),
            Outcome("clamp hold, code 8", clamp.hold(code)[0], found["hold"], TOLERANCES["trip"], "V")]


CHECKS = (detector, first_stage, ramp_margin, static_path, static_delay, trim_step, switch, big_fet, standby, trip, ztc_stack)


def run_all(sizes, table, folder, report=print):
    outcomes = []
    for check in CHECKS:
        started = time.monotonic()
        found = check(sizes, table, Path(folder) / check.__name__)
        outcomes += found
        report(f"compare: {check.__name__} in {time.monotonic() - started:.1f} s")
    return outcomes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="liptrim compare", description="compare the hand predictions with ngspice at tt")
    parser.add_argument("--sizes", default=str(sizing.SIZES))
    parser.add_argument("--table", default=str(hand.TABLE))
    parser.add_argument("--runs", default=str(RUNS))
    args = parser.parse_args(argv)
    try:
        outcomes = run_all(sizing.load(args.sizes), hand.Table(args.table), args.runs)
    except (hand.HandError, sizing.SizesError, spice.SpiceError, table_maker.TableError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    for outcome in outcomes:
        print(outcome.line() + (f"  ({outcome.note})" if outcome.note else ""))
    misses = [outcome for outcome in outcomes if not outcome.passed]
    print(f"compare: {len(outcomes) - len(misses)} passed, {len(misses)} missed")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
