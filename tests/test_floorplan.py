# ----------------------------------------------------------------------------
# test_floorplan.py: vref rows, capacitor cover and bounding box
# ----------------------------------------------------------------------------

import copy
import json

import pytest

from blocks.vref import cells, floorplan, sizing
from blocks.vref.floorplan import FloorplanError, Plan

# ----------------------------------------------------------------------------
# The landed floorplan
# ----------------------------------------------------------------------------


@pytest.fixture(scope="module")
def sizes():
    return cells.load_sizes()


@pytest.fixture(scope="module")
def landed(sizes):
    return floorplan.plan(sizes)


def named(plan, name):
    [found] = [cell for cell in plan.cells if cell.name == name]
    return found


def test_every_row_holds_its_cells(landed):
    for row, entries in floorplan.ROWS.items():
        names = [name for entry in entries
                 for name in ([entry] if isinstance(entry, str) else entry)]
        in_row = [cell.name for cell in landed.cells
                  if cell.row == row and cell.name not in floorplan.CAPACITORS]
        assert in_row == names


def test_middle_row_pairs_stack_inside_their_row(landed):
    lower, upper = named(landed, "vref_ncasc"), named(landed, "vref_pcasc")
    assert lower.x == upper.x
    assert upper.y == pytest.approx(lower.y + lower.height + floorplan.CELL_GAP_UM)
    _, height = landed.rows["middle"]
    assert upper.y + upper.height <= lower.y + height + 1e-9
    assert lower.pins[0][0] == "down" and upper.pins[0][0] == "up"


def test_every_pin_strip_looks_onto_a_channel(landed):
    # a strip of a cell facing up ends at its top, facing down at its bottom
    for cell in landed.cells:
        faces = [face for face, _ in cell.pins]
        for (face, _), (s0, t0, s1, t1) in zip(cell.pins, cell.strips):
            if cell.name == "vref_res":
                # the taps' strip runs the array's height on its left
                assert t0 <= 1.5 and t1 >= cell.height - 1.5
            elif face == "up":
                assert t1 == pytest.approx(cell.height, abs=0.2), (cell.name, faces)
            else:
                assert t0 == pytest.approx(0.0, abs=0.2), (cell.name, faces)
        if cell.row == "top":
            assert faces and set(faces) == {"down"}, cell.name
        if cell.row == "bottom":
            assert set(faces) <= {"up"}, cell.name


def test_sources(landed):
    sources = {cell.name: cell.source for cell in landed.cells}
    for name in ("vref_mirror", "vref_core", "vref_res"):
        assert sources[name] == "drawn"

    # vref_cc stands as arrays compiled from its drawn capacitance
    for name in ("vref_pcasc", "vref_ncasc", "vref_start", "vref_cst", "vref_cc",
                 "vref_pair", "vref_pload", "vref_sink", "vref_zero"):
        assert sources[name] == "candidate"
    for name in ("vref_trim", "vref_pbias", "vref_nbias"):
        assert sources[name] == "estimate"


def test_candidates_hold_only_sized_devices(landed, sizes):
    # the bias outputs' cascodes have no sizes yet and stand as estimates
    for name in ("vref_pcasc", "vref_ncasc", "vref_start"):
        devices = named(landed, name).devices.split()
        assert not any(device.startswith(("mpcb", "mncb", "mncs")) for device in devices)


BUFFER_CELLS = {
    "vref_pair":  ["mnin1", "mnin2"],
    "vref_pload": ["mpl1", "mpl2", "mpout"],
    "vref_sink":  ["mnsd_vns", "mntail", "mnosk", "mnb0", "mnb1"],
    "vref_zero":  ["rz"],
}


def buffer_devices(devices, groups):
    """Model, sizes and terminals of the devices of the given groups. The
    drains of mnb0 and mnb1 are left out, since the circuit ties them to vss
    until the bias outputs are built."""
    found = {}
    for device in devices:
        if device.group not in groups:
            continue
        terminals = dict(device.terminals)
        if device.group in ("mnb0", "mnb1"):
            del terminals["d"]
        found.setdefault(device.group, []).append(
            (device.model, sorted(device.params.items()), sorted(terminals.items())))
    return {group: sorted(entries) for group, entries in found.items()}


