# ----------------------------------------------------------------------------
# resistor_array.py: segmented res_xhigh_po_0p35 array with trim taps
# ----------------------------------------------------------------------------
"""Rows of identical res_xhigh_po_0p35 segments on one pitch.

Each named resistor is a series chain of segments, optionally followed by a
trim section whose every joint is a tap. Every row holds an equal share of
every section: the trim runs sit at the row's centre and each fixed section
is split into a run on either side, so the resistors share a centroid.
Neighbouring segments of one run are joined head to head by met1 jumpers.

Below every row, and above the last one, lies a channel of horizontal met2
tracks, one for each net that leaves a head facing it: the taps and chain
ends, which run out to pins on the left of the ring, and the joints between
runs. A joint whose two heads face different channels has a track in each,
joined by a met3 lane on the right.

A dummy segment closes both ends of every row, and both its heads are
strapped in met1 to the p+ guard ring on the ground net. There is no dummy
row: a difference between the outer rows and the inner ones moves every
resistor by the same fraction, since each row holds the same share of it. A
row shorter than the widest has its dummies next to its own segments and
leaves the columns beyond them empty. The dummies are in the circuit, with
both ends and the body on the ground net, as an extraction finds them.
"""

from dataclasses import dataclass

from daptile.arrays.cell import build
from daptile.arrays.pattern import PatternError
from daptile.circuit import NET, Circuit
from daptile.primitives.drawing import Drawing
from daptile.primitives.resistor import HALF, HEAD, SLOT_LENGTH, Segment
from daptile.primitives.ring import STRAP_WIDTH, TAP_WIDTH, guard_ring
from daptile.tech.sky130 import rule

# ----------------------------------------------------------------------------
# Array geometry (nm)
# ----------------------------------------------------------------------------

GAP = rule("xhigh_space")              # body to body between columns
PITCH = 2 * HALF + GAP
EDGE = rule("xhigh_to_tap")            # resistor poly to the ring's tap
PAD_TO_TAP = EDGE + rule("poly_over_slot")
TRACK = 300                            # met2 track, a via2 wide with enclosure
TRACK_PITCH = 460
PAD_TO_TRACK = 300                     # head pad to the nearest track centre
CHANNEL_MIN = 640                      # pad to pad across an empty channel
STUB = 320                             # met1 stub, a via1 landing wide
LANDING = 160                          # half a via1 landing along the stub
LANE = 330                             # met3 lane, a via2 landing wide
LANE_PITCH = 630
LANE_FIRST = 500                       # last column's poly to the first lane
LANE_TO_RING = 600
VIA2_END = 185                         # via2 centre to the track's end
PIN_LENGTH = 500
PIN_GAP = 200
XHIGH = "res_xhigh_po_0p35"

assert PITCH - rule("xhigh_slot_width") >= rule("xhigh_slot_space")
# a track of an outer channel: its via1 landing to the ring's met1 strap
assert PAD_TO_TRACK - LANDING + (TAP_WIDTH - STRAP_WIDTH) // 2 >= rule("met1_space")
# the narrowest urpm: one segment between its two end dummies
assert 2 * PITCH + 2 * HALF + 2 * rule("urpm_over_xhigh") >= rule("urpm_width")


class ArrayError(PatternError):
    """A resistor array that the compiler refuses to draw."""


@dataclass
class Resistor:
    """A chain of segments from start, with an optional trim section.

    The fixed segments come first. A trim section of trim segments follows,
    and its trim + 1 joints are the tap nets taps0 ... taps{trim}; the last
    tap is the resistor's end. Without a trim section end names the last net.
    With no fixed segment the chain begins at the first tap, and start is
    not used.
    """

    name: str
    start: str
    segments: int
    end: str = None
    trim: int = 0
    taps: str = "t"

    def nodes(self):
        """Every node of the chain, from start to end."""
        inner = [f"{self.name}_{k}" for k in range(1, self.segments)]
        if self.trim:
            tapped = self.tap_nets()
            if self.segments == 0:
                return tapped
            return [self.start] + inner + tapped
        return [self.start] + inner + [self.end]

    def tap_nets(self):
        return [f"{self.taps}{k}" for k in range(self.trim + 1)] if self.trim else []


