# ----------------------------------------------------------------------------
# circuit.py: the vref reference as one circuit
# ----------------------------------------------------------------------------

from daptile.circuit import Circuit, CircuitError

XHIGH = "res_xhigh_po_0p35"
MIM = "cap_mim_m3_1"
PORTS = ["vdd", "vss", "vref"]

# Nets that the benches read inside the block.
PROBES = ["pg", "vpc", "nst", "vnc", "ng", "r1top", "gout", "vr", "vns", "out1",
          "tail"]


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
        return "vr"
    return f"r2_{index}"


def vref(sizes, core, mirror, res, cc):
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
                                ("mpco", "tap", "po"), ("mpcn", "vnc", "pnc"),
                                ("mpcs", "vns", "psf")):
        circuit.mos(name, "pfet_01v8", d=drain, g="vpc", s=source, b="vdd", **pcas)

    # NMOS core pair with its cascodes; vam_core reads the mn1 branch
    circuit.ammeter("vam_core", "ng", "ngc")
    ncas = _wl(sizes, "cascode", "nmos")
    circuit.mos("mnc1", "nfet_01v8", d="ngc", g="vnc", s="d1", b="vss", **ncas)
    # mn2's cascode has K units of mn1's, so that its gate-source voltage is
    # the R1 drop lower and mn2 keeps the drain-source voltage of mn1
    for k in range(_size(sizes, "core", "k")):
        circuit.mos(f"mnc2_{k}", "nfet_01v8", d="pg", g="vnc", s="d2", b="vss",
                    group="mnc2", **ncas)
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

    buffer(circuit, sizes, cc)
    for net in PROBES:
        circuit.probe(net)
    return circuit


def _units(circuit, name, count, kind, unit, **terminals):
    for k in range(count):
        circuit.mos(f"{name}_{k}", kind, group=name, **terminals, **unit)


def buffer(circuit, sizes, cc):
    """The two-stage buffer from vr to vref and its sink line vns."""
    pair = _wl(sizes, "buffer", "pair")
    load = _wl(sizes, "buffer", "load")
    out = _wl(sizes, "buffer", "output")
    sink = _wl(sizes, "buffer", "sink")
    count = {key: _size(sizes, "buffer", "units", key)
             for key in ("pair", "load", "output", "diode", "tail", "sink",
                         "bias")}

    # sink line: the mirror's sink feed into a cascoded diode
    circuit.mos("mncs", "nfet_01v8", d="vns", g="vnc", s="ds", b="vss",
                **_wl(sizes, "cascode", "nmos"))
    _units(circuit, "mnsd_vns", count["diode"], "nfet_01v8", sink,
           d="ds", g="vns", s="vss", b="vss")
    # sinks of ibn0 and ibn1, held off until the bias outputs exist
    for name in ("mnb0", "mnb1"):
        _units(circuit, name, count["bias"], "nfet_01v8", sink,
               d="vss", g="vns", s="vss", b="vss")

    # first stage: vref on the diode side is the inverting input
    _units(circuit, "mntail", count["tail"], "nfet_01v8", sink,
           d="tail", g="vns", s="vss", b="vss")
    _units(circuit, "mnin1", count["pair"], "nfet_01v8", pair,
           d="n1", g="vref", s="tail", b="vss")
    _units(circuit, "mnin2", count["pair"], "nfet_01v8", pair,
           d="out1", g="vr", s="tail", b="vss")
    _units(circuit, "mpl1", count["load"], "pfet_01v8", load,
           d="n1", g="n1", s="vdd", b="vdd")
    _units(circuit, "mpl2", count["load"], "pfet_01v8", load,
           d="out1", g="n1", s="vdd", b="vdd")

    # output stage and its sink
    _units(circuit, "mpout", count["output"], "pfet_01v8", out,
           d="vref", g="out1", s="vdd", b="vdd")
    _units(circuit, "mnosk", count["sink"], "nfet_01v8", sink,
           d="vref", g="vns", s="vss", b="vss")

    # Miller capacitor, bottom plate on vref, and the zero element from out1
    circuit.instance("xcc", cc, {"cc_top": "cz", "cc_bot": "vref"})
    zero = _size(sizes, "buffer", "zero")
    if _size(zero, "kind") != "xhigh":
        raise CircuitError(f"sizes: buffer.zero.kind={zero['kind']!r} is not xhigh")
    segments = _size(zero, "segments")
    chain = ["out1"] + [f"rz_{k}" for k in range(1, segments)] + ["cz"]
    for k in range(segments):
        circuit.resistor(f"rz_{k}", XHIGH, r0=chain[k], r1=chain[k + 1], b="vss",
                         l=_size(zero, "segment_l_um"), group="rz")


def _flat(circuit, nets=None, path=""):
    """Every MOS of a circuit and its instances, with its group and its
    terminals on the nets of the top circuit, and every ammeter's two nets."""
    nets = {} if nets is None else nets

    def net(name):
        return nets.get(name, f"{path}{name}" if path else name)

    devices = [(device.group, {key: net(value) for key, value in device.terminals.items()})
               for device in circuit.devices if device.kind == "mos"]
    ammeters = [(net(ammeter.plus), net(ammeter.minus)) for ammeter in circuit.ammeters]
    for instance in circuit.instances:
        inner = {port: net(outer) for port, outer in instance.nets.items()}
        more, meters = _flat(instance.circuit, inner, f"{path}{instance.name}/")
        devices += more
        ammeters += meters
    return devices, ammeters


def mirror_diode(circuit, gate="pg"):
    """Name the core mirror's diode device: the mirror branch whose cascode
    drain closes the gate line, through any level of the hierarchy and any
    ammeter. Every mirrored branch copies its current."""
    devices, ammeters = _flat(circuit)

    # an ammeter joins its two nets
    joined = {}

    def root(name):
        while joined.get(name, name) != name:
            name = joined[name]
        return name

    for plus, minus in ammeters:
        joined[root(plus)] = root(minus)
    line = root(gate)
    mirror = [(group, root(terminals["d"])) for group, terminals in devices
              if root(terminals["g"]) == line]
    drains = {drain for _, drain in mirror}
    cascodes = [terminals for _, terminals in devices
                if root(terminals["d"]) == line and root(terminals["s"]) in drains]
    if len(cascodes) != 1:
        raise CircuitError(f"circuit {circuit.name}: {len(cascodes)} cascodes "
                           f"from a mirror branch to {gate}, not one")
    branch = root(cascodes[0]["s"])
    groups = sorted({group for group, drain in mirror if drain == branch})
    if len(groups) != 1:
        raise CircuitError(f"circuit {circuit.name}: the diode branch belongs to "
                           f"{groups}, not one device")
    return groups[0]
