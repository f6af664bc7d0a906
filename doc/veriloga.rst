The clamp's Verilog-A model
===========================

``views/clamp.va`` is a behavioural model of the clamp for system simulations in which the transistor-level
clamp is too slow, such as the rectifier's start-up with a storage capacitor. It has the symbol's ports and
behaves like the extracted clamp in its standby current at every trim code, its trip and hold, its regulation
on a held current into 100 pF, its on-state current, its response to the specified surge and its firing on a
fast power-up. OpenVAF compiles it for ngspice, and on the pulse bench and the overdrive it runs 20 to 30 times
faster than the extracted netlist.

Ports and parameters
--------------------

================ ========= ===================================================================
port             direction function
================ ========= ===================================================================
``vdd``          inout     storage rail
``vss``          inout     ground
``trim0``-``3``  input     trim code, a bit is set when its pin lies above half the rail
                           (the clamp itself needs a set pin at the rail)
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
equations. The chain fires once ``x`` passes its rising threshold and lets go once ``x`` falls below its
falling threshold, both measured on the extracted clamp at rails of 1.2 to 3.3 V. Between those rails they
are taken straight, and beyond them they are held. The first stage's threshold falls by up to 0.2 V from a
3.3 V rail to a 1.2 V one, which decides whether a fast power-up fires the clamp, especially when it is cold. A
state node rises with the detector's delay and falls with the chain's release time, estimated by hand from
the first stage's weak load.

The static path regulates the rail through a logistic step of the rail, whose centre and width put the
clamp's regulation on a held 10 mA and 20 mA at code 8. It drives a second state node with the static path's
delay, and passes 0.15 of its drive to the gate at once so that a held current settles without ringing. Once
the gate passes half the rail the latch lowers the step by its span, so the clamp holds down to the hold
voltage. Below the big FET's regulation the chain's second stage draws up to 2 mA while it switches, and
this current (a logistic step 20 mV wide) sets the trip, the crossing of 1 uA per um of big-FET width.

The gate follows the rail times the larger drive of the two paths, and the big FET's current follows the gate
with an alpha-power law, a mobility term and an impact-ionisation term. The standby current at 3.3 V is the
clamp's at every code, taken straight between neighbouring codes and shaped by a soft knee fitted at 2.0 V.
The chain's centre, the step's centre and the latch's span follow the binary weights of the trim string
between codes 0, 8 and 15.

Fitting
-------

``make veriloga-fit`` runs the ``model_fit`` bench of ``signoff/veriloga.toml`` on the extracted layout at
``tt``, ``ss`` and ``ff`` at 25 C and at ``tt`` at -40 and 125 C. It runs these on the extracted clamp:

* At codes 0, 8 and 15 it sweeps the rail from 0 to 10 V and back in the ``dc`` bench's manner, and it runs
  the ``pulse`` bench's surge from 3.3 V and from 0 V.
* It powers the rail up to 3.3 V at every code and reads the standby current as the ``trim`` bench does.
* It ramps a current into the precharged 100 pF load at code 8 and reads the rail at 10 mA and 20 mA.
* On a copy of the netlist that brings ``x`` out as a port, it sweeps ``x`` from 0 to 1.2 V and back at
  12 mV/us at each rail at code 0, and reads where ``g`` passes half the rail each way.

``liptrim.clamp.veriloga table`` writes those figures, with the hand figures of the detector and the big FET's
threshold, to ``views/clamp_va.csv``, and ``liptrim.clamp.veriloga write`` fits the model to that table and types
out ``views/clamp.va`` from the template ``liptrim/clamp/decks/clamp.va.j2``. Both files are generated, and the
model can be regenerated from the table alone, without a simulation:

* The trip is the up sweep's crossing of 1 uA per um of big-FET width, which lies on a continuous branch. The
  hold is the down sweep's crossing moved up by half the 10 mV sweep step, because the clamp jumps off its
  latched branch, so the crossing only says that the jump lies in the step above it.
* The on-state law is fitted by least squares to the currents at 4.5 to 10 V, less the chain's 2 mA, with the
  threshold by hand.
* The static path's width and centre come from the two held rails, the chain's centre from the trip, and each
  code's latch span from its hold. The model's DC states are solved directly along its static drive, and
  the three fits are repeated in turn, because each moves the others a little.
* The standby current of each code is the clamp's at 3.3 V less the model's chain current there.
* The two delays are fitted by integrating the model's own equations in Python over the surge. The detector's
  delay gives the clamp's peak from 3.3 V at code 8, and the static path's delay its peak at code 15, where the
  trip lies nearest the rail, in three alternating rounds.