class ResistorArray:
    """A ringed array of identical segments of l um holding the resistors."""

    def __init__(self, name, l, resistors, *, rows, ground="vss"):
        self.name = name
        self.segment = Segment(l, where=f"cell {name}")
        self.resistors = list(resistors)
        self.ground = ground
        self.rows = rows
        self._check()
        self.ports = self._ports()
        self.layout = self._place()
        self.columns = len(self.layout[0])
        self.chains = self._chains()
        self.circuit = Circuit(name, ports=self.ports)
        self.record = {"cell": name, "model": "sky130_fd_pr__res_xhigh_po_0p35",
                       "l_um": self.segment.l_um, "w_um": 0.35,
                       "pitch_um": PITCH / 1000, "rows": rows,
                       "columns": self.columns, "segments": [], "dummies": [],
                       "taps": [], "ring": None}

    # ------------------------------------------------------------------------
    # Checks of the description
    # ------------------------------------------------------------------------

    def _check(self):
        name = self.name
        if not isinstance(self.rows, int) or isinstance(self.rows, bool) \
                or self.rows < 1:
            raise ArrayError(f"cell {name}: rows={self.rows!r} is not a "
                             f"positive count")
        if not self.resistors:
            raise ArrayError(f"cell {name}: no resistor to place")
        names = [resistor.name for resistor in self.resistors]
        for resistor in self.resistors:
            label = f"cell {name}: resistor {resistor.name}"
            if names.count(resistor.name) > 1:
                raise ArrayError(f"cell {name}: resistor {resistor.name} is "
                                 f"listed twice")
            for key in ("segments", "trim"):
                value = getattr(resistor, key)
                if not isinstance(value, int) or isinstance(value, bool) \
                        or value < 0:
                    raise ArrayError(f"{label}: {key}={value!r} is not a count")
            if resistor.segments + resistor.trim == 0:
                raise ArrayError(f"{label} has no segments")
            if resistor.trim:
                taps = resistor.trim + 1
                if taps & (taps - 1):
                    raise ArrayError(f"{label}: a trim section of {resistor.trim} "
                                     f"segments has {taps} taps, not a power "
                                     f"of two")
                if resistor.end is not None:
                    raise ArrayError(f"{label}: the end of a trimmed resistor is "
                                     f"its last tap, so end must not be given")
            elif resistor.end is None:
                raise ArrayError(f"{label}: end net is not given")
            for net in resistor.nodes() + [resistor.start]:
                if not isinstance(net, str) or not NET.fullmatch(net):
                    raise ArrayError(f"{label}: net {net!r} is not a net name")
        if not isinstance(self.ground, str) or not NET.fullmatch(self.ground):
            raise ArrayError(f"cell {name}: ground {self.ground!r} is not a "
                             f"net name")

        seen = {}
        for resistor in self.resistors:
            nodes = resistor.nodes()
            ends = {nodes[0], nodes[-1]}
            for net in nodes:
                owner = seen.get(net)
                if owner is not None and not (net == self.ground and net in ends):
                    raise ArrayError(f"cell {name}: net {net} belongs to both "
                                     f"{owner} and {resistor.name}")
                if net == self.ground and net not in ends:
                    raise ArrayError(f"cell {name}: the ground net {net} is "
                                     f"inside resistor {resistor.name}")
                seen[net] = resistor.name

    def _ports(self):
        ports = [self.ground]
        for resistor in self.resistors:
            nodes = resistor.nodes()
            for net in [nodes[0]] + resistor.tap_nets() + [nodes[-1]]:
                if net not in ports:
                    ports.append(net)
        return ports

    # ------------------------------------------------------------------------
    # Placement: equal shares a row, trim at the centre, fixed runs outside
    # ------------------------------------------------------------------------

    def _place(self):
        """A row list of (resistor index, section) or None, real columns only."""
        rows = self.rows
        order = sorted(range(rows), key=lambda row: (abs(2 * row - (rows - 1)), row))
        shares = {}
        for index, resistor in enumerate(self.resistors):
            for section, count in (("fixed", resistor.segments),
                                   ("trim", resistor.trim)):
                base, extra = divmod(count, rows)
                share = [base] * rows
                for row in order[:extra]:
                    share[row] += 1
                shares[index, section] = share

        layout = []
        for row in range(rows):
            centre = []
            for index in range(len(self.resistors)):
                centre += [(index, "trim")] * shares[index, "trim"][row]
            left, right = [], []
            for index in range(len(self.resistors)):
                count = shares[index, "fixed"][row]
                more = (count + 1) // 2 if row % 2 == 0 else count // 2
                left = [(index, "fixed")] * more + left
                right = right + [(index, "fixed")] * (count - more)
            layout.append(left + centre + right)

        width = max(len(row) for row in layout)
        for row, cells in enumerate(layout):
            missing = width - len(cells)
            before = missing // 2 if row % 2 == 0 else (missing + 1) // 2
            layout[row] = [None] * before + cells + [None] * (missing - before)
        return layout

    def _chains(self):
        """For each resistor, its segments' (row, column) in chain order.

        Columns count from 1, because column 0 and the last hold the end
        dummies of a full row. Fixed runs go outside in on the left and
        inside out on the right, and the rows alternate direction, so the
        joints between runs stay short; the trim runs snake through the
        centre.
        """
        chains = []
        for index in range(len(self.resistors)):
            chain = []
            for section in ("fixed", "trim"):
                for row, cells in enumerate(self.layout):
                    columns = [column + 1 for column, cell in enumerate(cells)
                               if cell == (index, section)]
                    middle = (len(cells) + 1) / 2
                    if section == "trim":
                        runs = [columns]
                    else:
                        runs = [[c for c in columns if c < middle],
                                [c for c in columns if c >= middle]]
                    if row % 2:
                        runs = [list(reversed(run)) for run in reversed(runs)]
                    for run in runs:
                        chain += [(row, column) for column in run]
            chains.append(chain)
        return chains

    # ------------------------------------------------------------------------
    # Heads, joints and tracks
    # ------------------------------------------------------------------------

    @staticmethod
    def _sides(chain, first):
        """Entry side of every segment ('b' or 't'), the first one given."""
        sides = [first]
        for (row, _), (next_row, _) in zip(chain, chain[1:]):
            exit_side = "t" if sides[-1] == "b" else "b"
            channel = row + (exit_side == "t")
            if channel == next_row:
                sides.append("b")
            elif channel == next_row + 1:
                sides.append("t")
            else:
                sides.append("b" if next_row > row else "t")
        return sides

    def _joints(self):
        """Heads of every node: {net: [(row, column, side), ...]}."""
        heads = {}
        for resistor, chain in zip(self.resistors, self.chains):
            nodes = resistor.nodes()
            best = None
            for first in ("b", "t"):
                sides = self._sides(chain, first)
                links = sum(1 for k in range(1, len(chain))
                            if _channel(chain[k - 1], _other(sides[k - 1]))
                            != _channel(chain[k], sides[k]))
                if best is None or links < best[0]:
                    best = (links, sides)
            sides = best[1]
            for k, (row, column) in enumerate(chain):
                heads.setdefault(nodes[k], []).append((row, column, sides[k]))
                heads.setdefault(nodes[k + 1], []).append(
                    (row, column, _other(sides[k])))
        return heads

    def _routes(self):
        """Jumpers, stubs and the track nets of every channel."""
        heads = self._joints()
        ports = set(self.ports)
        jumpers, stubs, lanes = [], {}, []
        for net, places in heads.items():
            if len(places) == 2:
                (r0, c0, s0), (r1, c1, s1) = places
                if r0 == r1 and s0 == s1 and abs(c0 - c1) == 1:
                    jumpers.append((r0, min(c0, c1), s0))
                    if net in ports:
                        stubs.setdefault(net, {})[_channel((r0, c0), s0)] = \
                            [[(c0, s0), (c1, s1)]]
                    continue
            for row, column, side in places:
                channel = _channel((row, column), side)
                stubs.setdefault(net, {}).setdefault(channel, []).append(
                    [(column, side)])
            if len(stubs[net]) > 1 and net != self.ground:
                lanes.append(net)
        return jumpers, stubs, lanes

    def _tracks(self, stubs):
        """Stub columns and track order of every channel.

        A stub leaves a head facing the channel from below ('t' side) or
        above ('b' side). Where one column has stubs from both sides, the
        track of the stub from below must lie lower. A jumpered net may stub
        from either of its two heads, and takes the one that avoids a shared
        column.
        """
        channels = {}
        for net, by_channel in stubs.items():
            for channel, choices in by_channel.items():
                channels.setdefault(channel, {})[net] = choices

        order, chosen = {}, {}
        for channel, nets in channels.items():
            taken = {"t": set(), "b": set()}
            picks = {}
            for net, choices in nets.items():
                for options in choices:
                    if len(options) == 1:
                        column, side = options[0]
                        taken[side].add(column)
                        picks.setdefault((net, ""), []).append((column, side))
            for net, choices in nets.items():
                for options in choices:
                    if len(options) > 1:
                        free = [(c, s) for c, s in options
                                if c not in taken[_other(s)]]
                        column, side = (free or options)[0]
                        taken[side].add(column)
                        picks.setdefault((net, ""), []).append((column, side))
            try:
                order[channel] = self._sort(channel, picks)
            except ArrayError:
                picks = self._split(picks)
                order[channel] = self._sort(channel, picks)
            chosen[channel] = picks
        return chosen, order

    @staticmethod
    def _split(picks):
        """Give every net with stubs from both sides two tracks, one for each
        side, to be joined by a lane; tracks of one side never cross."""
        parts = {}
        for (net, _), places in picks.items():
            sides = {side for _, side in places}
            for column, side in places:
                part = side if len(sides) > 1 else ""
                parts.setdefault((net, part), []).append((column, side))
        return parts

    def _sort(self, channel, picks):
        below, above = {}, {}
        for key, places in picks.items():
            for column, side in places:
                (below if side == "t" else above)[column] = key
        after = {key: set() for key in picks}
        for column, low in below.items():
            high = above.get(column)
            if high is not None and high != low:
                after[low].add(high)

        def rank(net):
            sides = {side for _, side in picks[net]}
            return (0 if sides == {"t"} else 2 if sides == {"b"} else 1,
                    min(column for column, _ in picks[net]), net)

        before = {net: 0 for net in picks}
        for low, highs in after.items():
            for high in highs:
                before[high] += 1
        ready = sorted((net for net, count in before.items() if count == 0),
                       key=rank)
        result = []
        while ready:
            net = ready.pop(0)
            result.append(net)
            for high in after[net]:
                before[high] -= 1
                if before[high] == 0:
                    ready.append(high)
            ready.sort(key=rank)
        if len(result) != len(picks):
            raise ArrayError(f"cell {self.name}: the stubs of channel {channel} "
                             f"cross, and no track order separates them")
        return result

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def draw(self):
        drawing = Drawing(self.name)
        jumpers, stubs, lanes = self._routes()
        chosen, order = self._tracks(stubs)
        split = {net for picks in chosen.values() for net, part in picks
                 if part and net != self.ground}
        lanes += [net for net in sorted(split) if net not in lanes]
        pins = {}
        for channel in sorted(chosen):
            for key in order[channel]:
                if key[0] in self.ports and key[0] != self.ground:
                    pins.setdefault(key[0], (channel, key))
        segment = self.segment
        rows, columns = self.rows, self.columns
        inset = (TAP_WIDTH - STRAP_WIDTH) // 2

        # columns and lanes
        first = TAP_WIDTH + EDGE + HALF
        xs = [first + k * PITCH for k in range(columns + 2)]
        lane_x = {net: xs[-1] + HALF + LANE_FIRST + LANE // 2 + k * LANE_PITCH
                  for k, net in enumerate(lanes)}
        right = xs[-1] + HALF + EDGE
        if lanes:
            right = max(right, max(lane_x.values()) + LANE // 2 + LANE_TO_RING)
        x1 = right + TAP_WIDTH

        # rows and channels: channel k below row k, channel rows above the last
        bodies, track_y = [], {}
        floor = TAP_WIDTH
        for channel in range(rows + 1):
            nets = order.get(channel, [])
            track_y[channel] = {key: floor + PAD_TO_TRACK + k * TRACK_PITCH
                                for k, key in enumerate(nets)}
            span = 2 * PAD_TO_TRACK + (len(nets) - 1) * TRACK_PITCH if nets else 0
            outer = channel in (0, rows)
            gap = max(PAD_TO_TAP if outer else CHANNEL_MIN, span)
            if channel < rows:
                bodies.append(floor + gap + SLOT_LENGTH)
                floor = bodies[-1] + segment.l + SLOT_LENGTH
        y1 = floor + gap + TAP_WIDTH
        self.box = (-(PIN_GAP + PIN_LENGTH), 0, x1, y1)

        # ring, implants
        guard_ring(drawing, "p", 0, 0, x1, y1)
        self.record["ring"] = {"tap": "p", "net": self.ground,
                               "box_um": [0, 0, x1 / 1000, y1 / 1000]}
        poly = (xs[0] - HALF, bodies[0] - HEAD, xs[-1] + HALF,
                bodies[-1] + segment.l + HEAD)
        for layer, over in (("urpm", rule("urpm_over_xhigh")),
                            ("psdm", rule("psdm_over_xhigh")),
                            ("npc", rule("npc_over_xhigh"))):
            drawing.box(layer, poly[0] - over, poly[1] - over, poly[2] + over,
                        poly[3] + over)

        # segments and row-end dummies
        pads, ends = {}, []
        for row, body in enumerate(bodies):
            cells = self.layout[row]
            before = _leading_none(cells)
            after = _leading_none(list(reversed(cells)))
            if before + after < cells.count(None):
                raise ArrayError(f"cell {self.name}: row {row} has a filler "
                                 f"between its segments, which the array "
                                 f"cannot strap")
            ends.append((before, columns + 1 - after))
            for slot in range(before, columns + 2 - after):
                pads[row, slot] = segment.draw(drawing, xs[slot], body)
                if slot in ends[-1]:
                    self._dummy({"row": row + 1, "column": slot,
                                 "x_um": xs[slot] / 1000,
                                 "y_um": (body + segment.l / 2) / 1000})
        self._add_segments(bodies, xs)

        # dummy straps to the ring sides
        for row, (start, stop) in enumerate(ends):
            for y0, y1_ in (pads[row, start].bottom, pads[row, start].top):
                drawing.box("met1", inset, y0, xs[start] + HALF, y1_)
                drawing.box("met1", xs[stop] - HALF, y0, x1 - inset, y1_)

        # jumpers between neighbouring heads of one run
        for row, column, side in jumpers:
            heads = pads[row, column]
            y0, y1_ = heads.top if side == "t" else heads.bottom
            drawing.box("met1", xs[column] - HALF, y0, xs[column + 1] + HALF, y1_)

        # stubs and tracks
        for channel, picks in chosen.items():
            for key, places in picks.items():
                net = key[0]
                y = track_y[channel][key]
                reach = []
                for column, side in places:
                    x = xs[column]
                    if side == "t":
                        pad = pads[channel - 1, column].top
                        drawing.box("met1", x - STUB // 2, pad[1] - 10,
                                    x + STUB // 2, y + LANDING)
                    else:
                        pad = pads[channel, column].bottom
                        drawing.box("met1", x - STUB // 2, y - LANDING,
                                    x + STUB // 2, pad[0] + 10)
                    drawing.box("via", x - 75, y - 75, x + 75, y + 75)
                    reach.append(x)
                low, high = min(reach) - LANDING, max(reach) + LANDING
                if net in lane_x:
                    high = max(high, lane_x[net] + VIA2_END)
                    drawing.box("via2", lane_x[net] - 100, y - 100,
                                lane_x[net] + 100, y + 100)
                    drawing.box("met3", lane_x[net] - 165, y - 165,
                                lane_x[net] + 165, y + 165)
                if net == self.ground:
                    strap = inset + STRAP_WIDTH // 2
                    low = strap - LANDING
                    drawing.box("via", strap - 75, y - 75, strap + 75, y + 75)
                    drawing.box("met1", strap - LANDING, y - LANDING,
                                strap + LANDING, y + LANDING)
                elif pins.get(net) == (channel, key):
                    low = -(PIN_GAP + PIN_LENGTH)
                    drawing.pin("met2", net, low, y - TRACK // 2, -PIN_GAP,
                                y + TRACK // 2)
                    self.record["taps"].append(
                        {"net": net, "x_um": low / 1000, "y_um": y / 1000})
                drawing.box("met2", low, y - TRACK // 2, high, y + TRACK // 2)

        # lanes
        for net, x in lane_x.items():
            ys = [track_y[channel][key] for channel in chosen
                  for key in chosen[channel] if key[0] == net]
            drawing.box("met3", x - LANE // 2, min(ys) - 165, x + LANE // 2,
                        max(ys) + 165)

        drawing.pin("met1", self.ground, inset, y1 - TAP_WIDTH + inset,
                    inset + 2000, y1 - inset)
        self._centroids()
        return drawing

    # ------------------------------------------------------------------------
    # Circuit and record
    # ------------------------------------------------------------------------

    def _add_segments(self, bodies, xs):
        segment = self.segment
        for resistor, chain in zip(self.resistors, self.chains):
            nodes = resistor.nodes()
            for k, (row, column) in enumerate(chain):
                name = f"{resistor.name}_s{k}"
                self.circuit.resistor(name, XHIGH, r0=nodes[k], r1=nodes[k + 1],
                                      b=self.ground, l=segment.l_um,
                                      group=resistor.name)
                self.record["segments"].append({
                    "name": name, "resistor": resistor.name, "index": k,
                    "section": "trim" if k >= resistor.segments else "fixed",
                    "row": row + 1, "column": column,
                    "x_um": xs[column] / 1000,
                    "y_um": (bodies[row] + segment.l / 2) / 1000})

    def _dummy(self, where):
        name = f"dummy_{len(self.record['dummies'])}"
        ground = self.ground
        self.circuit.resistor(name, XHIGH, r0=ground, r1=ground, b=ground,
                              l=self.segment.l_um, group="dummy")
        self.record["dummies"].append({"name": name, **where})

    def _centroids(self):
        centres = {}
        for resistor in self.resistors:
            places = [(s["x_um"], s["y_um"]) for s in self.record["segments"]
                      if s["resistor"] == resistor.name]
            centres[resistor.name] = [round(sum(p[0] for p in places) / len(places), 4),
                                      round(sum(p[1] for p in places) / len(places), 4)]
        self.record["centroids_um"] = centres
        pitch = PITCH / 1000
        names = list(centres)
        for a in range(len(names)):
            for b in range(a + 1, len(names)):
                dx = abs(centres[names[a]][0] - centres[names[b]][0])
                dy = abs(centres[names[a]][1] - centres[names[b]][1])
                if dx > pitch or dy > pitch:
                    raise ArrayError(
                        f"cell {self.name}: the centroids of {names[a]} and "
                        f"{names[b]} differ by {dx:.3f} um in x and {dy:.3f} um "
                        f"in y, more than one segment pitch of {pitch:g} um")


def _leading_none(cells):
    count = 0
    for cell in cells:
        if cell is not None:
            break
        count += 1
    return count


def _other(side):
    return "t" if side == "b" else "b"


def _channel(place, side):
    row = place[0]
    return row + (1 if side == "t" else 0)
