vref design review
==================

1 Scope
-------

The plan of the reference was reviewed before any design work, from the
requirements and the plan alone. Each finding below was shown by a worked case
(a hand calculation or a short ngspice run on the kit models), and the plan
carries its fix. No limit was eased. The last column names the test or run
that covers the finding in this project, or says that the part is not built
yet.

2 Findings of the plan review
-----------------------------

The findings are listed in order of severity, as in the review of the
architecture (Design review of vref, section 2). Severity is high where a
binding row, a named fault or the sign-off fails, and medium where a margin or
a requirement fails at one corner or in one case. The figures of this
section are those of that review, and none of its runs was repeated here.

.. list-table::
   :header-rows: 1
   :widths: 4 16 8 28 24 20

   * - #
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - Body effect of the degenerated device
     - high
     - ``mn2`` sits in the common p-substrate, so its threshold rises with the
       R1 drop. At tt, 27 °C the drop rose by 217 µV/K against 258 to
       280 µV/K from n·V_T·ln K, and I_U was 88.8 nA. R2/R1 from the formula
       (2.46 to 2.71 against 3.32) leaves 200 to 290 ppm/°C.
     - Sizing takes the drop and its slope from a characterisation run of the
       sized pair with its body at vss.
     - The pair run of the kit characterisation (``mn2`` of eight 10/10 µm
       units with its body at vss) gave a drop slope of 206.7 µV/K, 0.70 of
       n·(k/q)·ln K, and the sizing code takes R2/R1 from it
       (``tests/test_characterize.py``, and ``tests/test_sizing.py``, in
       which a second calculation checks that the ratio zeroes the chord of V_R). The
       ``tc`` and ``tc_restored`` rows on the schematic in ``signoff run``.
   * - 2
     - Drain of ``mn2`` follows the supply
     - high
     - With only the PMOS side cascoded, I_U moved by 1.9 % from 1.62 to
       1.98 V, a line regulation near 2 %/V.
     - NMOS cascodes over ``mn1`` and ``mn2`` on the vss-referenced line
       ``vnc``, included in the headroom study.
     - The ``line`` row on the schematic at all 15 corners in ``signoff
       run``. The headroom study is not made yet.
   * - 3
     - Uncascoded sink outputs
     - high
     - ``ibn0`` and ``ibn1`` mirror a diode near 0.4 V into a load near
       1.2 V, and the current error was +5.5 % to +13 % over the corners.
     - Cascoded sinks and a cascoded sink diode on ``vnc``.
     - Not built yet (``branch`` row).
   * - 4
     - Shared source rail shorts R1
     - high
     - One source rail for every row joins the top of R1 to vss, so ``mn2``
       carries K times the current of ``mn1`` at the same V_GS and the current
       runs away into the µA range. The same rule tied the buffer tail to a
       supply.
     - Every device keeps its own source net on its own met1 track and met2
       trunk. Dummies tie to the bulk through their own li1 strap to the tap
       strip of their row.
     - LVS of ``vref_core`` and ``vref_mirror`` in ``signoff run`` (``mn2``
       matches with its source on ``r1top``); ``tests/test_arrays.py`` (source
       nets and dummy straps). The ``idd`` row is not built yet.
   * - 5
     - Centroid check cannot pass or fail correctly
     - high
     - Single-unit branches have centroids a pitch apart, so a clean layout
       fails a half-pitch tolerance. One of eight ``mn2`` units moved by one
       pitch shifts the centroid by an eighth of a pitch, so the planted fault
       passes.
     - The pattern generator places every unit with a twin of its device at
       the point reflection through the grid centre, refuses an odd count
       other than a single unit at the centre, and so makes every centroid
       exact. The centroid check compares within 10 nm.
     - ``tests/test_pattern.py`` and ``tests/test_arrays.py`` (exact
       centroids). The centroid check and the ``pair_unit_moved`` fault are
       not built yet.
   * - 6
     - Probed nets missing from the top cell
     - high
     - Under a layout fault ``signoff`` probes only nets labelled in the top
       cell. The ends of R1, ``nst`` and ``pg`` are inner nets, so the
       ``mirror_finger`` runs end in a probe error, which is no catch.
     - The tiler labels every probed net on metal in the top cell. A test
       fails when a bench probes an unlabelled net.
     - Not built yet (tiler, probe-label test).
   * - 7
     - The xhigh body has no temperature coefficient and no thermal noise in
       ngspice 45
     - high
     - 136 µm of res_xhigh_po_0p35 reads 1.002909, 1.002914 and 1.002898 MΩ
       at −40, 27 and 85 °C, and 0.058 µVrms from 100 Hz to 1 kHz against
       3.87 µVrms from 4kTR. I_U grows 1.39 times from 27 to 85 °C in silicon
       against 1.19 in simulation.
     - The resistor study records both gaps. The noise bench adds the missing
       thermal noise, and the ``temp_restored`` bench scales every body by the
       model's own tc1 and tc2.
     - The resistor study and its tests (``tests/test_characterize.py``
       compares both gaps with the model's own tc1, tc2 and 4kTR). The
       ``temp_restored`` bench and its hand calculation at 85 °C
       (``tests/test_benches.py``), and the ``tc_restored`` row on the
       schematic. The ``noise`` bench is not built yet.
   * - 8
     - Noise and area budgets did not close together
     - medium
     - The noise budget left out weak-inversion white noise and R1 thermal
       noise. The core alone gave 52.0 µVrms at 10 × 10 µm units, and at
       20 × 20 µm units with full-unit dummies the two arrays alone reach
       40 000 µm².
     - Sizing solves K, the unit size and I_U against both budgets. Dummies
       are single fingers of the unit's own finger geometry.
     - The sizing code takes the area from the bounding box of the floorplan
       and refuses one past 34 000 µm², the 15 % margin below the limit
       (``tests/test_sizing.py``, ``tests/test_floorplan.py``). A row-end
       dummy is one finger of the unit's finger geometry, also for a unit of
       several fingers (``tests/test_arrays.py``, DRC and LVS of the
       multi-finger test cells in ``signoff/arrays.toml``). The noise sum in
       the sizing code, the ``noise`` row and the ``area`` row of the laid
       out block are not built yet.
   * - 9
     - Dummy check blind to MIM dummies
     - medium
     - Removing one dummy cap_mim_m3_1 unit from the ring passed the check.
     - The dummy check covers MOS, resistor and MIM arrays, with a MIM case
       among its faults.
     - The MIM array draws one ring of dummy units round every grid, each
       dummy's plates strapped to ``vss`` on their own, and lists every dummy
       in its placement record (``tests/test_mim.py``). The dummy check and
       the ``dummy_removed`` fault are not built yet.
   * - 10
     - Value test misses garbled strings
     - medium
     - A sizing entry of ``0.75M`` parsed as 7.5e-4 and was written as
       ``750u``, and the writer emitted ``1m`` for 1e-3.
     - The parser refuses a bare ``m`` or ``M`` suffix, the writer never
       emits one, and a scan fails on any netlist value with a milli suffix.
     - ``tests/test_values.py`` (both sides of every suffix boundary and the
       refused strings); ``tests/test_netlist_scan.py`` (every netlist that
       ``make`` builds and every committed netlist).
   * - 11
     - Trim bench over the CI budget
     - medium
     - 64 codes with a 1 ms start-up transient each, over 15 corners, 30
       samples and the resistor fault, is about 3 800 transients and exceeds
       60 minutes on 8 cores.
     - One start-up transient a run, then each code as an operating point
       after ``alterparam`` and ``reset``, checked at code 32 against the
       transient within 1 mV.
     - ``.ci/run`` prints the sign-off's wall time. The trim bench is not
       built yet.
   * - 12
     - Start-up pull-up far too strong
     - medium
     - A pfet_01v8 with its gate at vss passes 1.9 µA at 0.42/10 µm and
       0.96 µA at 0.42/20 µm at ff, −40 °C, 1.98 V, and the model has no bin
       past L = 20 µm.
     - A series stack of long devices gated by ``vnc``, kept below a third of
       the ``mnsd`` current at every corner.
     - The sizing code keeps the stack below a third of ``mnsd`` at every
       corner from the characterisation's stack and ``mnsd`` currents (eight
       0.5/20 µm devices reach 0.27 at ff, 85 °C, 1.98 V), and refuses a stack
       that cannot (``tests/test_sizing.py``). The ``startoff`` and ``idd``
       rows on the schematic at 1.62 V and 1.98 V, and the ``startup_deleted``
       fault, in ``signoff run``.
   * - 13
     - Buffer cannot drive the bench loads
     - medium
     - A single stage with a 200 nA tail has about 370 kΩ of closed-loop
       output resistance, so the ±100 nA load bench reads about 10 %, and the
       10 MΩ of the PSRR bench moves ``vref`` by about 28 mV.
     - A two-stage buffer whose output stage sources at least 150 nA at ss,
       −40 °C.
     - The buffer is a two-stage amplifier whose output sink has
       2 · ceil(200 nA ÷ I_U(ss, −40 °C)) half-units of I_U, eight at
       64.3 nA, so its PMOS sources about 257 nA at ss, −40 °C and keeps
       157 nA with 100 nA pushed in (``tests/test_sizing.py``). In the
       sign-off's schematic runs of 2026-12-25 the ``loadreg`` row reads
       0.028 % to 0.032 % over the 15 corners and ``psrr`` 44.3 dB to
       44.5 dB, and ``phase`` holds at every corner.
   * - 14
     - Strap across an R1 segment passes LVS
     - medium
     - netgen merges the series segments of R1 and ``signoff`` does not
       compare resistor bodies, so a strap across one R1 segment is not seen.
     - The resistor-short fault uses a trim-section segment, and the
       resistor-segment check on Magic's extracted netlist catches the R1
       case.
     - In the faults check of ``signoff run`` on a fresh clone of main on
       2026-12-25, ``resistor_short``: the strap joins the ports ``t10`` and
       ``t11`` of ``vref_res``, and ``lvs:vref_res`` fails. ``r1_segment_short``: the
       sign-off used here (signoff 1.6c) compares the merged length of a
       series chain, so the strap, which shortens R1 from 118.2 um to
       113.28 um, fails ``lvs:vref_res`` too. ``signoff extract`` then writes
       no netlist, so ``make check-resistors`` fails without comparing
       segments (second fault entry). The check's own comparison is tested on
       Magic's extraction of a three-segment chain with and without a strap
       (``tests/test_resistor_segments.py``), and it passes on ``vref_res`` in
       ``.ci/run``. A strap that LVS cannot see needs a chain of over 100
       segments, which ``vref_res`` does not have.

