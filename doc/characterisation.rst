Characterisation
================

The specification's rows say whether the clamp is good enough. The figures here tell you how to use it: how
much current it sinks at a given rail, how high the storage rail may sit and still let the clamp go after a
surge, how fast the rail may be powered up, and what trip each code gives over temperature. They are measured
on the extracted layout by command benches that ``make characterise`` runs through ``signoff sim`` and
``signoff/characterise.toml``, whose stretch rows carry no limit and only print. CI runs it after the sign-off.

Every figure below is from one run of ``make characterise CHARACTERISE_JOBS="-j 6"`` on six cores, on the
layout of the present sizes. The figures of each bench land in
``build/signoff/characterise.sim.BENCH/spec/values.csv``, and ``liptrim.clamp.reports.characterise`` prints each figure's
worst corner and the two cross-checks named below. CI's runs of the same command gave the same figures. The whole
command took 864 s on two cores in ``.ci/run`` and 525 s on four cores, most of it in the ``operating_rail``
bench (about 75 s a corner on one core).

Pulsed I-V
----------

The ``pulsed_iv`` bench drives 100 ns rectangular current pulses of 13 amplitudes from 0.05 A to 2 A into the
rail, with 10 ns edges, and reads the rail voltage and the clamp's current averaged over the last 20 ns of each
pulse, as a transmission-line pulse tester does (*ESD Protection Notes*, section 7). Each pulse is its own
transient, once from the rail precharged to 3.3 V through 10 kOhm and once from 0 V, at code 8. The rail carries
the surge's 100 pF, because without it the solver could not follow the rail's edge, and it settles within a few
nanoseconds at these currents.

=================== ============== ================= ======================================
figure              ``tt``, 25 C   worst             where
=================== ============== ================= ======================================
rail at 0.5 A       5.011 V        5.782 V           ``ss`` at 125 C
rail at 1 A         7.653 V        8.315 V           ``ss`` at 125 C
rail at 2 A         9.974 V        10.588 V          ``ss`` at 125 C
on-resistance       3.31 Ohm       3.38 Ohm          ``ff`` at 25 C
current at 6.0 V    0.651 A        0.530 A           ``ss`` at 125 C
=================== ============== ================= ======================================

The two starts differ by less than 1 mV at 0.5 A and above. From 3.3 V a pulse of 0.1 A or less fires the
detector and the clamp then pulls the rail below where it started, to about 1.5 to 2 V, until the pulse's
current flows with the gate at the rail, so the curve from 3.3 V folds back at its first points. The current at
5 V on the curve from 0 V agrees with the DC sweep's to 0.01% at ``tt`` (0.49853 A against 0.49849 A), which
``liptrim.clamp.reports.characterise`` checks to 5%.

Highest operating rail
----------------------

A clamp that has fired stays latched while its static path holds, so the storage rail must sit low enough for
it to let go. A weak source cannot hold a latched clamp, so the ``operating_rail`` bench reads the latched branch
with a stiff one. Each trial precharges the rail to 3.0 V through 10 kOhm, fires the clamp with the specified
surge (0.5 A into 100 pF for 1 us), and at the end of the surge's fall switches the rail onto a stiff source
(10 mOhm) at the trial's voltage. The clamp has let go when its current is 10 uA or less 20 us later. A
bisection with a fixed count of trials finds the highest such rail to 10 mV, between 3.0 V and the code's trip
at the corner's temperature, for the calibrated code and codes 0 and 15 at every corner. The rail is precharged
to 3.0 V and not 3.3 V, because code 15 trips at 3.297 V at ``ff_hot``.

================ ====== =================== =========== ===========
corner           code   at the code         code 0      code 15
================ ====== =================== =========== ===========
``tt``           9      3.868 V             4.375 V     3.516 V
``ss``           12     3.862 V             4.584 V     3.692 V
``ff``           5      3.911 V             4.179 V     3.360 V
``sf``           7      3.909 V             4.277 V     3.472 V
``fs``           10     3.881 V             4.470 V     3.568 V
``ff_rc_high``   3      3.900 V             4.063 V     3.235 V
``ss_rc_low``    15     3.868 V             4.750 V     (the code)
``ss_cold``      12     3.848 V             4.678 V     3.653 V
``ss_hot``       12     3.710 V             4.304 V     3.566 V
``ff_cold``      5      3.984 V             4.307 V     3.355 V
``ff_hot``       5      3.615 V             3.837 V     3.158 V
``sf_hot``       7      3.640 V             3.949 V     3.290 V
``fs_hot``       10     3.666 V             4.166 V     3.416 V
================ ====== =================== =========== ===========

