# ----------------------------------------------------------------------------
# test_tech.py: SKY130 model ranges, kit lookup and design rules
# ----------------------------------------------------------------------------

import os

import pytest

from daptile.tech import sky130
from daptile.tech.sky130 import GRID, RULES, check_mos, kit_root, model_name, snap

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# ----------------------------------------------------------------------------
# Model names
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind, model", [
    ("nfet_01v8", NFET),
    ("pfet_01v8", PFET),
    (NFET,        NFET),
    (PFET,        PFET),
])
def test_model_name(kind, model):
    assert model_name(kind) == model
    assert check_mos(kind, 10, 10) == model


@pytest.mark.parametrize("kind", ["nfet_99v9", "sky130_fd_pr__nfet_99v9", "", "NFET_01V8"])
def test_unknown_type(kind):
    with pytest.raises(ValueError, match=f"unknown device type '{kind}'"):
        model_name(kind)
    with pytest.raises(ValueError, match="unknown device type"):
        check_mos(kind, 10, 10)


# ----------------------------------------------------------------------------
# Model ranges
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["nfet_01v8", "pfet_01v8"])
@pytest.mark.parametrize("w, l", [(0.42, 0.15), (0.5, 20), (1000, 0.15), (1000, 20)])
def test_range_edges_accepted(kind, w, l):
    assert check_mos(kind, w, l) == model_name(kind)


@pytest.mark.parametrize("kind", ["nfet_01v8", "pfet_01v8"])
def test_narrowest_longest_fails_the_model_check(kind):
    with pytest.raises(ValueError, match="W=0.42 L=20 um fails the kit model's "
                                         "parameter check at ss"):
        check_mos(kind, 0.42, 20)


@pytest.mark.parametrize("kind", ["nfet_01v8", "pfet_01v8"])
@pytest.mark.parametrize("w, l, size", [
    (10,      20.01, "L=20.01"),
    (10,      0.149, "L=0.149"),
    (0.419,   10,    "W=0.419"),
    (1000.01, 10,    "W=1000.01"),
    (-1,      10,    "W=-1"),
    (10,      0,     "L=0"),
])
def test_range_edges_refused(kind, w, l, size):
    with pytest.raises(ValueError, match=f"{size} um is outside the kit models"):
        check_mos(kind, w, l)


def test_nan_size_refused():
    with pytest.raises(ValueError, match="W=nan"):
        check_mos("nfet_01v8", float("nan"), 10)
    with pytest.raises(ValueError, match="L=nan"):
        check_mos("nfet_01v8", 10, float("nan"))


# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

def test_kit_root_finds_sky130a():
    path = kit_root("sky130A")
    assert path == os.path.join(os.environ["PDK_ROOT"], "sky130A")
    assert os.path.isdir(os.path.join(path, "libs.tech"))
    assert kit_root() == path


def test_kit_root_refuses_nokit():
    with pytest.raises(ValueError, match="kit 'nokit' is not installed"):
        kit_root("nokit")


@pytest.mark.parametrize("value", [None, ""])
def test_kit_root_without_pdk_root(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(ValueError, match="PDK_ROOT is not set, so kit 'sky130A'"):
        kit_root("sky130A")


def test_kit_root_without_libs_tech(monkeypatch, tmp_path):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ValueError, match="kit 'sky130A' is not installed"):
        kit_root("sky130A")


# ----------------------------------------------------------------------------
# Rules and grid
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", RULES)
def test_rule_on_grid_and_cited(name):
    value = RULES[name]
    assert value > 0
    assert value % GRID == 0
    assert value >= value.bound > 0
    assert isinstance(value.cite, str) and value.cite.strip()
    assert sky130.rule(name) is value


def test_rule_keeps_larger_value_and_bound():
    assert RULES["diff_to_tap"] == 500
    assert RULES["diff_to_tap"].bound == 270
    assert RULES["poly_width"].bound == RULES["poly_width"] == 150


@pytest.mark.parametrize("value, snapped", [
    (140, 140), (142.4, 140), (142.6, 145), (147.4, 145), (147.6, 150),
    (0, 0), (-2.4, 0), (-2.6, -5), (420.00000001, 420), (149.99999999, 150),
])
def test_snap(value, snapped):
    assert snap(value) == snapped
    assert isinstance(snap(value), int)


@pytest.mark.parametrize("value, expected", [(12.5, 15), (17.5, 20), (12.4, 10), (-2.5, 0)])
def test_snap_rounds_half_up(value, expected):
    assert sky130.snap(value) == expected