3 Cases of the second plan review
---------------------------------

A second reading of the plan and the specification raised four cases. Each
was checked against the plan by reading or by calculation, and all four
held. Cases 16 and 17 were also shown by runs of the later review
(section 4). None of the parts they concern is built yet, so each rule is carried in
the description of its row in the pending list until the part and its bench
exist. The cases are listed in the order in which they were raised.

.. list-table::
   :header-rows: 1
   :widths: 4 16 8 28 24 20

   * - #
     - case
     - severity
     - failing case
     - fix
     - covered by
   * - 15
     - ``loop`` cannot open the buffer loop after extraction
     - high
     - The feedback from the buffer output to its inverting gates is metal
       inside the extracted ``vref``, and a deck that instantiates the block
       can only attach parts to its nets. It cannot put a series source into
       one. Injecting between the ``vref`` pin and ``cload`` leaves the loop
       closed, and the bench then compares impedances and can report a good
       margin for a poor buffer.
     - ``loop`` is a command bench. In a copy of the extracted netlist only
       the gates of the inverting-input devices move to a new node, and the
       two injection sources sit between that node and the output.
     - ``benches/vref/loop.py`` flattens a copy of the netlist and moves the
       gates of the inverting units on ``vref`` and on its pieces
       (``vref__N``) to the injection node. Its tests cover a hierarchical
       netlist and a flat one with split pieces (``tests/test_loop.py``).
       The block is not laid out yet, so the bench has run on the schematic
       netlist only.
   * - 16
     - Phase margin is measured without load current
     - high
     - The output stage is class A, so current sourced into the load is taken
       from its NMOS, whose weak-inversion gm falls in proportion. With 2 pF
       of compensation, 10 pF of load and a second-stage gm six times the
       input gm, the two-pole loop with its right-half plane zero gives
       47.4° of margin (``two_pole_margin.py`` in the review folder of
       section 4). With the second-stage gm halved by
       100 nA of sourced load it gives 28.7°, against the limit of 45°. The
       stand-in buffer of section 4 at ss, −40 °C, 1.8 V confirmed the trend
       with 50.6° unloaded and 32.2° at +100 nA into 10 pF with 2 pF of
       compensation (``loop_ss_cold_1.8.sp``).
     - ``loop`` measures at load currents of −100, 0 and +100 nA for each
       ``cload`` and reports the least margin as ``pm_deg``.
     - The ``loop`` bench steps the three load currents in one deck, and
       ``tests/test_loop.py`` picks the least margin in every order. In the
       sign-off's schematic runs of 2026-12-25 the least margin was 75.0°
       at 10 pF and 91.5° at 0.1 pF.
   * - 17
     - Start-up leaves the PMOS cascodes off
     - high
     - While the core is off, ``mnst`` holds ``pg`` low, but ``vpc`` comes
       from a PMOS diode to vdd whose only sink is an NMOS unit biased by the
       core. ``vpc`` stays near vdd, the PMOS cascodes have almost no
       gate-source voltage and no current reaches ``mn1``. Only leakage, least
       at −40 °C, can leave this state, and a DC solution can look started
       because gmin draws a small current from ``vpc``.
     - A second start-up device ``mnst2`` from ``vpc`` to vss, gated by
       ``nst``. ``start_off_na`` counts the off currents of both devices.
     - ``mnst2`` in ``blocks/vref/circuit.py`` (``tests/test_vref_circuit.py``).
       The ``startup`` bench counts both devices in ``start_off_na``, and the
       ``startoff`` row on the schematic and the ``startup_deleted`` fault
       run in ``signoff run``.
   * - 18
     - ``startup`` runs without the 10 pF the output must drive
     - medium
     - The start-up budget rests on slewing 10 pF with 3 · I_U, about 35 µs at
       ss, −40 °C, yet the bench puts no load on ``vref``. A block that
       settles in 180 µs unloaded passes the 200 µs limit and by the plan's
       own slew figure needs about 215 µs with the allowed load. No other row
       measures settling.
     - ``startup`` runs with no load and with 10 pF on ``vref`` and reports
       the longer time as ``settle_us``.
     - The ``startup`` bench runs with no load and with 10 pF and reports the
       longer time (``tests/test_measure.py`` takes the longer in both
       orders). With the buffer on the output, the ``startup`` row holds on
       the schematic at every corner and both supplies in the sign-off of
       2026-12-25, and the ``startup_deleted`` fault is caught by it.

