# ----------------------------------------------------------------------------
# mos.py: one MOS finger with contacted source, drain and gate
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from daptile.primitives.contacts import licon_array
from daptile.tech import sky130
from daptile.tech.sky130 import rule

# ----------------------------------------------------------------------------
# Finger geometry (nm, relative to the lower left corner of the diffusion)
# ----------------------------------------------------------------------------

SOURCE_DRAIN = rule("diff_past_poly")                  # diffusion beside the gate
CONTACT_EDGE = rule("diff_over_licon")                 # licon column from the diffusion edge
STRIP_OVER = rule("li_over_licon")                     # li1 past the licon column
HEAD = rule("polycon_to_diff") + rule("licon") + rule("poly_over_licon")
HEAD_GAP = rule("li_space") + 90                       # gate pad li1 to the strips
SHORTEST_GATE = 1000


@dataclass
class Terminals:
    """Centres of the li1 strips that leave the finger upward."""

    source: int
    drain: int
    gate: int
    top: int          # top of the gate pad li1


class MosFinger:
    """A finger of W by L um: diffusion, poly gate, licon rows and li1 strips."""

    def __init__(self, model, w, l):
        self.model = sky130.check_mos(model, w, l)
        self.polarity = "p" if "pfet" in self.model else "n"
        self.w = sky130.snap(w * 1000)
        self.l = sky130.snap(l * 1000)
        if self.l < SHORTEST_GATE or self.l % 10:
            raise ValueError(f"{self.model} L={l:g} um: the finger draws gates of "
                             f"at least {SHORTEST_GATE / 1000:g} um on a 10 nm step")
        self.width = 2 * SOURCE_DRAIN + self.l
        self.height = self.w
        self.foot = rule("poly_endcap")
        self.head = HEAD
        self.strip = rule("licon") + 2 * STRIP_OVER

    # ------------------------------------------------------------------------
    # Strip positions
    # ------------------------------------------------------------------------

    def source_x(self):
        left = CONTACT_EDGE - STRIP_OVER
        return left, left + self.strip

    def drain_x(self):
        right = self.width - CONTACT_EDGE + STRIP_OVER
        return right - self.strip, right

    def gate_x(self):
        centre = SOURCE_DRAIN + self.l // 2
        return centre - self.strip // 2, centre + self.strip // 2

    def pad_x(self):
        return (self.source_x()[1] + HEAD_GAP, self.drain_x()[0] - HEAD_GAP)

    def pad_y(self):
        bottom = self.w + rule("polycon_to_diff") - STRIP_OVER
        return bottom, self.w + self.head

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def draw(self, drawing, x, y):
        w, l = self.w, self.l
        drawing.box("diff", x, y, x + self.width, y + w)
        drawing.box("poly", x + SOURCE_DRAIN, y - self.foot,
                    x + SOURCE_DRAIN + l, y + w + self.head)

        # source and drain contacts
        inner = CONTACT_EDGE
        for left, right in (self.source_x(), self.drain_x()):
            licon_array(drawing, x + left + STRIP_OVER, y + inner,
                        x + right - STRIP_OVER, y + w - inner)
            drawing.box("li1", x + left, y + inner - STRIP_OVER,
                        x + right, y + w - inner + STRIP_OVER)

        # gate contacts under npc
        pad_left, pad_right = self.pad_x()
        pad_bottom, pad_top = self.pad_y()
        row_bottom = y + w + rule("polycon_to_diff")
        row_top = row_bottom + rule("licon")
        licon_array(drawing, x + pad_left + STRIP_OVER, row_bottom,
                    x + pad_right - STRIP_OVER, row_top)
        npc = rule("npc_over_licon")
        drawing.box("npc", x + pad_left + STRIP_OVER - npc, row_bottom - npc,
                    x + pad_right - STRIP_OVER + npc, row_top + npc)
        drawing.box("li1", x + pad_left, y + pad_bottom, x + pad_right, y + pad_top)

        centre = lambda span: x + (span[0] + span[1]) // 2
        return Terminals(centre(self.source_x()), centre(self.drain_x()),
                         centre(self.gate_x()), y + pad_top)

    def strap_dummy(self, drawing, x, y, tap_top):
        """Join source, gate and drain in li1 and run both strips to the tap."""
        pad_bottom, pad_top = self.pad_y()
        left = self.source_x()[0]
        right = self.drain_x()[1]
        drawing.box("li1", x + left, y + pad_bottom, x + right, y + pad_top)
        for low, high in (self.source_x(), self.drain_x()):
            drawing.box("li1", x + low, tap_top, x + high, y + pad_top)
