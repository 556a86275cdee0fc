xhigh numerics
==============

1 The false state
-----------------

The body of the kit's res_xhigh_po is a resistor whose value depends on the
voltage V across it:

    R = R_body · (1 − bp2 + bp2 · √(1 + (bq2 · |V| · E_fac)²)) · S

with bp2 = −0.1228, bq2 = 1.304 and S a substrate factor near 1. For the
segment of ``vref_res`` (4.925 µm drawn, 0.35 µm wide) at tt, R_body is 35.9
kΩ and E_fac is 0.0936 /µm, so the bracket is zero at |V| = 74.5 V and
negative above it. Far above that voltage the body current tends to 1 /
(R_body · |bp2| · bq2 · E_fac) = 1.86 mA, flowing against the voltage. A
segment deep in this branch therefore behaves as a current source of about 1.9
mA whose direction follows the sign of its voltage, and a chain of such
segments whose voltages alternate in sign carries that current from joint to
joint. Every node of the chain can then float to any voltage. This is the
false state. ngspice turns the body into a behavioural source, which has no
voltage limiting, so an iterate of Newton's method that leaves the physical
range can converge there. The kit model is used unchanged.

1.1 The traced case
~~~~~~~~~~~~~~~~~~~

The case is the unloaded run of mismatch sample 15 of the ``startup`` bench at
tt, 1.8 V, 27 °C, from a ``signoff run`` of the landed main (commit 802294b)
on 2026-12-25. Its deck was rerun directly in ngspice under the sign-off's
start-up file with every node saved, and it ended exactly as in the sign-off
run. The table gives the accepted time points around the jump.

.. list-table::
   :header-rows: 1

   * - time
     - step before it
     - ``vref`` (V)
     - ``r1top`` (V)
     - largest body voltage (V)
     - supply current
   * - 23.39177 µs
     - 234 ns
     - 0.776
     - 0.0745
     - 0.0039 (a segment of R2)
     - −0.50 µA
   * - 23.39183 µs
     - 61.7 ps
     - 0.776
     - 0.346
     - 2289 (fourth segment of R1)
     - +211 µA
   * - 151.5 µs
     -
     - 0.331
     - 1.07e7
     - 4.6e9
     - +1.62 mA
   * - 1 ms
     -
     - 0.249
     - 6.91e7
     - 3.5e10
     - +1.13 mA

The supply ramp ends at 10 µs, and at 23.4 µs the core was in its start-up
transition, with ``vref`` falling from its overshoot towards 0.711 V. The
first point outside the physical range came after a step 3 800 times shorter
than the one before it, so several attempts of that step had been rejected
first. In that one accepted step 23 of the 24 segments of R1 passed 74.5 V
together. The inner nodes of the fourth segment from ``r1top`` stood at +1138
V and −1152 V, and the joints of R1 alternated in sign at about ±1.1 kV. No
segment of R2 left the range. The state then grew and stayed to the end
of the run, with ``ng`` at 2.75 V and 1.13 mA flowing into the positive end of
the supply source.

Three more observations bound the cause. Without the line
``set ngbehavior=hsa`` of the sign-off's start-up file the same deck stayed in
the true state (``vref`` at 0.703 V). With the transient iteration limit raised
from 10 to 100 (``itl4``) the three false runs of the probe below ended
exactly as before, so a Newton iteration limit is not what decides. With a
maximum step of 5 µs in place of 1 µs, two of the three ended as before,
because their jumps came at 22.2 µs to 23.4 µs, where the truncation error
held the steps below 1 µs anyway. The path of the time steps decides, and not
monotonically.

2 How often
-----------

The ``startup`` bench was run on 100 mismatch samples at tt, 1.8 V (seeds 1 to
100) and at the 15 corners at 1.62 V and 1.98 V, each run holding an unloaded
and a loaded transient. The counts of the table below were made with the
sign-off's own decks of one ``signoff run`` of the spec group on the landed
main (2026-12-25), rerun with the seed and the step settings changed by a
scratch script outside the project, on the netlist without resistor dummies. A
transient counts as false when it ends with more than 10 µA from the supply or
``vref`` outside 0.5 V to 1.0 V.

