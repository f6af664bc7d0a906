"""liptrim command line"""

import importlib
import sys

COMMANDS = {
    "schematic": ("liptrim.clamp.schematic", "write xschem/clamp.sch from design/clamp.sizes.toml"),
    "devices": ("liptrim.clamp.devices", "measure the device parameter table design/devices.toml with ngspice"),
    "hand": ("liptrim.clamp.hand", "print the hand predictions at every sign-off corner"),
    "compare": ("liptrim.clamp.reports.compare", "compare the hand predictions with ngspice"),
    "size": ("liptrim.clamp.size", "size the clamp in three steps over every sign-off corner"),
    "calibrate": ("liptrim.clamp.calibrate", "choose the trim code nearest 4.0 V from the trips at codes 0, 8 and 15"),
    "bench": ("liptrim.clamp.benches.__main__", "run a command bench (pulse, ramp, trim, steps, dc) for signoff"),
    "testbenches": ("liptrim.clamp.testbenches", "write the xschem testbenches tb_pulse, tb_ramp and tb_dc"),
    "tb": ("liptrim.clamp.reports.tb", "run the exported testbenches on the extracted clamp and compare them with the benches"),
}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] in ("-h", "--help", "help") or argv[0] not in COMMANDS:
        print("usage: liptrim COMMAND [ARGS]\n")
        for name, (_, about) in COMMANDS.items():
            print(f"  {name:10} {about}")
        return 0 if argv and argv[0] in ("-h", "--help", "help") else 2
    module = importlib.import_module(COMMANDS[argv[0]][0])
    return module.main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
