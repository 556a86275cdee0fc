# ----------------------------------------------------------------------------
# mos.py: one MOS unit of one or more fingers with shared source and drain
# ----------------------------------------------------------------------------
"""A unit of F gates of W by L on one diffusion.

Source and drain columns alternate (S D S D ...) and neighbouring fingers
share them, so a unit of F fingers has F + 1 contacted columns. Each column
is a li1 strip that leaves the diffusion upward. The gates are joined below
the diffusion by a poly bar, contacted through npc on a head at least one
licon wide, so a gate of any length from the shortest that the kit models is
contacted beyond the diffusion, and the gate leaves the unit downward on one
li1 strip at the unit's centre.
"""

from dataclasses import dataclass

from daptile.primitives.contacts import licon_array
from daptile.tech import sky130
from daptile.tech.sky130 import rule

# ----------------------------------------------------------------------------
# Unit geometry (nm, relative to the lower left corner of the diffusion)
# ----------------------------------------------------------------------------

END = rule("diff_past_poly")                           # outer column, edge to gate
TO_GATE = rule("licon_to_gate")                        # column licon to a gate
CONTACT_EDGE = END - TO_GATE - rule("licon")           # outer licon from the diffusion edge
INNER = rule("licon") + 2 * TO_GATE                    # shared column between two gates
STRIP = rule("licon") + 2 * rule("li_over_licon")      # li1 strip, licon enclosed each side
ENDCAP = rule("poly_endcap")                           # gate past the diffusion, top
BAR_TOP = rule("poly_endcap")                          # diffusion to the poly bar
BAR_LICON = rule("polycon_to_diff")                    # diffusion to the bar's licon row
HEAD = rule("licon") + 2 * rule("poly_over_licon")     # narrowest contacted head
NPC = rule("npc_over_licon")

assert CONTACT_EDGE >= rule("diff_over_licon").bound


@dataclass
class Terminals:
    """Where a drawn unit's nets leave it: x of each column strip and the gate."""

    columns: list      # x centres of the source and drain strips, left to right
    kinds: list        # "s" or "d" for each column
    gate: int          # x centre of the gate strip
    bottom: int        # bottom of the bar li1, where the gate strip starts
    top: int           # top of the diffusion, where the column strips start


class SizeError(ValueError):
    pass


class MosUnit:
    """F fingers of W by L um of one kit device, drawn on the manufacturing grid."""

    def __init__(self, model, w, l, fingers=1, where=""):
        prefix = f"{where}: " if where else ""
        try:
            self.model = sky130.check_mos(model, w, l)
        except ValueError as error:
            raise SizeError(f"{prefix}{error}") from None
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise SizeError(f"{prefix}{self.model} fingers={fingers!r}: a unit has "
                            f"a whole number of fingers, at least 1")
        self.polarity = "p" if "pfet" in self.model else "n"
        self.fingers = fingers
        self.w = _on_grid(prefix, self.model, "W", w)
        self.l = _on_grid(prefix, self.model, "L", l)
        if self.w < rule("diff_width"):
            raise SizeError(f"{prefix}{self.model} W={w:g} um is narrower than "
                            f"the diffusion rule {rule('diff_width').cite} "
                            f"({rule('diff_width') / 1000:g} um)")
        self.width = 2 * END + fingers * self.l + (fingers - 1) * INNER
        self.height = self.w
        self.centre = sky130.snap_down(self.width // 2)
        if self.width - 2 * END >= HEAD:
            self.bar_x = (END, self.width - END)
        else:
            self.bar_x = (self.centre - HEAD // 2, self.centre + HEAD // 2)
        # below the diffusion: bar li1 from its bottom to its top
        row_top = -BAR_LICON
        row_bottom = row_top - rule("licon")
        self.licon_y = (row_bottom, row_top)
        self.bar_y = (row_bottom - rule("poly_over_licon"), -BAR_TOP)
        over = rule("li_over_licon")
        self.bar_li_y = (row_bottom - over, row_top + over)
        self.npc_y = (row_bottom - NPC, row_top + NPC)
        self.below = -self.bar_li_y[0]         # reach of the unit below its diffusion

    # ------------------------------------------------------------------------
    # Columns and gates
    # ------------------------------------------------------------------------

    def gate_x(self, finger):
        left = END + finger * (self.l + INNER)
        return left, left + self.l

    def column_x(self, column):
        """x centre of source or drain column 0 to F."""
        return CONTACT_EDGE + rule("licon") // 2 + column * (self.l + INNER)

    def column_kinds(self):
        return ["s" if column % 2 == 0 else "d" for column in range(self.fingers + 1)]

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def draw(self, drawing, x, y):
        """Diffusion, gates, bar, contacts and li1 of one unit at (x, y)."""
        w = self.w
        drawing.box("diff", x, y, x + self.width, y + w)

        # gates and the bar that joins them below the diffusion
        for finger in range(self.fingers):
            left, right = self.gate_x(finger)
            drawing.box("poly", x + left, y + self.bar_y[1], x + right, y + w + ENDCAP)
        drawing.box("poly", x + self.bar_x[0], y + self.bar_y[0],
                    x + self.bar_x[1], y + self.bar_y[1])
        poly_over = rule("poly_over_licon")
        licon_array(drawing, x + self.bar_x[0] + poly_over, y + self.licon_y[0],
                    x + self.bar_x[1] - poly_over, y + self.licon_y[1])
        drawing.box("li1", x + self.bar_x[0], y + self.bar_li_y[0],
                    x + self.bar_x[1], y + self.bar_li_y[1])

        # source and drain columns
        half = rule("licon") // 2
        over = rule("li_over_licon")
        columns = []
        for column in range(self.fingers + 1):
            centre = self.column_x(column)
            licon_array(drawing, x + centre - half, y + CONTACT_EDGE,
                        x + centre + half, y + w - CONTACT_EDGE)
            drawing.box("li1", x + centre - STRIP // 2, y + CONTACT_EDGE - over,
                        x + centre + STRIP // 2, y + w - CONTACT_EDGE + over)
            columns.append(x + centre)
        return Terminals(columns, self.column_kinds(), x + self.centre,
                         y + self.bar_li_y[0], y + w - CONTACT_EDGE + over)

    def npc(self, drawing, x0, x1, y):
        """One npc strip over the bar licons of a row of units from x0 to x1."""
        drawing.box("npc", x0, y + self.npc_y[0], x1, y + self.npc_y[1])


def _on_grid(prefix, model, key, value):
    nm = value * 1000
    snapped = sky130.snap(nm)
    if abs(nm - snapped) > 1e-6:
        raise SizeError(f"{prefix}{model} {key}={value:g} um is not on the "
                        f"{sky130.GRID} nm manufacturing grid")
    return snapped
