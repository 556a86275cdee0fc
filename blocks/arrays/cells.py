# ----------------------------------------------------------------------------
# cells.py: test cells of the MOS array compiler, at the corners of its range
# ----------------------------------------------------------------------------
"""Array test cells that signoff/arrays.toml signs off.

Each cell is built as a user would build one: an array and the build
function of its module in daptile.arrays. The mirrors have an input device
ma and outputs mb, mc, ... on one gate net g, sources on the bulk; the ratio
bench diode-connects ma and holds the output drains at the diode voltage.
The resistor cells hold a resistor ra and a resistor rb with a trim section
of four taps, at the shortest, a middle and the longest segment that the
project's model range allows, and the MIM cells 2 x 2 units of the
smallest, a middle and the largest plate inside their dummy ring. Two
ringless MIM cells hold 2 x 2 units of the middle plate and one unit of the
start-up kick capacitor's plate.
"""

import argparse
import sys
from dataclasses import dataclass

from daptile.arrays.cell import build
from daptile.arrays.mim_array import MimArray
from daptile.arrays.mos_array import ArrayDevice, MosArray
from daptile.arrays.resistor_array import Resistor, ResistorArray
from daptile.primitives import mim
from daptile.tech import sky130

SOURCE = "blocks/arrays/cells.py"
NFET, PFET = "nfet_01v8", "pfet_01v8"
BULK = {NFET: "vss", PFET: "vdd"}
TAG = {NFET: "n", PFET: "p"}


@dataclass
class Mirror:
    """A test mirror: device sizes and the unit count of each device."""

    name: str
    model: str
    w: float
    l: float
    units: tuple            # units of ma (the input), mb, mc, ...
    fingers: int = 1
    about: str = ""

    def array(self):
        bulk = BULK[self.model]
        names = [f"m{chr(ord('a') + k)}" for k in range(len(self.units))]
        devices = [ArrayDevice(name, f"d{name[1]}", "g", bulk, count)
                   for name, count in zip(names, self.units)]
        ports = [bulk, "g"] + [device.drain for device in devices]
        return MosArray(self.name, self.model, self.w, self.l, devices,
                        bulk=bulk, ports=ports, fingers=self.fingers)


def _length_name(model, l):
    return f"arr_{TAG[model]}_l{f'{l:g}'.replace('.', 'p')}"


# ----------------------------------------------------------------------------
# The test mirrors
# ----------------------------------------------------------------------------

# Gate lengths: the shortest that the kit models, 0.5 and 1 um, both sides of
# the 2.09 um below which the first finger had no room for its trunks, and the
# longest. Each is a 1:1 mirror of two units a device, one finger of 2 um.
LENGTHS = (0.15, 0.5, 1.0, 2.08, 2.09, 20.0)

MIRRORS = []
for _model in (NFET, PFET):
    for _l in LENGTHS:
        MIRRORS.append(Mirror(_length_name(_model, _l), _model, 2.0, _l, (2, 2),
                              about=f"gate length {_l:g} um"))
    MIRRORS.append(Mirror(f"arr_{TAG[_model]}_wmin", _model, 0.42, 1.0, (2, 2),
                          about="narrowest width"))
    MIRRORS.append(Mirror(f"arr_{TAG[_model]}_wide", _model, 5.0, 0.5, (2, 2),
                          fingers=4, about="wide unit of four fingers"))
MIRRORS += [
    Mirror("arr_n_mirror4", NFET, 2.0, 1.0, (2, 8), about="1:4 mirror"),
    Mirror("arr_n_centre", NFET, 2.0, 2.0, (1, 8),
           about="one unit at the centre with eight around it"),
    Mirror("arr_p_six", PFET, 1.0, 0.5, (2, 2, 2, 2, 2, 2),
           about="six devices of two units"),
]


# ----------------------------------------------------------------------------
# The pair: common source on its own net, in the n-well on vdd
# ----------------------------------------------------------------------------

def pair():
    devices = [ArrayDevice("ma", "da", "ga", "cs", 4),
               ArrayDevice("mb", "db", "gb", "cs", 4)]
    return MosArray("arr_p_pair", PFET, 4.0, 1.0, devices, bulk="vdd",
                    ports=["vdd", "ga", "gb", "da", "db", "cs"], fingers=2)