4 Findings of the review of the changed plan
--------------------------------------------

The fixes of section 3 changed the plan, and the changed plan was reviewed
again from the requirements, the plan and the fixes of sections 2 and 3
alone. The runs used a stand-in
buffer and a small cascoded core drawn from kit devices with sizes of the
review's own, not the project's circuit, at ss, −40 °C and at ff, 85 °C. No
layout was extracted and no other corner was run. The decks of these runs are
kept in the review folder beside this document, and each figure below names
its deck. They run with ``ngspice -b`` from that folder, with ``PDK_ROOT``
set to the kit's root. The units of the kit devices were checked first
(``units_tt.sp``, a 1/1 µm nfet_01v8 passes 125 µA at a gate-source voltage
of 1.8 V).

The review also found the second start-up device sound at ss, −40 °C, 1.62 V
in a 1 ms start-up transient of the small core (``core_start_ss_cold.sp``).
Without it ``vpc`` sat at 1.54 V and the core carried 1.1 pA, which confirms
case 17, and with it the core ran at 36.6 nA with ``nst`` at 21 µV. With the
second device alone, as the ``startup_deleted`` fault leaves the circuit, the
core stayed off at 2.7 pA, so the fault is still caught at that corner. At
ff, 85 °C, 1.98 V the small core started even with no start-up device
(``core_start_ff_hot.sp``), so that corner cannot catch the fault.

.. list-table::
   :header-rows: 1
   :widths: 4 16 8 28 24 20

   * - #
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - 19
     - ``loop`` reports a false margin when not every inverting gate moves
     - high
     - Magic names devices generically, RC extraction splits the feedback net
       and parallel units can be merged, so a move by net name can catch only
       some of the inverting-input units. With one of two units moved at ss,
       −40 °C the loop gain was −0.001 dB at 1 Hz, five of six cases had no
       unity crossing, and one reported 78.8° where the true margin was
       32.2° (``loop_half_ss_cold.sp`` against ``loop_ss_cold_1.8.sp``).
     - The bench flattens the netlist, moves every gate on the feedback net
       and on each node of its extracted resistor tree, and fails unless the
       moved gate width equals the total width of the inverting-input device
       in the sizing record. A run with under 40 dB of loop gain at low
       frequency or with no unity crossing fails.
     - The bench counts the moved gates and fails unless each has the width
       and length of ``buffer.pair`` in the sizing record and their number
       is the record's unit count. It fails a run under 40 dB at 1 Hz or
       with no crossing (``tests/test_loop.py``, with a unit narrower or
       shorter than the record and with one unit too many).
   * - 20
     - PMOS input pair has no headroom at ss, −40 °C, 1.62 V
     - high
     - A pfet_01v8 at 31 nA with its body on its source needs a source-gate
       voltage of 1.056 V at 4/2 µm, 0.944 V at 20/1 µm and 0.857 V at
       40/0.5 µm (1.075 V with its body on vdd) in ``vsg_ss_cold.sp``. With
       the gates at V_R of
       0.72 V the tail keeps at most 43 mV, below the 50 mV margin of the
       headroom rule, so the sizing code must refuse the buffer as planned.
       In the stand-in buffer at 1.62 V the tail sat 21 mV below the supply
       (``loop_ss_cold_1.62.sp``).
     - The input stage of the buffer is chosen again before the buffer is
       designed, and that change of the plan is reviewed like this one.
     - The input pair is NMOS (architecture section 3.2). The headroom study
       under ``doc/`` computes every stack margin from device voltages at
       ss, fs and sf, −40 °C, 1.62 V at trim codes 0 and 63. The tail keeps
       81.6 mV over its saturation voltage at code 0 at ss, and the least
       margin of the block is 62.1 mV (``make headroom`` of 2026-12-25).
   * - 21
     - Start-up settling into 10 pF comes close to the limit
     - medium
     - The stand-in buffer alone, with V_R ramping ideally with the supply,
       settled in 169 µs at I_U of 62 nA and in 198 µs at 47 nA into 10 pF
       with 5 pF of compensation at ss, −40 °C, 1.62 V
       (``settle_ss_cold.sp``, ``settle_ss_cold_47n.sp``). The output slews at
       3 · I_U / (C_L + C_c), overshoots to about 1.05 V while the first
       stage is still held low, and then decays slowly through the starved
       input pair. The plan's 35 µs slew estimate leaves out C_c and the
       overshoot.
     - The start-up budget takes the slower of I_tail / C_c and
       3 · I_U / (C_L + C_c), and the headroom study includes the start-up
       into 10 pF at ss, −40 °C, 1.62 V.
     - The sizing code estimates the start-up as 40 µs of the core plus the
       slower of V_R · C_c / I_tail and V_R · (C_c + 10 pF) / I_sink at
       ss, −40 °C (151 µs) and refuses one past 200 µs
       (``tests/test_sizing.py``). The headroom study gives the run at ss,
       −40 °C, 1.62 V, and the ``startup`` row holds at every corner on the
       schematic in the sign-off of 2026-12-25.
   * - 22
     - ``loop`` does not check that the buffer still regulates under load
     - medium
     - With the output starved (I_U of 30 nA, below the planned range) a
       +100 nA load pulled ``vref`` to −0.35 V, the loop gain at 1 Hz was
       −145 dB and no margin existed, so "the least of three" is undefined
       (``loop_starved_ss_cold.sp``).
       Inside the planned range the buffer regulated (0.7202 V at +100 nA
       with 86 nA left in its NMOS).
     - The load is a DC current source with no AC value. Before the AC run
       the bench checks that ``vref`` stays within 1 % of its unloaded value,
       and a run with no unity crossing fails.
     - The loads are DC sources stepped with ``alterparam``. The measure
       fails a load point whose ``vref`` is over 1 % from the unloaded one,
       and a run with no crossing (``tests/test_loop.py``).
   * - 23
     - A weak pull-down of ``nst`` doubles the start-up off current
     - medium
     - In the small core at ff, 85 °C, 1.98 V an unsized pull-up stack held
       ``nst`` at 0.284 V, so ``mnst`` passed 2.17 nA and ``mnst2`` 2.08 nA,
       4.25 nA against the 1 nA limit (``core_start_ff_hot.sp``). With
       ``nst`` low both devices passed 3 to 60 pA over sizes from 0.42/0.15
       to 10/0.5 µm (``startoff_ff_hot.sp``).
     - The sizing code sizes the pull-up stack at ff, 85 °C, 1.98 V so that
       ``nst`` is pulled low and the sum of both off currents meets the
       ``startoff`` row.
     - The sizing code keeps the stack below a third of ``mnsd`` at every
       corner and supply (``tests/test_sizing.py``). In the sign-off's
       schematic runs ``nst`` is pulled low and both devices together pass
       under 3 pA at every corner (``startoff`` row).
   * - 24
     - Load currents and the loaded start-up lengthen the sign-off
     - low
     - Counted from the plan, three load currents per ``cload`` add 60 loop
       runs and the loaded start-up adds 30 transients, about 11 minutes on
       8 cores at 60 s a run, which takes the sign-off past its own 35 minute
       budget, though under the 60 minute limit of CI.
     - The three load currents run in one deck, stepped with ``alterparam``
       and ``reset`` after one operating point each.
     - One ``loop`` run holds both injection copies, the three loads and
       both resistor coefficients, and takes about 8 s on the schematic. The
       loaded start-up shares the ``startup`` run. ``.ci/run`` prints the
       sign-off's wall time, and the README gives that of ``signoff run -j
       2``.

