"""Hand equations of the clamp"""

import argparse
import math
import sys
import time

from liptrim.clamp import sizes as sizing
from liptrim.clamp import trimcode
from liptrim.kit import table as device_table
from liptrim.kit.table import (KIT, TABLE, HandError, Table, capacitance, gate_capacitance, parasitic, resistance,
                               root, segmented)

LIMITS = sizing.ROOT / "signoff" / "clamp.limits.toml"

# surge and ramp of the specification
SURGE_A = 0.5
RAMP_V = 3.3
RAMP_S = 20e-6
TRIP_A_PER_UM = 1e-6
UNTRIMMED_CODE = trimcode.UNTRIMMED_CODE

# design rules of the architecture
CLAMP_MAX_V = 5.7
CHATTER_MARGIN_V = 0.1
HOLD_MIN_V = 3.45
HOT_TRIP_MIN_V = 3.45
HOT_HOLD_MIN_V = 3.4
HOT_C = 125.0
STACK_MAX_A = 0.45e-6
SWITCH_MAX_FRACTION = 0.02


def corners(path=LIMITS):
    """The sign-off corners of the clamp's limits file, or of another."""
    return device_table.corners(path)


# the clamp

class Clamp:
    """The clamp's sizes evaluated at one corner."""

    def __init__(self, sizes, table, corner):
        self.sizes, self.table, self.corner, self.temp = sizes, table, corner, corner.temp
        self.finger = sizes["max_finger_um"]

    def device(self, entry):
        part = self.sizes[entry]
        fingers = max(1, math.ceil(part["w"] / self.finger - 1e-9))
        return self.table.mos(part["model"], round(part["w"] / fingers, 4), part["l"], self.corner.process), fingers

    def current(self, entry, vgs, body=0.0, vds=None):
        mos, fingers = self.device(entry)
        return fingers * mos.current(vgs, self.temp, body, vds)

    def voltage(self, entry, amps, body=0.0):
        mos, fingers = self.device(entry)
        return mos.voltage(amps / fingers, self.temp, body)

    def off_current(self, entry):
        mos, _ = self.device(entry)
        return mos.param("i_off_per_um", self.temp) * self.sizes[entry]["w"]

    def resistor(self, entry):
        return segmented(self.table, self.sizes[entry], self.corner, self.temp)

    # detector

    def r_t(self):
        return self.resistor("r_t")

    def c_t(self):
        return capacitance(self.table, self.sizes["c_t"], self.corner, self.temp)

    def c_x(self):
        """Load on x: the first stage's NMOS gate, off at rest, and the top half of R_T's own capacitance."""
        gate = gate_capacitance(self.table, self.sizes["stage1_n"], self.corner.process, self.temp, "off", self.finger)
        return gate + parasitic(self.table, self.sizes["r_t"], self.corner) / (2 * int(self.sizes["r_t"].get("segments", 1)))

    def c_couple(self):
        """Capacitance from x to the rail besides C_T: the first stage's PMOS, whose channel sits at the rail."""
        return gate_capacitance(self.table, self.sizes["stage1_p"], self.corner.process, self.temp, "on", self.finger)

    def share(self):
        """Part of a fast rail edge that reaches x."""
        upper = self.c_t() + self.c_couple()
        return upper / (upper + self.c_x())

    def decay(self):
        """Time constant of x, R_T with everything on x."""
        return self.r_t() * (self.c_t() + self.c_couple() + self.c_x())

    def tau(self):
        return self.r_t() * self.c_t()

    def first_threshold(self, vdd):
        """Input at which the first stage's output sits at half the rail."""
        if not vdd > 0:
            raise HandError(f"the first stage has no threshold at a rail of {vdd} V")
        half = vdd / 2

        def balance(vin):
            return self.current("stage1_n", vin, vds=half) - self.current("stage1_p", vdd - vin, vds=half)

        if balance(0.0) >= 0:
            raise HandError(f"the first stage's output can't reach half of a {vdd:.3g} V rail with its input at ground")
        return root(balance, 0.0, vdd)

    def lowest_rail(self, top=RAMP_V):
        """Lowest rail at which the first stage's output can rise to half the rail, input at ground."""
        def balance(vdd):
            return self.current("stage1_p", vdd, vds=vdd / 2) - self.current("stage1_n", 0.0, vds=vdd / 2)

        return root(balance, 1e-3, top) if balance(1e-3) < 0 else 0.0

    def ramp_margin(self, slope=RAMP_V / RAMP_S, top=RAMP_V, points=200):
        """Least of V_M1(vdd) - x over a ramp of the rail from zero, with its rail level.

        Below the stage-2 PMOS threshold nothing can lift g against its pull-down, whatever n1 does,
        so the search starts there, or where the first stage's output can first rise if that is higher.
        """
        tau = self.decay()
        mos, _ = self.device("stage2_p")
        bottom = max(self.lowest_rail(top) * 1.01, mos.threshold(self.temp))
        samples = []
        for k in range(1, points + 1):
            vdd = bottom + (top - bottom) * k / points
            time_s = vdd / slope
            x = slope * tau * (1 - math.exp(-time_s / tau))
            samples.append((self.first_threshold(vdd) - x, vdd))
        return least(samples)

    def firing_rise(self, start):
        """Rise of the rail from start that lifts x to the first stage's threshold."""
        share = self.share()
        if start > 0:
            return self.first_threshold(start) / share
        # A fast edge from a discharged rail lifts x with nearly the whole rise, so the chain fires
        # as soon as it can switch at all, unless x still trails V_M1 there.
        bottom = self.lowest_rail() * 1.01

        def excess(rise):
            return rise * share - self.first_threshold(rise)

        return bottom if excess(bottom) >= 0 else root(excess, bottom, 20.0)

    def hold_time(self, start, peak):
        """How long x stays above the first stage's threshold after the rail jumps from start to peak."""
        x_peak = (peak - start) * self.share()
        threshold = self.first_threshold(peak)
        return self.decay() * math.log(x_peak / threshold) if x_peak > threshold else 0.0

    # big FET

    def clamp_voltage(self, amps=SURGE_A):
        """Rail voltage at which the big FET, gate on the rail, carries amps."""
        mos, _ = self.device("big")
        width = self.sizes["big"]["w"]
        grid = [float(v) for v in self.table.on_volts]
        return root(lambda volts: width * mos.on_current_per_um(volts, self.temp) - amps, grid[0], grid[-1])

    def width_per_amp(self, volts):
        """Big-FET width per amp that clamps at volts, W / I = 1 / J_on(volts)."""
        mos, _ = self.device("big")
        return 1.0 / mos.on_current_per_um(volts, self.temp)

    # static path

    def trim_resistance(self, code):
        """The trim string's resistance at a code, set bits shorted."""
        if not 0 <= code <= 15:
            raise HandError(f"trim code {code} is outside 0 to 15")
        unit = resistance(self.table, self.sizes["r_lsb"], self.corner, self.temp)
        return unit * sum(2 ** bit for bit, level in enumerate(trimcode.pins(code)) if not level)

    def stack_drop(self, amps, bottom):
        """Voltage across the diode stack at amps, its lowest source at bottom."""
        count = int(self.sizes["stack"].get("count", 1))
        if count < 1:
            raise HandError("the stack needs one device or more")
        node = bottom
        for _ in range(count):
            body = 0.0 if self.sizes["stack"]["model"].startswith("p") else node
            node += self.voltage("stack", amps, body)
        return node - bottom

    def stack_trip(self, sense_v, code, shorted=False):
        """Rail at which s reaches sense_v: stack, trim string, R_H unless shorted, and R_S."""
        amps = sense_v / self.resistor("r_s")
        above = self.trim_resistance(code) + (0.0 if shorted else self.resistor("r_h"))
        return self.stack_drop(amps, sense_v + amps * above) + amps * above + sense_v

    def sense_threshold(self, rail):
        """Gate voltage at which the sense device pulls n1 low enough for the trip current, x at rest.

        The trip current (1 uA per um of big FET) first flows through stage 2, whose PMOS turns on as n1
        falls, so n1 sits one stage-2 PMOS gate drop at that current below the rail. The first stage's
        long PMOS is still in triode there and supplies less than its saturation current.
        """
        drop = self.voltage("stage2_p", self.trip_current())
        return self.voltage("sense", self.current("stage1_p", rail, vds=min(drop, rail)))

    def trip_current(self):
        return TRIP_A_PER_UM * self.sizes["big"]["w"]

    def trip(self, code=UNTRIMMED_CODE, shorted=False):
        """The static trip, solved with the sense threshold that it implies."""
        rail = 4.0
        for _ in range(50):
            sense_v = self.sense_threshold(rail)
            new = self.stack_trip(sense_v, code, shorted)
            if abs(new - rail) < 1e-6:
                break
            rail = new
        return rail, sense_v

    def hold(self, code=UNTRIMMED_CODE):
        return self.trip(code, shorted=True)

    def step(self, code=UNTRIMMED_CODE):
        _, sense_v = self.trip(code)
        return sense_v * resistance(self.table, self.sizes["r_lsb"], self.corner, self.temp) / self.resistor("r_s")

    def stack_current(self, code=UNTRIMMED_CODE):
        _, sense_v = self.trip(code)
        return sense_v / self.resistor("r_s")

    def switch_bias(self, code=UNTRIMMED_CODE):
        """Gate-source voltage and source voltage of each set trim switch at the trip, by bit."""
        rail, sense_v = self.trip(code)
        amps = sense_v / self.resistor("r_s")
        unit = resistance(self.table, self.sizes["r_lsb"], self.corner, self.temp)
        node = sense_v + amps * self.resistor("r_h")
        found = {}
        for bit, level in enumerate(trimcode.pins(code)):
            if level:
                found[bit] = (rail - node, node)
            else:
                node += amps * unit * 2 ** bit
        return found

    def switch_fraction(self, code=UNTRIMMED_CODE):
        """Worst set switch's on-resistance at the trip, as a share of R_LSB, with its bit."""
        unit = resistance(self.table, self.sizes["r_lsb"], self.corner, self.temp)
        mos, _ = self.device("trim_switch")
        found = [(mos.on_resistance(vgs, self.temp, node) / unit, bit) for bit, (vgs, node) in self.switch_bias(code).items()]
        return greatest(found) if found else (0.0, None)

    def feed(self, rail, bottom, code=UNTRIMMED_CODE, shorted=False):
        """Current down the stack and the trim string with the node below them held at bottom."""
        above = self.trim_resistance(code) + (0.0 if shorted else self.resistor("r_h"))

        def excess(amps):
            return self.stack_drop(amps, bottom + amps * above) + amps * above + bottom - rail

        return root(excess, 1e-15, max(rail - bottom, 1e-3) / above)

    def standby(self, rail, code=UNTRIMMED_CODE, shorted=False):
        """Rail current at rest: the string, the sense device at s, and the off devices, with the string's share."""
        total = self.trim_resistance(code) + (0.0 if shorted else self.resistor("r_h")) + self.resistor("r_s")

        def excess(amps):
            return self.stack_drop(amps, amps * total) + amps * total - rail

        string = root(excess, 1e-15, rail / total)
        sense = self.current("sense", string * self.resistor("r_s"))
        leaks = sum(self.off_current(entry) for entry in ("big", "stage1_n", "stage2_p"))
        return string + sense + leaks, string


