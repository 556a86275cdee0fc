# ----------------------------------------------------------------------------
# test_values.py: SPICE number formatting and parsing
# ----------------------------------------------------------------------------

import math
import re

import pytest

from daptile.values import parse, spice

# ----------------------------------------------------------------------------
# Suffix boundaries
# ----------------------------------------------------------------------------

BOUNDARIES = [
    (0.999999e-15, "9.99999e-16"),
    (1e-15,        "1f"),
    (1.00001e-15,  "1.00001f"),
    (999.999e-15,  "999.999f"),
    (1e-12,        "1p"),
    (1.00001e-12,  "1.00001p"),
    (999.999e-12,  "999.999p"),
    (1e-9,         "1n"),
    (1.00001e-9,   "1.00001n"),
    (999.999e-9,   "999.999n"),
    (1e-6,         "1u"),
    (1.00001e-6,   "1.00001u"),
    (999.999e-6,   "999.999u"),
    (1e-3,         "1e-3"),
    (1.00001e-3,   "1.00001e-3"),
    (0.999999,     "0.999999"),
    (1,            "1"),
    (1.00001,      "1.00001"),
    (999.999,      "999.999"),
    (1e3,          "1k"),
    (1000.01,      "1.00001k"),
    (999.999e3,    "999.999k"),
    (1e6,          "1Meg"),
    (1.00001e6,    "1.00001Meg"),
    (999.999e6,    "999.999Meg"),
    (1e9,          "1G"),
    (1.00001e9,    "1.00001G"),
]


@pytest.mark.parametrize("value, text", BOUNDARIES)
def test_boundary_round_trip(value, text):
    assert spice(value) == text
    assert spice(-value) == "-" + text
    assert math.isclose(parse(text), value, rel_tol=1e-6)


@pytest.mark.parametrize("value, text", [
    (1e6, "1Meg"), (1e-3, "1e-3"), (10, "10"), (0, "0"), (2.5e3, "2.5k"),
    (1e-6, "1u"), (4.7e-12, "4.7p"), (999.5e-9, "999.5n"), (1e9, "1G"),
    (0.5, "0.5"), (2.5e-3, "2.5e-3"), (0.01, "0.01"), (-3.3, "-3.3"),
    (1e12, "1e12"), (1.5e-18, "1.5e-18"), (999.9999e-9, "1u"),
])
def test_examples(value, text):
    assert spice(value) == text


def test_no_milli_suffix_in_milli_range():
    for value in (1e-3, 2.5e-3, 9.99999e-3, 0.05, 0.5):
        text = spice(value)
        assert "m" not in text.lower()
        assert math.isclose(parse(text), value, rel_tol=1e-6)


def test_string_is_formatted_from_its_number():
    assert spice("1000") == "1k"
    assert spice("1.5MEG") == "1.5Meg"
    assert spice("10u") == "10u"


# ----------------------------------------------------------------------------
# Parse
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("10", 10), ("-2.5", -2.5), ("1e-3", 1e-3), ("1.5E6", 1.5e6),
    (".5", 0.5), ("2f", 2e-15), ("3p", 3e-12), ("4n", 4e-9), ("5u", 5e-6),
    ("6k", 6e3), ("7Meg", 7e6), ("7meg", 7e6), ("7MEG", 7e6), ("8G", 8e9),
])
def test_parse_accepts(text, value):
    assert math.isclose(parse(text), value, rel_tol=1e-12)


@pytest.mark.parametrize("text", [
    "0.75M", "1m", "1M", "", "abc", "1 k", "1.2.3", "10uF", "1mil", "1T",
    "1a", " 1", "1e", "nan", "inf", "1e999",
])
def test_parse_refuses_and_names_value(text):
    with pytest.raises(ValueError, match=re.escape(repr(text))):
        parse(text)


@pytest.mark.parametrize("value", [None, 1.0, b"1"])
def test_parse_refuses_non_text(value):
    with pytest.raises(ValueError, match=re.escape(repr(value))):
        parse(value)


@pytest.mark.parametrize("value", [
    True, False, float("nan"), float("inf"), -float("inf"), "1m", "0.75M",
    None,
])
def test_spice_refuses(value):
    with pytest.raises(ValueError, match=re.escape(repr(value))):
        spice(value)
