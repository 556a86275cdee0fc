# ----------------------------------------------------------------------------
# contacts.py: contact rows and via stacks
# ----------------------------------------------------------------------------

from daptile.tech.sky130 import rule


def cut_positions(start, stop, size, space):
    """Lower edges of as many cuts as fit between start and stop, centred."""
    pitch = size + space
    count = (stop - start - size) // pitch + 1
    if count < 1:
        raise ValueError(f"no {size} nm cut fits between {start} and {stop}")
    used = (count - 1) * pitch + size
    first = start + ((stop - start - used) // 10) * 5
    return [first + index * pitch for index in range(count)]


def cut_array(drawing, cut, x0, y0, x1, y1, size, space):
    """Fill the box with cuts of one size, on the grid, centred."""
    for x in cut_positions(x0, x1, size, space):
        for y in cut_positions(y0, y1, size, space):
            drawing.box(cut, x, y, x + size, y + size)


def licon_array(drawing, x0, y0, x1, y1):
    cut_array(drawing, "licon", x0, y0, x1, y1, rule("licon"), rule("licon_space"))


def mcon_array(drawing, x0, y0, x1, y1):
    cut_array(drawing, "mcon", x0, y0, x1, y1, rule("mcon"), rule("mcon_space"))


def mcon_at(drawing, x, y):
    """One mcon centred at (x, y), with its li1 and met1 landing."""
    half = rule("mcon") // 2 + 5
    drawing.box("mcon", x - 85, y - 85, x + 85, y + 85)
    land = half + rule("li_over_licon")
    drawing.box("li1", x - land, y - land, x + land, y + land)
    land = 85 + rule("met1_over_mcon") + 15
    drawing.box("met1", x - land, y - land, x + land, y + land)


def via_at(drawing, x, y):
    """One via1 centred at (x, y), with its met1 and met2 landing."""
    drawing.box("via", x - 75, y - 75, x + 75, y + 75)
    land = 75 + rule("met1_over_via")
    drawing.box("met1", x - land, y - land, x + land, y + land)
    land = 75 + rule("met2_over_via")
    drawing.box("met2", x - land, y - land, x + land, y + land)


def via2_at(drawing, x, y):
    """One via2 centred at (x, y), with its met2 and met3 landing."""
    drawing.box("via2", x - 100, y - 100, x + 100, y + 100)
    land = 100 + rule("met2_over_via2")
    drawing.box("met2", x - land, y - land, x + land, y + land)
    land = 100 + max(rule("met3_over_via2"), rule("met3_width") // 2)
    drawing.box("met3", x - land, y - land, x + land, y + land)
