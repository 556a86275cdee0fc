# ----------------------------------------------------------------------------
# ring.py: contacted tap strips and closed guard rings
# ----------------------------------------------------------------------------

from daptile.primitives.contacts import cut_positions, licon_array, mcon_array
from daptile.tech.sky130 import rule

TAP_WIDTH = rule("licon") + 2 * rule("tap_over_licon")
STRAP_WIDTH = 320
IMPLANT = {"p": "psdm", "n": "nsdm"}


def tap_strip(drawing, polarity, x0, y, x1, contacted=(None, None)):
    """A horizontal tap strip from x0 to x1, contacted and covered in li1.

    contacted limits the licon row to part of the strip, where another
    strip's licons would otherwise come too close.
    """
    top = y + TAP_WIDTH
    drawing.box("tap", x0, y, x1, top)
    implant = rule("implant_over_diff")
    drawing.box(IMPLANT[polarity], x0 - implant, y - implant, x1 + implant, top + implant)
    start = contacted[0] if contacted[0] is not None else x0
    stop = contacted[1] if contacted[1] is not None else x1
    edge = rule("tap_over_licon")
    licon_array(drawing, start + edge, y + edge, stop - edge, top - edge)
    over = rule("li_over_licon")
    drawing.box("li1", x0 + edge - over, y + edge - over, x1 - edge + over, top - edge + over)
    return top


def guard_ring(drawing, polarity, x0, y0, x1, y1, breaks=()):
    """A closed tap ring with outer edge (x0, y0, x1, y1), strapped in met1.

    polarity is the tap implant: "p" for a p+ ring on vss, "n" for an n+ ring.
    breaks are (y_low, y_high) spans of the side rings that carry no licon
    and no mcon, because a strip joins the ring there.
    """
    width = TAP_WIDTH
    edge = rule("tap_over_licon")
    implant = rule("implant_over_diff")
    over = rule("li_over_licon")

    # tap, implant and li1 of the four sides
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    for left, bottom, right, top in sides:
        drawing.box("tap", left, bottom, right, top)
        drawing.box(IMPLANT[polarity], left - implant, bottom - implant,
                    right + implant, top + implant)
        drawing.box("li1", left + edge - over, bottom + edge - over,
                    right - edge + over, top - edge + over)

    # licons: the bottom and top rows run the full width, the sides between them
    for bottom in (y0, y1 - width):
        licon_array(drawing, x0 + edge, bottom + edge, x1 - edge, bottom + width - edge)
    spans = _side_spans(y0 + width + rule("licon_space"),
                        y1 - width - rule("licon_space"), breaks, rule("licon_space"))
    for left in (x0, x1 - width):
        for low, high in spans:
            licon_array(drawing, left + edge, low, left + width - edge, high)

    # met1 strap with mcons, the same way round
    inset = (width - STRAP_WIDTH) // 2
    for left, bottom, right, top in sides:
        drawing.box("met1", left + inset, bottom + inset, right - inset, top - inset)
    cut = rule("mcon")
    strap_edge = inset + 75
    for bottom in (y0, y1 - width):
        mcon_array(drawing, x0 + strap_edge, bottom + strap_edge,
                   x1 - strap_edge, bottom + width - strap_edge)
    spans = _side_spans(y0 + width + rule("mcon_space"),
                        y1 - width - rule("mcon_space"), (), rule("mcon_space"))
    for left in (x0, x1 - width):
        for low, high in spans:
            mcon_array(drawing, left + strap_edge, low, left + width - strap_edge, high)
    return cut


def _side_spans(low, high, breaks, space):
    spans = []
    for start, stop in sorted(breaks):
        if start - space > low:
            spans.append((low, start - space))
        low = max(low, stop + space)
    if high > low:
        spans.append((low, high))
    return [(a, b) for a, b in spans if b - a >= rule("licon")]


def ring_positions(x0, x1):
    """x of the licons that the ring's bottom row draws between x0 and x1."""
    edge = rule("tap_over_licon")
    return cut_positions(x0 + edge, x1 - edge, rule("licon"), rule("licon_space"))
