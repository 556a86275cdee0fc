# ----------------------------------------------------------------------------
# test_benches.py: vref decks, start-up replicas and the restored xhigh body
# ----------------------------------------------------------------------------

import importlib.util
import json
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from blocks.vref import circuit
from daptile import measure, values
from daptile.netlist import milli_tokens

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "vref"
# the decks of the broken buffer loop have their own tests in test_loop.py
INJECTED = ("loop", "loop_seed", "step")
DECKS = sorted(path for path in BENCHES.glob("*.sp")
               if path.stem not in INJECTED)
SIZES = ROOT / "blocks" / "vref" / "sizes.json"
NETLISTS = [ROOT / "netlist" / "vref.spice",
            ROOT / "netlist" / "vref.sim.spice"]

COLUMNS = {
    "startup":       measure.STARTUP_COLUMNS,
    "temp":          measure.TEMP_COLUMNS,
    "temp_restored": measure.TEMP_COLUMNS,
    "line":          measure.LINE_COLUMNS,
    "sweep":         measure.SWEEP_COLUMNS,
    "noise":         measure.OP_COLUMNS,
    "psrr":          measure.OP_COLUMNS,
    "load":          measure.OP_COLUMNS,
}

# tables of a deck besides the transient ones, by file name
OTHER_TABLES = {
    "noise_spectrum.txt": measure.NOISE_COLUMNS,
}

# nets that the step ladder of each deck checks
GUARDED = {
    "startup":       measure.PROBED_NETS,
    "temp":          measure.GUARD_NETS,
    "temp_restored": measure.GUARD_NETS,
    "line":          measure.GUARD_NETS,
    "noise":         measure.PROBED_NETS,
    "psrr":          measure.PROBED_NETS,
    "load":          measure.PROBED_NETS,
}


def load_module(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load_restore():
    return load_module(BENCHES / "temp_restored.py")


def control_lines(text):
    inside, lines = False, []
    for line in text.splitlines():
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside:
            lines.append(line.strip())
    return lines


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_every_bench_has_a_deck():
    assert sorted(path.stem for path in DECKS) == sorted(COLUMNS)


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.stem)
def test_deck_parses(deck):
    text = deck.read_text()
    lines = text.splitlines()
    assert lines[0].startswith("* vref "), "the title line must come first"
    assert lines[-1].strip().lower() == ".end"
    assert milli_tokens(text) == []

    words = re.findall(r"[^\s=(),]+", text.lower())
    for banned in (".nodeset", ".ic", "uic"):
        assert banned not in words

    control = control_lines(text)
    assert "set num_threads=1" in control
    assert re.search(r"^xdut\s+vdd\s+0\s+vref\s+vref\s*$", text, re.MULTILINE)


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.stem)
def test_deck_writes_the_columns_that_measure_reads(deck):
    written = [line.split()[1:] for line in control_lines(deck.read_text())
               if line.startswith("wrdata")]
    assert written
    for table, *vectors in written:
        columns = OTHER_TABLES.get(table, COLUMNS[deck.stem])
        assert tuple(vectors) == columns[1:]


@pytest.mark.parametrize("bench", sorted(COLUMNS))
def test_every_table_holds_what_the_guard_reads(bench):
    guarded = (measure.GUARD_SUPPLY, measure.GUARD_RAIL) + measure.GUARD_NETS
    assert set(guarded) <= set(COLUMNS[bench])