At the calibrated code the lowest figure is 3.615 V at ``ff_hot``, so a rail held at up to 3.6 V lets a fired
clamp go at every corner. Every code let go at 3.0 V at every corner. At codes far from the calibrated one, and
at the hot corners, the clamp often let go of its latch but its static path still drew more than 10 uA near the
trip, and the figure is then where that current falls to 10 uA; the bench says so for each such code. Code 15
lies below 3.3 V at the hot ``ff`` and ``sf`` corners and at ``ff_rc_high`` because its trip there is close to
the rail, and the calibrator never chooses it at those processes.

At ``tt`` the bench also runs the pulse bench's own deck at the calibrated code, whose ``hold_v`` reads the same
branch at the trip current (1 uA per um of big-FET width) on a stiff rail falling 10 mV/us. It found 3.8495 V,
18.5 mV below ``release_top_v``, and the bench allows 30 mV: the bisection reads up to 10 mV low, and the latch
lets go between two 10 mV points of the DC sweep, so both criteria fall at nearly the same rail.

Shortest safe power-up
----------------------

The ``power_up`` bench ramps the rail linearly from 0 V to 3.3 V at code 0, the power-up code, holds it 3 us, and
reads the peak shunt current, the drain current summed over the big FET's fingers (a fast ramp charges ``C_T``
and the junctions with far more than 10 uA). A bisection on a logarithmic scale with a fixed count of runs
finds the shortest ramp whose peak stays at or below 10 uA, to 5%, between 100 ns and 20 us.

================ ============ ================ ============ ============ ================
corner           shortest     corner           shortest     corner       shortest
================ ============ ================ ============ ============ ================
``tt``           3.11 us      ``ff_rc_high``   4.70 us      ``ff_cold``  2.52 us
``ss``           2.74 us      ``ss_rc_low``    2.05 us      ``ff_hot``   9.11 us
``ff``           3.52 us      ``ss_cold``      2.14 us      ``sf_hot``   11.68 us
``sf``           3.98 us      ``ss_hot``       5.32 us      ``fs_hot``   5.32 us
``fs``           2.74 us
================ ============ ================ ============ ============ ================

Power the rail up no faster than 0 to 3.3 V in 12 us. No corner fired on the 20 us ramp of the specification.

At ``tt`` the hand equations of ``liptrim.clamp.hand`` put the ramp at which ``x`` just reaches the first stage's
threshold at 6.77 us, 2.18 times the bench's 3.11 us, outside the ratio of 1.5 that the bench allows. This is a
listed miss, which the bench prints without failing. The hand margin is least at the bottom of its own search, a
0.97 V rail (the stage-2 PMOS threshold), where the first stage's threshold is only 0.24 V, while the bench's
shunt peaked at a rail of about 1.85 V, so the hand ramp margin is too pessimistic at low rails.

Trip against code
-----------------

The ``steps`` bench reads the trip at all 16 codes with each code held, as a part trimmed at 25 C would be, and
prints them in code order as ``trip_v``. ``make characterise`` runs it at ``tt``, ``ss`` and ``ff`` at -40, 25 and
125 C.

========== ========== ========== ========== ========== ==========
process    temp       code 0     code 8     code 15    step
========== ========== ========== ========== ========== ==========
``tt``     -40 C      4.586 V    4.078 V    3.639 V    63.2 mV
``tt``     25 C       4.510 V    4.034 V    3.623 V    59.2 mV
``tt``     125 C      4.284 V    3.857 V    3.491 V    52.9 mV
``ss``     -40 C      4.775 V    4.254 V    3.804 V    64.8 mV
``ss``     25 C       4.718 V    4.228 V    3.805 V    60.9 mV
``ss``     125 C      4.518 V    4.076 V    3.696 V    54.8 mV
``ff``     -40 C      4.405 V    3.911 V    3.483 V    61.5 mV
``ff``     25 C       4.312 V    3.850 V    3.451 V    57.4 mV
``ff``     125 C      4.061 V    3.650 V    3.297 V    51.0 mV
========== ========== ========== ========== ========== ==========

The step is the mean over the 15 steps. At ``tt`` and the code chosen there (9) the trip is 4.015 V at -40 C,
3.975 V at 25 C and 3.804 V at 125 C. The trip at code 8 at ``tt`` and 125 C agrees with the DC sweep's up
crossing to 1.4 mV, which ``liptrim.clamp.reports.characterise`` checks to 10 mV.
