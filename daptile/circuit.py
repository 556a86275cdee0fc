# ----------------------------------------------------------------------------
# circuit.py: devices, nets and hierarchy of a block
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

from daptile import values
from daptile.tech import sky130

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
NET = re.compile(r"[A-Za-z0-9_\[\]<>]+")
MULTIPLIERS = ("m", "mult")


class CircuitError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Elements
# ----------------------------------------------------------------------------

@dataclass
class Device:
    name: str
    kind: str
    model: str
    terminals: dict
    params: dict
    group: str


@dataclass
class Ammeter:
    name: str
    plus: str
    minus: str


@dataclass
class Instance:
    name: str
    circuit: "Circuit"
    nets: dict


def element_name(letter, name):
    """Return the SPICE element name, adding the letter unless it leads."""
    return name if name[0].lower() == letter.lower() else letter + name


def size(device, key, value):
    """Return a positive size in um from a number or a SPICE value string."""
    try:
        if isinstance(value, str):
            number = values.parse(value)
        elif isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"value {value!r} is not a number")
        else:
            number = float(value)
    except ValueError as error:
        raise CircuitError(f"device {device}: {key}: {error}") from None
    if not math.isfinite(number) or number <= 0:
        raise CircuitError(f"device {device}: {key}={value!r} is not a "
                           f"positive number")
    return number


# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------

class Circuit:
    def __init__(self, name, ports, kit=sky130.KIT):
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise CircuitError(f"circuit name {name!r} is not a name")
        try:
            sky130.kit_root(kit)
        except ValueError as error:
            raise CircuitError(f"circuit {name}: {error}") from None
        self.name = name
        self.kit = kit
        self.ports = list(ports)
        self.devices = []
        self.ammeters = []
        self.instances = []
        self.probes = []
        for port in self.ports:
            self._net(f"port {port!r}", port)
        if len(set(self.ports)) != len(self.ports):
            raise CircuitError(f"circuit {self.name}: ports {self.ports} "
                               f"repeat a name")

    def __repr__(self):
        return f"Circuit({self.name!r})"

    # checks
    def _net(self, where, net):
        if not isinstance(net, str) or not NET.fullmatch(net):
            raise CircuitError(f"circuit {self.name}: {where}: net {net!r} "
                               f"is not a net name")
        return net

    def _element(self, letter, name):
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise CircuitError(f"circuit {self.name}: element name {name!r} "
                               f"is not a name")
        spice = element_name(letter, name).lower()
        taken = [element_name("X", item.name).lower()
                 for item in self.devices + self.instances]
        taken += [element_name("V", item.name).lower()
                  for item in self.ammeters]
        if spice in taken:
            raise CircuitError(f"circuit {self.name}: element {name!r} is "
                               f"already used")

    # devices
    def mos(self, name, kind, *, d=None, g=None, s=None, b=None, w=None,
            l=None, group=None, **params):
        self._element("X", name)
        try:
            model = sky130.model_name(kind)
        except ValueError as error:
            raise CircuitError(f"device {name}: {error}") from None

        terminals = {"d": d, "g": g, "s": s, "b": b}
        for key, net in terminals.items():
            if net is None or net == "":
                raise CircuitError(f"device {name}: terminal {key} is not "
                                   f"connected")
            self._net(f"device {name} terminal {key}", net)

        for key in params:
            if key.lower() in MULTIPLIERS:
                raise CircuitError(f"device {name}: parameter {key} is not "
                                   f"allowed, repeat the device instead")
        if w is None or l is None:
            raise CircuitError(f"device {name}: w and l must be given")
        sizes = {"w": size(name, "w", w), "l": size(name, "l", l)}
        sizes.update({key: size(name, key, value)
                      for key, value in params.items()})
        try:
            sky130.check_mos(model, sizes["w"], sizes["l"])
        except ValueError as error:
            raise CircuitError(f"device {name}: {error}") from None

        device = Device(name, "mos", model, terminals, sizes,
                        name if group is None else group)
        self.devices.append(device)
        return device

    def resistor(self, name, kind, *, r0=None, r1=None, b=None, l=None,
                 group=None):
        """Add one resistor segment of a kit resistor, body on net b."""
        return self._passive(name, "res", kind, {"r0": r0, "r1": r1, "b": b},
                             {"l": l}, group)

    def capacitor(self, name, kind, *, top=None, bottom=None, w=None, l=None,
                  group=None):
        """Add one kit capacitor; the top plate is the model's first port."""
        return self._passive(name, "cap", kind, {"c0": top, "c1": bottom},
                             {"w": w, "l": l}, group)

    def _passive(self, name, kind, model_kind, terminals, sizes, group):
        self._element("X", name)
        try:
            model = sky130.passive_name(model_kind)
        except ValueError as error:
            raise CircuitError(f"device {name}: {error}") from None
        for key, net in terminals.items():
            if net is None or net == "":
                raise CircuitError(f"device {name}: terminal {key} is not "
                                   f"connected")
            self._net(f"device {name} terminal {key}", net)
        for key, value in sizes.items():
            if value is None:
                raise CircuitError(f"device {name}: {key} must be given")
        params = {key: size(name, key, value) for key, value in sizes.items()}
        try:
            sky130.check_passive(model, **params)
        except ValueError as error:
            raise CircuitError(f"device {name}: {error}") from None
        device = Device(name, kind, model, terminals, params,
                        name if group is None else group)
        self.devices.append(device)
        return device

    def ammeter(self, name, plus, minus):
        self._element("V", name)
        self._net(f"ammeter {name}", plus)
        self._net(f"ammeter {name}", minus)
        if plus == minus:
            raise CircuitError(f"ammeter {name}: both ends are net {plus}")
        ammeter = Ammeter(name, plus, minus)
        self.ammeters.append(ammeter)
        return ammeter

    def probe(self, net):
        self._net("probe", net)
        if net in self.probes:
            raise CircuitError(f"circuit {self.name}: net {net} is already "
                               f"probed")
        self.probes.append(net)

    def instance(self, name, child, nets):
        self._element("X", name)
        if not isinstance(child, Circuit):
            raise CircuitError(f"instance {name}: {child!r} is not a Circuit")
        if child.kit != self.kit:
            raise CircuitError(f"instance {name}: kit {child.kit} differs "
                               f"from {self.kit}")
        missing = [port for port in child.ports if not nets.get(port)]
        extra = [key for key in nets if key not in child.ports]
        if missing or extra:
            raise CircuitError(f"instance {name} of {child.name}: ports "
                               f"{missing} not mapped, {extra} not ports")
        mapped = {port: self._net(f"instance {name} port {port}", nets[port])
                  for port in child.ports}
        instance = Instance(name, child, mapped)
        self.instances.append(instance)
        return instance

    # queries
    def nets(self):
        names = list(self.ports)
        for device in self.devices:
            names += device.terminals.values()
        for ammeter in self.ammeters:
            names += [ammeter.plus, ammeter.minus]
        for instance in self.instances:
            names += instance.nets.values()
        return list(dict.fromkeys(names))

    def groups(self):
        groups = {}
        for device in self.devices:
            groups.setdefault(device.group, []).append(device)
        return groups
