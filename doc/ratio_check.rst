Ratio check of arr_n_wide
=========================

1 Cell, bias and runs
---------------------

``arr_n_wide`` is a 1:1 nfet_01v8 mirror of two units a device, each unit four
fingers of W = 5 µm and L = 0.5 µm. The ``ratio`` bench drives every unit at
1 µA a square, which is 40 µA a unit and 80 µA a device, with ``ma``
diode-connected and the drain pin of ``mb`` held at the gate pin, and it
measures the ratio on the RC-extracted netlist. This page predicts the error
of ``mb`` with a hand calculation from the drawn layout and compares the two.

The runs that made the figures are listed below. Every figure on this page
names one of them.

.. list-table::
   :header-rows: 1
   :widths: 6 54 14 26

   * - run
     - command
     - date
     - gives
   * - A
     - ``python3 -m blocks.arrays.cells``, geometry then read from
       ``build/gds/arr_n_wide.gds`` and its placement record with klayout.db
     - 2026-12-25
     - coordinates of sections 1 to 3
   * - B
     - ``signoff sim signoff/arrays.toml ratio --corner tt``
     - 2026-12-25
     - bench error at tt
   * - C
     - ``signoff run signoff/arrays.toml --only spec -j 3 --out
       build/signoff/arrays.ratio``
     - 2026-12-25
     - bench error at every corner, extracted netlist used by run E
   * - D
     - ``ngspice -b`` on the deck of section 4
     - 2026-12-25
     - gm, gmbs and gds of one finger
   * - E
     - ``ngspice -b`` on the extracted ``arr_n_wide`` of run C at tt, driven
       as in the bench, three times (as extracted, with the drain resistors
       set to 1 µΩ, with the vss resistors set to 1 µΩ)
     - 2026-12-25
     - source and drain parts of the error, mean node voltages

Runs A and C were repeated after the array cells were committed (commit
80462c7), and the bench tables of every corner came out the same.

The placement of the units (run A) is given in the next table. Rows are
counted from the bottom, and x is the centre of the unit.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 18 36

   * - unit
     - row
     - x (µm)
     - vss track y (µm)
     - source columns x (µm)
   * - ``ma_0``
     - 1
     - 7.405
     - 15.21
     - 5.585, 7.405, 9.225
   * - ``mb_0``
     - 1
     - 11.935
     - 15.21
     - 10.115, 11.935, 13.755
   * - ``mb_1``
     - 2
     - 7.405
     - 23.97
     - 5.585, 7.405, 9.225
   * - ``ma_1``
     - 2
     - 11.935
     - 23.97
     - 10.115, 11.935, 13.755

2 Source path
-------------

The sheet and contact resistances are those of the nominal extraction style in
the extract section of the kit's Magic technology file for sky130A. Metal1
and metal2 are 0.125 Ω a square, li1 is 12.8 Ω a square, an mcon is 9.3 Ω, a
via1 is 4.5 Ω and an n-diffusion licon is 185 Ω.

Each unit has three source columns (S D S D S). The outer two carry a quarter
of the unit current and the centre one half. Every column has 14 licons to the
diffusion, a li1 strip 0.33 µm wide up to the vss track, and one mcon onto the
track. These parts are drawn the same in every unit, so they add the same
voltage to every source and drop out of the ratio. Only the met1 network from
the mcons to the bulk pin differs between units.

That network is met1 of 0.32 µm width throughout, 0.3906 Ω a µm. The ring
strap runs round the cell with its centre line at x = 0.205 and 19.135 µm and
at y = 0.205 and 31.545 µm, the vss track of each row joins both sides of it,
and the bulk pin is labelled on the top strap at x = 1.045 µm. The segments
are listed below (run A). The li1 under the strap and in the tap strips
between the rows is in parallel with it at about 100 times its resistance and
is left out.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - segment
     - length (µm)
     - squares
     - R (Ω)
   * - vss track of a row, side to side
     - 18.930
     - 59.2
     - 7.395
   * - bottom strap, side to side
     - 18.930
     - 59.2
     - 7.395
   * - side strap, bottom corner to row 1
     - 15.005
     - 46.9
     - 5.861
   * - side strap, row 1 to row 2
     - 8.760
     - 27.4
     - 3.422
   * - side strap, row 2 to top corner
     - 7.575
     - 23.7
     - 2.959
   * - top strap, left corner to pin
     - 0.840
     - 2.6
     - 0.328
   * - top strap, pin to right corner
     - 18.090
     - 56.5
     - 7.066

The two units of a row sit mirrored about the middle of the track, so the
drop along the track from their own currents is the same for both. A row then
acts on the ring as 40 µA into each end of its track. The bottom path
(19.117 Ω) lies in parallel with the row 1 track, and the top corners fold
into the paths to the pin. Four nodes remain, at the ends of the two tracks
(L1, R1, L2, R2).

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - branch
     - R (Ω)
   * - L1 to R1 (track and bottom path)
     - 5.332
   * - L2 to R2 (track)
     - 7.395
   * - L1 to L2, R1 to R2
     - 3.422
   * - L2 to the pin
     - 3.287
   * - R2 to the pin
     - 10.025

The node equations of this network give the voltages below, with the pin at
0 V.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - L1 (µV)
     - R1 (µV)
     - L2 (µV)
     - R2 (µV)
   * - 537.7
     - 598.3
     - 361.9
     - 500.3