def test_buffer_candidates_hold_the_devices_of_the_circuit(sizes):
    found = floorplan.candidates(sizes)
    for name, groups in BUFFER_CELLS.items():
        drawn = []
        for column in found[name]:
            for array in column:
                array.draw()
                drawn += array.circuit.devices
        expected = buffer_devices(cells.top(sizes).devices, groups)
        assert set(expected) == set(groups), name
        assert buffer_devices(drawn, groups) == expected, name


def test_pload_holds_the_load_and_the_output_in_arrays_of_their_own(sizes):
    [[load], [output]] = floorplan.candidates(sizes)["vref_pload"]
    assert load.matched and set(load.devices) == {"mpl1", "mpl2"}
    assert not output.matched and set(output.devices) == {"mpout"}


def test_sink_stands_tall(sizes, landed):
    sink = named(landed, "vref_sink")
    columns = floorplan.GRID_COLUMNS["vref_sink"]
    [[array]] = floorplan.candidates(sizes)["vref_sink"]
    assert array.columns == columns and array.rows >= 2 * columns
    assert sink.height > sink.width


def test_box_moves_with_the_pair_units(sizes, landed):
    grown = copy.deepcopy(sizes)
    grown["buffer"]["units"]["pair"] = 12
    plan = floorplan.plan(grown)
    before, after = named(landed, "vref_pair"), named(plan, "vref_pair")
    assert after.area > before.area
    assert set(after.devices.split()) == {"mnin1x12", "mnin2x12"}

    # the taller pair sets the bottom row and holds more of vref_cc
    assert plan.rows["bottom"][1] == pytest.approx(after.height)
    over = plan.capacitors["vref_cc"][1]["vref_pair"]
    assert over > landed.capacitors["vref_cc"][1]["vref_pair"]
    assert plan.area > landed.area


def test_box_is_the_widest_row_times_the_stack(landed):
    widths = [width for width, _ in landed.rows.values()]
    assert landed.width == max(widths)
    stack = sum(height for _, height in landed.rows.values()) \
        + sum(landed.channels.values()) + 2 * floorplan.RAIL_UM
    assert landed.height == pytest.approx(stack)
    assert landed.area == pytest.approx(landed.width * landed.height)


def test_row_width_is_its_columns_and_gaps(landed):
    for row, (width, _) in landed.rows.items():
        columns = {}
        for cell in landed.cells:
            if cell.row == row and cell.width > 0:
                columns[cell.x] = max(columns.get(cell.x, 0.0), cell.width)
        total = sum(columns.values()) + (len(columns) - 1) * floorplan.CELL_GAP_UM
        assert width == pytest.approx(total)


def test_landed_box_is_under_the_refusal(landed):
    assert landed.area < floorplan.REFUSAL_UM2
    floorplan.check(landed)


def test_capacitors_clear_of_the_pin_strips(landed):
    need, over, beside, hosts, _ = landed.capacitors["vref_cc"]
    assert hosts == ["vref_pair", "vref_sink"]
    assert need == pytest.approx(cells.cc().capacitance_ff())
    assert sum(over.values()) + beside == pytest.approx(need, abs=1e-6)
    assert min(over.values()) > 0


def test_kick_capacitor_is_the_sized_unit(landed, sizes):
    need, over, beside, hosts, pieces = landed.capacitors["vref_cst"]
    cst = sizes["startup"]["cst"]
    assert pieces == [(cst["w_um"], cst["l_um"], 1, 1)]
    assert beside == 0 and over == {"vref_start": need}


def test_sizing_record_holds_the_box(sizes, landed):
    area = sizes["budgets"]["area_um2"]
    assert area["bounding_box"] == round(landed.area)
    assert area["width_um"] == round(landed.width, 2)
    assert area["height_um"] == round(landed.height, 2)


