# ----------------------------------------------------------------------------
# test_sizing.py: vref sizing from kit facts, and its refusals
# ----------------------------------------------------------------------------

import copy
import json
from pathlib import Path

import pytest

from blocks.vref import sizing
from blocks.vref.sizing import SizingError

ROOT = Path(__file__).resolve().parent.parent

# The case is the output of `python -m daptile.characterize` at its defaults,
# kept so that these tests need no ngspice run.
FACTS = json.loads((ROOT / "tests/cases/kit_facts.json").read_text())


@pytest.fixture
def facts():
    return copy.deepcopy(FACTS)


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def test_committed_sizes_follow_the_case():
    committed = json.loads((ROOT / "blocks/vref/sizes.json").read_text())
    assert sizing.size(copy.deepcopy(FACTS)) == committed


def test_ratio_centred_between_the_models(facts):
    record = sizing.size(facts)
    resistor = record["resistor"]
    assert resistor["ratio_restored"] < resistor["ratio"] < resistor["ratio_as_run"]
    centre = (resistor["ratio_as_run"] + resistor["ratio_restored"]) / 2
    # one segment of R1 is the resolution of the ratio
    assert abs(resistor["ratio"] - centre) <= 0.5 / resistor["r1_segments"]
    assert resistor["r2_fixed_segments"] + resistor["code"] == round(
        resistor["ratio"] * resistor["r1_segments"])


def test_zero_slope_ratio_by_hand(facts):
    # the chord of V_R from -40 to 85 C is zero at this ratio
    pair = facts["pair"]["as_run"]
    temps = facts["pair"]["temps_c"]
    assert temps[0] == -40 and temps[-1] == 85
    drop = (pair["drop_mv"][-1] - pair["drop_mv"][0]) / 1000
    vgs = pair["vgs_out_v"][-1] - pair["vgs_out_v"][0]
    ratio = sizing.zero_slope_ratio(facts, "as_run")
    assert ratio == pytest.approx(-vgs / drop, rel=1e-9)
    assert vgs + ratio * drop == pytest.approx(0, abs=1e-12)


def test_segment_length_by_hand(facts):
    xhigh = facts["xhigh"]
    length, resistance = sizing.segment_length(facts, 36.11e3)
    body = xhigh["sheet_ohm_sq"] * (length - xhigh["dl_um"]) / xhigh["weff_um"]
    assert resistance == pytest.approx(body + 2 * xhigh["head_ohm"], rel=1e-12)
    # the grid is 5 nm, so the segment is within half a grid step of 36.11 kohm
    half = xhigh["sheet_ohm_sq"] * 0.0025 / xhigh["weff_um"]
    assert abs(resistance - 36.11e3) <= half
    assert round(length / 0.005) * 0.005 == pytest.approx(length)


def test_trim_step_and_current(facts):
    record = sizing.size(facts)
    assert 60 <= record["current_na"] <= 100
    assert 0.3 <= record["budgets"]["trim"]["step_pct"] <= 0.5
    assert record["budgets"]["trim"]["reach_pct"] >= 10


def test_interpolation():
    assert sizing.at([0, 10], [1.0, 3.0], 2.5) == pytest.approx(1.5)
    assert sizing.at([0, 10], [1.0, 3.0], 10) == 3.0
    with pytest.raises(SizingError, match="outside"):
        sizing.at([0, 10], [1.0, 3.0], 10.5)


# ----------------------------------------------------------------------------
# Worst corner, in both orders
# ----------------------------------------------------------------------------

def two_corners(facts, first, second):
    corners = facts["corners"]
    base = corners["tt"]
    facts["corners"] = {}
    for name, share in (("a_corner", first), ("b_corner", second)):
        corner = copy.deepcopy(base)
        for supply in corner["stack_na"].values():
            for count in supply:
                supply[count] = share * corner["mnsd_na"] * int(count) / 8
        facts["corners"][name] = corner
    return facts


@pytest.mark.parametrize("first, second, where", [
    (0.30, 0.20, "a_corner"), (0.20, 0.30, "b_corner")])
def test_stack_worst_corner_either_order(facts, first, second, where):
    count, (share, at) = sizing.stack_count(two_corners(facts, first, second))
    # currents rise with the count here, so the smallest count that passes is 6
    assert count == 6
    assert share == pytest.approx(max(first, second) * 6 / 8)
    assert at.startswith(where)


# Corners at 27 C, because the hot and ss_cold currents also size the buffer.
@pytest.mark.parametrize("first, second", [(0.1, 20.0), (20.0, 0.1)])
def test_supply_takes_the_largest_corner_current(facts, first, second):
    for name, scale in (("ff", first), ("sf", second)):
        facts["corners"][name]["i_na"] = FACTS["corners"][name]["i_na"] * scale
    big = "ff" if first > second else "sf"
    with pytest.raises(SizingError, match=f"supply budget.*at {big}"):
        sizing.size(facts)


