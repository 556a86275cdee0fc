# ----------------------------------------------------------------------------
# kit_models.py: parameter checks of the kit's MOS model bins
# ----------------------------------------------------------------------------
"""The one BSIM4 parameter check that the kit's 1.8 V bins fail inside their range.

Some bins of nfet_01v8 and pfet_01v8 give a channel-length modulation
coefficient Pclm that is not positive at some sizes and corners, and ngspice
then stops with a fatal parameter-check error. The coefficient is binned
(pclm + lpclm/Leff + wpclm/Weff + ppclm/(Leff Weff), binunit 2) with Leff and
Weff shifted by each corner's poly and active CD, so it is computed here from
the kit's own model and corner files.
"""

import functools
import math
import os
import re

from daptile.tech import sky130

CORNERS = ("tt", "ss", "ff", "sf", "fs")
CARDS = {
    "sky130_fd_pr__nfet_01v8": "nshort_model",
    "sky130_fd_pr__pfet_01v8": "pshort_model",
}
NUMBER = r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?"
EDGE   = 1e-9
SHIFT  = re.compile(rf"\{{\s*({NUMBER})\s*([-+])\s*(sw_polycd|sw_activecd)\s*\}}")


class ModelError(ValueError):
    pass


def _folder():
    return os.path.join(sky130.kit_root(), "libs.tech", "combined", "continuous")


def _read(path):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise ModelError(f"kit model file {path} cannot be read "
                         f"({error.strerror})") from None


# ----------------------------------------------------------------------------
# Model cards and corner parameters
# ----------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def bins(model):
    """Every bin of a model: its ranges (m), Pclm terms and CD shifts."""
    card = CARDS.get(model)
    if card is None:
        raise ModelError(f"no bin table for {model}")
    path = os.path.join(_folder(), "models_fet.spice")
    text = _read(path)
    found = []
    for number, body in re.findall(rf"\.model\s+{card}\.(\d+)\s+\w+(.*?)(?=\n\s*\.|\Z)",
                                   text, re.S):
        entry = {"bin": int(number)}
        for key in ("lmin", "lmax", "wmin", "wmax", "pclm"):
            entry[key] = _number(path, card, number, body, key)
        for key in ("lpclm", "wpclm", "ppclm"):
            entry[key] = _number(path, card, number, body, key, default=0.0)
        for key in ("lint", "wint"):
            entry[key] = _shift(path, card, number, body, key)
        found.append(entry)
    if not found:
        raise ModelError(f"{path} holds no bin of {card}")
    return tuple(found)


def _number(path, card, number, body, key, default=None):
    match = re.search(rf"[\s+]{key}\s*=\s*({NUMBER})(?=\s)", body)
    if match:
        return float(match.group(1))
    if default is not None and not re.search(rf"[\s+]{key}\s*=", body):
        return default
    raise ModelError(f"{path}: {card}.{number} has no plain value of {key}")


def _shift(path, card, number, body, key):
    match = re.search(rf"[\s+]{key}\s*=\s*(\{{[^}}]*\}})", body)
    shift = SHIFT.fullmatch(match.group(1)) if match else None
    if not shift:
        raise ModelError(f"{path}: {card}.{number} {key} is not a number plus "
                         f"or minus a CD parameter")
    base, sign, name = shift.groups()
    return float(base), -1.0 if sign == "-" else 1.0, name


@functools.lru_cache(maxsize=None)
def corner_cd(corner):
    """sw_polycd and sw_activecd of a corner (m), at corner_factor 1."""
    path = os.path.join(_folder(), f"parameters_fet_{corner}.spice")
    text = _read(path)
    values = {}
    for name in ("sw_polycd", "sw_activecd"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*({NUMBER})\s*\+\s*"
                          rf"corner_factor\s*\*\s*({NUMBER})\s*\}}", text, re.M)
        if not match:
            raise ModelError(f"{path}: no corner value of {name}")
        values[name] = float(match.group(1)) + float(match.group(2))
    return values


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def pclm(model, w, l, corner):
    """The binned Pclm of a device of W by L um at a corner."""
    w_m, l_m = w * 1e-6, l * 1e-6
    chosen = [entry for entry in bins(model)
              if _in_bin(l_m, entry["lmin"], entry["lmax"])
              and _in_bin(w_m, entry["wmin"], entry["wmax"])]
    if not chosen:
        raise ModelError(f"{model} W={w:g} L={l:g} um falls in no bin of the kit model")
    # ngspice takes the last card that holds the size, so at a shared edge
    # the bin that ends there wins over the one that starts there
    entry = chosen[-1]
    cd = corner_cd(corner)
    lint = entry["lint"][0] + entry["lint"][1] * cd[entry["lint"][2]]
    wint = entry["wint"][0] + entry["wint"][1] * cd[entry["wint"][2]]
    leff, weff = l_m - 2 * lint, w_m - 2 * wint
    if leff <= 0 or weff <= 0:
        raise ModelError(f"{model} W={w:g} L={l:g} um has no effective channel "
                         f"at {corner}")
    return (entry["pclm"] + entry["lpclm"] / leff + entry["wpclm"] / weff
            + entry["ppclm"] / (leff * weff))


def _in_bin(value, low, high):
    """ngspice's bin test: inside, or within 1 nm of either edge."""
    return abs(value - low) < EDGE or abs(value - high) < EDGE or low < value < high


def check(model, w, l):
    """Raise ModelError when a size fails the Pclm check at any corner."""
    for corner in CORNERS:
        value = pclm(model, w, l, corner)
        if not math.isfinite(value) or value <= 0:
            raise ModelError(f"{model} W={w:g} L={l:g} um fails the kit model's "
                             f"parameter check at {corner} (Pclm = {value:.3g} "
                             f"is not positive)")
