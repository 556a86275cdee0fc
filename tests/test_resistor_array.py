# ----------------------------------------------------------------------------
# test_resistor_array.py: resistor segments, arrays and their cells
# ----------------------------------------------------------------------------

import json
import math
import re
from collections import Counter

import klayout.db as kdb
import pytest

from blocks.arrays import cells as test_cells
from blocks.vref import cells
from daptile.arrays.resistor_array import (PITCH, ArrayError, Resistor,
                                           ResistorArray, build)
from daptile.primitives.resistor import SLOT_LENGTH, Segment, SegmentError
from daptile.primitives.ring import TAP_WIDTH
from daptile.tech import sky130
from daptile.tech.sky130 import LAYERS, PIN_PURPOSE, rule

MODEL = "sky130_fd_pr__res_xhigh_po_0p35"
LOW, HIGH = sky130.PASSIVE_MODELS[MODEL]["l"]
FACTORIES = {"vref_res": (cells.res, cells.SOURCE)}
FACTORIES.update({name: (test_cells.CELLS[name], test_cells.SOURCE)
                  for name, *_ in test_cells.RESISTOR_CELLS})
NAMES = list(FACTORIES)
ROUTING = ("li1", "mcon", "met1", "via", "met2", "via2", "met3")
IMPLANTS = (("urpm", 200), ("psdm", 110), ("npc", 95))


def array(resistors, rows=3, ground="vss", l=4.925):
    return ResistorArray("cell_x", l, resistors, rows=rows, ground=ground)


def one(segments=3, **options):
    options.setdefault("end", None if options.get("trim") else "vss")
    return Resistor("r1", "a", segments, **options)


# ----------------------------------------------------------------------------
# Build in a scratch folder and read back
# ----------------------------------------------------------------------------