.. list-table::
   :header-rows: 1

   * - maximum step
     - truncation-error tolerance (trtol)
     - samples at tt, transients in the false state
     - corners, transients in the false state
   * - 1 µs (before)
     - 7
     - 3 of 200: seed 14 loaded, seed 15 unloaded, seed 81 loaded
     - 0 of 60
   * - 5 µs
     - 7
     - 2 of 200: seed 15 unloaded, seed 81 loaded
     - 0 of 60
   * - 10 µs
     - 1
     - 0 of 200
     - 1 of 60: sf, −40 °C, 1.62 V, unloaded, at 62.3 µs
   * - 5 µs (chosen first step)
     - 1
     - 0 of 200, and 0 of 400 for seeds 101 to 300
     - 0 of 60

After the remedy of section 3, ``make falsestate`` ran the committed bench
through ``signoff sim`` on the final netlist (with the resistor dummies of
section 4) on 2026-12-25. Of the 102 runs at tt (100 samples and the two
supplies) and the 30 corner runs, none had an attempt that ended in the false
state and none was void. The ``spread`` figure of that probe is 0.0066 (σ/mean
of 100 samples). The samples are a new draw of the mismatch on this netlist,
because the six dummy segments take mismatch values of their own: sample 15
ends at 0.713 V, where it ended at 0.711 V on the netlist without them.

Zero in 660 transients bounds the rate of the first step of the ladder only to
below about 0.5 %, and a later change of the netlist moves every step path. In
the ``signoff run`` of the spec group on the final netlist (2026-12-25) one
attempt of the 187 transients of those benches fell: the ``line`` run at ss,
−40 °C, 0.9 times vdd, at 83.2 µs after a step of 1.0 ns. Before the ladder of
section 3 existed that run was void and its row gave no value; with the ladder
its 1 µs step ended in the true state.

3 Remedy
--------

