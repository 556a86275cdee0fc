# ----------------------------------------------------------------------------
# characterize.py: ngspice runs on single kit devices
# ----------------------------------------------------------------------------

import argparse
import ast
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from daptile.files import write_text
from daptile.tech.sky130 import check_mos, kit_root
from daptile.values import spice

# ----------------------------------------------------------------------------
# Kit and conditions
# ----------------------------------------------------------------------------

LIBRARY   = "libs.tech/combined/sky130.lib.spice"
RESISTORS = "libs.tech/combined/continuous/models_resistors.spice"
WRAPPERS  = "libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice"

NFET       = "sky130_fd_pr__nfet_01v8"
PFET       = "sky130_fd_pr__pfet_01v8"
XHIGH      = "sky130_fd_pr__res_xhigh_po"
XHIGH_0P35 = "sky130_fd_pr__res_xhigh_po_0p35"

PROCESSES    = ("tt", "ss", "ff", "sf", "fs")
CORNER_TEMPS = (("", 27.0), ("_cold", -40.0), ("_hot", 85.0))
SWEEP_TEMPS  = tuple(-40.0 + 12.5 * step for step in range(11))
SUPPLIES     = (1.62, 1.98)

NOMINAL_TEMP   = 27.0
UNIT_SUPPLY    = 1.8
DRAIN_VOLTAGE  = 0.9
HELD_DRAIN     = 0.05
PROBE_VOLTAGE  = 0.1
PROBE_LENGTHS  = (5.0, 20.0, 136.0)
HAND_LENGTH    = 20.0
GAP_LENGTH     = 136.0
GAP_TEMPS      = (-40.0, 27.0, 85.0)
NOISE_BAND     = (100.0, 1000.0)
VOLTCO_LENGTH  = 5.0
VOLTCO_VOLTAGE = 100.0
RAMP_STEPS     = 20
CURRENT_STEP   = 0.01
PAIR_GUESS     = (0.45, 0.05)
PAIR_WINDOW    = 3.0
BRACKET_WINDOW = 10.0
R1_TOLERANCE   = 0.01
WORKERS        = 3
TIMEOUT        = 600

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
KELVIN    = 273.15

OPTIONS = ".options method=gear reltol=1e-4"
END     = "daptile figures end"
DIGITS  = 4


class CharacterizeError(ValueError):
    pass


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / CHARGE


# ----------------------------------------------------------------------------
# Design inputs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Design:
    unit_w: float = 10.0
    unit_l: float = 10.0
    k: int = 8
    current: float = 80e-9
    diode_w: float = 0.5
    diode_l: float = 20.0
    stack_w: float = 0.5
    stack_l: float = 20.0
    stack_counts: tuple = (6, 8, 10, 12, 14)
    pair_w: float = 10.0
    pair_l: float = 5.0
    pair_units: tuple = (2, 4, 6, 8)
    load_w: float = 10.0
    load_l: float = 5.0
    load_units: tuple = (2, 4)

    def check(self):
        try:
            check_mos(NFET, self.unit_w, self.unit_l)
            check_mos(PFET, self.unit_w, self.unit_l)
            check_mos(NFET, self.diode_w, self.diode_l)
            check_mos(PFET, self.stack_w, self.stack_l)
            check_mos(NFET, self.pair_w, self.pair_l)
            check_mos(PFET, self.load_w, self.load_l)
        except ValueError as error:
            raise CharacterizeError(str(error)) from None
        if isinstance(self.k, bool) or not isinstance(self.k, int) or self.k < 2:
            raise CharacterizeError(f"K = {self.k!r} must be a whole number of "
                                    f"at least 2")
        if not (isinstance(self.current, (int, float)) and
                math.isfinite(self.current) and 1e-12 < self.current < 1e-3):
            raise CharacterizeError(f"current {self.current!r} A must lie "
                                    f"between 1 pA and 1 mA")
        counts = self.stack_counts
        if (not counts or len(set(counts)) != len(counts) or
                any(isinstance(n, bool) or not isinstance(n, int) or not 1 <= n <= 100
                    for n in counts)):
            raise CharacterizeError(f"stack counts {counts!r} must be distinct "
                                    f"whole numbers from 1 to 100")
        for name, counts in (("pair", self.pair_units), ("load", self.load_units)):
            if (not counts or len(set(counts)) != len(counts) or
                    any(isinstance(n, bool) or not isinstance(n, int) or not 1 <= n <= 32
                        for n in counts)):
                raise CharacterizeError(f"{name} unit counts {counts!r} must be "
                                        f"distinct whole numbers from 1 to 32")
        return self

    def inputs(self):
        return {
            "unit_w_um":    self.unit_w,
            "unit_l_um":    self.unit_l,
            "k":            self.k,
            "current_a":    self.current,
            "diode_w_um":   self.diode_w,
            "diode_l_um":   self.diode_l,
            "stack_w_um":   self.stack_w,
            "stack_l_um":   self.stack_l,
            "stack_counts": list(self.stack_counts),
            "pair_w_um":    self.pair_w,
            "pair_l_um":    self.pair_l,
            "pair_units":   list(self.pair_units),
            "load_w_um":    self.load_w,
            "load_l_um":    self.load_l,
            "load_units":   list(self.load_units),
        }


# ----------------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class KitFiles:
    root: str
    library: str
    resistors: str
    wrappers: str


def kit_files(kit="sky130A"):
    """Return the model files of the kit, or raise naming the missing one."""
    try:
        root = kit_root(kit)
    except ValueError as error:
        raise CharacterizeError(str(error)) from None
    files = KitFiles(root, *(os.path.join(root, path)
                             for path in (LIBRARY, RESISTORS, WRAPPERS)))
    for path in (files.library, files.resistors, files.wrappers):
        if not os.path.isfile(path):
            raise CharacterizeError(f"kit model file {path} is missing")
    return files


def _ngspice():
    path = shutil.which("ngspice")
    if not path:
        raise CharacterizeError("ngspice is not on PATH, and characterisation "
                                "needs it")
    return path


# ----------------------------------------------------------------------------
# Model text
# ----------------------------------------------------------------------------

ASSIGNMENT = re.compile(r"(?<![<>!=])\b([A-Za-z_]\w*)\s*=(?!=)\s*")


