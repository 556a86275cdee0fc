# ----------------------------------------------------------------------------
# test_mim.py: MIM units, arrays, test cells and vref_cc
# ----------------------------------------------------------------------------

import json
import math
import os
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from blocks.arrays import cells as test_cells
from blocks.vref import cells as vref_cells
from daptile.arrays import cell
from daptile.arrays.mim_array import GAP, PLATE_GAP, MimArray, build
from daptile.arrays.mos_array import ArrayError
from daptile.circuit import CircuitError
from daptile.netlist import lvs_netlist
from daptile.primitives import mim
from daptile.primitives.mim import MimUnit
from daptile.primitives.mos import SizeError
from daptile.tech import sky130
from daptile.tech.sky130 import LAYERS, PIN_PURPOSE

CASES = Path(__file__).resolve().parent / "cases"
MIM_CELLS = {name: test_cells.CELLS[name] for name, _ in test_cells.MIM_CELLS}
RINGLESS_CELLS = {name: test_cells.CELLS[name]
                  for name, *_ in test_cells.RINGLESS_CELLS}
FACTORIES = {**MIM_CELLS, **RINGLESS_CELLS, "vref_cc": vref_cells.cc}
NAMES = list(FACTORIES)
RINGED = list(MIM_CELLS)
RINGLESS = list(RINGLESS_CELLS) + ["vref_cc"]


def array(w=2.0, l=2.0, rows=2, columns=2, **options):
    nets = {"top": "a", "bottom": "b"}
    nets.update(options)
    return MimArray("arr_test", w, l, rows, columns, **nets)


def unmatched(w=2.0, l=2.0, rows=2, columns=2, **options):
    return array(w, l, rows, columns, matched=False, **options)


def grid(array):
    """Bands and slots of the drawn grid, the ring included."""
    margin = 2 if array.matched else 0
    return array.rows + margin, array.columns + margin


# ----------------------------------------------------------------------------
# Build in a scratch folder and read back
# ----------------------------------------------------------------------------

