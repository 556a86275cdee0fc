#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# temp_restored.py: temp transients with the xhigh body coefficient restored
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))

# signoff runs this file as a script, so the project root is not on the path
sys.path.insert(0, os.path.dirname(os.path.dirname(HERE)))

from daptile.measure import LOG, LOG_FAILURE

BENCH     = os.path.join(HERE, "temp_restored.sp")
GENERIC   = "sky130_fd_pr__res_xhigh_po"
XHIGH     = re.compile(rf"{GENERIC}(?:_\w+)?", re.IGNORECASE)
NUMBER    = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
TIMEOUT_S = 1800


class RestoreError(Exception):
    """A netlist or kit model that the restoration cannot read."""


# ----------------------------------------------------------------------------
# SPICE text
# ----------------------------------------------------------------------------

def logical_lines(text):
    """Return the lines of a SPICE text with continuations joined and
    comments removed."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise RestoreError(f"continuation {raw!r} follows nothing")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def included_files(path, seen=None):
    """Return path and every file that it includes, in reading order."""
    seen = [] if seen is None else seen
    path = os.path.realpath(path)
    if path in seen:
        return seen
    seen.append(path)
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise RestoreError(f"{path}: cannot be read ({error.strerror})")
    for line in logical_lines(text):
        words = line.split()
        # a .lib line with one word opens a section, and names no file
        included = (words[0].lower() in (".include", ".inc") and len(words) > 1
                    or words[0].lower() == ".lib" and len(words) > 2)
        if included:
            name = os.path.expandvars(words[1].strip("'\""))
            if not os.path.isabs(name):
                name = os.path.join(os.path.dirname(path), name)
            included_files(name, seen)
    return seen


# ----------------------------------------------------------------------------
# Kit model
# ----------------------------------------------------------------------------

def xhigh_model(text):
    """Return dl (um) and the tc1, tc2 and tnom expressions of the xhigh
    body from the text of the kit's resistor models."""
    lines = logical_lines(text)
    start = next((index for index, line in enumerate(lines)
                  if line.split()[0].lower() == ".subckt"
                  and line.split()[1].lower() == GENERIC), None)
    if start is None:
        raise RestoreError(f"no .subckt {GENERIC} in the model text")
    end = next((index for index in range(start, len(lines))
                if lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise RestoreError(f".subckt {GENERIC} has no .ends")
    body = lines[start:end]

    shortening = [re.search(r"\bleff\s*=\s*\{\s*l\s*-\s*(" + NUMBER.pattern
                            + r")\s*\}", line, re.IGNORECASE) for line in body]
    shortening = [match for match in shortening if match]
    if len(shortening) != 1:
        raise RestoreError(f"{len(shortening)} definitions of leff = l - dl "
                           f"in {GENERIC}")

    element = [line.split() for line in body
               if line.split()[0].lower() == "rbody"]
    if len(element) != 1 or len(element[0]) < 4:
        raise RestoreError(f"{GENERIC} has no single rbody element with a model")
    model = element[0][3].lower()
    cards = [line for line in body if line.split()[0].lower() == ".model"
             and line.split()[1].lower() == model]
    if len(cards) != 1:
        raise RestoreError(f"{len(cards)} .model cards for {model} in {GENERIC}")

    pairs = dict((key.lower(), value) for key, value in re.findall(
        r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)", cards[0]))
    missing = [key for key in ("tc1", "tc2", "tnom") if key not in pairs]
    if missing:
        raise RestoreError(f".model {model} lacks {', '.join(missing)}")
    return {
        "dl":   float(shortening[0].group(1)),
        "tc1":  pairs["tc1"].strip("{}'"),
        "tc2":  pairs["tc2"].strip("{}'"),
        "tnom": pairs["tnom"].strip("{}'"),
    }


def find_model(header):
    """Return the xhigh body model from the files that header includes."""
    for path in included_files(header):
        with open(path) as stream:
            text = stream.read()
        if re.search(rf"\.subckt\s+{GENERIC}\s", text, re.IGNORECASE):
            return xhigh_model(text)
    raise RestoreError(f"no file included by {header} defines {GENERIC}")


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def parameters(model):
    """Return the .param lines of the restored length scale."""
    return "\n".join([
        f".param restore_temp = {model['tnom']}",
        f".param restore_tc1 = {{{model['tc1']}}}",
        f".param restore_tc2 = {{{model['tc2']}}}",
        f".param restore_tnom = {{{model['tnom']}}}",
        ".param restore_scale = {1 + restore_tc1*(restore_temp - restore_tnom)"
        " + restore_tc2*(restore_temp - restore_tnom)*(restore_temp - restore_tnom)}",
        f".param restore_dl = {model['dl']!r}",
    ]) + "\n"


def restore_netlist(text):
    """Return the netlist with the length of every xhigh instance scaled
    by restore_scale about restore_dl, and the count of instances."""
    count = 0
    lines = []
    for line in logical_lines(text):
        words = line.split()
        if words[0][0].lower() == "x":
            line = re.sub(r"\s*=\s*", "=", line)
            model = [word for word in line.split()[1:] if "=" not in word]
            if model and XHIGH.fullmatch(model[-1]):
                line = _restore_instance(line)
                count += 1
        lines.append(line)
    if not count:
        raise RestoreError(f"the netlist holds no {GENERIC} instance")
    return "\n".join(lines) + "\n", count


def _restore_instance(line):
    lengths = re.findall(r"\s[lL]=(\S+)", line)
    if len(lengths) != 1:
        raise RestoreError(f"instance {line!r} has {len(lengths)} l= values")
    if not NUMBER.fullmatch(lengths[0]):
        raise RestoreError(f"instance {line!r} has l={lengths[0]}, "
                           f"not a plain number")
    scaled = (f"l={{restore_dl + ({lengths[0]} - restore_dl)"
              f"*restore_scale}}")
    return re.sub(r"(\s)[lL]=\S+", lambda match: match.group(1) + scaled, line)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as error:
        print(f"error: {error.args[0]} is not set", file=sys.stderr)
        return 1

    try:
        model = find_model(header)
        with open(netlist) as stream:
            restored, count = restore_netlist(stream.read())
    except (OSError, RestoreError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "restored.spice"), "w") as stream:
        stream.write(f"* {count} xhigh bodies with their coefficient restored\n")
        stream.write(f".include {header}\n")
        stream.write(parameters(model))
        stream.write(restored)
    try:
        simulate(folder, BENCH, LOG, "run.sp")
    except RestoreError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def simulate(folder, deck, log=LOG, name=None):
    """Copy deck into folder, as name if given, run ngspice on it there and
    raise RestoreError if it fails."""
    name = name or os.path.basename(deck)
    shutil.copyfile(deck, os.path.join(folder, name))
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder,
                                capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RestoreError(f"ngspice did not run to its end ({error})")
    text = result.stdout + result.stderr
    with open(os.path.join(folder, log), "w") as stream:
        stream.write(text)
    failure = LOG_FAILURE.search(text)
    if result.returncode or failure:
        reason = failure.group(0).strip() if failure else \
            f"exit code {result.returncode}"
        raise RestoreError(f"ngspice failed ({reason}), see {folder}/{log}")


if __name__ == "__main__":
    sys.exit(main())
