# daptile

daptile is a Python library of SKY130 analog layout primitives with an array compiler, its own netlister and a tiler. A block is described once in Python as devices with sizes and the nets between them. From that description daptile writes a simulation netlist with ammeters, an LVS netlist with the ammeters shorted, and the GDS of common-centroid MOS arrays with dummies and guard rings, segmented res_xhigh_po_0p35 arrays with trim taps, and cap_mim_m3_1 arrays, with a ring of dummy units for a matched capacitor and without one for a capacitor that matches nothing. Magic, netgen and ngspice judge the result through the `signoff` command.

The first block is `vref`, a self-biased subthreshold CMOS voltage reference with a self-switching start-up and matched bias outputs.

## 1 Status

The core of `vref` and its buffer are designed at schematic level: the beta-multiplier core with PMOS and NMOS cascodes, the output branch into R2, the DC start-up, and the two-stage buffer that drives V_R from the top of the R2 string (`vr`) onto the `vref` port. The bias outputs and the trim selector are not built yet. Every item that is still open is listed in `signoff/pending`.

The sizes come from code. `daptile.characterize` measures kit facts with ngspice (`build/vref/kit_facts.json`), and `blocks/vref/sizing.py` turns them into `blocks/vref/sizes.json`, which the sign-off compares with a fresh build. The sizing refuses a result that misses a budget and names the budget. Its area budget is the bounding box of the floorplan (section 1.1).

Four cells of the block are drawn, and each passes DRC, LVS and extraction in `signoff run`. The rest of the circuit is described in `blocks/vref/circuit.py` and has no layout yet. The segment length and the segment counts of `vref_res` are taken from `blocks/vref/sizes.json`, and so is the capacitance of `vref_cc`.

| cell | contents |
|---|---|
| `vref_core` | NMOS core pair in a p+ ring on `vss`: `mn1` (one unit at the centre, gate on `ng`, drain on `d1` under its cascode, source on `vss`) and `mn2` (eight units around it, gate on `ng`, drain on `d2`, source on its own net `r1top`) |
| `vref_mirror` | PMOS mirror in an n+ ring on `vdd`: seven branches of two units each on the gate line `pg`, sources on `vdd` (core branches `p1` and `p2`, output branch `po`, bias sources `pb0` and `pb1`, sink feed `psf`, cascode-bias feed `pnc`), in two rows of seven |
| `vref_res` | R1 and R2 in a p+ ring on `vss`: 135 segments of res_xhigh_po_0p35, 4.925 um long, in three rows with an equal share of each section, so that the centroids of R1 and R2 coincide; R1 (24 segments) from `r1top` to `vss`, R2 from `gout` through 48 fixed segments to a trim section of 63 segments whose 64 joints are the tap pins `t0` to `t63`, on met2 at the left of the ring; one dummy segment closes each end of every row, strapped to the ring and in the circuit with both ends and its body on `vss` |
| `vref_cc` | the buffer's compensation capacitor: 3 by 3 cap_mim_m3_1 units of 23.405 um with no dummy ring, 10.0 pF at tt by the kit model's area and perimeter coefficients (a calculation that `tests/test_mim.py` repeats), top plate `cc_top` on the zero resistor, bottom plate `cc_bot` on `vref` |
| `vref` | schematic only: the core, mirror, resistor and capacitor cells, the cascodes, `mnout`, the cascode bias lines, the start-up (pull-up stack on `vnc`, `mnsd`, the kick capacitor `cst`, `mnst` and `mnst2`), and the buffer; the output branch feeds tap `t32` |

Each unit of the core and the mirror is one finger of W = 10 um and L = 10 um. Both arrays are closed by a dummy finger at every row end and a dummy row at the top and the bottom. The branches `pb0` and `pb1` are held at `vdd` until the bias outputs use them. The mirror's diode device, the input of every mirrored branch, is the branch whose cascode drain closes `pg` (today `mp2`), and `mirror_diode` in `blocks/vref/circuit.py` names it from the circuit. The cascode of `mn2` has eight units of the 5/1 um cascode of `mn1`, so that its gate-source voltage is lower by about the drop across R1 and `mn2` keeps the drain-source voltage of `mn1` (headroom study under `doc/`).

