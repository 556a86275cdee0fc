# ----------------------------------------------------------------------------
# mim.py: one cap_mim_m3_1 unit and its capacitance
# ----------------------------------------------------------------------------
"""A MIM capacitor unit: a capm top plate of W by L over a met3 bottom plate.

The bottom plate is the met3 under the capm, wider by the capm.3 enclosure
on every side. The top plate is contacted by as many via3 cuts as fit inside
it, under one met4 landing that covers them all.
"""

import math

from daptile.primitives.contacts import cut_array
from daptile.primitives.mos import SizeError
from daptile.tech import sky130
from daptile.tech.sky130 import rule

MODEL = "sky130_fd_pr__cap_mim_m3_1"

# ----------------------------------------------------------------------------
# Unit geometry (nm, relative to the lower left corner of the capm)
# ----------------------------------------------------------------------------

PLATE = rule("met3_over_capm")                          # bottom plate past the capm
CUT_EDGE = rule("capm_over_via3")                       # capm edge to the nearest cut
LANDING = CUT_EDGE - rule("met4_over_via3")             # capm edge to the met4 landing

# The smallest plate that the project accepts keeps capm.1 and holds a cut.
SMALLEST = round(sky130.PASSIVE_MODELS[MODEL]["w"][0] * 1000)
assert SMALLEST >= rule("capm_width")
assert SMALLEST >= 2 * CUT_EDGE + rule("via3")
assert SMALLEST - 2 * LANDING >= rule("met4_width")

# ----------------------------------------------------------------------------
# Capacitance of the kit model at tt
# ----------------------------------------------------------------------------

# The kit model widens each drawn side by the met3 bias m3_dw and adds camimc
# for each um2 of that plate and cpmimc for each um of its perimeter. The SKY130
# ngspice models give m3_dw = -0.025 um, and at the typical R+C corner
# camimc = 2.00 fF/um2 and cpmimc = 0.19 fF/um.
SIDE_BIAS_UM = -0.025
AREA_FF_PER_UM2 = 2.00
PERIMETER_FF_PER_UM = 0.19


def capacitance_ff(w, l):
    """Capacitance in fF of one unit of W by L um, as the kit model gives it at tt."""
    side_w, side_l = w + SIDE_BIAS_UM, l + SIDE_BIAS_UM
    return (AREA_FF_PER_UM2 * side_w * side_l
            + PERIMETER_FF_PER_UM * 2 * (side_w + side_l))


# ----------------------------------------------------------------------------
# Unit
# ----------------------------------------------------------------------------

class MimUnit:
    """One cap_mim_m3_1 unit of W by L um, drawn on the manufacturing grid."""

    def __init__(self, w, l, where=""):
        prefix = f"{where}: " if where else ""
        w_um = _number(prefix, "W", w)
        l_um = _number(prefix, "L", l)
        try:
            self.model = sky130.check_passive(MODEL, w=w_um, l=l_um)
        except ValueError as error:
            raise SizeError(f"{prefix}{error}") from None
        self.w = _on_grid(prefix, "W", w_um)
        self.l = _on_grid(prefix, "L", l_um)
        aspect = rule("capm_aspect")
        if max(self.w, self.l) > aspect * min(self.w, self.l):
            raise SizeError(f"{prefix}{MODEL} W={w_um:g} L={l_um:g} um: one side "
                            f"is more than {int(aspect)} times the other "
                            f"({aspect.cite})")
        self.w_um, self.l_um = w_um, l_um

    def capacitance_ff(self):
        return capacitance_ff(self.w_um, self.l_um)

    def plate(self, x, y):
        """The met3 bottom plate of the unit whose capm starts at (x, y)."""
        return (x - PLATE, y - PLATE, x + self.w + PLATE, y + self.l + PLATE)

    def landing(self, x, y):
        """The met4 landing over the via3 cuts of the unit at (x, y)."""
        return (x + LANDING, y + LANDING, x + self.w - LANDING, y + self.l - LANDING)

    def draw(self, drawing, x, y):
        """Plates, cuts and landing of one unit with its capm at (x, y)."""
        drawing.box("capm", x, y, x + self.w, y + self.l)
        drawing.box("met3", *self.plate(x, y))
        cut_array(drawing, "via3", x + CUT_EDGE, y + CUT_EDGE,
                  x + self.w - CUT_EDGE, y + self.l - CUT_EDGE,
                  rule("via3"), rule("via3_space"))
        drawing.box("met4", *self.landing(x, y))


def _number(prefix, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizeError(f"{prefix}{MODEL} {key}={value!r} is not a number of um")
    if not math.isfinite(value) or value <= 0:
        raise SizeError(f"{prefix}{MODEL} {key}={value!r} is not a positive "
                        f"number of um")
    return float(value)


def _on_grid(prefix, key, value):
    nm = value * 1000
    snapped = sky130.snap(nm)
    if abs(nm - snapped) > 1e-6:
        raise SizeError(f"{prefix}{MODEL} {key}={value:g} um is not on the "
                        f"{sky130.GRID} nm manufacturing grid")
    return snapped