# ----------------------------------------------------------------------------
# Budgets just past their limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("current, ok", [(59.9, False), (60.0, True),
                                         (100.0, True), (100.1, False)])
def test_current_range(facts, current, ok):
    facts["pair"]["design_current_na"] = current
    if ok:
        # at 60 nA the longer resistor array takes the box past its refusal,
        # which is another budget
        try:
            sizing.size(facts)
        except SizingError as error:
            assert "current budget" not in str(error)
    else:
        with pytest.raises(SizingError, match=f"current budget.*{current}"):
            sizing.size(facts)


def test_stack_just_past_a_third(facts):
    for corner in facts["corners"].values():
        for supply in corner["stack_na"].values():
            for count in supply:
                supply[count] = corner["mnsd_na"] / 3 * 1.001
    with pytest.raises(SizingError, match="start-up budget.*0.33 of mnsd"):
        sizing.size(facts)
    for corner in facts["corners"].values():
        for supply in corner["stack_na"].values():
            for count in supply:
                supply[count] = corner["mnsd_na"] / 3 * 0.999
    assert sizing.size(facts)["startup"]["stack"]["count"] == 6


def test_supply_just_past_the_limit(facts):
    record = sizing.size(copy.deepcopy(facts))
    estimate = record["budgets"]["supply_ua"]["estimate"]
    for scale, ok in ((0.999 * 2 / estimate, True), (1.01 * 2 / estimate, False)):
        trial = copy.deepcopy(facts)
        # ss_cold sets the output sink's units, which would move the estimate
        for name, corner in trial["corners"].items():
            if name != "ss_cold":
                corner["i_na"] *= scale
        if ok:
            sizing.size(trial)
        else:
            with pytest.raises(SizingError, match="supply budget"):
                sizing.size(trial)


def test_area_from_the_floorplan(facts):
    from blocks.vref import floorplan
    record = sizing.size(copy.deepcopy(facts))
    plan = floorplan.plan(record)
    area = record["budgets"]["area_um2"]
    assert area["bounding_box"] == round(plan.area)
    assert (area["limit"], area["refusal"]) == (40000, 34000)


def plan_widest(record):
    from blocks.vref import floorplan
    row, largest = floorplan.plan(record).widest()
    return row, largest.name


@pytest.mark.parametrize("refusal, refused", [(-1.0, True), (1.0, False)])
def test_area_just_past_the_refusal(facts, monkeypatch, refusal, refused):
    from blocks.vref import floorplan
    record = sizing.size(copy.deepcopy(facts))
    monkeypatch.setattr(floorplan, "REFUSAL_UM2",
                        record["budgets"]["area_um2"]["bounding_box"] + refusal)
    row, largest = plan_widest(record)
    if refused:
        with pytest.raises(SizingError,
                           match=f"area budget.*widest row is {row}.*{largest}"):
            sizing.size(facts)
    else:
        sizing.size(facts)


def test_trim_reach_short(facts, monkeypatch):
    targets = dict(sizing.TARGETS, trim_step=0.003)
    monkeypatch.setattr(sizing, "TARGETS", targets)
    with pytest.raises(SizingError, match="trim budget.*9.4%"):
        sizing.size(facts)


# ----------------------------------------------------------------------------
# Missing and garbled facts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("path", [("xhigh", "sheet_ohm_sq"), ("pair", "restored"),
                                  ("pair", "temps_c"), ("corners",),
                                  ("corners", "tt", "mnsd_na")])
def test_missing_fact(facts, path):
    node = facts
    for key in path[:-1]:
        node = node[key]
    del node[path[-1]]
    with pytest.raises(SizingError, match=path[-1]):
        sizing.size(facts)


@pytest.mark.parametrize("value", ["80n", None, float("nan"), True])
def test_garbled_fact(facts, value):
    facts["pair"]["design_current_na"] = value
    with pytest.raises(SizingError, match="design_current_na"):
        sizing.size(facts)


def test_short_series(facts):
    facts["pair"]["as_run"]["drop_mv"] = facts["pair"]["as_run"]["drop_mv"][:-1]
    with pytest.raises(SizingError, match="does not match"):
        sizing.size(facts)


def test_wrong_sign_of_the_drop(facts):
    facts["pair"]["as_run"]["drop_mv"].reverse()
    with pytest.raises(SizingError, match="not PTAT"):
        sizing.size(facts)


