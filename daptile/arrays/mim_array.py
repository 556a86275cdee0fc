# ----------------------------------------------------------------------------
# mim_array.py: MIM capacitor arrays, with or without a dummy ring
# ----------------------------------------------------------------------------
"""A grid of identical cap_mim_m3_1 units, matched or unmatched.

Every unit has the same plates, cuts and landing, and the same pitch both
ways. The active units share one met3 bottom plate and one met4 sheet over
their top-plate landings.

A matched array is closed by one ring of dummy units. Each dummy is joined
to its two neighbours in the ring by a met3 strap and a met4 strap tied
together through via3, so both of its plates are on the ground net without
touching the active plates.

All three nets of a matched array leave on the lower side. The top plate
leaves on a met4 trunk through a gap of the lower dummy row that carries no
met4 strap. The bottom plate leaves through a via2 on a tab of its met3 and
runs in met2 under another gap. It cannot stay in met3, because met3 of
another net must keep 1.34 um from a dummy's capm (capm.11 as Magic checks
it), and a met3 trunk between two dummies would set a far wider pitch. The
ground leaves on a met4 stub from a corner dummy.

An unmatched array has no ring and no ground net. Its units stand at the
capm.2a space, because a shared bottom plate leaves no other rule between
them. The top plate leaves on a met4 trunk and the bottom plate on a met3
lead of its own plate, side by side on the lower side, so the array draws
nothing below met3 and may stand over a MOS array's met2 wiring.

Neither kind draws below met2, so it needs no substrate tie and has no tap
ring: a ring would only add a second substrate contact on the ground net
for the level above to join.
"""


from daptile.arrays.cell import build
from daptile.arrays.mos_array import ArrayError
from daptile.circuit import NET, Circuit
from daptile.primitives.contacts import cut_array
from daptile.primitives.drawing import Drawing
from daptile.primitives.mim import LANDING, PLATE, SMALLEST, MimUnit
from daptile.tech.sky130 import rule, snap_down

# ----------------------------------------------------------------------------
# Array geometry (nm)
# ----------------------------------------------------------------------------

TRUNK = 800                # met4 trunk of the top plate and stub of the ground
BOTTOM_TRACK = rule("via2") + 2 * rule("met3_over_via2")    # met2 route and met3 pin
PIN_LENGTH = 1000
CAPM_TO_MET3 = rule("capm_to_met3")

# The capm edge to the lower edge of the bottom plate's tab, which holds a via2
TAB_DEPTH = rule("capm_to_via2") + rule("via2") + rule("met3_over_via2")

# A met4 riser that lands on the bottom-plate pin of an unmatched array
# through via3 must keep m4.2 from the top plate's trunk beside it.
LEAD_SPACE = rule("met4_space")


