# ----------------------------------------------------------------------------
# mim_array.py: MIM capacitor arrays closed by a ring of dummy units
# ----------------------------------------------------------------------------
"""A grid of identical cap_mim_m3_1 units inside one ring of dummy units.

Every unit has the same plates, cuts and landing, and the same pitch both
ways. The active units share one met3 bottom plate and one met4 sheet over
their top-plate landings. Each dummy is joined to its two neighbours in the
ring by a met3 strap and a met4 strap tied together through via3, so both of
its plates are on the ground net without touching the active plates.

All three nets leave on the lower side. The top plate leaves on a met4 trunk
through a gap of the lower dummy row that carries no met4 strap. The bottom
plate leaves through a via2 on a tab of its met3 and runs in met2 under
another gap. It cannot stay in met3, because met3 of another net must keep
1.34 um from a dummy's capm (capm.11 as Magic checks it), and a met3 trunk
between two dummies would set a far wider pitch. The ground leaves on a met4
stub from a corner dummy.

The array draws nothing below met2, so it needs no substrate tie and has no
tap ring: a ring would only add a second substrate contact on the ground net
for the level above to join.
"""


from daptile.arrays.cell import build
from daptile.arrays.mos_array import ArrayError
from daptile.circuit import NET, Circuit
from daptile.primitives.contacts import cut_array
from daptile.primitives.drawing import Drawing
from daptile.primitives.mim import LANDING, PLATE, MimUnit
from daptile.tech.sky130 import rule

# ----------------------------------------------------------------------------
# Array geometry (nm)
# ----------------------------------------------------------------------------

TRUNK = 800                # met4 trunk of the top plate and stub of the ground
BOTTOM_TRACK = rule("via2") + 2 * rule("met3_over_via2")    # met2 route and met3 pin
PIN_LENGTH = 1000
CAPM_TO_MET3 = rule("capm_to_met3")

# The capm edge to the lower edge of the bottom plate's tab, which holds a via2
TAB_DEPTH = rule("capm_to_via2") + rule("via2") + rule("met3_over_via2")