Every transient of the ``startup``, ``temp``, ``temp_restored`` and ``line``
benches runs a ladder of step settings. Each attempt sets a truncation-error
tolerance of 1 (``option trtol=1``, in place of ngspice's 7) and a maximum
step, first 5 µs, then 1 µs, then 0.2 µs. After each attempt the deck checks
the end of the run as ``daptile.measure`` guards it (supply current within 10
µA, each probed net within −0.5 V to vdd + 0.5 V), prints a note and takes the
next step when it fails, and writes its table from the first attempt that
holds. The supply ramp stays 10 µs from 0 V, no ``.nodeset``, ``.ic`` or
``uic`` enters a bench, and the kit model, the circuit and the sign-off's
start-up file are unchanged.

The smaller tolerance shortens the steps that the truncation error sets, which
are those of the ramp and the start-up transition. The settled remainder of
the run is set by the maximum step, so the unloaded run of the case holds 529
points in place of 1 250. The option is set in the decks, again after every
reset, which drops it.

A run whose every attempt ends in the false state is void. ``daptile.measure``
checks the ngspice log for an error, and the end of every start-up transient
and every point of the two supply sweeps from 1.62 V to 1.98 V against the
same limits, so no figure is read from a false state.
``tests/cases/false_state_case.sp`` holds the case of section 1.1 with the
bench as it is now, and a test runs it and requires the true state. Another
test runs the case as the bench was before and requires the ladder's check to
find the false state.

4 Resistor dummies
------------------

4.1 Why a dummy slowed the sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The runs of this section were made on 2026-12-25, on copies of the ``sweep``
deck of the sign-off run of section 2, then a transient ramp of the supply,
under the sign-off's start-up file. A dummy segment with both ends and its
body on ``vss`` adds two cost terms. The first is its evaluation. Each segment
is a full instance of the kit model, whose behavioural body is evaluated at
every Newton iteration. On the
``sweep`` deck at fs, 85 °C, 100 dummies added at the end of ``vref_res`` kept
the same 3 280 iterations and 565 points and raised ngspice's load time from
9.3 s to 14.5 s (8.2 s of wall time against 3.0 s, on a loaded machine).

The second is the one of finding 35 of the design review, where the same run
went from 4.6 s to more than 100 s. It is not the false state. The compiler
wrote the dummies first in ``vref_res``, and with them there the time step
collapsed near 0 V: on a copy of the deck that streamed its points, the step
fell from 3.2 µs to 38 ps at 25.6 µs into the ramp, with vdd at 10 mV and
every node within a few millivolts of 0 V, and stayed between 38 ps and 40 ns.
After 20 s of run time it had reached 46 µs of its 10 ms. One dummy placed
first did the same, while 100 dummies placed last did not. The dummy carries
no current and moves no node. It changes only the order in which the solver
takes the nodes, so the collapse is a numerical sensitivity of the nearly
unbiased circuit at a supply of a few tens of millivolts, which the order of
the netlist sets off. It was not traced further. With the drawing of that day
(100 dummies, first in the netlist), built from commit 505d8fa and run through
``signoff sim``, the sweep at fs, 85 °C had not ended after 900 s.

4.2 The drawing now
~~~~~~~~~~~~~~~~~~~

The resistor array keeps exactly one dummy segment at each end of every row,
drawn like an active segment (the same poly, the urpm, psdm and npc implants
of the whole array, the same pitch), with both heads strapped in met1 to the
p+ ring on ``vss``. The dummy rows at the top and the bottom are dropped: each
row holds the same share of R1, of R2 and of the trim section, so a difference
between the outer rows and the inner ones moves every resistor by the same
fraction and leaves their ratio alone. ``vref_res`` has 6 dummies in place of
100, and its height falls from 85.4 µm to 65.4 µm (2 902 µm² in place of 3 790
µm² for the sizing's area function).

The dummies return to the circuit, with both ends and the body on ``vss``, so
the simulation netlist holds what an extraction finds, and LVS and the
resistor-segment check compare them. The ``sweep`` run at fs, 85 °C under the
sign-off's settings, six runs of each pinned to one core on 2026-12-25, took
2.85 s at best and 3.08 s at the median with the 6 dummies, against 2.81 s and
3.08 s without them. The dummies stand first in ``vref_res``, as the compiler
writes them, and in the spec group of 2026-12-25 every run of that ramp deck
took at most 8 s. The netlist of the extracted block will hold them in
Magic's order, and its sweep is timed again when the block is laid out.

5 Run time
----------

The table gives the wall time of one run of each bench at tt, each deck rerun
directly in ngspice under the sign-off's start-up file and pinned to one core,
before the remedy (the decks of the landed main) and after it, on 2026-12-25.
The other cores were busy with the same measurement, so the times carry a few
percent of noise. No attempt of these runs needed a second step.

.. list-table::
   :header-rows: 1

   * - bench
     - transients in one run
     - before (s)
     - after (s)
   * - ``startup`` at 1.98 V
     - 2
     - 9.27
     - 6.61
   * - ``line``
     - 3
     - 13.88
     - 9.11
   * - ``temp``
     - 11
     - 46.48
     - 34.06
   * - ``temp_restored``
     - 11
     - 45.01
     - 31.72
   * - ``sweep``
     - 1
     - 1.94
     - 2.22
   * - ``sweep`` at fs, 85 °C
     - 1
     - 3.28
     - 3.53

The ``sweep`` rows are of the ramp deck of that day, which the remedy left
unchanged apart from the 6 dummies; their differences here are within the
noise of single runs (section 4.2).

The whole sign-off was timed by two runs of ``signoff run -j 2`` on the vref
configuration, made at the same time on 2026-12-25 and each pinned with
taskset to two cores of its own. The run on the landed main before the change
took 687 s (spec 452 s, faults 234 s), and its ``spread`` figure read 0.120
with the false state of section 1.1 among its samples. The run on the change
took 482 s (spec 328 s, faults 153 s), with ``spread`` at 0.0072 from 30
samples, none void.

6 Not covered
-------------

The probes count the ``startup`` bench only, on the schematic. The ``temp``,
``temp_restored``, ``line`` and ``sweep`` benches were run at the corners of
the specification in the spec group and not on mismatch samples. No bench has
run on the extracted block, whose netlist moves every step path again.