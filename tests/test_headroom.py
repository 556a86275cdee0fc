# ----------------------------------------------------------------------------
# test_headroom.py: stack margins, op tables and the study's decks
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from blocks.vref import cells, headroom
from blocks.vref.circuit import mirror_diode
from blocks.vref.headroom import Device, HeadroomError, VoidRun

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
COLD = headroom.CORNERS[0]
HOT = headroom.CORNERS[-1]

TAIL = Device("mnt_0", "mnt", "m.xdut.xmnt_0.msky130_fd_pr__nfet_01v8", 1,
              "v(xdut.tail)", "0")
NMOS = Device("mna_0", "mna", "m.xdut.xmna_0.msky130_fd_pr__nfet_01v8", 1,
              "v(xdut.a)", "0")
PMOS = Device("mpb_0", "mpb", "m.xdut.xmpb_0.msky130_fd_pr__pfet_01v8", -1,
              "v(xdut.b)", "v(vdd)")


def read_case(name, stacks):
    return headroom.read_op(CASES / name, headroom.device_vectors(stacks))


def case_margins(name, stacks, corner=COLD):
    return headroom.margins(read_case(name, stacks), stacks, corner.temp)


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

def test_saturation_voltage_is_four_thermal_voltages_in_weak_inversion():
    assert headroom.saturation_voltage(0.03, -40) == pytest.approx(0.0803653,
                                                                   abs=1e-7)
    assert headroom.saturation_voltage(0.03, 85) == pytest.approx(0.1234519,
                                                                  abs=1e-7)


def test_saturation_voltage_is_vdsat_in_strong_inversion():
    assert headroom.saturation_voltage(0.2, -40) == 0.2
    assert headroom.saturation_voltage(-0.2, 85) == 0.2
    assert headroom.device_margin(0.2505, 0.2, -40) == pytest.approx(0.0505)


def test_margin_just_past_the_limit_passes():
    stacks = {"buffer tail": [TAIL]}
    found = case_margins("headroom_op_past.txt", stacks)
    assert found["buffer tail"].margin == pytest.approx(0.0505, abs=1e-7)
    assert headroom.refusals([(COLD, 0, found)]) == []


def test_margin_just_under_the_limit_is_refused():
    stacks = {"buffer tail": [TAIL]}
    found = case_margins("headroom_op_under.txt", stacks)
    assert found["buffer tail"].margin == pytest.approx(0.0495, abs=1e-7)
    refused = headroom.refusals([(COLD, 0, found)])
    assert [(corner, code, stack) for corner, code, stack, _ in refused] == \
        [(COLD, 0, "buffer tail")]
    message = headroom.refusal_message(*refused[0])
    for part in ("buffer tail", "ss_cold", "trim code 0", "49.5 mV", "mnt"):
        assert part in message


def test_margin_under_the_limit_at_ff_hot_is_only_printed():
    stacks = {"buffer tail": [TAIL]}
    found = case_margins("headroom_op_past.txt", stacks, HOT)
    assert found["buffer tail"].margin < headroom.MARGIN_V
    assert headroom.refusals([(HOT, 63, found)]) == []


@pytest.mark.parametrize("name, least", [
    ("headroom_op_pair.txt", "mna"),
    ("headroom_op_pair_swapped.txt", "mpb"),
])
@pytest.mark.parametrize("order", [(NMOS, PMOS), (PMOS, NMOS)],
                         ids=["nmos_first", "pmos_first"])
def test_least_device_margin_is_the_stack_margin(name, least, order):
    found = case_margins(name, {"pair": list(order)})["pair"]
    assert found.device == least
    assert found.margin == pytest.approx(0.06, abs=1e-7)


@pytest.mark.parametrize("margins", [{"a": 0.09, "b": 0.06},
                                     {"b": 0.06, "a": 0.09}])
def test_stack_margin_takes_the_least_in_either_order(margins):
    assert headroom.stack_margin(margins) == ("b", 0.06)


def test_stack_without_devices_fails():
    with pytest.raises(HeadroomError, match="no device"):
        headroom.stack_margin({})


def test_device_voltage_must_match_its_nets():
    with pytest.raises(HeadroomError, match="mna_0 reports V_DS"):
        case_margins("headroom_op_terminals.txt", {"pair": [NMOS, PMOS]})


def test_reversed_device_has_a_negative_margin():
    assert headroom.device_margin(-0.05, 0.03, -40) < 0


# ----------------------------------------------------------------------------
# Operating point tables
# ----------------------------------------------------------------------------

def test_missing_device_fails():
    with pytest.raises(HeadroomError, match=r"lacks "
                       r"@m\.xdut\.xmpb_0\.msky130_fd_pr__pfet_01v8\[vdsat\]$"):
        read_case("headroom_op_missing.txt", {"pair": [NMOS, PMOS]})