def _statements(path):
    """Return the statements of a SPICE file with continuations joined."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise CharacterizeError(f"kit model file {path} cannot be read: "
                                f"{error.strerror}") from None
    statements = []
    for line in lines:
        line = line.split(";", 1)[0].split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if statements:
                statements[-1] += " " + stripped[1:].strip()
            continue
        statements.append(stripped)
    return statements


def _assignments(statement):
    matches = list(ASSIGNMENT.finditer(statement))
    pairs = []
    for index, match in enumerate(matches):
        end = matches[index + 1].start() if index + 1 < len(matches) else len(statement)
        pairs.append((match.group(1).lower(), statement[match.end():end].strip()))
    return pairs


def _library_section(path, corner):
    statements = _statements(path)
    start = None
    for index, statement in enumerate(statements):
        words = statement.lower().split()
        if words[:2] == [".lib", corner] and len(words) == 2:
            start = index
        elif start is not None and words[:1] == [".endl"]:
            return statements[start + 1:index]
    raise CharacterizeError(f"corner {corner!r} is not a section of {path}")


def _subcircuit(path, name):
    statements = _statements(path)
    for index, statement in enumerate(statements):
        words = statement.split()
        if len(words) > 1 and [word.lower() for word in words[:2]] == [".subckt", name]:
            for end in range(index + 1, len(statements)):
                if statements[end].lower().startswith(".ends"):
                    return statements[index:end]
    raise CharacterizeError(f"subcircuit {name} is not defined in {path}")


# ----------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------

FUNCTIONS = {
    "max":    max,
    "min":    min,
    "abs":    abs,
    "sqrt":   math.sqrt,
    "exp":    math.exp,
    "log":    math.log,
    "ln":     math.log,
    "tanh":   math.tanh,
    "floor":  math.floor,
    # nominal values: every process and mismatch draw is zero
    "gauss":  lambda *arguments: 0.0,
    "agauss": lambda *arguments: 0.0,
}


class Scope:
    """Parameter expressions of the kit, evaluated on demand."""

    def __init__(self, expressions, parent=None):
        self.expressions = dict(expressions)
        self.parent = parent
        self.values = {}
        self.busy = set()

    def child(self, expressions):
        return Scope(expressions, self)

    def value(self, name):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name not in self.expressions:
            if self.parent is None:
                raise CharacterizeError(f"kit parameter {name} is not defined")
            return self.parent.value(name)
        if name in self.busy:
            raise CharacterizeError(f"kit parameter {name} refers to itself")
        self.busy.add(name)
        try:
            value = self.evaluate(self.expressions[name])
        finally:
            self.busy.discard(name)
        self.values[name] = value
        return value

    def evaluate(self, text, voltages=None):
        source = text.replace("{", "(").replace("}", ")").replace("'", "")
        try:
            tree = ast.parse(source.lower(), mode="eval")
        except SyntaxError:
            raise CharacterizeError(f"kit expression {text!r} cannot be read") from None
        return float(self._node(tree.body, voltages or {}))

    def _node(self, node, voltages):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name):
            return self.value(node.id)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = self._node(node.operand, voltages)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp):
            left = self._node(node.left, voltages)
            right = self._node(node.right, voltages)
            operators = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
                         ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b,
                         ast.Pow: lambda a, b: a ** b, ast.BitXor: lambda a, b: a ** b}
            for kind, operator in operators.items():
                if isinstance(node.op, kind):
                    return operator(left, right)
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name):
            if node.func.id == "v":
                return self._voltage(node, voltages)
            function = FUNCTIONS.get(node.func.id)
            if function is not None and not node.keywords:
                arguments = [self._node(argument, voltages) for argument in node.args]
                return function(*arguments)
        raise CharacterizeError(f"kit expression {ast.unparse(node)!r} uses a "
                                f"form that the hand calculation does not know")

    @staticmethod
    def _voltage(node, voltages):
        names = [argument.id for argument in node.args
                 if isinstance(argument, ast.Name)]
        if len(names) != len(node.args) or not 1 <= len(names) <= 2:
            raise CharacterizeError(f"kit expression {ast.unparse(node)!r} is not "
                                    f"a node voltage")
        try:
            values = [voltages[name] for name in names]
        except KeyError as error:
            raise CharacterizeError(f"node {error.args[0]} has no voltage in the "
                                    f"hand calculation") from None
        return values[0] - (values[1] if len(values) == 2 else 0.0)


def kit_scope(files, corner="tt"):
    """Return the global parameters of one corner of the kit library."""
    expressions = {}
    folder = os.path.dirname(files.library)
    for statement in _library_section(files.library, corner):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".param":
            expressions.update(_assignments(statement[len(words[0]):]))
        elif keyword == ".include" and len(words) == 2:
            name = os.path.basename(words[1])
            if name.startswith("parameters_") or name == "models_global.spice":
                for included in _statements(os.path.join(folder, words[1])):
                    if included.lower().startswith(".param"):
                        expressions.update(_assignments(included[len(".param"):]))
    return Scope(expressions)


# ----------------------------------------------------------------------------
# Xhigh model equations
# ----------------------------------------------------------------------------

class XhighModel:
    """The kit's res_xhigh_po_0p35 equations, read from its model files."""

    def __init__(self, files, corner="tt"):
        self.corner = corner
        self.scope = kit_scope(files, corner)
        self.w = self._wrapper_width(files.wrappers)
        self.defaults = {}
        self.parameters = []
        self.body_expression = None
        body_model = head_model = None
        for statement in _subcircuit(files.resistors, XHIGH):
            words = statement.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                self.defaults.update(_assignments(statement))
            elif keyword == ".param":
                self.parameters.extend(_assignments(statement[len(words[0]):]))
            elif keyword == ".model" and words[1].lower() == "resbody":
                body_model = dict(_assignments(statement))
            elif keyword == ".model" and words[1].lower() == "reshead":
                head_model = dict(_assignments(statement))
            elif keyword == "rbody":
                self.body_expression = dict(_assignments(statement)).get("r")
        if self.body_expression is None or body_model is None or head_model is None:
            raise CharacterizeError(f"{XHIGH} in {files.resistors} has no body "
                                    f"resistor with models resbody and reshead")
        for model, text in (("resbody", body_model), ("reshead", head_model)):
            for name in ("tc1", "tc2", "tnom"):
                if name not in text:
                    raise CharacterizeError(f"model {model} in {files.resistors} "
                                            f"has no {name}")
        scope = self._scope(1.0)
        self.tc1, self.tc2, self.tnom = (scope.evaluate(body_model[name])
                                         for name in ("tc1", "tc2", "tnom"))
        self.head_tc = tuple(scope.evaluate(head_model[name])
                             for name in ("tc1", "tc2", "tnom"))
        self.rs = scope.value("sw_sky130_fd_pr__res_xhigh_po_rs")
        self.dl = 1.0 - scope.value("leff")
        self.weff = self.rs * scope.value("leff") / scope.value("rbody0")

    @staticmethod
    def _wrapper_width(path):
        for statement in _subcircuit(path, XHIGH_0P35):
            words = statement.split()
            if (len(words) > 4 and words[0].lower().startswith("x") and
                    words[4].lower() == XHIGH):
                width = dict(_assignments(statement)).get("w")
                if width is not None:
                    return Scope({}).evaluate(width)
        raise CharacterizeError(f"{XHIGH_0P35} in {path} gives no width")

    def _scope(self, l):
        expressions = dict(self.defaults)
        expressions.update({"w": repr(float(self.w)), "l": repr(float(l)), "mult": "1"})
        expressions.update(self.parameters)
        return self.scope.child(expressions)

    def value(self, name, l):
        return self._scope(l).value(name)

    def body_ohm(self, l):
        return self.value("rbody", l)

    def head_ohm(self, l, temp=None):
        """One head, at tnom or with the head's own tc1 and tc2 at temp."""
        head = self.value("rhead", l)
        if temp is None:
            return head
        tc1, tc2, tnom = self.head_tc
        return head * (1.0 + tc1 * (temp - tnom) + tc2 * (temp - tnom) ** 2)

    def body_at(self, l, body_voltage, substrate_voltage=0.0):
        """Body resistance with the model's voltage coefficient, r1 at 0 V."""
        voltages = {"t1": body_voltage, "t2": 0.0, "sub": substrate_voltage, "r1": 0.0}
        return self._scope(l).evaluate(self.body_expression, voltages)

    def zero_voltage(self, l, limit=1e5):
        """Return the lowest body voltage at which the body resistance is zero."""
        low, high = 0.0, None
        step = 1.0
        while step <= limit:
            if self.body_at(l, step) <= 0:
                high = step
                break
            low = step
            step *= 1.25
        if high is None:
            return None
        for _ in range(80):
            middle = 0.5 * (low + high)
            if self.body_at(l, middle) > 0:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def tc_factor(self, temp):
        delta = temp - self.tnom
        return 1.0 + self.tc1 * delta + self.tc2 * delta * delta

    def restored_length(self, l, temp):
        """Drawn length whose body at temp equals the body with tc1 and tc2."""
        return self.dl + (l - self.dl) * self.tc_factor(temp)

    def length_for(self, ohms):
        """Drawn length of a nominal total resistance at small voltage."""
        head = self.head_ohm(HAND_LENGTH)
        return self.dl + (ohms - 2 * head) * self.weff / self.rs


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