5 Findings of the review of the NMOS-input buffer and of the sign-off budget
---------------------------------------------------------------------------

The buffer's input stage was changed to an NMOS pair after finding 20, and that
change was reviewed from the requirements, the changed plan and the earlier
findings, with a stand-in buffer of kit devices (Design review of vref,
sections 4 and 5). The figures of this section are those of that review, and
none of its runs was repeated here.

.. list-table::
   :header-rows: 1
   :widths: 4 16 8 28 24 20

   * - #
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - 25
     - Three sink units lose the margin when the load pushes current into
       ``vref``
     - high
     - At ss, −40 °C, 1.62 V with I_U at 47 nA the PMOS carried 143 nA
       unloaded and 43 nA with 100 nA pushed in, and the margin was 25.5° to
       39.6° into 10 pF.
     - The sink has at least 200 nA ÷ I_U(ss, −40 °C) units, five at the low
       end of the I_U range. The supply budget carries 14 units.
     - The sizing code gives the sink 2 · ceil(200 nA ÷ I_U(ss, −40 °C))
       half-units, and the supply budget counts the units
       (``tests/test_sizing.py`` at 50 nA, 49.9 nA and 66.7 nA). On the
       project's buffer at ss, −40 °C with 100 nA pushed in and 10 pF the
       ``loop`` bench gave 75.1° over the three load currents.
   * - 26
     - A margin read at one unity crossing passes an oscillating buffer
     - high
     - With R_z of 850 kΩ the first crossing showed 110.6° and the last
       −25.2° at 249 kHz, and a 2 mV step grew into a 42 mV oscillation.
     - ``pm_deg`` is the least margin over every unity crossing, and a loop
       gain that returns above unity fails the run.
     - ``tests/test_loop.py`` fails the ac data of the review's oscillating
       case, written by a deck built from it (first crossing 110.6°, last
       −25.2° at 249 kHz). On the project's buffer a zero resistor of 45
       segments (1.6 MΩ) made the gain return above unity near 650 kHz at
       0.1 pF and the bench failed the run (headroom study, section 4). The
       landed buffer has one crossing in every analysis.
   * - 27
     - The nulling resistor's window is narrower than the temperature
       coefficient that ngspice drops
     - high
     - A 700 kΩ xhigh resistor passed with 52.1° but is 815 kΩ at −40 °C by
       the kit's tc1, which gave −17.3°.
     - ``loop`` also runs with the body coefficient restored, and an xhigh
       nulling resistor stays only where that passes.
     - ``loop`` runs every analysis with the body coefficient restored as
       well. The zero resistor sits at the geometric mean of a window from
       287 kΩ to 1081 kΩ, 542 kΩ, and the least margin with the coefficient
       restored or not was 75.0° (headroom study, section 4).
   * - 28
     - The buffer's noise share needs about 100 times the named pair's area
     - medium
     - A 20/1 µm pair gave 21.1 µVrms against a 10 µVrms share, and a
       200/10 µm pair with a 10/20 µm load gave 8.1 µVrms.
     - The sizing code sizes the pair and its load for noise first, and the
       area budget carries 9 500 µm² for the buffer and its capacitor.
     - The sizing code takes the smallest pair and load within the buffer's
       share of 10 µVrms from a characterised follower: six 10/5 µm units a
       pair device and two 10/5 µm PMOS units a load device give 9.93 µVrms.
       The noise sum is 50.8 µVrms, and the ``noise`` bench reads 51.1 µVrms
       at tt on the schematic in the sign-off of 2026-12-25. The buffer's cells are floorplan candidates
       drawn from the record, in a box of 33 612 µm² (``make area``).
   * - 29
     - The CI budget assumed 8 cores
     - high
     - About 300 ngspice runs at up to 60 s each are 150 minutes on 2 cores.
     - The sign-off is budgeted on 2 cores, with later points of a bench taken
       as operating points after one transient where the method allows.
     - ``.ci/run`` prints the sign-off's wall time. ``signoff run -j 2
       signoff/vref.toml`` with the buffer's benches took 26.1 minutes on
       2026-12-26 (README, section 5).

