# ----------------------------------------------------------------------------
# test_arrays.py: vref array cells read back from their GDS and record
# ----------------------------------------------------------------------------

import json
import os

import klayout.db as kdb
import pytest

from blocks.arrays import cells as test_cells
from blocks.vref import cells
from daptile.arrays.mos_array import (COLUMN_GAP, TAP_TO_DIFF, ArrayDevice, ArrayError,
                                      MosArray, build)
from daptile.arrays.pattern import PatternError
from daptile.netlist import lvs_netlist
from daptile.primitives.mos import SizeError
from daptile.primitives.ring import TAP_WIDTH
from daptile.tech.sky130 import LAYERS, METALS, PIN_PURPOSE

SOURCE = "tests/test_arrays.py"
ROUTING = ("li1", "mcon", "met1", "via", "met2")


# ----------------------------------------------------------------------------
# Unmatched arrays of this test only
# ----------------------------------------------------------------------------

def cascodes():
    """Four cascodes of one unit, each on its own gate, source and drain."""
    devices = [ArrayDevice(f"mc{k}", f"d{k}", f"g{k}", f"s{k}", 1) for k in range(4)]
    ports = ["vss"] + [f"{kind}{k}" for k in range(4) for kind in "dgs"]
    return MosArray("arr_t_cascodes", "nfet_01v8", 2.0, 1.0, devices, bulk="vss",
                    ports=ports, rows=1, columns=4, matched=False)


def stack():
    """A series stack of four long PMOS devices, drain to source, on one gate."""
    nets = ["vdd", "n1", "n2", "n3", "out"]
    devices = [ArrayDevice(f"ms{k}", nets[k + 1], "vnc", nets[k], 1) for k in range(4)]
    return MosArray("arr_t_stack", "pfet_01v8", 0.42, 10.0, devices, bulk="vdd",
                    ports=nets + ["vnc"], matched=False)


def stack_of_fingers():
    """The stack again with units of three fingers, rows given."""
    nets = ["vss", "n1", "n2", "n3", "out"]
    devices = [ArrayDevice(f"ms{k}", nets[k + 1], f"g{k}", nets[k], 1) for k in range(4)]
    return MosArray("arr_t_stackf", "nfet_01v8", 1.0, 0.5, devices, bulk="vss",
                    ports=nets + [f"g{k}" for k in range(4)], rows=2, columns=2,
                    fingers=3, matched=False)


UNMATCHED = {"arr_t_cascodes": cascodes, "arr_t_stack": stack,
             "arr_t_stackf": stack_of_fingers}

# the MOS array cells; the resistor and MIM cells have tests of their own
FACTORIES = {name: make for table in (cells, test_cells)
             for name, make in table.CELLS.items()
             if isinstance(make(), MosArray)}
FACTORIES.update(UNMATCHED)
NAMES = list(FACTORIES)
# the test cells of the arrays sign-off that are unmatched, and the ones above
SIGNED_UNMATCHED = ["arr_p_stack", "arr_n_cascodes"]
UNMATCHED_NAMES = list(UNMATCHED) + SIGNED_UNMATCHED
MATCHED = [name for name in NAMES if name not in UNMATCHED_NAMES]
WIDE = [name for name in MATCHED if FACTORIES[name]().unit.fingers > 1]
NARROW = [name for name in MATCHED if FACTORIES[name]().unit.fingers == 1]


# ----------------------------------------------------------------------------
# Build in a scratch folder and read back
# ----------------------------------------------------------------------------