def least(samples):
    """The (value, where) pair with the smallest value; the first one listed on a tie."""
    if not samples:
        raise HandError("nothing to pick from")
    return min(samples, key=lambda pair: pair[0])


def greatest(samples):
    if not samples:
        raise HandError("nothing to pick from")
    return max(samples, key=lambda pair: pair[0])


# design rules

def findings(figures):
    """The architecture's design rules that one corner's predictions break."""
    found = []
    if figures["ramp_margin_v"] <= 0:
        found.append(f"ramp margin {figures['ramp_margin_v']:.3f} V: a power-up ramp fires the detector")
    if figures["handover_s"] <= figures["static_delay_s"]:
        found.append(f"handover {figures['handover_s'] * 1e9:.0f} ns is not longer than the static delay")
    if figures["clamp_v"] >= CLAMP_MAX_V:
        found.append(f"clamp voltage {figures['clamp_v']:.3f} V at 0.5 A reaches {CLAMP_MAX_V} V")
    if figures["clamp_v"] <= figures["hold_v"] + CHATTER_MARGIN_V:
        found.append(f"clamp voltage {figures['clamp_v']:.3f} V is within {CHATTER_MARGIN_V} V of the hold, so it chatters")
    if figures["hold_v"] < HOLD_MIN_V:
        found.append(f"hold {figures['hold_v']:.3f} V is below {HOLD_MIN_V} V")
    if figures["stack_a"] > STACK_MAX_A:
        found.append(f"stack current {figures['stack_a'] * 1e6:.3f} uA at the trip is over {STACK_MAX_A * 1e6:.2f} uA")
    if figures["switch_fraction"] >= SWITCH_MAX_FRACTION:
        found.append(f"trim switch at {figures['switch_fraction'] * 100:.2f}% of R_LSB is not below {SWITCH_MAX_FRACTION * 100:g}%")
    if figures["temp"] >= HOT_C and figures["trip_v"] < HOT_TRIP_MIN_V:
        found.append(f"trip {figures['trip_v']:.3f} V at {figures['temp']:g} C is below {HOT_TRIP_MIN_V} V")
    if figures["temp"] >= HOT_C and figures["hold_v"] < HOT_HOLD_MIN_V:
        found.append(f"hold {figures['hold_v']:.3f} V at {figures['temp']:g} C is below {HOT_HOLD_MIN_V} V")
    return found