def _gap():
    """Space between the capm of neighbouring units, the same everywhere."""
    need = max(
        rule("capm_space"),
        rule("capm_plate_space") + 2 * PLATE,
        CAPM_TO_MET3 + PLATE,                             # active plate to a dummy
        CAPM_TO_MET3 + TAB_DEPTH,                         # tab to a dummy below
        TRUNK + 2 * rule("met4_space") - 2 * LANDING,     # trunk between landings
        2 * rule("capm_to_via3") + rule("via3"),          # tie cut in a ring gap
    )
    return -(-need // 10) * 10                            # even, so gaps centre on grid


GAP = _gap()

assert TRUNK >= rule("met4_width")
assert BOTTOM_TRACK >= max(rule("met3_width"), rule("met2_width"),
                           rule("via2") + 2 * rule("met2_over_via2"))


class MimArray:
    """rows x columns active cap_mim_m3_1 units of W by L um, ringed by dummies.

    top and bottom are the nets of the active plates, ground the net of both
    plates of every dummy. ports is the order of the three nets in the
    subcircuit, top, bottom and ground unless given.
    """

    def __init__(self, name, w, l, rows, columns, *, top, bottom, ground="vss",
                 ports=None):
        self.name = name
        self.unit = MimUnit(w, l, where=f"cell {name}")
        for key, value in (("rows", rows), ("columns", columns)):
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise ArrayError(f"cell {name}: {key}={value!r} must be a whole "
                                 f"number, at least 1")
        self.rows, self.columns = rows, columns
        self.top, self.bottom, self.ground = top, bottom, ground
        self.ports = self._check_nets(ports)
        self.pitch = (self.unit.w + GAP, self.unit.l + GAP)
        self.circuit = Circuit(name, ports=self.ports)
        self.record = {"cell": name, "model": self.unit.model,
                       "w_um": self.unit.w_um, "l_um": self.unit.l_um,
                       "rows": rows, "columns": columns,
                       "pitch_um": [value / 1000 for value in self.pitch],
                       "nets": {"top": top, "bottom": bottom, "ground": ground},
                       "capacitance_ff": round(self.capacitance_ff(), 3),
                       "units": [], "dummies": [], "pins": {}}
        self._plan()

    # ------------------------------------------------------------------------
    # Checks of the description
    # ------------------------------------------------------------------------

    def _check_nets(self, ports):
        name = self.name
        nets = {"top": self.top, "bottom": self.bottom, "ground": self.ground}
        for key, net in nets.items():
            if not isinstance(net, str) or not NET.fullmatch(net):
                raise ArrayError(f"cell {name}: {key} net {net!r} is not a net name")
        if self.top == self.bottom:
            raise ArrayError(f"cell {name}: top and bottom are both net {self.top}")
        if self.ground in (self.top, self.bottom):
            raise ArrayError(f"cell {name}: the ground net {self.ground} of the "
                             f"dummy ring is also an active plate's net")
        if ports is None:
            return [self.top, self.bottom, self.ground]
        ports = list(ports)
        if sorted(ports, key=str) != sorted(nets.values()):
            raise ArrayError(f"cell {name}: ports {ports} must be exactly the nets "
                             f"{self.top}, {self.bottom} and {self.ground}")
        return ports

    def capacitance_ff(self):
        """Capacitance of the active units in fF, as the kit model gives it at tt."""
        return self.rows * self.columns * self.unit.capacitance_ff()

    # ------------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------------

    def origin(self, band, slot):
        """Lower left corner of the capm of the unit in one band and slot."""
        return (PLATE + slot * self.pitch[0],
                PIN_LENGTH + CAPM_TO_MET3 + band * self.pitch[1])

    def _active(self, band, slot):
        return 1 <= band <= self.rows and 1 <= slot <= self.columns

    def _ring(self):
        """Dummy places in order round the ring, from the lower left corner."""
        rows, columns = self.rows, self.columns
        places = [(0, slot) for slot in range(columns + 2)]
        places += [(band, columns + 1) for band in range(1, rows + 2)]
        places += [(rows + 1, slot) for slot in range(columns, -1, -1)]
        places += [(band, 0) for band in range(rows, 0, -1)]
        return places

    def _plan(self):
        unit = self.unit
        columns = self.columns
        x1 = self.origin(0, columns + 1)[0] + unit.w + PLATE
        y1 = self.origin(self.rows + 1, 0)[1] + unit.l + PLATE
        self.box = (0, 0, x1, y1)
        self.record["box_um"] = [value / 1000 for value in self.box]

        # the top plate leaves by a gap of the lower row near its middle, the
        # bottom plate by the next gap, and the ground from the far corner
        self.top_gap = columns // 2 if columns >= 2 else 0
        self.bottom_gap = self.top_gap + 1
        self.ground_slot = columns + 1
        self.top_x = self._gap_centre(self.top_gap)
        self.bottom_x = self._gap_centre(self.bottom_gap)
        self.ground_x = self.origin(0, self.ground_slot)[0] + (unit.w // 10) * 5
        self.pins = {
            self.top:    ("met4", self._pin_box(self.top_x, TRUNK)),
            self.bottom: ("met3", self._pin_box(self.bottom_x, BOTTOM_TRACK)),
            self.ground: ("met4", self._pin_box(self.ground_x, TRUNK)),
        }
        self.record["pins"] = {net: {"metal": metal,
                                     "box_um": [value / 1000 for value in box]}
                               for net, (metal, box) in self.pins.items()}

        for band in range(self.rows + 2):
            for slot in range(columns + 2):
                x, y = self.origin(band, slot)
                where = {"row": band, "column": slot,
                         "x_um": (x + unit.w / 2) / 1000,
                         "y_um": (y + unit.l / 2) / 1000}
                if self._active(band, slot):
                    self._add_unit(where)
                else:
                    self._add_dummy(where)

    def _pin_box(self, x, width):
        return (x - width // 2, 0, x + width // 2, PIN_LENGTH)

    def _gap_centre(self, gap):
        """x of the centre of a gap of the lower dummy row."""
        return self.origin(0, gap)[0] + self.unit.w + GAP // 2

    def _active_box(self):
        x0, y0 = self.origin(1, 1)
        x1, y1 = self.origin(self.rows, self.columns)
        return x0, y0, x1 + self.unit.w, y1 + self.unit.l

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def draw(self):
        drawing = Drawing(self.name)
        for band in range(self.rows + 2):
            for slot in range(self.columns + 2):
                self.unit.draw(drawing, *self.origin(band, slot))

        x0, y0, x1, y1 = self._active_box()
        drawing.box("met3", x0 - PLATE, y0 - PLATE, x1 + PLATE, y1 + PLATE)
        drawing.box("met4", x0 + LANDING, y0 + LANDING, x1 - LANDING, y1 - LANDING)

        self._ring_straps(drawing)
        self._top_trunk(drawing)
        self._bottom_route(drawing)
        self._ground_stub(drawing)
        self._pins(drawing)
        return drawing

    def _ring_straps(self, drawing):
        """Join each dummy to the next round the ring in met3 and met4."""
        places = self._ring()
        trunk_gap = [(0, self.top_gap), (0, self.top_gap + 1)]
        for first, second in zip(places, places[1:] + places[:1]):
            (band_a, slot_a), (band_b, slot_b) = pair = sorted((first, second))
            xa, ya = self.origin(band_a, slot_a)
            xb, yb = self.origin(band_b, slot_b)
            if band_a == band_b:
                self._strap(drawing, xa, ya, xb, horizontal=True,
                            met4=pair != trunk_gap)
            else:
                self._strap(drawing, ya, xa, yb, horizontal=False, met4=True)

    def _strap(self, drawing, start, side, stop, *, horizontal, met4):
        """Straps across one gap of the ring. The two capms begin at start and
        stop along the ring, and both at side across it."""
        unit = self.unit
        length, breadth = (unit.w, unit.l) if horizontal else (unit.l, unit.w)

        def box(key, a0, b0, a1, b1):
            if horizontal:
                drawing.box(key, a0, b0, a1, b1)
            else:
                drawing.box(key, b0, a0, b1, a1)

        box("met3", start + length, side - PLATE, stop, side + breadth + PLATE)
        if not met4:
            return
        box("met4", start + length - LANDING, side + LANDING, stop + LANDING,
            side + breadth - LANDING)
        edge = max(LANDING + rule("met4_over_via3"), rule("met3_over_via3") - PLATE)
        low, high = start + length + rule("capm_to_via3"), stop - rule("capm_to_via3")
        if horizontal:
            cut_array(drawing, "via3", low, side + edge, high, side + breadth - edge,
                      rule("via3"), rule("via3_space"))
        else:
            cut_array(drawing, "via3", side + edge, low, side + breadth - edge, high,
                      rule("via3"), rule("via3_space"))

    def _top_trunk(self, drawing):
        x0, y0, x1, _ = self._active_box()
        sheet = (x0 + LANDING, x1 - LANDING)
        x = self.top_x
        half = TRUNK // 2
        joint = y0 + LANDING
        drawing.box("met4", x - half, 0, x + half, joint + TRUNK)

        # a trunk beside the active block turns in below its lowest row
        if x - half < sheet[0]:
            drawing.box("met4", x - half, joint - TRUNK, sheet[0] + TRUNK, joint + TRUNK)
        elif x + half > sheet[1]:
            drawing.box("met4", sheet[1] - TRUNK, joint - TRUNK, x + half, joint + TRUNK)

    def _bottom_route(self, drawing):
        x0, y0, x1, _ = self._active_box()
        half = BOTTOM_TRACK // 2
        x = self.bottom_x
        tab = min(max(x, x0 + half), x1 - half)

        # via2 on a tab below the lowest row, kept off the capm by capm.8
        via_y = y0 - rule("capm_to_via2") - rule("via2") // 2
        drawing.box("met3", tab - half, y0 - TAB_DEPTH, tab + half, y0)
        self._via2(drawing, tab, via_y)

        # met2 under the lower dummy row to a via2 in the pin
        pin_via_y = PIN_LENGTH - half
        drawing.box("met2", min(tab, x) - half, via_y - half, max(tab, x) + half,
                    via_y + half)
        drawing.box("met2", x - half, pin_via_y - half, x + half, via_y + half)
        self._via2(drawing, x, pin_via_y)

    def _via2(self, drawing, x, y):
        cut = rule("via2") // 2
        drawing.box("via2", x - cut, y - cut, x + cut, y + cut)
        land = cut + rule("met2_over_via2")
        drawing.box("met2", x - land, y - land, x + land, y + land)
        land = cut + rule("met3_over_via2")
        drawing.box("met3", x - land, y - land, x + land, y + land)

    def _ground_stub(self, drawing):
        y = self.origin(0, self.ground_slot)[1]
        half = TRUNK // 2
        drawing.box("met4", self.ground_x - half, 0, self.ground_x + half,
                    y + LANDING + TRUNK)

    def _pins(self, drawing):
        for net, (metal, box) in self.pins.items():
            drawing.pin(metal, net, *box)

    # ------------------------------------------------------------------------
    # Circuit and record
    # ------------------------------------------------------------------------

    def _add_unit(self, where):
        name = f"c{len(self.record['units'])}"
        self.circuit.capacitor(name, "cap_mim_m3_1", top=self.top, bottom=self.bottom,
                               w=self.unit.w_um, l=self.unit.l_um, group="unit")
        self.record["units"].append({"name": name, **where})

    def _add_dummy(self, where):
        name = f"dummy_{len(self.record['dummies'])}"
        self.circuit.capacitor(name, "cap_mim_m3_1", top=self.ground,
                               bottom=self.ground, w=self.unit.w_um,
                               l=self.unit.l_um, group="dummy")
        self.record["dummies"].append({"name": name, **where})