class Built:
    """One cell as built: its circuit, and its GDS and record read from disk."""

    def __init__(self, name, folder):
        self.folder = folder
        gds, netlist = folder / "gds", folder / "netlist"
        source = cells.SOURCE if name in cells.CELLS else test_cells.SOURCE
        if name in UNMATCHED:
            source = SOURCE
        build(FACTORIES[name](), str(gds), str(netlist), source)
        self.array = FACTORIES[name]()
        self.array.draw()
        self.circuit = self.array.circuit
        self.bulk = self.array.bulk
        self.polarity = self.array.unit.polarity
        self.ring_implant = "nsdm" if self.polarity == "p" else "psdm"
        self.record = json.loads((gds / f"{name}.json").read_text())
        self.lvs = (netlist / f"{name}.spice").read_text()
        self.layout = kdb.Layout()
        self.layout.read(str(gds / f"{name}.gds"))
        self.top = self.layout.top_cell()
        self.nets = self._extract()

    def region(self, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        assert index is not None, f"{self.top.name} draws no {layer}"
        return kdb.Region(self.top.begin_shapes_rec(index))

    def _extract(self):
        # Connect li1 up to met2 only, so nets meet through metal and never
        # through a transistor's diffusion.
        extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.top, []))
        layers = {key: extractor.make_layer(self.layout.layer(*LAYERS[key]), key)
                  for key in ROUTING}
        for lower, upper in zip(ROUTING, ROUTING[1:]):
            extractor.connect(layers[lower])
            extractor.connect(layers[lower], layers[upper])
        extractor.connect(layers[ROUTING[-1]])
        for metal in ("met1", "met2"):
            pins = extractor.make_text_layer(
                self.layout.layer(LAYERS[metal][0], PIN_PURPOSE), f"{metal}_pin")
            extractor.connect(layers[metal], pins)
        extractor.extract_netlist()
        self.extractor, self.routing = extractor, layers
        return extractor.netlist().circuit_by_name(self.top.name)

    def net_at(self, layer, x, y):
        net = self.extractor.probe_net(self.routing[layer], kdb.Point(x, y))
        return None if net is None else net.name

    def devices(self, group=None):
        return [device for device in self.circuit.devices
                if group is None or device.group == group]


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("arrays")
    return {name: Built(name, folder) for name in NAMES}


def places(built):
    return built.record["units"] + built.record["dummies"]


def shape_of(built, place):
    """The unit drawn at a place: one finger at a row end, else the whole unit."""
    return built.array.end if place.get("end") else built.array.unit


def centre(span):
    return sum(span) // 2


# ----------------------------------------------------------------------------
# Circuit and record
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", NAMES)
def test_top_cell_and_record(builds, name):
    built = builds[name]
    assert built.top.name == name
    assert built.record["cell"] == name
    assert built.record["ring"]["net"] == built.bulk
    assert built.record["matched"] is (name not in UNMATCHED_NAMES)


@pytest.mark.parametrize("name", NAMES)
def test_every_device_is_one_record_unit(builds, name):
    built = builds[name]
    real = [device for device in built.circuit.devices if device.group != "dummy"]
    units = built.record["units"]
    fingers = built.array.unit.fingers
    assert sorted(device.name for device in real) == sorted(
        finger for unit in units for finger in unit["fingers"])
    assert all(len(unit["fingers"]) == fingers for unit in units)
    assert len({unit["name"] for unit in units}) == len(units)
    groups = {device.name: device.group for device in real}
    assert all(groups[finger] == unit["device"] for unit in units
               for finger in unit["fingers"])

    for dummy in built.record["dummies"]:
        assert len(dummy["fingers"]) == (1 if dummy["end"] else fingers), dummy["name"]
    dummies = built.devices("dummy")
    assert sorted(device.name for device in dummies) == sorted(
        finger for dummy in built.record["dummies"] for finger in dummy["fingers"])
    ends = [dummy for dummy in built.record["dummies"] if dummy["end"]]
    assert len(ends) == 2 * built.record["end_dummies"] * (
        built.record["rows"] + 2 * built.record["dummy_rows"])
    for dummy in ends:
        [device] = [device for device in dummies if device.name in dummy["fingers"]]
        assert (device.params["w"], device.params["l"]) == (
            built.array.unit.w / 1000, built.array.unit.l / 1000)


@pytest.mark.parametrize("name", NAMES)
def test_dummies_and_bulk_on_bulk_net(builds, name):
    built = builds[name]
    for device in built.devices("dummy"):
        assert list(device.terminals.values()) == [built.bulk] * 4, device.name
    assert all(device.terminals["b"] == built.bulk for device in built.circuit.devices)


def test_core_own_source_nets(builds):
    built = builds["vref_core"]
    mn2 = built.devices("mn2")
    assert len(mn2) == 8
    for device in mn2:
        assert device.terminals["s"] == "r1top"
        assert device.terminals["b"] == "vss"
    [mn1] = built.devices("mn1")
    assert mn1.terminals == {"d": "d1", "g": "ng", "s": "vss", "b": "vss"}


