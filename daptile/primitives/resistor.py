# ----------------------------------------------------------------------------
# resistor.py: one res_xhigh_po_0p35 segment with its two heads
# ----------------------------------------------------------------------------
"""A vertical res_xhigh_po_0p35 segment.

The body is the poly under the poly resistor marker, 0.35 um wide and as
long as the model's l. Each head continues the same poly strip beyond the
marker by one slotted licon of 0.19 by 2 um and the poly's enclosure of it,
so the slot starts at the marker's edge. The slot is covered in li1, and a
column of mcons joins it to a met1 pad, which is where jumpers and stubs
meet the head. The urpm, psdm and npc implants are drawn by the array over
all its segments at once, so they are one rectangle each.
"""

from dataclasses import dataclass

from daptile.circuit import size
from daptile.primitives.contacts import cut_positions
from daptile.tech import sky130
from daptile.tech.sky130 import rule

# ----------------------------------------------------------------------------
# Segment geometry (nm, x about the centre line, y from the body's bottom)
# ----------------------------------------------------------------------------

WIDTH = rule("xhigh_width")
SLOT_WIDTH = rule("xhigh_slot_width")
SLOT_LENGTH = rule("xhigh_slot_length")
HEAD = SLOT_LENGTH + rule("poly_over_slot")            # poly past the marker
PAD_INSET = rule("met1_over_mcon")                      # pad end to the first mcon
HALF = WIDTH // 2

assert (WIDTH - SLOT_WIDTH) // 2 >= rule("poly_over_slot")
assert HALF - SLOT_WIDTH // 2 >= rule("li_over_slot")

MODEL = "sky130_fd_pr__res_xhigh_po_0p35"


class SegmentError(ValueError):
    pass


@dataclass
class Heads:
    """The met1 pads of a drawn segment: x centre, and y spans of both pads."""

    x: int
    bottom: tuple      # (y0, y1) of the bottom pad
    top: tuple         # (y0, y1) of the top pad


class Segment:
    """One res_xhigh_po_0p35 segment of body length l um, on the 5 nm grid."""

    def __init__(self, l, w=0.35, where=""):
        prefix = f"{where}: " if where else ""
        try:
            l = size("segment", "l", l)
            w = size("segment", "w", w)
            sky130.check_passive(MODEL, l=l)
        except ValueError as error:
            raise SegmentError(f"{prefix}{error}") from None
        if abs(w * 1000 - WIDTH) > 1e-6:
            raise SegmentError(f"{prefix}{MODEL} is drawn {WIDTH / 1000:g} um "
                               f"wide (rpm.1b), not {w:g} um")
        length = round(l * 1000)
        if abs(length - l * 1000) > 1e-6 or length % sky130.GRID:
            raise SegmentError(f"{prefix}{MODEL} L={l:g} um is off the "
                               f"{sky130.GRID} nm grid")
        self.l = length
        self.w = WIDTH
        self.height = length + 2 * HEAD

    @property
    def l_um(self):
        return self.l / 1000

    def draw(self, drawing, x, y):
        """Draw with the body's bottom edge at y and the centre line at x."""
        top = y + self.l
        drawing.box("poly", x - HALF, y - HEAD, x + HALF, top + HEAD)
        drawing.box("polyres", x - HALF, y, x + HALF, top)
        pads = []
        for slot0, slot1 in ((y - SLOT_LENGTH, y), (top, top + SLOT_LENGTH)):
            slot = SLOT_WIDTH // 2
            drawing.box("licon", x - slot, slot0, x + slot, slot1)
            over = rule("li_over_slot")
            drawing.box("li1", x - HALF, slot0 - over, x + HALF, slot1 + over)
            cuts = cut_positions(slot0 + PAD_INSET, slot1 - PAD_INSET,
                                 rule("mcon"), rule("mcon_space"))
            half = rule("mcon") // 2
            for cut in cuts:
                drawing.box("mcon", x - half, cut, x + half, cut + rule("mcon"))
            pad = (slot0, slot1)
            drawing.box("met1", x - HALF, pad[0], x + HALF, pad[1])
            pads.append(pad)
        return Heads(x, pads[0], pads[1])
