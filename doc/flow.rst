Design flow
===========

The clamp shunts the storage rail to ground on a fast surge and whenever the rail creeps above its trip point.
An RC detector catches the surge and drives an even inverter chain and the big NMOS. A diode stack with a 4-bit
trim string sets the trip, which is trimmed to 4.0 V once, at 25 C. The schematic, its netlist and the layout
are all generated from ``design/clamp.sizes.toml``, so the three cannot drift apart. The sizes file is written by
the three-step optimiser, ``liptrim size``.

Environment
-----------

Every Python step of the project runs from the project's root in its own virtual environment, ``.venv/``, which
the Makefile makes from the dependencies and the test extra in ``pyproject.toml``, with the machine's Python 3.11
(``python3.11`` on your PATH, or give ``BASE_PYTHON=``). The system's ``python3`` may be a newer, externally
managed interpreter, and it is not used. ``rm -rf build`` leaves ``.venv/`` in place, and a change of
``pyproject.toml`` makes it anew. The package itself is not installed, so the ``liptrim`` commands named in these
documents run as ``.venv/bin/python -m liptrim.cli COMMAND``, as the Makefile's targets do.

Nothing under ``build/`` is committed.

Package layout
--------------

The Python package has a kit layer that knows no block, and one sub-package a block. Nothing in a lower layer
imports a higher one, and no two modules import each other.

============================ ================================================================================
path                         contents
============================ ================================================================================
``liptrim/kit/``             ngspice runs and log reading, deck templates, the device parameter table and its
                             reader, the poly temperature scaling, bisection and reStructuredText tables
``liptrim/clamp/``           sizes, hand equations, trim code and calibrator, optimiser, schematic and
                             testbench writers, Verilog-A generator, and the deck templates in ``decks/``
``liptrim/clamp/benches/``   one module a bench (``pulse``, ``ramp``, ``trim`` with ``steps``, ``dc``,
                             ``tlp``, ``release``, ``powerup``, ``model`` with its further cases in
                             ``model_cases.py``), the shared settings in ``settings.py``, the netlist readers
                             in ``netlists.py``, the physical range check of every bench in ``physical.py``,
                             and ``__main__.py``
``liptrim/clamp/reports/``   ``make compare``, ``make tb``, characterisation, mismatch, crossings and the
                             datasheet, with the report templates in ``templates/``
============================ ================================================================================

A bench runs as ``.venv/bin/python -m liptrim.clamp.benches NAME``, which is the command that
``signoff/clamp.toml`` gives for each bench. The surge, the precharge, the power-up ramp, the DC sweep and the
trip current per um live in ``settings.py``, and the calibrated code comes from the trim bench's module, which
the surge, ramp and characterisation benches import. The tests follow the same folders under ``tests/``.

Hand equations
--------------

The hand equations in ``liptrim/clamp/hand.py`` read their device parameters from ``design/devices.toml``, which
``make devices`` measures and writes. For each MOS geometry that the clamp draws, at the five process corners and
at -40, 25 and 125 C, ngspice sweeps one diode-connected finger from 0 to 6 V. The threshold, slope factor,
current factor and mobility term are fitted to the EKV law between 1 nA and 300 uA per square, and the table also
holds the on-state current from 3 to 6 V, the off current at 3.3 V, the gate capacitance, the body effect, the
channel resistance at two gate drives and the zero-TC point. Resistors and the MIM capacitor are measured at the
nominal, high and low passive corners. Rerun ``make devices`` whenever a device geometry changes, because the
hand equations refuse a geometry that the table lacks.

``make hand`` prints, for the sizes in ``design/clamp.sizes.toml``, the figures below at every corner of
``signoff/clamp.limits.toml``, followed by every design rule of the architecture that a corner breaks.

