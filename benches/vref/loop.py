#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py: buffer loop gain by voltage and current injection
# ----------------------------------------------------------------------------

import json
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))

# signoff runs this file as a script, so neither the project root nor this
# folder is on the path
sys.path.insert(0, ROOT)
sys.path.insert(0, HERE)

from daptile import loopgain
from daptile.measure import LOG, MeasureError
from daptile.values import parse
from temp_restored import (RestoreError, find_model, logical_lines,
                           parameters, restore_netlist, simulate)

BENCH     = os.path.join(HERE, "loop.sp")
SEED      = os.path.join(HERE, "loop_seed.sp")
NODESETS  = "nodeset.spice"
COPIES    = ("v", "i")
SIZES     = os.path.join(ROOT, "blocks", "vref", "sizes.json")
NETLIST   = "loop.spice"
TOP       = "vref"
PORTS     = ("vdd", "vss", "vref")
FEEDBACK  = "vref"
MOVED     = "fb"
SUBCKT    = "vref_loop"
MOS       = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.IGNORECASE)
NODES     = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "m": 4}
TOKEN     = re.compile(r"[^\s=]+=(?:\{[^}]*\}|'[^']*'|\S+)|\S+")
TOLERANCE = 1e-3


class LoopError(Exception):
    """A netlist or sizing record from which the loop cannot be broken."""


# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------

def _tokens(line):
    return TOKEN.findall(re.sub(r"\s*=\s*", "=", line))


