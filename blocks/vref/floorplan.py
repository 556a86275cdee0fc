# ----------------------------------------------------------------------------
# floorplan.py: vref cell rows, capacitor cover and bounding box
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass, field

from daptile.arrays import mim_array
from daptile.arrays.mim_array import MimArray
from daptile.arrays.mos_array import ArrayDevice, MosArray
from daptile.primitives import mim
from daptile.tech import sky130
from daptile.tech.sky130 import PIN_PURPOSE, rule
from blocks.vref import cells as vref_cells

LIMIT_UM2 = 40000.0              # area of the specification
REFUSAL_UM2 = 34000.0            # 15 % margin below it

# ----------------------------------------------------------------------------
# Rows, channels and rails
# ----------------------------------------------------------------------------

# Cells in each row from left to right, a list being a column of cells
# stacked upward. The trim switches stand against the tap side of the
# resistor array, which brings its taps out on its left. The NMOS cascodes
# stand over the PMOS cascodes in the top row, where the mirror leaves room
# above them, because the bottom row is the widest without them.
ROWS = {
    "top":    ["vref_mirror", ["vref_pcasc", "vref_ncasc"], "vref_pload"],
    "middle": ["vref_trim", "vref_res", "vref_start"],
    "bottom": ["vref_core", "vref_sink", "vref_pair"],
}
ROW_ORDER = ["top", "middle", "bottom"]

# Capacitors that match nothing, and the cells that they stand over.
CAPACITORS = {
    "vref_cc":  ["vref_pair", "vref_sink"],
    "vref_cst": ["vref_start"],
}

# met3 spines of each channel, one a net that has pins on both sides of it
# or that joins cells of one row through it. The trim inputs enter the trim
# cell from the block's left edge and take no spine.
CHANNELS = {
    "upper": ["p1", "p2", "po", "pnc", "pb0", "pb1", "psf", "ng", "pg", "vpc",
              "vnc", "tap", "ibp0", "ibp1", "ibn0", "ibn1", "d1", "d2", "ds",
              "db0", "db1", "n1", "out1", "vref"],
    "lower": ["ng", "psf", "n1", "out1", "vref", "r1top", "vr", "gout", "d1",
              "d2", "ds", "db0", "db1", "tail"],
}

# A spine is wide enough for a via3 landing, and the spines keep the met3
# space from each other and from the pin strips beside the channel.
SPINE_UM = (rule("via3") + 2 * rule("met3_over_via3")) / 1000
SPINE_PITCH_UM = SPINE_UM + rule("met3_space") / 1000
SPINE_EDGE_UM = SPINE_UM / 2 + rule("met3_space") / 1000
RAIL_UM = 2.5                    # a 2 um met1 rail 0.5 um outside the rings
CELL_GAP_UM = rule("nwell_space") / 1000   # between two cells of a row

# A cell with no drawing brings its pins out in a strip of the depth that
# the MOS array compiler draws above its ring.
ESTIMATE_STRIP_UM = 0.7


class FloorplanError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Cells that are not drawn yet, from the floorplan table of the plan
# ----------------------------------------------------------------------------

ESTIMATES_UM2 = {
    "vref_pload": (1500.0, "buffer mirror load and output PMOS"),
    "vref_trim":  (2500.0, "126 pass switches and six inverters"),
    "vref_sink":  (2000.0, "sink diode, tail, output sink, ibn0 and ibn1 on vns"),
}


def buffer_pair():
    """The buffer pair of the floorplan table: 60/5 um as six 10/5 um units a device."""
    devices = [ArrayDevice("mnin1", "n1", "vr", "tail", 6),
               ArrayDevice("mnin2", "out1", "vref", "tail", 6)]
    return MosArray("vref_pair", "nfet_01v8", 10.0, 5.0, devices, bulk="vss",
                    ports=["vss", "vr", "vref", "n1", "out1", "tail"])


DRAWN_ESTIMATES = {"vref_pair": (buffer_pair, "buffer input pair, 60/5 um "
                                 "as six 10/5 um units a device")}

# ----------------------------------------------------------------------------
# Candidate cells from the sizing record
# ----------------------------------------------------------------------------


