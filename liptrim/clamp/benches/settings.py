"""Clamp bench settings"""

import os
from dataclasses import dataclass
from pathlib import Path

from liptrim.clamp import trimcode
from liptrim.clamp.decks import macro_lines
from liptrim.kit import spice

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

# Run A powers its rail up from 0 V through the precharge resistor rather than solving the operating
# point at vdd. There Newton can settle on a false state in which an xhigh_po body segment holds over
# 100 V, where the kit's voltage coefficient makes its resistance negative (tt mismatch samples 138 and 167).
PRECHARGE_UP_S = 20e-6
PRECHARGE_SETTLE_S = 10e-6
AMPS_PER_UM = 1e-6

# The code of the untrimmed trip, applied too where the calibrator refuses
RESET_CODE = trimcode.UNTRIMMED_CODE

DISCHARGED_V = 0.1
PRECHARGED_V = 0.1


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
    # the netlist as extracted, where the netlist above is a copy scaled for the corner's temperature
    unscaled: Path | None = None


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
    return macro_lines("clamp.sp.j2", "tied", trimcode.pins(code))


def _number(value):
    return f"{value:.6g}"


def check_analyses(text, temp, runs):
    """Every run must have been simulated, each at the corner's temperature."""
    found = spice.temperatures(text)
    if len(found) != runs:
        raise BenchError(f"the log shows {len(found)} analyses, not {runs}")
    if wrong := [value for value in found if abs(value - temp) > 0.01]:
        raise BenchError(f"an analysis ran at {wrong[0]:g} C, not {temp:g} C")


# shape the power-up ramp
POWER_UP_S = 20e-6
POWER_HOLD_S = 20e-6
POWER_UP_CODE = 0
REACHED_V = 1e-3

# sweep the rail for characterisation
SWEEP_TOP_V = 10.0
SWEEP_STEP_V = 0.01
SWEEP_POINTS_V = (3.3, 5.0, 10.0)
SWEEP_FILE = "sweep.dat"
SWEEP_NETS = ("x", "n1", "g", "s")
RAIL_MARGIN_V = 0.5
MODEL_DEVICE = "msky130_fd_pr__nfet_g5v0d10v5"

# The rail climbs at 10 V/s, so the rail capacitance draws about 45 pA, 1e-4 of the leakage at 3.3 V.
# Ramps from 0.1 s to 10 s give the same crossings to 0.1 mV at tt.
SWEEP_RAMP_S = 1.0