def test_garbled_line_fails():
    with pytest.raises(HeadroomError, match=r":6: .* is not a line"):
        read_case("headroom_op_garbled.txt", {"pair": [NMOS, PMOS]})


@pytest.mark.parametrize("line, message", [
    ("v(xdut.tail) = nan", "not finite"),
    ("v(xdut.tail) = 1.3e-01V", "not a number"),
    ("Error: no such vector v(xdut.tail)", "is not a line"),
])
def test_bad_value_fails(tmp_path, line, message):
    text = (CASES / "headroom_op_past.txt").read_text().splitlines()
    path = tmp_path / "op.txt"
    path.write_text("\n".join(text[:2] + [line]) + "\n")
    with pytest.raises(HeadroomError, match=message):
        headroom.read_op(path, headroom.device_vectors({"tail": [TAIL]}))


def test_repeated_vector_fails(tmp_path):
    text = (CASES / "headroom_op_past.txt").read_text()
    path = tmp_path / "op.txt"
    path.write_text(text + text.splitlines()[0] + "\n")
    with pytest.raises(HeadroomError, match="printed twice"):
        headroom.read_op(path, headroom.device_vectors({"tail": [TAIL]}))


def test_missing_table_fails(tmp_path):
    with pytest.raises(HeadroomError, match="cannot be read"):
        headroom.read_op(tmp_path / "op.txt", ["v(vref)"])


def guard_values():
    names = [headroom.measure.GUARD_SUPPLY, headroom.measure.GUARD_RAIL,
             *headroom.guard_nets()]
    return headroom.read_op(CASES / "headroom_op_false_state.txt", names)


def test_false_state_operating_point_is_void():
    # the default route at sf, -40 C, 1.62 V, code 0, in a run of the study
    with pytest.raises(VoidRun, match=r"v\(xdut.r1top\) is 2.25491e\+08 V"):
        headroom.guard_op("op.txt", guard_values())


def test_supply_current_past_the_guard_is_void():
    values = dict(guard_values(), **{"v(xdut.r1top)": 0.054,
                                     "i(vsup)": -2.3e-4})
    with pytest.raises(VoidRun, match=r"i\(vsup\) is -0.00023 A"):
        headroom.guard_op("op.txt", values)


def test_guard_passes_a_true_state():
    values = dict(guard_values(), **{"v(xdut.r1top)": 0.054})
    headroom.guard_op("op.txt", values)


# ----------------------------------------------------------------------------
# The block's stacks
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def block():
    return cells.top()


def test_every_stack_group_is_in_the_block(block):
    stacks = headroom.stack_devices(block)
    assert list(stacks) == [name for name, _ in headroom.STACKS]
    for name, groups in headroom.STACKS:
        assert sorted({device.group for device in stacks[name]}) == \
            sorted(groups), name


def test_mirror_diode_is_in_the_core_branch_of_mn2(block):
    groups = dict(headroom.STACKS)["core branch of mn2"]
    assert mirror_diode(block) in groups


def test_stack_device_missing_from_the_block_fails(block):
    with pytest.raises(HeadroomError, match="the block has no device mnx"):
        headroom.stack_devices(block, [("core", ("mn1", "mnx"))])


def test_device_vectors_follow_the_hierarchy(block):
    devices = {device.name: device for device in headroom.block_devices(block)}
    unit = devices["mpsf_0"]
    assert unit.instance == "m.xdut.xmirror.xmpsf_0.msky130_fd_pr__pfet_01v8"
    assert (unit.drain, unit.source, unit.polarity) == \
        ("v(xdut.psf)", "v(vdd)", -1)
    assert devices["mn2_0"].source == "v(xdut.r1top)"
    assert devices["mnosk_0"].drain == "v(vref)"
    assert devices["mntail_0"].source == "0"


def test_op_prints_every_vector_once(block):
    names = headroom.op_vectors(headroom.stack_devices(block))
    assert len(names) == len(set(names))
    assert "0" not in names
    for name in headroom.guard_nets():
        assert name in names


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

@pytest.fixture
def kit(tmp_path, monkeypatch):
    library = tmp_path / headroom.KIT_LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return library


def test_op_deck_runs_the_corner(kit):
    deck = headroom.op_deck(COLD, 0, "vref.sim.spice", ["v(vref)", "i(vsup)"],
                            "noopiter", "op_gmin.txt").splitlines()
    assert deck[0].startswith("* vref headroom")
    assert deck[-1] == ".end"
    assert f".lib {kit} ss" in deck
    assert ".option method=gear reltol=1e-4 noopiter" in deck
    assert ".temp -40" in deck and ".param vdd=1.62" in deck
    assert "set num_threads=1" in deck
    assert "print v(vref) i(vsup) > op_gmin.txt" in deck