The buffer is an NMOS input pair with a PMOS mirror load and a PMOS common-source output, compensated by `vref_cc` from `vref` to the first-stage output `out1` through a nulling resistor of xhigh segments. Its tail and output sink are units of the sink line `vns`, a cascoded diode fed by the mirror's sink branch under a PMOS cascode. The table below gives the devices of the sizing record, each a number of identical units.

| device | role | units | W/L (um) |
|---|---|---|---|
| `mnin1`, `mnin2` | input pair, gates on `vref` (inverting) and `vr` | 6 each | 10/5 |
| `mpl1`, `mpl2` | PMOS mirror load, diode on `n1` | 2 each | 10/5 |
| `mpout` | PMOS output, gate on `out1` | 2 | 10/2 |
| `mntail` | tail on `vns` | 2 | 4/4 |
| `mnosk` | output sink on `vns` | 8 | 4/4 |
| `mnsd_vns`, `mncs` | sink diode and its cascode on `vnc` | 2, 1 | 4/4, 5/1 |
| `mpcs` | cascode on `vpc` of the mirror's sink branch `psf` | 1 | 10/1 |
| `rz` | nulling resistor from `out1` to `cc_top` | 15 segments | 4.925 um each, 542 kohm |

Each sink unit carries about I_U / 2. The pair and its load are the smallest pair of the characterised candidates within the buffer's share of 10 uVrms of the noise sum, the output sink has 2 ceil(200 nA / I_U(ss, -40 C)) units so that its PMOS keeps half its current with 100 nA pushed into `vref`, and the resistor sits at the geometric mean of its stable window. The buffer's own datasheet under `doc/` gives its figures and checks, and the headroom study gives the margins of every stack and the zero resistor's trials.

The MOS array compiler draws every gate length from 0.15 um to 20 um and every width from 0.42 um that the kit's 1.8 V models cover, with one or more fingers to a unit. Twenty-two test cells in `blocks/arrays/` exercise it at the corners of that range (both device types at gate lengths of 0.15, 0.5, 1, 2.08, 2.09 and 20 um, at the narrowest width and at a wide unit of four fingers, a 1:4 mirror, a pair with its common source on its own net, one unit at the centre with eight around it, a six-device array, and two unmatched arrays: a series stack of four 0.5/20 um PMOS devices and three NMOS cascodes on nets of their own). `signoff/arrays.toml` signs them off with DRC, LVS and RC extraction, and its `ratio` bench judges the output-to-input current ratio of every test mirror after extraction. Eight more test cells sign off the passive arrays: resistor arrays of 1 um, 31.6 um and 1000 um segments (the range that the project allows the kit model), MIM arrays of 1 um, 10 um and 30 um plates inside their dummy ring, and two ringless MIM arrays (2 by 2 units of 10 um, and one 16 um unit as the start-up kick capacitor uses). These eight hold no MOS and are extracted with capacitance only.

`make check-resistors` extracts `vref_res` with `signoff extract` and compares every resistor of its circuit, a series chain of segments between two ports, with Magic's extraction: the same number of segments and the same total body length within 1 %. `.ci/run` runs it on the clean build.

The findings of the reviews of the plan are kept in the vref design review, each with its failing case, its fix and the test or run that covers it.

### 1.1 Floorplan and area

The block will stand in three rows of cells, each cell with its own ring and well, placed by `blocks/vref/floorplan.py`: the PMOS mirror, the buffer's PMOS cells and its zero resistor under the vdd rail, the resistor array with the trim switches against its tap side, the start-up cell and the cascodes in the middle row, and the NMOS core, sink and pair over the vss rail, balanced by area to a common width. Between the rows run two channels of met3 spines, and every pin strip looks onto one of them. The middle row, which has a channel on each side, stacks the NMOS cascodes under the PMOS cascodes, each facing the channel of the devices that it cascodes. The compensation capacitor `vref_cc` and the start-up kick capacitor `cst` match nothing, so they have no dummy ring and stand over cells: `vref_cc` over the buffer's pair and sink, its capm 1.34 um clear of their pin strips and of the channels (capm.11), with the part that they cannot hold beside them, and `cst` over the start-up cell. The area of the specification is judged on the bounding box of the rows, which one function gives: the widest row times the sum of the row heights, the two channels and the two rails. `make area` prints it, the sizing refuses a box past 34 000 um2 (15 % below the limit) and names the widest row and its largest cell, and `blocks/vref/sizes.json` records it. A refused box is printed before the refusal, so its rows can be compared.

