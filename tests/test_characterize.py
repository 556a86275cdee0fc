# ----------------------------------------------------------------------------
# test_characterize.py: kit facts against hand calculations
# ----------------------------------------------------------------------------

import json
import math
import os
import shutil
import stat
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from daptile import characterize as kit
from daptile.characterize import (
    BOLTZMANN, CharacterizeError, Deck, Design, KitFiles, XhighModel,
    parse_figures, run_deck)

CASES = Path(__file__).resolve().parent / "cases"
KELVIN_27 = 300.15

# ----------------------------------------------------------------------------
# Runs on the kit
# ----------------------------------------------------------------------------


@pytest.fixture(scope="module")
def files():
    return kit.kit_files()


@pytest.fixture(scope="module")
def model(files):
    return XhighModel(files)


@pytest.fixture(scope="module")
def facts(files, model):
    design = Design()
    with ThreadPoolExecutor(max_workers=3) as pool:
        r1 = pool.submit(kit.choose_r1, files, model, design)
        xhigh = pool.submit(kit.measure_xhigh, files, model)
        gaps = pool.submit(kit.measure_gaps, files, model)
        units = pool.submit(kit.measure_units, files, design)
        pair = kit.measure_pair(files, model, design, r1.result(), units.result())
        return {"xhigh": xhigh.result(), "gaps": gaps.result(),
                "units": units.result(), "pair": pair}


def test_model_equations_read_from_the_kit(model):
    assert model.w == 0.35
    assert model.dl == pytest.approx(0.0592)
    assert model.weff == pytest.approx(0.35 - 0.056 - 0.0672 * (0.69 - 0.35))
    assert model.rs == 2000.0
    assert model.tc1 == pytest.approx(-1.47e-3 - 5e-7 * 2000.0)
    assert (model.tc2, model.tnom) == (2.7e-6, 25.0)
    assert model.head_ohm(20) == pytest.approx(188.2 / (model.weff + 1.41))
    assert model.body_ohm(20) == pytest.approx(2000.0 * (20 - 0.0592) / model.weff)


def test_xhigh_body_and_heads_against_model(facts, model):
    xhigh = facts["xhigh"]
    for row in xhigh["lengths"]:
        assert row["body_ohm"] == pytest.approx(model.body_ohm(row["l_um"]), rel=1e-4)
        head = model.head_ohm(row["l_um"], 27.0)
        assert row["head_ohm"] == pytest.approx(head, rel=1e-3)
    hand = xhigh["hand"]
    simulated = next(row for row in xhigh["lengths"] if row["l_um"] == hand["l_um"])
    assert simulated["total_ohm"] == pytest.approx(hand["total_ohm"], rel=1e-4)
    assert xhigh["sheet_ohm_sq"] == pytest.approx(2000.0, rel=1e-3)
    assert xhigh["dl_fit_um"] == pytest.approx(0.0592, abs=2e-3)
    assert xhigh["mohm"]["effective_squares"] == pytest.approx(500, rel=2e-3)
    assert xhigh["mohm"]["drawn_squares"] == pytest.approx(135.6 / 0.35, rel=2e-3)


def test_xhigh_body_turns_negative_past_its_zero(facts, model):
    voltco = facts["xhigh"]["voltco"]
    assert voltco["sweep_body_v"] < voltco["zero_body_v"] < voltco["op_body_v"]
    assert voltco["op_body_ohm"] < 0 < voltco["sweep_body_ohm"]
    assert voltco["op_body_ohm"] == pytest.approx(voltco["op_hand_ohm"], rel=1e-2)
    assert voltco["sweep_body_ohm"] == pytest.approx(voltco["sweep_hand_ohm"], rel=1e-2)
    assert model.body_at(5, voltco["zero_body_v"] * 0.99) > 0
    assert model.body_at(5, voltco["zero_body_v"] * 1.01) < 0


