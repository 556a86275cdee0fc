vref design review
=================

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
a requirement fails at one corner or in one case.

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
