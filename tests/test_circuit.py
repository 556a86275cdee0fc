# ----------------------------------------------------------------------------
# test_circuit.py: circuit description and its refusals
# ----------------------------------------------------------------------------

import pytest

from daptile.circuit import Circuit, CircuitError


def core():
    circuit = Circuit("vref_core", ports=["vss", "ng", "d2", "r1top"],
                      kit="sky130A")
    circuit.mos("mn1_0", "nfet_01v8", d="ng", g="ng", s="vss", b="vss",
                w=10, l=10, group="mn1")
    circuit.mos("mn2_0", "nfet_01v8", d="d2", g="ng", s="r1top", b="vss",
                w=10, l=10, group="mn2")
    circuit.mos("mn1_1", "nfet_01v8", d="ng", g="ng", s="vss", b="vss",
                w=10, l=10, group="mn1")
    circuit.mos("md_0", "nfet_01v8", d="vss", g="vss", s="vss", b="vss",
                w=10, l=10, group="dummy")
    return circuit


def mos(circuit, name="mp1", kind="pfet_01v8", **changes):
    args = dict(d="ng", g="ng", s="vss", b="vss", w=1, l=1)
    args.update(changes)
    return circuit.mos(name, kind, **args)


# ----------------------------------------------------------------------------
# Description
# ----------------------------------------------------------------------------

def test_devices_and_groups():
    circuit = core()
    device = circuit.devices[1]
    assert device.name == "mn2_0"
    assert device.kind == "mos"
    assert device.model == "sky130_fd_pr__nfet_01v8"
    assert list(device.terminals.items()) == [
        ("d", "d2"), ("g", "ng"), ("s", "r1top"), ("b", "vss")]
    assert device.params == {"w": 10, "l": 10}
    groups = circuit.groups()
    assert list(groups) == ["mn1", "mn2", "dummy"]
    assert [item.name for item in groups["mn1"]] == ["mn1_0", "mn1_1"]


def test_full_model_name_and_pfet():
    circuit = core()
    device = mos(circuit, kind="sky130_fd_pr__pfet_01v8")
    assert device.model == "sky130_fd_pr__pfet_01v8"
    assert mos(circuit, "mp2").model == "sky130_fd_pr__pfet_01v8"
    assert circuit.groups()["mp2"] == [circuit.devices[-1]]


def test_nets_ammeters_probes_instances():
    circuit = core()
    circuit.ammeter("vam_core", "d2", "d2x")
    circuit.probe("ng")
    top = Circuit("vref", ["vss", "out"])
    top.instance("xcore", circuit,
                 {"vss": "vss", "ng": "out", "d2": "n1", "r1top": "vss"})
    assert circuit.nets() == ["vss", "ng", "d2", "r1top", "d2x"]
    assert top.nets() == ["vss", "out", "n1"]
    assert circuit.ammeters[0].plus == "d2"
    assert circuit.probes == ["ng"]
    assert top.instances[0].circuit is circuit


def test_string_sizes_are_parsed():
    device = mos(core(), w="2.5", l="0.5")
    assert device.params == {"w": 2.5, "l": 0.5}


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_unknown_device_type():
    with pytest.raises(CircuitError, match="mp1.*resistor_01v8"):
        mos(core(), kind="resistor_01v8")


def test_missing_kit(monkeypatch):
    with pytest.raises(CircuitError, match="nokit"):
        Circuit("vref_core", ["vss"], kit="nokit")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CircuitError, match="PDK_ROOT"):
        Circuit("vref_core", ["vss"])


@pytest.mark.parametrize("terminal", ["d", "g", "s", "b"])
@pytest.mark.parametrize("net", [None, ""])
def test_unconnected_terminal(terminal, net):
    with pytest.raises(CircuitError, match=f"mp1.*terminal {terminal}"):
        mos(core(), **{terminal: net})


def test_omitted_terminal():
    circuit = core()
    with pytest.raises(CircuitError, match="mp1.*terminal b"):
        circuit.mos("mp1", "pfet_01v8", d="a", g="a", s="a", w=1, l=1)


@pytest.mark.parametrize("w, l, size", [
    (1, 20.001, "L=20.001"),
    (0.419, 1, "W=0.419"),
    ("0.419", "1", "W=0.419"),
])
def test_size_outside_models(w, l, size):
    with pytest.raises(CircuitError, match=f"mp1.*{size}"):
        mos(core(), w=w, l=l)


def test_sizes_at_model_limits():
    circuit = core()
    mos(circuit, "mp1", w=0.5, l=20)
    mos(circuit, "mp2", w=0.42, l=0.15)


def test_size_that_fails_the_model_check_at_a_corner():
    with pytest.raises(CircuitError, match="device mp1: .* fails the kit model's "
                                           "parameter check at ss"):
        mos(core(), "mp1", w=0.42, l=20)


@pytest.mark.parametrize("w", ["0.75M", "1m", "10uF", True, None, 0, -1])
def test_bad_size_values(w):
    with pytest.raises(CircuitError, match="mp1"):
        mos(core(), w=w)


