# ----------------------------------------------------------------------------
# resistor_segments.py: extracted resistor chains against the circuit
# ----------------------------------------------------------------------------

import importlib
import itertools
import re
import sys
from dataclasses import dataclass, field

from daptile.circuit import Circuit

TOLERANCE   = 0.01
RESISTOR    = "res"
KIT_PREFIX  = "sky130_fd_pr__res_"
MULTIPLIERS = ("m", "mult")

# A node of an RC extraction that Magic splits off a labelled net.
PIECE = re.compile(r"(.+)__label\d+x[nt]\d+")
PLAIN = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
VALUE = re.compile(PLAIN.pattern + r"[A-Za-z]*")


class SegmentError(ValueError):
    """An input from which no comparison can be made."""


# ----------------------------------------------------------------------------
# Elements
# ----------------------------------------------------------------------------

@dataclass
class Segment:
    name: str
    group: str
    model: str
    r0: str
    r1: str
    body: str
    length: float
    line: int = 0


@dataclass
class Netlist:
    name: str
    ports: list
    line: int
    segments: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    wires: list = field(default_factory=list)


@dataclass
class Network:
    ports: list
    segments: list
    terminals: set


@dataclass
class Chain:
    ends: tuple
    segments: list

    @property
    def length(self):
        return sum(segment.length for segment in self.segments)

    @property
    def groups(self):
        return "+".join(dict.fromkeys(segment.group
                                      for segment in self.segments))

    def key(self):
        return tuple(sorted(self.ends))


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

def read(path):
    """Return the text of the extracted netlist at path, or raise."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise SegmentError(f"{path}: cannot be read ({error.strerror})")
    except UnicodeDecodeError:
        raise SegmentError(f"{path}: is not a text file")
    if not text.strip():
        raise SegmentError(f"{path}: is empty")
    return text


def _logical(text, source):
    """Return [line number, text] of each line with its continuations."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SegmentError(f"{source}:{number}: continuation line "
                                   f"{raw.strip()!r} follows nothing")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


def _plain(where, name, key, text):
    """Return a bare positive number, without a SPICE suffix, or raise."""
    if not PLAIN.fullmatch(text) or float(text) <= 0:
        raise SegmentError(f"{where}: {name}: {key}={text} is not a positive "
                           f"number")
    return float(text)


