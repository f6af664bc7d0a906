# liptrim

liptrim sizes, trims, lays out and signs off an overvoltage clamp for the storage rail of an energy harvester, in the SKY130 5 V devices. The clamp shunts the rail to ground on a fast surge (an RC detector driving an even inverter chain and a big NMOS) and whenever the rail creeps above its trip point (a diode stack with a 4-bit trim string). The trip is set to 4.0 V once, at 25 C.

The schematic, its netlist and the layout are all generated from `design/clamp.sizes.toml`, so the three cannot drift apart. The present sizes are hand estimates for a first cut, and the optimiser will replace them.

## Setting up

The machine must have Python 3.11, xschem, Magic, ngspice and the SKY130 PDK under `$PDK_ROOT`. The project also needs `signoff`, the machine's sign-off command, which judges the extracted layout against the specification in `signoff/clamp.limits.toml`. Only a run whose last line reads `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, and the design is not signed off.

On a fresh machine, from the project's root, this command builds the netlist and the layout from source and runs the sign-off:

    make signoff

This command installs the test runner and passes the tests:

    python3 -m pip install --no-cache-dir pytest && make test

`.ci/run` does both, prints `signoff/pending` and the sign-off's wall time, and fails when the sign-off fails.

## Flow

| step | command | output |
|---|---|---|
| schematic | `make schematic` | `xschem/clamp.sch`, typed out by `liptrim.schematic` from the sizes |
| netlist | `make netlist` | `build/cells/clamp.spice`, exported by xschem in batch |
| layout | `make layout` | `build/gds/clamp.gds`, from Magic's device generators and `layout/clamp.py` |
| sign-off | `make signoff` | `build/signoff/clamp/report.json` |
| worst figures | `python3 -m liptrim.report` | the worst figure and corner of every row |

Nothing under `build/` is committed. The specification is locked in `../shared/lock`, and `make lock` copies it into the project.

## Benches

The `pulse` bench (`liptrim/bench.py`) is a command bench. signoff runs it once for each corner on the extracted netlist. It drives 0.5 A into the rail and 100 pF (10 ns rise, 1 us width, 10 ns fall), once with the rail precharged to 3.3 V through 10 kOhm and once from 0 V, and prints both peaks. It also measures the hold voltage on a slowly falling rail and prints the rail 20 us after the surge (`recovered_v`) only when the hold voltage is 3.45 V or more, because a clamp that holds below the operating rail stays latched on a real storage capacitor even though the 10 kOhm source lets it release in the bench.

Until the calibrator exists, every bench applies the reset code 8 (bit 3 set).

## Open items

`signoff/pending` lists every row that is not met and every part of the specification that is not built yet. No release is made while it holds a row.
