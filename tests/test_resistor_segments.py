# ----------------------------------------------------------------------------
# test_resistor_segments.py: resistor chain check and its refusals
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from daptile.checks.resistor_segments import SegmentError, compare, parse, read
from daptile.circuit import Circuit

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
XHIGH = "res_xhigh_po_0p35"
SPEC = "tests.test_resistor_segments:circuit"


def circuit(ports=("vss", "r1top", "gout", "vref"), dummies=2):
    cell = Circuit("vref_res", list(ports))
    nodes = ["r1top", "r1_1", "r1_2", "r1_3", "vss"]
    for k in range(4):
        cell.resistor(f"r1_s{k}", XHIGH, r0=nodes[k], r1=nodes[k + 1],
                      b="vss", l=10, group="r1")
    nodes = ["gout", "r2_1", "r2_2", "vref"]
    for k in range(3):
        cell.resistor(f"r2_s{k}", XHIGH, r0=nodes[k], r1=nodes[k + 1],
                      b="vss", l=12, group="r2")
    for k in range(dummies):
        cell.resistor(f"rd_{k}", XHIGH, r0="vss", r1="vss", b="vss", l=10,
                      group="dummy")
    return cell


def magic_circuit(name):
    cell = Circuit(name, ["a", "b"])
    nodes = ["a", "n1", "n2", "b"]
    for k in range(3):
        cell.resistor(f"r_s{k}", XHIGH, r0=nodes[k], r1=nodes[k + 1],
                      b="sub", l=5, group="r")
    return cell


def clean():
    return (CASES / "rseg_clean.spice").read_text()


def edit(text, old, new):
    assert old in text
    return text.replace(old, new)


def check(text):
    return compare(circuit(), text, source="case")


def line(name):
    return next(row for row in clean().splitlines() if row.startswith(name))


def cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "daptile.checks.resistor_segments", *arguments],
        cwd=ROOT, capture_output=True, text=True, timeout=60)


# ----------------------------------------------------------------------------
# Matching netlists
# ----------------------------------------------------------------------------

def test_clean_netlist_passes():
    assert check(clean()) == []


def test_rc_netlist_with_wire_pieces_passes():
    assert check((CASES / "rseg_rc.spice").read_text()) == []


def test_magic_extraction_passes():
    text = (CASES / "rseg_magic_chain.spice").read_text()
    assert compare(magic_circuit("rseg_chain"), text, "case") == []


def test_instances_are_flattened_and_ammeters_shorted():
    leg = Circuit("leg", ["top", "bottom", "body"])
    nodes = ["top", "n1", "n2", "bottom"]
    for k in range(3):
        leg.resistor(f"r_s{k}", XHIGH, r0=nodes[k], r1=nodes[k + 1],
                     b="body", l=5, group="r")
    cell = Circuit("rseg_chain", ["a", "b"])
    cell.ammeter("vam", "a", "ax")
    cell.instance("xleg", leg, {"top": "ax", "bottom": "b", "body": "sub"})
    text = (CASES / "rseg_magic_chain.spice").read_text()
    assert compare(cell, text, "case") == []

    cell.ammeter("vshort", "ax", "b")
    with pytest.raises(SegmentError, match="ammeter vshort joins ports a "
                       "and b"):
        compare(cell, text, "case")


def test_parse_reads_ports_segments_and_continuations():
    netlist = parse(clean(), "case")
    assert netlist.ports == ["vss", "r1top", "gout", "vref"]
    assert len(netlist.segments) == 9
    assert (netlist.segments[5].name, netlist.segments[5].length,
            netlist.segments[5].line) == ("X5", 12.0, 8)


# ----------------------------------------------------------------------------
# Faults
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("length, faults", [
    ("10.396", []),
    ("10.4",   []),
    ("10.404", ["resistor r1 (r1top to vss): body 40.404 um, circuit 40 um "
                "(+1.01 %)"]),
    ("9.604",  []),
    ("9.596",  ["resistor r1 (r1top to vss): body 39.596 um, circuit 40 um "
                "(-1.01 %)"]),
])
def test_body_length_limit(length, faults):
    assert check(edit(clean(), "vss vss sky130_fd_pr__res_xhigh_po_0p35 "
                      "w=0.35 l=10\nX4", "vss vss sky130_fd_pr__res_xhigh_po_"
                      f"0p35 w=0.35 l={length}\nX4")) == faults