========================== =====================================================================================
column                     meaning
========================== =====================================================================================
tau                        ``R_T * C_T``
V_M1                       input threshold of the first stage at the corner's rail (output at half the rail)
ramp mgn                   least of ``V_M1(vdd) - x`` over the 20 us power-up ramp
fire dV                    rail rise from the powered rail that fires the detector
hold                       how long the detector holds ``x`` above ``V_M1`` when the rail rises to ``V_c``
t_s                        static path delay, the time for ``s`` to reach its hold threshold on the plateau
V_c, um/A\@5.7             clamp voltage at 0.5 A, and the big-FET width per amp that clamps at 5.7 V
trip, hold, V_s,t, I_t     static trip and hold at code 8, the sense threshold and the stack current at the trip
step                       trim step at code 8
I_sb                       standby rail current at 3.3 V
R_sw                       largest set trim switch's resistance at the trip, as a share of ``R_LSB``
========================== =====================================================================================

``make compare`` runs small ngspice decks at ``tt`` (and the ramp margin at ``ff_hot``) and prints each hand
figure beside the simulated one, with the tolerance and its reason in ``liptrim/clamp/reports/compare.py``. The same
comparisons run in the tests.

Note that ngspice ignores the temperature coefficients of ``res_xhigh_po``. The kit models its body as a
resistor whose value depends on its own voltage, which ngspice turns into a behavioural source without the
model's ``tc1`` and ``tc2``. Every simulation here, the sign-off's included, therefore sees a poly resistance
that does not change with temperature, while the kit's model card gives about -0.25% per K.

Sizing
------

``liptrim size`` runs the three steps of the reference's optimisation (section 4.4 of *Power-Rail EOS Protection
Circuit Simulation*) in order, each from the best sizes of the step before.

=========== ===========================================================================================
step        knobs
=========== ===========================================================================================
``rc``      length of ``R_T``, side of the square ``C_T``
``big``     big-FET fingers of 20 um, and the fingers of the stage-2 PMOS that drives its gate
``leakage`` stack device kind, count and length, lengths of ``R_S``, ``R_LSB`` and ``R_H``, length of the
            sense device
=========== ===========================================================================================

