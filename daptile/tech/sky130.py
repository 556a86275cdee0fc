# ----------------------------------------------------------------------------
# sky130.py: SKY130 layers, design rules and model ranges
# ----------------------------------------------------------------------------
"""Layers and rules that the daptile generators draw with.

Every length is in nanometres on the 5 nm manufacturing grid. Each rule names
the rule of the SkyWater SKY130 PDK documentation, section Periphery Rules,
that it satisfies. Where a value is larger than the rule it is the value that
the generators use, and the rule is the lower bound that it keeps.
"""

import math
import os

# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

KIT = "sky130A"
GRID = 5


def kit_root(kit=KIT):
    """Return the folder of an installed kit, or raise naming the kit."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError(f"PDK_ROOT is not set, so kit {kit!r} cannot be found")
    path = os.path.join(root, kit)
    if not os.path.isdir(os.path.join(path, "libs.tech")):
        raise ValueError(f"kit {kit!r} is not installed under PDK_ROOT")
    return path


# ----------------------------------------------------------------------------
# GDS layers (layer, datatype)
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "licon":   (66, 44),
    "npc":     (95, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "li1":     (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via":     (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "capm":    (89, 44),
    "polyres": (66, 13),
    "urpm":    (79, 20),
    "prbndry": (235, 4),
}

PIN_PURPOSE = 16
LABEL_PURPOSE = 5
METALS = ("li1", "met1", "met2", "met3", "met4")


def pin_layer(metal):
    return (LAYERS[metal][0], PIN_PURPOSE)


def label_layer(metal):
    return (LAYERS[metal][0], LABEL_PURPOSE)


# ----------------------------------------------------------------------------
# Design rules
# ----------------------------------------------------------------------------

class Rule(int):
    """A length in nm that remembers the rule it keeps."""

    def __new__(cls, value, cite, bound=None):
        rule = super().__new__(cls, value)
        rule.cite = cite
        rule.bound = value if bound is None else bound
        return rule


RULES = {
    # wells and implants
    "nwell_width":          Rule(840,  "nwell.1"),
    "nwell_space":          Rule(1270, "nwell.2a"),
    "nwell_over_pdiff":     Rule(300,  "difftap.8", 180),
    "nwell_over_ntap":      Rule(300,  "difftap.10", 180),
    "implant_over_diff":    Rule(125,  "nsd.5a / psd.5a"),
    "implant_width":        Rule(380,  "nsd.1 / psd.1"),

    # diffusion and tap
    "diff_width":           Rule(420,  "difftap.2"),
    "difftap_space":        Rule(270,  "difftap.3"),
    "diff_to_tap":          Rule(500,  "difftap.3 with nsd.5a and psd.5a", 270),

    # poly
    "poly_width":           Rule(150,  "poly.1a"),
    "poly_space":           Rule(210,  "poly.2"),
    "poly_to_diff":         Rule(75,   "poly.4"),
    "diff_past_poly":       Rule(350,  "poly.7", 250),
    "poly_endcap":          Rule(200,  "poly.8", 130),

    # local interconnect contact
    "licon":                Rule(170,  "licon.1"),
    "licon_space":          Rule(170,  "licon.2"),
    "diff_over_licon":      Rule(60,   "licon.5a and licon.5c", 40),
    "tap_over_licon":       Rule(120,  "licon.7"),
    "licon_to_gate":        Rule(120,  "licon.11", 55),
    "poly_over_licon":      Rule(80,   "licon.8 and licon.8a", 50),
    "polycon_to_diff":      Rule(400,  "licon.14 with psd.5a", 190),
    "npc_over_licon":       Rule(100,  "licon.9"),
    "npc_width":            Rule(270,  "npc.1"),

    # li1
    "li_width":             Rule(170,  "li.1"),
    "li_space":             Rule(170,  "li.3"),
    "li_over_licon":        Rule(80,   "li.5"),
    "li_area":              Rule(56100, "li.6"),

    # mcon and met1
    "mcon":                 Rule(170,  "ct.1"),
    "mcon_space":           Rule(190,  "ct.2"),
    "met1_over_mcon":       Rule(60,   "m1.4 and m1.5", 30),
    "met1_width":           Rule(140,  "m1.1"),
    "met1_space":           Rule(140,  "m1.2"),
    "met1_area":            Rule(83000, "m1.6"),

    # via and met2
    "via":                  Rule(150,  "via.1a"),
    "via_space":            Rule(170,  "via.2"),
    "met1_over_via":        Rule(85,   "via.4a and via.5a", 55),
    "met2_over_via":        Rule(85,   "m2.4 and m2.5", 55),
    "met2_width":           Rule(140,  "m2.1"),
    "met2_space":           Rule(140,  "m2.2"),
    "met2_area":            Rule(67600, "m2.6"),

    # via2 and met3
    "via2":                 Rule(200,  "via2.1a"),
    "via2_space":           Rule(200,  "via2.2"),
    "met2_over_via2":       Rule(85,   "via2.4 and via2.4a", 40),
    "met3_over_via2":       Rule(85,   "m3.4 and via2.5", 65),
    "met3_width":           Rule(300,  "m3.1"),
    "met3_space":           Rule(300,  "m3.2"),

    # MIM capacitor: capm over met3, via3 and met4
    "capm_width":           Rule(1000, "capm.1"),
    "capm_space":           Rule(840,  "capm.2a"),
    "capm_plate_space":     Rule(1200, "capm.2b"),
    "met3_over_capm":       Rule(140,  "capm.3"),
    "capm_over_via3":       Rule(140,  "capm.4"),
    "capm_to_via3":         Rule(140,  "capm.5"),
    "capm_aspect":          Rule(20,   "capm.6"),      # longer side over shorter
    "capm_to_via2":         Rule(140,  "capm.8"),
    "capm_to_met3":         Rule(1340, "capm.11 with capm.2b and capm.3", 500),
    "via3":                 Rule(200,  "via3.1"),
    "via3_space":           Rule(200,  "via3.2"),
    "met3_over_via3":       Rule(90,   "via3.4 and via3.5", 60),
    "met4_over_via3":       Rule(65,   "m4.3"),
    "met4_width":           Rule(300,  "m4.1"),
    "met4_space":           Rule(400,  "m4.2 and m4.5b", 300),

    # res_xhigh_po_0p35 segment
    "xhigh_width":          Rule(350,  "rpm.1b"),
    "xhigh_slot_width":     Rule(190,  "licon.1b"),
    "xhigh_slot_length":    Rule(2000, "licon.1c"),
    "xhigh_slot_space":     Rule(510,  "licon.2c"),
    "poly_over_slot":       Rule(80,   "licon.8a"),
    "li_over_slot":         Rule(80,   "li.5"),
    "xhigh_space":          Rule(480,  "poly.2", 210),
    "xhigh_to_tap":         Rule(1000, "poly.9", 480),
    "urpm_over_xhigh":      Rule(200,  "rpm.3"),
    "psdm_over_xhigh":      Rule(110,  "rpm.4"),
    "npc_over_xhigh":       Rule(95,   "rpm.5"),
    "urpm_width":           Rule(1270, "rpm.1a"),
}


def rule(name):
    return RULES[name]


def snap(value):
    """Round a length in nm to the manufacturing grid."""
    return int(math.floor(value / GRID + 0.5)) * GRID


def snap_down(value):
    """The largest point of the manufacturing grid at or below value (nm)."""
    return int(math.floor(value / GRID)) * GRID


# ----------------------------------------------------------------------------
# Model ranges
# ----------------------------------------------------------------------------

# Bins of the kit's 1.8 V devices in models_fet.spice: the largest bin ends at
# L = 20.2 um, so the project treats 20 um as the longest modelled gate.
MOS_MODELS = {
    "sky130_fd_pr__nfet_01v8": {"w": (0.42, 1000.0), "l": (0.15, 20.0)},
    "sky130_fd_pr__pfet_01v8": {"w": (0.42, 1000.0), "l": (0.15, 20.0)},
}

SHORT_NAMES = {
    "nfet_01v8":         "sky130_fd_pr__nfet_01v8",
    "pfet_01v8":         "sky130_fd_pr__pfet_01v8",
    "res_xhigh_po_0p35": "sky130_fd_pr__res_xhigh_po_0p35",
    "cap_mim_m3_1":      "sky130_fd_pr__cap_mim_m3_1",
}


# Passive devices: the drawn sizes that the project uses. The xhigh voltage
# coefficient assumes leff above 0.5 um, and the model sets no longest
# segment, so 1000 um is the project's own bound. A MIM plate is at least
# 1 um on a side (capm.1); no rule or model bound sets 30 um, which is the
# project's own largest plate.
PASSIVE_MODELS = {
    "sky130_fd_pr__res_xhigh_po_0p35": {"l": (1.0, 1000.0)},
    "sky130_fd_pr__cap_mim_m3_1":      {"w": (1.0, 30.0), "l": (1.0, 30.0)},
}

# Port order of each kit subcircuit, as the model file declares it.
PORTS = {
    "sky130_fd_pr__nfet_01v8":         ("d", "g", "s", "b"),
    "sky130_fd_pr__pfet_01v8":         ("d", "g", "s", "b"),
    "sky130_fd_pr__res_xhigh_po_0p35": ("r0", "r1", "b"),
    "sky130_fd_pr__cap_mim_m3_1":      ("c0", "c1"),
}


def model_name(kind):
    """Return the kit model of a short or full MOS device name, or raise."""
    name = SHORT_NAMES.get(kind, kind)
    if name not in MOS_MODELS:
        raise ValueError(f"unknown device type {kind!r}")
    return name


def passive_name(kind):
    """Return the kit model of a short or full passive device name, or raise."""
    name = SHORT_NAMES.get(kind, kind)
    if name not in PASSIVE_MODELS:
        raise ValueError(f"unknown passive device type {kind!r}")
    return name


def check_passive(model, **sizes):
    """Raise ValueError when a passive size (um) is outside the project's range."""
    name = passive_name(model)
    ranges = PASSIVE_MODELS[name]
    if set(sizes) != set(ranges):
        raise ValueError(f"{name} takes {', '.join(sorted(ranges))}, "
                         f"not {', '.join(sorted(sizes))}")
    _check_ranges(name, ranges, sizes, "the kit model range that the project uses")
    return name


def check_mos(model, w, l):
    """Raise ValueError when a MOS size (um) has no bin in the kit models, or
    a bin that fails ngspice's parameter check at a corner."""
    from daptile.tech import kit_models

    name = model_name(model)
    _check_ranges(name, MOS_MODELS[name], {"w": w, "l": l}, "the kit models")
    kit_models.check(name, w, l)
    return name


def _check_ranges(name, ranges, sizes, where):
    for key, value in sizes.items():
        low, high = ranges[key]
        if not low <= value <= high:
            raise ValueError(f"{name} {key.upper()}={value:.10g} um is outside "
                             f"{where} ({low:g} to {high:g} um)")
