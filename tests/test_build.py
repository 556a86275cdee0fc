# ----------------------------------------------------------------------------
# test_build.py: bad input ends the build and leaves old files
# ----------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import pytest

from blocks.vref import cells
from daptile.arrays.mos_array import ArrayDevice, MosArray

ROOT = Path(__file__).resolve().parent.parent
OLD = b"an earlier build\n"


@pytest.fixture
def folders(tmp_path):
    gds = tmp_path / "gds"
    netlist = tmp_path / "netlist"
    gds.mkdir()
    netlist.mkdir()
    for path in (gds / "vref_core.gds", gds / "vref_core.json",
                 netlist / "vref_core.spice", netlist / "vref_core.sim.spice"):
        path.write_bytes(OLD)
    return gds, netlist


def run_core(folders, capsys):
    gds, netlist = folders
    code = cells.main(["vref_core", "--gds", str(gds), "--netlist", str(netlist)])
    error = capsys.readouterr().err
    files = sorted(os.listdir(gds)) + sorted(os.listdir(netlist))
    untouched = all(path.read_bytes() == OLD
                    for folder in folders for path in folder.iterdir())
    return code, error, files, untouched


def core_with(monkeypatch, devices=None, units=None):
    model, w, l = units or cells._unit(cells.load_sizes(), "nfet")
    devices = devices or [ArrayDevice("mn1", "ng", "ng", "vss", 1),
                          ArrayDevice("mn2", "d2", "ng", "r1top", 8)]
    monkeypatch.setitem(cells.CELLS, "vref_core", lambda: MosArray(
        "vref_core", model, w, l, devices, rows=3, columns=3, bulk="vss",
        ports=["vss", "ng", "d2", "r1top"]))


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

def test_clean_build_writes_every_file(folders, capsys):
    code, _, files, untouched = run_core(folders, capsys)
    assert code == 0 and not untouched
    assert files == ["vref_core.gds", "vref_core.json",
                     "vref_core.sim.spice", "vref_core.spice"]


def test_garbled_value(folders, capsys, monkeypatch):
    core_with(monkeypatch, units=("nfet_01v8", "0.75M", 10.0))
    code, error, files, untouched = run_core(folders, capsys)
    assert code == 1 and "0.75M" in error and untouched and len(files) == 4


def test_size_without_kit_model(folders, capsys, monkeypatch):
    core_with(monkeypatch, units=("nfet_01v8", 10.0, 25.0))
    code, error, _, untouched = run_core(folders, capsys)
    assert code == 1 and "L=25" in error and untouched


def test_odd_count_off_the_centre(folders, capsys, monkeypatch):
    core_with(monkeypatch, devices=[ArrayDevice("mn1", "ng", "ng", "vss", 1),
                                    ArrayDevice("mn2", "d2", "ng", "r1top", 7)])
    code, error, _, untouched = run_core(folders, capsys)
    assert code == 1 and "mn2" in error and untouched


def test_missing_terminal(folders, capsys, monkeypatch):
    core_with(monkeypatch, devices=[ArrayDevice("mn1", "ng", "ng", "vss", 1),
                                    ArrayDevice("mn2", "", "ng", "r1top", 8)])
    code, error, _, untouched = run_core(folders, capsys)
    assert code == 1 and "mn2" in error and untouched


def test_port_left_unconnected(folders, capsys, monkeypatch):
    core_with(monkeypatch, devices=[ArrayDevice("mn1", "ng", "ng", "vss", 1),
                                    ArrayDevice("mn2", "ng", "ng", "r1top", 8)])
    code, error, _, untouched = run_core(folders, capsys)
    assert code == 1 and "d2" in error and untouched


# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tool", ["magic", "netgen", "ngspice", "signoff"])
def test_missing_tool(tmp_path, tool):
    # a PATH of links to every tool but one
    for name in ("magic", "netgen", "ngspice", "signoff", "bash", "make"):
        if name != tool:
            found = subprocess.run(["bash", "-c", f"command -v {name}"],
                                   capture_output=True, text=True).stdout.strip()
            assert found, f"{name} is not on PATH"
            (tmp_path / name).symlink_to(found)
    result = subprocess.run([str(tmp_path / "make"), "-s", "tools"], cwd=ROOT,
                            env={"PATH": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert f"{tool} is not on PATH" in result.stderr


def test_tools_present():
    result = subprocess.run(["make", "-s", "tools"], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