@pytest.mark.parametrize("netlist", NETLISTS, ids=lambda path: path.name)
def test_probed_nets_are_nets_of_the_block(netlist):
    block = re.search(r"^\.subckt vref\s.*?^\.ends", netlist.read_text(),
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert block, f"{netlist.name} has no subcircuit vref"
    nets = {word for line in block.group(0).splitlines()[1:-1]
            for word in line.split()[1:] if "=" not in word}
    for probe in measure.PROBED_NETS[1:]:
        assert re.fullmatch(r"v\(xdut\.(\w+)\)", probe).group(1) in nets


@pytest.mark.parametrize("deck", ["temp", "temp_restored"])
def test_temperature_loop_is_the_measured_one(deck):
    control = control_lines((BENCHES / f"{deck}.sp").read_text())
    loop = next(line for line in control if line.startswith("foreach"))
    assert loop.split()[2:] == [f"{value:g}" for value in measure.TEMPERATURES]
    # a reset returns to the circuit's temperature, so temp follows it
    body = control[control.index(loop):]
    assert body.index("reset") < body.index("set temp=$temperature")


def test_line_loop_is_the_measured_one():
    control = control_lines((BENCHES / "line.sp").read_text())
    loop = next(line for line in control if line.startswith("foreach"))
    assert loop.split()[2:] == [f"{value:g}" for value in measure.LINE_SCALES]


# ----------------------------------------------------------------------------
# Start-up device replicas
# ----------------------------------------------------------------------------

def test_replica_sizes_equal_the_sizing_record():
    sizes = json.loads(SIZES.read_text())["startup"]
    text = (BENCHES / "startup.sp").read_text()
    for device in ("mnst", "mnst2"):
        line = re.search(rf"^x{device}\s.*$", text, re.MULTILINE)
        assert line, f"startup.sp has no replica x{device}"
        pairs = dict(re.findall(r"(\w+)=(\S+)", line.group(0)))
        assert float(pairs["w"]) == pytest.approx(sizes[device]["w_um"])
        assert float(pairs["l"]) == pytest.approx(sizes[device]["l_um"])


# ----------------------------------------------------------------------------
# Restored xhigh body coefficient
# ----------------------------------------------------------------------------

def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    return Path(pdk) / "sky130A" / "libs.tech" / "combined"


def test_kit_model_gives_the_length_shortening_and_coefficients():
    restore = load_restore()
    text = (kit_models() / "continuous" / "models_resistors.spice").read_text()
    model = restore.xhigh_model(text)
    assert model["dl"] == pytest.approx(0.0592)
    assert model["tc1"] == "-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs"
    assert float(model["tc2"]) == pytest.approx(2.7e-6)
    assert float(model["tnom"]) == 25


def test_every_xhigh_instance_is_scaled():
    restore = load_restore()
    netlist = "\n".join([
        ".subckt vref vdd vss vref",
        "XR1_0 r1top r1_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.8",
        "XR2_0 s1 gout vss sky130_fd_pr__res_xhigh_po_1p41",
        "+ L=12.5 mult=1",
        "XR3 a b vss sky130_fd_pr__res_xhigh_po w = 0.69 l = 3",
        "XRh a b vss sky130_fd_pr__res_high_po_0p35 l=4.8",
        "Xmn1 d1 ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=10",
        ".ends vref",
    ])
    restored, count = restore.restore_netlist(netlist)
    assert count == 3
    scaled = re.findall(r"l=\{restore_dl \+ \((\S+) - restore_dl\)"
                        r"\*restore_scale\}", restored)
    assert scaled == ["4.8", "12.5", "3"]
    assert "res_high_po_0p35 l=4.8" in restored
    assert "nfet_01v8 w=10 l=10" in restored


@pytest.mark.parametrize("netlist, message", [
    ("Xmn1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1", "no sky130_fd_pr__res"),
    ("XR1 a b vss sky130_fd_pr__res_xhigh_po_0p35", "0 l= values"),
    ("XR1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l={lr}", "not a plain"),
    ("XR1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=4.8 l=5", "2 l= values"),
])
def test_unreadable_netlist_fails(netlist, message):
    restore = load_restore()
    with pytest.raises(restore.RestoreError, match=message):
        restore.restore_netlist(netlist)


def test_model_text_without_the_body_fails():
    restore = load_restore()
    with pytest.raises(restore.RestoreError):
        restore.xhigh_model(".subckt sky130_fd_pr__res_xhigh_po r0 r1 sub\n"
                            "+ l=1 w=1\nr1 r0 r1 1k\n.ends\n")


def test_scaled_resistance_at_85_c_by_hand(tmp_path):
    restore = load_restore()
    header = tmp_path / "header.spice"
    header.write_text(f".lib {kit_models() / 'sky130.lib.spice'} tt\n")
    model = restore.find_model(str(header))
    restored, count = restore.restore_netlist(
        "XR1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=4.8\n")
    assert count == 1

    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\n")
    (tmp_path / "scaled.sp").write_text(
        "* one xhigh segment with its body coefficient restored at 85 C\n"
        f".include {header}\n"
        ".option method=gear reltol=1e-4\n"
        ".temp 85\n"
        + restore.parameters(model).replace(
            "restore_temp = 25", "restore_temp = 85")
        + "vforce a 0 1e-3\n"
        + restored
        + ".control\nop\nlet resistance = -1e-3/i(vforce)\n"
          "print resistance\n.endc\n.end\n")
    result = subprocess.run(
        ["ngspice", "-b", "scaled.sp"], cwd=tmp_path, capture_output=True,
        text=True, timeout=300,
        env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stdout + result.stderr
    printed = re.search(r"^resistance = (\S+)", result.stdout, re.MULTILINE)
    assert printed, result.stdout
    resistance = float(printed.group(1))

    # body: rs (l - dl) / weff scaled by 1 + tc1 dT + tc2 dT^2, with rs at
    # 2000 ohm/sq at tt and the effective width of the 0.35 um segment
    delta = 85 - 25
    tc1 = -1.47e-3 - 5e-7 * 2000
    scale = 1 + tc1 * delta + 2.7e-6 * delta ** 2
    width = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
    body = 2000 * (4.8 - 0.0592) * scale / width
    # heads: 188.2 / (weff + 1.41) each, on their own coefficients
    head = 188.2 / (width + 1.41) * (1 - 4.3e-4 * delta - 1.3e-5 * delta ** 2)
    assert resistance == pytest.approx(body + 2 * head, rel=1e-3)
    assert scale == pytest.approx(0.86152)


def restore_environment(tmp_path, monkeypatch, netlist):
    header = tmp_path / "header.spice"
    header.write_text(
        ".subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1\n"
        "+ w=1 l=1\n"
        ".param leff = {l-0.0592}\n"
        "rbody r0 r1 resbody r = {2000*leff}\n"
        ".model resbody r tc1 = -2.47e-3 tc2 = 2.7e-6 tnom = 25\n"
        ".ends sky130_fd_pr__res_xhigh_po\n")
    (tmp_path / "cells.spice").write_text(netlist)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))


