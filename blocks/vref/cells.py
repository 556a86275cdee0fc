# ----------------------------------------------------------------------------
# cells.py: the vref array cells, their GDS and netlists
# ----------------------------------------------------------------------------

import argparse
import json
import math
import os
import sys

from daptile.arrays.cell import build as build_array
from daptile.arrays.mim_array import MimArray
from daptile.arrays.mos_array import ArrayDevice, MosArray
from daptile.arrays.resistor_array import Resistor, ResistorArray
from daptile.netlist import lvs_netlist, sim_netlist, write_netlists
from daptile.primitives import mim
from daptile.tech import sky130
from blocks.vref import circuit as block

SOURCE = "blocks/vref/cells.py"
SIZES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "sizes.json")


def load_sizes(path=SIZES):
    """Return the committed sizing record, or raise naming the file."""
    try:
        with open(path) as stream:
            return json.load(stream)
    except (OSError, ValueError) as error:
        raise ValueError(f"sizes {path}: {error}") from None


def _unit(sizes, kind):
    try:
        unit = sizes["unit"][kind]
        return unit["model"], unit["w_um"], unit["l_um"]
    except (KeyError, TypeError):
        raise ValueError(f"sizes: unit.{kind} is missing or incomplete") from None

# ----------------------------------------------------------------------------
# PMOS mirror: every branch on the gate line pg, sources on vdd
# ----------------------------------------------------------------------------

# Branch drains of the mirror cell, each a device of two units. A branch that
# the sizing turns into dummies leaves its two grid cells to dummy units.
MIRROR_BRANCHES = [
    # device   drain   role
    ("mp1",    "p1",   "core branch of mn1"),
    ("mp2",    "p2",   "core branch of mn2"),
    ("mpo",    "po",   "output branch"),
    ("mpb0",   "pb0",  "bias source ibp0"),
    ("mpb1",   "pb1",  "bias source ibp1"),
    ("mpsf",   "psf",  "feed of the sink diode"),
    ("mpnc",   "pnc",  "feed of the NMOS cascode-bias branch"),
]


def mirror(sizes=None):
    sizes = load_sizes() if sizes is None else sizes
    model, w, l = _unit(sizes, "pfet")
    try:
        dummies = set(sizes["mirror"]["dummies"])
        units = sizes["mirror"]["units"]
    except (KeyError, TypeError):
        raise ValueError("sizes: mirror.dummies or mirror.units is missing") from None
    unknown = dummies - {drain for _, drain, _ in MIRROR_BRANCHES}
    if unknown:
        raise ValueError(f"sizes: mirror.dummies names no branch: {sorted(unknown)}")
    branches = [(name, drain) for name, drain, _ in MIRROR_BRANCHES
                if drain not in dummies]
    devices = [ArrayDevice(name, drain, "pg", "vdd", units)
               for name, drain in branches]
    ports = ["vdd", "pg"] + [drain for _, drain in branches]
    return MosArray("vref_mirror", model, w, l, devices, bulk="vdd", ports=ports)


# ----------------------------------------------------------------------------
# NMOS core pair: mn1 alone at the centre, mn2 on its own source net r1top
# ----------------------------------------------------------------------------

def core(sizes=None):
    sizes = load_sizes() if sizes is None else sizes
    model, w, l = _unit(sizes, "nfet")
    try:
        k = sizes["core"]["k"]
    except (KeyError, TypeError):
        raise ValueError("sizes: core.k is missing") from None
    devices = [ArrayDevice("mn1", "d1", "ng", "vss", 1),
               ArrayDevice("mn2", "d2", "ng", "r1top", k)]
    return MosArray("vref_core", model, w, l, devices, rows=3, columns=3,
                    bulk="vss", ports=["vss", "ng", "d1", "d2", "r1top"])


# ----------------------------------------------------------------------------
# Resistor array: R1 and R2 with its trim section, three rows
# ----------------------------------------------------------------------------

# Every section of R1 and R2 is shared equally by the rows, so the centroids
# of R1 and R2 coincide; the counts of the sizing are multiples of three.
RESISTOR_ROWS = 3


def res(sizes=None):
    sizes = load_sizes() if sizes is None else sizes
    try:
        resistor = sizes["resistor"]
        length = resistor["segment_l_um"]
        r1 = resistor["r1_segments"]
        fixed = resistor["r2_fixed_segments"]
        trim = resistor["trim_segments"]
    except (KeyError, TypeError):
        raise ValueError("sizes: resistor.segment_l_um, r1_segments, "
                         "r2_fixed_segments or trim_segments is missing") from None
    resistors = [Resistor("r1", "r1top", r1, end="vss"),
                 Resistor("r2", "gout", fixed, trim=trim, taps="t")]
    return ResistorArray("vref_res", length, resistors, rows=RESISTOR_ROWS,
                         ground="vss")


