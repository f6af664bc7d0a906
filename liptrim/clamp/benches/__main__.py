"""Clamp bench runner"""

import argparse
import os
import sys
from dataclasses import replace

from liptrim.clamp import calibrate
from liptrim.clamp import sizes as sizing
from liptrim.clamp.benches import dc, model, powerup, pulse, ramp, release, tlp, trim
from liptrim.clamp.benches.settings import BenchError, read_setting
from liptrim.kit import polytc, spice
from liptrim.kit.bisect import BisectError
from liptrim.kit.deck import DeckError
from liptrim.kit.table import HandError

# benches that run on a netlist scaled for the poly resistors' temperature coefficient; the trim analysis at
# 25 C keeps the netlist as extracted
POLY_BENCHES = ("pulse", "ramp", "trim")

BENCHES = {"pulse": pulse.pulse, "ramp": ramp.ramp, "trim": trim.trim, "steps": trim.steps, "dc": dc.dc,
           "model": model.model, "pulsed_iv": tlp.pulsed_iv, "operating_rail": release.operating_rail,
           "power_up": powerup.power_up}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m liptrim.clamp.benches", description="run a clamp bench for signoff")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--osdi", help="compiled Verilog-A model that the model bench runs beside the clamp")
    parser.add_argument("--poly", choices=("older", "combined"),
                        help="scale every res_xhigh_po body for the corner's temperature by this card's coefficients")
    args = parser.parse_args(argv)
    if args.osdi is not None and args.bench != "model":
        parser.error("--osdi is only for the model bench")
    if args.poly is not None and args.bench not in POLY_BENCHES:
        parser.error(f"--poly is only for the {', '.join(POLY_BENCHES)} benches")
    try:
        setting = read_setting()
        if args.poly is not None:
            setting = replace(polytc.scaled_setting(setting, args.poly), unscaled=setting.netlist)
        if args.bench == "model":
            model.model(setting, args.osdi, os.environ.get("SIGNOFF_PROCESS"))
        else:
            BENCHES[args.bench](setting)
    except (BenchError, BisectError, DeckError, spice.SpiceError, sizing.SizesError, calibrate.CalibrationError,
            HandError, polytc.CardError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