def test_restore_command_fails_when_the_simulation_fails(
        tmp_path, monkeypatch, capsys):
    # the block's devices have no model here, so ngspice stops at once
    restore_environment(tmp_path, monkeypatch, "\n".join([
        ".subckt vref vdd vss vref",
        "XR1 vref vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=4.8",
        "Xmn1 vref vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=10",
        ".ends vref", ""]))
    assert load_restore().main() == 1
    assert "ngspice failed" in capsys.readouterr().err
    assert not list(tmp_path.glob("temp_*.txt"))


def test_restore_command_fails_without_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert load_restore().main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# False-state case
# ----------------------------------------------------------------------------

CASE = ROOT / "tests" / "cases" / "false_state_case.sp"
SIGNOFF_INIT = ROOT / "tests" / "fixtures" / "signoff.spiceinit"

# the case's netlist predates the buffer, so its tables lack the buffer nets
CASE_COLUMNS = tuple(name for name in measure.STARTUP_COLUMNS
                     if name not in measure.BUFFER_NETS)


def load_case():
    return load_module(ROOT / "tests" / "cases" / "false_state_case.py")


def test_false_state_case_is_the_output_of_its_generator():
    assert CASE.read_text() == load_case().deck(), \
        "run tests/cases/false_state_case.py after a change of the bench"


def test_false_state_case_runs_the_startup_bench():
    # the guard and the tables lose the buffer nets and nothing else
    buffer = {word for net in measure.BUFFER_NETS for word in (net, net[2:-1])}
    bench = [" ".join(word for word in line.split() if word not in buffer)
             if line.startswith(("foreach net", "wrdata")) else line
             for line in control_lines((BENCHES / "startup.sp").read_text())]
    assert control_lines(CASE.read_text()) == bench


