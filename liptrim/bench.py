"""Clamp command benches"""

import argparse
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from liptrim import sizes as sizing
from liptrim import spice

# shape the surge
DELAY_S = 100e-9
SURGE_A = 0.5
RISE_S = 10e-9
WIDTH_S = 1e-6
FALL_S = 10e-9
LOAD_F = 100e-12
PRECHARGE_OHM = 10e3
RECOVERY_S = 20e-6
FIRING_S = 50e-9

# shape the slow ramp for trip and hold
RAMP_TOP_V = 5.0
RAMP_UP_S = 100e-6
RAMP_DWELL_S = 10e-6
RAMP_BOTTOM_V = 2.5
RAMP_DOWN_S = 250e-6
AMPS_PER_UM = 1e-6

# A clamp whose hold voltage is near or below the rail stays latched on a real supply, but the
# 10 kOhm source of run A cannot keep it on. Recovery is therefore reported only above this hold.
HOLD_MIN_V = 3.45

# Apply the reset code until the calibrator exists.
RESET_CODE = 8

DISCHARGED_V = 0.1
PRECHARGED_V = 0.1
MEASURES = ("start_a", "peak_a", "gate_min", "recovered", "start_b", "peak_b", "trip_up", "hold")
RUNS = 3


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setting:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    temp: float
    vdd: float


def read_setting(environ=os.environ):
    """The run that signoff describes in its SIGNOFF_* variables."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    if missing := [name for name in names if not environ.get(name)]:
        raise BenchError(f"{', '.join(missing)} not set")
    numbers = {}
    for name in ("SIGNOFF_TEMP", "SIGNOFF_VDD"):
        try:
            numbers[name] = float(environ[name])
        except ValueError:
            raise BenchError(f"{name} is not a number: {environ[name]!r}") from None
    found = Setting(Path(environ["SIGNOFF_HEADER"]).resolve(), Path(environ["SIGNOFF_NETLIST"]).resolve(),
                    Path(environ["SIGNOFF_DIR"]).resolve(), environ["SIGNOFF_CORNER"], numbers["SIGNOFF_TEMP"],
                    numbers["SIGNOFF_VDD"])

    # check the inputs before ngspice sees them
    if not found.header.is_file():
        raise BenchError(f"no corner header at {found.header}")
    if not found.netlist.is_file():
        raise BenchError(f"no clamp netlist at {found.netlist}")
    if not any(line.split()[:2] == [".subckt", "clamp"] for line in found.netlist.read_text().lower().splitlines()):
        raise BenchError(f"{found.netlist} holds no .subckt clamp")
    return found


def threshold_amps(sizes):
    """Rail current that counts as the clamp conducting, scaled to the big FET."""
    try:
        width = sizes["big"]["w"]
    except (KeyError, TypeError):
        raise BenchError("the sizes have no [big] w") from None
    return width * AMPS_PER_UM


def trim_lines(code):
    """Ties each trim pin to the clamp's vdd when its bit is set, else to ground."""
    if not 0 <= code < 16:
        raise BenchError(f"trim code {code} is outside 0 to 15")
    return [f"vtrim{bit} trim{bit} {'vdd' if code >> bit & 1 else '0'} 0" for bit in range(4)]


def _number(value):
    return f"{value:.6g}"


