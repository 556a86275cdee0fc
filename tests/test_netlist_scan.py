# ----------------------------------------------------------------------------
# test_netlist_scan.py: no milli values in any built netlist
# ----------------------------------------------------------------------------

import importlib
from pathlib import Path

from daptile.netlist import milli_tokens, write_netlists

ROOT = Path(__file__).resolve().parent.parent
FOLDERS = [ROOT / "build" / "netlist", ROOT / "netlist"]


def test_block_netlists_have_no_milli(tmp_path):
    # Imported here so that a missing module fails this test, not collection.
    cells = importlib.import_module("blocks.vref.cells")
    circuits = cells.circuits()
    assert circuits, "blocks.vref.cells.circuits() returned no circuit"

    found = {}
    for circuit in circuits:
        sim = tmp_path / f"{circuit.name}.sim.spice"
        lvs = tmp_path / f"{circuit.name}.lvs.spice"
        write_netlists(circuit, sim, lvs, "blocks/vref/cells.py")
        for path in (sim, lvs):
            tokens = milli_tokens(path.read_text())
            if tokens:
                found[path.name] = tokens
    assert found == {}


def test_repository_netlists_have_no_milli():
    paths = sorted(path for folder in FOLDERS if folder.is_dir()
                   for path in folder.rglob("*.spice"))
    # the committed netlists are always there, so an empty list is a fault
    assert paths, "no *.spice file under build/netlist or netlist"
    found = {}
    for path in paths:
        tokens = milli_tokens(path.read_text())
        if tokens:
            found[str(path.relative_to(ROOT))] = tokens
    assert found == {}
