Sign-off
========

The clamp is signed off on its extracted layout. ``signoff``, the machine's sign-off command, judges the
extracted layout against the specification in ``signoff/clamp.limits.toml``, with the figures of the command
benches in ``signoff/clamp.toml`` (``doc/benches.rst``). The specification is locked in ``../shared/lock``, and ``make lock`` copies it
into the project.

Reading the sign-off
--------------------

``signoff run`` writes the table of the specification to ``build/signoff/clamp/spec/table.md``. Each row gives
its limit, its worst figure and the corner or sample where it lies, the least and greatest figure over all
corners, and whether the row is met. Every printed figure, with its row and corner, is in
``build/signoff/clamp/spec/values.csv``.

Planted faults
--------------

Every ``signoff run`` also plants the faults of ``signoff/clamp.toml``, each a patch in ``tests/faults/`` applied
to a copy of the project, and fails when a fault is not caught by its check.

======================================================= ========================================
fault                                                   check
======================================================= ========================================
the big FET at a quarter of its width                   ``pulse_peak``
``R_T`` shorted in the layout                           ``lvs`` and ``pulse_peak``
``C_T`` opened in the layout                            ``lvs`` and ``pulse_peak``
an extra inverter in the chain                          ``leakage``
the two calibrator errors                               ``trip``, ``trip_centre``
the two missing guard rings                             ``make guard-check``
======================================================= ========================================

``doc/design_review.rst`` gives, for each, why its check fails and the figure that failed.

Open items
----------

``signoff/pending`` lists every row that is not met and every part of the specification that is not built yet.
No release is made while it holds a row.

Continuous integration
----------------------

``.ci/run`` runs the tests, builds the netlist and the layout from source and runs the sign-off, as the two
set-up commands ``make test`` and ``make signoff`` do. It also runs the optimiser's short check
(``make size-check``), and after the sign-off runs ``make tb``, ``make characterise``, ``make datasheet-check``,
``make veriloga`` and ``make veriloga-check``. It prints ``signoff/pending`` and each step's wall time, and fails when the sign-off or
any of those steps fails.

One run of the whole job on a fresh clone of the commit that merged the Verilog-A model's repair and the range
checks of every bench, held to two cores with ``taskset -c 3,4`` and with an empty HOME, took 2,209 s. The
machine was loaded at the time: the optimiser, ``make mc`` and two other simulations ran on its other cores.

==================================== ==========================================================
step                                 wall time
==================================== ==========================================================
tests (with the virtual environment) 144 s
``make size-check``                  356 s
build and ``make guard-check``       a few seconds
``signoff run``                      728 s (358 s of benches and 370 s for the ten faults)
``make tb``                          16 s
``make characterise``                800 s
``make datasheet-check``             a few seconds
``make veriloga-check``              160 s
whole job                            2,209 s
==================================== ==========================================================

The characterisation is the longest step after the sign-off. On two cores it keeps the job within 45 minutes,
so CI runs it.
