# daptile

daptile is a Python library of SKY130 analog layout primitives with an array compiler, its own netlister and a tiler. A block is described once in Python as devices with sizes and the nets between them. From that description daptile writes a simulation netlist with ammeters, an LVS netlist with the ammeters shorted, and the GDS of common-centroid MOS arrays with dummies and guard rings. Magic, netgen and ngspice judge the result through the `signoff` command.

The first block is `vref`, a self-biased subthreshold CMOS voltage reference with a self-switching start-up and matched bias outputs.

## 1 Status

Two cells of `vref` are drawn, and both pass DRC, LVS and extraction in `signoff run`. The rest of the block is not built yet, and every item that is still open is listed in `signoff/pending`.

| cell | contents |
|---|---|
| `vref_core` | NMOS core pair in a p+ ring on `vss`: `mn1` (one unit at the centre, diode-connected on `ng`, source on `vss`) and `mn2` (eight units around it, gate on `ng`, drain on `d2`, source on its own net `r1top`) |
| `vref_mirror` | PMOS mirror in an n+ ring on `vdd`: nine branches of two units each on the gate line `pg`, sources on `vdd` (core branches `p1` and `p2`, output branch `po`, bias sources `pb0` and `pb1`, sink feed `psf`, cascode-bias feeds `pnc` and `ppc`, buffer bias `pbf`) |

Each unit is one finger of W = 10 um and L = 10 um, from the table in `blocks/vref/units.py`, until the sizing code exists. Both arrays are closed by a dummy finger at every row end and a dummy row at the top and the bottom.

The findings of both reviews of the plan are kept in the vref design review, each with its failing case, its fix and the test or run that covers it. Most of those parts are not built yet, and their rules are carried in the descriptions of the pending rows.

## 2 Required tools

The sign-off needs `magic`, `netgen`, `ngspice` and `signoff` on PATH, and the sky130A kit under `$PDK_ROOT`. `make tools` fails with the name of any tool that is missing.

`signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which is not a sign-off.

## 3 Use

The first command builds every layout and netlist into `build/`, and the second runs the tests.

    make
    make test

`make signoff` checks the tools, builds the cells and runs `signoff run signoff/vref.toml`. `.ci/run` installs what it uses into `build/ci-venv`, builds, tests and signs off, then prints `signoff/pending`.

The generated LVS and simulation netlists of the cells are committed under `netlist/`, and the sign-off compares them with the ones just built.

## 4 Build time

`make bench` times three clean builds of both cells. On the 8-core x86_64 machine of this project, one `make bench` run in a fresh clone, after its `.ci/run`, gave 0.30 s, 0.29 s and 0.29 s of wall time for `make cells`. Earlier runs on a busier machine gave up to 0.8 s.