@pytest.mark.parametrize("name", NAMES)
def test_sources_keep_their_device_nets(builds, name):
    built = builds[name]
    for device in built.circuit.devices:
        if device.group == "dummy":
            continue
        spec = built.array.devices[device.group]
        assert device.terminals["d"] == spec.drain
        assert device.terminals["g"] == spec.gate
        assert device.terminals["s"] == spec.source


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", NAMES)
def test_dummies_close_the_array(builds, name):
    built = builds[name]
    rows, columns = built.record["rows"], built.record["columns"]

    # a matched array has a dummy row at the top and the bottom and a dummy
    # at each row end, an unmatched array neither
    edge, end = built.record["dummy_rows"], built.record["end_dummies"]
    assert edge == end == (1 if built.record["matched"] else 0)
    cells_taken = [(place["row"], place["column"]) for place in places(built)]
    assert sorted(cells_taken) == [(r, c) for r in range(rows + 2 * edge)
                                   for c in range(columns + 2 * end)]

    # inside the border, a dummy stands only where the pattern left a cell empty
    for dummy in built.record["dummies"]:
        inside = edge <= dummy["row"] < rows + edge and end <= dummy["column"] < columns + end
        if inside:
            assert built.array.grid[dummy["row"] - edge][dummy["column"] - end] is None, \
                dummy["name"]
    for unit in built.record["units"]:
        assert edge <= unit["row"] < rows + edge and end <= unit["column"] < columns + end, \
            unit["name"]

    # one-finger dummies at both ends of every band, the dummy rows included
    for dummy in built.record["dummies"]:
        assert dummy["end"] is (dummy["column"] in (0, columns + 1)), dummy["name"]


@pytest.mark.parametrize("name", MATCHED)
def test_exact_centroid(builds, name):
    units = builds[name].record["units"]
    xs = [unit["x_um"] for unit in units]
    ys = [unit["y_um"] for unit in units]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    for device in {unit["device"] for unit in units}:
        mine = [unit for unit in units if unit["device"] == device]
        x = sum(unit["x_um"] for unit in mine) / len(mine)
        y = sum(unit["y_um"] for unit in mine) / len(mine)
        assert abs(x - centre[0]) <= 0.001 and abs(y - centre[1]) <= 0.001, device


def test_core_mn1_at_centre(builds):
    record = builds["vref_core"].record
    [mn1] = [unit for unit in record["units"] if unit["device"] == "mn1"]
    assert (mn1["row"], mn1["column"]) == (2, 2)
    xs = [unit["x_um"] for unit in record["units"]]
    ys = [unit["y_um"] for unit in record["units"]]
    assert abs(mn1["x_um"] - (min(xs) + max(xs)) / 2) <= 0.001
    assert abs(mn1["y_um"] - (min(ys) + max(ys)) / 2) <= 0.001


# ----------------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------------

def pin_texts(built):
    found = []
    for metal in METALS:
        index = built.layout.find_layer(LAYERS[metal][0], PIN_PURPOSE)
        if index is None:
            continue
        for text in kdb.Texts(built.top.shapes(index)).each():
            found.append((metal, text))
    return found


@pytest.mark.parametrize("name", NAMES)
def test_every_port_has_a_pin_over_its_metal(builds, name):
    built = builds[name]
    texts = pin_texts(built)
    assert sorted({text.string for _, text in texts}) == sorted(built.circuit.ports)
    for metal, text in texts:
        over = kdb.Texts(text).interacting(built.region(metal))
        assert over.count() == 1, f"{text.string} on {metal}"


@pytest.mark.parametrize("name", NAMES)
def test_gate_count(builds, name):
    built = builds[name]
    gates = (built.region("diff") & built.region("poly")).merged()
    assert gates.count() == len(built.circuit.devices)
    assert gates.count() == sum(len(place["fingers"]) for place in places(built))


def bands_of_diffusion(built):
    """Diffusions of each band, left to right, bands from the bottom."""
    bands = {}
    for polygon in built.region("diff").merged().each():
        bands.setdefault(polygon.bbox().bottom, []).append(polygon)
    return [sorted(line, key=lambda polygon: polygon.bbox().left)
            for _, line in sorted(bands.items())]


