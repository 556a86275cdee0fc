# ----------------------------------------------------------------------------
# mos_array.py: ringed MOS arrays of identical units
# ----------------------------------------------------------------------------
"""A ringed array of identical MOS units, common-centroid or in order.

Each row of units is a band between two tap strips. Below the diffusion lies
the gate channel, one met1 track for each gate net; above it the source and
drain channel, one met1 track for each source or drain net. A matched array
has the same tracks in every row; an unmatched one gives each row only the
tracks of its own devices' nets. A unit's gate
leaves downward and its columns upward in li1, each to an mcon on its own
net's track. Every net but the bulk leaves the array on one met2 trunk that
crosses all rows and ends in a pin above the ring; the trunks are spread over
the width of the tracks, so their room grows with the columns and not with
the gate length. A source on the bulk net goes to a bulk track that joins the
ring's met1 strap at both sides.

A dummy of one finger of the unit's finger geometry closes each row end of
a matched array, the dummy rows included; every other dummy is a whole
unit. A matched array has a dummy row at the top and the bottom, so its
edge units see the same poly and diffusion as its centre. An unmatched
array has no centroid to keep and draws neither, so a row of long devices
does not pay two dummy fingers of the full gate length.
"""

from dataclasses import dataclass

from daptile.arrays.cell import build
from daptile.arrays.pattern import PatternError, choose_grid, common_centroid, in_order
from daptile.circuit import NET, Circuit, size
from daptile.primitives.contacts import mcon_at, via_at
from daptile.primitives.drawing import Drawing
from daptile.primitives.mos import STRIP, MosUnit
from daptile.primitives.ring import TAP_WIDTH, STRAP_WIDTH, guard_ring, tap_strip
from daptile.tech import sky130
from daptile.tech.sky130 import rule

# ----------------------------------------------------------------------------
# Array geometry (nm)
# ----------------------------------------------------------------------------

COLUMN_GAP = 600           # diffusion to diffusion between units
TAP_TO_DIFF = rule("diff_to_tap")
TRACK = 320                # met1 track width, a via1 landing wide
TRACK_PITCH = 600
GATE_FIRST = 300           # tap strip to the first gate track centre
GATE_TO_BAR = 340          # last gate track centre to the bar li1 of the units
SD_FIRST = 400             # diffusion to the first source or drain track centre
SD_TO_TAP = 460            # last source or drain track centre to the next tap
DUMMY_BELOW = 1000         # tap strip to the diffusion of a dummy row
RING_TO_TRACK = 300        # met1 strap to a track of another net
TRUNK = 320                # met2 trunk width
TRUNK_PITCH = 640
LANDING = 160              # half a via1 landing on a track
PIN_LENGTH = 500
PIN_GAP = 200
STRIP_TO_TAP = 110         # a dummy strip overlaps the tap strip's li1 by this

NFET = "sky130_fd_pr__nfet_01v8"


class ArrayError(PatternError):
    """A cell that the array compiler refuses to draw."""


@dataclass
class ArrayDevice:
    """One matched device of an array: its nets and its unit count."""

    name: str
    drain: str
    gate: str
    source: str
    units: int


