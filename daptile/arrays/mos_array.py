# ----------------------------------------------------------------------------
# mos_array.py: common-centroid MOS mirror and pair arrays
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from daptile.arrays.pattern import PatternError, common_centroid
from daptile.circuit import Circuit, size
from daptile.primitives.contacts import mcon_at, via_at
from daptile.primitives.drawing import Drawing
from daptile.primitives.mos import MosFinger
from daptile.primitives.ring import TAP_WIDTH, STRAP_WIDTH, guard_ring, tap_strip
from daptile.tech.sky130 import rule

# ----------------------------------------------------------------------------
# Array geometry (nm)
# ----------------------------------------------------------------------------

COLUMN_GAP = 600           # diffusion to diffusion between fingers
TAP_TO_DIFF = rule("diff_to_tap")
TRACK = 320                # met1 track width, a via1 landing wide
TRACK_PITCH = 600
BELOW_TRACKS = 300         # gate pad to the first track
ABOVE_TRACKS = 400         # last track to the next tap strip
RING_TO_TRACK = 300        # met1 strap to a track of another net
TRUNK = 320                # met2 trunk width
TRUNK_PITCH = 640
TRUNK_CLEAR = 300          # trunk edge to a li1 strip
PIN_LENGTH = 500
PIN_GAP = 200


@dataclass
class ArrayDevice:
    """One matched device of an array: its nets and its unit count."""

    name: str
    drain: str
    gate: str
    source: str
    units: int


