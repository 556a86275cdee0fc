# ----------------------------------------------------------------------------
# test_vref_circuit.py: the vref circuit built from the sizing record
# ----------------------------------------------------------------------------

import copy
import re

import pytest

from blocks.vref import cells
from blocks.vref.circuit import PORTS, PROBES, mirror_diode
from daptile.circuit import Circuit, CircuitError
from daptile.netlist import lvs_netlist, sim_netlist


@pytest.fixture(scope="module")
def sizes():
    return cells.load_sizes()


@pytest.fixture(scope="module")
def top(sizes):
    return cells.top(sizes)


def devices(circuit, group):
    return [device for device in circuit.devices if device.group == group]


def one(circuit, name):
    [device] = [device for device in circuit.devices if device.name == name]
    return device


# ----------------------------------------------------------------------------
# Structure
# ----------------------------------------------------------------------------

def test_buffer_feedback_is_negative(top):
    # vref drives the device on the diode side of the load, so a rise of vref
    # raises out1 and turns the output PMOS down
    inverting = devices(top, "mnin1")
    assert {d.terminals["g"] for d in inverting} == {"vref"}
    assert {d.terminals["d"] for d in inverting} == {"n1"}
    assert {d.terminals["g"] for d in devices(top, "mnin2")} == {"vr"}
    assert {d.terminals["d"] for d in devices(top, "mnin2")} == {"out1"}
    assert {(d.terminals["d"], d.terminals["g"]) for d in devices(top, "mpl1")} == {("n1", "n1")}
    assert {(d.terminals["d"], d.terminals["g"]) for d in devices(top, "mpl2")} == {("out1", "n1")}
    assert {(d.terminals["d"], d.terminals["g"]) for d in devices(top, "mpout")} == {("vref", "out1")}


def test_buffer_units_follow_the_record(top, sizes):
    buffer = sizes["buffer"]
    for group, key, kind in (("mnin1", "pair", "pair"), ("mnin2", "pair", "pair"),
                             ("mpl1", "load", "load"), ("mpl2", "load", "load"),
                             ("mpout", "output", "output"), ("mntail", "tail", "sink"),
                             ("mnosk", "sink", "sink"), ("mnsd_vns", "diode", "sink"),
                             ("mnb0", "bias", "sink"), ("mnb1", "bias", "sink")):
        found = devices(top, group)
        assert len(found) == buffer["units"][key], group
        assert {(d.params["w"], d.params["l"]) for d in found} == {
            (buffer[kind]["w_um"], buffer[kind]["l_um"])}, group
    for group in ("mntail", "mnosk", "mnsd_vns"):
        assert {d.terminals["g"] for d in devices(top, group)} == {"vns"}


def test_sink_line_is_a_cascoded_diode(top):
    assert one(top, "mncs").terminals == {"d": "vns", "g": "vnc", "s": "ds", "b": "vss"}
    assert {d.terminals["d"] for d in devices(top, "mnsd_vns")} == {"ds"}
    # the mirror's sink branch reaches vns through its own PMOS cascode
    mirror = top.instances[0]
    assert mirror.nets["psf"] == "psf"
    assert one(top, "mpcs").terminals == {"d": "vns", "g": "vpc", "s": "psf", "b": "vdd"}


def test_compensation_from_out1_to_vref(top, sizes):
    [cc] = [i for i in top.instances if i.name == "xcc"]
    # the bottom plate on the low-impedance output
    assert cc.nets == {"cc_top": "cz", "cc_bot": "vref"}
    chain = devices(top, "rz")
    zero = sizes["buffer"]["zero"]
    assert len(chain) == zero["segments"]
    assert chain[0].terminals["r0"] == "out1" and chain[-1].terminals["r1"] == "cz"
    for lower, upper in zip(chain, chain[1:]):
        assert lower.terminals["r1"] == upper.terminals["r0"]
    assert {d.params["l"] for d in chain} == {zero["segment_l_um"]}


def test_zero_of_another_kind_is_refused(sizes):
    trial = copy.deepcopy(sizes)
    trial["buffer"]["zero"]["kind"] = "nfet"
    with pytest.raises(CircuitError, match="buffer.zero.kind"):
        cells.top(trial)


def test_missing_buffer_key_is_refused(sizes):
    trial = copy.deepcopy(sizes)
    del trial["buffer"]["units"]["tail"]
    with pytest.raises(CircuitError, match="buffer.units.tail"):
        cells.top(trial)