6 Findings of the review of the core start-up change
----------------------------------------------------

The schematic design of the core changed the plan in six points: a kick
capacitor ``cst`` of one 16 × 16 µm cap_mim_m3_1 unit from vdd to ``nst``,
long start-up devices ``mnst`` and ``mnst2`` (0.5/20 µm), the simulator options
``method=gear reltol=1e-4``, W = 0.5 µm for every 20 µm gate (the kit's
0.42/20 µm bin fails its parameter check at ss), the PMOS cascode-bias feed of
the mirror turned into dummies, and ``vref`` as the unbuffered V_R until the
buffer exists. The capacitor was added because the gate capacitance of the
pull-up stack couples ``vnc`` up to 0.6 V to 0.7 V during the 10 µs supply ramp,
and the core then started only after 121 µs to 145 µs at ss, sf and fs,
−40 °C, 1.62 V. The changed plan was reviewed from the requirements, the
changed plan and a stand-in schematic of the core alone (ten stack devices,
before the sizing code chose eight). The review ran 83 start-up transients,
the supply sweeps at 15 corners, supply dips and slower ramps on kit models.

The review confirmed the capacitor: with it the core settled in 23.3 µs to
26.4 µs with no load at all 30 corner and supply points, 100 µs and 1 ms ramps
and 12 supply dips recovered, and with ``mnst`` removed the core stayed off at
all 30 points. The start-up devices passed at most 0.95 pA after start-up.

.. list-table::
   :header-rows: 1
   :widths: 4 16 8 28 24 20

   * - #
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - 30
     - Start-up transients can fall into a false state of the kit's xhigh
       model
     - high
     - The body's voltage factor 1 − bp2 + bp2·√(1 + (bq2·|V|·Efac)²) crosses
       zero near 73 V across a 4.8 µm segment, so the model has solutions
       with negative resistance. Six of the review's 83 transients ended
       there with the plan's options (ff, 27 °C, 1.98 V gave vref at
       −2.9e8 V), and the default options failed other cases. In the case
       traced here an inner node of the pull-up stack first left the rails
       during the ramp, and the strings followed.
     - The project uses the kit models unchanged, so the review's proposal
       of a project copy of the xhigh model with a clamped voltage argument
       is not taken. Every transient of the start-up benches runs a ladder of
       step settings (a truncation-error tolerance of 1 with a maximum step
       of 5 µs, then 1 µs, then 0.2 µs) and takes the next step when a run
       ends in the false state. ``daptile.measure`` voids a run whose supply
       current passes 10 µA or whose probed nets leave −0.5 V to
       vdd + 0.5 V, at the end of each start-up transient and along the
       sweep from 1.62 V to 1.98 V (xhigh numerics, section 3).
     - ``make falsestate`` of 2026-12-25 (100 samples at tt and 30 corner
       runs, no attempt fell), the spec group of ``signoff run`` (one attempt
       of 187 fell and its 1 µs step held), the guard tests of the measure
       code and the test that runs the case of finding 37. The extracted
       block has not run yet.
   * - 31
     - The downward supply sweep can start in the false state
     - high
     - A downward ``.dc`` begins with a new operating point at 1.98 V. At sf,
       −40 °C that point had r1top at 2.3e8 V and the sweeps disagreed by
       207 mV, and with the default options fs, 85 °C disagreed by 1248 mV.
     - The ``sweep`` bench runs the two ``.dc`` sweeps over the span. The
       sign-off's compatibility mode solves each point afresh, and optran
       finds it as the end of a 0.2 ms transient (README, section 3).
     - The ``sweep`` row on the schematic at 15 corners, every point
       guarded, and a test that runs a false point of tt, −40 °C with and
       without optran.
   * - 32
     - The unbuffered V_R cannot settle 10 pF within 200 µs
     - high
     - 10 pF sees about 4.3 MΩ of string and ``mnout``, a time constant of
       about 43 µs, and settles to 1 % in 198 µs to 212 µs.
     - The ``startup`` row stays open until the buffered port exists.
     - The ``startup`` row of the pending list.
   * - 33
     - ``mnsd`` and ``mnv`` are single units on ``ng``
     - low
     - The pattern generator places one odd-count device only, at the centre,
       so neither fits the core array beside ``mn1``.
     - Decided with the layout of the start-up and bias devices.
     - The start-up candidate of the floorplan draws ``mnsd``, ``mnv`` and
       ``mnout`` as one-unit devices of an unmatched array (``make area``).
       Their layout in the block is not built yet.
   * - 34
     - ``cst`` was missing from the area budget
     - low
     - One 16 × 16 µm MIM unit with its ring of dummy units takes about
       2 500 µm².
     - ``cst`` matches nothing, so it has no dummy ring and stands over the
       start-up cell, where the floorplan places all of it.
     - ``tests/test_floorplan.py`` (capacitors clear of the pin strips) and
       ``make area``.

7 Findings of the passive arrays
--------------------------------

The resistor and MIM arrays were built against the plan, without a change of
it. Two findings came from their sign-off runs.

.. list-table::
   :header-rows: 1
   :widths: 4 16 8 28 24 20

   * - #
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - 35
     - Dummy xhigh segments slow the transient benches
     - high
     - In a ``signoff run`` of ``signoff/vref.toml`` on 2026-12-25 with the
       100 dummy segments of ``vref_res`` in its netlist, the ``sweep`` run at
       fs, 85 °C took about 11 minutes. ngspice on copies of that run's deck,
       with the sign-off's start-up file, took 4.6 s without the dummies, and
       had not ended after 100 s with only one of them kept. A body held at 0 V is
       what the dummies add. In the same run the ``line`` run at ff, 85 °C
       ended with ``vref`` at 3.16 V.
     - The slowdown was not the false state but a collapse of the time step
       near 0 V of supply, which a dummy placed first in the netlist set off
       (xhigh numerics, section 4.1). The resistor array now keeps one dummy
       at each end of every row (6 in ``vref_res`` in place of 100), drawn
       as an active segment and strapped to the ring on ``vss``, and the
       dummies are back in the circuit. The dummy rows at the top and the
       bottom are dropped, because every row holds the same share of each
       resistor.
     - The ``sweep`` run at fs, 85 °C, six runs each with and without the 6
       dummies (2.85 s and 2.81 s at best, 3.08 s at the median for both),
       the spec group of ``signoff run``, LVS of ``vref_res`` and the dummy
       tests of the resistor array. The sweep of the extracted block is
       timed again when the block is laid out.
   * - 36
     - A strap across one R1 segment is seen by LVS after all
     - low
     - The sign-off used here compares the merged length of a series chain,
       so the strap of ``r1_segment_short`` fails ``lvs:vref_res`` (R1 of
       113.28 µm against 118.2 µm in the faults check of the same run as
       finding 14), and ``signoff extract`` then writes no
       netlist for the resistor-segment check.
     - The fault has an ``lvs`` entry, and its ``command`` entry fails for
       want of the extraction. Finding 14 says more.
     - ``r1_segment_short`` and ``r1_segment_short_check`` faults.

