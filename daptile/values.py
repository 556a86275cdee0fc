# ----------------------------------------------------------------------------
# values.py: SPICE number formatting and strict parsing
# ----------------------------------------------------------------------------

import math
import numbers
import re

# ----------------------------------------------------------------------------
# Suffixes
# ----------------------------------------------------------------------------

# ngspice reads both m and M as milli, so neither is ever written or accepted.
SUFFIXES = {
    "f":   1e-15,
    "p":   1e-12,
    "n":   1e-9,
    "u":   1e-6,
    "k":   1e3,
    "Meg": 1e6,
    "meg": 1e6,
    "MEG": 1e6,
    "G":   1e9,
}

WRITTEN = (
    (1e9,   "G"),
    (1e6,   "Meg"),
    (1e3,   "k"),
    (1e-2,  ""),
    (1e-3,  "e-3"),
    (1e-6,  "u"),
    (1e-9,  "n"),
    (1e-12, "p"),
    (1e-15, "f"),
)

DIGITS = 6

NUMBER = re.compile(
    r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(f|p|n|u|k|Meg|meg|MEG|G)?")


# ----------------------------------------------------------------------------
# Parse
# ----------------------------------------------------------------------------

def parse(text):
    """Return the number of a plain or suffixed SPICE value, or raise."""
    if not isinstance(text, str):
        raise ValueError(f"value {text!r} is not a string")
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"value {text!r} is not a number with a suffix "
                         f"f p n u k Meg G")
    number = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if not math.isfinite(number):
        raise ValueError(f"value {text!r} is out of range")
    return number


# ----------------------------------------------------------------------------
# Format
# ----------------------------------------------------------------------------

def _digits(number):
    text = f"{number:.{DIGITS}g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        return f"{mantissa}e{int(exponent)}"
    return text


def spice(value):
    """Return a value as SPICE text without an m or M suffix."""
    if isinstance(value, str):
        number = parse(value)
    elif isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"value {value!r} is not a number")
    else:
        number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"value {value!r} is not finite")

    # Round first, so that 999.9999n is written as 1u and not as 1000n.
    number = float(f"{number:.{DIGITS}g}")
    if number == 0:
        return "0"
    sign = "-" if number < 0 else ""
    size = abs(number)
    if size >= 1e12 or size < 1e-15:
        return sign + _digits(size)
    for scale, suffix in WRITTEN:
        if size >= scale:
            if suffix:
                return sign + _digits(size / scale) + suffix
            return sign + _digits(size)
    raise AssertionError(size)