Run ``make veriloga-fit`` after any change of the sizes or the layout, and commit both files. It takes about
8 minutes on three cores. Give ``VERILOGA_JOBS="-j 3"`` to hold ``signoff sim`` to three cores, in the fit and
in the check.

Check
-----

``make veriloga-check`` regenerates the model from the committed table and fails when it differs from
``views/clamp.va``. It then compiles the model, runs the ``model`` bench, which runs the extracted clamp and
the model on the same decks, and compares each pair with ``liptrim.clamp.veriloga check``. The sweeps and surges
run at codes 0, 8 and 15 at the five cases. The further decks are these:

* standby at codes 3 and 12, which lie between the codes of the trip fit, at every case
* a hot-plug at code 0, in which a stiff supply rises from 0 V to 3.3 V in 2 us, at ``tt`` at 25 C and -40 C
* an overdrive at code 9, in which 10 mA steps onto the 100 pF load precharged to 3.3 V through 10 kOhm and
  is held for 50 us, at ``tt`` and ``ff``.

=============================== ========================= =============================================
figure                          limit                     worst difference in the run below
=============================== ========================= =============================================
standby current at 3.3 V        10%                       1.35%, ``ff`` code 15
DC up crossing (trip)           20 mV                     0.2 mV, ``tt`` at -40 C, code 15
DC down crossing (hold)         20 mV                     10.0 mV, one sweep step, ``tt`` at 125 C, code 0
rail current at 5 V             10%                       0.17%, ``tt`` at 125 C, code 0
surge peak from 3.3 V           100 mV                    42.7 mV, ``ff`` code 0
surge peak from 0 V             100 mV                    3.8 mV, ``ss`` code 0
rail 20 us after the surge      50 mV                     2.7 mV, ``ff`` code 15
standby at codes 3 and 12       10%                       0.0001%, ``ff`` code 3
hot-plug peak current           20%, both fire or neither 4.1% lower, ``tt`` at -40 C, both fire
overdrive rail, 20 to 50 us     50 mV                     4.4 mV, ``tt``
overdrive swing, 20 to 50 us    20 mV on either side      none on either side
=============================== ========================= =============================================

The figures are from the run of ``make veriloga-check VERILOGA_JOBS="-j 3"`` on the commit that moved the
model bench's cases into ``liptrim/clamp/benches/model_cases.py`` and added the physical range check, with the
model fitted from the table committed with it. Codes 3 and 12 are among the fitted standby points, so their pairs
check the model's interpolation by code rather than the fit. In that run the three pulse runs of a case took 32
to 45 s on the extracted clamp and 1.2 to 1.3 s on the model, 24 to 35 times faster. The overdrive took 11.6 s
(``tt``) and 10.0 s (``ff``) on the clamp and 0.45 s and 0.42 s on the model, 26 and 24 times faster. Other
jobs shared the machine during that run, so its times are two to three times those of a quiet machine, and the
ratios move with the load.

The ``model`` bench judges every run on the clamp's side against the physical range of ``doc/benches.rst``
(section Physical range) and fails where one leaves it, so that no pair compares the model with a false state
of the clamp. CI runs ``make veriloga`` and ``make veriloga-check`` after the sign-off, and a missing OSDI
file, a failed compile or a figure missing on either side fails the check.

The fit's last digits move with the CPU kernels of NumPy and OpenBLAS, so ``make veriloga-fit`` and
``make veriloga-check`` hold both to their AVX2 kernels, with which the committed model is reproduced byte for
byte on a machine with AVX-512 too. They need a machine with AVX2.

Known limits
------------

* After the surge, the model's rail falls to about 1.5 V before the chain lets go, where the clamp's falls to
  0.8 V. The release time is a hand estimate and no figure compares it.
* The ringing after the peak from 3.3 V is reproduced only roughly, and only the peak is compared.
* Away from 3.3 V the standby current at a code whose trip lies within about 0.2 V of the rail (code 15 at
  ``ff`` or at 125 C) can differ from the clamp's by a factor of 2, because the chain's current is drawn as one
  logistic step and the knee is fitted at code 8.
* The regulation is fitted at 10 mA and 20 mA only. Above that the model takes less current than the clamp
  at the same rail (53 mA against 107 mA at 4.09 V at ``tt`` and code 8), though both latch within the same
  10 mV sweep step.
* On a storage capacitor of some nF, a held current of tens of milliamperes makes the clamp fire and let go over
  and over, each time pulling the rail well below 3.3 V, while the model settles.
* The model sees the poly resistors as the extracted netlist does, without their temperature coefficient
  (design review finding F3), because it is fitted to that netlist.
