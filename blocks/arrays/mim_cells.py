# ----------------------------------------------------------------------------
# mim_cells.py: MIM array test cells and the compensation capacitor
# ----------------------------------------------------------------------------
"""MIM array cells, each built as a user would build one.

The test cells span the unit sizes that the kit model and the capm rules
allow, each a grid of 2 x 2 active units inside its dummy ring. vref_cc is
the compensation capacitor of the vref buffer.
"""

import argparse
import math
import sys

from daptile.arrays.mim_array import MimArray, build as build_array
from daptile.primitives import mim
from daptile.tech import sky130

SOURCE = "blocks/arrays/mim_cells.py"
SIDES = sky130.PASSIVE_MODELS[mim.MODEL]["w"]

# ----------------------------------------------------------------------------
# Test cells
# ----------------------------------------------------------------------------

TEST_UNITS = [
    # cell            side (um)   unit
    ("arr_mim_min",   SIDES[0],   "smallest plate of capm.1 and the model range"),
    ("arr_mim_mid",   10.0,       "middle plate"),
    ("arr_mim_max",   SIDES[1],   "largest plate of the model range"),
]


def _test_cell(name, side):
    return lambda: MimArray(name, side, side, 2, 2, top="top", bottom="bot",
                            ground="vss")


CELLS = {name: _test_cell(name, side) for name, side, _ in TEST_UNITS}

# ----------------------------------------------------------------------------
# Compensation capacitor of the buffer
# ----------------------------------------------------------------------------

# The sizing does not give the buffer's cc yet, so the cell takes 5 pF until
# sizes.buffer.cc_pf exists.
CC_DEFAULT_PF = 5.0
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


def cc(sizes):
    """The MimArray of vref_cc: the square grid of square units that gives the
    capacitance in the least drawn area."""
    target_pf = cc_value(sizes)
    best, best_area = None, None
    for count in range(1, CC_LARGEST_GRID + 1):
        side = square_side(target_pf * 1000 / count ** 2)
        if not SIDES[0] <= side <= SIDES[1]:
            continue
        array = MimArray("vref_cc", side, side, count, count, top="cc_top",
                         bottom="cc_bot", ground="vss")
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


def vref_cc(sizes=None):
    # imported here, so that blocks.vref.cells can import this module
    if sizes is None:
        from blocks.vref.cells import load_sizes
        sizes = load_sizes()
    return cc(sizes)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="build the MIM array cells")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--netlist", default="build/netlist")
    parser.add_argument("--sizes", help="sizing record of vref_cc, the committed "
                                        "one unless given")
    args = parser.parse_args(argv)
    for name in args.cells:
        if name not in CELLS and name != "vref_cc":
            parser.error(f"unknown cell {name!r}")
    for name in args.cells:
        try:
            if name == "vref_cc":
                sizes = None
                if args.sizes is not None:
                    from blocks.vref.cells import load_sizes
                    sizes = load_sizes(args.sizes)
                array = vref_cc(sizes)
            else:
                array = CELLS[name]()
            build_array(array, args.gds, args.netlist, SOURCE)
        except ValueError as error:
            print(f"{name}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
