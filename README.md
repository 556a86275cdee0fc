# daptile

daptile is a Python library of SKY130 analog layout primitives with an array compiler, its own netlister and a tiler. A block is described once in Python as devices with sizes and the nets between them. From that description daptile writes a simulation netlist with ammeters, an LVS netlist with the ammeters shorted, and the GDS of common-centroid MOS arrays with dummies and guard rings. Magic, netgen and ngspice judge the result through the `signoff` command.

The first block is `vref`, a self-biased subthreshold CMOS voltage reference with a self-switching start-up and matched bias outputs.

## 1 Status

The core of `vref` is designed at schematic level: the beta-multiplier core with PMOS and NMOS cascodes, the output branch into R2, and the DC start-up. Until the buffer exists, the `vref` port is the unbuffered V_R at the top of the R2 string. The bias outputs, the trim selector and the buffer are not built yet. Every item that is still open is listed in `signoff/pending`.

The sizes come from code. `daptile.characterize` measures kit facts with ngspice (`build/vref/kit_facts.json`), and `blocks/vref/sizing.py` turns them into `blocks/vref/sizes.json`, which the sign-off compares with a fresh build. The sizing refuses a result that misses a budget and names the budget.

Two cells of the block are drawn, and both pass DRC, LVS and extraction in `signoff run`. The rest of the circuit is described in `blocks/vref/circuit.py` and has no layout yet.

| cell | contents |
|---|---|
| `vref_core` | NMOS core pair in a p+ ring on `vss`: `mn1` (one unit at the centre, gate on `ng`, drain on `d1` under its cascode, source on `vss`) and `mn2` (eight units around it, gate on `ng`, drain on `d2`, source on its own net `r1top`) |
| `vref_mirror` | PMOS mirror in an n+ ring on `vdd`: eight branches of two units each on the gate line `pg`, sources on `vdd` (core branches `p1` and `p2`, output branch `po`, bias sources `pb0` and `pb1`, sink feed `psf`, cascode-bias feed `pnc`, buffer bias `pbf`); the PMOS cascode-bias feed is turned into dummies |
| `vref` | schematic only: the two cells, the cascodes, R1 and R2 as series segments of res_xhigh_po_0p35, `mnout`, the cascode bias lines, and the start-up (pull-up stack on `vnc`, `mnsd`, the kick capacitor `cst`, `mnst` and `mnst2`) |

Each unit is one finger of W = 10 um and L = 10 um. Both arrays are closed by a dummy finger at every row end and a dummy row at the top and the bottom. The branches `pb0`, `pb1`, `psf` and `pbf` are held at `vdd` until the bias outputs and the buffer use them.

The findings of the reviews of the plan are kept in the vref design review, each with its failing case, its fix and the test or run that covers it.

## 2 Required tools

The sign-off needs `magic`, `netgen`, `ngspice` and `signoff` on PATH, and the sky130A kit under `$PDK_ROOT`. `make tools` fails with the name of any tool that is missing.

`signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which is not a sign-off.

## 3 Use

The first command measures the kit facts and sizes the block (`make sizes`, which runs ngspice), then builds every layout and netlist into `build/` from the committed sizes (`make cells`). The second runs the tests.

    make
    make test

`make signoff` checks the tools, builds the cells and runs `signoff run signoff/vref.toml`. `.ci/run` installs what it uses into `build/ci-venv`, builds, tests and signs off, then prints `signoff/pending` and the sign-off's wall time. `make crossings` runs the startup bench at the corners that cross the transistors with the kit's resistor and capacitor corners, outside CI, and its result is recorded in the crossings report under `doc/`.

The generated LVS and simulation netlists and the sizing record are committed under `netlist/` and `blocks/vref/`, and the sign-off compares them with the ones just built. The benches are ngspice decks under `benches/vref/`, and `daptile.measure` computes their figures from the tables that the decks write.

## 4 Build time

`make bench` times three clean builds of the cells and netlists (`make cells`, without the sizing). On the 8-core x86_64 machine of this project, one `make bench` run on 2026-12-25, while other simulations shared the machine, gave 0.73 s, 0.41 s and 0.40 s of wall time.

The sign-off is budgeted on 2 cores, the smallest machine that CI may get. On 2026-12-25, `signoff run signoff/vref.toml -j 2` on a fresh clone of main after its `.ci/run` took 1322 s of wall time (spec 814 s with the 30 mismatch samples of the startup bench, faults 507 s). The `.ci/run` of that clone, with every core, reported a sign-off wall time of 338 s.