# ----------------------------------------------------------------------------
# Unmatched arrays: one unit a device, in order, with no dummy rows
# ----------------------------------------------------------------------------

def stack():
    """Four long PMOS devices in series, one a row, as a start-up pull-up."""
    chain = ["vdd", "s1", "s2", "s3", "out"]
    devices = [ArrayDevice(f"mu{k}", chain[k + 1], "g", chain[k], 1) for k in range(4)]
    return MosArray("arr_p_stack", PFET, 0.5, 20.0, devices, bulk="vdd",
                    ports=["vdd", "g", "s1", "s2", "s3", "out"], rows=4, columns=1,
                    matched=False)


def cascodes():
    """Three NMOS cascodes on one gate line, each on nets of its own."""
    devices = [ArrayDevice(f"mc{k}", f"d{k}", "g", f"s{k}", 1) for k in range(3)]
    ports = ["vss", "g"] + [net for k in range(3) for net in (f"d{k}", f"s{k}")]
    return MosArray("arr_n_cascodes", NFET, 10.0, 1.0, devices, bulk="vss",
                    ports=ports, matched=False)


# ----------------------------------------------------------------------------
# Resistor arrays: three rows, each with an equal share of every section
# ----------------------------------------------------------------------------

SEGMENT_RANGE = sky130.PASSIVE_MODELS["sky130_fd_pr__res_xhigh_po_0p35"]["l"]

# The shortest and the longest segment of the model range, and near their
# geometric middle. The longest is drawn in one row, which keeps its cell
# near 1 mm tall.
RESISTOR_CELLS = [
    # cell           segment (um)       rows  ra  rb fixed  rb trim
    ("arr_res_min",  SEGMENT_RANGE[0],  3,    6,  6,        3),
    ("arr_res_mid",  31.6,              3,    6,  6,        3),
    ("arr_res_max",  SEGMENT_RANGE[1],  1,    2,  2,        3),
]


def _resistor_cell(name, length, rows, ra, fixed, trim):
    def make():
        resistors = [Resistor("ra", "a", ra, end="vss"),
                     Resistor("rb", "b", fixed, trim=trim, taps="t")]
        return ResistorArray(name, length, resistors, rows=rows, ground="vss")
    return make


# ----------------------------------------------------------------------------
# MIM arrays: 2 x 2 units inside the dummy ring
# ----------------------------------------------------------------------------

PLATE_RANGE = sky130.PASSIVE_MODELS[mim.MODEL]["w"]

MIM_CELLS = [
    # cell            plate side (um)
    ("arr_mim_min",   PLATE_RANGE[0]),
    ("arr_mim_mid",   10.0),
    ("arr_mim_max",   PLATE_RANGE[1]),
]


def _mim_cell(name, side):
    return lambda: MimArray(name, side, side, 2, 2, top="top", bottom="bot",
                            ground="vss")


# ----------------------------------------------------------------------------
# MIM arrays without a dummy ring
# ----------------------------------------------------------------------------

RINGLESS_CELLS = [
    # cell                    plate side (um)  rows  columns
    ("arr_mim_ringless",      10.0,            2,    2),
    ("arr_mim_ringless_one",  16.0,            1,    1),
]


def _ringless_cell(name, side, rows, columns):
    return lambda: MimArray(name, side, side, rows, columns, top="top",
                            bottom="bot", matched=False)


CELLS = {mirror.name: mirror.array for mirror in MIRRORS}
CELLS["arr_p_pair"] = pair
CELLS["arr_p_stack"] = stack
CELLS["arr_n_cascodes"] = cascodes
for _name, *_shape in RESISTOR_CELLS:
    CELLS[_name] = _resistor_cell(_name, *_shape)
for _name, _side in MIM_CELLS:
    CELLS[_name] = _mim_cell(_name, _side)
for _name, *_shape in RINGLESS_CELLS:
    CELLS[_name] = _ringless_cell(_name, *_shape)


def main(argv=None):
    parser = argparse.ArgumentParser(description="build the array test cells")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--netlist", default="build/netlist")
    args = parser.parse_args(argv)
    for name in args.cells:
        if name not in CELLS:
            parser.error(f"unknown cell {name!r}")
        try:
            build(CELLS[name](), args.gds, args.netlist, SOURCE)
        except ValueError as error:
            print(f"{name}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