def read_subckts(text):
    """Return the subcircuits of a netlist as a dict of lower-case name to
    (name, ports, body lines)."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        words = _tokens(line)
        card = words[0].lower()
        if card == ".subckt":
            if current is not None:
                raise LoopError(f".subckt {words[1]} opens inside "
                                f".subckt {current[0]}")
            if len(words) < 2 or any("=" in word for word in words[2:]):
                raise LoopError(f"{line!r} is not a .subckt without "
                                f"parameters")
            current = (words[1], tuple(words[2:]), [])
        elif card == ".ends":
            if current is None:
                raise LoopError(".ends without .subckt")
            if current[0].lower() in subckts:
                raise LoopError(f"two subcircuits are named {current[0]}")
            subckts[current[0].lower()] = current
            current = None
        elif current is not None:
            current[2].append(line)
        elif card != ".end":
            raise LoopError(f"{line!r} stands outside every subcircuit")
    if current is not None:
        raise LoopError(f".subckt {current[0]} has no .ends")
    return subckts


def flatten(text, top=TOP):
    """Return the ports of the subcircuit top and the lines of every device
    below it, with the nets and names of inner instances prefixed by their
    path (x1/n becomes x1_n)."""
    subckts = read_subckts(text)
    if top.lower() not in subckts:
        raise LoopError(f"the netlist has no subcircuit {top}")
    _, ports, _ = subckts[top.lower()]
    origins = {}
    lines = []

    def named(path, name, kind):
        flat = f"{path}_{name}" if path else name
        key = (kind, flat.lower())
        if origins.setdefault(key, (path, name)) != (path, name):
            raise LoopError(f"{kind} {flat} of the flattened netlist stands "
                            f"for both {origins[key]} and {(path, name)}")
        return flat

    def expand(name, nets, path, stack):
        if name.lower() in stack:
            raise LoopError(f"subcircuit {name} contains itself")
        _, _, body = subckts[name.lower()]
        for line in body:
            words = _tokens(line)
            element = words[0]
            kind = element[0].lower()

            def net(local):
                if local in nets:
                    return nets[local]
                if local == "0":
                    return local
                return named(path, local, "net")

            if kind == "x":
                positional = [word for word in words if "=" not in word]
                pairs = [word for word in words if "=" in word]
                model = positional[-1]
                nodes = positional[1:-1]
                if model.lower() in subckts:
                    inner_name, inner_ports, _ = subckts[model.lower()]
                    if pairs:
                        raise LoopError(f"instance {element} of {inner_name} "
                                        f"carries parameters, which the "
                                        f"flattening cannot apply")
                    if len(nodes) != len(inner_ports):
                        raise LoopError(f"instance {element} has "
                                        f"{len(nodes)} nets for the "
                                        f"{len(inner_ports)} ports of "
                                        f"{inner_name}")
                    inner = dict(zip(inner_ports, (net(node) for node in nodes)))
                    expand(inner_name, inner,
                           named(path, element, "path"),
                           stack + (name.lower(),))
                    continue
                count = len(nodes)
            elif kind in NODES:
                count = NODES[kind]
            else:
                raise LoopError(f"{line!r}: element {element} is of a kind "
                                f"that the flattening does not know")
            if len(words) <= count + 1 and kind != "x":
                raise LoopError(f"{line!r} has too few fields")
            flat = element[0] + named(path, element[1:], "element")
            nodes = [net(node) for node in words[1:count + 1]]
            lines.append(" ".join([flat] + nodes + words[count + 1:]))

    expand(top, {port: port for port in ports}, "", ())
    return ports, lines


# ----------------------------------------------------------------------------
# Broken loop
# ----------------------------------------------------------------------------

def is_feedback(net, feedback=FEEDBACK):
    """True for the feedback net or a piece of its resistor tree."""
    return re.fullmatch(rf"{re.escape(feedback)}(?:__\d+)?", net) is not None


def _value(element, pairs, key, default=None):
    found = [value for name, value in pairs if name.lower() == key]
    if len(found) > 1:
        raise LoopError(f"{element} gives {key}= {len(found)} times")
    if not found:
        if default is None:
            raise LoopError(f"{element} has no {key}= value")
        return default
    try:
        return parse(found[0])
    except ValueError as error:
        raise LoopError(f"{element}: {key}={found[0]}: {error}")


def move_gates(lines, feedback=FEEDBACK, moved=MOVED):
    """Return the lines with every MOS gate on the feedback net or its
    pieces moved to the net moved, and (element, model, w, l, count) of
    each moved device."""
    result, devices = [], []
    for line in lines:
        words = _tokens(line)
        element = words[0]
        positional = [word for word in words if "=" not in word]
        is_mos = (element[0].lower() == "x" and MOS.fullmatch(positional[-1])
                  or element[0].lower() == "m")
        if not is_mos or not is_feedback(positional[2], feedback):
            result.append(line)
            continue

        if element[0].lower() == "x" and len(positional) != 6:
            raise LoopError(f"{line!r}: a MOS has four terminals")
        model = positional[5]
        pairs = [tuple(word.split("=", 1)) for word in words if "=" in word]
        width = _value(element, pairs, "w")
        length = _value(element, pairs, "l")
        fingers = _value(element, pairs, "nf", 1)
        if fingers != 1:
            raise LoopError(f"{element} has nf={fingers:g}, and the moved "
                            f"devices are compared unit by unit")
        count = _value(element, pairs, "m", _value(element, pairs, "mult", 1))
        if count != int(count) or count < 1:
            raise LoopError(f"{element} has a multiplier of {count:g}")
        devices.append((element, model, width, length, int(count)))
        words[2] = moved
        result.append(" ".join(words))
    return result, devices


def check_moved(devices, sizes):
    """Raise LoopError unless the moved devices are exactly the inverting
    input units of the sizing record."""
    try:
        pair = sizes["buffer"]["pair"]
        width, length = float(pair["w_um"]), float(pair["l_um"])
        units = int(sizes["buffer"]["units"]["pair"])
    except (KeyError, TypeError, ValueError) as error:
        raise LoopError(f"the sizing record has no buffer pair size and "
                        f"unit count ({error!r})")

    if not devices:
        raise LoopError(f"no MOS gate is on {FEEDBACK}, so the loop cannot "
                        f"be broken")
    for element, model, w, l, _ in devices:
        if abs(w - width) > TOLERANCE * width:
            raise LoopError(f"moved gate {element} ({model}) is {w:g} um "
                            f"wide, and the sizing record gives the buffer "
                            f"pair {width:g} um")
        if abs(l - length) > TOLERANCE * length:
            raise LoopError(f"moved gate {element} ({model}) is {l:g} um "
                            f"long, and the sizing record gives the buffer "
                            f"pair {length:g} um")
    count = sum(device[4] for device in devices)
    if count != units:
        raise LoopError(f"{count} gates moved from {FEEDBACK}, and the "
                        f"sizing record gives {units} pair units")


def broken_loop(text, sizes):
    """Return the subcircuit of the block with the inverting gates on their
    own port, and the count of moved units."""
    ports, lines = flatten(text)
    if tuple(port.lower() for port in ports) != PORTS:
        raise LoopError(f"{TOP} has ports {' '.join(ports)}, and the bench "
                        f"connects {' '.join(PORTS)}")
    if MOVED in {word for line in lines for word in _tokens(line)[1:]}:
        raise LoopError(f"the block already has a net {MOVED}")
    lines, devices = move_gates(lines)
    check_moved(devices, sizes)
    body = "\n".join([f".subckt {SUBCKT} {' '.join(ports)} {MOVED}",
                      *lines, f".ends {SUBCKT}"]) + "\n"
    return body, sum(device[4] for device in devices)


def read_sizes(path=SIZES):
    try:
        with open(path) as stream:
            return json.load(stream)
    except OSError as error:
        raise LoopError(f"{path}: cannot be read ({error.strerror})")
    except ValueError as error:
        raise LoopError(f"{path}: is not JSON ({error})")


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def prepare(header, netlist, folder, temperature):
    """Write the block with its loop broken and its xhigh lengths scaled by
    restore_temp into folder, and return a line that describes it."""
    model = find_model(header)
    with open(netlist) as stream:
        body, moved = broken_loop(stream.read(), read_sizes())
    restored, count = restore_netlist(body)
    try:
        float(temperature)
    except ValueError:
        raise LoopError(f"corner temperature {temperature!r} is not a number")

    with open(os.path.join(folder, NETLIST), "w") as stream:
        stream.write(f"* generated by benches/vref/loop.py: {moved} gates "
                     f"moved to {MOVED}, {count} xhigh bodies scaled\n")
        stream.write(f".include {header}\n")
        stream.write(parameters(model))
        stream.write(f".param restore_corner = {temperature}\n")
        stream.write(".csparam restore_tnom = {restore_tnom}\n")
        stream.write(".csparam restore_corner = {restore_corner}\n")
        stream.write(restored)
    return f"{moved} gates moved to {MOVED}, {count} xhigh bodies scaled"


def write_nodesets(folder):
    """Write the labelled nets at the end of the seed's start-up transient,
    once its log and guard pass, as nodesets of both copies of the loop
    deck."""
    loopgain.check_op_log(os.path.join(folder, loopgain.SEED_LOG))
    point = loopgain.check_seed(folder)
    lines = [f"* generated by benches/vref/loop.py from {loopgain.SEED_TABLE}"]
    for copy in COPIES:
        for seeded, net in zip(loopgain.SEED_COLUMNS[3:],
                               loopgain.copy_columns(copy)[2:]):
            lines.append(f".nodeset {net}={point[seeded]!r}")
    with open(os.path.join(folder, NODESETS), "w") as stream:
        stream.write("\n".join(lines) + "\n")


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
             "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LoopError(f"{', '.join(missing)} is not set")
    return [os.environ[name] for name in names]


def main():
    try:
        header, netlist, folder, temperature = environment()
        print(prepare(header, netlist, folder, temperature))

        # Two copies of the block take about four times as long a Newton
        # iteration as one, and an operating point found unaided takes over
        # 2000 of them. One copy starts up in a transient first, because an
        # operating point alone landed in the false state at ff, 85 C, and
        # its labelled nets seed the six analyses; the measure checks that
        # the unloaded as-run one lands on the seed.
        simulate(folder, SEED, loopgain.SEED_LOG)
        write_nodesets(folder)
        simulate(folder, BENCH, LOG)
    except (OSError, ValueError, RestoreError, LoopError,
            MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
