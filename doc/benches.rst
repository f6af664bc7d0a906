Benches
=======

The clamp's figures come from command benches, which ``signoff`` runs on the extracted netlist. Every command bench that needs a trimmed clamp first trims it at 25 C, as a part is
trimmed once in test (see Calibrator below), and then runs at the corner's own temperature with that code.

Pulse bench
-----------

signoff runs the ``pulse`` bench (``liptrim/clamp/benches/pulse.py``) once for each corner on the extracted netlist, at the
calibrated code, which the bench prints as ``code``. It drives 0.5 A into the rail and 100 pF
(10 ns rise, 1 us width, 10 ns fall), once with the rail precharged to 3.3 V through 10 kOhm and once from 0 V,
and prints both peaks. It also measures the hold voltage on a slowly falling rail and prints the rail 20 us after
the surge (``recovered_v``) only when the hold voltage is 3.45 V or more. A clamp that holds below the operating
rail stays latched on a real storage capacitor, even though the 10 kOhm source lets it release in the bench.

The bench prints ``gate_min_v``, the lowest gate voltage over the plateau, only where the extracted netlist names
the net ``g``. A layout that does not match the schematic is extracted with only its ports named, and the bench
then withholds ``gate_min_v`` with a message and still prints both peaks, so that a layout fault fails
``pulse_peak`` instead of crashing the run. A surge run stops once the rail passes 6.3 V, above the 6.0 V row,
and its ``peak_v`` is then where it stopped, with a message, and the plateau figures of a stopped run A are
withheld. The kit's models have no junction breakdown, and with the big FET at a quarter of its width ngspice
crawled for minutes with the rail near 6.5 V, at ``tt`` with no end in 10 minutes. No run of the real clamp
reaches the stop, so its figures are the same as without it.

Run A does not trust the operating point at the precharged rail. It starts from 0 V, ramps the precharge supply
up to 3.3 V in 20 us, lets the rail settle for 10 us and only then applies the surge, and the bench refuses a run
whose rail is more than 0.1 V from 0 V at the start. With the operating point solved at the precharged rail,
mismatch samples 138 and 167 of a 200-sample draw at ``tt`` settled on false solutions, with the rail near 1 V
and two segments of one poly resistor carrying 158 V to 266 V across their bodies, where the kit's voltage
coefficient makes the resistance negative. ``make mc`` runs the pulse bench on the same 200 samples outside CI
(``signoff sim signoff/clamp.toml pulse --corner tt --samples 200``). The optimiser's pulse run starts the same
way.

The stiff ramp that gives ``trip_up_v`` and ``hold_v`` runs in its own ngspice process (``pulse_stiff.log``),
after the two surge runs (``pulse.log``), and is judged against the physical range (see Physical range below),
with its rest window over the last 10 us of the ramp, where the rail falls from 2.6 V to 2.5 V. With the default
trapezoidal integration, the time step at the trip of mismatch samples 64 and 94 at ``tt`` shrank to
femtoseconds, and the solution left the range. In sample 64 the detector node ran to -133 kV, and its
capacitor carried 1.6 mA from the rail while ``g`` sat at 4 mV. In sample 94 the sense node rose to 830 V and
held the clamp on, and ngspice crawled for more than 10 minutes. Both runs reproduce exactly in a fresh
process, so a plain rerun does not help. With Gear integration the two samples trip at 3.983 V and 3.982 V and
hold at 3.847 V and 3.850 V. No sign-off corner leaves the range, so their figures are those of the
trapezoidal run.

Ramp bench
----------

The ``ramp`` bench powers the rail up from 0 V to 3.3 V in 20 us and holds it for 20 us, first with the trim pins
at code 0 and then at the calibrated code, in one ngspice process. It prints the calibrated ``code``, then
``peak_a``, the largest current into ``vdd``, for each code in that order, and ``settled_a``, the current at the
end of the hold. Code 0 is the power-up code. The trim pins must be held there until the calibrated code is
loaded, because code 8 gives a part trimmed to a low code a trip well below its own. The bench refuses a run
whose rail is more than 1 mV from 0 V at the start or from 3.3 V at the end of the ramp and of the hold, or whose
analysis ran at another temperature than the corner's.

Trim and steps benches
----------------------