8 Findings of the xhigh numerics study
--------------------------------------

The benches were studied under the sign-off's simulator settings after a
fresh CI run of the landed main ended a mismatch sample in the false state of
finding 30 (xhigh numerics, sections 1 and 2).

.. list-table::
   :header-rows: 1
   :widths: 4 16 8 28 24 20

   * - #
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - 37
     - A start-up transient of the schematic ended in the false state at the
       typical corner, and its figure entered the ``spread`` row
     - high
     - Mismatch sample 15 of ``startup`` at tt, 1.8 V, 27 °C, unloaded,
       ended with ``r1top`` at 6.9e7 V, ``ng`` at 2.75 V and 1.13 mA from
       the supply, and its ``vref_v`` of 0.249 V made ``spread`` read 0.120.
       The jump came at 23.4 µs, in one step of 61.7 ps, when 23 of the 24
       segments of R1 passed 74.5 V together. Of 100 samples, three
       transients fell (seeds 14, 15 and 81). A truncation-error tolerance of
       1 in the sign-off's options, tried first, stalled the ``sweep`` at
       fs and sf, 85 °C with the resistor dummies in the netlist.
     - The step ladder and the guard of finding 30, with the tolerance set in
       the start-up benches only. The case is kept as a test deck with the
       bench as it is now.
     - The test of the case, which requires the true state. ``spread`` of
       the spec group of ``signoff run`` from 30 samples, none void or
       false (0.0072), and of ``make falsestate`` from 100 (0.0066), both a
       new draw of the mismatch, because the dummy segments of finding 35
       take values of their own.

9 Findings of the review of the block layout plan
-------------------------------------------------

The plan gained a block layout, capacitors without a dummy ring, one-finger
row-end dummies and a remedy for the false state of the xhigh model. A fresh
review of the requirements, the changed plan, the earlier findings and the
landed project hunted faults between the parts (Design review of vref,
section 6). Its findings carry the labels L1 to L5 there, and the figures of
the failing cases are those of that review.

