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
     - Not built yet (sizing code, ``tc`` and ``tc_restored`` rows).
   * - 2
     - Drain of ``mn2`` follows the supply
     - high
     - With only the PMOS side cascoded, I_U moved by 1.9 % from 1.62 to
       1.98 V, a line regulation near 2 %/V.
     - NMOS cascodes over ``mn1`` and ``mn2`` on the vss-referenced line
       ``vnc``, included in the headroom study.
     - Not built yet (``line`` row, headroom study).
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
     - Not built yet (resistor study, ``noise`` and ``tc_restored`` rows).
   * - 8
     - Noise and area budgets did not close together
     - medium
     - The noise budget left out weak-inversion white noise and R1 thermal
       noise. The core alone gave 52.0 µVrms at 10 × 10 µm units, and at
       20 × 20 µm units with full-unit dummies the two arrays alone reach
       40 000 µm².
     - Sizing solves K, the unit size and I_U against both budgets. Dummies
       are single fingers of the unit's own finger geometry.
     - Not built yet (sizing code, ``noise`` and ``area`` rows). The dummy
       fingers of the arrays are drawn now.
   * - 9
     - Dummy check blind to MIM dummies
     - medium
     - Removing one dummy cap_mim_m3_1 unit from the ring passed the check.
     - The dummy check covers MOS, resistor and MIM arrays, with a MIM case
       among its faults.
     - Not built yet (dummy check, ``dummy_removed`` fault).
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
     - Not built yet (trim bench). ``.ci/run`` prints the sign-off's wall
       time.
   * - 12
     - Start-up pull-up far too strong
     - medium
     - A pfet_01v8 with its gate at vss passes 1.9 µA at 0.42/10 µm and
       0.96 µA at 0.42/20 µm at ff, −40 °C, 1.98 V, and the model has no bin
       past L = 20 µm.
     - A series stack of long devices gated by ``vnc``, kept below a third of
       the ``mnsd`` current at every corner.
     - Not built yet (``startoff`` and ``idd`` rows, ``startup_deleted``
       fault).
   * - 13
     - Buffer cannot drive the bench loads
     - medium
     - A single stage with a 200 nA tail has about 370 kΩ of closed-loop
       output resistance, so the ±100 nA load bench reads about 10 %, and the
       10 MΩ of the PSRR bench moves ``vref`` by about 28 mV.
     - A two-stage buffer whose output stage sources at least 150 nA at ss,
       −40 °C.
     - Not built yet (``loadreg``, ``psrr`` and ``phase`` rows).
   * - 14
     - Strap across an R1 segment passes LVS
     - medium
     - netgen merges the series segments of R1 and ``signoff`` does not
       compare resistor bodies, so a strap across one R1 segment is not seen.
     - The resistor-short fault uses a trim-section segment, and the
       resistor-segment check on Magic's extracted netlist catches the R1
       case.
     - Not built yet (``resistor_short`` and ``r1_segment_short`` faults).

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
     - Not built yet (buffer, ``loop`` bench). The rule is in the ``phase``
       row of the pending list.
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
     - Not built yet (buffer, ``loop`` bench). The rule is in the ``phase``
       row of the pending list.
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
     - Not built yet (start-up, ``startup`` bench, ``startup_deleted``
       fault). The rule is in the ``startup`` and ``startoff`` rows of the
       pending list.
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
     - Not built yet (``startup`` bench). The rule is in the ``startup`` row
       of the pending list.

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
     - Not built yet (buffer, ``loop`` bench). The rule is in the ``phase``
       row of the pending list.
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
     - Still open. The ``headroom`` study row of the pending list names it.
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
     - Not built yet (sizing code, ``startup`` bench). The rule is in the
       ``startup`` row of the pending list.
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
     - Not built yet (``loop`` bench). The rule is in the ``phase`` row of
       the pending list.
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
     - Not built yet (sizing code, start-up). The rule is in the
       ``startoff`` row of the pending list.
   * - 24
     - Load currents and the loaded start-up lengthen the sign-off
     - low
     - Counted from the plan, three load currents per ``cload`` add 60 loop
       runs and the loaded start-up adds 30 transients, about 11 minutes on
       8 cores at 60 s a run, which takes the sign-off past its own 35 minute
       budget, though under the 60 minute limit of CI.
     - The three load currents run in one deck, stepped with ``alterparam``
       and ``reset`` after one operating point each.
     - Not built yet (``loop`` bench). ``.ci/run`` prints the sign-off's wall
       time.