The ``trim`` and ``steps`` benches read the trip, the rail voltage at which the current into ``vdd`` reaches
1 uA per um of big-FET width, on a rising rail. Each code is one transient in the bench's single ngspice process.
The rail rises from 0 V to 3.0 V in 20 us, settles for 5 us and then climbs at 5 mV/us towards 5.5 V, and the
run stops once the current passes twice the trip current. No run starts from an operating point near 3.3 V,
where the poly resistors give false solutions (design review findings F5 and F7). The trip is the first rising
crossing of the whole run.

.. list-table::
   :header-rows: 1
   :widths: 10 20 45 25

   * - bench
     - codes
     - figures
     - rows
   * - ``trim``
     - 0, 8, 15 at 25 C, then the calibrated code
     - At a 25 C corner, ``untrimmed_v`` (code 8), ``trip_highest_v`` (code 0), ``trip_lowest_v`` (code 15) and
       ``start_a`` for each code, the current where the slow ramp starts. At every corner, ``code``, ``trip_v``
       (the trip at that code), ``trip_error_v`` (its distance from 4.0 V) and ``leak_a`` (the current at 3.3 V
       at that code).
     - ``trip``, ``trip_mc``, ``trip_centre``, ``trip_centre_mc``, ``leakage``, ``reach_low``, ``reach_high``,
       ``reach_low_mc``, ``reach_high_mc``, and the stretch rows ``trip_temperature`` and ``leakage_hot``
   * - ``steps``
     - 0 to 15
     - ``step_max_v`` and ``step_min_v``, the largest and smallest fall of the trip from one code to the next
     - ``trim_step``

A code that already draws the trip current where the slow ramp starts has no rising crossing, and a code that
never reaches it below 5.5 V has none either. The bench then withholds that code's trip with a message and exits
normally, so the rows that need it fail on a missing figure. A trip that does not fall with the code is printed
as it is, and the steps bench names the codes. Both benches refuse a log that lacks a code's run, shows an
analysis at another temperature, holds a garbled or failed measure other than the trip, or whose rail is more
than 1 mV from 0 V at the start or from 3.0 V where the slow ramp starts.