Each cell's size comes from a drawing by the compiler. A cell that exists is drawn as it is (`drawn`). Devices with sizes in the sizing record but no cell yet are drawn as candidate arrays with their ring (`candidate`). The start-up devices and the cascodes stand in unmatched arrays of one-unit devices, one array for each size. An unmatched array keeps no centroid, so it has neither dummy rows nor row-end dummies. The buffer's cells are drawn from the `buffer` section of the record. The input pair, the PMOS mirror load and the sink array on `vns` are matched arrays with their dummies, and the output PMOS stands beside the load in an unmatched array of its own. The sink is drawn in three columns, so it is taller than it is wide and the compensation capacitor stands over as much of it as the bottom row holds. The sinks of ibn0 and ibn1, whose drains the circuit ties to vss until the bias outputs exist, keep drains of their own in the sink array (db0, db1) so that they hold their place. The zero resistor is a resistor array of xhigh segments in five rows, with its end dummies and ring. A missing or garbled key of the `buffer` section stops the floorplan with the name of the key. The parts that later issues size stand as estimates (`estimate`): the trim switches at the area of the plan's floorplan table, and the cascodes of the bias outputs, which the table counts with the core's cascodes, drawn at the core's cascode size. A capacitor stands as its sized cell where that fits (`cst`), or as arrays compiled for the room over each cell and beside them (`vref_cc`). Each channel holds a spine for every net with pins in two pin groups or more that look onto it, every block port that leaves along it, and vdd or vss where a cell of the middle row needs them.

The table below is the output of `make area` on 2026-12-25 on the commit that gave the mirror's sink branch its cascode, in um and um2.

| cell | row | devices | width | height | area | source |
|---|---|---|---|---|---|---|
| `vref_mirror` | top | mp1, mp2, mpo, mpb0, mpb1, mpsf, mpnc, two units each | 103.52 | 58.75 | 6082 | drawn |
| `vref_pload` | top | mpl1 and mpl2, two units each, and two mpout units in an array of their own | 33.41 | 52.75 | 1762 | candidate |
| `vref_zero` | top | rz, 15 xhigh segments in five rows | 7.32 | 50.41 | 369 | candidate |
| `vref_trim` | middle | 126 pass switches and six inverters | 38.07 | 65.67 | 2500 | estimate |
| `vref_res` | middle | R1 and R2, 135 segments | 44.49 | 65.67 | 2922 | drawn |
| `vref_start` | middle | mnst, mnst2, mnd; the eight pull-up devices and mpd; mnsd, mnv, mnout | 37.16 | 47.84 | 1778 | candidate |
| `vref_cst` | middle | 0.52 pF, one 16 by 16 um unit, all over `vref_start` | 0 | 0 | 0 | candidate |
| `vref_ncasc` | middle, facing down | mnc1, eight mnc2 units | 8.37 | 26.91 | 225 | candidate |
| `vref_pcasc` | middle, over `vref_ncasc`, facing up | mpc1, mpc2, mpco, mpcn, mpcs | 8.72 | 31.33 | 273 | candidate |
| `vref_nbias` | middle, facing down | mncs, mncb0, mncb1 at the core's cascode size | 8.37 | 11.79 | 99 | estimate |
| `vref_pbias` | middle, over `vref_nbias`, facing up | mpcb0, mpcb1 at the core's cascode size | 6.42 | 15.77 | 101 | estimate |
| `vref_core` | bottom | mn1, eight mn2 units | 57.97 | 68.14 | 3950 | drawn |
| `vref_sink` | bottom | mnsd_vns, mntail, mnb0, mnb1, two units each, and eight mnosk units, in six rows of three | 27.97 | 70.42 | 1970 | candidate |
| `vref_pair` | bottom | mnin1, mnin2, six units each | 39.27 | 68.14 | 2676 | candidate |
| `vref_cc` | bottom | 10.00 pF in three arrays, 8.22 pF over `vref_pair` and `vref_sink`, 1.78 pF beside them | 14.01 | 70.42 | 986 | candidate |

The rows are 146.78 um (top), 141.90 um (middle) and 143.03 um (bottom) wide. Each channel holds 21 spines in 14.58 um, and each rail takes 2.5 um, all three estimates until the tiler routes the block. The bounding box is 146.78 by 228.99 um, 33 612 um2 against the 40 000 um2 limit, a margin of 16.0 %, and 388 um2 under the sizing's refusal, which is 1.70 um of the widest row.