def test_one_segment_fewer():
    text = edit(clean(), line("X1") + "\n", "")
    text = edit(text, "X0 r1top a_10_20# vss sky130_fd_pr__res_xhigh_po_0p35 "
                "w=0.35 l=10", "X0 r1top a_10_40# vss "
                "sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=20")
    assert check(text) == [
        "resistor r1 (r1top to vss): 3 segments, circuit has 4"]


def test_one_segment_more():
    split = ("X3 a_10_60# a_10_80# vss sky130_fd_pr__res_xhigh_po_0p35 l=5\n"
             "X9 a_10_80# vss vss sky130_fd_pr__res_xhigh_po_0p35 l=5")
    assert check(edit(clean(), line("X3"), split)) == [
        "resistor r1 (r1top to vss): 5 segments, circuit has 4"]


def test_missing_chain():
    rows = [row for row in clean().splitlines()
            if row.split()[0] not in ("X4", "X5", "+", "X6")]
    assert check("\n".join(rows) + "\n") == [
        "resistor r2 (gout to vref): not found in case"]


def test_extra_chain():
    text = edit(clean(), ".ends", "X9 gout vss vss "
                "sky130_fd_pr__res_xhigh_po_0p35 l=12\n.ends")
    assert check(text) == [
        "extracted resistor (gout to vss) from X9 (line 15): 1 segment, "
        "12 um, not in the circuit"]


def test_shorted_segment_fails():
    assert check((CASES / "rseg_shorted.spice").read_text()) == [
        "resistor r1 (r1top to vss): 3 segments, circuit has 4",
        "resistor r1 (r1top to vss): body 30 um, circuit 40 um (-25 %)",
        "extracted segment X1 (line 4): both ends on net a_10_20#, which is "
        "not a port"]


def test_magic_extraction_of_a_strap_fails():
    text = (CASES / "rseg_magic_strap.spice").read_text()
    assert compare(magic_circuit("rseg_strap"), text, "case") == [
        "resistor r (a to b): 2 segments, circuit has 3",
        "resistor r (a to b): body 10 um, circuit 15 um (-33.3 %)",
        "extracted segment X0 (line 3): both ends on net net_0_4_92, which "
        "is not a port"]


def test_dummy_count():
    assert check(edit(clean(), line("X8") + "\n", "")) == [
        "resistor dummy (on vss): 1 segment, circuit has 2",
        "resistor dummy (on vss): body 10 um, circuit 20 um (-50 %)"]


def test_extra_dummy():
    text = edit(clean(), ".ends", "X9 vss vss vss "
                "sky130_fd_pr__res_xhigh_po_0p35 l=10\n.ends")
    assert check(text) == [
        "resistor dummy (on vss): 3 segments, circuit has 2",
        "resistor dummy (on vss): body 30 um, circuit 20 um (+50 %)"]


def test_dummies_missing_from_the_circuit():
    assert compare(circuit(dummies=0), clean(), "case") == [
        "resistor self-connected (on vss): 2 segments, circuit has 0"]


@pytest.mark.parametrize("length, faults", [
    ("10.2",   []),
    ("10.202", ["resistor dummy (on vss): body 20.202 um, circuit 20 um "
                "(+1.01 %)"]),
    ("9.8",    []),
    ("9.798",  ["resistor dummy (on vss): body 19.798 um, circuit 20 um "
                "(-1.01 %)"]),
])
def test_dummy_length_limit(length, faults):
    text = edit(clean(), line("X8"), line("X8").replace("l=10", f"l={length}"))
    assert check(text) == faults


def test_strap_across_a_chain_end_shows_among_the_dummies():
    # a strap across the last R1 segment leaves it on vss with the dummies
    strapped = edit(clean(), "X3 a_10_60# vss", "X3 vss vss")
    strapped = edit(strapped, "X2 a_10_40# a_10_60#", "X2 a_10_40# vss")
    assert check(strapped) == [
        "resistor r1 (r1top to vss): 3 segments, circuit has 4",
        "resistor r1 (r1top to vss): body 30 um, circuit 40 um (-25 %)",
        "resistor dummy (on vss): 3 segments, circuit has 2",
        "resistor dummy (on vss): body 30 um, circuit 20 um (+50 %)"]