def test_ports_and_cells(top):
    assert top.ports == PORTS == ["vdd", "vss", "vref"]
    assert [(i.name, i.circuit.name) for i in top.instances] == [
        ("xmirror", "vref_mirror"), ("xcore", "vref_core"), ("xres", "vref_res"),
        ("xcc", "vref_cc")]
    core = top.instances[1]
    assert core.nets == {"vss": "vss", "ng": "ng", "d1": "d1", "d2": "d2",
                         "r1top": "r1top"}


def test_core_cascodes_keep_the_pair_apart(top, sizes):
    assert one(top, "mnc1").terminals == {"d": "ngc", "g": "vnc", "s": "d1", "b": "vss"}
    cascodes = devices(top, "mnc2")
    assert len(cascodes) == sizes["core"]["k"]
    assert all(d.terminals == {"d": "pg", "g": "vnc", "s": "d2", "b": "vss"}
               for d in cascodes)
    assert {(d.params["w"], d.params["l"]) for d in cascodes} == {
        (one(top, "mnc1").params["w"], one(top, "mnc1").params["l"])}
    assert one(top, "mpc1").terminals["d"] == "ng"
    assert one(top, "mpc2").terminals["d"] == "pg"
    [ammeter] = [a for a in top.ammeters if a.name == "vam_core"]
    assert (ammeter.plus, ammeter.minus) == ("ng", "ngc")


def test_resistor_strings(top, sizes):
    resistor = sizes["resistor"]
    [res] = [i for i in top.instances if i.name == "xres"]
    r1 = devices(res.circuit, "r1")
    r2 = devices(res.circuit, "r2")
    assert len(r1) == resistor["r1_segments"]
    assert len(r2) == resistor["r2_fixed_segments"] + resistor["trim_segments"]
    assert {d.params["l"] for d in r1 + r2} == {resistor["segment_l_um"]}
    assert all(d.terminals["b"] == "vss" for d in r1 + r2)

    # R1 runs from the source of mn2 to vss without a branch
    assert r1[0].terminals["r0"] == "r1top" and r1[-1].terminals["r1"] == "vss"
    for upper, lower in zip(r1, r1[1:]):
        assert upper.terminals["r1"] == lower.terminals["r0"]

    # R2 runs from mnout up to its last tap, which is the port
    assert r2[0].terminals["r0"] == "gout"
    assert r2[-1].terminals["r1"] == f"t{resistor['trim_segments']}"
    for lower, upper in zip(r2, r2[1:]):
        assert lower.terminals["r1"] == upper.terminals["r0"]
    fixed = resistor["r2_fixed_segments"]
    assert r2[fixed].terminals["r0"] == "t0"
    assert res.nets[f"t{resistor['trim_segments']}"] == "vr"
    assert res.nets["gout"] == "gout" and res.nets["r1top"] == "r1top"

    # the output current enters the tap of code 32
    [ammeter] = [a for a in top.ammeters if a.name == "vam_out"]
    index = fixed + resistor["code"]
    assert ammeter.plus == "tap"
    assert ammeter.minus == res.nets[f"t{resistor['code']}"] == f"r2_{index}"


def test_startup(top, sizes):
    stack = devices(top, "mpu")
    assert len(stack) == sizes["startup"]["stack"]["count"]
    assert stack[0].terminals["s"] == "vdd" and stack[-1].terminals["d"] == "nst"
    assert all(d.terminals["g"] == "vnc" and d.terminals["b"] == "vdd" for d in stack)
    assert one(top, "mnsd").terminals == {"d": "nst", "g": "ng", "s": "vss", "b": "vss"}
    assert one(top, "mnst").terminals == {"d": "pg", "g": "nst", "s": "vss", "b": "vss"}
    assert one(top, "mnst2").terminals == {"d": "vpc", "g": "nst", "s": "vss", "b": "vss"}
    for name in ("mnst", "mnst2"):
        size = sizes["startup"][name]
        assert one(top, name).params == {"w": size["w_um"], "l": size["l_um"]}
    # the top plate on nst, the bottom plate and its parasitic on vdd
    assert one(top, "cst").terminals == {"c0": "nst", "c1": "vdd"}


def test_unused_mirror_branches_are_held_off(top, sizes):
    mirror = top.instances[0]
    for port, net in mirror.nets.items():
        if port in ("vdd", "pg") or port in sizes["mirror"]["used"]:
            assert net == port
        else:
            assert net == "vdd"
    assert "ppc" not in mirror.circuit.ports
    assert "pbf" not in mirror.circuit.ports


# ----------------------------------------------------------------------------
# The mirror's diode device, the target of the mirror-finger fault
# ----------------------------------------------------------------------------