The box came under the refusal only with the load at 5 um gates. With the load at 10/10 um units, drawn as a matched array of two rows of two with its dummy rows and row-end dummies, the top row was 158.20 um wide and the box 36 119 um2, and no order of the cells that was run on the same day, nor a sink or pair grid of other columns, brought it under (the best, a sink in four columns, gave 35 758 um2). The sizing now characterises the load at 10/5 um, whose two units a side stay within the buffer's noise share (9.93 uVrms with six pair units), and the zero resistor stands at the right end of the top row, the narrowest with that load. Beside the resistor array it gave 35 313 um2 and in the bottom row 35 046 um2. The cascode of the sink branch added a spine to the upper channel and took the box to 34 045 um2 with the zero resistor in four rows, and five rows brought it back under. The bias outputs and the trim switches, still estimates, must fit in the 388 um2 of slack or shrink other cells, and the `area` row stays in `signoff/pending` until the block is laid out.

## 2 Required tools

The sign-off needs `magic`, `netgen`, `ngspice` and `signoff` on PATH, and the sky130A kit under `$PDK_ROOT`. `make tools` fails with the name of any tool that is missing.

`signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which is not a sign-off.

## 3 Use

On a fresh machine, these two commands are the whole set-up. The first creates `build/venv` with the package and its test extras (klayout and pytest, from the package index), measures the kit facts and sizes the block (`make sizes`, which runs ngspice), then builds every layout and netlist into `build/` from the committed sizes (`make cells`). The second runs the tests.

    make
    make test

`make PYTHON=...` uses a given interpreter instead of `build/venv`; it must have klayout and pytest. `make signoff` checks the tools, builds the cells and runs `signoff run` on `signoff/vref.toml` and `signoff/arrays.toml`. `.ci/run` builds and tests through the same `build/venv`, signs off every configuration in `signoff/`, then prints `signoff/pending` and the wall time of each sign-off. `make area` prints the floorplan's cells, rows and bounding box from the committed sizes (section 1.1). `make crossings` runs the startup bench at the corners that cross the transistors with the kit's resistor and capacitor corners, outside CI, and its result is recorded in the crossings report under `doc/`. `make headroom` runs the headroom study of the block's stacks at the slow corners, cold, at 1.62 V, fails on a margin under 50 mV, and writes its table into the headroom study under `doc/`. `make stepcheck` runs the `loop` bench and a 2 mV step of the closed buffer at 0.1 pF and +100 nA, at ss, -40 C, 1.62 V and at ff, 85 C, 1.98 V, outside CI. It fails unless the overshoot and the 10 to 90 % rise time of the step agree with those that a two-pole loop of the measured margin and crossing frequency gives.

The generated LVS and simulation netlists and the sizing record are committed under `netlist/` and `blocks/vref/`, and the sign-off compares them with the ones just built. The benches are ngspice decks under `benches/`, and `daptile.measure` computes their figures from the tables that the decks write. The `loop` bench breaks the buffer loop at the gates of the inverting input units in a flattened copy of the block, and takes the loop gain from a voltage and a current injection into two copies in one deck (`daptile.loopgain`). ngspice runs the xhigh body without thermal noise, so the `noise` bench adds it across R1 and R2 as an ideal resistor beside a noiseless negative conductance of the same value, at the resistance that replica strings of the same segments carry at the operating point. `benches/vref/make_noise.py` writes that deck from the sizing record.

The kit's res_xhigh_po model has a false state, a solution with thousands of volts across the segments of R1 and milliamperes from the supply, into which a transient can step under the sign-off's simulator settings. Every start-up transient of the `startup`, `temp`, `temp_restored`, `line`, `noise`, `psrr` and `load` benches therefore runs with a truncation-error tolerance of 1 and a maximum step of 5 us, and is run again with 1 us and then 0.2 us if it ends in that state. `daptile.measure` voids a run whose supply current passes 10 uA or whose probed nets leave -0.5 V to vdd + 0.5 V, so no figure is taken from it. The `noise` and `psrr` benches read their figures at an operating point after one start-up transient. That point is guarded in the same way, and a run whose operating point differs from the end of its transient by more than 1 mV at `vref` is void. An operating point that lands in the false state is solved again without the first Newton iteration (`noopiter`) and then without gmin stepping. Every start-up transient finds its initial point at zero supply without the first Newton iteration, because with the start-up device deleted that iteration put R1 in the false state at tt before the ramp began. The `loop` bench seeds its two-copy analyses with nodesets from the end of a one-copy start-up transient, and its measure fails unless the unloaded analysis lands on the seed within 1 mV. The `load` bench steps its load inside the transient instead, because an operating point at -100 nA, which ngspice solves afresh, put the buffer's zero resistor, whose far end carries no DC current, in the false state at two corners. The `sweep` bench runs a `.dc` of vdd from 1.62 V up to 1.98 V and one from 1.98 V down to 1.62 V, in 10 mV points. In the sign-off's compatibility mode ngspice solves every point of a `.dc` afresh as an operating point, so the bench sets `optran 0 0 0 5u 200u 0` and a truncation-error tolerance of 1: each operating point is the end of a 0.2 ms transient with steps of at most 5 us, with no first iteration and no gmin or source stepping. Other DC analyses of the block (a supply or temperature `.dc`, or a lone `.op`) can land in the false state, and their results must be checked against it. `make falsestate` runs the startup bench on 100 mismatch samples at tt and at every corner, outside CI, and counts the attempts that fell. The xhigh numerics study under `doc/` traces the state and gives the counts.

## 4 Building a cell

A cell of matched devices is a `MosArray`: a kit device type, the size of one finger (W and L in um), the devices with their nets and unit counts, the bulk net and the ports. `build` draws it and writes four files, the GDS and placement record (`NAME.gds`, `NAME.json`) and the LVS and simulation netlists (`NAME.spice`, `NAME.sim.spice`). The example below builds an NMOS 1:4 mirror and a PMOS input pair.

```python
from daptile.arrays.mos_array import ArrayDevice, MosArray, build

