Resistor study
==============

1 Device
--------

R1 and R2 of vref are drawn from sky130_fd_pr__res_xhigh_po_0p35, the kit's
high-value p+ poly resistor at 0.35 µm drawn width. A reply in *Forum thread:
CMOS voltage reference start-up, load and trim* gives this resistor as
2000 Ω per square and 1 MΩ as only 500 squares. This study recomputes
both figures from the kit model, as asked by the vref architecture, section
4.3, and records where ngspice 45 runs the model differently from its own
equations.

Every simulated figure comes from ``python -m daptile.characterize`` on this
machine on 2026-12-25, at tt and 27 °C unless a row says otherwise, with
ngspice 45 and the options ``method=gear reltol=1e-4``. The figures are
written to ``build/vref/kit_facts.json`` with four significant digits. Every
hand calculation uses the model equations as ``daptile.characterize`` reads
them from the kit's model files.

2 Model equations
-----------------

The model is a body between two heads. The body is a resistor whose value
depends on the voltage across it, and each head is a plain resistor. The
equations of the model and their values at 0.35 µm drawn width and tt are
listed below. The body width includes the model's current-crowding term for
widths under 0.69 µm.

.. list-table::
   :header-rows: 1
   :widths: 22 42 18

   * - quantity
     - equation
     - value
   * - effective length
     - leff = l − 0.0592 µm
     - 19.94 µm at l = 20 µm
   * - effective width
     - weff = w − 0.056 µm + 2·sw_polycd
     - 0.294 µm
   * - body width
     - weff − 0.0672·max(0.69 − w, 0)
     - 0.2712 µm
   * - body
     - rbody0 = rs·leff / body width, with rs = 2000 Ω
     - 7376 Ω/µm
   * - one head at 25 °C
     - rhead0 = 188.2 / (body width + 1.41)
     - 111.9 Ω
   * - body temperature coefficient
     - tc1 = −1.47e-3 − 5e-7·rs, tc2 = 2.7e-6, about 25 °C
     - −2.47e-3 /K
   * - head temperature coefficient
     - tc1 = −4.3e-4, tc2 = −1.3e-5, about 25 °C
     - −4.3e-4 /K

3 Sheet and head resistance
---------------------------

Each length was driven with 0.1 V, and the body was separated from the heads
by probing the subcircuit's internal nodes ``x0.t1`` and ``x0.t2``. The
resistances that ngspice gives are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 22 22 22

   * - drawn length (µm)
     - total (kΩ)
     - body (kΩ)
     - one head (Ω)
   * - 5
     - 36.67
     - 36.44
     - 111.8
   * - 20
     - 147.3
     - 147.1
     - 111.8
   * - 136
     - 1003
     - 1003
     - 111.8

A straight line through the body resistances gives the figures below. The
sheet resistance is the slope times the body width of 0.2712 µm from the
model equations, so it is counted per effective square. The head is 0.09 % below its value at 25 °C because the
head's own temperature coefficient is applied at 27 °C.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - figure
     - simulation
     - model equations
   * - sheet resistance (Ω per effective square)
     - 2000
     - 2000
   * - one head (Ω)
     - 111.8
     - 111.8
   * - length offset (µm)
     - 0.05923
     - 0.0592

4 Squares for 1 MΩ
------------------

The length for 1 MΩ follows from the sheet and head resistance of section 3.
The forum's 500 squares are effective squares. Counted in drawn squares of
0.35 µm, the same resistor is about 387 squares, because the body width is
0.271 µm and not 0.35 µm.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - figure
     - value
   * - drawn length (µm)
     - 135.6
   * - drawn squares (l / 0.35 µm)
     - 387.4
   * - effective squares (leff / body width)
     - 499.9

The two heads add 224 Ω, which is 0.02 % of 1 MΩ.

5 Hand calculation against simulation
-------------------------------------

