# ----------------------------------------------------------------------------
# cells.py: the vref array cells, their GDS and netlists
# ----------------------------------------------------------------------------

import argparse
import json
import os
import sys

from daptile.arrays.mos_array import ArrayDevice, MosArray
from daptile.files import write_text
from daptile.netlist import lvs_netlist, sim_netlist, write_netlists
from blocks.vref.units import UNITS

SOURCE = "blocks/vref/cells.py"

# ----------------------------------------------------------------------------
# PMOS mirror: every branch on the gate line pg, sources on vdd
# ----------------------------------------------------------------------------

MIRROR_BRANCHES = [
    # device   drain   role
    ("mp1",    "p1",   "core branch of mn1"),
    ("mp2",    "p2",   "core branch of mn2"),
    ("mpo",    "po",   "output branch"),
    ("mpb0",   "pb0",  "bias source ibp0"),
    ("mpb1",   "pb1",  "bias source ibp1"),
    ("mpsf",   "psf",  "feed of the sink diode"),
    ("mpnc",   "pnc",  "feed of the NMOS cascode-bias branch"),
    ("mppc",   "ppc",  "feed of the PMOS cascode-bias branch"),
    ("mpbf",   "pbf",  "buffer bias"),
]


def mirror():
    model, w, l = UNITS["vref_mirror"]
    devices = [ArrayDevice(name, drain, "pg", "vdd", 2)
               for name, drain, _ in MIRROR_BRANCHES]
    ports = ["vdd", "pg"] + [drain for _, drain, _ in MIRROR_BRANCHES]
    return MosArray("vref_mirror", model, w, l, devices, rows=3, columns=6,
                    bulk="vdd", ports=ports)


# ----------------------------------------------------------------------------
# NMOS core pair: mn1 alone at the centre, mn2 on its own source net r1top
# ----------------------------------------------------------------------------

def core():
    model, w, l = UNITS["vref_core"]
    devices = [ArrayDevice("mn1", "ng", "ng", "vss", 1),
               ArrayDevice("mn2", "d2", "ng", "r1top", 8)]
    return MosArray("vref_core", model, w, l, devices, rows=3, columns=3,
                    bulk="vss", ports=["vss", "ng", "d2", "r1top"])


CELLS = {"vref_mirror": mirror, "vref_core": core}


def circuits():
    """Every circuit that make builds, each drawn once to fill in its devices."""
    result = []
    for make in CELLS.values():
        array = make()
        array.draw()
        result.append(array.circuit)
    return result


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def build(name, gds_folder, netlist_folder):
    """Draw and netlist one cell, then write its files.

    Both netlists are made before any file is written, so a refused circuit
    leaves every file of an earlier build as it was.
    """
    array = CELLS[name]()
    drawing = array.draw()
    sim_netlist(array.circuit, SOURCE)
    lvs_netlist(array.circuit, SOURCE)
    drawing.write(os.path.join(gds_folder, f"{name}.gds"))
    _write_json(os.path.join(gds_folder, f"{name}.json"), array.record)
    write_netlists(array.circuit,
                   os.path.join(netlist_folder, f"{name}.sim.spice"),
                   os.path.join(netlist_folder, f"{name}.spice"), SOURCE)


def _write_json(path, data):
    write_text(path, json.dumps(data, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="build the vref array cells")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--netlist", default="build/netlist")
    args = parser.parse_args(argv)
    for name in args.cells:
        if name not in CELLS:
            parser.error(f"unknown cell {name!r}")
        try:
            build(name, args.gds, args.netlist)
        except ValueError as error:
            print(f"{name}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