@pytest.mark.parametrize("key", ["m", "mult", "M", "MULT"])
def test_multiplier_refused(key):
    with pytest.raises(CircuitError, match=f"mp1.*{key}"):
        mos(core(), **{key: 2})


def test_duplicate_names():
    circuit = core()
    with pytest.raises(CircuitError, match="mn1_0"):
        mos(circuit, "mn1_0")
    circuit.ammeter("vam", "d2", "d2x")
    with pytest.raises(CircuitError, match="vam"):
        circuit.ammeter("vam", "ng", "ngx")
    top = Circuit("vref", ["vss"])
    top.instance("xcore", circuit, {port: "vss" for port in circuit.ports})
    with pytest.raises(CircuitError, match="xcore"):
        top.instance("xcore", circuit, {port: "vss" for port in circuit.ports})
    with pytest.raises(CircuitError, match="core"):
        top.instance("core", circuit, {port: "vss" for port in circuit.ports})


def test_instance_port_mapping():
    circuit = core()
    top = Circuit("vref", ["vss"])
    with pytest.raises(CircuitError, match="r1top"):
        top.instance("xcore", circuit, {"vss": "vss", "ng": "a", "d2": "b"})
    with pytest.raises(CircuitError, match="extra"):
        top.instance("xcore", circuit, {"vss": "vss", "ng": "a", "d2": "b",
                                        "r1top": "c", "extra": "d"})
    with pytest.raises(CircuitError, match="r1top"):
        top.instance("xcore", circuit, {"vss": "vss", "ng": "a", "d2": "b",
                                        "r1top": ""})


def test_bad_names_and_ports():
    with pytest.raises(CircuitError, match="vss"):
        Circuit("vref", ["vss", "vss"])
    with pytest.raises(CircuitError, match="a b"):
        Circuit("vref", ["a b"])
    with pytest.raises(CircuitError, match="1core"):
        Circuit("1core", ["vss"])
    with pytest.raises(CircuitError, match="n 1"):
        mos(core(), d="n 1")
    with pytest.raises(CircuitError, match="vam"):
        core().ammeter("vam", "d2", "d2")
    circuit = core()
    circuit.probe("ng")
    with pytest.raises(CircuitError, match="ng"):
        circuit.probe("ng")


# ----------------------------------------------------------------------------
# Passive devices
# ----------------------------------------------------------------------------

def test_resistor_and_capacitor():
    circuit = core()
    segment = circuit.resistor("r1_s0", "res_xhigh_po_0p35", r0="r1top",
                               r1="vss", b="vss", l=4.8, group="r1")
    assert segment.model == "sky130_fd_pr__res_xhigh_po_0p35"
    assert list(segment.terminals.items()) == [("r0", "r1top"), ("r1", "vss"),
                                               ("b", "vss")]
    assert segment.params == {"l": 4.8} and segment.group == "r1"
    cap = circuit.capacitor("cst", "cap_mim_m3_1", top="ng", bottom="vss",
                            w=16, l=16)
    assert list(cap.terminals.items()) == [("c0", "ng"), ("c1", "vss")]
    assert cap.params == {"w": 16, "l": 16}


@pytest.mark.parametrize("l, text", [(0.995, "L=0.995 um.*1 to 1000 um"),
                                     (1000.5, "L=1000.5 um.*1 to 1000 um"),
                                     ("4.8M", "4.8M"), (-1, "not a positive")])
def test_resistor_length_refused(l, text):
    with pytest.raises(CircuitError, match=text):
        core().resistor("r1_s0", "res_xhigh_po_0p35", r0="a", r1="b", b="vss", l=l)


def test_resistor_limits_pass():
    for l in (1.0, 1000.0):
        core().resistor("r1_s0", "res_xhigh_po_0p35", r0="a", r1="b", b="vss", l=l)


@pytest.mark.parametrize("w, l, text", [(30.5, 10, "W=30.5 um"), (10, 0.9, "L=0.9 um")])
def test_capacitor_size_refused(w, l, text):
    with pytest.raises(CircuitError, match=f"cst.*{text}"):
        core().capacitor("cst", "cap_mim_m3_1", top="a", bottom="vss", w=w, l=l)


def test_passive_refusals():
    with pytest.raises(CircuitError, match="r9.*unknown passive device type 'res_nokit'"):
        core().resistor("r9", "res_nokit", r0="a", r1="b", b="vss", l=5)
    with pytest.raises(CircuitError, match="r9: terminal b is not connected"):
        core().resistor("r9", "res_xhigh_po_0p35", r0="a", r1="b", l=5)
    with pytest.raises(CircuitError, match="r9: l must be given"):
        core().resistor("r9", "res_xhigh_po_0p35", r0="a", r1="b", b="vss")
    with pytest.raises(CircuitError, match="'mn1_0' is already used"):
        core().capacitor("mn1_0", "cap_mim_m3_1", top="a", bottom="vss", w=5, l=5)
