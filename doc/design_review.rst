Design review findings
======================

The clamp follows the plan after two reviews. The first found eleven faults (R1 to R11), each fixed in the plan before any circuit was drawn. The second read the plan once more and raised cases B1 and B2. This table tells you, for each finding, the failing case, what it breaks, the fix or the reason for none, and the test or run that covers it now. A finding whose test comes with a later part of the project says so, and that part stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 13 28 22

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
   * - R1
     - The RC detector alone could not hold the big FET through a 1 us plateau from a 3.3 V rail. At 0.5 A the FET clamps below the trip and hold voltages, so the hold time needed a negative or impossibly long time constant.
     - breaks ``pulse_peak``
     - The detector only catches the edge. The static path, with the hysteresis device on ``g``, holds the clamp through the plateau.
     - ``pulse`` bench at all 13 corners, from 3.3 V and from 0 V, with the lowest gate voltage over the plateau printed as ``gate_min_v``.
   * - R2
     - A ratioed, PMOS-referenced first stage turned the big FET on during power-up below about 1 V (10 to 41 mA on the 20 us ramp).
     - breaks ``ramp_peak``
     - ``C_T`` runs from the rail to ``x`` and ``R_T`` to ground. The first stage is NMOS-referenced and the chain is even, so every pull-down of ``g`` follows the rail.
     - ``ramp`` bench at all 13 corners on the extracted layout, at code 0 and at code 8. In a sign-off run (``signoff run signoff/clamp.toml``) on the extracted layout of the present sizes, the peak current was 3.34 uA at most (``sf_hot``, code 0) against 10 uA. The hand ramp margin against ngspice at ``ff_hot`` runs in ``liptrim compare`` and ``tests/clamp/reports/test_compare.py``. It found the margin at ``ff_hot`` to be 0.002 V by hand and -0.028 V in ngspice, least at a 0.76 V rail, so ``x`` can cross the first stage's threshold early in the ramp there (F4).
   * - R3
     - Trip and hold fall with temperature. With an 8 mV/K stack the hold is 2.8 V at 125 C, so the clamp latches after a surge.
     - breaks ``ramp_peak``, latches the harvester
     - Stack and sense device biased near their zero-temperature-coefficient density. The optimiser holds the hot trip and hold. The own row ``pulse_recovery`` checks release at every corner.
     - ``pulse_recovery`` at the 125 C corners, now gated by the hold rule of B1. In the optimiser run of the sizing report (``liptrim size --sizes design/clamp.start.toml --trials 30 --seed 1``, on the schematic), the trip at 125 C with the 25 C code is 3.794 V or more and the hold 3.665 V or more, both least at ``sf_hot``, against 3.45 V and 3.4 V. These figures do not include the poly's own drift, which ngspice drops (F3). ``ramp_peak`` and ``trip_temperature`` come with the ramp and trim benches.
   * - R4
     - A big-FET width chosen at 25 C loses about 16% of its current at 125 C, so ``ss_hot`` would clamp at 6.3 V or more.
     - breaks ``pulse_peak`` at ``ss_hot``
     - Every optimiser step runs at all 13 corners, and ``W_big`` lies in a window between ``ss_hot`` and ``ff_cold``.
     - ``pulse_peak`` at ``ss_hot`` on the extracted layout: 5.857 V there, the worst corner, in the sign-off run with the optimiser's sizes (``W_big`` 860 um), against the row's 6.0 V. In the optimiser run of the sizing report (``liptrim size --sizes design/clamp.start.toml --trials 30 --seed 1``, on the schematic), the big-FET step's window put the worst peak at 5.673 V at ``fs_hot`` against the architecture's 5.7 V, and the plateau 0.483 V above the hold at ``ff_cold`` against 0.1 V; the extracted layout adds about 0.2 V at ``ss_hot``.
   * - R5
     - Wiring resistance at 0.5 A was not budgeted. A 100 um finger's met1 strip drops 0.7 to 2 V, and a capacitance-only extraction hides it.
     - breaks ``pulse_peak`` on silicon
     - Fingers of 20 um or less, met2 straps, met3 and met4 buses, at most 0.2 Ohm pin to pin, and extraction with ``parasitics = "rc"``.
     - ``pulse_peak`` on the RC extraction. The surge plateau, where the clamp carries 0.5 A with its gate at the rail, read 4.448 V on the extracted layout in the sign-off run and 4.370 V on the schematic (``signoff sim signoff/clamp.toml pulse --corner tt --schematic``), so the wiring adds about 0.16 Ohm.
   * - R6
     - The linear part of the string still carries about half of ``I_t`` at 3.3 V, so 800 kOhm gave 0.55 to 0.75 uA of standby current.
     - minor
     - ``I_t`` of 0.45 uA or less and about 6 MOhm of poly.
     - ``leakage`` row, judged on the trim bench's ``leak_a`` at the calibrated code: 0.500 to 0.656 uA over the seven 25 C corners in ``signoff run``, worst at ``ss_rc_low``, against 1 uA. The hand standby estimate matches an ngspice operating point of the whole schematic at ``tt`` and code 8 within 1% (0.559 against 0.554 uA, ``liptrim compare``), and with the optimiser's sizes ``liptrim hand`` prints 0.51 to 1.23 uA over the 13 corners. In the optimiser run of the sizing report (``liptrim size --sizes design/clamp.start.toml --trials 30 --seed 1``, on the schematic) the trimmed standby current at 25 C is 0.500 to 0.656 uA (worst at ``ss_rc_low``), inside the 1 uA row but over the 0.3 uA budget, and ``I_t`` stays over 0.45 uA (F6).
   * - R7
     - With ``C_T`` below ``x``, an open ``C_T`` left about 60 fF on ``x``, so the detector still fired and the fault could never fail.
     - breaks the fault gate
     - Fixed by the topology of R2, in which an open ``C_T`` disables the detector. If the static path alone keeps the peak below 6.0 V, the fault stays as a listed miss.
     - Faults ``c_open_pulse`` and ``r_short_pulse`` in every ``signoff run`` (see Planted faults below): without the detector, run A from 3.3 V passed 6.3 V at every corner and stopped there.
   * - R8
     - An extra inverter makes every code trip near 0.84 V, so the calibrator divided by a zero step and the bench crashed.
     - breaks the fault gate and CI
     - The calibrator refuses a degenerate or reversed trim, and the trim bench then prints only ``untrimmed_v`` and ``leak_a`` at code 8.
     - ``tests/clamp/test_calibrate.py`` (each refusal just past its limit) and ``tests/clamp/benches/test_trim.py``, where the stand-in latch, whose trip does not move with the code, and a 1 kOhm stand-in that conducts from the start both make the calibrator refuse and the bench print ``leak_a`` and exit 0. The fault ``extra_inverter`` in every ``signoff run``, where the bench printed ``leak_a`` of 0.260 to 0.290 A at the seven 25 C corners (see Planted faults below).
   * - R9
     - A one-code error moves the trip by at most 0.1 V and never leaves the 0.2 V window, so ``calibrator_off_by_one`` could never fail ``trip``.
     - breaks the fault gate and the release
     - The ``trip`` fault is the off-by-one bit index in the code-to-pin mapping. The one-code error is aimed at ``trip_centre``.
     - Faults ``calibrator_off_by_one`` and ``calibrator_off_by_one_centre`` in every ``signoff run``. In the run named under T3 the first failed ``trip`` at ``ff_rc_high`` (3.562 V, four corners outside the window) and the second failed ``trip_centre`` at ``tt`` (0.083 V, three corners over 0.07 V).
   * - R10
     - The Verilog-A check asked for 20% current agreement across a 400-fold jump between 10 mV sweep points.
     - breaks the project's own check
     - Trip and hold each within 20 mV, current within 20% on the continuous branches only.
     - Verilog-A comparison with a model shifted by 30 mV that must fail, later (``views:veriloga``).
   * - R11
     - About 31 minutes of simulation on one core threatens the 60 minute CI limit.
     - threatens CI
     - Each bench does all its work in one ngspice process, and CI prints the sign-off's wall time.
     - ``.ci/run`` prints the wall time of ``signoff run``.
   * - B1
     - The recovery row passes a clamp whose hold voltage is below the operating rail. After the surge the 10 kOhm source cannot keep the clamp on, so the rail reads 3.3 V at 20 us, while on a storage capacitor the clamp drains the store and on a stiff supply it draws hundreds of mA.
     - hides a latch-up
     - The ``pulse`` bench measures the hold voltage at the corner's temperature and prints ``recovered_v`` only when the hold voltage is 3.45 V or more. The hold is read from a slow falling transient ramp, because ngspice DC sweeps of this bistable circuit jump between branches and give the same answer in both directions. The optimiser must use 3.45 V as well.
     - ``pulse_recovery`` at all 13 corners, and the own stretch row ``pulse_hold``. The case held for the first sizes of the static path: in a sign-off run on the extracted layout at code 8, the rail read 3.22 V at ``sf_hot`` and 3.29 V at ``ff_rc_high`` 20 us after the surge, both passing 3.2 V, while the hold voltages were 3.27 V and 3.38 V. The bench withheld ``recovered_v`` there, and the static path was then resized (stack 0.42/20, sense 2/2, shorter resistors), after which the lowest hold is 3.55 V at ``ff_hot``. The optimiser holds the hold at 3.45 V or more at the trimmed code and at code 8 at every corner. In the optimiser run of the sizing report (``liptrim size --sizes design/clamp.start.toml --trials 30 --seed 1``, on the schematic) the least is 3.665 V at ``sf_hot`` trimmed and 3.529 V at ``ff_hot`` at code 8. In the sign-off run on the extracted layout at code 8, ``pulse_hold`` is least at ``ff_hot`` with 3.572 V, and ``pulse_recovery`` at ``sf_hot`` with 3.288 V.
   * - B2
     - The trim register holds the reset code 8 until the calibrated code is loaded. A part trimmed to a low code (higher trip) then powers up with a trip several tenths of a volt below its trimmed one, and at 125 C the ramp to 3.3 V can fire the clamp.
     - breaks ``ramp_peak`` on power-up
     - Hold the trim pins at code 0, the highest trip, until the calibrated code is loaded, and keep code 8 for calibration only. The ramp bench must run at code 0 as well.
     - The ``ramp`` bench powers the rail up at code 0 and then at the calibrated code (code 8 before the calibrator existed), in one ngspice process, and ``ramp_peak`` judges both at all 13 corners. In the sign-off run at code 8 the worst peak was 3.34 uA at code 0 and 3.32 uA at code 8, both at ``sf_hot``. The datasheet's rule (hold the pins at code 0 until the calibrated code is loaded) stands on ``views:datasheet``. The case held for the first sizes of the static path in a short schematic run at ``ff`` and 125 C with the rail ramped slowly up to 5 V: at code 8 the trip was 3.41 V and the clamp drew 336 uA at 3.3 V, while at code 0 the trip was 4.06 V and the current 1.2 uA. A part at ``ff``, whose untrimmed trip at 25 C was 3.70 V, is trimmed to a code below 8, so it powered up with code 8 in exactly this state. The resized static path draws 1.2 uA at ``ff``, 125 C and code 8 in the same kind of run, so the process corners no longer show it, but a part whose untrimmed trip lies 0.4 V low still would.