def gates_over(built, polygon):
    gates = (built.region("diff") & built.region("poly")).merged()
    return gates.interacting(kdb.Region(polygon)).count()


@pytest.mark.parametrize("name", WIDE)
def test_row_end_dummy_is_one_finger(builds, name):
    built = builds[name]
    unit, end = built.array.unit, built.array.end
    bands = bands_of_diffusion(built)
    assert len(bands) == built.record["rows"] + 2 * built.record["dummy_rows"]
    for line in bands:
        assert len(line) == built.record["columns"] + 2
        for polygon in (line[0], line[-1]):
            assert gates_over(built, polygon) == 1
            assert polygon.bbox().width() == end.width
        for polygon in line[1:-1]:
            assert gates_over(built, polygon) == unit.fingers
            assert polygon.bbox().width() == unit.width

    # the ring follows the narrower ends
    x0, _, x1, _ = built.record["ring"]["box_um"]
    columns = built.record["columns"]
    row = 2 * end.width + COLUMN_GAP + columns * (unit.width + COLUMN_GAP)
    assert round((x1 - x0) * 1000) == 2 * (TAP_WIDTH + TAP_TO_DIFF) + row


@pytest.mark.parametrize("name", NARROW)
def test_one_finger_unit_draws_as_before(builds, name):
    built = builds[name]
    unit = built.array.unit
    assert (built.array.end.width, built.array.end.height) == (unit.width, unit.height)
    pitch = unit.width + COLUMN_GAP
    slots = built.record["columns"] + 2
    for line in bands_of_diffusion(built):
        lefts = [polygon.bbox().left for polygon in line]
        assert lefts == [lefts[0] + slot * pitch for slot in range(slots)]
        assert all(polygon.bbox().width() == unit.width for polygon in line)
        assert all(gates_over(built, polygon) == 1 for polygon in line)
    x0, _, x1, _ = built.record["ring"]["box_um"]
    assert round((x1 - x0) * 1000) == 2 * (TAP_WIDTH + TAP_TO_DIFF) + slots * pitch \
        - COLUMN_GAP
    assert all(dummy["fingers"] == [dummy["name"]] for dummy in built.record["dummies"])


@pytest.mark.parametrize("name", UNMATCHED_NAMES)
def test_unmatched_array_has_no_end_dummies(builds, name):
    built = builds[name]
    unit = built.array.unit
    pitch = unit.width + COLUMN_GAP
    columns = built.record["columns"]
    bands = bands_of_diffusion(built)
    assert len(bands) == built.record["rows"]
    for line in bands:
        lefts = [polygon.bbox().left for polygon in line]
        assert lefts == [lefts[0] + slot * pitch for slot in range(columns)]
        assert all(gates_over(built, polygon) == unit.fingers for polygon in line)
    assert not any(dummy["end"] for dummy in built.record["dummies"])
    x0, _, x1, _ = built.record["ring"]["box_um"]
    assert round((x1 - x0) * 1000) == 2 * (TAP_WIDTH + TAP_TO_DIFF) + columns * pitch \
        - COLUMN_GAP


@pytest.mark.parametrize("name", NAMES)
def test_guard_ring_closed(builds, name):
    built = builds[name]
    tap = built.region("tap").merged()
    assert tap.count() == 1
    ring = next(tap.each())

    # The tap strips between rows split the inside of the ring into one
    # hole a row, so the holes together must hold every diffusion.
    holes = kdb.Region()
    for hole in range(ring.holes()):
        holes.insert(kdb.Polygon(list(ring.each_point_hole(hole))))
    assert ring.holes() == built.record["rows"] + 2 * built.record["dummy_rows"]
    diff = built.region("diff")
    assert not diff.is_empty()
    assert (diff - holes).is_empty()


@pytest.mark.parametrize("name", NAMES)
def test_ring_implant(builds, name):
    built = builds[name]
    tap = built.region("tap")
    assert not tap.is_empty()
    assert (tap - built.region(built.ring_implant)).is_empty()
    other = "nsdm" if built.ring_implant == "psdm" else "psdm"
    assert (tap & built.region(other)).is_empty()


