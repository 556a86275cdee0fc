# ----------------------------------------------------------------------------
# floorplan.py: vref cell rows, capacitor cover and bounding box
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass, field

from daptile.arrays import mim_array, mos_array
from daptile.arrays.mim_array import MimArray
from daptile.arrays.mos_array import ArrayDevice, MosArray
from daptile.arrays.resistor_array import Resistor, ResistorArray
from daptile.primitives import mim
from daptile.primitives.ring import STRAP_WIDTH, TAP_WIDTH
from daptile.tech import sky130
from daptile.tech.sky130 import PIN_PURPOSE, rule
from blocks.vref import cells as vref_cells
from blocks.vref import circuit as block

LIMIT_UM2 = 40000.0              # area of the specification
REFUSAL_UM2 = 34000.0            # 15 % margin below it

# ----------------------------------------------------------------------------
# Rows, channels and rails
# ----------------------------------------------------------------------------

# Cells in each row from left to right. In the middle row, which has a
# channel on each side, an entry may be a pair [lower, upper]: the lower cell
# faces the lower channel and the upper cell the upper one. The trim
# switches stand against the tap side of the resistor array, which brings
# its taps out on its left. The cascodes stand in the middle row between the
# devices that they cascode, the PMOS ones facing the mirror's channel and
# the NMOS ones the core's, because the bottom row is the widest without them.
# The buffer's zero resistor stands beside the buffer's load, next to out1,
# because the top row is the narrowest with the load drawn at 5 um gates.
ROWS = {
    "top":    ["vref_mirror", "vref_pload", "vref_zero"],
    "middle": ["vref_trim", "vref_res", "vref_start",
               ["vref_ncasc", "vref_pcasc"], ["vref_nbias", "vref_pbias"]],
    "bottom": ["vref_core", "vref_sink", "vref_pair"],
}
ROW_ORDER = ["top", "middle", "bottom"]
CHANNEL_OF = {"up": "upper", "down": "lower"}

# A lone middle-row cell faces the upper channel unless named here. The
# resistor array's ends go to the core, the pair and mnout below it.
FACING = {"vref_res": "down"}

# Capacitors that match nothing, and the cells that they stand over.
CAPACITORS = {
    "vref_cc":  ["vref_pair", "vref_sink"],
    "vref_cst": ["vref_start"],
}

# The trim inputs enter the trim cell at the block's left edge, and the taps
# of the resistor array run straight to the trim cell beside it, so neither
# takes a spine. Every other block port reaches the edge along a channel.
EDGE_PORTS = ["vref", "ibp0", "ibp1", "ibn0", "ibn1"]

# A spine is wide enough for a via3 landing, and the spines keep the met3
# space from each other and from the pin strips beside the channel.
SPINE_UM = (rule("via3") + 2 * rule("met3_over_via3")) / 1000
SPINE_PITCH_UM = SPINE_UM + rule("met3_space") / 1000
SPINE_EDGE_UM = SPINE_UM / 2 + rule("met3_space") / 1000
RAIL_UM = 2.5                    # a 2 um met1 rail 0.5 um outside the rings
CELL_GAP_UM = rule("nwell_space") / 1000   # between two cells of a row

