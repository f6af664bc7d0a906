# liptrim

liptrim sizes, trims, lays out and signs off an overvoltage clamp for the storage rail of an energy harvester, in the SKY130 5 V devices. The clamp shunts the rail to ground on a fast surge (an RC detector driving an even inverter chain and a big NMOS) and whenever the rail creeps above its trip point (a diode stack with a 4-bit trim string). The trip is set to 4.0 V once, at 25 C.

The schematic, its netlist and the layout are all generated from `design/clamp.sizes.toml`, so the three cannot drift apart. The sizes file is written by the three-step optimiser, `liptrim size`.

## Setting up

The machine must have Python 3.11, xschem, Magic, ngspice, OpenVAF and the SKY130 PDK under `$PDK_ROOT`. The project also needs `signoff`, the machine's sign-off command, which judges the extracted layout against the specification in `signoff/clamp.limits.toml`. Only a run whose last line reads `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, and the design is not signed off.

Every Python step of the project runs from the project's root in its own virtual environment, `.venv/`, which the Makefile makes from the dependencies and the test extra in `pyproject.toml`, with the machine's Python 3.11 (`python3.11` on your PATH, or give `BASE_PYTHON=`). The system's `python3` may be a newer, externally managed interpreter, and it is not used. `rm -rf build` leaves `.venv/` in place, and a change of `pyproject.toml` makes it anew. The package itself is not installed, so the `liptrim` commands named below run as `.venv/bin/python -m liptrim.cli COMMAND`, as the Makefile's targets do.

On a fresh machine, from the project's root, this command builds the netlist and the layout from source and runs the sign-off:

    make signoff

This command passes the tests:

    make test

`.ci/run` does both, runs the optimiser's short check (`make size-check`), and after the sign-off runs `make tb`, `make characterise`, `make veriloga` and `make veriloga-check`. It prints `signoff/pending` and each step's wall time, and fails when the sign-off or any of those steps fails. One run of the whole job on a fresh clone of the commit that planted the faults, held to two cores with `taskset -c 0,1` and with an empty HOME, took 1,391 s: the tests 146 s (with the virtual environment), `make size-check` 433 s, the build and `make guard-check` a few seconds, `signoff run` 733 s (330 s of benches and 402 s for the ten faults), `make tb` 22 s and `make characterise` 54 s. `make mc` was running on the other six cores at the time.

## Flow

| step | command | output |
|---|---|---|
| device table | `make devices` | `design/devices.toml`, measured by `liptrim.devices` with ngspice |
| hand predictions | `make hand` | the hand figures at every sign-off corner, and the design rules they break |
| hand against ngspice | `make compare` | each hand figure beside a small ngspice run at `tt` |
| sizing | `make size` | `design/clamp.sizes.toml` and `doc/sizing.rst` from `liptrim size`, then the schematic and the device table for the new sizes |
| short sizing check | `make size-check` | the same with two trials a step, under `build/size-check/` |
| schematic | `make schematic` | `xschem/clamp.sch`, typed out by `liptrim.schematic` from the sizes |
| testbenches | `make testbenches` | `xschem/tb_pulse.sch`, `tb_ramp.sch` and `tb_dc.sch`, typed out by `liptrim.testbenches` from the bench settings and the sizes |
| netlist | `make netlist` | `build/cells/clamp.spice`, exported by xschem in batch |
| layout | `make layout` | `build/gds/clamp.gds`, from Magic's device generators and `layout/clamp.py` |
| guard rings | `make guard-check` | `layout/guard.py` on the built GDS: every device in a closed, contacted ring of its body's type, tied to its net |
| sign-off | `make signoff` | `build/signoff/clamp/report.json`, and the table of every row in `build/signoff/clamp/spec/table.md` |
| second simulation | `make tb` | the three testbenches exported to `build/tb/`, run at `tt` on the sign-off's extracted netlist and compared with the command benches |
| characterisation | `make characterise` | the DC sweep and the trip at every code at `tt`, `ss` and `ff` and three temperatures, the pulsed I-V, the highest operating rail and the shortest safe power-up, each under `build/signoff/characterise.sim.BENCH/spec/`, with the worst corners and two cross-checks from `liptrim.characterise` (`doc/characterisation.rst`) |
| Verilog-A model | `make veriloga` | `build/views/clamp.osdi`, compiled by OpenVAF from `views/clamp.va` |
| model fit | `make veriloga-fit` | `views/clamp_va.csv` from the extracted clamp at five cases, and `views/clamp.va` fitted to it, outside CI |
| model check | `make veriloga-check` | the model regenerated from the table and compared with the extracted clamp on the same decks (`doc/veriloga.rst`) |
| mismatch | `make mc` | the trim bench on 500 and the pulse bench on 200 `tt` samples, outside CI, and `doc/mc.rst` from `liptrim.mc` |