NAME = re.compile(r"[a-z][a-z0-9_]*")
NUMBER = re.compile(r"-?\d\.\d{9,10}e[+-]\d{2,3}")
FIGURE = re.compile(r"^(?:\w+\.)?(f_[a-z0-9_]+)(?:\[(\d+)\])? = (\S+)$")


class Deck:
    """An ngspice deck whose control script prints named figures."""

    def __init__(self, title, files, corner="tt", temp=NOMINAL_TEMP):
        self.title = title
        self.header = [f".lib {files.library} {corner}", OPTIONS,
                       f".temp {spice(temp)}"]
        self.netlist = []
        self.control = ["set num_threads=1", "set numdgt=10"]
        self.expected = {}

    def add(self, *lines):
        self.netlist.extend(lines)

    def run(self, *commands):
        self.control.extend(commands)

    def figure(self, name, expression):
        self._declare(name, None)
        self.control.append(f"let f_{name} = {expression}")
        self.control.append(f"print f_{name}")

    def vector(self, name, expression, count):
        self._declare(name, count)
        self.control.append(f"let f_{name} = {expression}")
        self.control.extend(f"print f_{name}[{index}]" for index in range(count))

    def _declare(self, name, count):
        if not NAME.fullmatch(name) or name in self.expected:
            raise CharacterizeError(f"figure name {name!r} is not new and plain")
        self.expected[name] = count

    def text(self):
        return "\n".join([f"* {self.title}", *self.header, *self.netlist,
                          ".control", *self.control, f"echo {END}", ".endc",
                          ".end", ""])


def parse_figures(output, expected, errors=""):
    """Return the figures of an ngspice output, or raise on any doubt."""
    for line in (output + "\n" + errors).splitlines():
        lowered = line.lower()
        if "error" in lowered or "warning" in lowered or "fatal" in lowered:
            raise CharacterizeError(f"ngspice reported: {line.strip()}")

    found = {}
    ended = False
    for line in output.splitlines():
        text = line.strip()
        if text == END:
            ended = True
            continue
        if not re.match(r"^(?:\w+\.)?f_", text):
            continue
        match = FIGURE.match(text)
        if not match or not NUMBER.fullmatch(match.group(3)):
            raise CharacterizeError(f"ngspice printed a garbled figure line: {text!r}")
        index = None if match.group(2) is None else int(match.group(2))
        key = (match.group(1)[2:], index)
        if key in found:
            raise CharacterizeError(f"ngspice printed figure {text.split()[0]} twice")
        found[key] = float(match.group(3))
    if not ended:
        raise CharacterizeError("ngspice output ends before the figures are complete")

    figures = {}
    for name, count in expected.items():
        if count is None:
            if (name, None) not in found:
                raise CharacterizeError(f"ngspice printed no figure {name}")
            figures[name] = found.pop((name, None))
        else:
            missing = [index for index in range(count) if (name, index) not in found]
            if missing:
                raise CharacterizeError(
                    f"ngspice printed no figure {name}[{missing[0]}]")
            figures[name] = [found.pop((name, index)) for index in range(count)]
    if found:
        name = sorted(found, key=str)[0][0]
        raise CharacterizeError(f"ngspice printed an unexpected figure {name}")
    return figures