class Built:
    """One cell as built: its array, and its GDS, record and netlist from disk."""

    def __init__(self, name, folder):
        gds, netlist = folder / "gds", folder / "netlist"
        build(FACTORIES[name](), str(gds), str(netlist), test_cells.SOURCE)
        self.array = FACTORIES[name]()
        self.circuit = self.array.circuit
        self.record = json.loads((gds / f"{name}.json").read_text())
        self.lvs = (netlist / f"{name}.spice").read_text()
        self.layout = kdb.Layout()
        self.layout.read(str(gds / f"{name}.gds"))
        self.top = self.layout.top_cell()
        self._extract()

    def region(self, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        assert index is not None, f"{self.top.name} draws no {layer}"
        return kdb.Region(self.top.begin_shapes_rec(index))

    def _extract(self):
        # A via3 cut inside the capm joins the top plate to met4, and one
        # outside it joins met3 to met4: the capm never touches its met3.
        extractor = kdb.LayoutToNetlist(
            kdb.RecursiveShapeIterator(self.layout, self.top, []))
        layers = {key: extractor.make_layer(self.layout.layer(*LAYERS[key]), key)
                  for key in ("met2", "via2", "met3", "via3", "met4", "capm")}
        plate_cuts = layers["via3"] & layers["capm"]
        wire_cuts = layers["via3"] - layers["capm"]
        extractor.register(plate_cuts, "plate_cuts")
        extractor.register(wire_cuts, "wire_cuts")
        for layer in list(layers.values()) + [plate_cuts, wire_cuts]:
            extractor.connect(layer)
        for lower, cut, upper in (("met2", "via2", "met3"),):
            extractor.connect(layers[lower], layers[cut])
            extractor.connect(layers[cut], layers[upper])
        extractor.connect(layers["met3"], wire_cuts)
        extractor.connect(wire_cuts, layers["met4"])
        extractor.connect(layers["capm"], plate_cuts)
        extractor.connect(plate_cuts, layers["met4"])
        for metal in ("met3", "met4"):
            pins = extractor.make_text_layer(
                self.layout.layer(LAYERS[metal][0], PIN_PURPOSE), f"{metal}_pin")
            extractor.connect(layers[metal], pins)
        extractor.extract_netlist()
        self.extractor, self.layers = extractor, layers

    def net_at(self, layer, x, y):
        net = self.extractor.probe_net(self.layers[layer], kdb.Point(x, y))
        return None if net is None else net.name

    def capms(self):
        return sorted((box.left, box.bottom, box.right, box.top)
                      for box in (polygon.bbox() for polygon in
                                  self.region("capm").merged().each()))


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mim")
    return {name: Built(name, folder) for name in NAMES}


def places(built):
    return built.record["units"] + built.record["dummies"]


def pin_metals(array):
    metals = {array.top: "met4", array.bottom: "met3"}
    if array.matched:
        metals[array.ground] = "met4"
    return metals


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", NAMES)
def test_every_unit_drawn_alike_on_one_pitch(builds, name):
    built = builds[name]
    bands, slots = grid(built.array)
    unit = built.array.unit
    gap = GAP if built.array.matched else PLATE_GAP
    capms = built.capms()
    assert len(capms) == bands * slots
    assert {(x1 - x0, y1 - y0) for x0, y0, x1, y1 in capms} == {(unit.w, unit.l)}

    xs = sorted({box[0] for box in capms})
    ys = sorted({box[1] for box in capms})
    assert len(xs) == slots and len(ys) == bands
    assert {b - a for a, b in zip(xs, xs[1:])} <= {unit.w + gap}
    assert {b - a for a, b in zip(ys, ys[1:])} <= {unit.l + gap}
    assert built.record["pitch_um"] == [(unit.w + gap) / 1000, (unit.l + gap) / 1000]


@pytest.mark.parametrize("name", NAMES)
def test_every_unit_has_its_cuts_and_landing(builds, name):
    built = builds[name]
    unit = built.array.unit
    cuts = built.region("via3")
    met4 = built.region("met4")
    per_unit = None
    for x0, y0, x1, y1 in built.capms():
        inside = cuts & kdb.Region(kdb.Box(x0, y0, x1, y1))
        per_unit = per_unit or inside.count()
        assert inside.count() == per_unit > 0
        landing = kdb.Region(kdb.Box(*unit.landing(x0, y0)))
        assert (landing - met4).is_empty()


@pytest.mark.parametrize("name", RINGED)
def test_dummy_ring_complete(builds, name):
    built = builds[name]
    rows, columns = built.record["rows"], built.record["columns"]
    taken = sorted((place["row"], place["column"]) for place in places(built))
    assert taken == [(r, c) for r in range(rows + 2) for c in range(columns + 2)]
    border = {(r, c) for r, c in taken if r in (0, rows + 1) or c in (0, columns + 1)}
    assert {(d["row"], d["column"]) for d in built.record["dummies"]} == border
    assert len(built.record["units"]) == rows * columns
    assert built.record["matched"] is built.record["ring"] is True


@pytest.mark.parametrize("name", RINGLESS)
def test_ringless_draws_its_units_only(builds, name):
    built = builds[name]
    record, unit = built.record, built.array.unit
    rows, columns = record["rows"], record["columns"]
    assert record["matched"] is record["ring"] is False
    assert record["dummies"] == []
    taken = sorted((place["row"], place["column"]) for place in record["units"])
    assert taken == [(r, c) for r in range(rows) for c in range(columns)]

    # every capm drawn is the capm of one of those units (centres doubled, as
    # an odd side puts them on the half nm)
    centres = sorted((round(place["x_um"] * 2000), round(place["y_um"] * 2000))
                     for place in record["units"])
    assert [(x0 + x1, y0 + y1) for x0, y0, x1, y1 in built.capms()] == centres
    x0, y0, x1, y1 = built.array.box
    assert built.array.origin(0, 0)[0] - mim.PLATE == x0
    assert built.array.origin(0, columns - 1)[0] + unit.w + mim.PLATE == x1
    assert built.array.origin(rows - 1, 0)[1] + unit.l + mim.PLATE == y1
    assert built.region("met3").bbox() == kdb.Box(x0, y0, x1, y1)


@pytest.mark.parametrize("name", NAMES)
def test_plates_on_their_nets(builds, name):
    built = builds[name]
    top, bottom, ground = (built.array.top, built.array.bottom, built.array.ground)
    unit = built.array.unit
    centres = {(round(p["x_um"] * 2000), round(p["y_um"] * 2000)): p
               for p in places(built)}
    dummies = {d["name"] for d in built.record["dummies"]}
    for x0, y0, x1, y1 in built.capms():
        place = centres[(x0 + x1, y0 + y1)]
        plate_corner = (x0 - mim.PLATE // 2, y0 - mim.PLATE // 2)
        nets = (built.net_at("capm", x0 + unit.w // 2, y0 + unit.l // 2),
                built.net_at("met3", *plate_corner))
        if place["name"] in dummies:
            assert nets == (ground, ground), place["name"]
        else:
            assert nets == (top, bottom), place["name"]


@pytest.mark.parametrize("name", NAMES)
def test_pins_on_the_lower_side(builds, name):
    built = builds[name]
    metals = pin_metals(built.array)
    lowest = built.capms()[0][1]
    texts = []
    for metal in ("met3", "met4"):
        index = built.layout.find_layer(LAYERS[metal][0], PIN_PURPOSE)
        for text in kdb.Texts(built.top.shapes(index)).each():
            texts.append((text.string, metal))
            assert text.y < lowest - sky130.rule("capm_to_met3")
            assert built.net_at(metal, text.x, text.y) == text.string
    assert sorted(texts) == sorted(metals.items())
    assert {net: pin["metal"] for net, pin in built.record["pins"].items()} == metals


@pytest.mark.parametrize("name", NAMES)
def test_pin_strip_holds_every_pin(builds, name):
    built = builds[name]
    record = built.record
    width = record["box_um"][2]
    assert record["pin_strip_um"] == [0.0, 0.0, width, 1.0]
    x0, y0, x1, y1 = record["pin_strip_um"]
    for net, pin in record["pins"].items():
        a0, b0, a1, b1 = pin["box_um"]
        assert x0 <= a0 < a1 <= x1 and y0 == b0 < b1 == y1, net
    lowest = built.capms()[0][1]
    assert lowest - round(y1 * 1000) >= sky130.rule("capm_to_met3")


@pytest.mark.parametrize("name", RINGLESS)
def test_ringless_pins_side_by_side(builds, name):
    # a met4 riser landing on the met3 pin through via3 keeps m4.2 from the trunk
    built = builds[name]
    pins = built.record["pins"]
    top, bottom = pins[built.array.top]["box_um"], pins[built.array.bottom]["box_um"]
    space = round(bottom[0] * 1000) - round(top[2] * 1000)
    assert space == sky130.rule("met4_space")
    assert round((top[2] - top[0]) * 1000) == 800
    assert round((bottom[2] - bottom[0]) * 1000) >= (sky130.rule("via3")
                                                     + 2 * sky130.rule("met4_over_via3"))


def test_no_tap_ring_and_nothing_below_met2(builds):
    built = builds["arr_mim_mid"]
    for layer in ("tap", "diff", "poly", "li1", "met1", "nwell"):
        index = built.layout.find_layer(*LAYERS[layer])
        assert index is None or built.top.shapes(index).is_empty(), layer


@pytest.mark.parametrize("name", RINGLESS)
def test_ringless_draws_nothing_below_met3(builds, name):
    # no via2 anywhere keeps capm.8, and one met3 net keeps capm.11
    built = builds[name]
    for layer in ("tap", "diff", "poly", "li1", "met1", "nwell", "met2", "via2"):
        index = built.layout.find_layer(*LAYERS[layer])
        assert index is None or built.top.shapes(index).is_empty(), layer
    assert built.region("met3").merged().count() == 1
    x0, y0 = built.array.origin(0, 0)
    assert built.net_at("met3", x0 - mim.PLATE // 2, y0) == built.array.bottom


# ----------------------------------------------------------------------------
# Record and circuit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", NAMES)
def test_record(builds, name):
    built = builds[name]
    record, unit = built.record, built.array.unit
    assert record["cell"] == name == built.top.name
    assert (record["w_um"], record["l_um"]) == (unit.w / 1000, unit.l / 1000)
    assert (record["rows"], record["columns"]) == (built.array.rows, built.array.columns)
    names = [place["name"] for place in places(built)]
    assert len(set(names)) == len(names)
    assert set(record["pins"]) == set(built.circuit.ports)
    for place in places(built):
        assert set(place) == {"name", "row", "column", "x_um", "y_um"}
    assert record["matched"] is record["ring"] is built.array.matched
    nets = {"top": built.array.top, "bottom": built.array.bottom}
    if built.array.matched:
        nets["ground"] = built.array.ground
    assert record["nets"] == nets
    assert record == built.array.record


@pytest.mark.parametrize("name", NAMES)
def test_one_device_per_unit(builds, name):
    built = builds[name]
    array = built.array
    devices = built.circuit.devices
    bands, slots = grid(array)
    assert len(devices) == bands * slots
    assert sum(device.group == "unit" for device in devices) == array.rows * array.columns
    by_name = {device.name: device for device in devices}
    for unit in built.record["units"]:
        device = by_name[unit["name"]]
        assert device.terminals == {"c0": array.top, "c1": array.bottom}
        assert device.group == "unit"
    for dummy in built.record["dummies"]:
        device = by_name[dummy["name"]]
        assert device.terminals == {"c0": array.ground, "c1": array.ground}
        assert device.group == "dummy"
    for device in devices:
        assert device.model == mim.MODEL
        assert device.params == {"w": array.unit.w / 1000, "l": array.unit.l / 1000}


@pytest.mark.parametrize("name", NAMES)
def test_lvs_netlist_top_plate_first_and_no_multiplier(builds, name):
    built = builds[name]
    array = built.array
    lines = [line for line in built.lvs.splitlines() if line.startswith("X")]
    bands, slots = grid(array)
    assert len(lines) == bands * slots
    side = f"{array.unit.w / 1000:g}"
    for line in lines:
        assert re.fullmatch(rf"X\w+ (\w+) (\w+) {mim.MODEL} W={side} L={side}", line)
        assert not re.search(r"\bm(ult)?=", line, re.I)
    assert f"Xc0 {array.top} {array.bottom} {mim.MODEL}" in built.lvs


def test_ports_in_the_given_order():
    built = array(ports=["vss", "b", "a"])
    assert built.circuit.ports == ["vss", "b", "a"]
    assert ".subckt arr_test vss b a" in lvs_netlist(built.circuit, "tests/test_mim.py")


def test_ringless_ports():
    assert unmatched().circuit.ports == ["a", "b"]
    built = unmatched(ports=["b", "a"])
    assert built.circuit.ports == ["b", "a"]
    assert ".subckt arr_test b a\n" in lvs_netlist(built.circuit, "tests/test_mim.py")


# ----------------------------------------------------------------------------
# Unit sizes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("w, l", [(1.0, 1.0), (30.0, 30.0), (1.0, 20.0), (20.0, 1.0),
                                  (1.5, 29.995)])
def test_unit_sizes_accepted(w, l):
    assert array(w, l).unit.w == round(w * 1000)


@pytest.mark.parametrize("key", ["w", "l"])
@pytest.mark.parametrize("value, limit", [(0.995, "1 to 30 um"), (30.005, "1 to 30 um")])
def test_unit_size_past_the_range(key, value, limit):
    sizes = {"w": 10.0, "l": 10.0, key: value}
    with pytest.raises(SizeError, match=rf"^cell arr_test: {mim.MODEL} "
                                        rf"{key.upper()}={value:g} um is outside .*"
                                        rf"\({limit}\)"):
        array(**sizes)


@pytest.mark.parametrize("key", ["w", "l"])
@pytest.mark.parametrize("value", [10.002, 1.0001, 29.999])
def test_unit_size_off_the_grid(key, value):
    sizes = {"w": 10.0, "l": 10.0, key: value}
    with pytest.raises(SizeError, match=rf"^cell arr_test: .* {key.upper()}={value:g} "
                                        rf"um is not on the 5 nm manufacturing grid"):
        array(**sizes)


@pytest.mark.parametrize("w, l", [(1.0, 20.005), (20.005, 1.0), (1.2, 24.05)])
def test_unit_sides_past_the_aspect_ratio(w, l):
    with pytest.raises(SizeError, match=r"^cell arr_test: .* more than 20 times "
                                        r"the other \(capm.6\)"):
        array(w, l)


@pytest.mark.parametrize("key", ["w", "l"])
@pytest.mark.parametrize("value", ["ten", None, True, float("nan"), float("inf"), 0, -2.0])
def test_garbled_unit_size(key, value):
    sizes = {"w": 10.0, "l": 10.0, key: value}
    with pytest.raises(SizeError, match=rf"^cell arr_test: {mim.MODEL} "
                                        rf"{key.upper()}=.* is not a"):
        array(**sizes)


def test_unit_without_a_cell_names_no_cell():
    with pytest.raises(SizeError, match=rf"^{mim.MODEL} W=0.5 um is outside"):
        MimUnit(0.5, 1.0)


def test_smallest_unit_holds_a_cut_within_capm_rules():
    rule = sky130.rule
    smallest = sky130.PASSIVE_MODELS[mim.MODEL]["w"][0] * 1000
    assert smallest == rule("capm_width")
    assert 2 * rule("capm_over_via3") + rule("via3") <= smallest


# ----------------------------------------------------------------------------
# Array refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("key", ["rows", "columns"])
@pytest.mark.parametrize("value", [0, -1, 1.5, True, "2", None])
def test_rows_and_columns_refused(key, value):
    counts = {"rows": 2, "columns": 2, key: value}
    with pytest.raises(ArrayError, match=rf"^cell arr_test: {key}={value!r} must be "
                                         rf"a whole number, at least 1"):
        array(**counts)


def test_one_by_one_accepted():
    built = array(rows=1, columns=1)
    assert len(built.circuit.devices) == 9
    built = unmatched(rows=1, columns=1)
    assert [device.name for device in built.circuit.devices] == ["c0"]


@pytest.mark.parametrize("matched", [0, 1, "no", None, "False"])
def test_matched_that_is_not_true_or_false(matched):
    with pytest.raises(ArrayError, match=rf"^cell arr_test: matched="
                                         rf"{re.escape(repr(matched))} must be True "
                                         rf"or False"):
        array(matched=matched)


@pytest.mark.parametrize("ground", ["vss", "a", "b", "", 5])
def test_ground_given_to_an_unmatched_array(ground):
    with pytest.raises(ArrayError, match=rf"^cell arr_test: an unmatched array has "
                                         rf"no dummy ring and no ground net, but "
                                         rf"ground is {re.escape(repr(ground))}"):
        unmatched(ground=ground)


def test_unmatched_array_with_ground_none():
    assert unmatched(ground=None).circuit.ports == ["a", "b"]


@pytest.mark.parametrize("ports", [["a", "b", "vss"], ["a"], ["a", "a"],
                                   ["a", "vss"], ["a", "b", "b"], [None, "a"], []])
def test_ports_of_an_unmatched_array_that_are_not_its_two_nets(ports):
    with pytest.raises(ArrayError, match=r"^cell arr_test: ports .* of an unmatched "
                                         r"array must be exactly the nets a and b"):
        unmatched(ports=ports)


def test_unmatched_array_refuses_top_on_bottom_and_bad_names():
    with pytest.raises(ArrayError, match="^cell arr_test: top and bottom are both net a"):
        unmatched(bottom="a")
    with pytest.raises(ArrayError, match="^cell arr_test: top net 'a b' is not a net"):
        unmatched(top="a b")


# ----------------------------------------------------------------------------
# Unmatched arrays: gap and pins
# ----------------------------------------------------------------------------

def test_unmatched_gap_is_the_capm_space():
    # one bottom plate under every unit leaves capm.2a as the only rule between
    # them; capm.2b and capm.11 apply between different met3 plates
    assert PLATE_GAP == sky130.rule("capm_space") == 840
    assert PLATE_GAP < GAP
    built = unmatched(10.0, 10.0, 3, 2)
    assert built.pitch == (10000 + PLATE_GAP, 10000 + PLATE_GAP)
    x0, y0 = built.origin(0, 0)
    x1, y1 = built.origin(2, 1)
    assert (x1 - x0, y1 - y0) == (10000 + PLATE_GAP, 2 * (10000 + PLATE_GAP))


def test_unmatched_array_is_smaller_than_its_matched_twin():
    ringless, ringed = unmatched(10.0, 10.0), array(10.0, 10.0)
    assert ringless.box[2] == 2 * 10000 + PLATE_GAP + 2 * mim.PLATE
    assert ringless.box[3] == (1000 + sky130.rule("capm_to_met3") + 2 * 10000
                               + PLATE_GAP + mim.PLATE)
    assert ringless.box[2] < ringed.box[2] and ringless.box[3] < ringed.box[3]


def trunk_and_lead(built):
    (_, top), (_, bottom) = built.pins[built.top], built.pins[built.bottom]
    return top, bottom


@pytest.mark.parametrize("side, trunk", [(1.29, 800), (1.285, 795), (1.0, 510)])
def test_narrow_unmatched_array_narrows_its_trunk(side, trunk):
    # one column 1.29 um wide is the narrowest that holds the whole 0.8 um trunk,
    # 0.4 um of met4 space and the 0.37 um met3 pin
    built = unmatched(side, side, 1, 1)
    top, bottom = trunk_and_lead(built)
    assert top[2] - top[0] == trunk >= sky130.rule("met4_width")
    assert bottom[0] - top[2] == sky130.rule("met4_space")
    assert 0 <= top[0] and bottom[2] <= built.box[2]
    landing = built.unit.landing(*built.origin(0, 0))
    assert top[0] < landing[2] and top[2] > landing[0]


def test_wide_unmatched_array_centres_its_pins():
    built = unmatched(10.0, 10.0, 1, 3)
    top, bottom = trunk_and_lead(built)
    assert top[2] - top[0] == 800
    assert abs((top[0] + bottom[2]) - built.box[2]) <= 5


def test_top_and_bottom_on_one_net():
    with pytest.raises(ArrayError, match="^cell arr_test: top and bottom are both net a"):
        array(bottom="a")


@pytest.mark.parametrize("plate", ["top", "bottom"])
def test_ground_on_a_plate_net(plate):
    net = {"top": "a", "bottom": "b"}[plate]
    with pytest.raises(ArrayError, match=f"^cell arr_test: the ground net {net} of "
                                         f"the dummy ring is also"):
        array(ground=net)


@pytest.mark.parametrize("key", ["top", "bottom", "ground"])
@pytest.mark.parametrize("net", ["a b", "", None, 5, "x;y"])
def test_net_that_is_not_a_net_name(key, net):
    with pytest.raises(ArrayError, match=rf"^cell arr_test: {key} net "
                                         rf"{re.escape(repr(net))} is not a net name"):
        array(**{key: net})


@pytest.mark.parametrize("ports", [["a", "b"], ["a", "b", "vss", "x"],
                                   ["a", "a", "vss"], ["a", "b", "gnd"], [None, "a", "b"]])
def test_ports_that_are_not_the_three_nets(ports):
    with pytest.raises(ArrayError, match=r"^cell arr_test: ports .* must be exactly "
                                         r"the nets a, b and vss"):
        array(ports=ports)


def test_cell_name_that_is_not_a_name():
    with pytest.raises(CircuitError, match="circuit name '1 cap' is not a name"):
        MimArray("1 cap", 2.0, 2.0, 1, 1, top="a", bottom="b")


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def test_build_writes_all_four_files(tmp_path):
    build(array(), str(tmp_path / "gds"), str(tmp_path / "netlist"), "tests/test_mim.py")
    assert sorted(os.listdir(tmp_path / "gds")) == ["arr_test.gds", "arr_test.json"]
    assert sorted(os.listdir(tmp_path / "netlist")) == ["arr_test.sim.spice",
                                                         "arr_test.spice"]


def refuse(circuit, source):
    raise CircuitError(f"circuit {circuit.name}: refused")


def test_refused_build_leaves_earlier_files(tmp_path, monkeypatch):
    build(array(), str(tmp_path), str(tmp_path), "tests/test_mim.py")
    before = {path.name: path.read_bytes() for path in tmp_path.iterdir()}
    monkeypatch.setattr(cell, "lvs_netlist", refuse)
    with pytest.raises(CircuitError, match="refused"):
        build(array(w=3.0, l=3.0), str(tmp_path), str(tmp_path), "tests/test_mim.py")
    assert {path.name: path.read_bytes() for path in tmp_path.iterdir()} == before


def test_refused_build_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(cell, "lvs_netlist", refuse)
    with pytest.raises(CircuitError, match="refused"):
        build(array(), str(tmp_path), str(tmp_path), "tests/test_mim.py")
    assert list(tmp_path.iterdir()) == []


def test_refused_cell_writes_nothing(tmp_path):
    with pytest.raises(SizeError):
        build(array(w=0.995), str(tmp_path), str(tmp_path), "tests/test_mim.py")
    assert list(tmp_path.iterdir()) == []


# ----------------------------------------------------------------------------
# Test cells and vref_cc
# ----------------------------------------------------------------------------

def test_test_cells_span_the_unit_range():
    sides = {name: make().unit.w / 1000 for name, make in MIM_CELLS.items()}
    assert sides == {"arr_mim_min": 1.0, "arr_mim_mid": 10.0, "arr_mim_max": 30.0}
    assert all(make().matched for make in MIM_CELLS.values())


def test_ringless_test_cells():
    shapes = {name: (make().rows, make().columns, make().unit.w / 1000, make().matched)
              for name, make in RINGLESS_CELLS.items()}
    assert shapes == {"arr_mim_ringless": (2, 2, 10.0, False),
                      "arr_mim_ringless_one": (1, 1, 16.0, False)}


def test_vref_cc_by_hand():
    # 3 x 3 units of 23.405 um; the model side is 23.405 - 0.025 = 23.38 um, and
    # each unit gives 2.00 fF/um2 x 23.38^2 + 0.19 fF/um x 4 x 23.38.
    cc = vref_cells.cc()
    assert (cc.rows, cc.columns, cc.unit.w_um, cc.unit.l_um) == (3, 3, 23.405, 23.405)
    unit_ff = 2.00 * 546.6244 + 0.19 * 93.52
    assert unit_ff == pytest.approx(1111.0176)
    assert cc.capacitance_ff() == pytest.approx(9 * unit_ff, rel=1e-9)
    assert cc.capacitance_ff() == pytest.approx(10000, rel=0.002)
    assert cc.circuit.ports == ["cc_top", "cc_bot"]
    assert not cc.matched and cc.record["dummies"] == []


@pytest.mark.parametrize("name, count, side, unit_ff", [
    # 9.975 um model side: 2.00 x 99.500625 + 0.19 x 39.9
    ("arr_mim_ringless",     4, 10.0, 199.00125 + 7.581),
    # 15.975 um model side: 2.00 x 255.200625 + 0.19 x 63.9
    ("arr_mim_ringless_one", 1, 16.0, 510.40125 + 12.141),
])
def test_ringless_cell_capacitance_from_the_kit_coefficients(name, count, side, unit_ff):
    cell = RINGLESS_CELLS[name]()
    assert (cell.rows * cell.columns, cell.unit.w_um) == (count, side)
    assert cell.unit.l_um == side
    assert cell.capacitance_ff() == pytest.approx(count * unit_ff, rel=1e-9)
    assert cell.record["capacitance_ff"] == round(count * unit_ff, 3)


def test_vref_cc_grid_has_the_least_area():
    chosen = vref_cells.cc()
    x0, y0, x1, y1 = chosen.box
    for count in range(1, vref_cells.CC_LARGEST_GRID + 1):
        side = vref_cells.square_side(10000 / count ** 2)
        if not 1.0 <= side <= 30.0:
            continue
        other = MimArray("vref_cc", side, side, count, count, top="cc_top",
                         bottom="cc_bot", matched=False)
        a0, b0, a1, b1 = other.box
        assert (x1 - x0) * (y1 - y0) <= (a1 - a0) * (b1 - b0), count


def test_model_coefficients_match_the_kit():
    root = Path(sky130.kit_root()) / "libs.tech" / "ngspice"
    typical = (root / "r+c" / "res_typical__cap_typical__lin.spice").read_text()
    bias = (root / "sky130_fd_pr__model__r+c.model.spice").read_text()

    def parameter(text, name):
        found = re.findall(rf"^\+\s*{name}\s*=\s*([-+0-9.eE]+)(u?)", text, re.M)
        assert len(found) == 1, f"{name} is not given once"
        value, unit = found[0]
        return float(value) * (1e-6 if unit else 1)

    assert parameter(typical, "camimc") == pytest.approx(mim.AREA_FF_PER_UM2 * 1e-15)
    assert parameter(typical, "cpmimc") == pytest.approx(mim.PERIMETER_FF_PER_UM * 1e-15)
    assert parameter(bias, "m3_dw") == pytest.approx(mim.SIDE_BIAS_UM * 1e-6)


@pytest.mark.parametrize("sizes, pf", [
    ({},                                 10.0),
    ({"buffer": {"gm_us": 10.0}},        10.0),
    ({"buffer": {"cc_pf": 2.0}},         2.0),
    ({"buffer": {"cc_pf": 12}},          12.0),
])
def test_cc_value(sizes, pf):
    assert vref_cells.cc_value(sizes) == pf
    assert vref_cells.cc(sizes).capacitance_ff() == pytest.approx(pf * 1000, rel=0.005)
    assert vref_cells.cc(sizes).matched is False


@pytest.mark.parametrize("sizes, message", [
    ([5.0],                              "sizes: list is not a sizing record"),
    ({"buffer": 5.0},                    "sizes: buffer 5.0 is not a table"),
    ({"buffer": {"cc_pf": "five"}},      "sizes: buffer.cc_pf='five' is not a positive"),
    ({"buffer": {"cc_pf": None}},        "sizes: buffer.cc_pf=None is not a positive"),
    ({"buffer": {"cc_pf": True}},        "sizes: buffer.cc_pf=True is not a positive"),
    ({"buffer": {"cc_pf": 0}},           "sizes: buffer.cc_pf=0 is not a positive"),
    ({"buffer": {"cc_pf": -5.0}},        "sizes: buffer.cc_pf=-5.0 is not a positive"),
    ({"buffer": {"cc_pf": math.nan}},    "sizes: buffer.cc_pf=nan is not a positive"),
    ({"buffer": {"cc_pf": math.inf}},    "sizes: buffer.cc_pf=inf is not a positive"),
])
def test_garbled_cc(sizes, message):
    with pytest.raises(ValueError, match=f"^{re.escape(message)}"):
        vref_cells.cc(sizes)


@pytest.mark.parametrize("pf", [0.001, 2000.0])
def test_cc_that_no_grid_gives(pf):
    with pytest.raises(ValueError, match=rf"^sizes: buffer.cc_pf={pf:g} pF needs a "
                                         rf"grid of units from 1 to 30 um"):
        vref_cells.cc({"buffer": {"cc_pf": pf}})


# ----------------------------------------------------------------------------
# Sizing records read from files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, pf", [("mim_sizes_cc_2pf.json", 2.0),
                                      ("mim_sizes_no_cc.json", 10.0)])
def test_cc_from_a_sizes_file(case, pf):
    array = vref_cells.cc(vref_cells.load_sizes(str(CASES / case)))
    assert array.capacitance_ff() == pytest.approx(pf * 1000, rel=0.005)


@pytest.mark.parametrize("case, message", [
    ("mim_sizes_truncated.json",   "sizes .*mim_sizes_truncated.json: "),
    ("mim_sizes_cc_text.json",     "sizes: buffer.cc_pf='five' is not"),
    ("mim_sizes_buffer_list.json", r"sizes: buffer \[5.0\] is not a table"),
    ("mim_sizes_missing.json",     "sizes .*mim_sizes_missing.json: "),
])
def test_cc_refuses_a_bad_sizes_file(case, message):
    with pytest.raises(ValueError, match=message):
        vref_cells.cc(vref_cells.load_sizes(str(CASES / case)))