class MosArray:
    """A ringed, common-centroid array of identical MOS fingers.

    Each device keeps its own drain and source nets. Fingers connect upward
    in li1 to met1 tracks in the channel above their row, one track a net,
    and every net but the bulk leaves the array on one met2 trunk at the top.
    """

    def __init__(self, name, model, w, l, devices, rows, columns, bulk, ports):
        self.name = name
        w, l = size(name, "w", w), size(name, "l", l)
        self.finger = MosFinger(model, w, l)
        self.devices = {device.name: device for device in devices}
        if len(self.devices) != len(devices):
            raise PatternError(f"{name}: a device is listed twice")
        self.rows, self.columns = rows, columns
        self.bulk = bulk
        self.grid = common_centroid({d.name: d.units for d in devices}, rows, columns)
        self.nets = self._track_nets()
        self.circuit = Circuit(name, ports=list(ports))
        self.record = {"cell": name, "model": self.finger.model,
                       "w_um": w, "l_um": l, "rows": rows, "columns": columns,
                       "units": [], "dummies": [], "ring": None}

    def _track_nets(self):
        nets = []
        for device in self.devices.values():
            if device.gate not in nets:
                nets.append(device.gate)
        for device in self.devices.values():
            for net in (device.drain, device.source):
                if net not in nets and net != self.bulk:
                    nets.append(net)
        if any(d.source == self.bulk for d in self.devices.values()):
            nets.append(self.bulk)
        return nets

    # ------------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------------

    def _band_heights(self):
        finger = self.finger
        core = TAP_TO_DIFF + TAP_WIDTH + finger.height + finger.head
        real = core + BELOW_TRACKS + len(self.nets) * TRACK_PITCH - (TRACK_PITCH - TRACK) \
            + ABOVE_TRACKS
        dummy = core + ABOVE_TRACKS
        return [dummy] + [real] * self.rows + [dummy]

    def draw(self):
        drawing = Drawing(self.name)
        finger = self.finger
        polarity = finger.polarity
        tap_polarity = "n" if polarity == "p" else "p"
        pitch = finger.width + COLUMN_GAP
        slots = self.columns + 2

        left = TAP_WIDTH + TAP_TO_DIFF
        x1 = left + slots * pitch - COLUMN_GAP + TAP_TO_DIFF + TAP_WIDTH
        heights = self._band_heights()
        bands = [0]
        for height in heights:
            bands.append(bands[-1] + height)
        y1 = bands[-1] + TAP_WIDTH
        self.box = (0, 0, x1, y1)

        # strips, ring and well
        breaks = []
        for y in bands[1:-1]:
            tap_strip(drawing, tap_polarity, 0, y, x1)
            edge = rule("tap_over_licon")
            breaks.append((y + edge, y + TAP_WIDTH - edge))
        guard_ring(drawing, tap_polarity, 0, 0, x1, y1, breaks)
        if polarity == "p":
            well = rule("nwell_over_ntap")
            drawing.box("nwell", -well, -well, x1 + well, y1 + well)
        self.record["ring"] = {"tap": tap_polarity, "net": self.bulk,
                               "box_um": [v / 1000 for v in self.box]}

        # rows of fingers
        track_y = {}
        implant = rule("implant_over_diff")
        diff_implant = "psdm" if polarity == "p" else "nsdm"
        for band, y in enumerate(bands[:-1]):
            diff_y = y + TAP_WIDTH + TAP_TO_DIFF
            drawing.box(diff_implant, left - implant, diff_y - implant,
                        left + slots * pitch - COLUMN_GAP + implant,
                        diff_y + finger.height + implant)
            real_row = band - 1 if 1 <= band <= self.rows else None
            if real_row is not None:
                first = diff_y + finger.height + finger.head + BELOW_TRACKS
                track_y[real_row] = {net: first + k * TRACK_PITCH + TRACK // 2
                                     for k, net in enumerate(self.nets)}
            for slot in range(slots):
                x = left + slot * pitch
                device = None
                if real_row is not None and 1 <= slot <= self.columns:
                    device = self.grid[real_row][slot - 1]
                terminals = finger.draw(drawing, x, diff_y)
                where = {"row": band, "column": slot,
                         "x_um": (x + finger.width / 2) / 1000,
                         "y_um": (diff_y + finger.height / 2) / 1000}
                if device is None:
                    finger.strap_dummy(drawing, x, diff_y, y + TAP_WIDTH - 110)
                    self._add_dummy(where)
                else:
                    self._connect(drawing, terminals, diff_y, track_y[real_row],
                                  self.devices[device])
                    self._add_unit(device, where)

        self._tracks(drawing, track_y, x1)
        self._trunks(drawing, track_y, y1)
        self._bulk_pin(drawing, x1, y1)
        return drawing

    # ------------------------------------------------------------------------
    # Routing
    # ------------------------------------------------------------------------

    def _connect(self, drawing, terminals, diff_y, tracks, device):
        half = self.finger.strip // 2
        top = diff_y + self.finger.height
        for x, net, start in ((terminals.source, device.source, top),
                              (terminals.drain, device.drain, top),
                              (terminals.gate, device.gate, terminals.top - 10)):
            y = tracks[net]
            drawing.box("li1", x - half, start, x + half, y + half)
            mcon_at(drawing, x, y)

    def _tracks(self, drawing, track_y, x1):
        inset = (TAP_WIDTH - STRAP_WIDTH) // 2
        inner = TAP_WIDTH - inset + RING_TO_TRACK
        for tracks in track_y.values():
            for net, y in tracks.items():
                if net == self.bulk:
                    drawing.box("met1", inset, y - TRACK // 2, x1 - inset, y + TRACK // 2)
                else:
                    drawing.box("met1", inner, y - TRACK // 2, x1 - inner, y + TRACK // 2)

    def _trunk_slots(self):
        """x centres that a met2 trunk may take, away from every li1 strip."""
        finger = self.finger
        pitch = finger.width + COLUMN_GAP
        left = TAP_WIDTH + TAP_TO_DIFF
        zones = []
        strips = [finger.source_x(), finger.gate_x(), finger.drain_x()]
        for slot in range(1, self.columns + 1):
            x = left + slot * pitch
            for (_, low), (high, _) in zip(strips, strips[1:]):
                start = x + low + TRUNK_CLEAR + TRUNK // 2
                stop = x + high - TRUNK_CLEAR - TRUNK // 2
                zones.append([start + k * TRUNK_PITCH
                              for k in range((stop - start) // TRUNK_PITCH + 1)])
        return sorted(x for zone in zones for x in zone)

    def _trunks(self, drawing, track_y, y1):
        nets = [net for net in self.nets if net != self.bulk]
        slots = self._trunk_slots()
        if len(slots) < len(nets):
            raise PatternError(f"{self.name}: {len(nets)} trunks but only "
                               f"{len(slots)} trunk slots")
        half = TRUNK // 2
        # evenly spaced slots, so the trunks spread over the whole array
        chosen = [slots[(2 * k + 1) * len(slots) // (2 * len(nets))]
                  for k in range(len(nets))]
        for net, x in zip(nets, chosen):
            ys = [tracks[net] for tracks in track_y.values()]
            for y in ys:
                via_at(drawing, x, y)
            top = y1 + PIN_GAP + PIN_LENGTH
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

    def _add_unit(self, device, where):
        spec = self.devices[device]
        count = sum(1 for unit in self.record["units"] if unit["device"] == device)
        name = f"{device}_{count}"
        self.circuit.mos(name, self.finger.model, d=spec.drain, g=spec.gate,
                         s=spec.source, b=self.bulk, w=self.finger.w / 1000,
                         l=self.finger.l / 1000, group=device)
        self.record["units"].append({"device": device, "name": name, **where})

    def _add_dummy(self, where):
        name = f"dummy_{len(self.record['dummies'])}"
        b = self.bulk
        self.circuit.mos(name, self.finger.model, d=b, g=b, s=b, b=b,
                         w=self.finger.w / 1000, l=self.finger.l / 1000, group="dummy")
        self.record["dummies"].append({"name": name, **where})
