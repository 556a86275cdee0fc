# ----------------------------------------------------------------------------
# test_kit_models.py: the Pclm check against ngspice's own refusals
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from daptile.tech import kit_models, sky130
from daptile.tech.pclm_scan import LENGTHS, WIDTHS

CASES = Path(__file__).resolve().parent / "cases"
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"


def scanned():
    refused = set()
    for line in (CASES / "pclm_scan.txt").read_text().splitlines():
        if line.startswith("#"):
            continue
        corner, device, w, l = line.split()
        refused.add((corner, device, float(w), float(l)))
    return refused


@pytest.fixture
def fresh_cache():
    kit_models.bins.cache_clear()
    kit_models.corner_cd.cache_clear()
    yield
    kit_models.bins.cache_clear()
    kit_models.corner_cd.cache_clear()


# ----------------------------------------------------------------------------
# Against ngspice
# ----------------------------------------------------------------------------

def test_the_check_refuses_exactly_what_ngspice_refused():
    refused = scanned()
    assert len(refused) == 25
    predicted = {(corner, device, w, l)
                 for corner in kit_models.CORNERS for device in (NFET, PFET)
                 for w in WIDTHS for l in LENGTHS
                 if kit_models.pclm(device, w, l, corner) <= 0}
    assert predicted == refused


def test_pclm_value_as_ngspice_prints_it():
    assert kit_models.pclm(NFET, 0.42, 20, "ss") == pytest.approx(-0.00432268, rel=1e-5)
    assert kit_models.pclm(PFET, 0.42, 20, "ss") == pytest.approx(-0.00102272, rel=1e-5)


@pytest.mark.parametrize("device, w, l, corner", [
    (PFET, 0.46, 20, "ss"), (NFET, 0.42, 20, "ss"),
    (PFET, 0.55, 10, "ff"), (PFET, 7, 8, "ff"),
])
def test_refused_with_corner_and_size(device, w, l, corner):
    with pytest.raises(ValueError, match=rf"W={w:g} L={l:g} um fails the kit model's "
                                         rf"parameter check at {corner} \(Pclm = -"):
        sky130.check_mos(device, w, l)


@pytest.mark.parametrize("device, w, l", [
    (PFET, 0.47, 20), (NFET, 0.43, 20), (PFET, 0.5, 20), (PFET, 1, 10),
    (PFET, 0.6, 10), (PFET, 7.005, 10), (NFET, 0.42, 18),
])
def test_accepted_next_to_a_refusal(device, w, l):
    assert sky130.check_mos(device, w, l) == device


def test_shared_edge_takes_the_bin_that_ends_there():
    low = kit_models.bins(PFET)
    at_edge = [entry for entry in low if kit_models._in_bin(0.55e-6, entry["wmin"], entry["wmax"])
               and kit_models._in_bin(10e-6, entry["lmin"], entry["lmax"])]
    assert len(at_edge) == 2
    assert kit_models.pclm(PFET, 0.55, 10, "ff") < 0 < kit_models.pclm(PFET, 0.56, 10, "ff")


# ----------------------------------------------------------------------------
# Kit files that cannot be read
# ----------------------------------------------------------------------------

def copy_kit(tmp_path, monkeypatch):
    source = Path(kit_models._folder())
    folder = tmp_path / "continuous"
    folder.mkdir()
    for name in ["models_fet.spice"] + [f"parameters_fet_{c}.spice"
                                        for c in kit_models.CORNERS]:
        shutil.copy(source / name, folder / name)
    monkeypatch.setattr(kit_models, "_folder", lambda: str(folder))
    return folder


def test_missing_model_file(tmp_path, monkeypatch, fresh_cache):
    folder = copy_kit(tmp_path, monkeypatch)
    (folder / "models_fet.spice").unlink()
    with pytest.raises(kit_models.ModelError, match="models_fet.spice cannot be read"):
        sky130.check_mos(NFET, 1, 1)


def test_missing_corner_file(tmp_path, monkeypatch, fresh_cache):
    folder = copy_kit(tmp_path, monkeypatch)
    (folder / "parameters_fet_ff.spice").unlink()
    with pytest.raises(kit_models.ModelError, match="parameters_fet_ff.spice"):
        sky130.check_mos(NFET, 1, 1)


@pytest.mark.parametrize("old, new, message", [
    ("lint = {1.1932E-8-sw_polycd}", "lint = {1.1932E-8*sw_polycd}", "lint is not a number"),
    ("pclm = 0.026316", "pclm = {0.026316}", "no plain value of pclm"),
])
def test_garbled_model_card(tmp_path, monkeypatch, fresh_cache, old, new, message):
    folder = copy_kit(tmp_path, monkeypatch)
    path = folder / "models_fet.spice"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(kit_models.ModelError, match=message):
        kit_models.bins(NFET)


def test_garbled_corner_value(tmp_path, monkeypatch, fresh_cache):
    folder = copy_kit(tmp_path, monkeypatch)
    path = folder / "parameters_fet_ss.spice"
    path.write_text(path.read_text().replace("sw_polycd = {0.0+corner_factor*",
                                             "sw_polycd = {0.0-corner_factor*"))
    with pytest.raises(kit_models.ModelError, match="no corner value of sw_polycd"):
        kit_models.corner_cd("ss")


def test_size_outside_every_bin():
    with pytest.raises(kit_models.ModelError, match="falls in no bin"):
        kit_models.pclm(NFET, 0.3, 1, "tt")