def test_mirror_diode_is_the_branch_that_closes_pg(top):
    assert mirror_diode(top) == "mp2"


def rewired(top, changes):
    """A copy of the circuit with some cascode drains moved."""
    circuit = copy.deepcopy(top)
    for device in circuit.devices:
        if device.name in changes:
            device.terminals["d"] = changes[device.name]
    return circuit


def test_mirror_diode_follows_the_cascode(top):
    # pg closed through the mn1 branch instead: the diode is then mp1
    assert mirror_diode(rewired(top, {"mpc1": "pg", "mpc2": "ng"})) == "mp1"


@pytest.mark.parametrize("changes", [{"mpc2": "ng"}, {"mpc1": "pg"}])
def test_mirror_diode_refuses_none_or_two(top, changes):
    with pytest.raises(CircuitError, match="cascodes"):
        mirror_diode(rewired(top, changes))


def test_mirror_diode_refuses_a_circuit_without_the_mirror(top):
    circuit = copy.deepcopy(top)
    circuit.instances = [instance for instance in circuit.instances
                         if instance.name != "xmirror"]
    with pytest.raises(CircuitError, match="0 cascodes"):
        mirror_diode(circuit)


def test_mirror_diode_through_a_cascode_cell(top):
    # the PMOS cascodes moved into a cell of their own, as the block layout
    # will draw them
    circuit = copy.deepcopy(top)
    moved = [device for device in circuit.devices if device.name.startswith("mpc")]
    ports = list(dict.fromkeys(net for device in moved
                               for net in device.terminals.values()))
    cell = Circuit("casc", ports=ports)
    for device in moved:
        cell.mos(device.name, "pfet_01v8", **device.terminals, **device.params)
    circuit.devices = [device for device in circuit.devices if device not in moved]
    circuit.instance("xcasc", cell, {port: port for port in ports})
    assert mirror_diode(circuit) == "mp2"


def test_mirror_diode_through_an_ammeter(top):
    # an ammeter between the cascode's drain and pg, as vam_core meters ng
    circuit = rewired(top, {"mpc2": "pgc"})
    circuit.ammeter("vam_diode", "pg", "pgc")
    assert mirror_diode(circuit) == "mp2"


def test_probed_nets_exist(top):
    assert top.probes == PROBES
    assert set(PROBES) <= set(top.nets())


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def test_netlists(top):
    sim = sim_netlist(top, cells.SOURCE)
    lvs = lvs_netlist(top, cells.SOURCE)
    assert re.search(r"^vam_core ng ngc 0$", sim, re.M)
    assert re.search(r"^vam_out tap r2_\d+ 0$", sim, re.M)
    assert not re.search(r"^v", lvs, re.M | re.I)
    # the shorted ammeters leave their plus net
    assert " ngc " not in lvs and re.search(r"^Xmnc1 ng vnc d1 vss ", lvs, re.M)
    assert re.search(r"^Xcst nst vdd sky130_fd_pr__cap_mim_m3_1 W=16 L=16$", lvs, re.M)
    assert re.search(r"^Xr1_s0 r1top r1_1 vss sky130_fd_pr__res_xhigh_po_0p35 L=",
                     lvs, re.M)
    assert not re.search(r"\b(m|mult)\s*=", lvs + sim, re.I)


# ----------------------------------------------------------------------------
# Refused sizing records
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("path", [
    ("resistor", "r1_segments"), ("startup", "cst"), ("bias", "vnc_diode"),
    ("cascode", "pmos"), ("mnout",)])
def test_missing_size_is_refused(sizes, path):
    broken = copy.deepcopy(sizes)
    node = broken
    for key in path[:-1]:
        node = node[key]
    del node[path[-1]]
    with pytest.raises((CircuitError, ValueError), match=path[-1]):
        cells.top(broken)


def test_size_outside_the_kit_is_refused(sizes):
    broken = copy.deepcopy(sizes)
    broken["startup"]["cst"]["w_um"] = 40.0
    with pytest.raises(CircuitError, match="cst.*W=40 um.*1 to 30 um"):
        cells.top(broken)
    broken = copy.deepcopy(sizes)
    broken["resistor"]["segment_l_um"] = "4.8M"
    with pytest.raises(ValueError, match="4.8M"):
        cells.top(broken)


def test_missing_sizes_file(tmp_path):
    with pytest.raises(ValueError, match="nothing.json"):
        cells.load_sizes(str(tmp_path / "nothing.json"))
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"unit": ')
    with pytest.raises(ValueError, match="garbled.json"):
        cells.load_sizes(str(garbled))