def res_circuit():
    """The circuit of vref_res, for the resistor-segment check."""
    array = res()
    array.draw()
    return array.circuit


# ----------------------------------------------------------------------------
# Compensation capacitor of the buffer: square units in a square grid, with
# no dummy ring because it is matched to nothing
# ----------------------------------------------------------------------------

SIDES = sky130.PASSIVE_MODELS[mim.MODEL]["w"]

# The sizing does not give the buffer's cc yet, so the cell takes 10 pF until
# sizes.buffer.cc_pf exists.
CC_DEFAULT_PF = 10.0
CC_LARGEST_GRID = 12


def cc_value(sizes):
    """The compensation capacitance in pF that a sizing record asks for."""
    if not isinstance(sizes, dict):
        raise ValueError(f"sizes: {type(sizes).__name__} is not a sizing record")
    buffer = sizes.get("buffer")
    if buffer is None:
        return CC_DEFAULT_PF
    if not isinstance(buffer, dict):
        raise ValueError(f"sizes: buffer {buffer!r} is not a table")
    if "cc_pf" not in buffer:
        return CC_DEFAULT_PF
    value = buffer["cc_pf"]
    if (isinstance(value, bool) or not isinstance(value, (int, float))
            or not math.isfinite(value) or value <= 0):
        raise ValueError(f"sizes: buffer.cc_pf={value!r} is not a positive "
                         f"number of pF")
    return float(value)


def square_side(unit_ff):
    """Side in um, on the grid, of the square unit of unit_ff at tt."""
    area, perimeter = mim.AREA_FF_PER_UM2, mim.PERIMETER_FF_PER_UM
    # area s^2 + 4 perimeter s = unit_ff, for the modelled side s
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * unit_ff)) \
        / (2 * area)
    return sky130.snap((side - mim.SIDE_BIAS_UM) * 1000) / 1000


def cc(sizes=None):
    """The unmatched MimArray of vref_cc: the square grid of square units that
    gives the capacitance in the least drawn area."""
    sizes = load_sizes() if sizes is None else sizes
    target_pf = cc_value(sizes)
    best, best_area = None, None
    for count in range(1, CC_LARGEST_GRID + 1):
        side = square_side(target_pf * 1000 / count ** 2)
        if not SIDES[0] <= side <= SIDES[1]:
            continue
        array = MimArray("vref_cc", side, side, count, count, top="cc_top",
                         bottom="cc_bot", matched=False)
        x0, y0, x1, y1 = array.box
        area = (x1 - x0) * (y1 - y0)
        if best is None or area < best_area:
            best, best_area = array, area
    if best is None:
        raise ValueError(f"sizes: buffer.cc_pf={target_pf:g} pF needs a grid of "
                         f"units from {SIDES[0]:g} to {SIDES[1]:g} um larger than "
                         f"{CC_LARGEST_GRID} x {CC_LARGEST_GRID} or smaller than "
                         f"one unit")
    return best


CELLS = {"vref_mirror": mirror, "vref_core": core, "vref_res": res,
         "vref_cc": cc}


def circuits():
    """Every circuit that make builds, each drawn once to fill in its devices."""
    result = []
    for make in CELLS.values():
        array = make()
        array.draw()
        result.append(array.circuit)
    return result + [top()]


def top(sizes=None):
    """The vref circuit on freshly drawn array cells."""
    sizes = load_sizes() if sizes is None else sizes
    arrays = {}
    for name in ("vref_core", "vref_mirror", "vref_res", "vref_cc"):
        arrays[name] = CELLS[name](sizes)
        arrays[name].draw()
    return block.vref(sizes, arrays["vref_core"].circuit,
                      arrays["vref_mirror"].circuit, arrays["vref_res"].circuit,
                      arrays["vref_cc"].circuit)


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def build(name, gds_folder, netlist_folder):
    """Draw and netlist one cell, then write its files.

    Both netlists are made before any file is written, so a refused circuit
    leaves every file of an earlier build as it was.
    """
    if name == "vref":
        circuit = top()
        sim_netlist(circuit, SOURCE)
        lvs_netlist(circuit, SOURCE)
        write_netlists(circuit, os.path.join(netlist_folder, "vref.sim.spice"),
                       os.path.join(netlist_folder, "vref.spice"), SOURCE)
        return
    build_array(CELLS[name](), gds_folder, netlist_folder, SOURCE)


def main(argv=None):
    parser = argparse.ArgumentParser(description="build the vref array cells")
    parser.add_argument("cells", nargs="*", default=list(CELLS) + ["vref"])
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--netlist", default="build/netlist")
    args = parser.parse_args(argv)
    for name in args.cells:
        if name not in CELLS and name != "vref":
            parser.error(f"unknown cell {name!r}")
        try:
            build(name, args.gds, args.netlist)
        except ValueError as error:
            print(f"{name}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