def _even(need):
    return -(-need // 10) * 10                            # even, so gaps centre on grid


def _gap():
    """Space between the capm of neighbouring units of a matched array."""
    need = max(
        rule("capm_space"),
        rule("capm_plate_space") + 2 * PLATE,
        CAPM_TO_MET3 + PLATE,                             # active plate to a dummy
        CAPM_TO_MET3 + TAB_DEPTH,                         # tab to a dummy below
        TRUNK + 2 * rule("met4_space") - 2 * LANDING,     # trunk between landings
        2 * rule("capm_to_via3") + rule("via3"),          # tie cut in a ring gap
    )
    return _even(need)


def _plate_gap():
    """Space between the capm of the units of an unmatched array."""
    return _even(rule("capm_space"))


GAP = _gap()
PLATE_GAP = _plate_gap()

# ground when none is given: vss for a matched array, none for an unmatched one
RING_GROUND = "vss"
_UNGIVEN = object()

assert TRUNK >= rule("met4_width")
assert BOTTOM_TRACK >= max(rule("met3_width"), rule("met2_width"),
                           rule("via2") + 2 * rule("met2_over_via2"))

# The narrowest unmatched array, one unit of the smallest plate, still holds
# a trunk of met4 width beside the bottom-plate pin.
assert SMALLEST + 2 * PLATE - LEAD_SPACE - BOTTOM_TRACK >= rule("met4_width")


class MimArray:
    """rows x columns active cap_mim_m3_1 units of W by L um.

    top and bottom are the nets of the active plates. A matched array is
    ringed by dummies with both plates on ground (vss unless given), and its
    ports are top, bottom and ground unless given. An unmatched array has no
    ring and no ground net, and its ports are top and bottom.
    """

    def __init__(self, name, w, l, rows, columns, *, top, bottom, ground=_UNGIVEN,
                 ports=None, matched=True):
        self.name = name
        self.unit = MimUnit(w, l, where=f"cell {name}")
        for key, value in (("rows", rows), ("columns", columns)):
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise ArrayError(f"cell {name}: {key}={value!r} must be a whole "
                                 f"number, at least 1")
        if not isinstance(matched, bool):
            raise ArrayError(f"cell {name}: matched={matched!r} must be True or False")
        self.rows, self.columns = rows, columns
        self.matched = matched

        # the ring takes band and slot 0 and the last of each
        self.first = 1 if matched else 0
        self.bands, self.slots = rows + 2 * self.first, columns + 2 * self.first

        if ground is _UNGIVEN:
            ground = RING_GROUND if matched else None
        self.top, self.bottom, self.ground = top, bottom, ground
        self.ports = self._check_nets(ports)
        self.gap = GAP if matched else PLATE_GAP
        self.pitch = (self.unit.w + self.gap, self.unit.l + self.gap)
        self.circuit = Circuit(name, ports=self.ports)
        nets = {"top": top, "bottom": bottom}
        if matched:
            nets["ground"] = ground
        self.record = {"cell": name, "model": self.unit.model,
                       "matched": matched, "ring": matched,
                       "w_um": self.unit.w_um, "l_um": self.unit.l_um,
                       "rows": rows, "columns": columns,
                       "pitch_um": [value / 1000 for value in self.pitch],
                       "nets": nets,
                       "capacitance_ff": round(self.capacitance_ff(), 3),
                       "units": [], "dummies": [], "pins": {}}
        self._plan()

    # ------------------------------------------------------------------------
    # Checks of the description
    # ------------------------------------------------------------------------

    def _check_nets(self, ports):
        name = self.name
        nets = {"top": self.top, "bottom": self.bottom}
        if self.matched:
            nets["ground"] = self.ground
        elif self.ground is not None:
            raise ArrayError(f"cell {name}: an unmatched array has no dummy ring "
                             f"and no ground net, but ground is {self.ground!r}")
        for key, net in nets.items():
            if not isinstance(net, str) or not NET.fullmatch(net):
                raise ArrayError(f"cell {name}: {key} net {net!r} is not a net name")
        if self.top == self.bottom:
            raise ArrayError(f"cell {name}: top and bottom are both net {self.top}")
        if self.matched and self.ground in (self.top, self.bottom):
            raise ArrayError(f"cell {name}: the ground net {self.ground} of the "
                             f"dummy ring is also an active plate's net")
        if ports is None:
            return list(nets.values())
        ports = list(ports)
        if sorted(ports, key=str) == sorted(nets.values()):
            return ports
        if self.matched:
            raise ArrayError(f"cell {name}: ports {ports} must be exactly the nets "
                             f"{self.top}, {self.bottom} and {self.ground}")
        raise ArrayError(f"cell {name}: ports {ports} of an unmatched array must be "
                         f"exactly the nets {self.top} and {self.bottom}")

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
        return (self.first <= band < self.first + self.rows
                and self.first <= slot < self.first + self.columns)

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
        x1 = self.origin(0, self.slots - 1)[0] + unit.w + PLATE
        y1 = self.origin(self.bands - 1, 0)[1] + unit.l + PLATE
        self.box = (0, 0, x1, y1)
        self.record["box_um"] = [value / 1000 for value in self.box]

        # every pin lies in this strip along the lower edge, which keeps the
        # capm.11 space from every capm
        self.pin_strip = (0, 0, x1, PIN_LENGTH)
        self.record["pin_strip_um"] = [value / 1000 for value in self.pin_strip]

        if self.matched:
            self._plan_ring_pins()
        else:
            self._plan_leads()
        self.record["pins"] = {net: {"metal": metal,
                                     "box_um": [value / 1000 for value in box]}
                               for net, (metal, box) in self.pins.items()}

        for band in range(self.bands):
            for slot in range(self.slots):
                x, y = self.origin(band, slot)
                where = {"row": band, "column": slot,
                         "x_um": (x + unit.w / 2) / 1000,
                         "y_um": (y + unit.l / 2) / 1000}
                if self._active(band, slot):
                    self._add_unit(where)
                else:
                    self._add_dummy(where)

    def _plan_ring_pins(self):
        """Pins of a matched array, each below a gap of the lower dummy row."""
        # the top plate leaves by a gap of the lower row near its middle, the
        # bottom plate by the next gap, and the ground from the far corner
        unit, columns = self.unit, self.columns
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

    def _plan_leads(self):
        """Pins of an unmatched array: the top-plate trunk and the bottom-plate
        lead side by side about the middle of the lower edge."""
        width = self.box[2]
        trunk = min(TRUNK, width - LEAD_SPACE - BOTTOM_TRACK)
        left = snap_down((width - trunk - LEAD_SPACE - BOTTOM_TRACK) / 2)
        lead = left + trunk + LEAD_SPACE
        self.pins = {
            self.top:    ("met4", (left, 0, left + trunk, PIN_LENGTH)),
            self.bottom: ("met3", (lead, 0, lead + BOTTOM_TRACK, PIN_LENGTH)),
        }

    def _pin_box(self, x, width):
        return (x - width // 2, 0, x + width // 2, PIN_LENGTH)

    def _gap_centre(self, gap):
        """x of the centre of a gap of the lower dummy row."""
        return self.origin(0, gap)[0] + self.unit.w + GAP // 2

    def _active_box(self):
        first = self.first
        x0, y0 = self.origin(first, first)
        x1, y1 = self.origin(first + self.rows - 1, first + self.columns - 1)
        return x0, y0, x1 + self.unit.w, y1 + self.unit.l

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def draw(self):
        drawing = Drawing(self.name)
        for band in range(self.bands):
            for slot in range(self.slots):
                self.unit.draw(drawing, *self.origin(band, slot))

        x0, y0, x1, y1 = self._active_box()
        drawing.box("met3", x0 - PLATE, y0 - PLATE, x1 + PLATE, y1 + PLATE)
        drawing.box("met4", x0 + LANDING, y0 + LANDING, x1 - LANDING, y1 - LANDING)

        if self.matched:
            self._ring_straps(drawing)
            self._top_trunk(drawing)
            self._bottom_route(drawing)
            self._ground_stub(drawing)
        else:
            self._leads(drawing)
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

    def _leads(self, drawing):
        """The top-plate trunk up into the met4 sheet, and the bottom-plate lead
        up under the capm edge of the lowest row."""
        _, y0, _, _ = self._active_box()
        _, (left, _, right, _) = self.pins[self.top]
        drawing.box("met4", left, 0, right, y0 + LANDING + TRUNK)
        _, (left, _, right, _) = self.pins[self.bottom]
        drawing.box("met3", left, 0, right, y0)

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