def deck(setting, threshold, code=RESET_CODE):
    plateau = DELAY_S + RISE_S
    surge_end = plateau + WIDTH_S + FALL_S
    recovery = surge_end + RECOVERY_S
    ramp = (f"0 0 {_number(RAMP_UP_S)} {_number(RAMP_TOP_V)} {_number(RAMP_UP_S + RAMP_DWELL_S)} {_number(RAMP_TOP_V)} "
            f"{_number(RAMP_UP_S + RAMP_DWELL_S + RAMP_DOWN_S)} {_number(RAMP_BOTTOM_V)}")
    pulse = f"{_number(DELAY_S)} {_number(RISE_S)} {_number(FALL_S)} {_number(WIDTH_S)} 1"
    lines = [
        "* pulse bench of the rail clamp",
        f'.include "{setting.header}"',
        f'.include "{setting.netlist}"',
        "* At the default trtol the firing edge is stepped over and the peak reads up to 0.7 V low.",
        "* KLU runs the extracted netlist about 2.5 times faster than the default solver.",
        "* Gmin stepping found a false operating point (s at -1.3 V) at ss_cold, so source stepping is used.",
        ".option trtol=0.2 noinit klu gminsteps=0",
        "",
        "* clamp and its trim pins",
        "xdut vdd 0 trim0 trim1 trim2 trim3 clamp",
        *trim_lines(code),
        "vsense rail vdd 0",
        "",
        "* surge and load",
        f"isurge 0 rail pulse(0 {_number(SURGE_A)} {pulse})",
        f"cload rail 0 {_number(LOAD_F)}",
        "",
        "* precharge source",
        f"rprecharge rail supply {_number(PRECHARGE_OHM)}",
        "vsupply supply 0 {vdd}",
        "",
        "* The ramp source stays open until run C, where it is made stiff by altering rforce.",
        "rforce rail force 1e12",
        f"vforce force 0 pwl({ramp})",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* run A from the precharged rail",
        f"tran 1n {_number(recovery + 1e-6)} 0 50n",
        f"meas tran start_a find v(vdd) at={_number(DELAY_S / 2)}",
        "meas tran peak_a max v(vdd)",
        f"meas tran gate_min min v(xdut.g) from={_number(plateau + FIRING_S)} to={_number(plateau + WIDTH_S)}",
        f"meas tran recovered find v(vdd) at={_number(recovery)}",
        "",
        "* run B from 0 V",
        "alter vsupply dc=0",
        f"tran 1n {_number(recovery + 1e-6)} 0 50n",
        f"meas tran start_b find v(vdd) at={_number(DELAY_S / 2)}",
        "meas tran peak_b max v(vdd)",
        "",
        "* run C on the stiff ramp",
        f"alter @isurge[pulse] = [ 0 0 {pulse} ]",
        "alter rforce 1m",
        f"tran 100n {_number(RAMP_UP_S + RAMP_DWELL_S + RAMP_DOWN_S)} 0 200n",
        f"meas tran trip_up find v(vdd) when i(vsense)={_number(threshold)} rise=1",
        f"meas tran hold find v(vdd) when i(vsense)={_number(threshold)} fall=last",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check_analyses(text, temp):
    """Every run must have been simulated, each at the corner's temperature."""
    found = spice.temperatures(text)
    if len(found) != RUNS:
        raise BenchError(f"the log shows {len(found)} analyses, not {RUNS}")
    if wrong := [value for value in found if abs(value - temp) > 0.01]:
        raise BenchError(f"an analysis ran at {wrong[0]:g} C, not {temp:g} C")


def check_runs(measured, vdd):
    """Each run must start where it claims to, or its peak belongs to another case."""
    # A clamp that conducts at or below vdd settles lower, and its peak would not be the precharged case.
    # The 0.1 V allowed is 10 uA through the 10 kOhm, the most that the ramp row lets the clamp draw.
    if abs(measured["start_a"] - vdd) > PRECHARGED_V:
        raise BenchError(f"run A started at {measured['start_a']:.3g} V, not from the rail precharged to {vdd:g} V")
    if abs(measured["start_b"]) > DISCHARGED_V:
        raise BenchError(f"run B started at {measured['start_b']:.3g} V, not from a discharged rail")


def figure_lines(measured):
    """The lines for signoff, peak_v from run A and then run B."""
    lines = [
        f"peak_v = {_number(measured['peak_a'])}",
        f"peak_v = {_number(measured['peak_b'])}",
        f"gate_min_v = {_number(measured['gate_min'])}",
        f"trip_up_v = {_number(measured['trip_up'])}",
        f"hold_v = {_number(measured['hold'])}",
    ]
    if measured["hold"] >= HOLD_MIN_V:
        lines.append(f"recovered_v = {_number(measured['recovered'])}")
    else:
        lines.append(f"recovered_v is withheld because the clamp holds down to {measured['hold']:.3f} V, "
                     f"below {HOLD_MIN_V} V, and would stay latched on a real supply")
    return lines


def pulse(setting):
    started = time.monotonic()
    threshold = threshold_amps(sizing.load())
    print(f"pulse: trim code {RESET_CODE} (trim3 set), the reset code, as no calibrator exists yet")
    print(f"pulse: corner {setting.corner} at {setting.temp:g} C, hold and trip at {threshold * 1e3:.3g} mA, log in {setting.folder / 'pulse.log'}")

    # simulate the three runs in one ngspice process
    text = spice.run(deck(setting, threshold), setting.folder, "pulse")
    measured = spice.measures(text, MEASURES)
    check_analyses(text, setting.temp)
    check_runs(measured, setting.vdd)

    # print the figures
    for line in figure_lines(measured):
        print(line)
    print(f"pulse: done in {time.monotonic() - started:.1f} s")


BENCHES = {"pulse": pulse}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m liptrim.bench", description="run a clamp bench for signoff")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        BENCHES[args.bench](read_setting())
    except (BenchError, spice.SpiceError, sizing.SizesError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