The source voltage of a unit is that of its columns weighted 1/4, 1/2, 1/4,
which puts the left unit at s = 0.3803 of the way along its track and the right
unit at s = 0.6197. With the track's own drop equal for both units, the mean
source voltage of ``ma`` less that of ``mb`` is

   ΔVs = ½ (0.6197 − 0.3803) × [(R2 − L2) − (R1 − L1)]
   = ½ × 0.2393 × (138.4 − 60.6) µV = +9.31 µV.

The right end of each track is further from the pin, by 138 µV in row 2 and
by 61 µV in row 1. ``ma`` takes the right place in row 2 and ``mb`` the right
place in row 1, so the sources of ``ma`` sit higher on average. ``ma`` then
needs more gate voltage for its current, and ``mb`` carries more than ``ma``.

3 Drain path
------------

The drains do not drop out. The bench holds both drain pins at the gate pin,
but the drain routes of ``ma`` and ``mb`` differ, and the output conductance
turns the difference into current. Each drain column carries half the unit
current (20 µA) through li1 up to its track, one mcon, the met1 track to its
trunk, one via1 and the met2 trunk to the pin at y = 32.2 µm. The mcon and
via1 carry the same current for every unit and cancel. The parts that differ
are listed below (run A).

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - part of the drain drop
     - ``ma`` (µV)
     - ``mb`` (µV)
   * - li1 from the diffusion to the track (``db`` track 0.6 µm further,
       1.82 squares or 23.3 Ω more a column)
     - 0
     - 465.5
   * - met1 track to the trunk (``da`` trunk at x = 9.67 µm, ``db`` trunk at
       18.515 µm), mean of both units
     - 28.3
     - 131.1
   * - met2 trunk to the pin, mean of both rows
     - 363.1
     - 344.4
   * - total
     - 391.4
     - 940.9

The drains of ``mb`` therefore sit 549.5 µV below those of ``ma``
(ΔVd = Vd(mb) − Vd(ma) = −549.5 µV).

4 Device sensitivities
----------------------

One finger at a quarter of the unit current was run at tt, 27 °C, with the deck
below (run D).

::

   * arr_n_wide unit at 40 uA, diode-connected, tt 27 C
   .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
   .options method=gear reltol=1e-4
   .temp 27
   iin 0 g 10u
   xm1 g g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5
   .control
   set num_threads=1
   set numdgt=8
   op
   print v(g)
   print @m.xm1.msky130_fd_pr__nfet_01v8[id] @m.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xm1.msky130_fd_pr__nfet_01v8[gds] @m.xm1.msky130_fd_pr__nfet_01v8[gmbs] @m.xm1.msky130_fd_pr__nfet_01v8[vth]
   .endc
   .end

The figures per ampere of drain current are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - V_GS (V)
     - gm/I (1/V)
     - gmbs/I (1/V)
     - gds/I (1/V)
   * - 0.6869
     - 16.62
     - 3.550
     - 0.1399

The body nodes of the fingers in the extracted netlist sat between 330 and
387 µV, with the same mean of 355.1 µV under ``ma`` and under ``mb`` (run E).
A source that rises against the other device's sources therefore loses current
through gm, gmbs and gds together, and a drain that falls loses it through
gds. With the input current held, the
error of ``mb`` is

   err = [(gm + gmbs + gds) ΔVs + gds ΔVd] / I × 100 %.

5 Expected error against the bench
----------------------------------

The hand figures of sections 2 to 4 and the bench at tt are compared below.
The bench error (run B) and that of the tt run of run C are the same,
+0.00939 %.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - part
     - hand (%)
     - extracted split, run E (%)
     - bench, run B (%)
   * - source path, 20.31 /V × 9.31 µV
     - +0.0189
     - +0.0163
     -
   * - drain path, 0.1399 /V × −549.5 µV
     - −0.0077
     - −0.0077
     -
   * - both (run E as extracted)
     - +0.0112
     - +0.00939
     - +0.00939

The source path alone predicts +0.0189 %, which is 2.0 times the bench figure
and outside the factor of 1.5 within which the two are taken to agree. The
difference is the drain path of section 3, which has the opposite sign and
about 40 % of the size of the source term. With it, the hand figure is
+0.0112 %, 1.19 times the bench and of the same sign.

Run E separates the two parts on the extracted netlist itself. The mean node
voltages of that run agree with the hand network. ΔVd is −549.3 µV against
−549.5 µV in the hand calculation. ΔVs is +8.27 µV against +9.31 µV, so the hand source
network is 13 % high. The hand network leaves out the li1 of the ring and of
the tap strips, the mcon landings on the tracks and the corners of the strap,
and the 13 % was not traced to any one of them.

6 Other mirrors
---------------

The worst mirror of every corner of run C is ``arr_p_l0p15`` (−0.0319 % at
tt, −0.0379 % at ff_hot), and its error also comes from the drain route. Run E
repeated on that cell at tt gave −0.0339 % with only the drain resistors and
+0.0017 % with only the source resistors. ``arr_n_l0p15`` gave −0.0245 % and
+0.0012 % (full −0.0221 %). In every row the ``db`` track lies one track pitch
further from the diffusion than the ``da`` track, so each drain column of
``mb`` has 1.82 more squares of li1, and the short devices have the largest
gds/I. Every mirror is inside the ±1 % row by a factor of 26 or more.