# ----------------------------------------------------------------------------
# One cell against a calculation from the unit pitch, dummies and ring
# ----------------------------------------------------------------------------

def test_core_size_by_calculation(landed):
    # A 10/10 um unit is 10.7 um wide (0.35 um of diffusion past each gate),
    # so the pitch is 11.3 um with 0.6 um between units. Three columns and a
    # dummy at each row end make five slots, inside a 0.41 um tap ring with
    # 0.5 um from tap to diffusion and the 0.125 um of p+ implant past the
    # tap: 2 x (0.125 + 0.91) + 5 x 11.3 - 0.6 = 57.97 um.
    # Upward, from the implant's 0.125 um under the ring, the two dummy rows
    # are 0.41 + 1.0 + 10 + 0.5 = 11.91 um each, the three unit rows
    # 0.41 + 1.29 (gate track and bar) + 10 + 2.66 (four source and drain
    # tracks) = 14.36 um each, the top tap 0.41 um and the pins 0.7 um:
    # 0.125 + 23.82 + 43.08 + 0.41 + 0.7 = 68.135 um. A missing dummy row
    # would take 11.91 um off, a missing row-end dummy 11.3 um.
    core = named(landed, "vref_core")
    assert core.width == pytest.approx(57.97, abs=0.05)
    assert core.height == pytest.approx(68.135, abs=0.05)


# ----------------------------------------------------------------------------
# Refusal just past the margin
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def short_load(sizes):
    """The landed record. Its top row is the widest, by 4.5 um over the
    middle row, so the trim estimate grown to a box near the refusal makes
    the middle row the widest."""
    return copy.deepcopy(sizes)


@pytest.fixture(scope="module")
def short_plan(short_load):
    return floorplan.plan(short_load)


def widened(plan, target):
    """The trim estimate grown or shrunk to give a box of target um2."""
    width, height = plan.rows["middle"]
    estimates = dict(floorplan.ESTIMATES_UM2)
    area, note, nets = estimates["vref_trim"]
    grow = target / plan.height - width
    estimates["vref_trim"] = (area + grow * height, note, nets)
    return estimates


@pytest.mark.parametrize("offset, refused", [(-1.0, False), (1.0, True)])
def test_box_at_the_refusal(short_load, short_plan, monkeypatch, offset, refused):
    estimates = widened(short_plan, floorplan.REFUSAL_UM2 + offset)
    monkeypatch.setattr(floorplan, "ESTIMATES_UM2", estimates)
    plan = floorplan.plan(short_load)
    assert plan.area == pytest.approx(floorplan.REFUSAL_UM2 + offset, abs=0.01)
    assert plan.widest()[0] == "middle"
    largest = max((cell for cell in plan.cells if cell.row == "middle"),
                  key=lambda cell: cell.area)
    if refused:
        with pytest.raises(FloorplanError,
                           match=f"widest row is middle.*largest cell {largest.name}"):
            floorplan.check(plan)
    else:
        floorplan.check(plan)


def test_sizing_refuses_past_the_margin(short_load, short_plan, monkeypatch):
    estimates = widened(short_plan, floorplan.REFUSAL_UM2 + 1.0)
    monkeypatch.setattr(floorplan, "ESTIMATES_UM2", estimates)
    with pytest.raises(sizing.SizingError, match="area budget.*34000"):
        sizing.area(copy.deepcopy(short_load))


def plan_of(rows):
    """A plan of two cells whose rows are given in the order of rows."""
    members = [floorplan.Cell("wide", "top", "", 10.0, 5.0, "drawn"),
               floorplan.Cell("wider", "top", "", 20.0, 5.0, "drawn"),
               floorplan.Cell("small", "bottom", "", 5.0, 5.0, "drawn")]
    return Plan(members, rows, {}, {}, 30.0, 20.0, {})


@pytest.mark.parametrize("rows", [
    {"top": (31.27, 5.0), "middle": (12.0, 5.0), "bottom": (5.0, 5.0)},
    {"bottom": (5.0, 5.0), "middle": (12.0, 5.0), "top": (31.27, 5.0)},
])
def test_widest_row_in_either_order(rows):
    row, largest = plan_of(rows).widest()
    assert (row, largest.name) == ("top", "wider")