Nothing under `build/` is committed. The specification is locked in `../shared/lock`, and `make lock` copies it into the project.

## Hand equations

The hand equations in `liptrim/hand.py` read their device parameters from `design/devices.toml`, which `make devices` measures and writes. For each MOS geometry that the clamp draws, at the five process corners and at -40, 25 and 125 C, ngspice sweeps one diode-connected finger from 0 to 6 V. The threshold, slope factor, current factor and mobility term are fitted to the EKV law between 1 nA and 300 uA per square, and the table also holds the on-state current from 3 to 6 V, the off current at 3.3 V, the gate capacitance, the body effect, the channel resistance at two gate drives and the zero-TC point. Resistors and the MIM capacitor are measured at the nominal, high and low passive corners. Rerun `make devices` whenever a device geometry changes, because the hand equations refuse a geometry that the table lacks.

`make hand` prints, for the sizes in `design/clamp.sizes.toml`, the figures below at every corner of `signoff/clamp.limits.toml`, followed by every design rule of the architecture that a corner breaks.

| column | meaning |
|---|---|
| tau | `R_T * C_T` |
| V_M1 | input threshold of the first stage at the corner's rail (output at half the rail) |
| ramp mgn | least of `V_M1(vdd) - x` over the 20 us power-up ramp |
| fire dV | rail rise from the powered rail that fires the detector |
| hold | how long the detector holds `x` above `V_M1` when the rail rises to `V_c` |
| t_s | static path delay: time for `s` to reach its hold threshold on the plateau |
| V_c, um/A@5.7 | clamp voltage at 0.5 A, and the big-FET width per amp that clamps at 5.7 V |
| trip, hold, V_s,t, I_t | static trip and hold at code 8, the sense threshold and the stack current at the trip |
| step | trim step at code 8 |
| I_sb | standby rail current at 3.3 V |
| R_sw | largest set trim switch's resistance at the trip, as a share of `R_LSB` |

`make compare` runs small ngspice decks at `tt` (and the ramp margin at `ff_hot`) and prints each hand figure beside the simulated one, with the tolerance and its reason in `liptrim/compare.py`. The same comparisons run in the tests.

Note that ngspice ignores the temperature coefficients of `res_xhigh_po`. The kit models its body as a resistor whose value depends on its own voltage, which ngspice turns into a behavioural source without the model's `tc1` and `tc2`. Every simulation here, the sign-off's included, therefore sees a poly resistance that does not change with temperature, while the kit's model card gives about -0.25% per K.

## Sizing

`liptrim size` runs the three steps of the reference's optimisation (section 4.4 of *Power-Rail EOS Protection Circuit Simulation*) in order, each from the best sizes of the step before.

| step | knobs |
|---|---|
| `rc` | length of `R_T`, side of the square `C_T` |
| `big` | big-FET fingers of 20 um, and the fingers of the stage-2 PMOS that drives its gate |
| `leakage` | stack device kind, count and length, lengths of `R_S`, `R_LSB` and `R_H`, length of the sense device |

