"""Clamp device geometries for the parameter table"""

import argparse
import sys
from pathlib import Path

from liptrim.clamp import sizes as sizing
from liptrim.kit import devices, spice

STACK_W_UM = 0.42
STACK_LENGTHS_UM = (2.0, 4.0, 8.0, 12.0, 16.0, 20.0)


def geometries(sizes):
    """Every MOS geometry that the clamp draws, one finger each."""
    found = {(device.model, device.w, device.l) for device in sizing.devices(sizes) if device.model in devices.MOS_MODELS}
    return sorted(found)


def stack_candidates():
    """The stack devices among which the optimiser's hand seed chooses."""
    return sorted((model, STACK_W_UM, length) for model in devices.MOS_MODELS for length in STACK_LENGTHS_UM)


def generate(kit, sizes_paths, folder, processes=devices.PROCESSES, passives=devices.PASSIVES, report=print):
    """The table for every geometry of the given sizes files and every stack candidate."""
    everything = [sizing.load(path) for path in sizes_paths]
    shapes = set(stack_candidates()).union(*(geometries(sizes) for sizes in everything))
    widths = {device.w for sizes in everything for device in sizing.devices(sizes) if device.model == "res_xhigh_po"}
    source = " and ".join(str(devices.shown(path)) for path in sizes_paths)
    return devices.generate(kit, shapes, widths, source, folder, processes, passives, report)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="liptrim devices", description="measure the device parameter table with ngspice")
    parser.add_argument("--kit", default=devices.KIT)
    parser.add_argument("--sizes", nargs="+", default=[str(sizing.START), str(sizing.SIZES)],
                        help="sizes files whose geometries the table covers")
    parser.add_argument("--out", default=str(devices.TABLE))
    parser.add_argument("--runs", default=str(devices.RUNS), help="run folder")
    args = parser.parse_args(argv)
    try:
        text = generate(args.kit, args.sizes, args.runs)
    except (devices.TableError, spice.SpiceError, sizing.SizesError) as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"devices: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