Found while building the first cut
----------------------------------

Two more faults turned up when the first cut was simulated, and both are fixed. F3 and F4 turned up with the hand equations. F3 is measured by the poly study of ``make crossings`` and F4 is open. F5 and F6 turned up with the optimiser; F5 is fixed and F6 is open. F7 turned up with the benches on the extracted layout and is fixed in the benches. F8 turned up in a render of the layout and is fixed in the layout generator.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - id
     - finding and failing case
     - fix
     - covered by
   * - F1
     - Below the PMOS threshold (about 0.8 V) nothing pulls ``n1`` up, so ``MP2`` holds ``g`` at the rail and the big FET conducts in weak inversion. At ``sf`` and 25 C the schematic drew 0.53 mA at a 0.7 V rail, and the operating point of the precharged pulse run sat at 0.66 V instead of 3.3 V. A harvester delivering less than that current would never start the rail.
     - ``R_G`` (about 50 kOhm of poly) from ``g`` to ``vss`` keeps ``g`` low until the chain is defined. With it the schematic draws at most 0.1 uA at 25 C and 2.6 uA at 125 C over rails of 0 to 1.6 V at ``sf`` and ``ff``.
     - The ``pulse`` bench refuses a run A that does not start within 0.1 V of ``vdd``. The ``ramp`` bench covers power-up itself from 0 V at code 0 and code 8.
   * - F2
     - At ``ss_cold`` ngspice's gmin stepping settled on a false operating point with ``s`` at -1.3 V, and the pulse run then took minutes.
     - The bench uses source stepping (``gminsteps=0``), which found ``s`` at 0.68 V and a rail current of 0.53 uA.
     - Every ``pulse`` run, whose time is printed in its log.
   * - F3
     - ngspice ignores the temperature coefficients of ``res_xhigh_po``. The kit writes its body resistance as a function of its own voltage, which ngspice turns into a behavioural source that drops the model's ``tc1`` and ``tc2`` (about -0.25% per K). The device table measured the same resistance at -40, 25 and 125 C, and a plain resistor with the same coefficients does change. Every simulation here, the sign-off's included, therefore misses the poly's drift, which on silicon lowers ``R_S``, ``R_T`` and the trim string by about a quarter at 125 C.
     - The sign-off still runs without the drift. ``make crossings`` runs the ``pulse``, ``ramp`` and ``trim`` benches at the six hot and cold corners on copies of the extracted netlist whose ``res_xhigh_po`` bodies are scaled by each of the kit's two cards (``liptrim.kit.polytc``), and no row that the sign-off gates misses there. The drift reverses the trip's and the hold's fall with temperature instead of widening it.
     - ``tests/kit/test_devices.py`` regenerates the table at ``tt``, so a change in ngspice's handling shows there. The poly study of ``make crossings`` (``doc/crossings.rst``), with its check of one scaled resistor against the kit's older models at -40 and 125 C, and ``tests/kit/test_polytc.py``.
   * - F4
     - The hand equations put the power-up ramp margin at or below zero at the hot corners (0.002 V at ``ff_hot``, -0.008 V at ``sf_hot``), and ngspice gives -0.028 V at ``ff_hot``, least at a 0.76 V rail. There ``x`` (about 84 mV after 20 us) exceeds the first stage's threshold, which is low at a low rail, so ``n1`` can fall while the stage-2 PMOS begins to conduct.
     - Not restored. The optimiser's first step judges the ramp by the current the clamp draws on it, not by the margin of ``x``, and it kept ``tau`` at about 500 ns (``R_T`` of 21 um, ``C_T`` of 40 by 40 um). With its sizes ``liptrim compare`` gives the margin at ``ff_hot`` as 0.003 V by hand and -0.029 V in ngspice, least at a 0.76 V rail, while in the optimiser run of the sizing report (``liptrim size --sizes design/clamp.start.toml --trials 30 --seed 1``, on the schematic) the clamp draws at most 1.99 uA on the 20 us ramp, at ``sf_hot``, against 10 uA. So ``x`` does cross the threshold, but the chain does not turn the big FET on in the schematic.
     - ``ramp_margin`` in ``liptrim compare``, the optimiser's ramp rule at every corner, and ``ramp_peak`` from the ramp bench at every corner on the extracted layout in every ``signoff run``.
   * - F5
     - An operating point that ngspice solved with the rail at 3 V, in the optimiser's first slow-ramp deck, came out latched, with ``s`` at about 16 V, far above the rail, so the trip read from that run was meaningless. The case was seen while the deck was written; its corner and sizes were not recorded.
     - The optimiser's slow ramp and power-up ramp start from 0 V inside the transient and read trip and hold only after a 10 us lead-in, so no figure depends on an operating point solved at 3 V. The pulse bench's run A still starts from an operating point at 3.3 V; issue 8 makes every bench start from a state it can trust.
     - ``tests/clamp/test_evaluate.py`` runs the deck at ``tt`` and compares trip, hold, plateau, standby and ramp current with hand figures.
   * - F6
     - The architecture keeps the stack current at the trip, ``I_t``, at 0.45 uA or less so that the standby current stays under 0.3 uA at 25 C. No attempt has reached either. The stack must drop the trip less the sense voltage, about 3 V, at ``I_t``, and the kit's 5 V devices are binned only up to L = 20.2 um. The optimiser's hand seed scans the device table's stack candidates (pfet and nfet, W 0.42 um, L 2 to 20 um, one to three devices) at 0.4, 0.5, 0.6, 0.7 and 0.8 uA. At 0.4 uA no candidate centred the trip at 4.0 V with a step of 0.05 to 0.09 V and a hold at 125 C 0.1 V above its rule, and at 0.5 uA one pfet of L = 20 um did (log of the sizing report's run). In that run's leakage step the TPE trials with two- and three-device stacks scored worse on the rules than one device.
     - None yet. Three attempts are recorded. (1) The first cut (stack 0.42/20, ``R_S`` of 176 um): ``I_t`` 0.65 to 0.95 uA by hand. (2) The optimiser with the standby current as the leakage step's only aim: stack 0.42/16, ``R_S`` of 266 um, ``I_t`` 0.50 to 0.71 uA by hand, standby 0.543 uA worst at ``ss_rc_low``. Its mean trim step was 0.091 V and its hold at code 8 3.473 V, both close to their limits, so the leakage step's cost was given aims of 0.085 V for the step and 3.5 V for the hold. (3) That optimiser, the run of the sizing report: its leakage step kept the first cut's static path, standby 0.656 uA worst at ``ss_rc_low``, mean step 0.062 V, hold at code 8 3.529 V. The best standby figure is that of attempt 2. The committed sizes are those of attempt 3, because the committed optimiser makes them and the trim step and hold margins matter more than the 0.3 uA budget. Neither is a locked row: the ``leakage`` row asks for 1 uA.
     - ``liptrim hand`` prints ``I_t`` at every corner and names each over 0.45 uA. The item stays open in ``signoff/pending`` (``liptrim:optimiser``).
   * - F7
     - The kit models the body of ``res_xhigh_po`` with a voltage coefficient whose factor falls to zero near 100 V across a segment (96 V for ``R_G``, 226 V for the longest ``R_S`` segment) and turns negative beyond it. Newton iterations that wander there settle on false solutions. With the operating point solved at the precharged rail, mismatch samples 138 and 167 of 200 at ``tt`` started run A of the pulse bench at about 1 V, with two segments of ``R_H`` or ``R_B3`` carrying 158 V to 266 V. A DC sweep of the rail from 0 to 10 V restarted failed points from scratch and landed on such solutions or on the latch's other state, from 3.94 V on at ``tt``, and stopped with errors at most of the nine characterisation points.
     - Every bench starts from the discharged clamp at 0 V. Run A of the pulse bench and of the optimiser's pulse run ramp the precharge up inside the transient and settle before the surge. The ``dc`` bench and ``tb_dc`` ramp the rail slowly (1 s each way) instead of sweeping it, and the ``dc`` bench uses no sample at which an inner net or a resistor terminal lies more than 0.5 V outside the rails.
     - ``make mc``, which runs the pulse bench on the same 200 samples outside CI. On the layout with guard rings, samples 64 and 94 gave no figure until run C, the stiff ramp, moved into its own process with a check of the physical range: its trapezoidal steps had shrunk to femtoseconds at the trip, and the detector node ran to -133 kV (64) or the sense node to 830 V (94), in a process of its own as much as after runs A and B. Run C now stops once ``s`` or ``x`` leaves -0.1 V to the ramp's top plus 0.5 V, and a run outside that range, or with the rail current above the trip current while ``g`` is low at rest, is repeated once with Gear integration, which gave 3.9828/3.8471 V and 3.9820/3.8502 V for trip and hold. Every other bench judges its runs the same way through ``liptrim/clamp/benches/physical.py``. In the ``make mc`` run of the package split, all 500 trim and all 200 pulse samples printed every figure. ``tests/clamp/benches/test_pulse.py`` reads the stored false states of samples 64 and 94, which must fail the check, and the rail check of run A at 0 V; ``make characterise`` in CI runs the ``dc`` bench at all nine points.
   * - F8
     - The NMOS row, the PMOS well and the big FET each sat in a single tap ring, and the poly resistor array had none. The big FET injects substrate current in every surge, and dense, close substrate and well contacts are the best measure against latch-up (*ESD Protection Notes*, section 2.3), while the circuits near a clamp want guard rings against substrate coupling (*ESD Protection Network Design*, section 4.3).
     - The big FET keeps its p+ ring tied to ``vss`` and gains an outer n+ ring in its own band of n-well, tied to ``vdd`` through the drain plate. The resistor array gets a p+ ring tied to ``vss``. Every ring is closed, contacted along its whole length and strapped to its rail in metal.
     - ``make guard-check`` (``layout/guard.py``) in CI on the layout that the job builds, and the faults ``guard_ring_missing`` and ``guard_ring_missing_resistor`` in every ``signoff run``, each of which must make it report "guard ring missing". ``tests/layout/test_guard.py`` types out rings with a one-grid gap, the wrong implant, a contact pitch just either side of 2.0 um, the wrong net, no ring, and a big FET with its inner ring only.