def _instance(netlist, where, number, tokens):
    positional, params = [], {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise SegmentError(f"{where}: {token!r} is not key=value")
            if key.lower() in params:
                raise SegmentError(f"{where}: {key} is given twice")
            params[key.lower()] = value
        elif params:
            raise SegmentError(f"{where}: {token!r} follows the parameters")
        else:
            positional.append(token)
    if len(positional) < 3:
        raise SegmentError(f"{where}: {' '.join(tokens)!r} has no nodes or "
                           f"no model")
    name, nodes, model = positional[0], positional[1:-1], positional[-1]

    if not model.startswith(KIT_PREFIX):
        netlist.devices.append((name, number, nodes, model))
        return
    if len(nodes) != 3:
        raise SegmentError(f"{where}: resistor {name} has {len(nodes)} "
                           f"nodes, not r0 r1 b")
    if "l" not in params:
        raise SegmentError(f"{where}: resistor {name} has no l")
    length = _plain(where, name, "l", params["l"])

    # A multiplier is read as that many segments in parallel.
    count = 1
    for key in MULTIPLIERS:
        if key in params:
            value = _plain(where, name, key, params[key])
            if value != int(value):
                raise SegmentError(f"{where}: {name}: {key}={params[key]} "
                                   f"is not a whole number")
            count *= int(value)
    for _ in range(count):
        netlist.segments.append(Segment(name, "", model, *nodes, length,
                                        number))


def parse(text, source="extracted netlist"):
    """Return the Netlist of a flat extracted netlist, or raise SegmentError."""
    lines = _logical(text, source)
    if not lines:
        raise SegmentError(f"{source}: is empty")
    netlist, closed = None, False

    for number, line in lines:
        where = f"{source}:{number}"
        tokens = line.split()
        head = tokens[0].lower()

        # cards
        if head == ".subckt":
            if netlist is not None:
                raise SegmentError(f"{where}: a second .subckt, the netlist "
                                   f"must be flat")
            if len(tokens) < 2 or any("=" in token for token in tokens):
                raise SegmentError(f"{where}: {line!r} is not a .subckt line")
            netlist = Netlist(tokens[1], tokens[2:], number)
            continue
        if head == ".end" and len(tokens) == 1 and closed:
            continue
        if netlist is None:
            raise SegmentError(f"{where}: {line!r} comes before .subckt")
        if closed:
            raise SegmentError(f"{where}: {line!r} follows .ends")
        if head == ".ends":
            if tokens[1:] not in ([], [netlist.name]):
                raise SegmentError(f"{where}: {line!r} does not close "
                                   f".subckt {netlist.name}")
            closed = True
            continue
        if head.startswith("."):
            raise SegmentError(f"{where}: {line!r} is not a card that the "
                               f"check reads")

        # elements
        if head[0] == "x":
            _instance(netlist, where, number, tokens)
        elif head[0] == "r":
            if len(tokens) != 4 or not VALUE.fullmatch(tokens[3]):
                raise SegmentError(f"{where}: {line!r} is not a wire "
                                   f"resistor with a bare value")
            netlist.wires.append((tokens[0], number, tokens[1], tokens[2]))
        elif head[0] == "c":
            if len(tokens) < 4:
                raise SegmentError(f"{where}: {line!r} is not a capacitor")
        else:
            raise SegmentError(f"{where}: {line!r} is not an element that "
                               f"the check reads")

    if netlist is None:
        raise SegmentError(f"{source}: has no .subckt")
    if not closed:
        raise SegmentError(f"{source}:{lines[-1][0]}: the file ends before "
                           f".ends {netlist.name}, so it is truncated")
    return netlist


# ----------------------------------------------------------------------------
# Networks
# ----------------------------------------------------------------------------

class Nets:
    """Nets joined by wires or ammeters, each named by a port when it has one."""

    def __init__(self, ports):
        self.ports = list(ports)
        self.parent = {}
        self.joined = []

    def find(self, net):
        while self.parent.get(net, net) != net:
            net = self.parent[net]
        return net

    def join(self, one, other):
        one, other = self.find(one), self.find(other)
        if one == other:
            return
        if one in self.ports and other in self.ports:
            self.joined.append((one, other))
            if self.ports.index(other) < self.ports.index(one):
                one, other = other, one
        elif other in self.ports:
            one, other = other, one
        self.parent[other] = one


def circuit_network(circuit):
    """Return the flat resistor network of a circuit, ammeters shorted."""
    segments, terminals, ammeters = [], [], []

    def visit(node, prefix, outer):
        net = lambda name: outer.get(name, prefix + name)
        for ammeter in node.ammeters:
            ammeters.append((prefix + ammeter.name, net(ammeter.plus),
                             net(ammeter.minus)))
        for device in node.devices:
            nets = {key: net(value) for key, value in device.terminals.items()}
            if device.kind == RESISTOR:
                segments.append(Segment(prefix + device.name, device.group,
                                        device.model, nets["r0"], nets["r1"],
                                        nets["b"], device.params["l"]))
                terminals.append(nets["b"])
            else:
                terminals.extend(nets.values())
        for instance in node.instances:
            visit(instance.circuit, f"{prefix}{instance.name}/",
                  {port: net(name) for port, name in instance.nets.items()})

    visit(circuit, "", {})
    nets = Nets(circuit.ports)
    for name, plus, minus in ammeters:
        nets.join(plus, minus)
        if nets.joined:
            one, other = nets.joined[0]
            raise SegmentError(f"circuit {circuit.name}: ammeter {name} joins "
                               f"ports {one} and {other}")
    return _network(nets, segments, terminals)


def extracted_network(netlist):
    """Return the resistor network of an extracted netlist and the ports
    that its wires join."""
    nets = Nets(netlist.ports)
    for _, _, one, other in netlist.wires:
        nets.join(one, other)

    nodes = [node for _, _, one, other in netlist.wires for node in (one, other)]
    nodes += [node for segment in netlist.segments
              for node in (segment.r0, segment.r1, segment.body)]
    nodes += [node for _, _, names, _ in netlist.devices for node in names]
    for node in nodes:
        piece = PIECE.fullmatch(node)
        if piece and piece.group(1) in netlist.ports:
            nets.join(piece.group(1), node)

    terminals = [segment.body for segment in netlist.segments]
    terminals += [node for _, _, names, _ in netlist.devices for node in names]
    return _network(nets, netlist.segments, terminals), nets.joined


def _network(nets, segments, terminals):
    mapped = [Segment(segment.name, segment.group, segment.model,
                      nets.find(segment.r0), nets.find(segment.r1),
                      nets.find(segment.body), segment.length, segment.line)
              for segment in segments]
    return Network(nets.ports, mapped, {nets.find(net) for net in terminals})


# ----------------------------------------------------------------------------
# Chains
# ----------------------------------------------------------------------------

def chains(network):
    """Return the chains, the self-connected segments by net, and the loops
    (lists of segments that reach no junction) of a network."""
    links, own = {}, {}
    for index, segment in enumerate(network.segments):
        if segment.r0 == segment.r1:
            own.setdefault(segment.r0, []).append(segment)
        else:
            links.setdefault(segment.r0, []).append(index)
            links.setdefault(segment.r1, []).append(index)

    # A self-connected segment is left out of the end count, so a strap
    # across one segment leaves its chain whole and one segment short.
    junctions = [net for net in links
                 if net in network.ports or net in network.terminals
                 or len(links[net]) != 2]
    ends = set(junctions)
    used, found = set(), []
    for start in junctions:
        for first in links[start]:
            if first in used:
                continue
            path, net, index = [], start, first
            while True:
                used.add(index)
                segment = network.segments[index]
                path.append(segment)
                net = segment.r1 if segment.r0 == net else segment.r0
                if net in ends:
                    break
                index = next(other for other in links[net]
                             if other not in used)
            if path[0].r0 == start:
                found.append(Chain((start, net), path))
            else:
                found.append(Chain((net, start), path[::-1]))

    loops, seen = [], set()
    for index, segment in enumerate(network.segments):
        if segment.r0 == segment.r1 or index in used or index in seen:
            continue
        loop, net, current = [], segment.r0, index
        while current is not None:
            seen.add(current)
            loop.append(network.segments[current])
            step = network.segments[current]
            net = step.r1 if step.r0 == net else step.r0
            current = next((other for other in links[net]
                            if other not in seen), None)
        loops.append(loop)
    return found, own, loops


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def _length_fault(label, extracted, circuit):
    ratio = extracted / circuit
    # Allow for rounding, so that exactly 1 % off passes.
    if abs(ratio - 1) <= TOLERANCE + 1e-12:
        return []
    return [f"resistor {label}: body {extracted:.6g} um, circuit "
            f"{circuit:.6g} um ({(ratio - 1) * 100:+.3g} %)"]


def _segments(segments):
    return "1 segment" if len(segments) == 1 else f"{len(segments)} segments"


def _where(segment):
    return f"{segment.name} (line {segment.line})"


def _reference(circuit):
    """Return the chains, self-connected segments and resistor models of a
    circuit, or raise when the extracted netlist cannot be searched for them."""
    network = circuit_network(circuit)
    if not network.segments:
        raise SegmentError(f"circuit {circuit.name}: has no resistor")
    found, own, loops = chains(network)
    for chain in found:
        for net in chain.ends:
            if net not in circuit.ports:
                raise SegmentError(
                    f"circuit {circuit.name}: resistor {chain.groups} "
                    f"({chain.ends[0]} to {chain.ends[1]}) ends on net {net}, "
                    f"which is not a port")
    for net, segments in own.items():
        if net not in circuit.ports:
            raise SegmentError(
                f"circuit {circuit.name}: segment {segments[0].name} has both "
                f"ends on net {net}, which is not a port")
    if loops:
        raise SegmentError(f"circuit {circuit.name}: segment {loops[0][0].name} "
                           f"is in a loop that reaches no port")
    models = sorted({segment.model for segment in network.segments})
    return found, own, models


def _compare(circuit, text, source):
    """Return the faults and the number of resistors compared."""
    netlist = parse(text, source)
    if netlist.name != circuit.name:
        raise SegmentError(f"{source}:{netlist.line}: the netlist is of "
                           f"{netlist.name}, the circuit is {circuit.name}")
    expected, expected_own, models = _reference(circuit)
    if not netlist.segments:
        raise SegmentError(f"{source}: has no resistor")
    network, joined = extracted_network(netlist)
    found, found_own, loops = chains(network)
    faults = [f"extracted netlist joins ports {one} and {other}"
              for one, other in joined]

    faults += [f"extracted segment {_where(segment)}: model {segment.model}, "
               f"circuit has {', '.join(models)}"
               for segment in netlist.segments if segment.model not in models]

    # chains between ports
    ported = {}
    for chain in found:
        outside = [net for net in chain.ends if net not in netlist.ports]
        if outside:
            faults.append(f"extracted resistor ({chain.ends[0]} to "
                          f"{chain.ends[1]}) from {_where(chain.segments[0])}: "
                          f"net {outside[0]} is not a port")
        else:
            ported.setdefault(chain.key(), []).append(chain)

    order = lambda chain: (len(chain.segments), chain.length)
    keys = list(dict.fromkeys(chain.key() for chain in expected))
    for key in keys + [key for key in ported if key not in keys]:
        mine = sorted((chain for chain in expected if chain.key() == key),
                      key=order)
        theirs = sorted(ported.get(key, []), key=order)
        for chain, match in itertools.zip_longest(mine, theirs):
            if chain is None:
                faults.append(
                    f"extracted resistor ({match.ends[0]} to {match.ends[1]}) "
                    f"from {_where(match.segments[0])}: "
                    f"{_segments(match.segments)}, {match.length:.6g} um, "
                    f"not in the circuit")
                continue
            label = f"{chain.groups} ({chain.ends[0]} to {chain.ends[1]})"
            if match is None:
                faults.append(f"resistor {label}: not found in {source}")
                continue
            if len(match.segments) != len(chain.segments):
                faults.append(f"resistor {label}: "
                              f"{_segments(match.segments)}, circuit has "
                              f"{len(chain.segments)}")
            faults += _length_fault(label, match.length, chain.length)

    # self-connected segments
    for net in list(expected_own) + [net for net in found_own
                                     if net not in expected_own]:
        theirs = found_own.get(net, [])
        if net not in netlist.ports:
            faults += [f"extracted segment {_where(segment)}: both ends on "
                       f"net {net}, which is not a port" for segment in theirs]
            continue
        mine = expected_own.get(net, [])
        groups = "+".join(dict.fromkeys(segment.group for segment in mine))
        label = f"{groups or 'self-connected'} (on {net})"
        if len(theirs) != len(mine):
            faults.append(f"resistor {label}: {_segments(theirs)}, "
                          f"circuit has {len(mine)}")
        if mine and theirs:
            faults += _length_fault(label,
                                    sum(segment.length for segment in theirs),
                                    sum(segment.length for segment in mine))

    faults += [f"extracted loop of {_segments(loop)} from "
               f"{_where(loop[0])} reaches no port" for loop in loops]
    return faults, len(expected) + len(expected_own)


def compare(circuit, text, source="extracted netlist"):
    """Return one line for each fault of the extracted netlist text against
    the circuit, or raise SegmentError when no comparison can be made."""
    return _compare(circuit, text, source)[0]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def load_circuit(spec):
    """Return the Circuit made by the function named module:function."""
    module_name, _, function_name = spec.partition(":")
    if not module_name or not function_name:
        raise SegmentError(f"circuit {spec!r} is not module:function")
    try:
        module = importlib.import_module(module_name)
    except ImportError as error:
        raise SegmentError(f"circuit {spec}: {error}")
    function = getattr(module, function_name, None)
    if not callable(function):
        raise SegmentError(f"circuit {spec}: {module_name} has no function "
                           f"{function_name}")
    # The function is project code, so any error it raises refuses the input.
    try:
        circuit = function()
    except Exception as error:
        raise SegmentError(f"circuit {spec}: {type(error).__name__}: {error}")
    if not isinstance(circuit, Circuit):
        raise SegmentError(f"circuit {spec}: returned {circuit!r}, not a "
                           f"Circuit")
    return circuit


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 2:
        print("usage: python3 -m daptile.checks.resistor_segments "
              "MODULE:FUNCTION EXTRACTED", file=sys.stderr)
        return 2
    spec, path = arguments

    try:
        circuit = load_circuit(spec)
        faults, count = _compare(circuit, read(path), path)
    except SegmentError as error:
        print(f"error: {error}", file=sys.stderr)
        print("resistor segments: FAIL (no comparison could be made)")
        return 2

    for fault in faults:
        print(fault)
    if faults:
        noun = "fault" if len(faults) == 1 else "faults"
        print(f"resistor segments: FAIL ({len(faults)} {noun})")
        return 1
    noun = "resistor" if count == 1 else "resistors"
    print(f"resistor segments: PASS ({count} {noun})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