@pytest.mark.parametrize("name", [name for name in NAMES if "_p_" in name
                                  or name == "vref_mirror"])
def test_pmos_nwell_encloses_ring(builds, name):
    built = builds[name]
    assert built.polarity == "p"
    ring = next(built.region("tap").merged().each())
    hull = kdb.Region(kdb.Polygon(list(ring.each_point_hull())))
    assert (hull - built.region("nwell")).is_empty()
    assert built.region("nwell").merged().count() == 1


@pytest.mark.parametrize("name", [name for name in NAMES if "_n_" in name
                                  or name == "vref_core"])
def test_nmos_has_no_nwell(builds, name):
    assert builds[name].polarity == "n"
    assert builds[name].layout.find_layer(*LAYERS["nwell"]) is None


@pytest.mark.parametrize("name", NAMES)
def test_no_two_ports_joined_in_metal(builds, name):
    built = builds[name]
    names = [net.name for net in built.nets.each_net()]
    assert sorted(names) == sorted(built.circuit.ports)


@pytest.mark.parametrize("name", NAMES)
def test_fingers_reach_their_nets(builds, name):
    built = builds[name]
    terminals = {device.name: device.terminals for device in built.circuit.devices}
    for place in places(built):
        shape = shape_of(built, place)
        left = round(place["x_um"] * 1000 - shape.width / 2)
        bottom = round(place["y_um"] * 1000 - shape.height / 2)
        middle = bottom + shape.height // 2
        wanted = terminals[place["fingers"][0]]
        for column, kind in enumerate(shape.column_kinds()):
            found = built.net_at("li1", left + shape.column_x(column), middle)
            assert found == wanted[kind], (place["name"], column)
        bar = bottom + centre(shape.bar_li_y)
        assert built.net_at("li1", left + shape.centre, bar) == wanted["g"], place["name"]


