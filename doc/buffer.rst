vref buffer
===========

1 Design
--------

The buffer drives V_R from the top of the R2 string (``vr``) onto the
``vref`` port with unity gain. It is a two-stage amplifier: an NMOS input pair
with a PMOS mirror load, and a PMOS common-source output with an NMOS sink.
The pair's device on the diode side of the load (``mnin1``) has its gates on
``vref`` and is the inverting input. The tail (``mntail``) and the output
sink (``mnosk``) are units of the sink line ``vns``, a diode of two units
under a cascode on ``vnc``, fed by the mirror's sink branch with I_U. Each
sink unit carries about I_U / 2, so the tail carries I_U and the output sink
4 I_U. The loop is compensated by ``vref_cc`` (10 pF, bottom plate on
``vref``) from ``vref`` to the first-stage output ``out1`` through a
nulling resistor ``rz`` of 15 res_xhigh_po_0p35 segments (542 kΩ). The
devices and their sizes are given in section 1 of the README, and the
saturation margin of every stack in the headroom study.

2 Sizing
--------

The sizing code sizes the buffer in the order below, and refuses a sizing
that misses a budget, naming it.

1. The pair and its load are taken for noise first. ``daptile.characterize``
   runs the pair and its load as a unity-gain follower on an ideal tail of
   I_U at tt, 27 °C, for two to eight 10/5 µm pair units and two or four
   10/5 µm load units a side, and reads the integrated noise from 1 Hz to
   1 kHz. The smallest candidate in gate area within the buffer's share of
   10 µVrms is six pair units and two load units, at 9.93 µVrms. The noise sum
   at V_R is then 50.8 µVrms: 47.0 µVrms of the core (one ``.noise`` run of
   the landed schematic, vref design review, section 6), 14.9 µVrms of R1's
   thermal noise through (R2 + n V_T / I_U) / R1, 6.9 µVrms of R2's and
   9.9 µVrms of the buffer. The limit is 60 µVrms.
2. The output sink has 2 · ceil(200 nA ÷ I_U(ss, −40 °C)) units, so that the
   output PMOS keeps half its current with 100 nA pushed into ``vref``. At
   64.3 nA that is eight units.
3. The nulling resistor sits at the geometric mean of its window, from 1/gm
   of the output PMOS at its least current to 1/gm of one pair device at its
   largest (287 kΩ to 1081 kΩ). Section 4 of the headroom study gives the
   margin at other segment counts.
4. The start-up estimate at ss, −40 °C is the core's 40 µs and the slower of
   V_R · C_c / I_tail and V_R · (C_c + 10 pF) / I_sink, 151 µs against the
   200 µs limit.

3 Figures on the schematic
--------------------------

The block is not laid out yet, so every figure below is from the schematic
netlist. The table gives the range over the corners of each row that
involves the buffer, from ``signoff run -j 2 signoff/vref.toml`` of
2026-12-25 at the commit that gave the mirror's sink branch its cascode.

.. list-table::
   :header-rows: 1

   * - row
     - where
     - figure
     - limit
   * - ``phase``
     - 15 corners, 10 pF, −100, 0 and +100 nA, both resistor coefficients
     - 75.0° (sf, −40 °C) to 84.3°
     - at least 45°
   * - ``phase``
     - 15 corners, 0.1 pF, as above
     - 91.5° (sf, −40 °C) to 97.2°
     - at least 45°
   * - ``startup``
     - 15 corners, 1.62 V and 1.98 V, no load and 10 pF
     - 66.4 µs to 101.1 µs (ff, 85 °C, 1.98 V)
     - at most 200 µs
   * - ``idd``
     - 15 corners, 1.62 V and 1.98 V
     - 0.720 µA to 1.066 µA (ff, 85 °C, 1.98 V)
     - at most 2 µA
   * - ``noise``
     - tt
     - 51.1 µVrms
     - at most 60 µVrms
   * - ``psrr``
     - 15 corners, 100 Hz, 10 MΩ and 0.1 pF
     - 44.3 dB (fs, 85 °C) to 44.5 dB
     - at least 40 dB (stretch)
   * - ``loadreg``
     - 15 corners, −100 nA to +100 nA
     - 0.028 % to 0.032 % (sf)
     - at most 0.1 % (stretch)

The supply current does not yet count the bias outputs, which are not built.

Before it settles, ``vref`` rises towards the supply. The core's start-up
kick takes ``vr`` to about 1.46 V at tt 15 µs into the ramp, and the
buffer follows it. With no load ``vref`` peaked at 1.93 V at fs, 85 °C,
1.98 V, and at 1.50 V with 10 pF, in the runs of the review of the buffer as
built (vref design review, finding 54). No row limits the peak, so a load on
``vref`` must stand the supply for the first tens of microseconds.