def _size(sizes, *keys):
    node = sizes
    for key in keys:
        if not isinstance(node, dict) or key not in node:
            raise FloorplanError(f"sizes: {'.'.join(keys)} is missing, so the "
                                 f"candidate device has no size")
        node = node[key]
    return node


def _wl(sizes, *keys):
    entry = _size(sizes, *keys)
    return _size(entry, "w_um"), _size(entry, "l_um")


def _array(name, model, size, bulk, devices, grid):
    """An unmatched array of one unit a device, with its row-end dummies and
    ring. devices are (name, drain, gate, source), grid (rows, columns)."""
    ports = [bulk]
    for _, drain, gate, source in devices:
        for net in (drain, gate, source):
            if net not in ports:
                ports.append(net)
    try:
        return MosArray(name, model, size[0], size[1],
                        [ArrayDevice(device, drain, gate, source, 1)
                         for device, drain, gate, source in devices],
                        bulk=bulk, ports=ports, rows=grid[0], columns=grid[1],
                        matched=False)
    except ValueError as error:
        raise FloorplanError(f"cell {name}: no drawing: {error}") from None


def candidates(sizes):
    """The arrays of every candidate cell, stacked upward in the cell.

    Devices of one size share an array. The grids are chosen to fit the
    rows: the long devices (20 um gates) one a row in one column, since each
    row end costs a dummy finger of the full gate length.
    """
    pcas = _wl(sizes, "cascode", "pmos")
    ncas = _wl(sizes, "cascode", "nmos")
    unit = _wl(sizes, "unit", "nfet")
    stack = _size(sizes, "startup", "stack", "count")
    if isinstance(stack, bool) or not isinstance(stack, int) or stack < 1:
        raise FloorplanError(f"sizes: startup.stack.count={stack!r} is not a "
                             f"whole number of devices")
    chain = ["vdd"] + [f"su_{k}" for k in range(1, stack)] + ["nst"]
    pull_up = _wl(sizes, "startup", "stack")
    long_p = _wl(sizes, "bias", "vpc_diode")
    long_n = _wl(sizes, "startup", "mnst")
    for key, size in (("startup.stack", pull_up), ("bias.vnc_diode",
                      _wl(sizes, "bias", "vnc_diode")),
                      ("startup.mnst2", _wl(sizes, "startup", "mnst2"))):
        if size != (long_p if key == "startup.stack" else long_n):
            raise FloorplanError(f"sizes: {key} is {size[0]:g}/{size[1]:g} um, "
                                 f"not the size of the long devices it shares "
                                 f"an array with")
    if _wl(sizes, "mnout") != unit:
        raise FloorplanError("sizes: mnout is not the unit size that it shares "
                             "an array with")

    # the bias outputs' cascodes take the core's cascode size
    pcasc = [(name, drain, "vpc", source) for name, drain, source in (
        ("mpc1", "ng", "p1"), ("mpc2", "pg", "p2"), ("mpco", "tap", "po"),
        ("mpcn", "vnc", "pnc"), ("mpcb0", "ibp0", "pb0"), ("mpcb1", "ibp1", "pb1"))]
    ncasc = [(name, drain, "vnc", source) for name, drain, source in (
        ("mnc1", "ngc", "d1"), ("mnc2", "pg", "d2"), ("mncs", "psf", "ds"),
        ("mncb0", "ibn0", "db0"), ("mncb1", "ibn1", "db1"))]
    pull = [(f"mpu_{k}", chain[k + 1], "vnc", chain[k]) for k in range(stack)]
    pull.append(("mpd", "vpc", "vpc", "vdd"))
    kick = [("mnst", "pg", "nst", "vss"), ("mnst2", "vpc", "nst", "vss"),
            ("mnd", "vnc", "vnc", "vss")]
    sense = [("mnsd", "nst", "ng", "vss"), ("mnv", "vpc", "ng", "vss"),
             ("mnout", "gout", "gout", "vss")]
    cst = _wl(sizes, "startup", "cst")
    try:
        capacitor = MimArray("vref_cst", cst[0], cst[1], 1, 1, top="nst",
                             bottom="vdd", matched=False)
    except ValueError as error:
        raise FloorplanError(f"cell vref_cst: no drawing: {error}") from None
    return {
        "vref_pcasc": [_array("vref_pcasc", "pfet_01v8", pcas, "vdd", pcasc,
                              (2, len(pcasc) // 2))],
        "vref_ncasc": [_array("vref_ncasc", "nfet_01v8", ncas, "vss", ncasc,
                              (1, len(ncasc)))],
        "vref_start": [
            _array("vref_start_sense", "nfet_01v8", unit, "vss", sense, (1, len(sense))),
            _array("vref_start_kick", "nfet_01v8", long_n, "vss", kick, (len(kick), 1)),
            _array("vref_start_pull", "pfet_01v8", long_p, "vdd", pull, (len(pull), 1)),
        ],
        "vref_cst": [capacitor],
    }


# ----------------------------------------------------------------------------
# Cells as drawn
# ----------------------------------------------------------------------------

@dataclass
class Cell:
    """One cell of a row, in um. strips are its pin strips, in its own frame
    with the channel side up."""

    name: str
    row: str
    devices: str
    width: float
    height: float
    source: str
    strips: list = field(default_factory=list)
    note: str = ""
    estimate_um2: float = 0.0     # an estimate's area, its width set by its row
    x: float = 0.0
    y: float = 0.0

    @property
    def area(self):
        return self.width * self.height


def _draw(array):
    """Width, height and pin strip (um) of one array, from its drawing."""
    drawing = array.draw()
    x0, y0, x1, y1 = drawing.bbox()
    pins = []
    for metal in sky130.METALS:
        index = drawing.layout.find_layer(sky130.LAYERS[metal][0], PIN_PURPOSE)
        if index is None:
            continue
        for shape in drawing.cell.shapes(index).each():
            if shape.is_box():
                box = shape.box
                pins.append((box.left, box.bottom, box.right, box.top))
    if not pins:
        raise FloorplanError(f"cell {array.name}: the drawing has no pin")
    strip = (min(p[0] for p in pins), min(p[1] for p in pins),
             max(p[2] for p in pins), max(p[3] for p in pins))
    return ((x1 - x0) / 1000, (y1 - y0) / 1000,
            tuple(round((value - origin) / 1000, 3)
                  for value, origin in zip(strip, (x0, y0, x0, y0))))


def _stacked(arrays):
    """Arrays of one cell stacked upward in the order given, left aligned."""
    measured = []
    for array in arrays:
        try:
            measured.append(_draw(array))
        except FloorplanError:
            raise
        except ValueError as error:
            raise FloorplanError(f"cell {array.name}: no drawing: {error}") from None
    width = max(w for w, _, _ in measured)
    strips, y = [], 0.0
    for w, h, (s0, t0, s1, t1) in measured:
        strips.append((s0, y + t0, s1, y + t1))
        y += h + CELL_GAP_UM
    return width, y - CELL_GAP_UM, strips


def _devices(array):
    """The devices of an array and their unit counts, for the print."""
    counts = {}
    for device in array.circuit.devices:
        if device.group != "dummy":
            counts[device.group] = counts.get(device.group, 0) + 1
    return " ".join(name if count == 1 else f"{name}x{count}"
                    for name, count in counts.items())


def cell(name, row, sizes, found=None):
    """One cell of the floorplan, drawn, drawn as a candidate or estimated."""
    found = candidates(sizes) if found is None else found
    if name in vref_cells.CELLS:
        try:
            array = vref_cells.CELLS[name](sizes)
        except ValueError as error:
            raise FloorplanError(f"cell {name}: no drawing: {error}") from None
        width, height, strips = _stacked([array])
        return Cell(name, row, _devices(array), width, height, "drawn", strips)
    if name in found:
        arrays = found[name]
        width, height, strips = _stacked(arrays)
        devices = " ".join(_devices(array) for array in arrays)
        return Cell(name, row, devices, width, height, "candidate", strips)
    if name in DRAWN_ESTIMATES:
        make, note = DRAWN_ESTIMATES[name]
        array = make()
        width, height, strips = _stacked([array])
        return Cell(name, row, _devices(array), width, height, "estimate",
                    strips, note)
    if name in ESTIMATES_UM2:
        area, note = ESTIMATES_UM2[name]
        return Cell(name, row, "", 0.0, 0.0, "estimate", [], note, area)
    raise FloorplanError(f"floorplan: cell {name} is neither drawn, nor a "
                         f"candidate of the sizing record, nor an estimate")


# ----------------------------------------------------------------------------
# Capacitors over their cells
# ----------------------------------------------------------------------------

PLATE_UM = rule("met3_over_capm") / 1000
CAPM_TO_MET3_UM = rule("capm_to_met3") / 1000
CAPM_TO_VIA2_UM = rule("capm_to_via2") / 1000
PLATE_GAP_UM = mim_array.PLATE_GAP / 1000
MIM_BELOW_UM = (mim_array.PIN_LENGTH + mim_array.CAPM_TO_MET3) / 1000


def _capacitor(name, sizes, found):
    """The drawn capacitor, which gives the capacitance and the nets."""
    if name in vref_cells.CELLS:
        array = vref_cells.CELLS[name](sizes)
    elif name in found:
        [array] = found[name]
    else:
        raise FloorplanError(f"floorplan: capacitor {name} is neither drawn nor "
                             f"a candidate of the sizing record")
    if array.record.get("matched", True):
        raise FloorplanError(f"capacitor {name} is matched, so it keeps its "
                             f"ring and cannot stand over a cell")
    return array


def _cover(host):
    """The largest box of a host cell, in its own frame, that keeps every
    capm of a capacitor over it clear of the keep-outs of its pin strips and
    of the channels beside its row."""
    # the box bounds the met3 plates, whose capm lies PLATE_UM inside them
    keep = max(CAPM_TO_MET3_UM, CAPM_TO_VIA2_UM) - PLATE_UM

    # the channels above and below the row hold met3 spines
    boxes = [(0.0, keep, host.width, host.height - keep)]
    for s0, t0, s1, t1 in host.strips:
        s0, t0, s1, t1 = s0 - keep, t0 - keep, s1 + keep, t1 + keep
        pieces = []
        for x0, y0, x1, y1 in boxes:
            if s1 <= x0 or s0 >= x1 or t1 <= y0 or t0 >= y1:
                pieces.append((x0, y0, x1, y1))
                continue
            pieces += [(x0, y0, x1, min(y1, t0)), (x0, max(y0, t1), x1, y1),
                       (x0, y0, min(x1, s0), y1), (max(x0, s1), y0, x1, y1)]
        boxes = [box for box in pieces if box[2] > box[0] and box[3] > box[1]]
    if not boxes:
        return None
    return max(boxes, key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))


def _down(um):
    return sky130.snap_down(round(um * 1000, 3)) / 1000


def _up(um):
    return -sky130.snap_down(-round(um * 1000, 3)) / 1000


def _piece(name, width, height, need, top, bottom):
    """The unmatched capacitor array that fits a box of width by height um,
    drawn by the compiler: the narrowest that holds need fF, or the one that
    holds the most when none does. None when no unit fits."""
    plate, gap = PLATE_UM, PLATE_GAP_UM
    low, high = _sides()
    best = None
    for columns in range(1, 41):
        for rows in range(1, 41):
            w_max = _down(min(high, (width - 2 * plate - (columns - 1) * gap) / columns))
            l_max = _down(min(high, (height - MIM_BELOW_UM - plate
                                     - (rows - 1) * gap) / rows))
            if w_max < low or l_max < low:
                continue
            share = need / (rows * columns)
            side_l = l_max + mim.SIDE_BIAS_UM
            per_w = mim.AREA_FF_PER_UM2 * side_l + 2 * mim.PERIMETER_FF_PER_UM
            w = _up((share - 2 * mim.PERIMETER_FF_PER_UM * side_l) / per_w
                    - mim.SIDE_BIAS_UM)
            w = min(max(w, low, l_max / 20), w_max)
            if w > w_max or l_max > 20 * w:
                continue
            held = rows * columns * mim.capacitance_ff(w, l_max)
            span = 2 * plate + columns * w + (columns - 1) * gap
            key = (held < need - 1e-6, -held if held < need - 1e-6 else span,
                   rows * columns)
            if best is None or key < best[0]:
                best = (key, w, l_max, rows, columns)
    if best is None:
        return None
    _, w, l, rows, columns = best
    return MimArray(name, w, l, rows, columns, top=top, bottom=bottom,
                    matched=False)


def _sides():
    return tuple(sky130.PASSIVE_MODELS[mim.MODEL]["w"])


def _units(array, x, y):
    """capm boxes (um) of an array whose lower left corner is at (x, y)."""
    w, l = array.record["w_um"], array.record["l_um"]
    return [(x + unit["x_um"] - w / 2, y + unit["y_um"] - l / 2,
             x + unit["x_um"] + w / 2, y + unit["y_um"] + l / 2)
            for unit in array.record["units"]]


def _gap(box, other):
    """Distance between two boxes, negative when they overlap."""
    dx = max(other[0] - box[2], box[0] - other[2])
    dy = max(other[1] - box[3], box[1] - other[3])
    if dx < 0 and dy < 0:
        return max(dx, dy)
    return math.hypot(max(dx, 0.0), max(dy, 0.0))


def keepout_faults(capms, met3=(), via2=(), strips=()):
    """Every capm box that breaks a keep-out of the plan, as messages.

    capms, met3, via2 and strips are (label, box) pairs in um. Unrelated met3
    keeps capm.11, via2 keeps capm.8, and no pin strip lies under a capm.
    """
    faults = []
    for label, capm in capms:
        for rule_name, limit, shapes in (
                ("capm.11 (met3)", CAPM_TO_MET3_UM, met3),
                ("capm.8 (via2)", CAPM_TO_VIA2_UM, via2)):
            for other, box in shapes:
                gap = _gap(capm, box)
                if gap < limit - 1e-9:
                    faults.append(f"{label}: {gap:.3f} um from {other}, "
                                  f"under the {limit:g} um of {rule_name}")
        for other, box in strips:
            if _gap(capm, box) < 0:
                faults.append(f"{label}: over the pin strip of {other}")
    return faults


# ----------------------------------------------------------------------------
# Floorplan and its bounding box
# ----------------------------------------------------------------------------

@dataclass
class Plan:
    cells: list
    rows: dict            # row: (width, height)
    channels: dict        # channel: height
    width: float
    height: float
    capacitors: dict      # capacitor: (fF, {host: fF over it}, fF beside, hosts)

    @property
    def area(self):
        return self.width * self.height

    @property
    def margin_pct(self):
        return 100 * (1 - self.area / LIMIT_UM2)

    def widest(self):
        """The widest row and its largest cell."""
        row = max(ROW_ORDER, key=lambda name: self.rows[name][0])
        largest = max((cell for cell in self.cells if cell.row == row),
                      key=lambda cell: cell.area)
        return row, largest


def channel_height(nets):
    if not nets:
        raise FloorplanError("floorplan: a channel has no spine")
    return (len(nets) - 1) * SPINE_PITCH_UM + 2 * SPINE_EDGE_UM


def _flip(cell, box):
    """A box of a cell's own frame in the plan, the top row turned over so
    that its pin strips face the channel below it."""
    s0, t0, s1, t1 = box
    if cell.row == "top":
        return (cell.x + s0, cell.y + cell.height - t1, cell.x + s1,
                cell.y + cell.height - t0)
    return (cell.x + s0, cell.y + t0, cell.x + s1, cell.y + t1)


def _columns(row, entries):
    """A row's entries as columns, each a list of cell names stacked upward."""
    columns = []
    for entry in entries:
        names = [entry] if isinstance(entry, str) else list(entry)
        if not names or not all(isinstance(name, str) for name in names):
            raise FloorplanError(f"floorplan: row {row} holds {entry!r}, not a "
                                 f"cell name or a column of them")
        columns.append(names)
    return columns


def plan(sizes, rows=None, capacitors=None, channels=None):
    """Place the rows and capacitors, or raise FloorplanError naming the fault.

    A row is a list of entries from left to right, each a cell or a column
    of cells stacked upward.
    """
    rows = ROWS if rows is None else rows
    capacitors = CAPACITORS if capacitors is None else capacitors
    channels = CHANNELS if channels is None else channels
    if not isinstance(sizes, dict):
        raise FloorplanError(f"sizes: {type(sizes).__name__} is not a sizing record")
    for row in ROW_ORDER:
        if not rows.get(row):
            raise FloorplanError(f"floorplan: row {row} has no cells")
    unknown = sorted(set(rows) - set(ROW_ORDER))
    if unknown:
        raise FloorplanError(f"floorplan: rows {unknown} are not {ROW_ORDER}")

    found = candidates(sizes)
    placed = {row: [[cell(name, row, sizes, found) for name in column]
                    for column in _columns(row, rows[row])]
              for row in ROW_ORDER}

    # row heights from the drawings, estimates alone in a column at the
    # height of their row
    heights = {}
    for row, columns in placed.items():
        stacks = []
        for column in columns:
            if any(member.height == 0 for member in column):
                if len(column) > 1:
                    raise FloorplanError(f"floorplan: estimate "
                                         f"{column[0].name} must stand alone in "
                                         f"its column of row {row}")
                continue
            stacks.append(sum(member.height for member in column)
                          + (len(column) - 1) * CELL_GAP_UM)
        if not stacks:
            raise FloorplanError(f"floorplan: row {row} holds no drawn cell to "
                                 f"set its height")
        heights[row] = max(stacks)
        for column in columns:
            for member in column:
                if member.height == 0:
                    member.height = heights[row]
                    member.width = member.estimate_um2 / heights[row]
                    member.strips = [(0.0, member.height - ESTIMATE_STRIP_UM,
                                      member.width, member.height)]

    # capacitors over their hosts, the rest beside the last host
    capms, placed_caps = [], {}
    for name, hosts in capacitors.items():
        array = _capacitor(name, sizes, found)
        need = array.capacitance_ff()
        where = {member.name: (row, index)
                 for row, columns in placed.items()
                 for index, column in enumerate(columns) for member in column}
        missing = [host for host in hosts if host not in where]
        if missing:
            raise FloorplanError(f"capacitor {name}: host cells {missing} are "
                                 f"not in the floorplan")
        row = where[hosts[0]][0]
        if any(where[host][0] != row for host in hosts):
            raise FloorplanError(f"capacitor {name}: its host cells are not in "
                                 f"one row")
        members = {member.name: member for column in placed[row] for member in column}
        left, over = need, {}
        for host in hosts:
            cover = _cover(members[host])
            piece = None
            if cover is not None and left > 1e-6:
                piece = _piece(f"{name}_over_{host}", cover[2] - cover[0],
                               cover[3] - cover[1], left, array.top, array.bottom)
            held = 0.0 if piece is None else piece.capacitance_ff()
            over[host] = held
            left -= held
            if piece is not None:
                capms += [((name, host, k), box) for k, box in
                          enumerate(_units(piece, cover[0], cover[1]))]
        source = "drawn" if name in vref_cells.CELLS else "candidate"
        beside = Cell(name, row, "", 0.0, 0.0, source)
        if left > 1e-6:
            # clear of the channels above and below the row, as over a host
            keep = CAPM_TO_MET3_UM
            piece = _piece(f"{name}_beside", 10 * LIMIT_UM2 ** 0.5,
                           heights[row] - 2 * keep, left, array.top, array.bottom)
            if piece is None or piece.capacitance_ff() < left - 1e-6:
                raise FloorplanError(f"capacitor {name}: {left / 1000:.2f} pF "
                                     f"does not fit beside its hosts in the "
                                     f"{row} row")
            beside.width, _, (s0, t0, s1, t1) = _draw(piece)
            beside.height = heights[row]
            beside.strips = [(s0, t0 + keep, s1, t1 + keep)]
            capms += [((name, name, k), box) for k, box in
                      enumerate(_units(piece, 0.0, keep))]
        beside.devices = (f"{need / 1000:.2f} pF, {(need - max(left, 0)) / 1000:.2f} "
                          f"pF over {' and '.join(hosts)}, "
                          f"{max(left, 0) / 1000:.2f} pF beside")
        last = max(where[host][1] for host in hosts)
        placed[row].insert(last + 1, [beside])
        placed_caps[name] = (need, over, max(left, 0.0), hosts)

    # y up the rows from the vss rail, x along each row
    gaps = {"lower": channel_height(channels["lower"]),
            "upper": channel_height(channels["upper"])}
    bottoms, y = {}, RAIL_UM
    for row, channel in (("bottom", "lower"), ("middle", "upper"), ("top", None)):
        bottoms[row] = y
        y += heights[row] + (gaps[channel] if channel else 0.0)
    height = y + RAIL_UM
    widths = {}
    for row, columns in placed.items():
        x = 0.0
        for column in columns:
            width = max(member.width for member in column)
            up = bottoms[row]
            for member in column:
                member.x, member.y = x, up
                up += member.height + CELL_GAP_UM
            if width > 0:
                x += width + CELL_GAP_UM
        widths[row] = x - CELL_GAP_UM
    width = max(widths.values())

    # capm of the capacitors over their hosts, in the plan
    everything = [member for row in ROW_ORDER for column in placed[row]
                  for member in column]
    hosts_of = {member.name: member for member in everything}
    global_capms = []
    for (name, host, k), box in capms:
        label = f"{name} unit {k}" + (f" over {host}" if host != name else "")
        global_capms.append((label, _flip(hosts_of[host], box)))
    strips = [(member.name, _flip(member, strip))
              for member in everything for strip in member.strips]
    spines = []
    y = bottoms["bottom"] + heights["bottom"]
    spines.append(("the lower channel", (0.0, y, width, y + gaps["lower"])))
    y = bottoms["middle"] + heights["middle"]
    spines.append(("the upper channel", (0.0, y, width, y + gaps["upper"])))
    faults = keepout_faults(global_capms, met3=strips + spines, via2=strips,
                            strips=strips)
    if faults:
        raise FloorplanError("floorplan: " + "; ".join(faults))

    return Plan(everything, {row: (widths[row], heights[row]) for row in ROW_ORDER},
                gaps, width, height, placed_caps)


def check(plan_):
    """Refuse a plan whose bounding box passes the refusal, naming the widest
    row and its largest cell."""
    if plan_.area > REFUSAL_UM2:
        row, largest = plan_.widest()
        raise FloorplanError(
            f"area budget: the bounding box of {plan_.width:.2f} x "
            f"{plan_.height:.2f} um is {plan_.area:.0f} um2, past "
            f"{REFUSAL_UM2:.0f} um2 (15 % margin below {LIMIT_UM2:.0f} um2); "
            f"the widest row is {row} at {plan_.rows[row][0]:.2f} um, and its "
            f"largest cell {largest.name} ({largest.area:.0f} um2)")
    return plan_


# ----------------------------------------------------------------------------
# Print
# ----------------------------------------------------------------------------

COLUMNS = ["cell", "row", "devices", "width_um", "height_um", "area_um2", "source"]


def report(plan_):
    """The lines of make area: one a cell, each row's width, the box last."""
    table = [COLUMNS]
    for member in plan_.cells:
        devices = member.devices or member.note
        if member.source == "estimate" and member.devices:
            devices = f"{member.devices} ({member.note})"
        table.append([member.name, member.row, devices, f"{member.width:.2f}",
                      f"{member.height:.2f}", f"{member.area:.0f}", member.source])
    widths = [max(len(line[k]) for line in table) for k in range(len(COLUMNS))]
    lines = ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip()
             for line in table]
    for row in ROW_ORDER:
        width, height = plan_.rows[row]
        lines.append(f"row {row}: width {width:.2f} um, height {height:.2f} um")
    for channel, height in plan_.channels.items():
        lines.append(f"channel {channel}: {height:.2f} um, "
                     f"{len(CHANNELS[channel])} met3 spines (estimate)")
    lines.append(f"rails: vdd and vss, {RAIL_UM:g} um each (estimate)")
    lines.append(f"bounding box: {plan_.width:.2f} x {plan_.height:.2f} um, "
                 f"{plan_.area:.0f} um2, limit {LIMIT_UM2:.0f} um2, margin "
                 f"{plan_.margin_pct:.1f} %")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the vref floorplan")
    parser.add_argument("--sizes", default=vref_cells.SIZES)
    args = parser.parse_args(argv)
    try:
        sizes = vref_cells.load_sizes(args.sizes)
        lines = report(check(plan(sizes)))
    except ValueError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