def predict(sizes, table, corner, code=UNTRIMMED_CODE):
    """Every hand figure of the clamp at one corner."""
    clamp = Clamp(sizes, table, corner)
    clamp_v = clamp.clamp_voltage()
    trip_v, sense_v = clamp.trip(code)
    hold_v, _ = clamp.hold(code)
    margin, margin_at = clamp.ramp_margin()
    standby, string = clamp.standby(corner.vdd, code)
    fraction, bit = clamp.switch_fraction(code)
    stack_a = sense_v / clamp.resistor("r_s")

    # static path delay: charge s from rest to its hold threshold with the string's surplus current
    # at the plateau, g high, taken halfway
    hold_sense = clamp.sense_threshold(hold_v)
    rest = string * clamp.resistor("r_s")
    node_c = (gate_capacitance(table, sizes["sense"], corner.process, corner.temp, "on", clamp.finger)
              + parasitic(table, sizes["r_s"], corner) / (2 * int(sizes["r_s"].get("segments", 1))))
    halfway = (rest + hold_sense) / 2
    surplus = clamp.feed(clamp_v, halfway, code, shorted=True) - halfway / clamp.resistor("r_s")
    static_delay = node_c * max(hold_sense - rest, 0.0) / surplus if surplus > 0 else math.inf
    return {
        "corner": corner.name, "temp": corner.temp, "code": code,
        "tau_s": clamp.tau(), "r_t_ohm": clamp.r_t(), "c_t_f": clamp.c_t(), "c_x_f": clamp.c_x(),
        "v_m1_v": clamp.first_threshold(corner.vdd), "ramp_margin_v": margin, "ramp_margin_at_v": margin_at,
        "firing_rise_v": clamp.firing_rise(corner.vdd), "firing_rise_cold_v": clamp.firing_rise(0.0),
        "handover_s": clamp.hold_time(corner.vdd, clamp_v), "static_delay_s": static_delay,
        "clamp_v": clamp_v, "um_per_a": clamp.width_per_amp(CLAMP_MAX_V),
        "trip_v": trip_v, "hold_v": hold_v, "sense_v": sense_v, "stack_a": stack_a,
        "step_v": clamp.step(code), "standby_a": standby, "string_a": string,
        "switch_fraction": fraction, "switch_bit": bit,
    }


