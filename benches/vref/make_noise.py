#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_noise.py: writes the noise bench with its resistor replicas
# ----------------------------------------------------------------------------

import argparse
import os
import sys

from blocks.vref import circuit
from blocks.vref.cells import load_sizes
from daptile.files import write_text
from daptile.measure import NOISE_BAND_HZ, PROBED_NETS
from daptile.tech.sky130 import SHORT_NAMES
from daptile.values import spice

DECK   = os.path.join(os.path.dirname(os.path.abspath(__file__)), "noise.sp")
SOURCE = "benches/vref/make_noise.py"
RULE   = "* " + "-" * 76
MODEL  = SHORT_NAMES[circuit.XHIGH]
POINTS = 10


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def section(title):
    return [RULE, f"* {title}", RULE, ""]


def strings(sizes):
    """Return the segment counts and length of the two replicas: R1, the
    current-carrying part of R2 below the output tap, and the whole of R2
    between gout and vr."""
    resistor = sizes["resistor"]
    return {
        "r1":       resistor["r1_segments"],
        "carrying": resistor["r2_fixed_segments"] + resistor["code"],
        "whole":    resistor["r2_fixed_segments"] + resistor["trim_segments"],
        "l_um":     resistor["segment_l_um"],
    }


def added_noise(name, plus, minus):
    """An ideal resistor from plus to minus with a noiseless conductance
    of minus its value beside it, at a placeholder value."""
    return [f"rn{name} {plus} {minus} 1e6",
            f"gn{name} {plus} {minus} {plus} {minus} -1e-6"]


def keep_noise(name, resistance):
    """Control lines that keep the value of the vector resistance and minus
    its conductance in variables, which outlive a reset."""
    return [f"let conductance = -1/{resistance}",
            f"set r{name}_value=$&{resistance}",
            f"set g{name}_value=$&conductance"]


def set_noise(name):
    """Control lines that set the pair of added_noise to the kept values."""
    return [f"alter rn{name}=$r{name}_value",
            f"alter gn{name} gain=$g{name}_value"]


def op_ladder(nets, before=()):
    """An operating point, solved again without the first iteration and
    then without gmin stepping while it ends in the false state. Each
    attempt starts from a reset, so the lines of before run again."""
    names = " ".join(net[2:-1] for net in nets)
    return [
        "set solved = 0",
        "foreach route 1 2 3",
        "  if $solved eq 0",
        "    reset",
        "    if $route eq 2",
        "      option noopiter",
        "    end",
        "    if $route eq 3",
        "      option gminsteps=0",
        "    end",
        *(f"    {line}" for line in before),
        "    op",
        "    let high = v(vdd) + 0.5",
        "    let void = abs(i(vsup)) gt 10e-6",
        f"    foreach net {names}",
        "      let void = void or (v($net) gt high) or (v($net) lt -0.5)",
        "    end",
        "    if void",
        '      echo "note: the operating point by route $route of 3 ended in the '
        'false state"',
        "    else",
        "      set solved = 1",
        "    end",
        "  end",
        "end",
    ]


def chain(name, nodes, length):
    """Segments from each node to the next, r0 on the first, as the
    block's strings are drawn."""
    return [f"x{name}_{index} {nodes[index]} {nodes[index + 1]} 0 {MODEL} "
            f"l={spice(length)}" for index in range(len(nodes) - 1)]


def ladder(nets):
    """The step ladder of the start-up transient, as in the startup bench."""
    names = " ".join(net[2:-1] for net in nets)
    return [
        "set settled = 0",
        "foreach maxstep 5u 1u 0.2u",
        "  if $settled eq 0",
        "    reset",
        "    option trtol=1",
        "    option noopiter",
        "    tran 1u 1e-3 0 $maxstep",
        "    let last = length(time) - 1",
        "    let high = v(vdd)[last] + 0.5",
        "    let void = abs(i(vsup)[last]) gt 10e-6",
        f"    foreach net {names}",
        "      let void = void or (v($net)[last] gt high) or "
        "(v($net)[last] lt -0.5)",
        "    end",
        "    if void",
        '      echo "note: the run ended in the false state with a maximum '
        'step of $maxstep"',
        "    else",
        "      set settled = 1",
        "    end",
        "  end",
        "end",
    ]