def test_tran_deck_is_the_unloaded_ladder_of_the_bench(kit):
    bench = headroom.BENCH
    deck = headroom.tran_deck(HOT, 63, "vref.sim.spice",
                              Path(bench).read_text())
    lines = [line.strip() for line in deck.splitlines()]
    assert f".lib {kit} ff" in lines and ".temp 85" in lines
    assert ".param vdd=1.98" in lines
    assert sum(line.startswith("tran ") for line in lines) == 1
    assert "foreach maxstep 5u 1u 0.2u" in lines
    assert lines[-4].startswith("wrdata startup_noload.txt v(vref)")
    assert lines[-3:] == [".endc", "", ".end"]
    assert "alterparam cload=10p" not in lines


def test_tran_deck_without_the_unloaded_table_fails(kit):
    bench = Path(headroom.BENCH).read_text().replace("startup_noload.txt",
                                                     "other.txt")
    with pytest.raises(HeadroomError, match="writes no startup_noload.txt"):
        headroom.tran_deck(COLD, 0, "vref.sim.spice", bench)


def test_decks_need_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(HeadroomError, match="PDK_ROOT is not set"):
        headroom.op_deck(COLD, 0, "vref.sim.spice", ["v(vref)"], "", "op.txt")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(HeadroomError, match="ngspice is not on PATH"):
        headroom.ngspice(str(tmp_path), "op.sp")


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def test_document_has_one_generated_part():
    text = (ROOT / "doc" / "headroom.rst").read_text()
    assert text.count(headroom.DOC_BEGIN) == 1
    assert text.count(headroom.DOC_END) == 1
    assert text.index(headroom.DOC_BEGIN) < text.index(headroom.DOC_END)


def test_document_names_every_stack():
    text = (ROOT / "doc" / "headroom.rst").read_text()
    section = text.split("2 Margins", 1)[0]
    for name, groups in headroom.STACKS:
        assert f"   * - {name}\n" in section, name
        for group in groups:
            assert f"``{group}``" in section, group


def test_generated_part_is_replaced(tmp_path):
    path = tmp_path / "study.rst"
    path.write_text(f"1 Top\n\n{headroom.DOC_BEGIN}\nold\n{headroom.DOC_END}\n"
                    f"\n3 End\n")
    headroom.write_doc(path, f"{headroom.DOC_BEGIN}\nnew\n{headroom.DOC_END}")
    assert path.read_text() == (f"1 Top\n\n{headroom.DOC_BEGIN}\nnew\n"
                                f"{headroom.DOC_END}\n\n3 End\n")


def test_document_without_markers_fails(tmp_path):
    path = tmp_path / "study.rst"
    path.write_text("1 Top\n")
    with pytest.raises(HeadroomError, match="marker comments"):
        headroom.write_doc(path, "part")
    assert path.read_text() == "1 Top\n"


def test_generated_part_names_the_run_and_the_refusals():
    stacks = {"buffer tail": [TAIL]}
    found = case_margins("headroom_op_under.txt", stacks)
    values = {"v(vref)": 0.65855, "v(xdut.vr)": 0.6587,
              "v(xdut.tail)": 0.1299, "i(vsup)": -7.5e-7}
    case = headroom.Case(COLD, 0, "default", [], 0.65855, values, found)
    part = headroom.doc_part([case], "2026-12-25",
                             headroom.refusals([(COLD, 0, found)]))
    assert part.startswith(headroom.DOC_BEGIN)
    assert part.endswith(headroom.DOC_END)
    assert "``make headroom`` on 2026-12-25 on this tree" in \
        re.sub(r"\s+", " ", part)
    assert "refuses the sizing" in part
    assert "- buffer tail at ss, −40 °C, 1.62 V, code 0: 49.5 mV (mnt)" in part


# ----------------------------------------------------------------------------
# One case through ngspice
# ----------------------------------------------------------------------------

def test_one_case_agrees_with_its_start_up(tmp_path, block):
    # ss, -40 C, 1.62 V at the committed code, on the kit's models
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    netlist = tmp_path / "vref.sim.spice"
    netlist.write_text(headroom.sim_netlist(block, headroom.GENERATOR))
    stacks = headroom.stack_devices(block)
    route, voids, final, values = headroom.run_case(
        COLD, 32, str(netlist), stacks, str(tmp_path / "run"),
        Path(headroom.BENCH).read_text())
    assert route in headroom.OP_ROUTES
    assert abs(values["v(vref)"] - final) <= headroom.AGREEMENT_V
    found = headroom.margins(values, stacks, COLD.temp)
    assert list(found) == [name for name, _ in headroom.STACKS]
    for entry in found.values():
        assert entry.needed >= headroom.saturation_voltage(0, COLD.temp)