def run_case(folder, text):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    (folder / "run.sp").write_text(text.replace("$PDK_ROOT", pdk))
    (folder / ".spiceinit").write_text(SIGNOFF_INIT.read_text())
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]
    (folder / measure.LOG).write_text(result.stdout + result.stderr)
    return result.stdout


def with_control(text, control):
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[:start] + control + text[end:]


def test_false_state_case_ends_in_the_true_state(tmp_path):
    # Mismatch sample 15 at tt ended its unloaded run with vref at 0.249 V
    # and 1.13 mA from the supply before the remedy; both runs must now end
    # in the operating window and pass the guard of the measure code.
    run_case(tmp_path, CASE.read_text())
    measure.check_log(tmp_path / measure.LOG)
    runs = []
    for name in ("startup_noload.txt", "startup_load.txt"):
        table = measure.read_transient(tmp_path / name, CASE_COLUMNS)
        measure.guard(tmp_path / name, table, [-1])
        assert 0.5 <= table["v(vref)"][-1] <= 1.0, name
        assert abs(table["i(vsup)"][-1]) < 10e-6, name
        runs.append(table)
    assert 0.5 <= measure.startup_figures(*runs)["vref_v"] <= 1.0


# ----------------------------------------------------------------------------
# Sweep false-point case
# ----------------------------------------------------------------------------

SWEEP_CASE = ROOT / "tests" / "cases" / "sweep_case.sp"
REMEDY = ("option trtol=1", "optran 0 0 0 5u 200u 0")


def load_sweep_case():
    return load_module(ROOT / "tests" / "cases" / "sweep_case.py")


def test_sweep_case_is_the_output_of_its_generator():
    assert SWEEP_CASE.read_text() == load_sweep_case().deck(), \
        "run tests/cases/sweep_case.py after a change of the bench"


def test_sweep_case_runs_the_sweep_bench():
    points = load_sweep_case().POINTS
    bench = [points if line.startswith("dc ") else line
             for line in control_lines((BENCHES / "sweep.sp").read_text())]
    assert control_lines(SWEEP_CASE.read_text()) == bench


def test_sweep_deck_runs_the_measured_levels_both_ways():
    control = control_lines((BENCHES / "sweep.sp").read_text())
    levels = [f"{level:g}" for level in measure.sweep_levels()]
    step = f"{measure.SWEEP_STEP_V:g}"
    sweeps = [line.split() for line in control if line.startswith("dc ")]
    assert sweeps == [["dc", "vsup", levels[0], levels[-1], step],
                      ["dc", "vsup", levels[-1], levels[0], f"-{step}"]]
    tables = [line.split()[1] for line in control if line.startswith("wrdata")]
    assert tables == [name for name, _ in measure.SWEEP_TABLES]
    first = next(index for index, line in enumerate(control)
                 if line.startswith("dc "))
    assert all(line in control[:first] for line in REMEDY)


def sweep_case_tables(folder):
    tables = []
    for name, _ in measure.SWEEP_TABLES:
        table = measure.read_table(folder / name, measure.SWEEP_COLUMNS)
        assert table["v(vdd)"] == pytest.approx([1.74, 1.75])
        tables.append((folder / name, table))
    return tables


def test_sweep_case_holds_the_true_state(tmp_path):
    run_case(tmp_path, SWEEP_CASE.read_text())
    measure.check_log(tmp_path / measure.LOG)
    for path, table in sweep_case_tables(tmp_path):
        measure.guard(path, table, nets=measure.PROBED_NETS)
        assert all(0.5 <= value <= 1.0 for value in table["v(vref)"])


def test_sweep_case_without_optran_lands_in_the_false_state(tmp_path):
    # the bench as it was before optran: the point at 1.74 V ended with vref
    # at 0.226 V and 294 uA from the supply
    text = SWEEP_CASE.read_text()
    for line in REMEDY:
        assert f"\n{line}\n" in text
        text = text.replace(f"\n{line}\n", "\n")
    run_case(tmp_path, text)
    for path, table in sweep_case_tables(tmp_path):
        with pytest.raises(measure.MeasureError,
                           match="i\\(vsup\\) is .* in row 1, beyond"):
            measure.guard(path, table, nets=measure.PROBED_NETS)