def run_deck(deck, timeout=TIMEOUT):
    """Run a deck through ngspice -b in its own folder and return its figures."""
    ngspice = _ngspice()
    with tempfile.TemporaryDirectory(prefix="daptile-characterize-") as folder:
        path = os.path.join(folder, "deck.sp")
        with open(path, "w") as stream:
            stream.write(deck.text())
        try:
            result = subprocess.run([ngspice, "-b", path], cwd=folder,
                                    capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise CharacterizeError(f"ngspice did not finish {deck.title} in "
                                    f"{timeout} s") from None
        except OSError as error:
            raise CharacterizeError(f"ngspice cannot be started: {error}") from None
    try:
        figures = parse_figures(result.stdout, deck.expected, result.stderr)
    except CharacterizeError as error:
        raise CharacterizeError(f"{deck.title}: {error}") from None
    if result.returncode != 0:
        raise CharacterizeError(f"{deck.title}: ngspice ended with code "
                                f"{result.returncode}")
    return figures


def _mos(name, drain, gate, source, bulk, model, w, l):
    return f"X{name} {drain} {gate} {source} {bulk} {model} W={spice(w)} L={spice(l)}"


def _device(name, model):
    return f"@m.x{name.lower()}.m{model}"


# ----------------------------------------------------------------------------
# Xhigh resistance, body and heads
# ----------------------------------------------------------------------------

def xhigh_deck(files, lengths=PROBE_LENGTHS):
    deck = Deck("xhigh body and heads", files)
    for index, l in enumerate(lengths):
        deck.add(f"Vprobe{index} probe{index} 0 {spice(PROBE_VOLTAGE)}",
                 f"Xprobe{index} probe{index} 0 0 {XHIGH_0P35} l={spice(l)}")

    # voltage coefficient at large bias, once from the operating point and
    # once by continuation along a sweep
    deck.add(f"Vhigh high 0 {spice(VOLTCO_VOLTAGE)}",
             f"Xhigh high 0 0 {XHIGH_0P35} l={spice(VOLTCO_LENGTH)}",
             "Vramp ramp 0 0",
             f"Xramp ramp 0 0 {XHIGH_0P35} l={spice(VOLTCO_LENGTH)}")

    deck.run("op")
    for index in range(len(lengths)):
        deck.figure(f"current{index}", f"-i(Vprobe{index})")
        deck.figure(f"top{index}", f"v(xprobe{index}.x0.t1)")
        deck.figure(f"bottom{index}", f"v(xprobe{index}.x0.t2)")
    deck.figure("high_current", "-i(Vhigh)")
    deck.figure("high_body", "v(xhigh.x0.t1)-v(xhigh.x0.t2)")

    step, last = spice(VOLTCO_VOLTAGE / RAMP_STEPS), RAMP_STEPS - 1
    deck.run(f"dc Vramp {step} {spice(VOLTCO_VOLTAGE)} {step}")
    deck.figure("ramp_points", "length(v(ramp))")
    deck.figure("ramp_voltage", f"v(ramp)[{last}]")
    deck.figure("ramp_current", f"-i(Vramp)[{last}]")
    deck.figure("ramp_body", f"v(xramp.x0.t1)[{last}]-v(xramp.x0.t2)[{last}]")
    return deck


def xhigh_facts(figures, model, lengths=PROBE_LENGTHS):
    if len(set(lengths)) < 2:
        raise CharacterizeError("xhigh needs at least two probe lengths")
    rows = []
    for index, l in enumerate(lengths):
        current = figures[f"current{index}"]
        if not current > 0:
            raise CharacterizeError(f"xhigh probe of {l:g} um carries no current")
        top, bottom = figures[f"top{index}"], figures[f"bottom{index}"]
        rows.append({
            "l_um":      l,
            "total_ohm": PROBE_VOLTAGE / current,
            "body_ohm":  (top - bottom) / current,
            "head_ohm":  0.5 * ((PROBE_VOLTAGE - top) + bottom) / current,
        })

    # body against drawn length, by least squares
    count = len(rows)
    mean_l = sum(row["l_um"] for row in rows) / count
    mean_r = sum(row["body_ohm"] for row in rows) / count
    spread = sum((row["l_um"] - mean_l) ** 2 for row in rows)
    slope = sum((row["l_um"] - mean_l) * (row["body_ohm"] - mean_r)
                for row in rows) / spread
    dl_fit = mean_l - mean_r / slope
    head = sum(row["head_ohm"] for row in rows) / count

    mohm_l = dl_fit + (1e6 - 2 * head) / slope
    if (figures["ramp_points"] != RAMP_STEPS or
            abs(figures["ramp_voltage"] - VOLTCO_VOLTAGE) > 1e-6 * VOLTCO_VOLTAGE):
        raise CharacterizeError(f"xhigh sweep ended after {figures['ramp_points']:g} "
                                f"points at {figures['ramp_voltage']:g} V, not "
                                f"{RAMP_STEPS} points at {VOLTCO_VOLTAGE:g} V")
    high_current, ramp_current = figures["high_current"], figures["ramp_current"]
    if high_current == 0 or ramp_current == 0:
        raise CharacterizeError("xhigh segment at high voltage carries no current")
    zero = model.zero_voltage(VOLTCO_LENGTH)
    return {
        "device":       XHIGH_0P35,
        "w_um":         model.w,
        "corner":       model.corner,
        "temp_c":       NOMINAL_TEMP,
        "lengths":      rows,
        "sheet_ohm_sq": slope * model.weff,
        "head_ohm":     head,
        "dl_um":        model.dl,
        "dl_fit_um":    dl_fit,
        "weff_um":      model.weff,
        "mohm": {
            "l_um":              mohm_l,
            "drawn_squares":     mohm_l / model.w,
            "effective_squares": (mohm_l - model.dl) / model.weff,
        },
        "hand": {
            "l_um":      HAND_LENGTH,
            "body_ohm":  model.body_ohm(HAND_LENGTH),
            "head_ohm":  model.head_ohm(HAND_LENGTH, NOMINAL_TEMP),
            "total_ohm": (model.body_ohm(HAND_LENGTH) +
                          2 * model.head_ohm(HAND_LENGTH, NOMINAL_TEMP)),
        },
        "voltco": {
            "l_um":           VOLTCO_LENGTH,
            "v":              VOLTCO_VOLTAGE,
            "zero_body_v":    zero,
            "op_body_v":      figures["high_body"],
            "op_body_ohm":    figures["high_body"] / high_current,
            "op_hand_ohm":    model.body_at(VOLTCO_LENGTH, figures["high_body"]),
            "sweep_body_v":   figures["ramp_body"],
            "sweep_body_ohm": figures["ramp_body"] / ramp_current,
            "sweep_hand_ohm": model.body_at(VOLTCO_LENGTH, figures["ramp_body"]),
        },
    }


def measure_xhigh(files, model, lengths=PROBE_LENGTHS):
    return xhigh_facts(run_deck(xhigh_deck(files, lengths)), model, lengths)


# ----------------------------------------------------------------------------
# Gaps of the xhigh model as ngspice runs it
# ----------------------------------------------------------------------------

def gaps_deck(files):
    deck = Deck("xhigh temperature and noise gaps", files)
    deck.add(f"Vprobe probe 0 {spice(PROBE_VOLTAGE)}",
             f"Xprobe probe 0 0 {XHIGH_0P35} l={spice(GAP_LENGTH)}",
             "Inoise 0 noisy 0 ac 1",
             f"Xnoisy noisy 0 0 {XHIGH_0P35} l={spice(GAP_LENGTH)}")
    for index, temp in enumerate(GAP_TEMPS):
        deck.run(f"option temp={spice(temp)}", "op")
        deck.figure(f"current{index}", "-i(Vprobe)")
        deck.figure(f"body{index}", "v(xprobe.x0.t1)-v(xprobe.x0.t2)")

    low, high = NOISE_BAND
    deck.run(f"option temp={spice(NOMINAL_TEMP)}",
             f"noise v(noisy) Inoise dec 50 {spice(low)} {spice(high)}")
    deck.figure("noise", "onoise_total")
    return deck


def gaps_facts(figures, model):
    as_run, restored = [], []
    for index, temp in enumerate(GAP_TEMPS):
        current = figures[f"current{index}"]
        if not current > 0:
            raise CharacterizeError(f"xhigh probe at {temp:g} C carries no current")
        total = PROBE_VOLTAGE / current
        body = figures[f"body{index}"] / current
        as_run.append(total)
        restored.append(total - body + body * model.tc_factor(temp))
    nominal = as_run[GAP_TEMPS.index(NOMINAL_TEMP)]
    low, high = NOISE_BAND
    kelvin = NOMINAL_TEMP + KELVIN
    thermal = math.sqrt(4 * BOLTZMANN * kelvin * nominal * (high - low))
    return {
        "tc": {
            "l_um":             GAP_LENGTH,
            "temps_c":          list(GAP_TEMPS),
            "as_run_ohm":       as_run,
            "as_run_shift_ohm": [total - nominal for total in as_run],
            "model_ohm":        restored,
            "as_run_change":    (max(as_run) - min(as_run)) / nominal,
            "model_change":     (max(restored) - min(restored)) / nominal,
            "tc1":              model.tc1,
            "tc2":              model.tc2,
            "tnom_c":           model.tnom,
        },
        "noise": {
            "l_um":          GAP_LENGTH,
            "f_low_hz":      low,
            "f_high_hz":     high,
            "r_ohm":         nominal,
            "as_run_uvrms":  figures["noise"] * 1e6,
            "thermal_uvrms": thermal * 1e6,
        },
    }


def measure_gaps(files, model):
    return gaps_facts(run_deck(gaps_deck(files)), model)


# ----------------------------------------------------------------------------
# Unit devices
# ----------------------------------------------------------------------------

SWEEP_STEP = 0.005
SWEEPS     = {"nfet": (0.1, 1.2), "pfet": (0.1, 1.6)}


def _sweep_points(kind):
    low, high = SWEEPS[kind]
    return int(round((high - low) / SWEEP_STEP)) + 1


def units_deck(files, design):
    deck = Deck("unit devices and long diode", files)
    current = design.current
    steps = (("mid", 1.0), ("low", 1.0 - CURRENT_STEP), ("high", 1.0 + CURRENT_STEP))
    deck.add(f"Vdd vdd 0 {spice(UNIT_SUPPLY)}")
    for step, scale in steps:
        deck.add(f"In_{step} 0 n_{step} {spice(current * scale)}",
                 _mos(f"n_{step}", f"n_{step}", f"n_{step}", "0", "0", NFET,
                      design.unit_w, design.unit_l),
                 f"Ip_{step} p_{step} 0 {spice(current * scale)}",
                 _mos(f"p_{step}", f"p_{step}", f"p_{step}", "vdd", "vdd", PFET,
                      design.unit_w, design.unit_l))
    deck.add(f"Idiode 0 diode {spice(current)}",
             _mos("diode", "diode", "diode", "0", "0", NFET,
                  design.diode_w, design.diode_l),
             "Vnsweep nsweep 0 0",
             _mos("nsweep", "nsweep", "nsweep", "0", "0", NFET,
                  design.unit_w, design.unit_l),
             "Vpsweep vdd psweep 0",
             _mos("psweep", "psweep", "psweep", "vdd", "vdd", PFET,
                  design.unit_w, design.unit_l))

    deck.run("op")
    for step, _ in steps:
        deck.figure(f"nfet_{step}", f"v(n_{step})")
        deck.figure(f"pfet_{step}", f"v(vdd)-v(p_{step})")
    for kind, model in (("nfet", NFET), ("pfet", PFET)):
        deck.figure(f"{kind}_gm", f"{_device(kind[0] + '_mid', model)}[gm]")
        deck.figure(f"{kind}_id", f"abs({_device(kind[0] + '_mid', model)}[id])")
    deck.figure("diode", "v(diode)")

    for kind, source, voltage in (("nfet", "Vnsweep", "v(nsweep)"),
                                  ("pfet", "Vpsweep", "v(vdd)-v(psweep)")):
        low, high = SWEEPS[kind]
        count = _sweep_points(kind)
        deck.run(f"dc {source} {spice(low)} {spice(high)} {spice(SWEEP_STEP)}")
        deck.vector(f"{kind}_sweep_v", voltage, count)
        deck.vector(f"{kind}_sweep_i", f"abs(i({source}))", count)
    return deck


def interpolate_vgs(voltages, currents, target):
    """Return the voltage at which a rising current sweep reaches target."""
    if len(voltages) != len(currents) or len(voltages) < 2:
        raise CharacterizeError("a V_GS sweep needs matching points")
    for index in range(len(currents) - 1):
        low, high = currents[index], currents[index + 1]
        if not (low > 0 and high > low):
            continue
        if low <= target <= high:
            fraction = math.log(target / low) / math.log(high / low)
            return voltages[index] + fraction * (voltages[index + 1] - voltages[index])
    raise CharacterizeError(f"the V_GS sweep does not reach {target:g} A on a "
                            f"rising current")


def units_facts(figures, design):
    vt = thermal_voltage(NOMINAL_TEMP)
    span = math.log((1 + CURRENT_STEP) / (1 - CURRENT_STEP))
    facts = {"vt_v": vt}
    for kind in ("nfet", "pfet"):
        gm, drain = figures[f"{kind}_gm"], figures[f"{kind}_id"]
        if not (gm > 0 and drain > 0):
            raise CharacterizeError(f"{kind} unit has no transconductance")
        facts[kind] = {
            "w_um":        design.unit_w,
            "l_um":        design.unit_l,
            "current_a":   design.current,
            "vgs_v":       figures[f"{kind}_mid"],
            "vgs_sweep_v": interpolate_vgs(figures[f"{kind}_sweep_v"],
                                           figures[f"{kind}_sweep_i"], design.current),
            "n":           (figures[f"{kind}_high"] - figures[f"{kind}_low"])
                           / span / vt,
            "n_gm":        drain / (gm * vt),
            "gm_s":        gm,
        }
    facts["diode"] = {
        "w_um":      design.diode_w,
        "l_um":      design.diode_l,
        "current_a": design.current,
        "vgs_v":     figures["diode"],
    }
    return facts


def measure_units(files, design):
    return units_facts(run_deck(units_deck(files, design)), design)


# ----------------------------------------------------------------------------
# Self-biased pair with an ideal mirror
# ----------------------------------------------------------------------------

def pair_lines(tag, r1_um, design):
    """Core pair copy `tag`: mn1, K units of mn2 on R1, mirror copies, mnout."""
    gate, top, drain, out = f"ng_{tag}", f"r1top_{tag}", f"d2_{tag}", f"out_{tag}"
    w, l = design.unit_w, design.unit_l
    lines = [_mos(f"mn1_{tag}", gate, gate, "0", "0", NFET, w, l)]
    lines.extend(_mos(f"mn2_{tag}_{unit}", drain, gate, top, "0", NFET, w, l)
                 for unit in range(design.k))
    lines.extend([
        f"Xr1_{tag} {top} 0 0 {XHIGH_0P35} l={spice(r1_um)}",
        f"Vam_{tag} drain {drain} 0",
        f"Fmn1_{tag} 0 {gate} Vam_{tag} 1",
        f"Fout_{tag} 0 {out} Vam_{tag} 1",
        _mos(f"mnout_{tag}", out, out, "0", "0", NFET, w, l),
    ])
    return lines


def _pair_deck(title, files, design, copies, corner="tt"):
    """Return a deck of pair copies, each given as (tag, r1_um)."""
    deck = Deck(title, files, corner)
    deck.add(f"Vdrain drain 0 {spice(DRAIN_VOLTAGE)}")

    # The ideal mirror also holds at zero current. A nodeset is acceptable in
    # characterisation, and _check_running refuses any other solution.
    for tag, r1_um in copies:
        deck.add(*pair_lines(tag, r1_um, design))
        deck.add(f".nodeset v(ng_{tag})={spice(PAIR_GUESS[0])} "
                 f"v(r1top_{tag})={spice(PAIR_GUESS[1])}")
    return deck


def _check_running(current, design, where, window=PAIR_WINDOW):
    if not (current > 0 and design.current / window <= current <=
            design.current * window):
        raise CharacterizeError(
            f"{where}: the pair settled at {current * 1e9:.4g} nA, not within a "
            f"factor {window:g} of the design current "
            f"{design.current * 1e9:.4g} nA, so it is not the running solution")


def r1_deck(files, design, lengths):
    deck = _pair_deck("pair current against R1", files, design,
                      [(f"l{index}", l) for index, l in enumerate(lengths)])
    deck.run("op")
    for index in range(len(lengths)):
        deck.figure(f"i_l{index}", f"i(Vam_l{index})")
    return deck


def r1_from(figures, design, lengths):
    """Interpolate ln I against ln L to the design current."""
    currents = [figures[f"i_l{index}"] for index in range(len(lengths))]
    for l, current in zip(lengths, currents):
        _check_running(current, design, f"R1 of {l:g} um", BRACKET_WINDOW)
    points = sorted(zip(lengths, currents))
    for (l_short, i_short), (l_long, i_long) in zip(points, points[1:]):
        if i_long >= i_short:
            raise CharacterizeError("pair current does not fall as R1 grows")
        if i_long <= design.current <= i_short:
            fraction = math.log(design.current / i_short) / math.log(i_long / i_short)
            return math.exp(math.log(l_short) + fraction * math.log(l_long / l_short))
    raise CharacterizeError(
        f"R1 from {points[0][0]:g} to {points[-1][0]:g} um gives "
        f"{points[-1][1] * 1e9:.4g} to {points[0][1] * 1e9:.4g} nA, which does not "
        f"bracket {design.current * 1e9:.4g} nA")


def r1_guess(model, design):
    """R1 for the design current from a drop of 0.8 n V_T ln K with n = 1.5."""
    drop = 0.8 * 1.5 * thermal_voltage(NOMINAL_TEMP) * math.log(design.k)
    return model.length_for(drop / design.current)


BRACKET = (0.4, 0.6, 0.8, 1.0, 1.25, 1.6, 2.5)
REFINE  = (0.97, 0.99, 1.0, 1.01, 1.03)


def bracket_lengths(centre, scales):
    return [round_figure(centre * scale) for scale in scales]


def choose_r1(files, model, design, run=run_deck):
    """Return the R1 length (um, 4 digits) that sets the design current."""
    lengths = bracket_lengths(r1_guess(model, design), BRACKET)
    first = r1_from(run(r1_deck(files, design, lengths)), design, lengths)
    lengths = bracket_lengths(first, REFINE)
    return round_figure(r1_from(run(r1_deck(files, design, lengths)), design, lengths))


def pair_deck(files, model, design, r1_um):
    copies = [("run", r1_um)]
    copies.extend((f"t{index}", model.restored_length(r1_um, temp))
                  for index, temp in enumerate(SWEEP_TEMPS))
    deck = _pair_deck("pair over temperature", files, design, copies)
    for index, temp in enumerate([NOMINAL_TEMP, *SWEEP_TEMPS]):
        deck.run(f"option temp={spice(temp)}", "op")
        point = "n" if index == 0 else f"{index - 1}"
        tags = ["run"] if index == 0 else ["run", f"t{index - 1}"]
        for tag in tags:
            kind = "as_run" if tag == "run" else "restored"
            deck.figure(f"{kind}_i_{point}", f"i(Vam_{tag})")
            deck.figure(f"{kind}_drop_{point}", f"v(r1top_{tag})")
            deck.figure(f"{kind}_out_{point}", f"v(out_{tag})")
    return deck


def pair_facts(figures, model, design, r1_um):
    current = figures["as_run_i_n"]
    _check_running(current, design, "pair at 27 C")
    if abs(current / design.current - 1) > R1_TOLERANCE:
        raise CharacterizeError(
            f"R1 of {r1_um:g} um gives {current * 1e9:.4g} nA at 27 C, more than "
            f"{R1_TOLERANCE:.0%} from {design.current * 1e9:.4g} nA")
    facts = {
        "k":                 design.k,
        "r1_um":             r1_um,
        "design_current_na": design.current * 1e9,
        "temps_c":           list(SWEEP_TEMPS),
        "at_27": {
            "i_na":      current * 1e9,
            "drop_mv":   figures["as_run_drop_n"] * 1e3,
            "vgs_out_v": figures["as_run_out_n"],
        },
    }
    span = SWEEP_TEMPS[-1] - SWEEP_TEMPS[0]
    for name in ("as_run", "restored"):
        currents, drops, outs = [], [], []
        for index, temp in enumerate(SWEEP_TEMPS):
            _check_running(figures[f"{name}_i_{index}"], design,
                           f"pair {name} at {temp:g} C")
            currents.append(figures[f"{name}_i_{index}"] * 1e9)
            drops.append(figures[f"{name}_drop_{index}"] * 1e3)
            outs.append(figures[f"{name}_out_{index}"])
        facts[name] = {
            "i_na":           currents,
            "drop_mv":        drops,
            "vgs_out_v":      outs,
            "slope_uv_per_k": (drops[-1] - drops[0]) * 1e3 / span,
        }
    facts["restored"]["r1_um"] = [model.restored_length(r1_um, temp)
                                  for temp in SWEEP_TEMPS]
    return facts


def pair_formula(pair, units):
    """Drop and slope of the pair against n V_T ln K with the measured n."""
    n = units["nfet"]["n"]
    logk = math.log(pair["k"])
    drop = n * thermal_voltage(NOMINAL_TEMP) * logk * 1e3
    slope = n * BOLTZMANN / CHARGE * logk * 1e6
    return {
        "n":              n,
        "drop_mv":        drop,
        "slope_uv_per_k": slope,
        "drop_ratio":     pair["at_27"]["drop_mv"] / drop,
        "slope_ratio":    pair["as_run"]["slope_uv_per_k"] / slope,
    }


def measure_pair(files, model, design, r1_um, units):
    pair = pair_facts(run_deck(pair_deck(files, model, design, r1_um)),
                      model, design, r1_um)
    pair["formula"] = pair_formula(pair, units)
    return pair


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def corner_names(process):
    return [(process + suffix, temp) for suffix, temp in CORNER_TEMPS]


def corner_deck(files, design, process, r1_um):
    deck = _pair_deck(f"pair, start-up stacks and mnsd at {process}", files,
                      design, [("run", r1_um)], process)
    deck.add("Fdiode 0 vnc Vam_run 1",
             _mos("diode", "vnc", "vnc", "0", "0", NFET,
                  design.diode_w, design.diode_l),
             "Estack gates 0 vnc 0 1",
             "Esense sense 0 ng_run 0 1",
             f"Vsd held 0 {spice(HELD_DRAIN)}",
             _mos("mnsd", "held", "sense", "0", "0", NFET,
                  design.unit_w, design.unit_l))
    for supply_index, supply in enumerate(SUPPLIES):
        deck.add(f"Vdd{supply_index} vdd{supply_index} 0 {spice(supply)}")
        for count in design.stack_counts:
            stack = f"s{supply_index}_{count}"
            nodes = [f"vdd{supply_index}",
                     *(f"{stack}_{step}" for step in range(1, count)),
                     f"{stack}_bottom"]
            deck.add(f"V{stack} {stack}_bottom 0 {spice(HELD_DRAIN)}")
            deck.add(*(_mos(f"{stack}_{step}", nodes[step + 1], "gates", nodes[step],
                            f"vdd{supply_index}", PFET, design.stack_w, design.stack_l)
                       for step in range(count)))

    for name, temp in corner_names(process):
        deck.run(f"option temp={spice(temp)}", "op")
        deck.figure(f"{name}_i", "i(Vam_run)")
        deck.figure(f"{name}_drop", "v(r1top_run)")
        deck.figure(f"{name}_vg", "v(ng_run)")
        deck.figure(f"{name}_vnc", "v(vnc)")
        deck.figure(f"{name}_mnsd", "-i(Vsd)")
        for supply_index in range(len(SUPPLIES)):
            for count in design.stack_counts:
                deck.figure(f"{name}_s{supply_index}_{count}",
                            f"i(Vs{supply_index}_{count})")
    return deck


def corner_facts(figures, design, process):
    facts = {}
    for name, temp in corner_names(process):
        _check_running(figures[f"{name}_i"], design, f"pair at {name}")
        facts[name] = {
            "process": process,
            "temp_c":  temp,
            "i_na":    figures[f"{name}_i"] * 1e9,
            "drop_mv": figures[f"{name}_drop"] * 1e3,
            "vg_v":    figures[f"{name}_vg"],
            "vnc_v":   figures[f"{name}_vnc"],
            "mnsd_na": figures[f"{name}_mnsd"] * 1e9,
            "stack_na": {
                f"{supply:.2f}": {str(count): figures[f"{name}_s{index}_{count}"] * 1e9
                                  for count in design.stack_counts}
                for index, supply in enumerate(SUPPLIES)
            },
        }
    return facts


def measure_corner(files, design, process, r1_um):
    return corner_facts(run_deck(corner_deck(files, design, process, r1_um)),
                        design, process)


# ----------------------------------------------------------------------------
# Buffer first stage: integrated input noise of each candidate
# ----------------------------------------------------------------------------

BUFFER_INPUT_V = 0.72          # V_R expected at tt
NOISE_BAND_HZ  = (1.0, 1e3)


def buffer_noise_deck(files, design, pair_units, load_units):
    """The pair and its mirror load as a unity-gain follower on an ideal tail
    of I_U, at tt, 27 C and 1.8 V. The noise at the output within the band is
    the stage's input noise, because the follower's gain is one there."""
    deck = Deck(f"buffer noise, {pair_units} pair and {load_units} load units",
                files)
    deck.add("Vdd vdd 0 1.8",
             f"Vin vin 0 dc {spice(BUFFER_INPUT_V)} ac 1",
             f"Itail tail 0 {spice(design.current)}")
    for unit in range(pair_units):
        deck.add(_mos(f"min_{unit}", "n1", "vin", "tail", "0", NFET,
                      design.pair_w, design.pair_l),
                 _mos(f"mfb_{unit}", "out1", "out1", "tail", "0", NFET,
                      design.pair_w, design.pair_l))
    for unit in range(load_units):
        deck.add(_mos(f"mld_{unit}", "n1", "n1", "vdd", "vdd", PFET,
                      design.load_w, design.load_l),
                 _mos(f"mlo_{unit}", "out1", "n1", "vdd", "vdd", PFET,
                      design.load_w, design.load_l))
    low, high = NOISE_BAND_HZ
    deck.run("op")
    deck.figure("follow", "v(out1) - v(vin)")
    deck.run(f"noise v(out1) Vin dec 20 {spice(low)} {spice(high)} 1")
    deck.figure("vn", "noise2.onoise_total")
    return deck


def buffer_noise_facts(results, design):
    """The candidates with their input noise in uVrms, refusing a follower
    that does not follow."""
    candidates = []
    for (pair_units, load_units), figures in results:
        if abs(figures["follow"]) > 0.05:
            raise CharacterizeError(
                f"buffer noise: the follower of {pair_units} pair and "
                f"{load_units} load units is {figures['follow']:.3f} V off its "
                f"input, so the stage is not biased")
        if not figures["vn"] > 0:
            raise CharacterizeError(f"buffer noise: {figures['vn']} V of noise "
                                    f"for {pair_units} pair and {load_units} "
                                    f"load units")
        candidates.append({"pair_units": pair_units, "load_units": load_units,
                           "uvrms": figures["vn"] * 1e6})
    return {"pair_w_um": design.pair_w, "pair_l_um": design.pair_l,
            "load_w_um": design.load_w, "load_l_um": design.load_l,
            "tail_a": design.current, "input_v": BUFFER_INPUT_V,
            "band_hz": list(NOISE_BAND_HZ), "candidates": candidates}


# ----------------------------------------------------------------------------
# Every fact
# ----------------------------------------------------------------------------

def characterize(design=None, files=None, workers=WORKERS):
    """Measure every kit fact, with at most three ngspice runs at once."""
    design = (design or Design()).check()
    files = files or kit_files()
    _ngspice()
    model = XhighModel(files)
    facts = {"inputs": design.inputs(), "kit": os.path.basename(files.root)}

    with ThreadPoolExecutor(max_workers=max(1, min(workers, WORKERS))) as pool:
        lengths = bracket_lengths(r1_guess(model, design), BRACKET)
        bracket = pool.submit(run_deck, r1_deck(files, design, lengths))
        xhigh = pool.submit(run_deck, xhigh_deck(files))
        gaps = pool.submit(run_deck, gaps_deck(files))
        units = pool.submit(run_deck, units_deck(files, design))
        buffers = [((p, q), pool.submit(run_deck, buffer_noise_deck(files, design, p, q)))
                   for p in design.pair_units for q in design.load_units]

        first = r1_from(bracket.result(), design, lengths)
        lengths = bracket_lengths(first, REFINE)
        r1_um = round_figure(r1_from(pool.submit(
            run_deck, r1_deck(files, design, lengths)).result(), design, lengths))

        pair = pool.submit(run_deck, pair_deck(files, model, design, r1_um))
        corners = [pool.submit(run_deck, corner_deck(files, design, process, r1_um))
                   for process in PROCESSES]

        facts["xhigh"] = xhigh_facts(xhigh.result(), model)
        facts["gaps"] = gaps_facts(gaps.result(), model)
        facts["units"] = units_facts(units.result(), design)
        facts["pair"] = pair_facts(pair.result(), model, design, r1_um)
        facts["pair"]["formula"] = pair_formula(facts["pair"], facts["units"])
        facts["buffer_noise"] = buffer_noise_facts(
            [(key, job.result()) for key, job in buffers], design)
        facts["corners"] = {}
        for process, corner in zip(PROCESSES, corners):
            facts["corners"].update(corner_facts(corner.result(), design, process))
    return facts


def round_figure(value, digits=DIGITS):
    if value == 0:
        return 0.0
    return float(f"{value:.{digits}g}")


def rounded(value):
    """Round every float to four significant digits, refusing non-finite ones."""
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [rounded(item) for item in value]
    if isinstance(value, float):
        if not math.isfinite(value):
            raise CharacterizeError(f"a kit fact came out as {value}")
        return round_figure(value)
    return value


def facts_text(facts):
    return json.dumps(rounded(facts), sort_keys=True, indent=1) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _counts(text):
    try:
        return tuple(int(item) for item in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list "
                                         f"of whole numbers") from None


def main(argv=None):
    defaults = Design()
    parser = argparse.ArgumentParser(prog="python -m daptile.characterize",
                                     description="Measure the kit facts of vref.")
    parser.add_argument("--out", default="build/vref/kit_facts.json")
    parser.add_argument("--unit-w", type=float, default=defaults.unit_w)
    parser.add_argument("--unit-l", type=float, default=defaults.unit_l)
    parser.add_argument("--k", type=int, default=defaults.k)
    parser.add_argument("--current", type=float, default=defaults.current)
    parser.add_argument("--diode-w", type=float, default=defaults.diode_w)
    parser.add_argument("--diode-l", type=float, default=defaults.diode_l)
    parser.add_argument("--stack-w", type=float, default=defaults.stack_w)
    parser.add_argument("--stack-l", type=float, default=defaults.stack_l)
    parser.add_argument("--stack-counts", type=_counts, default=defaults.stack_counts)
    arguments = parser.parse_args(argv)

    design = Design(arguments.unit_w, arguments.unit_l, arguments.k,
                    arguments.current, arguments.diode_w, arguments.diode_l,
                    arguments.stack_w, arguments.stack_l, arguments.stack_counts)
    try:
        text = facts_text(characterize(design))
        write_text(arguments.out, text)
    except CharacterizeError as error:
        print(f"characterize: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