Each step first scores the present sizes and the hand seed from `liptrim.hand`, then the trials that optuna's TPE sampler proposes (seed 1 for the first step, one more for each step after it, 30 trials a step unless `--trials` says otherwise). Every trial is typed out as a schematic, netlisted by xschem and simulated by ngspice at all 13 sign-off corners in two waves, one ngspice process per corner and one thread each, with `--jobs` processes at once (all the cores the job may use, by default). The first wave reads the trips at codes 8, 0 and 15 on a slow ramp at the 25 C corners and chooses each corner's code as the calibrator will. The second wave runs at every corner with that code (a corner at -40 C or 125 C takes its process's code): the surge from 3.3 V and from 0 V, the 20 us power-up ramp at code 0 and at the trimmed code, and the trip and hold on the slow ramp, at code 8 too. The run folders are under `build/size/`.

A trial's score is ten times the sum of how far each rule's worst corner lies past its limit (in the rule's own scale), twice that for the stretch rule, plus the step's aim: a low surge peak for `rc` and `big`, with a low power-up current or a small big FET, and a low standby current with 0.15 V of trim reach to spare for `leakage`. The rules are those of the architecture and the specification:

| rule | limit | corners |
|---|---|---|
| surge peak, from 3.3 V and from 0 V | 5.7 V max | all |
| rail on the 0.5 A plateau | 5.7 V max | all |
| plateau above the hold voltage | 0.1 V min | all |
| rail 20 us after the surge | 3.2 V min | all |
| hold voltage, trimmed and at code 8 | 3.45 V min | all |
| trip and hold at 125 C with the 25 C code | 3.45 V and 3.4 V min | 125 C |
| power-up current | 10 uA max | all |
| trimmed trip from 4.0 V | 0.07 V max | 25 C |
| mean trim step | 0.1 V max | 25 C |
| standby current at 3.3 V, trimmed | 1 uA max | 25 C |
| untrimmed trip from the typical one (drift flag) | 0.5 V max | `tt`, `ff`, `ss`, `fs`, `sf` |
| trimmed trip (stretch) | 3.6 V min | -40 C and 125 C |

When any of `tt`, `ff`, `ss`, `fs` and `sf` has an untrimmed trip at 25 C more than 0.5 V from the typical one, the run names it as needing a redesign and exits with status 1, unless you give `--allow-flag`. It writes the best sizes to `design/clamp.sizes.toml` and the figures at every corner to `doc/sizing.rst`, both marked as generated. `make size` then types out the schematic and remeasures the device table, and you must then run `make update-views` after the layout, because the LEF follows the layout. CI runs `make size-check`, which scores only the present sizes and the hand seeds.

## Benches

Every command bench that needs a trimmed clamp first trims it at 25 C, as a part is trimmed once in test (see Calibrator below), and then runs at the corner's own temperature with that code. The `pulse` bench (`liptrim/bench.py`) is a command bench. signoff runs it once for each corner on the extracted netlist, at the calibrated code, which it prints as `code`. It drives 0.5 A into the rail and 100 pF (10 ns rise, 1 us width, 10 ns fall), once with the rail precharged to 3.3 V through 10 kOhm and once from 0 V, and prints both peaks. It also measures the hold voltage on a slowly falling rail and prints the rail 20 us after the surge (`recovered_v`) only when the hold voltage is 3.45 V or more, because a clamp that holds below the operating rail stays latched on a real storage capacitor even though the 10 kOhm source lets it release in the bench.

The bench prints `gate_min_v`, the lowest gate voltage over the plateau, only where the extracted netlist names the net `g`. A layout that does not match the schematic is extracted with only its ports named, and the bench then withholds `gate_min_v` with a message and still prints both peaks, so that a layout fault fails `pulse_peak` instead of crashing the run. A surge run stops once the rail passes 6.3 V, above the 6.0 V row, and its `peak_v` is then where it stopped, with a message, and the plateau figures of a stopped run A are withheld. The kit's models have no junction breakdown, and with the big FET at a quarter of its width ngspice crawled for minutes with the rail near 6.5 V, at `tt` with no end in 10 minutes. No run of the real clamp reaches the stop, so its figures are the same as without it.

Run A does not trust the operating point at the precharged rail. It starts from 0 V, ramps the precharge supply up to 3.3 V in 20 us, lets the rail settle for 10 us and only then applies the surge, and the bench refuses a run whose rail is more than 0.1 V from 0 V at the start. With the operating point solved at the precharged rail, mismatch samples 138 and 167 of a 200-sample draw at `tt` settled on false solutions, with the rail near 1 V and two segments of one poly resistor carrying 158 V to 266 V across their bodies, where the kit's voltage coefficient makes the resistance negative. `make mc` runs the pulse bench on the same 200 samples outside CI (`signoff sim signoff/clamp.toml pulse --corner tt --samples 200`). The optimiser's pulse run starts the same way.

The `ramp` bench powers the rail up from 0 V to 3.3 V in 20 us and holds it for 20 us, first with the trim pins at code 0 and then at the calibrated code, in one ngspice process. It prints the calibrated `code`, then `peak_a`, the largest current into `vdd`, for each code in that order, and `settled_a`, the current at the end of the hold. Code 0 is the power-up code: the trim pins must be held there until the calibrated code is loaded, because code 8 gives a part trimmed to a low code a trip well below its own. The bench refuses a run whose rail is more than 1 mV from 0 V at the start or from 3.3 V at the end of the ramp and of the hold, or whose analysis ran at another temperature than the corner's.

The `trim` and `steps` benches read the trip, the rail voltage at which the current into `vdd` reaches 1 uA per um of big-FET width, on a rising rail. Each code is one transient in the bench's single ngspice process. The rail rises from 0 V to 3.0 V in 20 us, settles for 5 us and then climbs at 5 mV/us towards 5.5 V, and the run stops once the current passes twice the trip current. No run starts from an operating point near 3.3 V, where the poly resistors give false solutions (design review findings F5 and F7). The trip is the first rising crossing of the whole run.

| bench | codes | figures | rows |
|---|---|---|---|
| `trim` | 0, 8, 15 at 25 C, then the calibrated code | at a 25 C corner, `untrimmed_v` (code 8), `trip_highest_v` (code 0), `trip_lowest_v` (code 15) and `start_a` for each code, the current where the slow ramp starts; at every corner, `code`, `trip_v` (the trip at that code), `trip_error_v` (its distance from 4.0 V) and `leak_a` (the current at 3.3 V at that code) | `trip`, `trip_mc`, `trip_centre`, `trip_centre_mc`, `leakage`, `reach_low`, `reach_high`, `reach_low_mc`, `reach_high_mc`, and the stretch rows `trip_temperature` and `leakage_hot` |
| `steps` | 0 to 15 | `step_max_v` and `step_min_v`, the largest and smallest fall of the trip from one code to the next | `trim_step` |

A code that already draws the trip current where the slow ramp starts has no rising crossing, and a code that never reaches it below 5.5 V has none either. The bench then withholds that code's trip with a message and exits normally, so the rows that need it fail on a missing figure. A trip that does not fall with the code is printed as it is, and the steps bench names the codes. Both benches refuse a log that lacks a code's run, shows an analysis at another temperature, holds a garbled or failed measure other than the trip, or whose rail is more than 1 mV from 0 V at the start or from 3.0 V where the slow ramp starts.

The trim bench runs two ngspice processes. The first reads the trips at codes 0, 8 and 15 at 25 C, whatever the corner's temperature, with the corner's process, passives and mismatch sample (the deck's `.temp 25` overrides the header's), and the calibrator chooses the code from them. The second runs at the corner's temperature: the trip at that code on the same ramp, and then the standby current, with the rail powered from 0 V to 3.3 V in 20 us and held for 30 us. The bench refuses a standby current that moves by more than 1% and 1 nA over the last 10 us of the hold, and at a 25 C corner a code that the first process also ran must trip within 0.1 mV of it there, or the two processes did not simulate the same sample. Where the calibrator refuses, the second process runs the standby at code 8 alone, and the bench prints only `untrimmed_v` and `leak_a` and exits normally, so the trimmed rows fail on a missing figure. The `pulse` and `ramp` benches run the same first process, and apply code 8 where the calibrator refuses, with a message.

The slow ramp is ten times slower than the pulse bench's, because at 50 mV/us the trip at `tt` and code 8 read 9 mV higher (4.0444 V) and single steps came out up to 3.5 mV short, on the schematic as well as on the extracted layout. At 5 mV/us the trip at `tt` and code 8 is 4.0352 V, 1.1 mV above the `dc` bench's up crossing in the table below (`signoff sim signoff/clamp.toml trim --corner tt`).

`make mc` runs the trim bench on 500 mismatch samples at `tt` and the pulse bench on 200, each sample trimmed at its own code, and `liptrim.mc` writes `doc/mc.rst` from their run folders: the mean, sigma and extremes of each figure with the sample and seed where they lie, a histogram of `untrimmed_v`, the reach margin of the worst sample, the number of samples at each code, a histogram of the trimmed trip and its distance from 4.0 V, and every sample that misses the `trip_mc` or `trip_centre_mc` limit. It lists every sample that printed no figure, with its seed and the bench's message, and exits non-zero when a sample gave no figure or missed a limit. CI runs the specification's 40 samples in `signoff run` instead.

## Calibrator

`liptrim calibrate TRIP_0 TRIP_8 TRIP_15` (`liptrim/calibrate.py`) chooses the trim code from one part's trips at codes 0, 8 and 15, in volts, and prints it with the level of each trim pin:

    $ .venv/bin/python -m liptrim.cli calibrate 4.51206 4.03524 3.62431
    code = 9
    trim0=1 trim1=0 trim2=0 trim3=1

The part's own step is the fall from code 0 to code 15 over 15 codes, and the code is `8 + round((trip_8 - 4.0) / step)`, clipped to 0 to 15, which puts the trimmed trip within half a step of 4.0 V. Pin `trimK` carries bit K, so a set pin shorts the segment of 2^K times `R_LSB` and lowers the trip. The calibrator refuses, with a message and exit status 1, a step of zero, trips that rise from code 0 to code 15, a step below half the design step (the hand step at `tt` and code 8 for the committed sizes, 55 mV, unless `--design-step` gives another), and an untrimmed trip outside the range from code 15 to code 0. The benches call the same functions. Hold the trim pins at code 0 from power-up until the calibrated code is loaded.

## Schematics and testbenches

`xschem/clamp.sch` draws the detector, the inverter chain and the big FET from left to right, with the diode stack and the trim string below them. Repeated devices are xschem instance arrays (`MBIG[42:0]` for the 43 fingers of the big FET), which netlist as separate instances. `xschem/clamp.sym` is the clamp's symbol, with `vdd` at the top, `vss` at the bottom and `trim0` to `trim3` on the left, in the order of the LEF.

The testbenches `tb_pulse`, `tb_ramp` and `tb_dc` place the symbol, load the kit's models through the PDK's corner symbol (set to `tt`; change it there for another corner), and carry their ngspice control scripts, which print `name = value` lines. They apply the same stimuli as the `pulse`, `ramp` and `dc` benches. `tb_pulse` and `tb_ramp` are drawn at code 9, the code that the calibrator chooses at `tt` in the sign-off (`TT_CODE` in `liptrim/testbenches.py`), and `tb_dc` at code 8. Open one with the repository's `xschem` folder on xschem's library path, for example from that folder, or xschem reports the clamp as missing.

`make tb` is their second simulation of the command benches' figures and runs after the sign-off. It exports each testbench in batch to `build/tb/`, swaps in the extracted netlist of the sign-off run and its `tt` header, runs ngspice, and compares:

| testbench figure | command bench figure | limit |
|---|---|---|
| `peak_v` of run A and of run B | `pulse` bench `peak_v`, in the same order | 50 mV |
| `peak_a` at code 0 and at code 9 | `ramp` bench `peak_a`, in the same order | 20% |
| `tb_dc` `trip_v` at code 8 | `trim` bench `untrimmed_v` | 20 mV |

It first checks that the `pulse`, `ramp` and `trim` benches all applied the testbenches' code at `tt`, and fails when they did not. No testbench prints the other figures of the trim and steps benches, so `make tb` compares them with the hand equations at `tt` instead (`liptrim.hand`, from the committed sizes and device table), at the limits that `make compare` uses for the same quantities, and with the other benches' runs of the same trips:

| figure | command bench figure | limit |
|---|---|---|
| hand trip at code 0 and at code 15 | `trim` bench `trip_highest_v` and `trip_lowest_v` | 80 mV |
| hand greatest and least step over the codes | `steps` bench `step_max_v` and `step_min_v` | 10% |
| hand standby current at 3.0 V at codes 0, 8 and 15 | `trim` bench `start_a`, in the same order | 25% |
| hand standby current at 3.3 V at the calibrated code | `trim` bench `leak_a` | 25% |
| the code whose `steps` bench trip lies nearest 4.0 V | `trim` bench `code` | equal |
| `steps` bench trip at that code, and its distance from 4.0 V | `trim` bench `trip_v` and `trip_error_v` | 1 mV |
| `trim` bench `trip_v` | `pulse` bench `trip_up_v`, on a ramp ten times faster | 50 mV |

It exits non-zero on a disagreement, a missing log or figure, or a garbled line. In the two-core run of `.ci/run` named under Setting up (`make tb`, 15 s), the peaks agreed to 0.08 mV and 0.00%, `tb_dc` read the untrimmed trip 1.2 mV below the trim bench, and the pulse bench read the trimmed trip 8.3 mV above the trim bench, on its faster ramp. The hand trips at codes 0 and 15 lay 55.5 and 22.7 mV above the trim bench's, the hand steps 6.0% and 6.9% below the steps bench's largest and smallest, and the hand standby currents within 1% of `start_a` and 1.2% of `leak_a`. The steps bench's nearest code was the trim bench's code 9, and its trip at that code lay 0.04 mV from `trip_v`.

## Layout and guard rings

`layout/clamp.py` places the device cells that Magic's generators draw, straps them and routes them on klayout.db. The NMOS of the chain and the trim switches sit in one p+ ring tied to `vss`, the PMOS in their n-well with an n+ ring tied to `vdd` (every PMOS body is `vdd`), and the poly resistor array in a p+ ring tied to `vss`. The big FET, which injects substrate current in every surge, has its own p+ ring tied to `vss` and, 2 um outside it, an n+ ring in a band of n-well tied to `vdd` through the drain plate, to collect the carriers before they reach the rest of the clamp. Every ring is a 0.5 um tap with contacts about 0.5 um apart along its whole length and a met1 strap, and each is tied to its rail in metal.

`make guard-check` reads `build/gds/clamp.gds` and finds, for every MOS gate (poly over diffusion) and every `res_xhigh_po` body, the closed tap ring that encloses it. It fails unless that ring is closed, of p+ outside any n-well for an NMOS or a resistor and of n+ in the device's own n-well for a PMOS, contacted no more than 2.0 um apart anywhere along its centre line, and connected through its contacts and metal to the port label `vss` (p+) or `vdd` (n+). It takes the NMOS group with the greatest gate area as the big FET and asks for both of its rings. The 2.0 um limit is the top of the well-contact spacing that *ESD Protection Notes*, section 5.3, gives as setting the latch-up trigger current. The check prints a line for each device group and ring and a summary line, and exits non-zero on any failure, and on a file that it cannot read or that holds no device. CI runs it on the layout that it has just built, and the faults `guard_ring_missing` (no p+ ring around the big FET) and `guard_ring_missing_resistor` (no ring around the resistor array) must make it fail with "guard ring missing".

## DC characterisation

The `dc` bench characterises the rail from 0 to 10 V and back at code 8. It ramps the rail as a slow transient, 1 s each way, and samples it every 10 mV. A plain DC sweep of this latch restarts a point that fails to converge from scratch, and ngspice then settles on false solutions, with a poly resistor body driven past the zero of its voltage coefficient (near 100 V across a segment) or with the latch in its other state. At 10 V/s the rail capacitance draws about 45 pA. Runs of the same deck with other ramp times gave crossings within 0.1 mV of the 1 s ramp, with 0.1 s and 10 s at `tt` and with 10 s at `ss` and `ff`.

| figure | meaning |
|---|---|
| `leak_a`, `i_5v_a`, `i_10v_a` | rail current at 3.3, 5 and 10 V on the way up |
| `body_10v_a` | body current of the big FET at 10 V, summed over its fingers (the impact-ionisation risk of section 2.3 of *Class AB Op-Amp STB Phase Anomaly: Impact Ionisation*) |
| `trip_v`, `hold_v` | rail voltage where the current crosses 1 uA per um of big-FET width, on the way up and on the way down |

On the way up the current passes the threshold smoothly, before the latch snaps on about 50 mV higher. On the way down the latch lets go between two samples (at `tt`, from 0.12 A at 3.92 V to 3 uA at 3.91 V), so `hold_v` is known to 10 mV. The bench checks every sample: when `x`, `n1`, `g`, `s` or a resistor terminal lies more than 0.5 V outside the rails, the sample is not used, and a figure that would come from it is withheld with a message. It runs on the extracted netlist and, with `signoff sim --schematic`, on the schematic, where it renames xschem's array elements (`XMBIG[42]` to `XMBIG_42`) in a copy so that ngspice can probe them.

No row of the specification reads the bench. `make characterise` runs it at `tt`, `ss` and `ff` at -40, 25 and 125 C through `signoff/characterise.toml`, whose stretch rows carry no limit and only print, and the figures land in `build/signoff/characterise.sim.dc/spec/values.csv`. This table is from such a run on the extracted layout of the present sizes (`make characterise`, 22 s on two cores):

| corner | temp (C) | leak_a (uA) | i_5v_a (A) | i_10v_a (A) | body_10v_a (A) | trip_v (V) | hold_v (V) |
|---|---|---|---|---|---|---|---|
| `tt` | -40 | 0.5636 | 0.5499 | 2.2754 | 1.0125 | 4.0785 | 3.9301 |
| `tt` | 25 | 0.5545 | 0.4987 | 2.0205 | 0.8664 | 4.0341 | 3.9101 |
| `tt` | 125 | 0.7549 | 0.4205 | 1.7052 | 0.7145 | 3.8574 | 3.7701 |
| `ss` | -40 | 0.5308 | 0.5320 | 2.2750 | 1.0386 | 4.2550 | 4.1101 |
| `ss` | 25 | 0.5081 | 0.4828 | 2.0152 | 0.8824 | 4.2288 | 4.1001 |
| `ss` | 125 | 0.5811 | 0.4080 | 1.6912 | 0.7143 | 4.0761 | 3.9901 |
| `ff` | -40 | 0.6074 | 0.5687 | 2.2751 | 0.9840 | 3.9113 | 3.7800 |
| `ff` | 25 | 0.6401 | 0.5154 | 2.0251 | 0.8484 | 3.8506 | 3.7301 |
| `ff` | 125 | 1.1494 | 0.4329 | 1.7184 | 0.7146 | 3.6504 | 3.5701 |

The pulse bench reads its trip and hold on a ramp 5,000 times faster (5 V in 100 us). At the seven sign-off corners among these points its trip lies 8 to 13 mV above the DC one and its hold within 12 mV of it, about one DC sample. The trim bench's ramp, ten times slower again, reads the trip at `tt` 1.1 mV above the DC one, so most of the pulse bench's 10 mV comes from its ramp rate.

## Reading the sign-off

`signoff run` writes the table of the specification to `build/signoff/clamp/spec/table.md`. Each row gives its limit, its worst figure and the corner or sample where it lies, the least and greatest figure over all corners, and whether the row is met. Every printed figure, with its row and corner, is in `build/signoff/clamp/spec/values.csv`.

## Planted faults

Every `signoff run` also plants the faults of `signoff/clamp.toml`, each a patch in `tests/faults/` applied to a copy of the project, and fails when a fault is not caught by its check: the big FET at a quarter of its width (`pulse_peak`), `R_T` shorted and `C_T` opened in the layout (`lvs` and `pulse_peak` for each), an extra inverter in the chain (`leakage`), the two calibrator errors (`trip`, `trip_centre`) and the two missing guard rings (`make guard-check`). `doc/design_review.rst` gives, for each, why its check fails and the figure that failed.

## Open items

`signoff/pending` lists every row that is not met and every part of the specification that is not built yet. No release is made while it holds a row.
