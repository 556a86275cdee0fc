vref start-up at the crossings
==============================

1 Method
--------

The corners of the specification hold the resistor and capacitor models at
their typical values. ``make crossings`` runs the ``startup`` bench on the
schematic of ``vref`` at the corners that cross slow and fast transistors with
the kit's resistor and capacitor corners, each at 1.62 V and 1.98 V, without
mismatch samples. The corners are defined in the crossings configuration of
the benches folder, and the run is made outside CI.

The ``vref`` port is still the unbuffered V_R at the top of the R2 string, so
the 10 pF case of the bench settles through the string and ``mnout``. Its
settling time is set by that time constant and not by the start-up, and it
exceeds the 200 µs limit at most typical corners too (the ``startup`` row of
the pending list).

2 Results
---------

The table lists the figures of one ``make crossings`` run on this machine on
2026-12-25, on the sizes of that day (segment 4.925 µm, R1 of 24 segments, R2
of 48 + 63 segments, stack of eight devices). Settling is the longer of the
runs with no load and with 10 pF.

.. list-table::
   :header-rows: 1

   * - corner
     - supply (V)
     - settle_us
     - idd_ua
     - start_off_na
     - vref_v (V)
   * - ss, −40 °C
     - 1.62
     - 209.39
     - 0.31499
     - 0.00088
     - 0.73108
   * - ss, −40 °C
     - 1.98
     - 202.14
     - 0.32420
     - 0.00160
     - 0.73118
   * - ff, 85 °C
     - 1.62
     - 201.47
     - 0.46456
     - 0.00176
     - 0.69195
   * - ff, 85 °C
     - 1.98
     - 195.02
     - 0.48617
     - 0.00258
     - 0.69204
   * - ss, −40 °C, res and cap high
     - 1.62
     - 237.50
     - 0.27214
     - 0.00091
     - 0.72467
   * - ss, −40 °C, res and cap high
     - 1.98
     - 231.35
     - 0.28157
     - 0.00162
     - 0.72478
   * - ss, −40 °C, res and cap low
     - 1.62
     - 181.20
     - 0.37342
     - 0.00085
     - 0.73864
   * - ss, −40 °C, res and cap low
     - 1.98
     - 173.80
     - 0.38243
     - 0.00157
     - 0.73873
   * - ff, 85 °C, res and cap high
     - 1.62
     - 228.20
     - 0.40290
     - 0.00180
     - 0.68337
   * - ff, 85 °C, res and cap high
     - 1.98
     - 220.87
     - 0.42515
     - 0.00265
     - 0.68347
   * - ff, 85 °C, res and cap low
     - 1.62
     - 174.50
     - 0.54850
     - 0.00171
     - 0.70200
   * - ff, 85 °C, res and cap low
     - 1.98
     - 169.04
     - 0.56933
     - 0.00252
     - 0.70209

3 Findings
----------

The core started at every crossing: the final value lay inside the bench's
0.5 V to 1.0 V window, the start-up devices passed under 3 pA after start-up,
and the supply current stayed under 0.57 µA. The settling time follows the
resistor corner, from 169 µs with the resistors low to 238 µs with them high,
because the string's resistance sets the time constant into 10 pF. The
crossings with the resistors high fail the ``startup`` row for the same
reason as the typical corners, and stay open in that row of the pending list
until the buffered output exists. No crossing showed a failure of its own.