def test_widest_row_when_it_is_last():
    rows = {"top": (5.0, 5.0), "middle": (12.0, 5.0), "bottom": (31.0, 5.0)}
    assert plan_of(rows).widest()[0] == "bottom"


# ----------------------------------------------------------------------------
# Spines of the channels, from the nets at the pins
# ----------------------------------------------------------------------------

def pins(name, row, *groups):
    return floorplan.Cell(name, row, "", 1.0, 1.0, "drawn", pins=list(groups))


def test_spine_in_each_channel_that_a_net_looks_onto():
    cells = [pins("a", "top", ("down", ["x", "y"])),
             pins("b", "bottom", ("up", ["x", "z"])),
             pins("c", "middle", ("down", ["z"]), ("up", ["y"]))]
    found = floorplan.spines(cells)
    assert found == {"upper": ["x", "y"], "lower": ["x", "z"]}
    # the same cells in the other order give the same spines
    found = floorplan.spines(cells[::-1])
    assert sorted(found["upper"]) == ["x", "y"] and sorted(found["lower"]) == ["x", "z"]


def test_net_of_one_pin_group_takes_no_spine_unless_a_port():
    cells = [pins("a", "middle", ("up", ["inside", "vref"]))]
    assert floorplan.spines(cells) == {"upper": ["vref"], "lower": []}


def test_supplies_on_their_rails_or_spines():
    cells = [pins("a", "top", ("down", ["vdd", "vss"])),
             pins("b", "bottom", ("up", ["vss", "vdd"])),
             pins("c", "middle", ("down", ["vdd"]), ("up", ["vss"]))]
    found = floorplan.spines(cells)
    assert sorted(found["upper"]) == ["vss"] and sorted(found["lower"]) == ["vdd"]


def test_landed_channels_hold_the_supplies_of_the_middle_row(landed):
    middle = {net for cell in landed.cells if cell.row == "middle"
              for _, nets in cell.pins for net in nets}
    assert {"vdd", "vss"} <= middle
    both = set(landed.spines["upper"]) | set(landed.spines["lower"])
    assert {"vdd", "vss"} <= both
    for net in ("pg", "vnc", "vpc", "ng"):
        assert net in landed.spines["upper"] and net in landed.spines["lower"]


# ----------------------------------------------------------------------------
# Keep-outs of a capacitor, each broken by 0.01 um
# ----------------------------------------------------------------------------

CAPM = [("cap", (0.0, 0.0, 10.0, 10.0))]


def test_met3_keepout():
    assert floorplan.keepout_faults(CAPM, met3=[("spine", (11.34, 0, 12, 10))]) == []
    [fault] = floorplan.keepout_faults(CAPM, met3=[("spine", (11.33, 0, 12, 10))])
    assert "capm.11" in fault and "spine" in fault


def test_via2_keepout():
    assert floorplan.keepout_faults(CAPM, via2=[("cut", (0, 10.14, 1, 11))]) == []
    [fault] = floorplan.keepout_faults(CAPM, via2=[("cut", (0, 10.13, 1, 11))])
    assert "capm.8" in fault and "cut" in fault


def test_pin_strip_under_a_capacitor():
    assert floorplan.keepout_faults(CAPM, strips=[("pins", (10.0, 0, 11, 1))]) == []
    [fault] = floorplan.keepout_faults(CAPM, strips=[("pins", (9.99, 0, 11, 1))])
    assert "pin strip of pins" in fault


def test_keepout_corner_distance():
    # diagonal neighbours are measured corner to corner
    near = (10.9, 10.9, 12, 12)
    assert floorplan.keepout_faults(CAPM, met3=[("m", near)])
    far = (10.95, 10.95, 12, 12)
    assert floorplan.keepout_faults(CAPM, met3=[("m", far)]) == []


