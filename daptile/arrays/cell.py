# ----------------------------------------------------------------------------
# cell.py: write one array cell's GDS, record and netlists
# ----------------------------------------------------------------------------

import json
import os

from daptile.files import write_text
from daptile.netlist import lvs_netlist, sim_netlist, write_netlists


def build(array, gds_folder, netlist_folder, source):
    """Draw one array and write its GDS, placement record and both netlists.

    array is any of the compilers' arrays: it draws, and holds a circuit, a
    record and a name. The files are NAME.gds and NAME.json in gds_folder,
    and NAME.sim.spice and NAME.spice in netlist_folder. Everything is drawn
    and netlisted before the first file is written, so a refused cell leaves
    the files of an earlier build as they were. source names the script in
    the headers.
    """
    drawing = array.draw()
    sim_netlist(array.circuit, source)
    lvs_netlist(array.circuit, source)
    record = json.dumps(array.record, indent=1) + "\n"
    name = array.name
    drawing.write(os.path.join(gds_folder, f"{name}.gds"))
    write_text(os.path.join(gds_folder, f"{name}.json"), record)
    write_netlists(array.circuit,
                   os.path.join(netlist_folder, f"{name}.sim.spice"),
                   os.path.join(netlist_folder, f"{name}.spice"), source)