# A cell with no drawing brings its pins out in a strip as deep as the one
# that the MOS array compiler draws: the pins above the ring and the bulk
# pin on the ring's strap.
ESTIMATE_STRIP_UM = (mos_array.PIN_GAP + mos_array.PIN_LENGTH + TAP_WIDTH
                     - (TAP_WIDTH - STRAP_WIDTH) // 2) / 1000


class FloorplanError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Cells that are not sized yet, from the floorplan table of the plan
# ----------------------------------------------------------------------------

# area (um2), contents, and the block nets at the cell's pins
ESTIMATES_UM2 = {
    "vref_trim":  (2500.0, "126 pass switches and six inverters",
                   ["vdd", "vss", "tap"]),
}


def bias_cascodes(sizes, kind):
    """The bias outputs' cascodes, at the core's cascode size until the bias
    outputs are sized."""
    if kind == "pmos":
        devices = [("mpcb0", "ibp0", "vpc", "pb0"), ("mpcb1", "ibp1", "vpc", "pb1")]
        return _array("vref_pbias", "pfet_01v8", _wl(sizes, "cascode", "pmos"),
                      "vdd", devices, (1, len(devices)))
    devices = [("mncs", "vns", "vnc", "ds"), ("mncb0", "ibn0", "vnc", "db0"),
               ("mncb1", "ibn1", "vnc", "db1")]
    return _array("vref_nbias", "nfet_01v8", _wl(sizes, "cascode", "nmos"),
                  "vss", devices, (1, len(devices)))


# estimates drawn by the compiler: maker and contents
DRAWN_ESTIMATES = {
    "vref_pbias": (lambda sizes: bias_cascodes(sizes, "pmos"),
                   "PMOS cascodes of ibp0 and ibp1 at the core's cascode size"),
    "vref_nbias": (lambda sizes: bias_cascodes(sizes, "nmos"),
                   "NMOS cascodes of the sink diode, ibn0 and ibn1 at the core's "
                   "cascode size"),
}

# ----------------------------------------------------------------------------
# Candidate cells from the sizing record
# ----------------------------------------------------------------------------

# Matched candidate arrays drawn in a given number of columns, with as many
# rows as their pattern needs; any other takes the compiler's own grid. The
# sink is drawn tall, in few columns, so that the compensation capacitor
# stands over as much of it as the bottom row holds.
GRID_COLUMNS = {"vref_sink": 3}

# Rows of the zero resistor's segments: five keep it narrowest within the
# top row's height
ZERO_ROWS = 5


def _size(sizes, *keys):
    node = sizes
    for key in keys:
        if not isinstance(node, dict) or key not in node:
            raise FloorplanError(f"sizes: {'.'.join(keys)} is missing, so the "
                                 f"candidate device has no size")
        node = node[key]
    return node


def _positive(sizes, *keys):
    value = _size(sizes, *keys)
    if (isinstance(value, bool) or not isinstance(value, (int, float))
            or not math.isfinite(value) or value <= 0):
        raise FloorplanError(f"sizes: {'.'.join(keys)}={value!r} is not a "
                             f"positive number")
    return value


def _count(sizes, *keys):
    value = _size(sizes, *keys)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise FloorplanError(f"sizes: {'.'.join(keys)}={value!r} is not a "
                             f"whole number of devices")
    return value


def _wl(sizes, *keys):
    _size(sizes, *keys)
    return _positive(sizes, *keys, "w_um"), _positive(sizes, *keys, "l_um")


def _ports(bulk, devices):
    """The bulk, then every net of the devices in the order first met."""
    ports = [bulk]
    for device in devices:
        for net in (device.drain, device.gate, device.source):
            if net not in ports:
                ports.append(net)
    return ports


def _array(name, model, size, bulk, devices, grid):
    """An unmatched array with its ring, of one unit for each entry of
    devices (name, drain, gate, source); a name that repeats is one device
    of as many units. grid is (rows, columns)."""
    units = {}
    for device, drain, gate, source in devices:
        units.setdefault((device, drain, gate, source), 0)
        units[(device, drain, gate, source)] += 1
    members = [ArrayDevice(device, drain, gate, source, count)
               for (device, drain, gate, source), count in units.items()]
    try:
        return MosArray(name, model, size[0], size[1], members, bulk=bulk,
                        ports=_ports(bulk, members), rows=grid[0],
                        columns=grid[1], matched=False)
    except ValueError as error:
        raise FloorplanError(f"cell {name}: no drawing: {error}") from None


def _matched(name, model, size, bulk, devices, columns=None):
    """A matched array of ArrayDevices with its dummies and ring, in the
    compiler's grid, or in the given columns and the fewest rows whose
    common-centroid pattern and trunks fit."""
    ports = _ports(bulk, devices)
    if columns is None:
        grids = [(None, None)]
    else:
        total = sum(device.units for device in devices)
        grids = [(rows, columns) for rows in range(-(-total // columns), total + 1)]
    error = None
    for rows, across in grids:
        try:
            array = MosArray(name, model, size[0], size[1], devices, bulk=bulk,
                             ports=ports, rows=rows, columns=across)
            array.check_trunks()
        except ValueError as refusal:
            error = refusal
            continue
        return array
    raise FloorplanError(f"cell {name}: no drawing: {error}")


def _tallest(name, model, size, bulk, device):
    """An unmatched array of one ArrayDevice in the tallest grid whose trunks
    fit over its columns."""
    error = None
    for rows in range(device.units, 0, -1):
        try:
            array = MosArray(name, model, size[0], size[1], [device], bulk=bulk,
                             ports=_ports(bulk, [device]), rows=rows,
                             columns=-(-device.units // rows), matched=False)
            array.check_trunks()
        except ValueError as refusal:
            error = refusal
            continue
        return array
    raise FloorplanError(f"cell {name}: no drawing: {error}")


# The NMOS cascodes, nine units, are drawn in at most three rows, so that
# they stay within the middle row's height under the PMOS cascodes.
NCASC_ROWS = 3


def _grouped(cell, devices, most_rows=None):
    """Unmatched arrays of one unit a device, one for each model and size in
    the order first met, each in the tallest grid that holds its trunks,
    of at most most_rows rows where given. devices are (name, model, size,
    bulk, drain, gate, source)."""
    groups = {}
    for name, model, size, bulk, drain, gate, source in devices:
        groups.setdefault((model, size, bulk), []).append((name, drain, gate, source))
    arrays = []
    for index, ((model, size, bulk), members) in enumerate(groups.items()):
        name = f"{cell}_{index}" if len(groups) > 1 else cell

        # the tallest grid whose trunks fit over its columns
        count, error = len(members), None
        for rows in range(min(count, most_rows or count), 0, -1):
            array = _array(name, model, size, bulk, members, (rows, -(-count // rows)))
            try:
                array.check_trunks()
            except ValueError as refusal:
                error = refusal
                continue
            arrays.append(array)
            break
        else:
            raise FloorplanError(f"cell {name}: no drawing: {error}")
    return arrays


def _paired(arrays):
    """Arrays as columns of pairs [lower, upper], the last one alone if odd."""
    return [arrays[k:k + 2] for k in range(0, len(arrays), 2)]


def _zero(sizes):
    """The nulling resistor from out1 to cz: a resistor array of xhigh
    segments with its dummies and ring."""
    kind = _size(sizes, "buffer", "zero", "kind")
    if kind != "xhigh":
        raise FloorplanError(f"sizes: buffer.zero.kind={kind!r} is not xhigh")
    segments = _count(sizes, "buffer", "zero", "segments")
    length = _positive(sizes, "buffer", "zero", "segment_l_um")
    try:
        return ResistorArray("vref_zero", length,
                             [Resistor("rz", "out1", segments, end="cz")],
                             rows=min(ZERO_ROWS, segments), ground="vss")
    except ValueError as error:
        raise FloorplanError(f"cell vref_zero: no drawing: {error}") from None


def buffer_cells(sizes):
    """The buffer's arrays: the input pair, the PMOS load beside the output
    device, the sink array on vns and the zero element."""
    nmos, pmos = "nfet_01v8", "pfet_01v8"

    # vref_cc's own cell takes 10 pF when the record gives no value, so the
    # floorplan asks for it here
    _positive(sizes, "buffer", "cc_pf")
    units = {key: _count(sizes, "buffer", "units", key)
             for key in ("pair", "load", "output", "diode", "tail", "sink", "bias")}

    pair = [ArrayDevice("mnin1", "n1", "vref", "tail", units["pair"]),
            ArrayDevice("mnin2", "out1", "vr", "tail", units["pair"])]
    load = [ArrayDevice("mpl1", "n1", "n1", "vdd", units["load"]),
            ArrayDevice("mpl2", "out1", "n1", "vdd", units["load"])]
    output = ArrayDevice("mpout", "vref", "out1", "vdd", units["output"])

    # the sinks of ibn0 and ibn1 keep drains of their own until the bias
    # outputs are built, so that they hold their place in the pattern
    sink = [ArrayDevice("mnsd_vns", "ds", "vns", "vss", units["diode"]),
            ArrayDevice("mntail", "tail", "vns", "vss", units["tail"]),
            ArrayDevice("mnosk", "vref", "vns", "vss", units["sink"]),
            ArrayDevice("mnb0", "db0", "vns", "vss", units["bias"]),
            ArrayDevice("mnb1", "db1", "vns", "vss", units["bias"])]

    return {
        "vref_pair":  [[_matched("vref_pair", nmos, _wl(sizes, "buffer", "pair"),
                                 "vss", pair, GRID_COLUMNS.get("vref_pair"))]],
        "vref_pload": [[_matched("vref_pload_0", pmos, _wl(sizes, "buffer", "load"),
                                 "vdd", load, GRID_COLUMNS.get("vref_pload"))],
                       [_tallest("vref_pload_1", pmos, _wl(sizes, "buffer", "output"),
                                 "vdd", output)]],
        "vref_sink":  [[_matched("vref_sink", nmos, _wl(sizes, "buffer", "sink"),
                                 "vss", sink, GRID_COLUMNS.get("vref_sink"))]],
        "vref_zero":  [[_zero(sizes)]],
    }


def candidates(sizes):
    """The arrays of every candidate cell, as columns from left to right of
    one array, or of two arrays [lower, upper] with the lower one facing down
    (middle row only).

    Devices of one model and size share an array, as tall as its trunks
    allow, so that the long devices (20 um gates) keep the cell narrow.
    """
    nmos, pmos = "nfet_01v8", "pfet_01v8"
    stack = _size(sizes, "startup", "stack", "count")
    if isinstance(stack, bool) or not isinstance(stack, int) or stack < 1:
        raise FloorplanError(f"sizes: startup.stack.count={stack!r} is not a "
                             f"whole number of devices")
    chain = ["vdd"] + [f"su_{k}" for k in range(1, stack)] + ["nst"]
    unit = _wl(sizes, "unit", "nfet")
    pcas = _wl(sizes, "cascode", "pmos")
    ncas = _wl(sizes, "cascode", "nmos")

    pcasc = [(name, pmos, pcas, "vdd", drain, "vpc", source)
             for name, drain, source in (("mpc1", "ng", "p1"), ("mpc2", "pg", "p2"),
                                         ("mpco", "tap", "po"), ("mpcn", "vnc", "pnc"),
                                         ("mpcs", "vns", "psf"))]
    ncasc = [("mnc1", nmos, ncas, "vss", "ng", "vnc", "d1")]
    ncasc += [("mnc2", nmos, ncas, "vss", "pg", "vnc", "d2")] * _size(sizes, "core", "k")

    # the start-up devices with the cascode-bias diodes of their own sizes
    start = [
        ("mnst",  nmos, _wl(sizes, "startup", "mnst"), "vss", "pg", "nst", "vss"),
        ("mnst2", nmos, _wl(sizes, "startup", "mnst2"), "vss", "vpc", "nst", "vss"),
        ("mnd",   nmos, _wl(sizes, "bias", "vnc_diode"), "vss", "vnc", "vnc", "vss"),
    ]
    start += [(f"mpu_{k}", pmos, _wl(sizes, "startup", "stack"), "vdd", chain[k + 1],
               "vnc", chain[k]) for k in range(stack)]
    start += [
        ("mpd",   pmos, _wl(sizes, "bias", "vpc_diode"), "vdd", "vpc", "vpc", "vdd"),
        ("mnsd",  nmos, unit, "vss", "nst", "ng", "vss"),
        ("mnv",   nmos, unit, "vss", "vpc", "ng", "vss"),
        ("mnout", nmos, _wl(sizes, "mnout"), "vss", "gout", "gout", "vss"),
    ]
    cst = _wl(sizes, "startup", "cst")
    try:
        kick_capacitor = MimArray("vref_cst", cst[0], cst[1], 1, 1, top="nst",
                                  bottom="vdd", matched=False)
    except ValueError as error:
        raise FloorplanError(f"cell vref_cst: no drawing: {error}") from None
    return {
        "vref_pcasc": [[array] for array in _grouped("vref_pcasc", pcasc)],
        "vref_ncasc": [[array] for array in _grouped("vref_ncasc", ncasc, NCASC_ROWS)],
        "vref_start": _paired(_grouped("vref_start", start)),
        "vref_cst":   [[kick_capacitor]],
        **buffer_cells(sizes),
    }


# ----------------------------------------------------------------------------
# Cells as drawn
# ----------------------------------------------------------------------------

@dataclass
class Cell:
    """One cell of a row, in um, in its own frame as placed. strips are its
    pin strips, and pins its groups of pins as (facing, block nets), facing
    "up" or "down" to the channel that the strip looks onto."""

    name: str
    row: str
    devices: str
    width: float
    height: float
    source: str
    strips: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    note: str = ""
    estimate_um2: float = 0.0     # an estimate's area, its width set by its row
    x: float = 0.0
    y: float = 0.0

    @property
    def area(self):
        return self.width * self.height


def _draw(array):
    """Width, height and pin strip (um) of one array, from its drawing, with
    its pins along the top."""
    try:
        drawing = array.draw()
    except FloorplanError:
        raise
    except ValueError as error:
        raise FloorplanError(f"cell {array.name}: no drawing: {error}") from None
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


def _turned(strip, height):
    """A strip of a box of the given height after the box is turned over."""
    s0, t0, s1, t1 = strip
    return (s0, height - t1, s1, height - t0)


def _columns_of_arrays(columns, facing):
    """Width, height, strips and pin groups of arrays in columns, each of one
    array facing the cell's way or of a pair [lower, upper] facing apart."""
    width, height, strips, pins = 0.0, 0.0, [], []
    for column in columns:
        if len(column) not in (1, 2) or (len(column) == 2 and facing != "both"):
            raise FloorplanError(f"cell {column[0].name}: a column of "
                                 f"{len(column)} arrays leaves one facing no "
                                 f"channel")
        # a lone array of a cell that faces both ways faces down
        if len(column) == 2:
            faces = ["down", "up"]
        else:
            faces = ["down" if facing == "both" else facing]
        y, right = 0.0, width
        for array, face in zip(column, faces):
            w, h, strip = _draw(array)
            if face == "down":
                strip = _turned(strip, h)
            strips.append((width + strip[0], y + strip[1], width + strip[2],
                           y + strip[3]))
            # the arrays here are drawn on block nets, so their ports are those
            pins.append((face, list(array.ports)))
            y += h + CELL_GAP_UM
            right = max(right, width + w)
        height = max(height, y - CELL_GAP_UM)
        width = right + CELL_GAP_UM
    return width - CELL_GAP_UM, height, strips, pins


def _devices(array):
    """The devices of an array and their unit counts, for the print."""
    counts = {}
    for device in array.circuit.devices:
        if device.group != "dummy":
            counts[device.group] = counts.get(device.group, 0) + 1
    return " ".join(name if count == 1 else f"{name}x{count}"
                    for name, count in counts.items())


# The resistor array's taps run straight to the trim cell beside it, so only
# its ends reach a channel: R1's top, and R2's bottom and top (V_R).
DRAWN_NETS = {"vref_res": ["vss", "r1top", "gout", "vr"]}


def cell(name, row, sizes, facing, found=None):
    """One cell of the floorplan, drawn, drawn as a candidate or estimated.
    facing is "up", "down" or, for a cell of arrays facing apart, "both"."""
    found = candidates(sizes) if found is None else found
    if name in vref_cells.CELLS:
        try:
            array = vref_cells.CELLS[name](sizes)
        except ValueError as error:
            raise FloorplanError(f"cell {name}: no drawing: {error}") from None
        width, height, strips, pins = _columns_of_arrays([[array]], facing)
        nets = DRAWN_NETS.get(name, array.ports)
        return Cell(name, row, _devices(array), width, height, "drawn", strips,
                    [(facing, list(nets))])
    if name in found:
        columns = found[name]
        width, height, strips, pins = _columns_of_arrays(columns, facing)
        devices = " ".join(_devices(array) for column in columns for array in column)
        return Cell(name, row, devices, width, height, "candidate", strips, pins)
    if name in DRAWN_ESTIMATES:
        make, note = DRAWN_ESTIMATES[name]
        array = make(sizes)
        width, height, strips, pins = _columns_of_arrays([[array]], facing)
        return Cell(name, row, _devices(array), width, height, "estimate",
                    strips, pins, note)
    if name in ESTIMATES_UM2:
        area, note, nets = ESTIMATES_UM2[name]
        return Cell(name, row, "", 0.0, 0.0, "estimate", [], [(facing, list(nets))],
                    note, area)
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
        try:
            array = vref_cells.CELLS[name](sizes)
        except ValueError as error:
            raise FloorplanError(f"cell {name}: no drawing: {error}") from None
    elif name in found:
        [[array]] = found[name]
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
    low, high = vref_cells.SIDES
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

            # capm.6 bounds the aspect of a unit both ways
            if l_max > 20 * w or w > 20 * l_max:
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
    spines: dict          # channel: nets
    width: float
    height: float
    capacitors: dict      # capacitor: (fF, {host: fF over it}, fF beside,
                          # hosts, [(unit w, unit l, rows, columns) a piece])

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


def channel(row, face):
    """The channel that a pin strip of a cell of a row looks onto."""
    if row == "top":
        return "upper"
    if row == "bottom":
        return "lower"
    return CHANNEL_OF[face]


def spines(cells):
    """The met3 spines of each channel, from the nets at the cells' pins.

    A net takes a spine in every channel that one of its pin groups looks
    onto, when it has pins in two groups or more or is a port at the block's
    edge. vdd is on its rail over the top row and vss on theirs under the
    bottom row; elsewhere each takes a spine like any net.
    """
    rails = {"top": "vdd", "bottom": "vss"}
    faced, groups = {}, {}
    for member in cells:
        for face, nets in member.pins:
            for net in dict.fromkeys(nets):
                if rails.get(member.row) == net:
                    continue
                faced.setdefault(net, [])
                where = channel(member.row, face)
                if where not in faced[net]:
                    faced[net].append(where)
                groups[net] = groups.get(net, 0) + 1
    result = {"upper": [], "lower": []}
    for net, channels in faced.items():
        if groups[net] >= 2 or net in EDGE_PORTS or net in ("vdd", "vss"):
            for where in channels:
                result[where].append(net)
    return result


def _entries(row, entries):
    """A row's entries as columns of (name, facing), lowest first."""
    columns = []
    for entry in entries:
        names = [entry] if isinstance(entry, str) else list(entry)
        if not names or not all(isinstance(name, str) for name in names):
            raise FloorplanError(f"floorplan: row {row} holds {entry!r}, not a "
                                 f"cell name or a pair of them")
        if len(names) == 2 and row == "middle":
            columns.append([(names[0], "down"), (names[1], "up")])
        elif len(names) == 1:
            face = {"top": "down", "bottom": "up"}.get(row, FACING.get(names[0], "up"))
            columns.append([(names[0], face)])
        else:
            raise FloorplanError(f"floorplan: row {row} holds {names}, but only "
                                 f"the middle row stacks a pair of cells, one "
                                 f"facing each channel")
    return columns


def _fit_or_split(array, cover, left, name, host):
    """The capacitor array itself where its box fits the cover and its
    capacitance is all that is left, else a piece compiled for the cover."""
    width, height = cover[2] - cover[0], cover[3] - cover[1]
    if array.capacitance_ff() <= left + 1e-6:
        w, h, _ = _draw(array)
        if w <= width + 1e-9 and h <= height + 1e-9:
            return array
    return _piece(f"{name}_over_{host}", width, height, left, array.top, array.bottom)


def plan(sizes, rows=None, capacitors=None):
    """Place the rows and capacitors, or raise FloorplanError naming the fault."""
    rows = ROWS if rows is None else rows
    capacitors = CAPACITORS if capacitors is None else capacitors
    if not isinstance(sizes, dict):
        raise FloorplanError(f"sizes: {type(sizes).__name__} is not a sizing record")
    for row in ROW_ORDER:
        if not rows.get(row):
            raise FloorplanError(f"floorplan: row {row} has no cells")
    unknown = sorted(set(rows) - set(ROW_ORDER))
    if unknown:
        raise FloorplanError(f"floorplan: rows {unknown} are not {ROW_ORDER}")

    found = candidates(sizes)
    placed = {}
    for row in ROW_ORDER:
        placed[row] = []
        for column in _entries(row, rows[row]):
            built = []
            for name, face in column:
                # a lone middle-row candidate of arrays facing apart faces both ways
                if (row == "middle" and len(column) == 1 and name in found
                        and any(len(arrays) == 2 for arrays in found[name])):
                    face = "both"
                built.append(cell(name, row, sizes, face, found))
            placed[row].append(built)

    # row heights from the drawings, estimates alone in a column at the
    # height of their row
    heights = {}
    for row, columns in placed.items():
        stacks = []
        for column in columns:
            if any(member.height == 0 for member in column):
                if len(column) > 1:
                    raise FloorplanError(f"floorplan: estimate {column[0].name} "
                                         f"must stand alone in its column of "
                                         f"row {row}")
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
                    face = member.pins[0][0]
                    strip = (0.0, member.height - ESTIMATE_STRIP_UM, member.width,
                             member.height)
                    member.strips = [strip if face != "down"
                                     else _turned(strip, member.height)]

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
        left, over, pieces = need, {}, []
        for host in hosts:
            cover = _cover(members[host])
            piece = None
            if cover is not None and left > 1e-6:
                piece = _fit_or_split(array, cover, left, name, host)
            held = 0.0 if piece is None else piece.capacitance_ff()
            over[host] = held
            left -= held
            if piece is not None:
                pieces.append(piece)
                capms += [((name, host, k), box) for k, box in
                          enumerate(_units(piece, cover[0], cover[1]))]
        beside = Cell(name, row, "", 0.0, 0.0, "candidate")
        if left > 1e-6:
            # clear of the channels above and below the row, as over a host
            keep = CAPM_TO_MET3_UM
            piece = _piece(f"{name}_beside", 10 * LIMIT_UM2 ** 0.5,
                           heights[row] - 2 * keep, left, array.top, array.bottom)
            if piece is None or piece.capacitance_ff() < left - 1e-6:
                raise FloorplanError(f"capacitor {name}: {left / 1000:.2f} pF "
                                     f"does not fit beside its hosts in the "
                                     f"{row} row")
            pieces.append(piece)
            beside.width, _, (s0, t0, s1, t1) = _draw(piece)
            beside.height = heights[row]
            beside.strips = [(s0, t0 + keep, s1, t1 + keep)]
            capms += [((name, name, k), box) for k, box in
                      enumerate(_units(piece, 0.0, keep))]
        if all(piece is array for piece in pieces):
            beside.source = "drawn" if name in vref_cells.CELLS else "candidate"
        beside.devices = (f"{need / 1000:.2f} pF in {len(pieces)} "
                          f"{'array' if len(pieces) == 1 else 'arrays'}, "
                          f"{(need - max(left, 0)) / 1000:.2f} pF over "
                          f"{' and '.join(hosts)}, {max(left, 0) / 1000:.2f} pF beside")
        last = max(where[host][1] for host in hosts)
        placed[row].insert(last + 1, [beside])
        placed_caps[name] = (need, over, max(left, 0.0), hosts,
                             [(piece.record["w_um"], piece.record["l_um"],
                               piece.rows, piece.columns) for piece in pieces])

    # channels from the nets at the pins, then y up the rows from the vss
    # rail and x along each row
    everything = [member for row in ROW_ORDER for column in placed[row]
                  for member in column]
    nets = spines(everything)
    gaps = {where: channel_height(found_nets) for where, found_nets in nets.items()}
    bottoms, y = {}, RAIL_UM
    for row, below in (("bottom", "lower"), ("middle", "upper"), ("top", None)):
        bottoms[row] = y
        y += heights[row] + (gaps[below] if below else 0.0)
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

    # every capm against the pin strips and the channels
    def placed_box(member, box):
        s0, t0, s1, t1 = box
        return (member.x + s0, member.y + t0, member.x + s1, member.y + t1)

    hosts_of = {member.name: member for member in everything}
    global_capms = []
    for (name, host, k), box in capms:
        label = f"{name} unit {k}" + (f" over {host}" if host != name else "")
        global_capms.append((label, placed_box(hosts_of[host], box)))
    strips = [(member.name, placed_box(member, strip))
              for member in everything for strip in member.strips]
    channel_boxes = []
    y = bottoms["bottom"] + heights["bottom"]
    channel_boxes.append(("the lower channel", (0.0, y, width, y + gaps["lower"])))
    y = bottoms["middle"] + heights["middle"]
    channel_boxes.append(("the upper channel", (0.0, y, width, y + gaps["upper"])))
    faults = keepout_faults(global_capms, met3=strips + channel_boxes, via2=strips,
                            strips=strips)
    if faults:
        raise FloorplanError("floorplan: " + "; ".join(faults))

    return Plan(everything, {row: (widths[row], heights[row]) for row in ROW_ORDER},
                gaps, nets, width, height, placed_caps)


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
    for where, height in plan_.channels.items():
        lines.append(f"channel {where}: {height:.2f} um, "
                     f"{len(plan_.spines[where])} met3 spines (estimate)")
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
        found = plan(vref_cells.load_sizes(args.sizes))
    except ValueError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1

    # a refused box is printed first, so that its rows can be compared
    print("\n".join(report(found)))
    try:
        check(found)
    except FloorplanError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