mirror = MosArray(
    "my_mirror", "nfet_01v8", 2.0, 1.0,
    [ArrayDevice("mref", drain="ref", gate="ref", source="vss", units=2),
     ArrayDevice("mout", drain="out", gate="ref", source="vss", units=8)],
    bulk="vss", ports=["vss", "ref", "out"])

pair = MosArray(
    "my_pair", "pfet_01v8", 4.0, 1.0,
    [ArrayDevice("mina", drain="outa", gate="inp", source="tail", units=4),
     ArrayDevice("minb", drain="outb", gate="inn", source="tail", units=4)],
    bulk="vdd", ports=["vdd", "inp", "inn", "outa", "outb", "tail"], fingers=2)

for cell in (mirror, pair):
    build(cell, "build/gds", "build/netlist", source="my_cells.py")
```

The devices are placed common-centroid about both axes. A device with an odd unit count is refused unless it has one unit, which then takes the centre of an odd grid. Rows and columns may be given together; otherwise the smallest grid closest to square is chosen. Every unit is `fingers` gates of W by L on one diffusion with shared source and drain, and the dummy units inside the grid and in the dummy rows at the top and the bottom are whole units. Each row end, the dummy rows included, is closed by a dummy of one finger of the same W and L, so a unit of several fingers does not pay a whole unit of dummy at each end. The gates are contacted on a poly bar below the diffusion, so the shortest gate is drawn as readily as the longest. Every net but the bulk leaves the array on a met2 pin above its guard ring, and the bulk is a met1 pin on the ring.

An array with `matched=False` places its devices' units in the order given, row by row, with no centroid rule, so it can hold devices of one unit each (cascodes, or a series stack whose drains and sources are distinct nets). Without rows and columns, it takes the grid of exactly its unit count closest to square, with no more rows than columns. Each row of an unmatched array carries tracks only for the nets of its own devices, and the array has neither row-end dummies nor dummy rows, because it keeps no centroid. The placement record states `matched`, `dummy_rows` and `end_dummies`, and marks the row-end dummies with `end`.

The one-finger row-end dummy shrank the three multi-finger test cells and left every one-finger cell as it was. Their GDS bounding boxes, before (commit 2a4ef5e) and after, were measured with klayout.db on 2026-12-25.

| cell | fingers | before (um) | after (um) | area before (um2) | area after (um2) |
|---|---|---|---|---|---|
| `arr_n_wide` | 4 | 19.590 x 32.575 | 14.130 x 32.575 | 638.1 | 460.3 |
| `arr_p_wide` | 4 | 19.940 x 32.750 | 14.480 x 32.750 | 653.0 | 474.2 |
| `arr_p_pair` | 2 | 24.080 x 29.950 | 21.260 x 29.950 | 721.2 | 636.7 |

The cell is refused, with a message that names the cell and the device, net or size, and every file of an earlier build is left as it was, when:

- a size is outside the kit's 1.8 V models (W from 0.42 um, L from 0.15 um to 20 um), off the 5 nm grid, or in a bin whose channel-length modulation coefficient the kit makes negative at a corner (for example W = 0.42 um at L = 20 um at ss), which stops ngspice,
- an nfet_01v8 array has a bulk other than its ground net (`ground`, by default `vss`), because its p+ ring is the substrate,
- a net of a device is not a port, a port is used by no device, or a device is listed twice,
- the met2 trunks do not fit over the width of the array, in which case the message names an array size that fits.

A resistor array is a `ResistorArray` of `Resistor` chains (daptile.arrays.resistor_array): a segment length, the resistors with their end nets and segment counts, an optional trim section whose tap count must be a power of two, and the number of rows. It is refused when a length is outside 1 um to 1000 um or off the grid, a resistor has no segments, the taps are not a power of two, or the centroids of two resistors differ by more than one segment pitch (0.83 um). A MIM array is a `MimArray` (daptile.arrays.mim_array) of rows by columns units of one plate size from 1 um to 30 um, with a top net and a bottom net. A matched array (the default) is closed by a ring of dummy units on its ground net (`vss` unless given). An unmatched array (`matched=False`) has no ring and no ground net, its units stand 0.84 um apart (capm.2a), and it draws nothing below met3, so it may stand over a MOS array. Both have a `build` function with the same four files.

To sign off cells of your own, list them in a configuration like `signoff/arrays.toml` and run `signoff run` on it.

## 5 Build time

`make bench` times three clean builds of the cells and netlists (`make cells`: the four vref cells `vref_core`, `vref_mirror`, `vref_res` and `vref_cc` with the `vref` netlists, and the array test cells, 26 at the time of the run, without the sizing). On the 8-core x86_64 machine of this project, one `make bench` run on 2026-12-25 at the commit that kept the resistor dummies out of the circuit, with no other run on the machine, gave 2.81 s, 2.51 s and 2.80 s of wall time.

The sign-off is budgeted on 2 cores, the smallest machine that CI may get. With the `sweep` bench as two `.dc` sweeps whose operating points `optran` finds, `signoff run -j 2 signoff/vref.toml` took 1564 s (26.1 minutes) of wall time on 2026-12-26 at commit 25bf4a1 on this machine, pinned with taskset to two cores while a fresh-clone `.ci/run` used the other six: spec 1313 s with the 30 mismatch samples of the startup bench, faults 249 s with five fault entries, DRC, LVS and extraction of the four cells under a minute. One `sweep` run took 39 s to 49 s in `signoff sim` of that bench at the 15 corners on 6 cores the same day. With the buffer and its `noise`, `psrr`, `load` and `loop` benches and the `sweep` bench as a transient ramp, the same command took 1043 s (17.4 minutes) on 2026-12-25 at commit 397752b (spec 824 s, faults 218 s). One `loop` run takes about 8 s, and the 30 of them about 2 minutes of the spec on 2 cores. An earlier run, whose `sweep` ramp went back down to 0 V, took 1188 s, of which one `sweep` run at tt, 85 °C took 470 s. Before the buffer, on a fresh clone of main at the commit that kept the resistor dummies out of the circuit, after its `.ci/run` on 2026-12-25, `signoff run -j 2 signoff/arrays.toml` took 94 s of wall time (DRC 87 s), and `signoff run -j 2 signoff/vref.toml` took 1112 s (spec 689 s with the 30 mismatch samples of the startup bench, faults 423 s with five fault entries). The `.ci/run` of that clone, with every core, reported sign-off wall times of 94 s for the arrays and 548 s for vref.

The step ladder of the start-up benches and the dummies at the row ends of the resistor arrays changed the vref sign-off time. On 2026-12-25 two runs of `signoff run -j 2 signoff/vref.toml` were made at the same time on this machine, each pinned with taskset to two cores of its own: one on the landed main before the change (commit 802294b) and one on the working tree of the commit that brought the ladder. The first took 687 s of wall time (spec 452 s, faults 234 s), the second 482 s (spec 328 s, faults 153 s). The xhigh numerics study gives the time of each bench before and after.