.. list-table::
   :header-rows: 1
   :widths: 4 16 8 28 24 20

   * - #
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - L1
     - The mirror-finger fault named the wrong device
     - high
     - ``pg`` is the drain of ``mpc2`` and ``mnc2``, so the mirror's diode
       is ``mp2``. One unit of ``mp1`` given to a dummy moved the output
       branch by 0.02 %, which ``branch`` passes, and one unit of ``mp2`` by
       99.6 %.
     - The patch targets ``mp2``, and the target is taken from the circuit:
       the mirror branch whose cascode drain closes ``pg``.
     - ``mirror_diode`` and its tests in ``tests/test_vref_circuit.py``
       (``mp2`` on the landed circuit, ``mp1`` when ``pg`` is closed through
       the other cascode, and a refusal when no cascode or two close it).
       The ``mirror_finger`` fault entries are not built yet (block layout).
   * - L2
     - Rows set by well type give a box past the refusal
     - high
     - NMOS cells in one row at a height of 68.14 µm, a PMOS row and a
       middle row with only the resistor array gave a box of about
       39 800 µm² while the sum of the cells read about 31 200 µm².
     - Rows balanced by area, with the trim and start-up cells in the middle
       row, and one function, the bounding box, for the print, the refusal
       and the sizing record.
     - ``make area`` and ``tests/test_floorplan.py``: the box of the landed
       sizes is 32 922 µm² (144.20 × 228.31 µm), the widest row is found
       whichever row is given first, and a box 1 µm² past 34 000 µm² is
       refused. To reach it the cascodes stand in the middle row (finding
       38). The box stays an estimate until the block is laid out (``area``
       row of the pending list).
   * - L3
     - The MIM keep-outs fail DRC and 10 pF does not fit over the buffer's
       cells
     - high
     - A met3 trunk 0.44 µm from capm breaks capm.11 (1.34 µm), via2 within
       0.1 µm of capm breaks capm.8, and 10 pF needs about 4 945 µm² of capm
       against 4 676 µm² of pair and sink.
     - Unrelated met3 keeps 1.34 µm and via2 keeps the project's 0.14 µm of
       capm.8 from capm, no pin strip lies under a capacitor, and the part
       that the cells cannot hold stands beside them and is counted.
     - ``tests/test_floorplan.py`` (each keep-out broken by 0.01 µm, and a
       cover reaching into the pair's pin strip refused). In the landed
       floorplan 8.22 pF of ``vref_cc`` stands over the pair and the sink
       and 1.78 pF beside them (``make area``). DRC of the block is not
       built yet.
   * - L4
     - One straight trunk a net cannot join nets with pins in two rows
     - high
     - ``pg``, ``vnc`` and ``vpc`` have pins in the top and the bottom row,
       so one met3 or met4 segment leaves them open and LVS of ``vref``
       fails.
     - One met3 spine in each channel that a net uses, met4 risers to its
       pins and to the other channel, every segment listed in the floorplan.
     - The floorplan takes the spines of each channel from the nets at the
       cells' pins (20 upper, 21 lower, ``tests/test_floorplan.py``), with
       ``pg``, ``vnc``, ``vpc`` and ``ng`` in both. The risers, the tiler
       and LVS of the block are not built yet (``cells:tiler`` of the
       pending list).
   * - L5
     - The CI budget left no time beside the simulations
     - medium
     - About 300 runs at 20 s on 2 cores fill the 50 minutes, and the
       schematic sign-off already took 1 112 s on 2 cores.
     - Runs average under 14 s, 15 minutes are held for the rest, and a
       remedy that changes every run's time step is timed on one
       ``startup`` run first.
     - Wall time of ``signoff run -j 2 signoff/vref.toml`` before and after
       the step ladder (687 s and 482 s, README, build time). The time of
       the extracted block is not measured yet.

10 Findings of the review of the floorplan
------------------------------------------

The first floorplan of the area issue was reviewed by a fresh reviewer given
the issue's requirements, the plan and the landed project, hunting faults
that a scratch script or a calculation from the code could show. The box it
reviewed was 33 784 µm², 216 µm² under the refusal. Every finding below was
mended in the floorplan that landed.

.. list-table::
   :header-rows: 1
   :widths: 4 16 8 28 24 20

   * - #
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - 38
     - Cells in the rows by device type give a box past the refusal
     - high
     - With the NMOS cascodes in the bottom row the bottom row was
       163.26 µm wide and the box 36 235 µm². The reviewed floorplan had
       stacked them over the PMOS cascodes in the top row, where their pins
       faced no channel.
     - Every cascode stands in the middle row, which has a channel on each
       side: the NMOS cascodes face the core's channel and the PMOS
       cascodes, stacked over them, the mirror's. The plan lets a row hold
       both well types.
     - ``tests/test_floorplan.py`` (pairs of the middle row, every pin strip
       looks onto a channel, no cell of the top or the bottom row faces
       away from its channel) and ``make area``.
   * - 39
     - The channels left out vdd and vss
     - high
     - The rings of the resistor array and the start-up arrays and the
       n-well of the pull-up array stand in the middle row, away from both
       rails, and no channel carried a supply. Adding them took the
       reviewed box to 34 091 µm².
     - The spines of each channel are taken from the nets at the cells'
       pins, the supplies included where no rail serves them.
     - ``tests/test_floorplan.py`` (the spine rules, each shown on small
       cells, and the supplies of the middle row in the landed channels).
   * - 40
     - Unsized bias-output cascodes were drawn as candidates
     - high
     - ``mpcb0``, ``mpcb1``, ``mncs``, ``mncb0`` and ``mncb1`` have no
       sizes in the sizing record, yet they stood in candidate cells.
     - They stand in estimate cells of their own, drawn at the core's
       cascode size and marked as estimates.
     - ``tests/test_floorplan.py`` (sources, and candidates hold only sized
       devices).
   * - 41
     - The capacitors placed were not the sized cells
     - medium
     - ``cst`` was placed as one 8.595 × 29.675 µm unit where the circuit
       has 16 × 16 µm, and ``vref_cc`` printed as drawn while three compiled
       arrays stood in its place.
     - A capacitor stands as its sized cell where that fits, otherwise as
       arrays compiled for the room, and prints as a candidate then.
     - ``tests/test_floorplan.py`` (the kick capacitor is the sized unit,
       ``vref_cc`` a candidate).
   * - 42
     - ``mirror_diode`` failed on a circuit with hierarchy or an ammeter
     - medium
     - With the PMOS cascodes in a cell of their own it reported two mirror
       instances, and with an ammeter in the diode branch no cascode.
     - It flattens the circuit through its instances and joins the two
       nets of every ammeter.
     - ``tests/test_vref_circuit.py`` (a cascode cell, an ammeter).
   * - 43
     - Stacked cells brought their pins out away from every channel
     - medium
     - The NMOS cascodes over the PMOS cascodes in the top row, and two of
       the three start-up arrays, had pin strips inside the row.
     - A pair [lower, upper] stands only in the middle row, the lower
       facing down, and a cell of arrays is built of such pairs.
     - ``tests/test_floorplan.py`` (every pin strip looks onto a channel).
   * - 44
     - A thin cover stopped the sizing with a size error
     - medium
     - A piece for a cover of 25 × 3.6 µm was a unit of 24.72 × 1.12 µm,
       which capm.6 refuses, and the sizing passed the error on instead of
       an area refusal.
     - The piece search keeps capm.6 both ways, and the sizing turns any
       floorplan error into a sizing refusal.
     - The change and the floorplan tests; no test builds a cover that
       thin.
   * - 45
     - The estimates' pin strips were shallower than the compiler's
     - medium
     - Estimates had 0.7 µm strips where every drawn array has 1.065 µm
       with the bulk pin on the ring's strap.
     - The depth is taken from the MOS compiler's constants.
     - ``make area``.
   * - 46
     - The floorplan tests passed the faults above
     - medium
     - 32 tests passed with findings 38, 39 and 41 in the code, because they
       compared the plan with its own inputs.
     - Tests of the pin strips against the channels, of the spine rules on
       small cells, of the sized kick capacitor and of the estimates'
       sources.
     - ``tests/test_floorplan.py``.

11 Findings of the review of the changed floorplan plan
-------------------------------------------------------

The mended floorplan changed the plan in four points: an unmatched MOS array
draws neither row-end dummies nor dummy rows, because it keeps no centroid
and a dummy finger of the full 20 µm gate tripled the width of the long
start-up and bias devices; devices of one size share an unmatched array, so
the cascode-bias diodes join the start-up arrays; the cascodes stand in the
middle row; and the channels take their spines from the nets at the pins. A
fresh reviewer was given the requirements and the changed plan alone and
hunted faults with failing cases on a copy of the project. The box it
reviewed was 32 681 µm².

.. list-table::
   :header-rows: 1
   :widths: 4 16 8 28 24 20

   * - #
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - 47
     - The planned dummy check fails the clean block, and an exemption by
       the record's flag passes a core drawn without matching
     - high
     - The unmatched arrays leave 34 row ends without a dummy finger and 10
       dummy rows missing. Drawing those dummies takes the box to
       51 224 µm². Exempting arrays whose record says ``matched: false``
       passes ``vref_core`` drawn unmatched, with the centroids of ``mn1``
       and ``mn2`` 12.7 µm and 15.7 µm apart, because the generator writes
       the flag that the check would trust.
     - The dummy and centroid checks take the matched device sets from the
       circuit (core, mirror, sink, pair, R1 and R2) and fail an array that
       holds one of them but is drawn unmatched. A fault that draws
       ``vref_core`` unmatched goes with the checks.
     - Not built yet (own layout checks); the ``check:dummy`` and
       ``check:centroid`` rows of the pending list carry the requirement.
   * - 48
     - The sink estimate at the full row height let the compensation
       capacitor stand over more of it than a drawn sink allows
     - medium
     - The 2 000 µm² sink spread to 29.35 × 68.14 µm held 3.57 pF. Drawn as
       fourteen 2/2 µm units in the compiler's own grid the box was
       36 389 µm².
     - The sink is drawn as an estimate, fourteen 4/4 µm units in six rows
       of three (1 970 µm²), and the capacitor is credited only over it.
       In the compiler's own grid of two rows of seven the box is
       34 763 µm², so the README says that the buffer's sizing must keep the
       sink tall.
     - ``make area`` (32 922 µm²) and ``tests/test_floorplan.py``
       (sources).
   * - 49
     - Fixed groups of devices refused sizings that the sizing code may
       choose
     - medium
     - An NMOS unit of 12/12 µm with ``mnout`` left at 10/10 µm, a
       ``vnc_diode`` of 1/20 µm or a stack of another size each ended in a
       floorplan error with no box.
     - Devices are grouped by model and size, each group an array in the
       tallest grid whose trunks fit.
     - ``tests/test_floorplan.py`` (a device of another size takes an
       array of its own, three cases).
   * - 50
     - The slack of the widest row is small
     - medium
     - The five bias-output cascodes widen the middle row to 144.20 µm, and
       a trim estimate 16 % larger takes the box past the refusal.
     - The cascodes of the bias outputs stand in estimate cells of their
       own in the middle row, and the README gives the box's slack to the
       refusal in µm of the widest row.
     - ``make area`` and the README's floorplan section. The trim issue
       replaces the estimate with a drawing.

What held in that review: moving ``mpd`` and ``mnd`` changes no net, size
or bulk; ``mnsd``, ``mnv`` and ``mnout`` need no matching beyond their
size (in 200 mismatch instances a 10/10 µm nfet at 17.5 nA varied by 0.81 %
and a 0.5/20 µm pfet by 3.2 %, against the start-up stack's margin from
0.271 to 0.333 of the ``mnsd`` current); the channels hold the supplies
where the middle row needs them; and the kick capacitor keeps its keep-outs.
The review did not check well-proximity or diffusion-length shifts at the
edges of arrays without dummies, DRC and LVS of the candidate cells, or the
extracted block. The unmatched drawing passes DRC, LVS and extraction in the
two unmatched test cells of the arrays sign-off.

12 Findings of the review of the buffer as built
------------------------------------------------

The buffer changed the plan in these points: the cascode of ``mn2`` has K
units of the cascode of ``mn1``, the buffer is sized and drawn as candidate
cells with its zero resistor in the top row, the ``sweep`` ramp slows over
the span, the ``load`` points are steps of the start-up transient, the
operating points of ``noise`` and ``psrr`` are retried by other Newton
routes, the ``loop`` analyses are seeded from a start-up transient, and
every start-up transient finds its initial point without the first Newton
iteration. A fresh reviewer was given the requirements and the changed plan
alone and hunted faults with failing cases on a copy of the project at the
commit that brought rows 13 to 29 of this table up to date. Its decks were
scratch decks on the schematic netlist, and none is kept here.

.. list-table::
   :header-rows: 1
   :widths: 4 16 8 28 24 20

   * - #
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - 51
     - The sink feed has no cascode, so the planned sinks of the bias
       outputs miss the ``branch`` row
     - high
     - The mirror's sink branch drained straight into ``vns`` at 0.55 V while
       every core branch sits under a PMOS cascode, so ``vns`` carried 6 % to
       13 % more than I_U. A replica of ``ibn0`` as the floorplan plans it
       (two 4/4 µm units under a 5/1 µm cascode on ``vnc``) deviated from
       I_U by +9.8 % at ss, −40 °C, 1.62 V and +13.7 % at 1.98 V, against
       the 2 % of the ``branch`` row.
     - A PMOS cascode ``mpcs`` on ``vpc`` over the sink branch, as
       ``mpco`` over the output branch. In the reviewer's replica ``ibn0``
       then came within +0.1 % to +0.3 % at ss, −40 °C and ff, 85 °C at
       both supplies, and the supply current fell by 0.06 µA.
     - ``mpcs`` in ``blocks/vref/circuit.py`` (``tests/test_vref_circuit.py``)
       and in the headroom study's sink-line stack. The ``branch`` bench of
       the bias-output issue judges the outputs.
   * - 52
     - The output sink carries more than the supply budget counts
     - low
     - At ss, −40 °C, 1.62 V the output sink carried 303.7 nA, 4.82 I_U
       against the four that the budget counts, because the sink feed was
       9.6 % high (finding 51) and the sink's drains sit at ``vref`` while
       the diode's drain sits at 0.16 V under its cascode, which gave 4.39
       times the feed.
     - The cascode of finding 51 removes the first part. The second stays:
       the sizing's supply estimate (1.44 µA at sf, 85 °C with the body
       coefficient restored) counts four units, about 0.4 I_U short.
     - The ``idd`` row on the schematic at every corner and both supplies.
       The pushed-load margin gains from it (the PMOS keeps 67 % of its
       current, against the rule's 50 %).
   * - 53
     - The ``sweep`` bench spent minutes below the span that it judges
     - low
     - At tt, 85 °C the ramp back down to 0 V took about 12 600 steps in its
       last 0.6 ms, below 0.24 V, and the run took 470 s to 589 s in the
       sign-off, against 12 s to 61 s at the other corners.
     - The ramp is gone: the bench runs ``.dc`` sweeps over the span only
       (finding 31), short of the architecture's sweep to 0 V.
     - ``benches/vref/sweep.sp`` and the ``sweep`` row in the sign-off.
   * - 54
     - ``vref`` overshoots towards vdd at start-up
     - low
     - With no load at 1.98 V, ``vref`` peaked at 1.93 V at fs, 85 °C before
       it settled to 0.735 V, and at 1.50 V with 10 pF. The core's kick
       takes ``vr`` to 1.46 V at tt 15 µs into the ramp. Every settling time
       held (at most 91.3 µs in the reviewer's runs).
     - No row limits the overshoot. The buffer's datasheet states it, so a
       load that cannot take vdd on ``vref`` during start-up is warned.
     - The buffer's datasheet, section 3.
   * - 55
     - Records described the circuit before the buffer
     - low
     - The pending list's ``idd`` row quoted 0.486 µA without the buffer,
       the README called ``vref_cc`` unused and ``psf`` held at vdd, and a
       comment of the floorplan placed the zero resistor in the middle row.
     - Each was rewritten for the buffer as built.
     - The pending list, the README and ``blocks/vref/floorplan.py``.

What held in that review: every corner at both supplies with no load and
10 pF settled within 91.3 µs, and ``idd`` stayed at most 1.117 µA; the
``loop`` margin over the 15 corners at 1.62 V and 1.98 V, both loads and the
three load currents was at least 79.2°; 30 mismatch samples at tt gave a
spread of 0.61 % and a buffer offset of −0.42 mV with σ 0.52 mV; with the
cascode of ``mn2`` of K units its drain-source voltage equals that of ``mn1``
within 0.9 mV, and line regulation at ff, 85 °C improved from 0.059 %/V to
0.049 %/V against one unit; I_U at 1.62 V, −40 °C is 63.0 nA at every
process, so the sink rule still gives four units of I_U; with ``mnst``
deleted ``vref`` ends outside its window, so the fault is still caught; and
fresh operating points at sf and fs, 85 °C with −100 nA and 10 MΩ did not
land in the false state. The review did not check layout or extraction,
the ``branch`` bench itself, trim, ``stepcheck``, load steps with 10 pF, or
``loop``, ``psrr`` and ``noise`` under mismatch.