@pytest.mark.parametrize("first", [True, False])
def test_chains_between_the_same_ports_in_either_order(first):
    cell = circuit()
    cell.resistor("r3_s0", XHIGH, r0="gout", r1="vref", b="vss", l=7,
                  group="r3")
    extra = "X9 gout vref vss sky130_fd_pr__res_xhigh_po_0p35 l=7\n"
    if first:
        text = edit(clean(), "X0 ", extra + "X0 ")
    else:
        text = edit(clean(), ".ends", extra + ".ends")
    assert compare(cell, text, "case") == []


def test_multiplier_counts_parallel_segments():
    text = edit(clean(), line("X8"), line("X8") + " mult=2")
    assert check(text) == [
        "resistor dummy (on vss): 3 segments, circuit has 2",
        "resistor dummy (on vss): body 30 um, circuit 20 um (+50 %)"]


def test_wires_joining_two_ports():
    text = edit((CASES / "rseg_rc.spice").read_text(), "Cw0",
                "Rw7 gout__label2xn0 vss__label0xt4 0.5\nCw0")
    assert check(text)[0] == "extracted netlist joins ports vss and gout"


def test_chain_ending_inside_the_cell():
    text = edit(clean(), line("X6") + "\n", "")
    assert check(text) == [
        "extracted resistor (a_30_40# to gout) from X5 (line 8): net "
        "a_30_40# is not a port",
        "resistor r2 (gout to vref): not found in case"]


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("rseg_missing.spice",      r"rseg_missing.spice: cannot be read"),
    ("rseg_empty.spice",        r"rseg_empty.spice: is empty"),
    ("rseg_truncated.spice",    r"rseg_truncated.spice:7: the file ends "
                                r"before .ends vref_res"),
    ("rseg_continuation.spice", r"rseg_continuation.spice:1: continuation "
                                r"line '\+ vss r1top gout vref' follows "
                                r"nothing"),
    ("rseg_no_l.spice",         r"rseg_no_l.spice:5: resistor X2 has no l"),
    ("rseg_garbled_l.spice",    r"rseg_garbled_l.spice:5: X2: l=1o is not "
                                r"a positive number"),
])
def test_unreadable_netlist(case, message):
    path = CASES / case
    with pytest.raises(SegmentError, match=message):
        compare(circuit(), read(path), str(path))


def test_no_resistor_in_netlist():
    text = ("* vref_res\n.subckt vref_res vss r1top gout vref\n"
            "X0 gout gout vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n"
            ".ends\n")
    with pytest.raises(SegmentError, match="case: has no resistor"):
        check(text)


def test_no_resistor_in_circuit():
    cell = Circuit("vref_res", ["vss", "gout"])
    cell.mos("mn", "nfet_01v8", d="gout", g="gout", s="vss", b="vss", w=1,
             l=1)
    with pytest.raises(SegmentError, match="circuit vref_res: has no "
                       "resistor"):
        compare(cell, clean(), "case")


def test_circuit_chain_must_end_on_ports():
    with pytest.raises(SegmentError, match=r"resistor r2 \(gout to vref\) "
                       r"ends on net vref, which is not a port"):
        compare(circuit(ports=("vss", "r1top", "gout")), clean(), "case")


def test_netlist_of_another_cell():
    with pytest.raises(SegmentError, match="case:2: the netlist is of "
                       "vref_core, the circuit is vref_res"):
        check(clean().replace("vref_res", "vref_core"))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_cli_exit_codes(tmp_path):
    passed = cli(SPEC, str(CASES / "rseg_clean.spice"))
    assert passed.returncode == 0, passed.stderr
    assert passed.stdout.splitlines()[-1] == \
        "resistor segments: PASS (3 resistors)"

    failed = cli(SPEC, str(CASES / "rseg_shorted.spice"))
    assert failed.returncode == 1, failed.stderr
    assert failed.stdout.splitlines()[-1] == \
        "resistor segments: FAIL (3 faults)"

    missing = cli(SPEC, str(tmp_path / "vref_res.spice"))
    assert missing.returncode == 2
    assert "vref_res.spice: cannot be read" in missing.stderr
    assert missing.stdout.splitlines()[-1] == \
        "resistor segments: FAIL (no comparison could be made)"

    unknown = cli("tests.test_resistor_segments:nothing",
                  str(CASES / "rseg_clean.spice"))
    assert unknown.returncode == 2
    assert "has no function nothing" in unknown.stderr