# ----------------------------------------------------------------------------
# Step ladder of the start-up transients
# ----------------------------------------------------------------------------

LADDER_DECKS = ["startup", "temp", "temp_restored", "line", "noise", "psrr",
                "load"]
LADDER_STEPS = ["5u", "1u", "0.2u"]


def ladders(text):
    """The control lines of each step ladder of a deck, from its foreach to
    the wrdata that follows it."""
    control = control_lines(text)
    starts = [index for index, line in enumerate(control)
              if line.startswith("foreach maxstep")]
    return [control[start:next(index for index in range(start, len(control))
                               if control[index].startswith("wrdata"))]
            for start in starts]


@pytest.mark.parametrize("deck", LADDER_DECKS)
def test_every_transient_is_in_a_step_ladder(deck):
    text = (BENCHES / f"{deck}.sp").read_text()
    control = control_lines(text)
    found = ladders(text)
    assert found
    assert sum(line.startswith("tran") for line in control) == len(found)
    assert sum(line.startswith("wrdata") and line.split()[1] not in
               OTHER_TABLES for line in control) == len(found)
    stop = measure.LOAD_RUN_S if deck == "load" else measure.RUN_S
    for ladder in found:
        assert ladder[0].split()[2:] == LADDER_STEPS
        body = ladder[ladder.index("reset"):]
        tran = next(line for line in body if line.startswith("tran "))
        words = tran.split()
        assert words[1] == "1u" and words[3:] == ["0", "$maxstep"]
        assert values.parse(words[2]) == pytest.approx(stop)
        assert body.index("option trtol=1") == body.index(tran) - 2
        assert body.index("option noopiter") == body.index(tran) - 1


@pytest.mark.parametrize("deck", LADDER_DECKS)
def test_ladder_checks_what_measure_guards(deck):
    number = r"([-+0-9.eE]+)"
    for ladder in ladders((BENCHES / f"{deck}.sp").read_text()):
        text = "\n".join(ladder)
        nets = next(line for line in ladder if line.startswith("foreach net"))
        assert tuple(f"v({net})" for net in nets.split()[2:]) == \
            GUARDED[deck]
        supply = re.search(rf"^let void = abs\(i\(vsup\)\[last\]\) gt "
                           rf"{number}$", text, re.MULTILINE)
        high = re.search(rf"^let high = v\(vdd\)\[last\] \+ {number}$",
                         text, re.MULTILINE)
        low = re.search(rf"^let void = void or \(v\(\$net\)\[last\] gt high\) "
                        rf"or \(v\(\$net\)\[last\] lt {number}\)$", text,
                        re.MULTILINE)
        assert supply and high and low
        assert float(supply.group(1)) == pytest.approx(measure.GUARD_SUPPLY_A)
        assert float(high.group(1)) == pytest.approx(measure.GUARD_MARGIN_V)
        assert float(low.group(1)) == pytest.approx(-measure.GUARD_MARGIN_V)


def test_ladder_check_finds_the_false_state_of_the_case(tmp_path):
    # the unloaded run as the bench ran it before the remedy, then the
    # ladder's check of the end state
    ladder = ladders(CASE.read_text())[0]
    check = ladder[ladder.index("let last = length(time) - 1"):
                   ladder.index("if void")]
    control = "\n".join([".control", "set num_threads=1", "tran 1u 1e-3",
                         *check, "print void", ".endc"])
    output = run_case(tmp_path, with_control(CASE.read_text(), control))
    assert re.search(r"^void\s*=\s*1\.0", output, re.MULTILINE), output[-2000:]


def test_ladder_tries_every_step_and_writes_the_last(tmp_path):
    # With a margin that the true state breaks, every attempt is void: the
    # ladder runs all three steps and the table holds the last, short runs.
    text = CASE.read_text().replace("tran 1u 1e-3 0 $maxstep",
                                    "tran 1u 40u 0 $maxstep")
    text = text.replace("let high = v(vdd)[last] + 0.5", "let high = 0.1")
    output = run_case(tmp_path, text)
    notes = re.findall(r"^note: the (\w+) run ended in the false state with "
                       r"a maximum step of (\S+)$", output, re.MULTILINE)
    assert notes == [(run, step) for run in ("unloaded", "loaded")
                     for step in LADDER_STEPS]
    table = measure.read_table(tmp_path / "startup_load.txt", CASE_COLUMNS)
    assert table["time"][-1] == pytest.approx(40e-6)