@pytest.mark.parametrize("name", NAMES)
def test_ring_on_bulk_net(builds, name):
    built = builds[name]
    x0, y0, x1, y1 = (round(value * 1000) for value in built.record["ring"]["box_um"])
    half = TAP_WIDTH // 2
    assert built.net_at("li1", x0 + half, (y0 + y1) // 2) == built.bulk
    assert built.net_at("li1", x1 - half, (y0 + y1) // 2) == built.bulk
    assert built.net_at("met1", (x0 + x1) // 2, y0 + half) == built.bulk


# ----------------------------------------------------------------------------
# LVS netlist
# ----------------------------------------------------------------------------

def test_core_lvs_netlist(builds):
    built = builds["vref_core"]
    text = lvs_netlist(built.circuit, cells.SOURCE)
    assert text == built.lvs

    elements = [line.split() for line in text.splitlines() if line.startswith("X")]
    mn2 = [tokens for tokens in elements if tokens[0].startswith("Xmn2_")]
    assert len(mn2) == 8
    assert all(tokens[1:5] == ["d2", "ng", "r1top", "vss"] for tokens in mn2)
    [mn1] = [tokens for tokens in elements if tokens[0].startswith("Xmn1_")]
    assert mn1[1:5] == ["d1", "ng", "vss", "vss"]
    for tokens in elements:
        assert not any(token.lower().startswith(("m=", "mult=")) for token in tokens)
    assert len(elements) == len(built.circuit.devices)


# ----------------------------------------------------------------------------
# Build files
# ----------------------------------------------------------------------------

def umask_mode():
    mask = os.umask(0)
    os.umask(mask)
    return 0o666 & ~mask


@pytest.mark.parametrize("path", ["gds/vref_core.gds", "gds/vref_core.json",
                                  "netlist/vref_core.spice",
                                  "netlist/vref_core.sim.spice"])
def test_build_file_mode_follows_umask(builds, path):
    mode = (builds["vref_core"].folder / path).stat().st_mode & 0o777
    assert oct(mode) == oct(umask_mode())


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

PAIR = [ArrayDevice("ma", "da", "g", "vss", 2), ArrayDevice("mb", "db", "g", "vss", 2)]
PAIR_PORTS = ["vss", "g", "da", "db"]


def array(devices=PAIR, model="nfet_01v8", w=2.0, l=1.0, ports=PAIR_PORTS,
          bulk="vss", **options):
    return MosArray("arr_test", model, w, l, devices, bulk=bulk, ports=ports,
                    **options)


def test_device_listed_twice():
    devices = [ArrayDevice("mn2", "d2", "ng", "r1top", 4),
               ArrayDevice("mn1", "ng", "ng", "vss", 1),
               ArrayDevice("mn2", "d3", "ng", "r1top", 4)]
    with pytest.raises(ArrayError, match="cell arr_test: device mn2 is listed twice"):
        array(devices, ports=["vss", "ng", "d2", "d3", "r1top"])


def test_three_units_refused():
    devices = [ArrayDevice("mn1", "ng", "ng", "vss", 1),
               ArrayDevice("mn3", "d2", "ng", "r1top", 3)]
    with pytest.raises(PatternError, match="device mn3 has an odd count of 3"):
        array(devices, ports=["vss", "ng", "d2", "r1top"], rows=3, columns=3)


@pytest.mark.parametrize("bulk", ["vdd", "vss2"])
def test_nfet_bulk_must_be_ground(bulk):
    with pytest.raises(ArrayError, match=f"ground net vss, not {bulk}"):
        array(ports=[bulk, "vss", "g", "da", "db"], bulk=bulk)


def test_nfet_bulk_on_another_ground():
    built = array(ports=["gnd", "g", "da", "db"], bulk="gnd", ground="gnd",
                  devices=[ArrayDevice("ma", "da", "g", "gnd", 2),
                           ArrayDevice("mb", "db", "g", "gnd", 2)])
    assert built.bulk == "gnd"


def test_pfet_bulk_may_be_any_net():
    devices = [ArrayDevice("ma", "da", "g", "vdd", 2),
               ArrayDevice("mb", "db", "g", "vdd", 2)]
    built = array(devices, model="pfet_01v8", bulk="vdd",
                  ports=["vdd", "g", "da", "db"])
    assert built.unit.polarity == "p"


def test_net_on_a_pin_but_no_port():
    with pytest.raises(ArrayError, match="net db reaches a pin but is not a port"):
        array(ports=["vss", "g", "da"])


def test_bulk_not_a_port():
    with pytest.raises(ArrayError, match="net vss reaches a pin but is not a port"):
        array(ports=["g", "da", "db"])


def test_port_that_no_device_uses():
    with pytest.raises(ArrayError, match="port spare is used by no device"):
        array(ports=PAIR_PORTS + ["spare"])


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("l", [0.15, 0.155, 20.0])
def test_length_at_the_model_limits(l):
    assert array(l=l).unit.l == round(l * 1000)


@pytest.mark.parametrize("l, limit", [(0.145, "0.15 to 20 um"), (20.005, "0.15 to 20 um"),
                                      (25.0, "0.15 to 20 um")])
def test_length_past_the_models(l, limit):
    with pytest.raises(SizeError) as error:
        array(l=l)
    message = str(error.value)
    assert message.startswith("cell arr_test, devices ma mb: ")
    assert f"sky130_fd_pr__nfet_01v8 L={l:g} um" in message and limit in message


@pytest.mark.parametrize("w", [0.42, 1000.0])
def test_width_at_the_model_limits(w):
    assert array(w=w).unit.w == round(w * 1000)


@pytest.mark.parametrize("w", [0.415, 1000.005])
def test_width_past_the_models(w):
    with pytest.raises(SizeError, match=rf"arr_test.*W={w} um.*0.42 to 1000 um"):
        array(w=w)


@pytest.mark.parametrize("key, value", [("l", 0.1525), ("w", 0.4213)])
def test_size_off_the_grid(key, value):
    with pytest.raises(SizeError, match=rf"arr_test.*{key.upper()}={value:g} um is "
                                        r"not on the 5 nm manufacturing grid"):
        array(**{key: value})


@pytest.mark.parametrize("value", ["0.75M", "abc", "", None, True])
def test_garbled_size(value):
    with pytest.raises(ValueError, match="arr_test"):
        array(l=value)


@pytest.mark.parametrize("fingers", [0, -1, 1.5, True, "2"])
def test_fingers_refused(fingers):
    with pytest.raises(SizeError, match=rf"arr_test.*fingers={fingers!r}"):
        array(fingers=fingers)


def test_fingers_share_their_columns():
    unit = array(fingers=3, l=0.5).unit
    assert unit.column_kinds() == ["s", "d", "s", "d"]
    assert unit.width == 2 * 350 + 3 * 500 + 2 * 410


# ----------------------------------------------------------------------------
# Grid and trunks
# ----------------------------------------------------------------------------

def test_rows_and_columns_chosen():
    assert (array().rows, array().columns) == (2, 2)


def test_rows_and_columns_kept():
    built = array(rows=1, columns=6)
    assert (built.rows, built.columns) == (1, 6)


@pytest.mark.parametrize("options", [{"rows": 2}, {"columns": 2}])
def test_rows_without_columns_refused(options):
    with pytest.raises(ArrayError, match="give both rows and columns"):
        array(**options)


def six_drains(l, columns):
    devices = [ArrayDevice(f"m{k}", f"d{k}", f"g{k}", f"s{k}", 2) for k in range(6)]
    ports = ["vss"] + [f"{kind}{k}" for k in range(6) for kind in "dgs"]
    return array(devices, l=l, ports=ports, rows=12, columns=columns)


def test_trunks_that_do_not_fit_name_a_size_that_does():
    built = six_drains(0.15, 1)
    with pytest.raises(ArrayError) as error:
        built.draw()
    message = str(error.value)
    assert "cell arr_test: 18 trunks" in message
    columns = int(message.rsplit("12 rows and ", 1)[1].split()[0])
    six_drains(0.15, columns).draw()
    with pytest.raises(ArrayError):
        six_drains(0.15, columns - 1).draw()


def test_trunk_room_grows_with_columns_not_length():
    assert six_drains(0.15, 1)._trunk_room(8)[2] >= 18
    assert six_drains(20.0, 1)._trunk_room(1)[2] > six_drains(0.15, 1)._trunk_room(1)[2]


def test_refused_draw_leaves_earlier_files(tmp_path):
    good = six_drains(0.15, 8)
    build(good, str(tmp_path), str(tmp_path), "tests/test_arrays.py")
    before = {path.name: path.read_bytes() for path in tmp_path.iterdir()}
    with pytest.raises(ArrayError):
        build(six_drains(0.15, 1), str(tmp_path), str(tmp_path), "tests/test_arrays.py")
    assert {path.name: path.read_bytes() for path in tmp_path.iterdir()} == before


def test_size_that_the_kit_model_fails_at_a_corner():
    devices = [ArrayDevice("ma", "da", "g", "vdd", 2), ArrayDevice("mb", "db", "g", "vdd", 2)]
    with pytest.raises(SizeError, match=r"^cell arr_test, devices ma mb: "
                                        r"sky130_fd_pr__pfet_01v8 W=0.45 L=20 um fails "
                                        r"the kit model's parameter check at ss"):
        array(devices, model="pfet_01v8", w=0.45, l=20.0, bulk="vdd",
              ports=["vdd", "g", "da", "db"])


# ----------------------------------------------------------------------------
# Unmatched arrays
# ----------------------------------------------------------------------------

def lvs_elements(built):
    lines = [line.split() for line in built.lvs.splitlines() if line.startswith("X")]
    return {tokens[0]: tokens[1:5] for tokens in lines}


def test_cascodes_draw_and_netlist(builds):
    built = builds["arr_t_cascodes"]
    assert (built.record["rows"], built.record["columns"]) == (1, 4)
    assert built.array.grid == [["mc0", "mc1", "mc2", "mc3"]]
    elements = lvs_elements(built)
    for k in range(4):
        assert elements[f"Xmc{k}_0"] == [f"d{k}", f"g{k}", f"s{k}", "vss"]
    dummies = [name for name in elements if name.startswith("Xdummy_")]
    assert len(dummies) == len(built.record["dummies"])
    assert all(elements[name] == ["vss"] * 4 for name in dummies)
    assert len(elements) == 4 + len(dummies)


@pytest.mark.parametrize("name", ["arr_t_stack", "arr_t_stackf"])
def test_stack_draws_with_chained_nets(builds, name):
    built = builds[name]
    elements = lvs_elements(built)
    bulk = built.bulk
    chain = [bulk, "n1", "n2", "n3", "out"]
    units = sorted(built.record["units"], key=lambda unit: unit["device"])
    assert len(units) == 4
    for k, unit in enumerate(units):
        for finger in unit["fingers"]:
            drain, gate, source, body = elements[f"X{finger}"]
            assert (drain, source, body) == (chain[k + 1], chain[k], bulk), finger
            assert gate == built.array.devices[unit["device"]].gate
    assert sorted(pin.string for _, pin in pin_texts(built)) == sorted(built.circuit.ports)


def gds_tracks(built):
    """y centres of the met1 tracks inside the ring, read near its left side."""
    x0, y0, _, y1 = (round(value * 1000) for value in built.record["ring"]["box_um"])
    x = x0 + built.array._inner() + 100
    probe = kdb.Region(kdb.Box(x, y0 + TAP_WIDTH, x + 10, y1 - TAP_WIDTH))
    tracks = (built.region("met1") & probe).merged()
    return sorted(polygon.bbox().center().y for polygon in tracks.each())


@pytest.mark.parametrize("name", UNMATCHED_NAMES)
def test_unmatched_rows_carry_only_their_own_tracks(builds, name):
    built = builds[name]
    array = built.array
    everywhere = {"g": array.gate_nets, "sd": array.sd_nets}
    x = round(built.record["ring"]["box_um"][0] * 1000) + array._inner() + 100
    recorded = []
    for row, tracks in zip(array.grid, built.record["tracks"]):
        devices = [array.devices[device] for device in row if device is not None]
        own = {"g": {device.gate for device in devices},
               "sd": {net for device in devices for net in (device.source, device.drain)}}
        for channel, nets in own.items():
            assert set(tracks[channel]) == nets, (tracks["row"], channel)
            for net, y in tracks[channel].items():
                recorded.append(round(y * 1000))
                assert built.net_at("met1", x, round(y * 1000)) == net, (tracks["row"], net)
    assert gds_tracks(built) == sorted(recorded)

    # with more than one row, a row holds fewer tracks than if every row
    # held every net
    full = len(array.gate_nets) + len(array.sd_nets)
    if built.record["rows"] > 1:
        assert max(len(tracks["g"]) + len(tracks["sd"])
                   for tracks in built.record["tracks"]) < full


@pytest.mark.parametrize("name", MATCHED)
def test_matched_rows_carry_every_track(builds, name):
    built = builds[name]
    for tracks in built.record["tracks"]:
        assert list(tracks["g"]) == built.array.gate_nets
        assert list(tracks["sd"]) == built.array.sd_nets
    count = len(built.array.gate_nets) + len(built.array.sd_nets)
    assert len(gds_tracks(built)) == built.record["rows"] * count


def test_unmatched_stack_is_shorter_than_every_net_in_every_row():
    unmatched = stack_of_fingers()
    unmatched.draw()

    # the same stack with every net in every row, as a matched array routes it
    everywhere = stack_of_fingers()
    everywhere.row_nets = [(everywhere.gate_nets, everywhere.sd_nets)] * everywhere.rows
    everywhere.draw()
    assert unmatched.box[3] < everywhere.box[3]
    assert unmatched.box[2] == everywhere.box[2]


ODD = [ArrayDevice("ma", "da", "g", "vss", 3), ArrayDevice("mb", "db", "g", "vss", 2)]


def test_matched_array_refuses_an_odd_count():
    with pytest.raises(PatternError, match="device ma has an odd count of 3"):
        array(ODD)
    with pytest.raises(PatternError, match="device ma has an odd count of 3"):
        array(ODD, matched=True, rows=1, columns=5)


def test_unmatched_array_takes_an_odd_count():
    built = array(ODD, matched=False)
    assert (built.rows, built.columns) == (1, 5)
    assert built.grid == [["ma", "ma", "ma", "mb", "mb"]]
    built.draw()
    assert built.record["matched"] is False


def test_unmatched_rows_and_columns_kept():
    built = array(ODD, matched=False, rows=5, columns=1)
    assert built.grid == [["ma"], ["ma"], ["ma"], ["mb"], ["mb"]]
    built.draw()
    assert len(built.record["tracks"]) == 5