COLUMNS = (("tau_s", "tau ns", 1e9, ".1f"), ("v_m1_v", "V_M1 V", 1, ".3f"), ("ramp_margin_v", "ramp mgn V", 1, ".3f"),
           ("firing_rise_v", "fire dV", 1, ".3f"), ("handover_s", "hold ns", 1e9, ".0f"), ("static_delay_s", "t_s ns", 1e9, ".1f"),
           ("clamp_v", "V_c V", 1, ".3f"), ("um_per_a", "um/A@5.7", 1, ".0f"), ("trip_v", "trip V", 1, ".3f"),
           ("hold_v", "hold V", 1, ".3f"), ("sense_v", "V_s,t V", 1, ".3f"), ("stack_a", "I_t uA", 1e6, ".3f"),
           ("step_v", "step mV", 1e3, ".1f"), ("standby_a", "I_sb uA", 1e6, ".3f"), ("switch_fraction", "R_sw %", 100, ".2f"))


def table_lines(results):
    lines = [f"{'corner':<12}" + "".join(f"{title:>11}" for _, title, _, _ in COLUMNS)]
    for figures in results:
        lines.append(f"{figures['corner']:<12}" + "".join(f"{figures[key] * scale:>11{form}}" for key, _, scale, form in COLUMNS))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="liptrim hand", description="print the hand predictions at every sign-off corner")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--sizes", default=str(sizing.SIZES))
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--code", type=int, default=UNTRIMMED_CODE)
    args = parser.parse_args(argv)
    try:
        if args.kit != KIT:
            raise HandError(f"kit {args.kit!r} is not on this machine; the hand equations take {KIT!r}")
        sizes, table = sizing.load(args.sizes), Table(args.table)
        results = []
        for corner in corners(args.limits):
            started = time.monotonic()
            results.append(predict(sizes, table, corner, args.code))
            print(f"hand: {corner.name} ({corner.process}, res {corner.res}, {corner.temp:g} C) in {time.monotonic() - started:.2f} s")
    except (HandError, sizing.SizesError) as error:
        print(f"hand: {error}", file=sys.stderr)
        return 1

    # print the predictions and the rules they break
    print(f"hand: code {args.code}, table {args.table}")
    print("\n".join(table_lines(results)))
    broken = [(figures["corner"], text) for figures in results for text in findings(figures)]
    for corner, text in broken:
        print(f"hand: {corner}: {text}")
    print(f"hand: {len(broken)} design rule(s) broken over {len(results)} corners")
    return 0


if __name__ == "__main__":
    sys.exit(main())