def test_command_line(tmp_path, capsys):
    out = tmp_path / "sizes.json"
    assert sizing.main(["--facts", str(ROOT / "tests/cases/kit_facts.json"),
                        "--out", str(out)]) == 0
    assert json.loads(out.read_text()) == sizing.size(copy.deepcopy(FACTS))
    assert sizing.main(["--facts", str(tmp_path / "none.json"),
                        "--out", str(out)]) == 1
    assert "none.json" in capsys.readouterr().err
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"pair": ')
    assert sizing.main(["--facts", str(garbled), "--out", str(out)]) == 1


# ----------------------------------------------------------------------------
# Buffer
# ----------------------------------------------------------------------------

def candidates(*entries):
    return [{"pair_units": pair, "load_units": load, "uvrms": uv}
            for pair, load, uv in entries]


@pytest.mark.parametrize("order", [1, -1])
def test_quietest_is_not_taken_when_a_smaller_pair_passes(facts, order):
    entries = candidates((8, 4, 8.0), (4, 2, 9.9))[::order]
    facts["buffer_noise"]["candidates"] = entries
    pair, pair_units, load, load_units, uv = sizing.noise_pair(facts)
    assert (pair_units, load_units, uv) == (4, 2, 9.9)


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_of_two_passing_pairs(facts, order):
    facts["buffer_noise"]["candidates"] = candidates((6, 2, 9.0), (4, 2, 9.5))[::order]
    assert sizing.noise_pair(facts)[1] == 4


@pytest.mark.parametrize("uv, ok", [(10.0, True), (10.01, False)])
def test_buffer_noise_share_just_past(facts, uv, ok):
    facts["buffer_noise"]["candidates"] = candidates((6, 2, uv))
    if ok:
        sizing.size(facts)
    else:
        with pytest.raises(SizingError, match="noise budget.*6 pair and 2 load"):
            sizing.size(facts)


def test_noise_sum_past_the_limit(facts, monkeypatch):
    monkeypatch.setattr(sizing, "NOISE_CORE_UV", 58.0)
    with pytest.raises(SizingError, match="noise budget: .* exceeds 60"):
        sizing.size(facts)


def test_resistor_noise_against_4ktr():
    # 1 Mohm over 999 Hz at 300.15 K
    assert sizing.thermal_uv(1e6) == pytest.approx(4.07, abs=0.01)


@pytest.mark.parametrize("garbled", [None, [], [{"pair_units": 2}],
                                     [{"pair_units": 2.5, "load_units": 2, "uvrms": 9}],
                                     [{"pair_units": 2, "load_units": 2, "uvrms": "9"}]])
def test_garbled_noise_candidates_fail(facts, garbled):
    if garbled is None:
        del facts["buffer_noise"]
    else:
        facts["buffer_noise"]["candidates"] = garbled
    with pytest.raises(SizingError, match="buffer_noise"):
        sizing.size(facts)


# 200 nA over I_U(ss, -40 C): 50 nA needs exactly four units of I_U, and
# 49.9 nA five; the sink's units are halves of I_U
@pytest.mark.parametrize("cold, units", [(50.0, 8), (49.9, 10), (66.7, 6)])
def test_output_sink_keeps_half_the_pmos_current(facts, cold, units):
    # the buffer alone, because a lower I_U(ss, -40 C) lengthens the zero
    # resistor and the box, which is another budget
    facts["corners"]["ss_cold"]["i_na"] = cold
    buffer = sizing.size_buffer(facts, 80.0, 0.714, 867e3, 2.89e6)
    assert buffer["units"]["sink"] == units
    iu = units // 2
    assert iu * cold - 100 >= iu * cold / 2


def test_zero_inside_its_window(facts):
    zero = sizing.size(facts)["buffer"]["zero"]
    low, high = zero["window_kohm"]
    assert low < zero["ohm"] / 1e3 < high
    assert zero["ohm"] == pytest.approx((low * high) ** 0.5 * 1e3, rel=0.01)


def test_zero_without_a_window_is_refused(facts):
    for corner in facts["corners"].values():
        if corner["temp_c"] > 27:
            corner["i_na"] *= 8
    with pytest.raises(SizingError, match="loop budget: the zero resistor has no window"):
        sizing.size(facts)


def test_startup_budget_just_past(facts, monkeypatch):
    start = sizing.size(copy.deepcopy(facts))["buffer"]["budgets"]["startup_us"]
    monkeypatch.setattr(sizing, "STARTUP_LIMIT_US", start - 0.5)
    with pytest.raises(SizingError, match="start-up budget"):
        sizing.size(facts)
    monkeypatch.setattr(sizing, "STARTUP_LIMIT_US", start + 0.5)
    sizing.size(facts)