class Built:
    """One cell as built: its array, and its GDS, record and netlist from disk."""

    def __init__(self, name, folder):
        make, source = FACTORIES[name]
        gds, netlist = folder / "gds", folder / "netlist"
        self.array = make()
        build(self.array, str(gds), str(netlist), source)
        self.circuit = self.array.circuit
        self.record = json.loads((gds / f"{name}.json").read_text())
        self.lvs = (netlist / f"{name}.spice").read_text()
        self.sim = (netlist / f"{name}.sim.spice").read_text()
        self.layout = kdb.Layout()
        self.layout.read(str(gds / f"{name}.gds"))
        self.top = self.layout.top_cell()
        self.bodies = [polygon.bbox() for polygon in self.region("polyres").each_merged()]
        self._extract()

    def region(self, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        assert index is not None, f"{self.top.name} draws no {layer}"
        return kdb.Region(self.top.begin_shapes_rec(index))

    def texts(self, metal):
        index = self.layout.find_layer(LAYERS[metal][0], PIN_PURPOSE)
        assert index is not None, f"{self.top.name} draws no {metal} pin"
        found = []
        for shape in self.top.shapes(index).each():
            if shape.is_text():
                place = shape.text.trans.disp
                found.append((shape.text.string, place.x, place.y))
        return found

    def _extract(self):
        # Poly is left out, so the two heads of a segment stay apart and a
        # net is only what its metal joins.
        extractor = kdb.LayoutToNetlist(
            kdb.RecursiveShapeIterator(self.layout, self.top, []))
        layers = {key: extractor.make_layer(self.layout.layer(*LAYERS[key]), key)
                  for key in ROUTING}
        for lower, upper in zip(ROUTING, ROUTING[1:]):
            extractor.connect(layers[lower])
            extractor.connect(layers[lower], layers[upper])
        extractor.connect(layers[ROUTING[-1]])
        extractor.extract_netlist()
        self.extractor, self.routing = extractor, layers

    def net_at(self, layer, x, y):
        net = self.extractor.probe_net(self.routing[layer], kdb.Point(x, y))
        assert net is not None, f"{self.top.name}: no {layer} at ({x}, {y})"
        return net.cluster_id

    def heads(self, body):
        """Nets of the bottom and top met1 head pads of a body box."""
        x = body.center().x
        return (self.net_at("met1", x, body.bottom - SLOT_LENGTH // 2),
                self.net_at("met1", x, body.top + SLOT_LENGTH // 2))

    def body_at(self, place):
        """The polyres box whose centre is a record entry's (x_um, y_um)."""
        key = (round(place["x_um"] * 2000), round(place["y_um"] * 2000))
        matches = [body for body in self.bodies if doubled_centre(body) == key]
        assert len(matches) == 1, f"{self.top.name}: {place['name']} matches " \
                                  f"{len(matches)} polyres shapes"
        return matches[0]


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("resistor_arrays")
    return {name: Built(name, folder) for name in NAMES}


def doubled_centre(box):
    """Twice the centre of a box, in nm, so half-nm centres stay exact."""
    return (box.left + box.right, box.bottom + box.top)


def centroid(boxes):
    xs = [doubled_centre(box)[0] / 2000 for box in boxes]
    ys = [doubled_centre(box)[1] / 2000 for box in boxes]
    return sum(xs) / len(xs), sum(ys) / len(ys)


def grid(built):
    """Sorted distinct column x and band y of the body centres, in half nm."""
    centres = [doubled_centre(body) for body in built.bodies]
    return sorted({x for x, _ in centres}), sorted({y for _, y in centres})


# ----------------------------------------------------------------------------
# Segment
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("l", [LOW, 4.925, HIGH, "4.925", "31.6"])
def test_segment_accepts_range_and_grid(l):
    segment = Segment(l)
    assert segment.l == round(float(l) * 1000)
    assert segment.w == 350


@pytest.mark.parametrize("l", [round(LOW - 0.005, 3), round(HIGH + 0.005, 3)])
def test_segment_refuses_length_past_range(l):
    with pytest.raises(SegmentError, match=re.escape(f"({LOW:g} to {HIGH:g} um)")):
        Segment(l)


def test_segment_names_short_length():
    with pytest.raises(SegmentError, match=r"L=0\.995 um is outside"):
        Segment(round(LOW - 0.005, 3))


def test_segment_names_long_length():
    with pytest.raises(SegmentError, match=r"L=1000\.005 um"):
        Segment(round(HIGH + 0.005, 3))


@pytest.mark.parametrize("l, text", [(4.9251, "L=4.9251 um is off the 5 nm grid"),
                                     (4.927, "L=4.927 um is off the 5 nm grid")])
def test_segment_refuses_length_off_grid(l, text):
    with pytest.raises(SegmentError, match=re.escape(text)):
        Segment(l)


@pytest.mark.parametrize("l, text", [("4.8M", "l: value '4.8M' is not a number"),
                                     ("abc", "l: value 'abc' is not a number"),
                                     (None, "l: value None is not a number"),
                                     (True, "l: value True is not a number"),
                                     (math.nan, "l=nan is not a positive number"),
                                     (-4.925, "l=-4.925 is not a positive number")])
def test_segment_refuses_garbled_length(l, text):
    with pytest.raises(SegmentError, match=re.escape(text)):
        Segment(l)


@pytest.mark.parametrize("w", [0.349, 0.351, 0.5])
def test_segment_refuses_other_width(w):
    text = f"0.35 um wide (rpm.1b), not {w:g} um"
    with pytest.raises(SegmentError, match=re.escape(text)):
        Segment(4.925, w=w)


def test_segment_refuses_width_under_one_nm_off():
    with pytest.raises(SegmentError, match="0.3504"):
        Segment(4.925, w=0.3504)


@pytest.mark.parametrize("w, text", [("abc", "w: value 'abc'"), (None, "w: value None")])
def test_segment_refuses_garbled_width(w, text):
    with pytest.raises(SegmentError, match=re.escape(text)):
        Segment(4.925, w=w)


def test_array_names_cell_of_bad_segment():
    with pytest.raises(SegmentError, match=r"^cell cell_x: .*L=0\.995 um"):
        array([one()], l=0.995)


# ----------------------------------------------------------------------------
# Array description
# ----------------------------------------------------------------------------

REFUSED = {
    "no segments":      ([one(0)], 3, "vss", "resistor r1 has no segments"),
    "trim of 4":        ([one(trim=4)], 3, "vss", "trim section of 4 segments has 5 taps"),
    "trim of 2":        ([one(trim=2)], 3, "vss", "trim section of 2 segments has 3 taps"),
    "end of trim":      ([one(trim=3, end="b")], 3, "vss",
                         "resistor r1: the end of a trimmed"),
    "no end":           ([Resistor("r1", "a", 3)], 3, "vss",
                         "resistor r1: end net is not given"),
    "listed twice":     ([one(), Resistor("r1", "b", 3, end="vss")], 3, "vss",
                         "resistor r1 is listed twice"),
    "bad start":        ([Resistor("r1", "a b", 3, end="vss")], 3, "vss",
                         "resistor r1: net 'a b' is not a net name"),
    "bad end":          ([one(end="x-y")], 3, "vss",
                         "resistor r1: net 'x-y' is not a net name"),
    "bad ground":       ([one()], 3, "v s", "ground 'v s' is not a net name"),
    "negative count":   ([one(-1)], 3, "vss", "resistor r1: segments=-1 is not a count"),
    "boolean trim":     ([one(trim=True)], 3, "vss",
                         "resistor r1: trim=True is not a count"),
    "no resistor":      ([], 3, "vss", "no resistor to place"),
    "rows 0":           ([one()], 0, "vss", "rows=0 is not a positive count"),
    "rows True":        ([one()], True, "vss", "rows=True is not a positive count"),
    "rows text":        ([one()], "3", "vss", "rows='3' is not a positive count"),
    "shared net":       ([one(end="m"), Resistor("r2", "m", 3, end="vss")], 3, "vss",
                         "net m belongs to both r1 and r2"),
    "shared inner net": ([one(), Resistor("r2", "r1_1", 3, end="vss")], 3, "vss",
                         "net r1_1 belongs to both r1 and r2"),
    "ground on a tap":  ([Resistor("r2", "b", 3, trim=3, taps="t")], 3, "t1",
                         "the ground net t1 is inside resistor r2"),
    "ground inside":    ([one(end="c")], 3, "r1_2",
                         "the ground net r1_2 is inside resistor r1"),
}


@pytest.mark.parametrize("case", list(REFUSED))
def test_array_refuses(case):
    resistors, rows, ground, text = REFUSED[case]
    with pytest.raises(ArrayError, match="^cell cell_x: .*" + re.escape(text)):
        array(resistors, rows=rows, ground=ground)


@pytest.mark.parametrize("trim", [1, 3, 7, 63])
def test_array_accepts_power_of_two_taps(trim):
    built = array([Resistor("r2", "b", 6, trim=trim, taps="t")])
    built.draw()
    assert built.ports == ["vss", "b"] + [f"t{k}" for k in range(trim + 1)]


def test_array_draws_short_trimmed_chain():
    array([Resistor("r2", "b", 3, trim=3, taps="t")]).draw()


@pytest.mark.parametrize("rows, r1, r2", [(2, 3, 1), (1, 3, 1), (3, 4, 1)])
def test_array_refuses_apart_centroids(rows, r1, r2):
    resistors = [Resistor("r1", "a", r1, end="vss"), Resistor("r2", "b", r2, end="c")]
    with pytest.raises(ArrayError) as refusal:
        array(resistors, rows=rows).draw()
    found = re.fullmatch(r"cell cell_x: the centroids of r1 and r2 differ by "
                         r"(\d+\.\d+) um in x and (\d+\.\d+) um in y, more than "
                         r"one segment pitch of 0\.83 um", str(refusal.value))
    assert found, str(refusal.value)
    assert max(float(found[1]), float(found[2])) > 0.83


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def snapshot(*folders):
    return {str(path): path.read_bytes() for folder in folders
            for path in sorted(folder.iterdir())}


def test_refused_build_leaves_folders_untouched(tmp_path):
    gds, netlist = tmp_path / "gds", tmp_path / "netlist"
    gds.mkdir()
    netlist.mkdir()
    for name in ("cell_x.gds", "cell_x.json", "other.gds"):
        (gds / name).write_text(f"sentinel {name}\n")
    for name in ("cell_x.spice", "cell_x.sim.spice"):
        (netlist / name).write_text(f"sentinel {name}\n")
    before = snapshot(gds, netlist)

    resistors = [Resistor("r1", "a", 3, end="vss"), Resistor("r2", "b", 1, end="c")]
    with pytest.raises(ArrayError, match="centroids of r1 and r2"):
        build(array(resistors, rows=2), str(gds), str(netlist),
              "tests/test_resistor_array.py")
    assert snapshot(gds, netlist) == before


def test_build_writes_four_files(tmp_path):
    gds, netlist = tmp_path / "gds", tmp_path / "netlist"
    gds.mkdir()
    netlist.mkdir()
    (gds / "other.gds").write_text("sentinel\n")
    build(array([one()]), str(gds), str(netlist), "tests/test_resistor_array.py")
    assert sorted(path.name for path in gds.iterdir()) == ["cell_x.gds", "cell_x.json",
                                                          "other.gds"]
    assert sorted(path.name for path in netlist.iterdir()) == ["cell_x.sim.spice",
                                                              "cell_x.spice"]
    assert (gds / "other.gds").read_text() == "sentinel\n"
    for path in list(gds.iterdir()) + list(netlist.iterdir()):
        assert path.stat().st_size > 0, path.name


# ----------------------------------------------------------------------------
# Geometry read back from the GDS
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", NAMES)
def test_bodies_are_model_size(builds, name):
    built = builds[name]
    length = round(built.array.segment.l_um * 1000)
    assert round(built.record["l_um"] * 1000) == length
    for body in built.bodies:
        assert (body.width(), body.height()) == (350, length), body
    for polygon in built.region("polyres").each_merged():
        assert polygon.is_box(), polygon


@pytest.mark.parametrize("name", NAMES)
def test_bodies_on_one_pitch(builds, name):
    built = builds[name]
    xs, ys = grid(built)
    steps = {b - a for a, b in zip(xs, xs[1:])}
    assert steps == {2 * PITCH} and PITCH == 830
    assert len(xs) == built.record["columns"] + 2
    assert len(ys) == built.record["rows"]
    for y in ys:
        band = sorted(x for x, height in map(doubled_centre, built.bodies) if height == y)
        assert band == xs, y


@pytest.mark.parametrize("name", NAMES)
def test_body_count_matches_record(builds, name):
    built = builds[name]
    record = built.record
    assert len(built.bodies) == len(record["segments"]) + len(record["dummies"])
    places = [(round(p["x_um"] * 2000), round(p["y_um"] * 2000))
              for p in record["segments"] + record["dummies"]]
    assert sorted(places) == sorted(doubled_centre(body) for body in built.bodies)


@pytest.mark.parametrize("name", NAMES)
def test_one_dummy_at_each_row_end_and_no_dummy_row(builds, name):
    built = builds[name]
    dummies = {doubled_centre(built.body_at(place)) for place in built.record["dummies"]}
    segments = {doubled_centre(built.body_at(place)) for place in built.record["segments"]}
    _, ys = grid(built)
    assert len(dummies) == 2 * built.record["rows"]
    for y in ys:
        band = sorted(x for x, height in dummies | segments if height == y)
        assert {(band[0], y), (band[-1], y)} <= dummies, y
        assert len({(x, y) for x in band} & dummies) == 2, y
        assert len(band) > 2, y


@pytest.mark.parametrize("name", NAMES)
def test_ring_encloses_poly(builds, name):
    built = builds[name]
    tap = built.region("tap").merged()
    inside = tap.holes()
    assert inside.count() == 1
    for layer in ("poly", "polyres"):
        shapes = built.region(layer)
        assert not shapes.is_empty()
        assert (shapes - inside).is_empty(), layer


@pytest.mark.parametrize("name", NAMES)
def test_poly_keeps_off_the_ring(builds, name):
    built = builds[name]
    poly, tap = built.region("poly"), built.region("tap")
    space = rule("xhigh_to_tap")
    assert poly.separation_check(tap, space).is_empty()
    assert not poly.separation_check(tap, space + 1).is_empty()


@pytest.mark.parametrize("name", NAMES)
def test_pins(builds, name):
    built = builds[name]
    ring = built.record["ring"]["box_um"]
    assert ring[:2] == [0, 0]
    wanted = [port for port in built.array.ports if port != built.array.ground]
    met2 = built.texts("met2")
    assert sorted(text for text, _, _ in met2) == sorted(wanted)
    for text, x, y in met2:
        assert x < 0, text
        built.net_at("met2", x, y)
    met1 = built.texts("met1")
    assert [text for text, _, _ in met1] == [built.array.ground]
    built.net_at("met1", *met1[0][1:])


def test_vref_res_pins_cover_taps_and_ends(builds):
    names = {text for text, _, _ in builds["vref_res"].texts("met2")}
    assert names == {"r1top", "gout"} | {f"t{k}" for k in range(64)}


def enclosure_short(outer, inner, over):
    """True where outer leaves part of inner bare or encloses it by less than over."""
    bare = inner - outer.merged()
    return not bare.is_empty() or not outer.enclosing_check(inner, over).is_empty()


@pytest.mark.parametrize("margin, short", [(95, False), (94, True), (-10, True)])
def test_enclosure_short_at_limit(margin, short):
    poly = kdb.Region(kdb.Box(0, 0, 350, 4925))
    implant = kdb.Region(kdb.Box(-margin, -95, 350 + 95, 4925 + 95))
    assert enclosure_short(implant, poly, 95) is short


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("layer, over", IMPLANTS)
def test_implants_enclose_poly(builds, name, layer, over):
    built = builds[name]
    assert over == rule(f"{layer}_over_xhigh")
    assert not enclosure_short(built.region(layer), built.region("poly"), over)


# ----------------------------------------------------------------------------
# Centroids
# ----------------------------------------------------------------------------

def resistor_centroids(built):
    groups = {}
    for place in built.record["segments"]:
        groups.setdefault(place["resistor"], []).append(built.body_at(place))
    return {name: centroid(boxes) for name, boxes in groups.items()}


@pytest.mark.parametrize("name", NAMES)
def test_centroids_coincide(builds, name):
    built = builds[name]
    centres = resistor_centroids(built)
    assert len(centres) == 2
    (x0, y0), (x1, y1) = centres.values()
    assert abs(x0 - x1) <= 0.83 and abs(y0 - y1) <= 0.83
    for resistor, (x, y) in centres.items():
        expected = built.record["centroids_um"][resistor]
        assert abs(x - expected[0]) < 1e-3 and abs(y - expected[1]) < 1e-3, resistor


def test_centroid_by_hand(tmp_path):
    # Two rows of r1 and r2 with three segments each. Row 0 holds
    # r2 r1 r1 r2 in columns 1 to 4, row 1 holds r1 r2 in columns 2 and 3.
    resistors = [Resistor("r1", "a", 3, end="vss"), Resistor("r2", "b", 3, end="c")]
    build(array(resistors, rows=2), str(tmp_path), str(tmp_path),
          "tests/test_resistor_array.py")
    layout = kdb.Layout()
    layout.read(str(tmp_path / "cell_x.gds"))
    top = layout.top_cell()
    index = layout.find_layer(*LAYERS["polyres"])
    bodies = [p.bbox() for p in kdb.Region(top.begin_shapes_rec(index)).each_merged()]
    band = sorted({box.bottom + box.top for box in bodies})
    assert len(band) == 2

    # column 0 lies 410 nm of ring tap, 1000 nm of space and half a body in
    first = 410 + 1000 + 175
    assert TAP_WIDTH == 410 and rule("xhigh_to_tap") == 1000
    y1, y2 = band[0] / 2000, band[1] / 2000
    hand = {"r1": ((first + 7 / 3 * 830) / 1000, (2 * y1 + y2) / 3),
            "r2": ((first + 8 / 3 * 830) / 1000, (2 * y1 + y2) / 3)}

    record = json.loads((tmp_path / "cell_x.json").read_text())
    cells_taken = {name: sorted((place["row"], place["column"])
                                for place in record["segments"]
                                if place["resistor"] == name) for name in hand}
    assert cells_taken == {"r1": [(1, 2), (1, 3), (2, 2)], "r2": [(1, 1), (1, 4), (2, 3)]}
    # the short row's dummies stand next to its segments
    assert sorted((place["row"], place["column"]) for place in record["dummies"]) == \
        [(1, 0), (1, 5), (2, 1), (2, 4)]
    assert len(bodies) == 10
    groups = {}
    for place in record["segments"]:
        key = (round(place["x_um"] * 2000), round(place["y_um"] * 2000))
        groups.setdefault(place["resistor"], []).extend(
            box for box in bodies if doubled_centre(box) == key)
    for resistor, (x, y) in hand.items():
        assert len(groups[resistor]) == 3
        measured = centroid(groups[resistor])
        assert abs(measured[0] - x) < 1e-3 and abs(measured[1] - y) < 1e-3, resistor


# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------

def chain(circuit, group):
    """The devices of a group in chain order, checked to be one series chain."""
    devices = [device for device in circuit.devices if device.group == group]
    devices.sort(key=lambda device: int(device.name.rsplit("_s", 1)[1]))
    for before, after in zip(devices, devices[1:]):
        assert before.terminals["r1"] == after.terminals["r0"], after.name
    return devices


def test_vref_res_chains(builds):
    built = builds["vref_res"]
    sizes = cells.load_sizes()["resistor"]
    r1, r2 = chain(built.circuit, "r1"), chain(built.circuit, "r2")
    assert len(r1) == 24 and len(r2) == 111
    assert (r1[0].terminals["r0"], r1[-1].terminals["r1"]) == ("r1top", "vss")
    assert (r2[0].terminals["r0"], r2[-1].terminals["r1"]) == ("gout", "t63")
    uses = Counter(net for device in r1 + r2
                   for net in (device.terminals["r0"], device.terminals["r1"]))
    inner = [device.terminals["r1"] for device in (r1[:-1] + r2[:-1])]
    assert all(uses[net] == 2 for net in inner)
    for device in r1 + r2:
        assert device.model == MODEL
        assert device.terminals["b"] == "vss"
        assert device.params["l"] == sizes["segment_l_um"]


def test_vref_res_dummy_count(builds):
    built = builds["vref_res"]
    assert len(built.record["dummies"]) == 6
    assert Counter(device.group for device in built.circuit.devices) == \
        {"r1": 24, "r2": 111, "dummy": 6}


@pytest.mark.parametrize("name", NAMES)
def test_dummies_in_the_circuit_on_ground(builds, name):
    built = builds[name]
    ground = built.array.ground
    devices = {device.name: device for device in built.circuit.devices
               if device.group == "dummy"}
    assert sorted(devices) == sorted(place["name"] for place in built.record["dummies"])
    for device in devices.values():
        assert device.model == MODEL
        assert device.terminals == {"r0": ground, "r1": ground, "b": ground}, device.name
        assert device.params["l"] == built.array.segment.l_um
    for text in (built.lvs, built.sim):
        cards = [line.split() for line in text.splitlines() if line.startswith("X")]
        [length] = {card[-1] for card in cards}
        for device in devices:
            assert [f"X{device}", ground, ground, ground, MODEL, length] in cards, device


def test_vref_res_taps(builds):
    built = builds["vref_res"]
    taps = [f"t{k}" for k in range(64)]
    ports = built.circuit.ports
    start = ports.index("t0")
    assert ports[start:start + 64] == taps
    for low, high in zip(taps, taps[1:]):
        joined = [device.name for device in built.circuit.devices
                  if {device.terminals["r0"], device.terminals["r1"]} == {low, high}]
        assert len(joined) == 1, (low, high)


@pytest.mark.parametrize("name", NAMES)
def test_lvs_netlist_has_no_multiplier(builds, name):
    built = builds[name]
    assert built.lvs.count(f".subckt {name} ") == 1
    assert not re.search(r"\b(m|mult)\s*=", built.lvs, re.IGNORECASE)
    devices = [line for line in built.lvs.splitlines() if line.startswith("X")]
    assert len(devices) == len(built.record["segments"]) + len(built.record["dummies"])


# ----------------------------------------------------------------------------
# Connectivity of the GDS
# ----------------------------------------------------------------------------

def port_nets(built):
    """(port text, extracted net) of every met2 pin and the met1 ground pin."""
    texts = [(text, built.net_at("met2", x, y)) for text, x, y in built.texts("met2")]
    texts += [(text, built.net_at("met1", x, y)) for text, x, y in built.texts("met1")]
    return texts


@pytest.mark.parametrize("name", NAMES)
def test_port_texts_on_separate_nets(builds, name):
    texts = port_nets(builds[name])
    assert len({text for text, _ in texts}) == len(texts)
    assert len({cluster for _, cluster in texts}) == len(texts)


@pytest.mark.parametrize("name", NAMES)
def test_heads_meet_on_their_nets(builds, name):
    built = builds[name]
    devices = {device.name: device for device in built.circuit.devices}
    owner = dict(port_nets(built))

    # walk each chain from its start pin, one head pair at a time
    for resistor in built.array.resistors:
        places = sorted((place for place in built.record["segments"]
                         if place["resistor"] == resistor.name),
                        key=lambda place: place["index"])
        net = resistor.nodes()[0]
        for place in places:
            terminals = devices[place["name"]].terminals
            assert terminals["r0"] == net, place["name"]
            heads = set(built.heads(built.body_at(place)))
            assert len(heads) == 2 and owner[net] in heads, place["name"]
            [other] = heads - {owner[net]}
            net = terminals["r1"]
            assert owner.setdefault(net, other) == other, place["name"]
        assert net == resistor.nodes()[-1]
    assert len(set(owner.values())) == len(owner)

    ground = owner[built.array.ground]
    for place in built.record["dummies"]:
        assert set(built.heads(built.body_at(place))) == {ground}, place["name"]


def test_vref_res_tap_heads(builds):
    built = builds["vref_res"]
    devices = {device.name: device for device in built.circuit.devices}
    pins = {text: built.net_at("met2", x, y) for text, x, y in built.texts("met2")}
    touched = Counter()
    for place in built.record["segments"]:
        for cluster in built.heads(built.body_at(place)):
            touched[cluster] += 1
    for k in range(64):
        net = f"t{k}"
        meeting = [name for name, device in devices.items()
                   if net in (device.terminals["r0"], device.terminals["r1"])]
        assert touched[pins[net]] == len(meeting) == (1 if k == 63 else 2), net