Each step first scores the present sizes and the hand seed from ``liptrim.clamp.hand``, then the trials that optuna's
TPE sampler proposes (seed 1 for the first step, one more for each step after it, 30 trials a step unless
``--trials`` says otherwise). Every trial is typed out as a schematic, netlisted by xschem and simulated by
ngspice at all 13 sign-off corners in two waves, one ngspice process per corner and one thread each, with
``--jobs`` processes at once (all the cores the job may use, by default). The first wave reads the trips at
codes 8, 0 and 15 on a slow ramp at the 25 C corners and chooses each corner's code as the calibrator will. The
second wave runs at every corner with that code (a corner at -40 C or 125 C takes its process's code). It runs
the surge from 3.3 V and from 0 V, the 20 us power-up ramp at code 0 and at the trimmed code, and the trip and
hold on the slow ramp, at code 8 too. The run folders are under ``build/size/``.

A trial's score is ten times the sum of how far each rule's worst corner lies past its limit (in the rule's own
scale), twice that for the stretch rule, plus the step's aim. The aim is a low surge peak for ``rc`` and
``big``, with a low power-up current or a small big FET, and a low standby current with 0.15 V of trim reach to
spare for ``leakage``. The rules are those of the architecture and the specification:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - rule
     - limit
     - corners
   * - surge peak, from 3.3 V and from 0 V
     - 5.7 V max
     - all
   * - rail on the 0.5 A plateau
     - 5.7 V max
     - all
   * - plateau above the hold voltage
     - 0.1 V min
     - all
   * - rail 20 us after the surge
     - 3.2 V min
     - all
   * - hold voltage, trimmed and at code 8
     - 3.45 V min
     - all
   * - trip and hold at 125 C with the 25 C code
     - 3.45 V and 3.4 V min
     - 125 C
   * - power-up current
     - 10 uA max
     - all
   * - trimmed trip from 4.0 V
     - 0.07 V max
     - 25 C
   * - mean trim step
     - 0.1 V max
     - 25 C
   * - standby current at 3.3 V, trimmed
     - 1 uA max
     - 25 C
   * - untrimmed trip from the typical one (drift flag)
     - 0.5 V max
     - ``tt``, ``ff``, ``ss``, ``fs``, ``sf``
   * - trimmed trip (stretch)
     - 3.6 V min
     - -40 C and 125 C

When any of ``tt``, ``ff``, ``ss``, ``fs`` and ``sf`` has an untrimmed trip at 25 C more than 0.5 V from the
typical one, the run names it as needing a redesign and exits with status 1, unless you give ``--allow-flag``.
It writes the best sizes to ``design/clamp.sizes.toml`` and the figures at every corner to ``doc/sizing.rst``,
both marked as generated. ``make size`` then types out the schematic and remeasures the device table, and you
must then run ``make update-views`` after the layout, because the LEF follows the layout. CI runs
``make size-check``, which scores only the present sizes and the hand seeds.

Schematics and testbenches
--------------------------

``xschem/clamp.sch`` draws the detector, the inverter chain and the big FET from left to right, with the diode
stack and the trim string below them. Repeated devices are xschem instance arrays (``MBIG[42:0]`` for the 43
fingers of the big FET), which netlist as separate instances. ``xschem/clamp.sym`` is the clamp's symbol, with
``vdd`` at the top, ``vss`` at the bottom and ``trim0`` to ``trim3`` on the left, in the order of the LEF.

The testbenches ``tb_pulse``, ``tb_ramp`` and ``tb_dc`` place the symbol, load the kit's models through the PDK's
corner symbol (set to ``tt``, so change it there for another corner), and carry their ngspice control scripts,
which print ``name = value`` lines. They apply the same stimuli as the ``pulse``, ``ramp`` and ``dc`` benches,
which ``doc/benches.rst`` describes. The trim code's bits are the parameters ``code0`` to ``code3`` on one
``.param`` line, and every testbench is drawn at code 8. ``make tb`` sets the line of ``tb_pulse`` and ``tb_ramp``
to the code that the trim bench chose at ``tt`` in the sign-off, so a new calibration needs no change of the
testbenches, while ``tb_dc`` stays at code 8. ``tb_ramp`` holds code 0 for its first run with the parameter
``powerup``, which grounds every trim pin, as the pins are held from power-up until the code is loaded. Open one with the repository's ``xschem`` folder on xschem's library path, for example from that folder,
or xschem reports the clamp as missing. ``make tb`` runs them after the sign-off and compares their figures with
the command benches' (``doc/benches.rst``, section Second simulation).

Layout and guard rings
----------------------

``layout/clamp.py`` places the device cells that Magic's generators draw, straps them and routes them on
klayout.db. The NMOS of the chain and the trim switches sit in one p+ ring tied to ``vss``, the PMOS in their
n-well with an n+ ring tied to ``vdd`` (every PMOS body is ``vdd``), and the poly resistor array in a p+ ring
tied to ``vss``. The big FET, which injects substrate current in every surge, has its own p+ ring tied to
``vss``. 2 um outside it, an n+ ring in a band of n-well is tied to ``vdd`` through the drain plate, to collect
the carriers before they reach the rest of the clamp. Every ring is a 0.5 um tap with contacts about 0.5 um
apart along its whole length and a met1 strap, and each is tied to its rail in metal.

``make guard-check`` reads ``build/gds/clamp.gds`` and finds, for every MOS gate (poly over diffusion) and every
``res_xhigh_po`` body, the closed tap ring that encloses it. It fails unless that ring meets every one of these
conditions:

* it is closed
* it is of p+ outside any n-well for an NMOS or a resistor, and of n+ in the device's own n-well for a PMOS
* it is contacted no more than 2.0 um apart anywhere along its centre line
* it is connected through its contacts and metal to the port label ``vss`` (p+) or ``vdd`` (n+)

It takes the NMOS group with the greatest gate area as the big FET and asks for both of its rings. The 2.0 um
limit is the top of the well-contact spacing that *ESD Protection Notes*, section 5.3, gives as setting the
latch-up trigger current. The check prints a line for each device group and ring and a summary line, and exits
non-zero on any failure, and on a file that it cannot read or that holds no device. CI runs it on the layout
that it has just built, and the faults ``guard_ring_missing`` (no p+ ring around the big FET) and
``guard_ring_missing_resistor`` (no ring around the resistor array) must make it fail with "guard ring missing".