The trim bench runs two ngspice processes. The first reads the trips at codes 0, 8 and 15 at 25 C, whatever the
corner's temperature, with the corner's process, passives and mismatch sample (the deck's ``.temp 25`` overrides
the header's), and the calibrator chooses the code from them. The second runs at the corner's temperature. It
reads the trip at that code on the same ramp, and then the standby current, with the rail powered from 0 V to
3.3 V in 20 us and held for 30 us. The bench refuses a standby current that moves by more than 1% and 1 nA over
the last 10 us of the hold. At a 25 C corner, a code that the first process also ran must trip within 0.1 mV of
it there, or the two processes did not simulate the same sample. Where the calibrator refuses, the second process
runs the standby at code 8 alone, and the bench prints only ``untrimmed_v`` and ``leak_a`` and exits normally, so
the trimmed rows fail on a missing figure. The ``pulse`` and ``ramp`` benches run the same first process, and
apply code 8 where the calibrator refuses, with a message.

The slow ramp is ten times slower than the pulse bench's, because at 50 mV/us the trip at ``tt`` and code 8 read
9 mV higher (4.0444 V) and single steps came out up to 3.5 mV short, on the schematic as well as on the extracted
layout. At 5 mV/us the trip at ``tt`` and code 8 is 4.0352 V, 1.1 mV above the ``dc`` bench's up crossing in the
table under DC characterisation below (``signoff sim signoff/clamp.toml trim --corner tt``).

Physical range
--------------

The kit's voltage coefficient of the poly resistors lets ngspice settle on false states, in which a resistor
body holds tens or hundreds of volts and the clamp's inner nets leave the rails. Every command bench therefore
judges each run against the physical range before it reads a figure from it. A run lies inside the range
when both of these rules hold:

* The sense node ``s``, and the detector node ``x`` where the run has no fast edge, stay above -0.1 V and no
  more than 0.5 V above the highest rail of the run.
* While the clamp is at rest, no more than the trip current (1 uA per um of big-FET width) flows into ``vdd``
  with ``g`` below 1 V.

The second rule is applied only in each bench's rest window, because near the trip the chain's second stage
alone carries the trip current with ``g`` at 0.3 V to 1 V (at ``tt`` and code 8, 1.0 mA at 4.04 V with ``g``
at 0.36 V on the ``dc`` bench's sweep). The shared code is ``liptrim/clamp/benches/physical.py`` with the deck
macros in ``liptrim/clamp/decks/physical.sp.j2``.

.. list-table::
   :header-rows: 1
   :widths: 18 30 22 30

   * - bench
     - runs judged
     - nets
     - rest window
   * - ``trim``, ``steps``
     - each code's slow ramp, and the standby run (also the trips of ``operating_rail``)
     - ``s``, ``x``
     - the lead to 3.0 V and its settling (the first 25 us), and the whole standby run
   * - ``ramp``
     - each code's power-up ramp
     - ``s``, ``x``
     - the whole run
   * - ``pulse``
     - run C on the stiff ramp
     - ``s``, ``x``
     - the last 10 us of the ramp
   * - ``pulsed_iv``
     - each pulse, up to the end of its flat top
     - ``s``
     - before the pulse
   * - ``operating_rail``
     - each trial, from 1 us after the switch closes
     - ``s``
     - before the surge
   * - ``power_up``
     - each ramp of the bisection
     - ``s``, ``x``
     - the last 1 us of the hold
   * - ``model``, clamp side
     - every point of the sweeps, runs A and B from 1 us after the surge, and the standby, regulation,
       hot-plug, firing and overdrive runs
     - ``s`` and ``x``, but ``s`` alone in runs A and B and the firing and overdrive runs
     - sweep points at or below 3.3 V, the time before the surge, the step, the current or the sweep of
       ``x``, and the last 2 us of the hot-plug
   * - ``dc``
     - every point of the sweep
     - ``s``, ``x`` and the bench's other inner nets
     - points at or below 3.3 V

A fast edge of the rail couples the sense node below -0.1 V for a few nanoseconds (-0.30 V at the end of the
surge at ``tt`` and code 15, -0.11 V when the ``operating_rail`` switch closes at code 15), so a run with such
an edge judges ``s`` from 1 us after it, or up to the edge. The detector node swings from -3.7 V to 9.6 V on
the edges of a surge or a pulse, and to -0.26 V on the overdrive's 10 mA step, so those runs do not probe it.
A run without a fast edge stops as soon as a probed net leaves its range, so a false state costs seconds.

A bench probes only the nets that the netlist names. A layout that fails LVS is extracted with only its ports
named, and the bench then prints which nets it could not probe and judges what it can. A log that lacks a
range measure of a run fails the bench.

A run that leaves the range is repeated once, alone, in a fresh ngspice process with Gear integration (its log
ends in ``_gear.log``), and its figures come from that run. Where the repeat leaves the range too, the bench
fails with the reason, and no figure of that run is printed. The ``model`` bench does not repeat a run but
fails, and the ``dc`` bench leaves the point out and withholds a figure that would come from it, with a
message. Where one ngspice process holds several runs (the codes of ``trim``, ``steps`` and ``ramp``, the pulses
of ``pulsed_iv``, and the sweeps, standby and firing runs and run B of the ``model`` bench), the circuit is
reset before each run after the first, so that the run keeps nothing of the runs before it. The reset reloads
the deck and drops every ``stop`` and ``alter``, which the deck then issues again. It costs about 0.3 s a run.
With the check and the resets in place, ``signoff sim signoff/clamp.toml trim ramp steps pulse`` (every corner
and the 40 samples) and the ``pulsed_iv``, ``operating_rail`` and ``power_up`` benches at ``tt`` and ``ff_hot``
printed every figure exactly as before, and no run of theirs left the range.

Mismatch samples
----------------

``make mc`` runs the trim bench on 500 mismatch samples at ``tt`` and the pulse bench on 200, each sample trimmed
at its own code, and ``liptrim.clamp.reports.mc`` writes ``doc/mc.rst`` from their run folders. It gives the mean, sigma and
extremes of each figure with the sample and seed where they lie, a histogram of ``untrimmed_v``, the reach margin
of the worst sample, the number of samples at each code, a histogram of the trimmed trip and its distance from
4.0 V, and every sample that misses the ``trip_mc`` or ``trip_centre_mc`` limit. It lists every sample that
printed no figure, with its seed and the bench's message, and exits non-zero when a sample gave no figure or
missed a limit. CI runs the specification's 40 samples in ``signoff run`` instead.

Calibrator
----------

``liptrim calibrate TRIP_0 TRIP_8 TRIP_15`` (``liptrim/clamp/calibrate.py``) chooses the trim code from one part's
trips at codes 0, 8 and 15, in volts, and prints it with the level of each trim pin::

    $ .venv/bin/python -m liptrim.cli calibrate 4.51206 4.03524 3.62431
    code = 9
    trim0=1 trim1=0 trim2=0 trim3=1

The part's own step is the fall from code 0 to code 15 over 15 codes, and the code is
``8 + round((trip_8 - 4.0) / step)``, clipped to 0 to 15, which puts the trimmed trip within half a step of
4.0 V. Pin ``trimK`` carries bit K, so a set pin shorts the segment of 2^K times ``R_LSB`` and lowers the trip.
The calibrator refuses, with a message and exit status 1, these cases:

* a step of zero
* trips that rise from code 0 to code 15
* a step below half the design step (the hand step at ``tt`` and code 8 for the committed sizes, 55 mV, unless
  ``--design-step`` gives another)
* an untrimmed trip outside the range from code 15 to code 0

The benches call the same functions. Hold the trim pins at code 0 from power-up until the calibrated code is
loaded.

DC characterisation
-------------------

The ``dc`` bench characterises the rail from 0 to 10 V and back at code 8. It ramps the rail as a slow transient,
1 s each way, and samples it every 10 mV. A plain DC sweep of this latch restarts a point that fails to converge
from scratch, and ngspice then settles on false solutions, with a poly resistor body driven past the zero of its
voltage coefficient (near 100 V across a segment) or with the latch in its other state. At 10 V/s the rail
capacitance draws about 45 pA. Runs of the same deck with other ramp times gave crossings within 0.1 mV of the
1 s ramp, with 0.1 s and 10 s at ``tt`` and with 10 s at ``ss`` and ``ff``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - meaning
   * - ``leak_a``, ``i_5v_a``, ``i_10v_a``
     - rail current at 3.3, 5 and 10 V on the way up
   * - ``body_10v_a``
     - body current of the big FET at 10 V, summed over its fingers (the impact-ionisation risk of section 2.3
       of *Class AB Op-Amp STB Phase Anomaly: Impact Ionisation*)
   * - ``trip_v``, ``hold_v``
     - rail voltage where the current crosses 1 uA per um of big-FET width, on the way up and on the way down

On the way up the current passes the threshold smoothly, before the latch snaps on about 50 mV higher. On the way
down the latch lets go between two samples (at ``tt``, from 0.12 A at 3.92 V to 3 uA at 3.91 V), so ``hold_v``
is known to 10 mV. The bench checks every sample. When ``x``, ``n1``, ``g``, ``s`` or a resistor terminal lies
more than 0.5 V outside the rails, the sample is not used, and a figure that would come from it is withheld with
a message. It runs on the extracted netlist and, with ``signoff sim --schematic``, on the schematic, where it
renames xschem's array elements (``XMBIG[42]`` to ``XMBIG_42``) in a copy so that ngspice can probe them.

No row of the specification reads the bench. ``make characterise`` runs it at ``tt``, ``ss`` and ``ff`` at -40,
25 and 125 C through ``signoff/characterise.toml``, whose stretch rows carry no limit and only print, and the
figures land in ``build/signoff/characterise.sim.dc/spec/values.csv``. This table is from such a run on the
extracted layout of the present sizes (the ``dc`` part of ``make characterise``, 22 s on two cores). ``doc/characterisation.rst`` gives the
other benches of ``make characterise``.

====== ======== =========== ========== =========== ============== ========== ==========
corner temp (C) leak_a (uA) i_5v_a (A) i_10v_a (A) body_10v_a (A) trip_v (V) hold_v (V)
====== ======== =========== ========== =========== ============== ========== ==========
``tt`` -40      0.5636      0.5499     2.2754      1.0125         4.0785     3.9301
``tt`` 25       0.5545      0.4987     2.0205      0.8664         4.0341     3.9101
``tt`` 125      0.7549      0.4205     1.7052      0.7145         3.8574     3.7701
``ss`` -40      0.5308      0.5320     2.2750      1.0386         4.2550     4.1101
``ss`` 25       0.5081      0.4828     2.0152      0.8824         4.2288     4.1001
``ss`` 125      0.5811      0.4080     1.6912      0.7143         4.0761     3.9901
``ff`` -40      0.6074      0.5687     2.2751      0.9840         3.9113     3.7800
``ff`` 25       0.6401      0.5154     2.0251      0.8484         3.8506     3.7301
``ff`` 125      1.1494      0.4329     1.7184      0.7146         3.6504     3.5701
====== ======== =========== ========== =========== ============== ========== ==========

The pulse bench reads its trip and hold on a ramp 5,000 times faster (5 V in 100 us). At the seven sign-off
corners among these points its trip lies 8 to 13 mV above the DC one and its hold within 12 mV of it, about one
DC sample. The trim bench's ramp, ten times slower again, reads the trip at ``tt`` 1.1 mV above the DC one, so
most of the pulse bench's 10 mV comes from its ramp rate.

Second simulation
-----------------

``make tb`` is the testbenches' second simulation of the command benches' figures and runs after the sign-off.
The testbenches ``tb_pulse``, ``tb_ramp`` and ``tb_dc`` are drawn in xschem (``doc/flow.rst``, section
Schematics and testbenches). ``make tb`` exports each testbench in batch to ``build/tb/``, swaps in the extracted
netlist of the sign-off run and its ``tt`` header, runs ngspice, and compares:

.. list-table::
   :header-rows: 1
   :widths: 35 45 20

   * - testbench figure
     - command bench figure
     - limit
   * - ``peak_v`` of run A and of run B
     - ``pulse`` bench ``peak_v``, in the same order
     - 50 mV
   * - ``peak_a`` at code 0 and at the calibrated code
     - ``ramp`` bench ``peak_a``, in the same order
     - 20%
   * - ``tb_dc`` ``trip_v`` at code 8
     - ``trim`` bench ``untrimmed_v``
     - 20 mV

It first checks that the ``pulse``, ``ramp`` and ``trim`` benches all applied the testbenches' code at ``tt``,
and fails when they did not. No testbench prints the other figures of the trim and steps benches, so ``make tb``
compares them with the hand equations at ``tt`` instead (``liptrim.clamp.hand``, from the committed sizes and device
table), at the limits that ``make compare`` uses for the same quantities, and with the other benches' runs of the
same trips:

.. list-table::
   :header-rows: 1
   :widths: 40 45 15

   * - figure
     - command bench figure
     - limit
   * - hand trip at code 0 and at code 15
     - ``trim`` bench ``trip_highest_v`` and ``trip_lowest_v``
     - 80 mV
   * - hand greatest and least step over the codes
     - ``steps`` bench ``step_max_v`` and ``step_min_v``
     - 10%
   * - hand standby current at 3.0 V at codes 0, 8 and 15
     - ``trim`` bench ``start_a``, in the same order
     - 25%
   * - hand standby current at 3.3 V at the calibrated code
     - ``trim`` bench ``leak_a``
     - 25%
   * - the code whose ``steps`` bench trip lies nearest 4.0 V
     - ``trim`` bench ``code``
     - equal
   * - ``steps`` bench trip at that code, and its distance from 4.0 V
     - ``trim`` bench ``trip_v`` and ``trip_error_v``
     - 1 mV
   * - ``trim`` bench ``trip_v``
     - ``pulse`` bench ``trip_up_v``, on a ramp ten times faster
     - 50 mV

It exits non-zero on a disagreement, a missing log or figure, or a garbled line. In the two-core run of
``.ci/run`` on the layout of the present sizes (``make tb``, 15 s), the peaks agreed to
0.08 mV and 0.00%, ``tb_dc`` read the untrimmed trip 1.2 mV below the trim bench, and the pulse bench read the
trimmed trip 8.3 mV above the trim bench, on its faster ramp. The hand trips at codes 0 and 15 lay 55.5 and
22.7 mV above the trim bench's, the hand steps 6.0% and 6.9% below the steps bench's largest and smallest, and
the hand standby currents within 1% of ``start_a`` and 1.2% of ``leak_a``. The steps bench's nearest code was the
trim bench's code 9, and its trip at that code lay 0.04 mV from ``trip_v``.