At 20 µm the model equations give leff = 19.9408 µm and a body of
2000 Ω × 19.9408 / 0.271152 = 147.08 kΩ. Each head is
188.2 / (0.271152 + 1.41) = 111.95 Ω at 25 °C and 111.84 Ω at 27 °C. The
hand calculation and the simulation are compared below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - figure at 20 µm
     - hand calculation
     - simulation
   * - body (kΩ)
     - 147.1
     - 147.1
   * - one head (Ω)
     - 111.8
     - 111.8
   * - total (kΩ)
     - 147.3
     - 147.3

``tests/test_characterize.py`` holds the simulated body of every length
within 0.01 % of the model equations and each head within 0.1 %.

6 Gaps of the model in ngspice 45
---------------------------------

Because the body value depends on node voltages, ngspice 45 turns the body
into a behavioural source. That source carries neither the temperature
coefficient of the body's model nor its thermal noise. The benches make up
for both (vref architecture, section 6).

6.1 Temperature coefficient
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 136 µm resistor was simulated at three temperatures. The model column
scales the simulated body by 1 + tc1·(T − 25) + tc2·(T − 25)² with the body's
own coefficients and keeps the simulated heads.

.. list-table::
   :header-rows: 1
   :widths: 18 24 24 24

   * - temperature (°C)
     - as run (MΩ)
     - change as run (Ω)
     - with the model's tc1 and tc2 (MΩ)
   * - −40
     - 1.003
     - −5.835
     - 1.175
   * - 27
     - 1.003
     - 0
     - 0.998
   * - 85
     - 1.003
     - −16.05
     - 0.864

As run, the resistance changes by 16 parts per million of its value at
27 °C over the range, and all of that change is in the heads. The hand
calculation with a constant body and the heads' own coefficients gives
1.002909, 1.002914 and 1.002898 MΩ. With the body coefficient the model
predicts a change of 31.0 % over the range.

6.2 Thermal noise
~~~~~~~~~~~~~~~~~

The output noise of the same 136 µm resistor, fed from a current source, was
integrated from 100 Hz to 1 kHz at 27 °C.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - figure
     - µVrms
   * - as run
     - 0.05777
   * - 4kTR × 900 Hz for 1.003 MΩ at 300.15 K
     - 3.868
   * - 4kTR × 900 Hz for the two heads alone (223.7 Ω)
     - 0.05777

The simulated noise is that of the heads alone, so the body contributes
none.

7 Voltage coefficient of the body
---------------------------------

The body resistance is rbody·(1 − bp2 + bp2·sqrt(1 + (bq2·\|V\|·Efac)²)),
where V is the voltage across the body, bp2 = −0.1228, bq2 = 1.304, and Efac
is a factor of the model that falls with length. Because bp2 is negative, the factor falls as \|V\|
grows and crosses zero, after which the body resistance is negative. The
voltage at which the factor crosses zero, found by bisection on the model's
own expression, is given below for three lengths.

.. list-table::
   :header-rows: 1
   :widths: 30 30

   * - drawn length (µm)
     - zero of the factor (V across the body)
   * - 5
     - 75.36
   * - 20
     - 230.3
   * - 136
     - 1177

The behaviour was shown on a 5 µm segment with 100 V across it, in the same
run and with the same options as the rest of this study. Two solutions were
found at the same bias.

.. list-table::
   :header-rows: 1
   :widths: 36 20 20 20

   * - solution
     - V across the body
     - body resistance (simulation)
     - body resistance (model expression)
   * - operating point from zero
     - 101.6 V
     - −14.10 kΩ
     - −14.10 kΩ
   * - end of a sweep in 5 V steps
     - 74.17 V
     - 642.2 Ω
     - 640.9 Ω

The sweep ends 1.2 V below the zero, where 2.4 mV of body voltage moves the
factor by 0.2 %. Its two columns differ by the same 0.2 %.

A circuit of several segments can therefore balance with hundreds of volts
across one segment whose resistance is negative. This is why every
simulation of the project runs with ``method=gear reltol=1e-4``. Note that
both solutions above were found with those options, so a figure taken at
large voltage across a segment must still be checked against the expected
operating window.
