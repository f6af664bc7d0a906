The clamp's Verilog-A model
===========================

``views/clamp.va`` is a behavioural model of the clamp for system simulations in which the transistor-level
clamp is too slow, such as the rectifier's start-up with a storage capacitor. It has the symbol's ports and
behaves like the extracted clamp in its standby current, its trip and hold at each trim code, its on-state
current and its response to the specified surge. OpenVAF compiles it for ngspice, and on the pulse bench it
runs about 20 times faster than the extracted netlist.

Ports and parameters
--------------------

================ ========= ===================================================================
port             direction function
================ ========= ===================================================================
``vdd``          inout     storage rail
``vss``          inout     ground
``trim0``-``3``  input     trim code, a bit is set when its pin lies above half the rail
================ ========= ===================================================================

=============== ============================================================================================
parameter       meaning
=============== ============================================================================================
``process``     -1 for ``ss``, 0 for ``tt`` and 1 for ``ff``, at 25 C (values in between are interpolated)
=============== ============================================================================================

The temperature is the simulator's, held to -40 to 125 C. Every other parameter is a fitted value at one of the
five fitted cases (``_ss``, ``_tt`` and ``_ff`` at 25 C, ``_cold`` and ``_hot`` at ``tt`` at -40 and 125 C) and
is best left alone. The ``sf`` and ``fs`` corners, the passive corners and mismatch are not modelled.

Using it in ngspice
-------------------

Compile it with ``make veriloga``, which writes ``build/views/clamp.osdi``, load that file before the circuit
is read, and wrap the model in a subcircuit named ``clamp`` so that a deck written for the clamp's netlist runs
unchanged::

    .model clamp_model clamp_va process=0
    .subckt clamp vdd vss trim0 trim1 trim2 trim3
    nmodel vdd vss trim0 trim1 trim2 trim3 clamp_model
    .ends clamp

    .control
    pre_osdi build/views/clamp.osdi
    ...
    .endc

Hold the trim pins at code 0 from power-up until the calibrated code is loaded, as for the clamp itself.

How it works
------------

The detector is an internal node ``x`` with ``C_T`` from the rail and ``R_T`` to ground, from the hand
equations. Once ``x`` passes the first stage's threshold (by hand, at a 3.3 V rail), a state node rises with
the detector's delay and falls with the chain's release time, estimated by hand from the first stage's weak
load. The static trigger is a logistic step of the rail whose threshold falls from the trip towards the hold
as the gate rises, so the hysteresis comes from the gate's own state; its width and centre put the DC folds
of that loop at the trip and the hold of the code. It drives a second state node with the static path's delay.
The gate follows the rail times the larger drive of the two paths, and the big FET's current follows the gate
with an alpha-power law, a mobility term and an impact-ionisation term. The standby current is the clamp's at
3.3 V for the code, shaped by a soft knee fitted at 2.0 V. Between codes 0, 8 and 15 the trip, hold and
standby current follow the binary weights of the trim string.

Fitting
-------

``make veriloga-fit`` runs the ``model_fit`` bench of ``signoff/veriloga.toml`` on the extracted layout at
``tt``, ``ss`` and ``ff`` at 25 C and at ``tt`` at -40 and 125 C. At codes 0, 8 and 15 it sweeps the rail from
0 to 10 V and back in the ``dc`` bench's manner and runs the ``pulse`` bench's surge from 3.3 V and from 0 V.
``liptrim.clamp.veriloga table`` writes those figures, with the hand figures of the detector and the big FET's
threshold, to ``views/clamp_va.csv``, and ``liptrim.clamp.veriloga write`` fits the model to that table and types
out ``views/clamp.va`` from the template ``liptrim/clamp/decks/clamp.va.j2``. Both files are generated, and the
model can be regenerated from the table alone, without a simulation:

* Trip and hold are the sweep's crossings of 1 uA per um of big-FET width, moved up by half the 10 mV sweep
  step, because a crossing only says that the jump lies in the step above it.
* The on-state law is fitted by least squares to the currents at 4.5 to 10 V, with the threshold by hand.
* The two delays are fitted by integrating the model's own equations in Python over the surge. The detector's
  delay gives the clamp's peak from 3.3 V at code 8, and the static path's delay its peak at code 15, where the
  trip lies nearest the rail, in three alternating rounds.

Run ``make veriloga-fit`` after any change of the sizes or the layout, and commit both files.

Check
-----

``make veriloga-check`` regenerates the model from the committed table and fails when it differs from
``views/clamp.va``. It then compiles the model, runs the ``model`` bench, which runs the extracted clamp and
the model on the same decks at the five cases and codes 0, 8 and 15, and compares each pair with
``liptrim.clamp.veriloga check``:

=============================== ======= ==================================================
figure                          limit   worst difference in the run below
=============================== ======= ==================================================
standby current at 3.3 V        10%     0.01%
DC up crossing (trip)           20 mV   7.2 mV, ``ss`` code 0
DC down crossing (hold)         20 mV   10.0 mV, one sweep step, ``ss`` code 8
rail current at 5 V             10%     0.17%, ``tt`` at 125 C, code 0
surge peak from 3.3 V           100 mV  30.8 mV, ``ff`` code 8
surge peak from 0 V             100 mV  3.6 mV, ``ss`` code 0
rail 20 us after the surge      50 mV   2.9 mV, ``tt`` at 125 C, code 15
=============================== ======= ==================================================

The figures are from the run of ``make veriloga-check`` in ``.ci/run`` on a fresh clone of the commit that added
the datasheet, on two cores, with the model fitted from the table committed with it. The differences were the
same in every CI run of this model. In that run the three pulse runs of a case took 15.9 to 19.7 s on the
extracted clamp and 0.65 to 1.05 s on the model, 19 to 27 times faster. CI runs ``make veriloga`` and ``make veriloga-check`` after the
sign-off, and a missing OSDI file, a failed compile or a figure missing on either side fails the check.

Known limits
------------

* After the surge, the model's rail falls to about 1.5 V before the chain lets go, where the clamp's falls to
  0.8 V. The release time is a hand estimate and no figure compares it.
* The ringing after the peak from 3.3 V is reproduced only roughly, and only the peak is compared.
* The model sees the poly resistors as the extracted netlist does, without their temperature coefficient
  (design review finding F3), because it is fitted to that netlist.