def resistances(index, counts):
    """Control lines that read R1 and the whole of R2 from the replicas at
    one point of the current plot."""
    scale = f"*{counts['whole']}/{counts['carrying']}"
    return [f"let rone = v(xdut.r1top){index}/i(vrone){index}",
            f"let rtwo = (v(xdut.vr){index} - v(xdut.gout){index})"
            f"/i(vrtwo){index}{scale}"]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck_text(sizes=None):
    sizes = load_sizes() if sizes is None else sizes
    counts = strings(sizes)
    nets = PROBED_NETS
    state = " ".join(("v(vref)", "i(vsup)", "v(vdd)") + nets[1:])
    low, high = NOISE_BAND_HZ

    lines = [
        "* vref output noise from 1 Hz to 1 kHz with the xhigh body noise added",
        f"* generated by {SOURCE} from blocks/vref/sizes.json",
        "",
    ]
    lines += section("Device under test")
    lines += [
        "xdut  vdd 0 vref vref",
        "vsup  vdd 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})",
        "",
    ]

    lines += section("Body noise of R1 and R2")
    lines += [
        "* ngspice runs the xhigh body as a behavioural source without thermal",
        "* noise. Each pair below adds it as an ideal resistor with a noiseless",
        "* negative conductance of the same value, so the pair carries no DC",
        "* current whatever its value. The control section sets both to the",
        "* resistance at the operating point.",
    ]
    lines += added_noise("one", "xdut.r1top", "0")
    lines += added_noise("two", "xdut.gout", "xdut.vr")
    lines += [""]

    lines += section(f"R1 replica: {counts['r1']} segments at the voltage "
                     f"of r1top")
    inner = [f"rone_{index}" for index in range(counts["r1"])]
    lines += [
        "erone rone_top 0 xdut.r1top 0 1",
        "vrone rone_top rone_0 0",
    ]
    lines += chain("rone", inner + ["0"], counts["l_um"])
    lines += [""]

    lines += section(f"R2 replica: {counts['carrying']} segments from gout "
                     f"to vr")
    lines += [
        "* Only the segments below the output tap carry current, and the",
        "* replica holds those between the voltages of gout and vr. The",
        "* segments above the tap add their noise at vr too. They sit at the",
        "* tap voltage without current, so each counts at the replica's value",
        "* a segment.",
        "ertwo_low rtwo_0 0 xdut.gout 0 1",
        "ertwo_top rtwo_top 0 xdut.vr 0 1",
    ]
    inner = [f"rtwo_{index}" for index in range(counts["carrying"] + 1)]
    lines += [f"vrtwo rtwo_top {inner[-1]} 0"]
    lines += chain("rtwo", inner, counts["l_um"])
    lines += [""]

    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* start-up transient, as in the startup bench",
    ]
    lines += ladder(nets)
    lines += [
        f"wrdata noise_tran.txt {state}",
        "",
        "* body noise at the resistances of the end of the transient",
        "let last = length(time) - 1",
    ]
    lines += resistances("[last]", counts)
    lines += keep_noise("one", "rone") + keep_noise("two", "rtwo")
    lines += [
        "",
        "* The operating point is taken with the body noise in place, so the",
        "* noise analysis solves the same circuit again and lands on it.",
        "* ngspice solves it afresh, and the default route ended in the false",
        "* state of the xhigh body at ff, 85 C.",
    ]
    lines += op_ladder(nets, set_noise("one") + set_noise("two"))
    lines += resistances("", counts)
    lines += [
        f"print {state} rone rtwo > noise_op.txt",
        "print @rnone[resistance] @gnone[gain] @rntwo[resistance] "
        "@gntwo[gain] > noise_added.txt",
        f"noise v(vref) vsup dec {POINTS} {spice(low)} {spice(high)}",
        "print onoise_total > noise_total.txt",
        "setplot previous",
        "wrdata noise_spectrum.txt onoise_spectrum",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the noise bench")
    parser.add_argument("--out", default=DECK)
    args = parser.parse_args(argv)
    write_text(args.out, deck_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
