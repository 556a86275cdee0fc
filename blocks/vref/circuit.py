# ----------------------------------------------------------------------------
# circuit.py: the vref reference as one circuit
# ----------------------------------------------------------------------------

from daptile.circuit import Circuit, CircuitError

XHIGH = "res_xhigh_po_0p35"
MIM = "cap_mim_m3_1"
PORTS = ["vdd", "vss", "vref"]

# Nets that the benches read inside the block.
PROBES = ["pg", "vpc", "nst", "vnc", "ng", "r1top", "gout"]


def _size(sizes, *keys):
    node = sizes
    for key in keys:
        if not isinstance(node, dict) or key not in node:
            raise CircuitError(f"sizes: {'.'.join(keys)} is missing")
        node = node[key]
    return node


def _wl(sizes, *keys):
    entry = _size(sizes, *keys)
    return {"w": _size(entry, "w_um"), "l": _size(entry, "l_um")}


def tap_net(index, total):
    """Name of the R2 string node above segment index - 1, from mnout up."""
    if index == 0:
        return "gout"
    if index == total:
        return "vref"
    return f"r2_{index}"


def vref(sizes, core, mirror, res):
    """Return the vref circuit on the given core, mirror and resistor cells."""
    circuit = Circuit("vref", PORTS)
    nunit = _wl(sizes, "unit", "nfet")

    # PMOS mirror cell: every branch on pg, unused branches held at vdd
    mirror_nets = {"vdd": "vdd", "pg": "pg"}
    used = set(_size(sizes, "mirror", "used"))
    for port in mirror.ports:
        if port not in mirror_nets:
            mirror_nets[port] = port if port in used else "vdd"
    circuit.instance("xmirror", mirror, mirror_nets)

    # PMOS cascodes under the mirror
    pcas = _wl(sizes, "cascode", "pmos")
    for name, drain, source in (("mpc1", "ng", "p1"), ("mpc2", "pg", "p2"),
                                ("mpco", "tap", "po"), ("mpcn", "vnc", "pnc")):
        circuit.mos(name, "pfet_01v8", d=drain, g="vpc", s=source, b="vdd", **pcas)

    # NMOS core pair with its cascodes; vam_core reads the mn1 branch
    circuit.ammeter("vam_core", "ng", "ngc")
    ncas = _wl(sizes, "cascode", "nmos")
    circuit.mos("mnc1", "nfet_01v8", d="ngc", g="vnc", s="d1", b="vss", **ncas)
    circuit.mos("mnc2", "nfet_01v8", d="pg", g="vnc", s="d2", b="vss", **ncas)
    circuit.instance("xcore", core, {"vss": "vss", "ng": "ng", "d1": "d1",
                                     "d2": "d2", "r1top": "r1top"})

    # R1 from the source of mn2 to vss, R2 from mnout up to vref, both in
    # the resistor array; its taps t0 ... are the trim section's joints
    bottom = _size(sizes, "resistor", "r2_fixed_segments")
    trim = _size(sizes, "resistor", "trim_segments")
    code = _size(sizes, "resistor", "code")
    total = bottom + trim
    nets = {"vss": "vss", "r1top": "r1top", "gout": "gout"}
    for k in range(trim + 1):
        nets[f"t{k}"] = tap_net(bottom + k, total)
    circuit.instance("xres", res, nets)

    # the output branch feeds the code-32 tap through vam_out
    circuit.ammeter("vam_out", "tap", tap_net(bottom + code, total))
    circuit.mos("mnout", "nfet_01v8", d="gout", g="gout", s="vss", b="vss",
                **_wl(sizes, "mnout"))

    # cascode bias lines
    circuit.mos("mnd", "nfet_01v8", d="vnc", g="vnc", s="vss", b="vss",
                **_wl(sizes, "bias", "vnc_diode"))
    circuit.mos("mpd", "pfet_01v8", d="vpc", g="vpc", s="vdd", b="vdd",
                **_wl(sizes, "bias", "vpc_diode"))
    circuit.mos("mnv", "nfet_01v8", d="vpc", g="ng", s="vss", b="vss", **nunit)

    # start-up: pull-up stack on vnc, sense mnsd, kick capacitor, mnst, mnst2
    stack = _size(sizes, "startup", "stack", "count")
    chain = ["vdd"] + [f"su_{k}" for k in range(1, stack)] + ["nst"]
    for k in range(stack):
        circuit.mos(f"mpu_{k}", "pfet_01v8", d=chain[k + 1], g="vnc",
                    s=chain[k], b="vdd", group="mpu",
                    **_wl(sizes, "startup", "stack"))
    circuit.mos("mnsd", "nfet_01v8", d="nst", g="ng", s="vss", b="vss", **nunit)
    circuit.capacitor("cst", MIM, top="nst", bottom="vdd",
                      **_wl(sizes, "startup", "cst"))
    circuit.mos("mnst", "nfet_01v8", d="pg", g="nst", s="vss", b="vss",
                **_wl(sizes, "startup", "mnst"))
    circuit.mos("mnst2", "nfet_01v8", d="vpc", g="nst", s="vss", b="vss",
                **_wl(sizes, "startup", "mnst2"))

    for net in PROBES:
        circuit.probe(net)
    return circuit


def mirror_diode(circuit):
    """Name the core mirror's diode device: the mirror branch whose cascode
    drain closes the gate line pg. Every mirrored branch copies its current."""
    mirrors = [instance for instance in circuit.instances
               if "pg" in instance.nets.values() and instance.nets.get("pg") == "pg"]
    if len(mirrors) != 1:
        raise CircuitError(f"circuit {circuit.name}: {len(mirrors)} mirror "
                           f"instances on pg, not one")
    [mirror] = mirrors
    branches = {net: port for port, net in mirror.nets.items()
                if port not in ("vdd", "pg") and net not in ("vdd", "pg")}
    cascodes = [device for device in circuit.devices
                if device.kind == "mos" and device.terminals.get("d") == "pg"
                and device.terminals.get("s") in branches]
    if len(cascodes) != 1:
        raise CircuitError(f"circuit {circuit.name}: {len(cascodes)} cascodes "
                           f"from a mirror branch to pg, not one")
    port = branches[cascodes[0].terminals["s"]]
    devices = {device.group for device in mirror.circuit.devices
               if device.terminals.get("d") == port}
    if len(devices) != 1:
        raise CircuitError(f"cell {mirror.circuit.name}: drain {port} belongs to "
                           f"{sorted(devices) or 'no device'}, not one device")
    return devices.pop()