# ----------------------------------------------------------------------------
# Operating-point benches: noise, psrr, load
# ----------------------------------------------------------------------------

POINT_DECKS = ["noise", "psrr"]
BOLTZMANN = 1.38064852e-23


def load_noise_maker():
    return load_module(BENCHES / "make_noise.py")


def test_noise_deck_is_the_output_of_its_generator():
    assert (BENCHES / "noise.sp").read_text() == \
        load_noise_maker().deck_text(), \
        "benches/vref/noise.sp is stale: run benches/vref/make_noise.py"


def test_benches_guard_every_probed_net_of_the_block():
    probed = [re.fullmatch(r"v\(xdut\.(\w+)\)", net).group(1)
              for net in measure.PROBED_NETS[1:]]
    assert sorted(probed) == sorted(circuit.PROBES)


def test_noise_replicas_have_the_sizes_of_the_record():
    sizes = json.loads(SIZES.read_text())["resistor"]
    text = (BENCHES / "noise.sp").read_text()
    for name, count in (("rone", sizes["r1_segments"]),
                        ("rtwo", sizes["r2_fixed_segments"] + sizes["code"])):
        segments = re.findall(rf"^x{name}_\d+ .*$", text, re.MULTILINE)
        assert len(segments) == count
        for line in segments:
            assert line.split()[4] == "sky130_fd_pr__res_xhigh_po_0p35"
            assert float(line.split("l=")[1]) == \
                pytest.approx(sizes["segment_l_um"])
    whole = sizes["r2_fixed_segments"] + sizes["trim_segments"]
    carrying = sizes["r2_fixed_segments"] + sizes["code"]
    assert f"*{whole}/{carrying}" in text


def test_noise_is_integrated_over_the_measured_band():
    control = control_lines((BENCHES / "noise.sp").read_text())
    analysis = next(line for line in control if line.startswith("noise "))
    low, high = measure.NOISE_BAND_HZ
    assert analysis.split()[-2:] == [f"{low:g}", f"{high / 1e3:g}k"]


def test_psrr_is_read_at_the_measured_frequency():
    control = control_lines((BENCHES / "psrr.sp").read_text())
    analysis = next(line for line in control if line.startswith("ac "))
    assert analysis.split()[1:] == ["lin", "1", f"{measure.PSRR_HZ:g}",
                                    f"{measure.PSRR_HZ:g}"]


def test_load_steps_are_the_measured_ones():
    text = (BENCHES / "load.sp").read_text()
    source = re.search(r"^iload vref 0 pwl\((.*)\)$", text, re.MULTILINE)
    assert source, "load.sp has no pwl load on vref"
    words = source.group(1).split()
    corners = [(float(values.parse(time)), float(values.parse(current)))
               for time, current in zip(words[::2], words[1::2])]
    # each step holds its current up to the time that measure reads it
    for current, end in measure.LOAD_STEPS:
        held = [at for at, value in corners
                if value == pytest.approx(current, abs=1e-15)]
        assert max(held) == pytest.approx(end)
        assert max(held) - min(held) >= measure.LOAD_SETTLE_S
    assert corners[-1][0] == pytest.approx(measure.LOAD_RUN_S)


@pytest.mark.parametrize("deck", POINT_DECKS)
def test_operating_point_is_at_the_corner_supply(deck):
    # without a DC value, op would take the ramp's value at 0 s
    text = (BENCHES / f"{deck}.sp").read_text()
    supply = re.search(r"^vsup\s.*$", text, re.MULTILINE).group(0)
    assert re.search(r"\sdc \{vdd\}\s", supply)
    assert "pwl(0 0 10u {vdd})" in supply