def test_tc_gap(facts, model):
    tc = facts["gaps"]["tc"]
    body = model.body_ohm(136)
    for temp, as_run, restored in zip(tc["temps_c"], tc["as_run_ohm"], tc["model_ohm"]):
        heads = 2 * model.head_ohm(136, temp)
        assert as_run == pytest.approx(body + heads, rel=1e-5)
        assert restored == pytest.approx(body * model.tc_factor(temp) + heads, rel=1e-4)
    assert tc["as_run_change"] < 1e-4
    assert 0.28 < tc["model_change"] < 0.34
    assert tc["model_ohm"][0] > tc["model_ohm"][1] > tc["model_ohm"][2]


def test_noise_gap(facts, model):
    noise = facts["gaps"]["noise"]
    band = noise["f_high_hz"] - noise["f_low_hz"]
    thermal = math.sqrt(4 * BOLTZMANN * KELVIN_27 * noise["r_ohm"] * band) * 1e6
    heads = 2 * model.head_ohm(136, 27.0)
    heads = math.sqrt(4 * BOLTZMANN * KELVIN_27 * heads * band) * 1e6
    assert noise["thermal_uvrms"] == pytest.approx(thermal, rel=1e-6)
    assert noise["thermal_uvrms"] == pytest.approx(3.87, rel=1e-2)
    assert noise["as_run_uvrms"] == pytest.approx(heads, rel=2e-2)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_unit_against_second_method(facts, kind):
    unit = facts["units"][kind]
    assert unit["vgs_v"] > 0.2
    assert unit["vgs_v"] == pytest.approx(unit["vgs_sweep_v"], abs=1e-3)
    assert unit["n"] == pytest.approx(unit["n_gm"], rel=2e-2)
    assert 1.0 < unit["n"] < 3.0


def test_long_diode_needs_more_than_the_unit(facts):
    assert facts["units"]["diode"]["vgs_v"] > facts["units"]["nfet"]["vgs_v"] + 0.1


def test_pair_drop_and_slope_against_formula(facts):
    pair = facts["pair"]
    formula = pair["formula"]
    assert pair["at_27"]["i_na"] == pytest.approx(80.0, rel=1e-2)
    assert 0.6 < formula["drop_ratio"] < 1.0
    assert 0.5 < formula["slope_ratio"] < 1.0
    drops = pair["as_run"]["drop_mv"]
    assert all(later > earlier for earlier, later in zip(drops, drops[1:]))


def test_pair_restored_follows_the_body_coefficient(facts):
    as_run, restored = facts["pair"]["as_run"], facts["pair"]["restored"]
    assert restored["i_na"][0] < as_run["i_na"][0]
    assert restored["i_na"][-1] > as_run["i_na"][-1]
    lengths = restored["r1_um"]
    assert lengths[0] > facts["pair"]["r1_um"] > lengths[-1]


# ----------------------------------------------------------------------------
# Figure parsing
# ----------------------------------------------------------------------------