def test_plan_refuses_a_cover_into_the_strip(sizes, monkeypatch):
    cover = floorplan._cover

    # the pair's cover reaching 0.5 um into the keep-out of its pin strip
    def reaching(host):
        x0, y0, x1, y1 = cover(host)
        return (x0, y0, x1, y1 + 0.5)

    monkeypatch.setattr(floorplan, "_cover", reaching)
    with pytest.raises(FloorplanError, match="over vref_pair.*capm.11"):
        floorplan.plan(sizes)


def test_cover_keeps_capm_11_from_the_pin_strip(landed):
    # the capm of the units over the pair stands at least 1.34 um below the
    # lowest edge of its pin strip
    pair = named(landed, "vref_pair")
    x0, y0, x1, y1 = floorplan._cover(pair)
    lowest = min(t0 for _, t0, _, _ in pair.strips)
    assert lowest - (y1 - floorplan.PLATE_UM) == pytest.approx(1.34, abs=1e-6)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_unknown_cell(sizes):
    rows = dict(floorplan.ROWS, middle=["vref_res", "vref_nothing"])
    with pytest.raises(FloorplanError, match="vref_nothing"):
        floorplan.plan(sizes, rows=rows)


def test_row_with_no_cells(sizes):
    rows = dict(floorplan.ROWS, top=[])
    with pytest.raises(FloorplanError, match="row top has no cells"):
        floorplan.plan(sizes, rows=rows)


def test_candidate_with_no_sizes(sizes):
    broken = copy.deepcopy(sizes)
    del broken["cascode"]["pmos"]
    with pytest.raises(FloorplanError, match="cascode.pmos is missing"):
        floorplan.plan(broken)


@pytest.mark.parametrize("path", [
    ("buffer",), ("buffer", "pair"), ("buffer", "pair", "l_um"), ("buffer", "load"),
    ("buffer", "output", "w_um"), ("buffer", "sink"), ("buffer", "cc_pf"),
    ("buffer", "units", "pair"), ("buffer", "units", "load"),
    ("buffer", "units", "output"), ("buffer", "units", "diode"),
    ("buffer", "units", "tail"), ("buffer", "units", "sink"),
    ("buffer", "units", "bias"), ("buffer", "zero"), ("buffer", "zero", "kind"),
    ("buffer", "zero", "segments"), ("buffer", "zero", "segment_l_um"),
])
def test_record_missing_a_buffer_key(sizes, path):
    broken = copy.deepcopy(sizes)
    entry = broken
    for key in path[:-1]:
        entry = entry[key]
    del entry[path[-1]]
    with pytest.raises(FloorplanError, match=rf"sizes: {'[.]'.join(path)}[. ].*missing"):
        floorplan.plan(broken)


@pytest.mark.parametrize("path, value, says", [
    (("buffer", "pair", "w_um"), "10", "buffer.pair.w_um='10' is not a positive"),
    (("buffer", "load", "l_um"), 0, "buffer.load.l_um=0 is not a positive"),
    (("buffer", "sink", "w_um"), True, "buffer.sink.w_um=True is not a positive"),
    (("buffer", "units", "pair"), 2.5, "buffer.units.pair=2.5 is not a whole"),
    (("buffer", "units", "bias"), 0, "buffer.units.bias=0 is not a whole"),
    (("buffer", "cc_pf"), -1.0, "buffer.cc_pf=-1.0 is not a positive"),
    (("buffer", "zero", "kind"), "poly", "buffer.zero.kind='poly' is not xhigh"),
    (("buffer", "zero", "segments"), "16", "buffer.zero.segments='16' is not a whole"),
    (("buffer", "zero", "segment_l_um"), None,
     "buffer.zero.segment_l_um=None is not a positive"),
])
def test_record_with_a_garbled_buffer_key(sizes, path, value, says):
    broken = copy.deepcopy(sizes)
    entry = broken
    for key in path[:-1]:
        entry = entry[key]
    entry[path[-1]] = value
    with pytest.raises(FloorplanError, match=f"sizes: {says}"):
        floorplan.plan(broken)