@pytest.mark.parametrize("deck", POINT_DECKS)
def test_operating_point_prints_what_measure_reads(deck):
    control = control_lines((BENCHES / f"{deck}.sp").read_text())
    printed = [line for line in control if line.startswith("print ")]
    state = [line.split(">")[0].split()[1:] for line in printed
             if line.split()[1] == "v(vref)"]
    assert state
    extra = {"noise": list(measure.NOISE_RESISTORS), "psrr": []}[deck]
    for names in state:
        assert names == list(measure.OP_NAMES) + extra
    # the transient comes first, and every analysis after it is an op or
    # reads the op
    first = next(index for index, line in enumerate(control)
                 if line == "op" or line.startswith(("noise ", "ac ")))
    assert first > max(index for index, line in enumerate(control)
                       if line.startswith("tran"))


def test_added_noise_of_a_string_is_its_thermal_noise(tmp_path):
    # One R1 string at the core current through the construction of the
    # noise bench, the resistance read from a replica as the bench reads it.
    maker = load_noise_maker()
    count, length = 24, 4.925
    string = [f"s_{index}" for index in range(count)]
    replica = [f"rone_{index}" for index in range(count)]
    header = tmp_path / "header.spice"
    header.write_text(f".lib {kit_models() / 'sky130.lib.spice'} tt\n")
    deck = "\n".join([
        "* one xhigh string with the added body noise of the noise bench",
        f".include {header}",
        ".option method=gear reltol=1e-4",
        "ibias 0 s_0 dc 80n ac 1",
        *maker.chain("s", string + ["0"], length),
        *maker.added_noise("one", "s_0", "0"),
        "erone rone_top 0 s_0 0 1",
        "vrone rone_top rone_0 0",
        *maker.chain("rone", replica + ["0"], length),
        ".control",
        "set num_threads=1",
        "op",
        "let rone = v(s_0)/i(vrone)",
        "print rone",
        *maker.keep_noise("one", "rone"),
        *maker.set_noise("one"),
        "noise v(s_0) ibias dec 10 1 1k",
        "print onoise_total",
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "string.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(SIGNOFF_INIT.read_text())
    result = subprocess.run(
        ["ngspice", "-b", "string.sp"], cwd=tmp_path, capture_output=True,
        text=True, timeout=300,
        env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stdout + result.stderr
    assert not measure.LOG_FAILURE.search(result.stdout + result.stderr)
    printed = dict(re.findall(r"^(rone|onoise_total) = (\S+)$",
                              result.stdout, re.MULTILINE))
    assert set(printed) == {"rone", "onoise_total"}, result.stdout

    # body rs (l - dl) / weff at 2000 ohm/sq at tt, heads 188.2 / (weff +
    # 1.41) each, as in the restored temperature test
    width = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
    body = 2000 * (length - 0.0592) / width
    head = 188.2 / (width + 1.41)
    resistance = count * (body + 2 * head)
    assert float(printed["rone"]) == pytest.approx(resistance, rel=1e-3)

    # The heads are plain resistors whose noise ngspice keeps, so they count
    # twice: 0.3 % over sqrt(4kTR) for this string.
    band = 1e3 - 1
    four_kt = 4 * BOLTZMANN * (27 + 273.15)
    thermal = math.sqrt(four_kt * resistance * band)
    heads_twice = math.sqrt(four_kt * (resistance + count * 2 * head) * band)
    noise = float(printed["onoise_total"])
    assert noise == pytest.approx(heads_twice, rel=1e-3)
    assert noise == pytest.approx(thermal, rel=5e-3)


def test_noise_deck_prints_the_added_values_that_measure_checks():
    control = control_lines((BENCHES / "noise.sp").read_text())
    printed = next(line for line in control if "noise_added.txt" in line)
    names = [name for pair in measure.NOISE_ADDED.values() for name in pair]
    assert printed.split(">")[0].split()[1:] == names
    # the pairs are set before the op, so that the noise analysis solves
    # the circuit whose operating point is checked
    alters = [index for index, line in enumerate(control)
              if line.startswith("alter ")]
    assert len(alters) == 4
    assert max(alters) < control.index("op") < control.index(printed)
    assert control.index(printed) < next(
        index for index, line in enumerate(control)
        if line.startswith("noise "))