Third review
------------

A third reading of the work items raised T1 to T5. T2 and T3 came with the trim and steps benches, T1 with the planted faults, T4 with the characterisation of the highest operating rail and T5 with the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 32 13 28 22

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
   * - T1
     - A layout fault that breaks LVS leaves the extracted netlist with only the top cell's labelled nets, and the layout labels only the six ports. The pulse bench's probe of ``v(xdut.g)`` for ``gate_min_v`` is then an ngspice error that voids the run, and signoff counts a crash as no catch.
     - loses ``r_short_pulse`` and ``c_open_pulse``
     - The pulse bench probes ``g`` only where the netlist names it, and otherwise withholds ``gate_min_v`` with a message and prints both peaks. A surge run also stops once the rail passes 6.3 V, because with the big FET at a quarter of its width ngspice crawled for minutes near 6.5 V, where the kit's models have no breakdown.
     - Faults ``r_short_pulse``, ``c_open_pulse`` and ``big_fet_quarter`` in every ``signoff run`` (see Planted faults below), and ``tests/clamp/benches/test_pulse.py``, which runs the bench on a stand-in clamp without a net ``g`` and reads a stored log of surge runs that stopped.
   * - T2
     - The trim bench was to ramp across the window from an operating point. Near 3.3 V such a start gave false solutions before (F5 with ``s`` at 16 V, F7 with 158 V to 266 V across poly segments). With the extra inverter the clamp conducts from the start, so there is no rising crossing, and a bench that treats the missing crossing as a failed simulation exits non-zero before the calibrator's refusal path can print ``leak_a``.
     - spoils the 500-sample proof, loses ``extra_inverter``
     - Every trim and steps run starts from 0 V inside its transient: 0 to 3.0 V in 20 us, 5 us of settling, then 5 mV/us towards 5.5 V. A code that already draws the trip current where the slow ramp starts, or never reaches it, has its trip withheld with a message, and the bench exits normally; a failed simulation still exits non-zero.
     - ``tests/clamp/benches/test_trim.py``: a stored log in which code 8 conducts from the start, a log whose ramp never reaches the trip current, and an ngspice run on a 1 kOhm stand-in clamp, each printing its start currents and exiting 0. ``make mc``: all 500 trim samples printed every figure on both layouts, and all 200 pulse samples did before the guard rings (``doc/mc.rst`` now lists the two that did not after them). The fault ``extra_inverter`` in every ``signoff run``: no code had a trip, the calibrator refused, and the bench printed ``leak_a`` at code 8 and exited 0.
   * - T3
     - With 200 pulse samples in CI, each trimmed first once the calibrator exists, the pulse runs alone take about 47 minutes on two cores, and CI about 80.
     - breaks the 60 minute CI limit on two cores
     - CI keeps to the specification's 40 samples in ``signoff run``. The 200 pulse samples moved into ``make mc`` with the 500 trim samples, outside CI. A trim run must stay under 10 s and a steps run under 40 s on one core. The benchmarks for two cores are ``signoff run`` under 25 minutes and CI under 45.
     - ``signoff run signoff/clamp.toml`` in ``.ci/run`` on a fresh clone of the calibrator's commit under ``taskset -c 0,1``: 269 s in all (237 s of benches, 31 s for the two calibrator faults), with a trim analysis at 25 C in each of the 13 pulse and 13 ramp runs and in each of the 57 trim runs, which then run the trimmed trip and the standby current in a second ngspice process. The whole job took 16 minutes 36 seconds, with the tests at 228 s. Before the calibrator, ``signoff run`` took 155 s in the same kind of run. With the ten planted faults, ``signoff run`` in ``.ci/run`` on a fresh clone of the commit that planted them took 733 s on two cores (330 s of benches, 402 s of faults) and the whole job 1,391 s, while ``signoff run`` without the faults took 358 s on two other cores at the same time. On the whole machine (8 cores) and a fresh clone of the same commit, ``signoff run`` took 342 s with the faults (115 s of benches, 226 s of faults) and 98 s without them.
   * - T4
     - The highest operating rail was to be read as the rail at which a fired clamp lets go through a weak source. A weak source cannot hold a latched clamp (10 kOhm at 4 V gives under 0.1 mA against the 0.86 mA of the trip definition), so such a test finds the trip, not the latch, and would report a rail at which a real storage capacitor keeps the clamp latched.
     - a datasheet figure that would let the clamp latch on the storage rail
     - The ``operating_rail`` bench fires the clamp with the specified surge and then switches the rail onto a stiff source at the trial's voltage, and bisects to 10 mV for the highest rail at which the clamp's current falls to 10 uA or less within 20 us, at the calibrated code and codes 0 and 15 at every corner. At ``tt`` it also runs the pulse bench's deck, whose ``hold_v`` reads the same branch at the trip current on a stiff falling rail, and fails when the two differ by more than 30 mV.
     - ``make characterise`` in CI (``doc/characterisation.rst``): at ``tt`` and code 9, ``release_top_v`` 3.868 V against ``hold_v`` 3.8495 V, 18.5 mV apart. The lowest figure at a calibrated code is 3.615 V at ``ff_hot``. ``tests/clamp/benches/test_release.py`` reads stored trials that released and stayed latched, and the comparison just inside and past 30 mV.
   * - T5
     - A datasheet that names the commit that made it can never equal its regenerated copy, because the regeneration runs at the commit that contains it, so a freshness check would fail on every landing and would depend on a hash.
     - breaks CI
     - The datasheet names the commands and the input files that made it (``make datasheet``, the sign-off's and the characterisation's ``values.csv``, the pulse bench's waveforms, the LEF, the symbol, the limits and the histogram of ``make mc``), never a commit.
     - ``make datasheet-check`` in ``.ci/run``, which regenerates ``doc/datasheet.rst`` and its plots from the job's own sign-off and characterisation and fails where a committed file differs, and ``tests/clamp/reports/test_datasheet.py``, which checks that the rendered datasheet names no commit and names a stale file.

Planted faults
--------------

Each fault is a patch in ``tests/faults/`` that ``signoff run`` applies to a copy of the project before it rebuilds what the patch touches. The argument was worked out before the runs, and the figure is the one that failed in the fault run of ``signoff run signoff/clamp.toml --only faults`` on the commit that planted them (the CI run of that commit gave the same figures).

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - entry and patch
     - why the named check fails
     - what failed
   * - ``big_fet_quarter``: the big FET at 215 um in ``design/clamp.sizes.toml``
     - At 0.5 A a quarter of the width needs about 2.3 mA per um, three times what the hand table gives at a 6 V gate and drain (0.79 mA per um at ``tt``), so the plateau alone lies well above 6.0 V.
     - ``pulse_peak``: 6.498 V at ``ss_rc_low``, every run of both starts passing 6.3 V and stopping there (26 of 26 over 6.0 V).
   * - ``r_short_lvs``: a met1 strap along each segment of ``R_T``, layout only
     - ``x`` and the middle of ``R_T`` join ``vss`` in the layout but not in the schematic.
     - ``lvs``: 7 resistors in the layout against 8, and the schematic's net ``x`` unmatched.
   * - ``r_short_pulse``: the same strap
     - With ``x`` on ``vss`` the detector never fires, and the rail rises at 0.5 A into 100 pF, 5 V per ns, while the static path takes several ns (``t_s`` is 6.7 ns at ``tt``), so from 3.3 V the rail passes 6.0 V within a nanosecond.
     - ``pulse_peak``: 6.636 V at ``ff_cold``; run A passed 6.3 V at all 13 corners (20 of 26 runs over 6.0 V). From 0 V the chain still lags the rail and fires the big FET, so run B stayed below 6.0 V at most corners.
   * - ``c_open_lvs``: the top plate of ``C_T`` not tied to its ``vdd`` track, layout only
     - The plate becomes a net of its own.
     - ``lvs``: 16 nets in the layout against 15, port ``vdd`` lacking the capacitor's top plate.
   * - ``c_open_pulse``: the same opening
     - ``R_T`` holds ``x`` at ``vss`` and nothing couples the edge in, so the case is that of ``r_short_pulse``.
     - ``pulse_peak``: 6.500 V at ``tt``; run A passed 6.3 V at all 13 corners (13 of 26 runs over 6.0 V).
   * - ``extra_inverter``: a third inverter at the sizes of stage 2, in the device list
     - With an odd chain ``g`` rests at the rail, so the big FET conducts at 3.3 V, about 0.3 mA per um over 860 um.
     - ``leakage``: 0.290 A at ``sf`` (0.260 to 0.290 A at the seven 25 C corners); no code had a trip and the calibrator refused, so the bench printed ``leak_a`` at code 8.

The calibrator's two faults and the two guard-ring faults are described under R9 and F8.