4 Checks of the figures
-----------------------

Each kind of figure that the buffer's benches compute was compared once with
a second calculation.

4.1 Resistor noise
~~~~~~~~~~~~~~~~~~

The ``noise`` bench adds the thermal noise of R1 and R2, which ngspice drops
from the xhigh body, as an ideal resistor of the operating-point value beside
a noiseless conductance of minus that value. A test runs the same
construction on a 24-segment string biased at 80 nA and compares its
integrated noise from 1 Hz to 1 kHz with sqrt(4kTR · 999 Hz)
(``tests/test_benches.py``). In its run of 2026-12-25 the string read
866.7 kΩ and 3.800 µVrms against 3.788 µVrms. The 0.3 % above is the noise
of the segment heads, which ngspice keeps, so they count twice.

4.2 Phase margin against a step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make stepcheck`` runs the ``loop`` bench and a 2 mV step of the closed
buffer at 0.1 pF and +100 nA, and compares them through a two-pole loop of
the measured margin and crossing frequency. Its run of 2026-12-25 on the
commit that gave the mirror's sink branch its cascode gave the table
below. At these margins the two-pole
loop predicts no overshoot, and the measured overshoot is under 0.07 %, so
the rise time is the sharper comparison. It is 1.24 times the predicted
one, which the check allows up to 1.5 times, while a loop gain twice or half
as large moves it outside (``tests/test_loop.py``).

.. list-table::
   :header-rows: 1

   * - point
     - resistor
     - margin
     - overshoot
     - rise, measured
     - rise, two-pole loop
   * - ss, −40 °C, 1.62 V
     - as run
     - 102.3°
     - 0.024 %
     - 23.9 µs
     - 19.3 µs
   * - ss, −40 °C, 1.62 V
     - restored
     - 102.9°
     - 0.069 %
     - 28.1 µs
     - 22.6 µs
   * - ff, 85 °C, 1.98 V
     - as run
     - 102.9°
     - 0.029 %
     - 24.5 µs
     - 19.7 µs
   * - ff, 85 °C, 1.98 V
     - restored
     - 102.3°
     - 0.009 %
     - 21.1 µs
     - 17.1 µs

4.3 Supply rejection
~~~~~~~~~~~~~~~~~~~~

At tt, 1.8 V with the ``psrr`` bench's 10 MΩ and 0.1 pF, an ``.op`` of the
schematic gave the small-signal values of the table below, each summed over
the units of one device.

.. list-table::
   :header-rows: 1

   * - device
     - gm
     - gds
   * - ``mnin2`` (six units)
     - 1.067 µS
     - 4.75 nS
   * - ``mpl2`` (two units)
     - 0.692 µS
     - 1.82 nS
   * - ``mpout`` (two units)
     - 7.12 µS
     - 7.00 nS
   * - ``mnosk`` (eight units)
     -
     - 38.3 nS
   * - ``mntail`` (two units)
     -
     - 11.5 nS

The first stage gains 163 and the second 49, 78.0 dB together, and the
Miller capacitor puts the dominant pole at 2.1 Hz, so the loop gain at
100 Hz is about 170. At 100 Hz the capacitor's admittance (6.3 nS) is as
large as the conductance at ``out1``, so ``out1`` no longer follows the
supply as it does at DC, and the output PMOS passes the difference. A nodal
solve of the closed loop with these values, the zero resistor and the
capacitor gives 44.5 dB, against 44.36 dB from the ``psrr`` bench at tt in
the same sign-off (``tests/test_psrr_hand.py``). Without the capacitor the
same solve gives 104 dB, and with twice the capacitor 38.5 dB, so the
rejection at 100 Hz is the loop gain there.

5 Review cases on this buffer
-----------------------------

The review of the NMOS-input buffer showed four failing cases on a stand-in
buffer (vref design review, section 4). The table below gives each on this
buffer.

.. list-table::
   :header-rows: 1

   * - case
     - on this buffer
   * - three sink units lose the margin when 100 nA is pushed into ``vref``
     - the sink has eight units of I_U / 2 at I_U(ss, −40 °C) of 64.3 nA, and
       the ``loop`` bench gave 75.1° at ss, −40 °C with 10 pF over the three
       load currents
   * - a loop gain that re-crosses unity
     - the ``loop`` measure fails the review's oscillating case
       (``tests/test_loop.py``), every analysis of the landed buffer has one
       crossing, and a resistor of 45 segments made the gain return above
       unity, which the bench failed (headroom study, section 4)
   * - the restored body coefficient of the nulling resistor
     - every ``loop`` analysis runs with the coefficient restored as well,
       and the least margin of both was 75.0°
   * - the small pair's noise
     - six 10/5 µm pair units with two 10/5 µm load units give 9.93 µVrms in
       the characterisation, and the block 51.1 µVrms at tt