GOOD = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
f_total = 1.0029143949e+06
op2.f_drop = -6.923447937e-02
f_sweep[0] = 1.0000000000e-09
f_sweep[1] = 2.0000000000e-09
daptile figures end
"""
EXPECTED = {"total": None, "drop": None, "sweep": 2}


def test_figures_read():
    figures = parse_figures(GOOD, EXPECTED)
    assert figures == {"total": 1.0029143949e6, "drop": -6.923447937e-2,
                       "sweep": [1e-9, 2e-9]}


@pytest.mark.parametrize("output, message", [
    ("", "ends before the figures are complete"),
    (GOOD.replace("daptile figures end\n", ""), "ends before"),
    (GOOD.replace("f_total = 1.0029143949e+06\n", ""), "no figure total"),
    (GOOD.replace("f_sweep[1] = 2.0000000000e-09\n", ""), r"no figure sweep\[1\]"),
    (GOOD.replace("1.0029143949e+06", "1.0029143949e+0"), "garbled"),
    (GOOD.replace("1.0029143949e+06", "1.00291"), "garbled"),
    (GOOD.replace("1.0029143949e+06", "nan"), "garbled"),
    (GOOD.replace("f_total = 1.0029143949e+06", "f_total ="), "garbled"),
    (GOOD.replace("f_total = 1.0029143949e+06", "f_tot"), "garbled"),
    (GOOD + "f_total = 1.0029143949e+06\n", "twice"),
    (GOOD + "f_extra = 1.0000000000e+00\n", "unexpected figure extra"),
    (GOOD.replace("Doing", "Error: RHS \"v(d)\" invalid\nDoing"), "ngspice reported"),
    (GOOD.replace("Doing", "Warning from checkvalid: vector d\nDoing"),
     "ngspice reported"),
])
def test_bad_output_is_refused(output, message):
    with pytest.raises(CharacterizeError, match=message):
        parse_figures(output, EXPECTED)


def test_error_on_stderr_is_refused():
    with pytest.raises(CharacterizeError, match="Fatal: Pclm"):
        parse_figures(GOOD, EXPECTED, "Fatal: Pclm = -0.00432268 is not positive.\n")


# ----------------------------------------------------------------------------
# Runs through a stand-in ngspice
# ----------------------------------------------------------------------------

def stub_ngspice(folder, case, code=0):
    """Put an ngspice on PATH that prints a stored output and exits with code."""
    folder.mkdir(exist_ok=True)
    script = folder / "ngspice"
    errors = CASES / f"{case}.err"
    cat = shutil.which("cat")
    lines = ["#!/bin/sh", f"{cat} '{CASES / (case + '.out')}'"]
    if errors.exists():
        lines.append(f"{cat} '{errors}' >&2")
    lines.append(f"exit {code}")
    script.write_text("\n".join(lines) + "\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(folder)


def stub_deck():
    files = KitFiles("/kit", "/kit/sky130.lib.spice", "/kit/r.spice", "/kit/w.spice")
    deck = Deck("probe of one segment", files)
    deck.figure("current", "-i(Vprobe)")
    deck.vector("sweep", "-i(Vprobe)", 3)
    return deck


def test_stub_clean_output_is_read(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", stub_ngspice(tmp_path / "bin", "ngspice_clean"))
    figures = run_deck(stub_deck())
    assert figures["current"] == 6.7886068312e-07
    assert figures["sweep"][2] == 2.0365930349e-06


@pytest.mark.parametrize("case, code, message", [
    ("ngspice_error", 0, "Fatal: Pclm"),
    ("ngspice_error", 1, "Fatal: Pclm"),
    ("ngspice_no_figure", 0, "no figure current"),
    ("ngspice_truncated", 0, "garbled figure line: 'f_sweep"),
    ("ngspice_clean", 1, "ended with code 1"),
])
def test_stub_bad_run_is_refused(tmp_path, monkeypatch, case, code, message):
    monkeypatch.setenv("PATH", stub_ngspice(tmp_path / "bin", case, code))
    with pytest.raises(CharacterizeError, match=message):
        run_deck(stub_deck())


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharacterizeError, match="ngspice is not on PATH"):
        run_deck(stub_deck())


# ----------------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------------

def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CharacterizeError, match="PDK_ROOT is not set"):
        kit.kit_files()


def test_missing_model_file_is_named(tmp_path, monkeypatch):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text("* library\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CharacterizeError, match=str(combined / "continuous" /
                                                    "models_resistors.spice")):
        kit.kit_files()


def test_model_without_body_is_refused(files, tmp_path):
    text = Path(files.resistors).read_text()
    start = text.index("rbody t1 t2 resbody")
    end = text.index(".model resbody")
    broken = tmp_path / "models_resistors.spice"
    broken.write_text(text[:start] + text[end:])
    with pytest.raises(CharacterizeError, match="has no body resistor"):
        XhighModel(replace(files, resistors=str(broken)))


def test_unknown_corner_is_refused(files):
    with pytest.raises(CharacterizeError, match="corner 'nokit' is not a section"):
        XhighModel(files, "nokit")


def test_expression_limits():
    scope = kit.Scope({"a": "{b*2}", "b": "a", "c": "open('x')"})
    with pytest.raises(CharacterizeError, match="refers to itself"):
        scope.value("a")
    with pytest.raises(CharacterizeError, match="does not know"):
        scope.value("c")
    with pytest.raises(CharacterizeError, match="d is not defined"):
        scope.value("d")


# ----------------------------------------------------------------------------
# Interpolation and checks
# ----------------------------------------------------------------------------

def test_vgs_interpolates_in_log_current():
    voltages = [0.40, 0.45, 0.50]
    currents = [1e-9, 1e-8, 1e-7]
    assert kit.interpolate_vgs(voltages, currents, math.sqrt(1e-9 * 1e-8)) == \
        pytest.approx(0.425)
    assert kit.interpolate_vgs(voltages, currents, 1e-7) == pytest.approx(0.50)
    with pytest.raises(CharacterizeError, match="does not reach"):
        kit.interpolate_vgs(voltages, currents, 1.01e-7)
    with pytest.raises(CharacterizeError, match="does not reach"):
        kit.interpolate_vgs(voltages, currents[::-1], 3e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_r1_interpolates_between_bracketing_lengths(order):
    design = Design()
    lengths = [100.0, 120.0, 140.0][::order]
    currents = [96e-9, 80e-9, 68e-9][::order]
    figures = {f"i_l{index}": current for index, current in enumerate(currents)}
    assert kit.r1_from(figures, design, lengths) == pytest.approx(120.0)
    figures = {f"i_l{index}": current * 1.1 for index, current in enumerate(currents)}
    assert 120.0 < kit.r1_from(figures, design, lengths) < 140.0


def test_r1_not_bracketed_or_not_falling():
    design = Design()
    lengths = [100.0, 120.0]
    with pytest.raises(CharacterizeError, match="does not bracket"):
        kit.r1_from({"i_l0": 90e-9, "i_l1": 81e-9}, design, lengths)
    with pytest.raises(CharacterizeError, match="does not fall"):
        kit.r1_from({"i_l0": 70e-9, "i_l1": 90e-9}, design, lengths)


@pytest.mark.parametrize("current, running", [
    (80e-9 * 3 * 0.999, True), (80e-9 * 3 * 1.001, False),
    (80e-9 / 3 * 1.001, True), (80e-9 / 3 * 0.999, False),
    (0.0, False), (-80e-9, False),
])
def test_running_window(current, running):
    if running:
        kit._check_running(current, Design(), "case")
    else:
        with pytest.raises(CharacterizeError, match="not the running solution"):
            kit._check_running(current, Design(), "case")


def pair_figures(current_27):
    figures = {"as_run_i_n": current_27, "as_run_drop_n": 0.069, "as_run_out_n": 0.48}
    for name in ("as_run", "restored"):
        for index in range(len(kit.SWEEP_TEMPS)):
            figures[f"{name}_i_{index}"] = 80e-9
            figures[f"{name}_drop_{index}"] = 0.056 + 0.0025 * index
            figures[f"{name}_out_{index}"] = 0.5
    return figures


@pytest.mark.parametrize("scale, accepted", [
    (1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_pair_current_must_meet_design(model, scale, accepted):
    figures = pair_figures(80e-9 * scale)
    if accepted:
        pair = kit.pair_facts(figures, model, Design(), 117.5)
        assert pair["as_run"]["slope_uv_per_k"] == pytest.approx(200.0)
    else:
        with pytest.raises(CharacterizeError, match="more than 1%"):
            kit.pair_facts(figures, model, Design(), 117.5)


def test_corner_off_solution_is_refused():
    design = Design()
    figures = {}
    for name, _ in kit.corner_names("ss"):
        figures.update({f"{name}_i": 80e-9, f"{name}_drop": 0.07, f"{name}_vg": 0.5,
                        f"{name}_vnc": 0.7, f"{name}_mnsd": 68e-9})
        for index in range(2):
            for count in design.stack_counts:
                figures[f"{name}_s{index}_{count}"] = 1e-9
    facts = kit.corner_facts(figures, design, "ss")
    assert sorted(facts) == ["ss", "ss_cold", "ss_hot"]
    assert sorted(facts["ss_cold"]["stack_na"]) == ["1.62", "1.98"]
    figures["ss_hot_i"] = 1e-12
    with pytest.raises(CharacterizeError, match="ss_hot"):
        kit.corner_facts(figures, design, "ss")


def test_corner_deck_has_every_figure(files):
    deck = kit.corner_deck(files, Design(), "ff", 117.5)
    assert len(deck.expected) == 3 * (5 + 2 * 5)
    text = deck.text()
    assert ".lib" in text.splitlines()[1] and text.splitlines()[1].endswith(" ff")
    assert kit.OPTIONS in text and "set num_threads=1" in text
    assert not any(token[-1] in "mM" and token[:-1].replace(".", "").isdigit()
                   for token in text.replace("=", " ").split())


# ----------------------------------------------------------------------------
# Inputs, rounding and command line
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    ({"k": 1}, "K = 1"),
    ({"current": 0.0}, "current"),
    ({"current": float("nan")}, "current"),
    ({"unit_w": 0.1}, "outside the kit models"),
    ({"stack_l": 25.0}, "outside the kit models"),
    ({"stack_counts": (6, 6)}, "stack counts"),
    ({"stack_counts": ()}, "stack counts"),
])
def test_bad_design_is_refused(change, message):
    with pytest.raises(CharacterizeError, match=message):
        replace(Design(), **change).check()


def test_rounding_is_stable():
    assert kit.rounded({"a": 1.0029143949e6, "b": [-6.9234e-2, 8], "c": 0.0}) == \
        {"a": 1.003e6, "b": [-0.06923, 8], "c": 0.0}
    with pytest.raises(CharacterizeError, match="nan"):
        kit.rounded({"a": float("nan")})
    text = kit.facts_text({"b": 2.0, "a": {"d": 1.23456, "c": 3}})
    assert text == json.dumps({"a": {"c": 3, "d": 1.235}, "b": 2.0}, indent=1) + "\n"


def test_cli_without_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    out = tmp_path / "kit_facts.json"
    assert kit.main(["--out", str(out)]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err
    assert not out.exists()


def test_cli_bad_design_fails(tmp_path, capsys):
    out = tmp_path / "kit_facts.json"
    assert kit.main(["--out", str(out), "--stack-counts", "6,6"]) == 1
    assert "stack counts" in capsys.readouterr().err
    assert not out.exists()


def test_cli_without_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    out = tmp_path / "kit_facts.json"
    assert kit.main(["--out", str(out)]) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err
    assert not os.path.exists(out)


# ----------------------------------------------------------------------------
# Buffer noise candidates
# ----------------------------------------------------------------------------

def test_buffer_noise_in_microvolts():
    facts = kit.buffer_noise_facts([((6, 2), {"follow": 0.001, "vn": 9.3e-6})],
                                   kit.Design())
    assert facts["candidates"] == [{"pair_units": 6, "load_units": 2,
                                    "uvrms": pytest.approx(9.3)}]


@pytest.mark.parametrize("follow, ok", [(0.0499, True), (0.0501, False),
                                        (-0.0501, False)])
def test_buffer_follower_off_its_input_fails(follow, ok):
    results = [((2, 2), {"follow": follow, "vn": 1e-5})]
    if ok:
        kit.buffer_noise_facts(results, kit.Design())
    else:
        with pytest.raises(kit.CharacterizeError, match="not biased"):
            kit.buffer_noise_facts(results, kit.Design())


@pytest.mark.parametrize("vn", [0.0, -1e-6, float("nan")])
def test_buffer_noise_not_positive_fails(vn):
    with pytest.raises(kit.CharacterizeError, match="of noise"):
        kit.buffer_noise_facts([((2, 2), {"follow": 0.0, "vn": vn})], kit.Design())


@pytest.mark.parametrize("counts", [(), (1, 1), (0,), (2.0,), (33,)])
def test_buffer_unit_counts_checked(counts):
    with pytest.raises(kit.CharacterizeError, match="unit counts"):
        kit.Design(pair_units=counts).check()


def test_buffer_noise_deck_is_a_follower():
    text = kit.buffer_noise_deck(kit.KitFiles("kit", "lib", "res", "wrap"),
                                 kit.Design(), 2, 2).text()
    # the device on out1 closes the loop with its gate on its own drain
    assert "Xmfb_0 out1 out1 tail 0" in text
    assert "Xmin_1 n1 vin tail 0" in text
    assert "Xmlo_1 out1 n1 vdd vdd" in text
    assert "noise v(out1) Vin dec 20 1 1k 1" in text