class MosArray:
    """A ringed array of identical MOS units.

    w and l are the size of one finger in um, fingers the fingers of a unit.
    A matched array is placed common-centroid; an unmatched one takes the
    devices' units in the order given, row by row. rows and columns are
    chosen when not given (the smallest grid, closest to square, that the
    pattern fills). An nfet_01v8 array sits on the substrate, so its bulk
    must be the cell's ground net.
    """

    def __init__(self, name, model, w, l, devices, *, bulk, ports, rows=None,
                 columns=None, fingers=1, ground="vss", matched=True):
        self.name = name
        devices = list(devices)
        names = [device.name for device in devices]
        for device in names:
            if names.count(device) > 1:
                raise ArrayError(f"cell {name}: device {device} is listed twice")
        self.devices = {device.name: device for device in devices}
        w, l = size(name, "w", w), size(name, "l", l)
        where = f"cell {name}, devices {' '.join(names)}"
        self.unit = MosUnit(model, w, l, fingers, where=where)
        self.end = MosUnit(model, w, l, 1, where=where)
        self.matched = matched

        # dummy rows and row-end dummies protect the edge units of a matched
        # array; an unmatched array keeps no centroid and draws neither
        self.dummy_rows = 1 if matched else 0
        self.end_slots = 1 if matched else 0
        self.bulk = bulk
        self.ports = list(ports)
        self._check_nets(ground)

        counts = {d.name: d.units for d in devices}
        if (rows is None) != (columns is None):
            raise ArrayError(f"cell {name}: give both rows and columns, or neither")
        if rows is None:
            rows, columns = choose_grid(counts, matched)
        self.rows, self.columns = rows, columns
        place = common_centroid if matched else in_order
        self.grid = place(counts, rows, columns)
        self.gate_nets, self.sd_nets = self._track_nets()
        self.row_nets = [self._nets_of_row(row) for row in range(rows)]
        self.circuit = Circuit(name, ports=self.ports)
        self.record = {"cell": name, "model": self.unit.model,
                       "w_um": w, "l_um": l, "fingers": fingers,
                       "unit_um": [self.unit.width / 1000, self.unit.height / 1000],
                       "end_um": [self.end.width / 1000, self.end.height / 1000],
                       "matched": matched, "dummy_rows": self.dummy_rows,
                       "end_dummies": self.end_slots,
                       "rows": rows, "columns": columns,
                       "units": [], "dummies": [], "tracks": [], "ring": None}

    # ------------------------------------------------------------------------
    # Checks of the description
    # ------------------------------------------------------------------------

    def _check_nets(self, ground):
        name = self.name
        if self.unit.model == NFET and self.bulk != ground:
            raise ArrayError(
                f"cell {name}: the bulk of an nfet_01v8 array is its p+ ring on "
                f"the substrate, so it must be the ground net {ground}, "
                f"not {self.bulk}")
        used = {self.bulk}
        for device in self.devices.values():
            for key in ("drain", "gate", "source"):
                net = getattr(device, key)
                if not isinstance(net, str) or not NET.fullmatch(net):
                    raise ArrayError(f"cell {name}: device {device.name}: {key} "
                                     f"net {net!r} is not a net name")
            used.update((device.drain, device.gate, device.source))
        for net in sorted(used):
            if net not in self.ports:
                raise ArrayError(f"cell {name}: net {net} reaches a pin but is "
                                 f"not a port")
        for port in self.ports:
            if port not in used:
                raise ArrayError(f"cell {name}: port {port} is used by no device")

    def _track_nets(self):
        gates, sds = [], []
        for device in self.devices.values():
            if device.gate not in gates:
                gates.append(device.gate)
        for device in self.devices.values():
            for net in (device.source, device.drain):
                if net not in sds:
                    sds.append(net)
        # the bulk track runs last, next to the tap strip
        for nets in (gates, sds):
            if self.bulk in nets:
                nets.remove(self.bulk)
                nets.append(self.bulk)
        return gates, sds

    def _nets_of_row(self, row):
        """Gate and source or drain nets that the tracks of one row carry."""
        if self.matched:
            return self.gate_nets, self.sd_nets
        devices = [self.devices[name] for name in self.grid[row] if name is not None]
        gates = {device.gate for device in devices}
        sds = {net for device in devices for net in (device.source, device.drain)}
        return ([net for net in self.gate_nets if net in gates],
                [net for net in self.sd_nets if net in sds])

    def trunk_nets(self):
        nets = []
        for net in self.gate_nets + self.sd_nets:
            if net != self.bulk and net not in nets:
                nets.append(net)
        return nets

    # ------------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------------

    def pitch(self):
        return self.unit.width + COLUMN_GAP

    def slot_x(self, slot):
        """Left edge of a slot's diffusion from the first diffusion of a row."""
        if not self.end_slots:
            return slot * self.pitch()
        if slot == 0:
            return 0
        return self.end.width + COLUMN_GAP + (slot - 1) * self.pitch()

    def _inner(self):
        """Distance of a track's end from the ring's outer edge."""
        inset = (TAP_WIDTH - STRAP_WIDTH) // 2
        return TAP_WIDTH - inset + RING_TO_TRACK

    def _width(self, columns):
        row = columns * self.pitch() - COLUMN_GAP
        if self.end_slots:
            row += 2 * (self.end.width + COLUMN_GAP)
        return 2 * (TAP_WIDTH + TAP_TO_DIFF) + row

    def _trunk_room(self, columns):
        """Lowest and highest trunk centre, and how many trunks fit."""
        low = self._inner() + LANDING
        high = self._width(columns) - self._inner() - LANDING
        return low, high, max(0, (high - low) // TRUNK_PITCH + 1)

    def _band(self, row):
        """Heights of a band: tap to diffusion, diffusion, diffusion to next tap.

        row is the real row of the band, None for a dummy row.
        """
        unit = self.unit
        if row is None:
            return DUMMY_BELOW, unit.height, TAP_TO_DIFF
        gates, sds = self.row_nets[row]
        below = GATE_FIRST + (len(gates) - 1) * TRACK_PITCH + GATE_TO_BAR + unit.below
        above = SD_FIRST + (len(sds) - 1) * TRACK_PITCH + SD_TO_TAP
        return max(below, DUMMY_BELOW), unit.height, max(above, TAP_TO_DIFF)

    def draw(self):
        drawing = Drawing(self.name)
        unit = self.unit
        polarity = unit.polarity
        tap_polarity = "n" if polarity == "p" else "p"
        ends = self.end_slots
        end = self.end if ends else unit
        slots = self.columns + 2 * ends
        nets = self.trunk_nets()
        self.check_trunks()
        low, high, _ = self._trunk_room(self.columns)

        left = TAP_WIDTH + TAP_TO_DIFF
        x1 = self._width(self.columns)
        bands = []                   # (tap strip bottom, diffusion bottom, real row)
        y = 0
        edge = self.dummy_rows
        for band in range(self.rows + 2 * edge):
            row = band - edge if edge <= band < self.rows + edge else None
            below, height, above = self._band(row)
            bands.append((y, y + TAP_WIDTH + below, row))
            y += TAP_WIDTH + below + height + above
        y1 = y + TAP_WIDTH
        self.box = (0, 0, x1, y1)

        # strips between the bands, ring and well
        breaks = []
        for tap_y, _, _ in bands[1:]:
            tap_strip(drawing, tap_polarity, 0, tap_y, x1)
            edge = rule("tap_over_licon")
            breaks.append((tap_y + edge, tap_y + TAP_WIDTH - edge))
        guard_ring(drawing, tap_polarity, 0, 0, x1, y1, breaks)
        if polarity == "p":
            well = rule("nwell_over_ntap")
            drawing.box("nwell", -well, -well, x1 + well, y1 + well)
        self.record["ring"] = {"tap": tap_polarity, "net": self.bulk,
                               "box_um": [v / 1000 for v in self.box]}

        # rows of units
        tracks = {}
        implant = rule("implant_over_diff")
        diff_implant = "psdm" if polarity == "p" else "nsdm"
        tops = [tap_y for tap_y, _, _ in bands[1:]] + [y1 - TAP_WIDTH]
        for band, ((tap_y, diff_y, row), next_tap) in enumerate(zip(bands, tops)):
            last = left + self.slot_x(slots - 1)
            drawing.box(diff_implant, left - implant, diff_y - implant,
                        last + end.width + implant, diff_y + unit.height + implant)
            end.npc(drawing, left + end.bar_x[0] - 20, last + end.bar_x[1] + 20, diff_y)
            if row is not None:
                tracks[row] = self._row_tracks(row, tap_y, diff_y)
                self.record["tracks"].append({"row": band, **{
                    channel: {net: at / 1000 for net, at in found.items()}
                    for channel, found in tracks[row].items()}})
            for slot in range(slots):
                x = left + self.slot_x(slot)
                at_end = bool(ends) and slot in (0, slots - 1)
                shape = end if at_end else unit
                device = None
                if row is not None and not at_end:
                    device = self.grid[row][slot - ends]
                terminals = shape.draw(drawing, x, diff_y)
                where = {"row": band, "column": slot,
                         "x_um": (x + shape.width / 2) / 1000,
                         "y_um": (diff_y + shape.height / 2) / 1000}
                if device is None:
                    self._strap_dummy(drawing, terminals, tap_y, next_tap)
                    self._add_dummy(shape, where, at_end)
                else:
                    self._connect(drawing, terminals, tracks[row], self.devices[device])
                    self._add_unit(device, where)

        self._tracks(drawing, tracks, x1)
        self._trunks(drawing, tracks, y1, nets, low, high)
        self._bulk_pin(drawing, x1, y1)
        return drawing

    def check_trunks(self):
        """Refuse, naming a size that fits, an array whose trunks do not fit
        over its columns."""
        count = len(self.trunk_nets())
        if self._trunk_room(self.columns)[2] < count:
            raise ArrayError(self._trunk_refusal(count))

    def _trunk_refusal(self, count):
        room = self._trunk_room(self.columns)[2]
        columns = self.columns
        while self._trunk_room(columns)[2] < count:
            columns += 1
        return (f"cell {self.name}: {count} trunks ({', '.join(self.trunk_nets())}) "
                f"do not fit over {self.columns} columns of "
                f"{self.pitch() / 1000:g} um, which leave room for {room}; "
                f"an array of {self.rows} rows and {columns} columns would fit")

    def _row_tracks(self, row, tap_y, diff_y):
        """y centres of the tracks of one real row, by channel and net."""
        gates, sds = self.row_nets[row]
        first_gate = tap_y + TAP_WIDTH + GATE_FIRST
        first_sd = diff_y + self.unit.height + SD_FIRST
        return {"g": {net: first_gate + k * TRACK_PITCH for k, net in enumerate(gates)},
                "sd": {net: first_sd + k * TRACK_PITCH for k, net in enumerate(sds)}}

    # ------------------------------------------------------------------------
    # Routing
    # ------------------------------------------------------------------------

    def _connect(self, drawing, terminals, tracks, device):
        half = STRIP // 2
        nets = {"s": device.source, "d": device.drain}
        for x, kind in zip(terminals.columns, terminals.kinds):
            y = tracks["sd"][nets[kind]]
            drawing.box("li1", x - half, terminals.top - 10, x + half, y)
            mcon_at(drawing, x, y)
        y = tracks["g"][device.gate]
        x = terminals.gate
        drawing.box("li1", x - half, y, x + half, terminals.bottom + 10)
        mcon_at(drawing, x, y)

    def _strap_dummy(self, drawing, terminals, tap_y, next_tap):
        """Every column up to the tap strip above, the gate down to the one below."""
        half = STRIP // 2
        for x in terminals.columns:
            drawing.box("li1", x - half, terminals.top - 10, x + half,
                        next_tap + STRIP_TO_TAP)
        x = terminals.gate
        drawing.box("li1", x - half, tap_y + TAP_WIDTH - STRIP_TO_TAP, x + half,
                    terminals.bottom + 10)

    def _tracks(self, drawing, tracks, x1):
        inset = (TAP_WIDTH - STRAP_WIDTH) // 2
        inner = self._inner()
        for row in tracks.values():
            for channel in row.values():
                for net, y in channel.items():
                    start = inset if net == self.bulk else inner
                    drawing.box("met1", start, y - TRACK // 2, x1 - start,
                                y + TRACK // 2)

    def _trunks(self, drawing, tracks, y1, nets, low, high):
        half = TRUNK // 2
        if len(nets) == 1:
            places = [sky130.snap_down((low + high) // 2)]
        else:
            step = (high - low) // (len(nets) - 1)
            places = [sky130.snap_down(low + k * step) for k in range(len(nets))]
        top = y1 + PIN_GAP + PIN_LENGTH
        for net, x in zip(nets, places):
            ys = [channel[net] for row in tracks.values() for channel in row.values()
                  if net in channel]
            for y in ys:
                via_at(drawing, x, y)
            drawing.box("met2", x - half, min(ys) - half, x + half, top)
            drawing.pin("met2", net, x - half, y1 + PIN_GAP, x + half, top)
            self.record.setdefault("trunks", {})[net] = x / 1000

    def _bulk_pin(self, drawing, x1, y1):
        inset = (TAP_WIDTH - STRAP_WIDTH) // 2
        drawing.pin("met1", self.bulk, inset, y1 - TAP_WIDTH + inset,
                    inset + 2000, y1 - inset)

    # ------------------------------------------------------------------------
    # Circuit and record
    # ------------------------------------------------------------------------

    @staticmethod
    def _fingers(unit, name):
        if unit.fingers == 1:
            return [name]
        return [f"{name}f{finger}" for finger in range(unit.fingers)]

    def _add_unit(self, device, where):
        spec = self.devices[device]
        count = sum(1 for unit in self.record["units"] if unit["device"] == device)
        name = f"{device}_{count}"
        unit = self.unit
        fingers = self._fingers(unit, name)
        for finger in fingers:
            self.circuit.mos(finger, unit.model, d=spec.drain, g=spec.gate,
                             s=spec.source, b=self.bulk, w=unit.w / 1000,
                             l=unit.l / 1000, group=device)
        self.record["units"].append({"device": device, "name": name,
                                     "fingers": fingers, **where})

    def _add_dummy(self, unit, where, at_end):
        name = f"dummy_{len(self.record['dummies'])}"
        b = self.bulk
        fingers = self._fingers(unit, name)
        for finger in fingers:
            self.circuit.mos(finger, unit.model, d=b, g=b, s=b, b=b,
                             w=unit.w / 1000, l=unit.l / 1000, group="dummy")
        self.record["dummies"].append({"name": name, "fingers": fingers, **where,
                                       "end": at_end})