def test_pair_with_no_common_centroid(sizes):
    broken = copy.deepcopy(sizes)
    broken["buffer"]["units"]["pair"] = 5
    with pytest.raises(FloorplanError, match="vref_pair: no drawing.*odd count"):
        floorplan.plan(broken)


def test_zero_of_another_kind_is_refused(sizes):
    broken = copy.deepcopy(sizes)
    broken["buffer"]["zero"]["kind"] = "pfet"
    with pytest.raises(FloorplanError, match="buffer.zero.kind='pfet' is not xhigh"):
        floorplan.plan(broken)


def test_cell_with_no_drawing(sizes):
    broken = copy.deepcopy(sizes)
    broken["core"]["k"] = 7
    with pytest.raises(FloorplanError, match="vref_core: no drawing"):
        floorplan.plan(broken)


def test_garbled_record(tmp_path, capsys):
    garbled = tmp_path / "sizes.json"
    garbled.write_text('{"unit": ')
    assert floorplan.main(["--sizes", str(garbled)]) == 1
    assert "sizes.json" in capsys.readouterr().err


def test_missing_record(tmp_path, capsys):
    assert floorplan.main(["--sizes", str(tmp_path / "none.json")]) == 1
    assert "none.json" in capsys.readouterr().err


def test_record_that_is_not_a_table(tmp_path, capsys):
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps([1, 2]))
    assert floorplan.main(["--sizes", str(path)]) == 1
    assert "not a sizing record" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Print
# ----------------------------------------------------------------------------

def test_print(monkeypatch, capsys):
    monkeypatch.setattr(floorplan, "REFUSAL_UM2", floorplan.LIMIT_UM2)
    assert floorplan.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == floorplan.COLUMNS
    assert lines[-1].startswith("bounding box")
    assert "limit 40000 um2" in lines[-1] and "margin" in lines[-1]
    table = lines[1:lines.index(next(line for line in lines if line.startswith("row ")))]
    names = [line.split()[0] for line in table]
    assert len(names) == len(set(names))
    for line in table:
        assert line.split()[-1] in ("drawn", "candidate", "estimate")
    for row in floorplan.ROW_ORDER:
        assert any(line.startswith(f"row {row}: width") for line in lines)


def test_refused_box_is_printed_before_the_refusal(landed, monkeypatch, capsys):
    monkeypatch.setattr(floorplan, "REFUSAL_UM2", landed.area - 1.0)
    assert floorplan.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out.splitlines()[-1].startswith("bounding box")
    row, largest = landed.widest()
    assert f"widest row is {row}" in captured.err
    assert f"largest cell {largest.name}" in captured.err


@pytest.mark.parametrize("rows, says", [
    (dict(floorplan.ROWS, middle=["vref_res", "vref_nothing"]), "vref_nothing"),
    (dict(floorplan.ROWS, bottom=[]), "row bottom has no cells"),
])
def test_command_line_refuses_a_bad_floorplan(monkeypatch, capsys, rows, says):
    monkeypatch.setattr(floorplan, "ROWS", rows)
    assert floorplan.main([]) == 1
    assert says in capsys.readouterr().err


def test_command_line_refuses_a_candidate_with_no_sizes(sizes, tmp_path, capsys):
    broken = copy.deepcopy(sizes)
    del broken["startup"]["stack"]
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(broken))
    assert floorplan.main(["--sizes", str(path)]) == 1
    assert "startup.stack.count is missing" in capsys.readouterr().err


@pytest.mark.parametrize("path, size", [(("mnout",), (12.0, 12.0)),
                                        (("bias", "vnc_diode"), (1.0, 20.0)),
                                        (("startup", "stack"), (0.5, 19.0))])
def test_a_device_of_another_size_takes_an_array_of_its_own(sizes, path, size):
    changed = copy.deepcopy(sizes)
    entry = changed
    for key in path:
        entry = entry[key]
    entry["w_um"], entry["l_um"] = size
    plan = floorplan.plan(changed)
    start = floorplan.candidates(changed)["vref_start"]
    arrays = [array for column in start for array in column]
    assert len(arrays) == 4
    assert named(plan, "vref_start").width > 0
