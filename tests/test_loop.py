# ----------------------------------------------------------------------------
# test_loop.py: broken buffer loop, loop gain and phase margin
# ----------------------------------------------------------------------------

import cmath
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from daptile import loopgain, measure
from daptile.netlist import milli_tokens

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "vref"
CASES = ROOT / "tests" / "cases"
SIZES = json.loads((ROOT / "blocks" / "vref" / "sizes.json").read_text())
NETLISTS = [ROOT / "netlist" / "vref.spice",
            ROOT / "netlist" / "vref.sim.spice"]
SIGNOFF_INIT = ROOT / "tests" / "fixtures" / "signoff.spiceinit"
DECKS = ["loop", "loop_seed", "step"]


def load_bench():
    # the bench imports temp_restored as a module of its own folder
    if str(BENCHES) not in sys.path:
        sys.path.insert(0, str(BENCHES))
    spec = importlib.util.spec_from_file_location("loop", BENCHES / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def control_lines(text):
    inside, lines = False, []
    for line in text.splitlines():
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside and line.strip():
            lines.append(line.strip())
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def phase_limit(limit):
    limits = tomllib.loads((ROOT / "signoff" / "vref.limits.toml").read_text())
    row = next(spec for spec in limits["spec"] if spec["name"] == "phase")
    assert row["figure"] == "loop.pm_deg"
    return row[limit]


# ----------------------------------------------------------------------------
# Rendered runs
# ----------------------------------------------------------------------------

CASE_FILE = json.loads((CASES / "loop_cases.json").read_text())


def model_gain(frequency, gain_db, first_pole, second_pole, sign=1):
    """A loop gain of gain_db in magnitude at 1 Hz, with one or two poles."""
    scale = 10 ** (gain_db / 20) * abs(1 + 1j / first_pole)
    value = scale / (1 + 1j * frequency / first_pole)
    if second_pole is not None:
        value /= 1 + 1j * frequency / second_pole
    return sign * value


def second_pole_for(margin, gain_db, first_pole):
    """The second pole that gives the two-pole loop gain its margin."""
    def margin_of(second_pole):
        low, high = 1.0, 1e12
        for _ in range(200):
            middle = math.sqrt(low * high)
            if abs(model_gain(middle, gain_db, first_pole, second_pole)) > 1:
                low = middle
            else:
                high = middle
        value = model_gain(low, gain_db, first_pole, second_pole)
        return 180 + math.degrees(cmath.phase(value))

    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if margin_of(middle) < margin:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def injections(gain, frequency):
    """v(vrefv), v(fbv) and i(vinji) of a block whose loop gain is gain,
    with an output-to-gate impedance ratio that rises with frequency."""
    ratio = 1j * frequency / CASE_FILE["output_to_gate_pole_hz"]
    forward = gain * (1 + ratio)
    voltage = forward + ratio
    current = (1 + forward) / ratio
    fb = 1 / (1 + voltage)
    return fb - 1, fb, current / (1 + current)


def frequencies():
    start, stop, per_decade = loopgain.SWEEP
    count = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def write_table(path, columns, rows):
    lines = ["".join(f"{name:<18}" for name in columns)]
    lines += ["".join(f"{value: .10e}  " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def op_row(load, point):
    base = point["vref"] + point["vref_per_load_v_per_a"] * load
    row = [load]
    for _ in ("v", "i"):
        row += [point["vdd"], point["supply_a"], base, base]
        row += [point["nets"][net] for net in loopgain.NETS]
    return row


def render(folder, name):
    """Write the tables and logs of a loop run of a case, and return the
    margin of each analysis."""
    folder.mkdir(parents=True, exist_ok=True)
    point = CASE_FILE["operating_point"]
    case = CASE_FILE["cases"][name]
    (folder / measure.LOG).write_text("Note: Simulation executed\n")
    (folder / loopgain.SEED_LOG).write_text("Note: Simulation executed\n")
    seed = op_row(0.0, point)[1:len(loopgain.SEED_COLUMNS)]
    write_table(folder / loopgain.SEED_TABLE, loopgain.SEED_COLUMNS,
                [[0.0] + seed, [measure.RUN_S / 2] + seed, [measure.RUN_S] + seed])

    sweep = frequencies()
    margins = {}
    for state in loopgain.STATES:
        for load, current in loopgain.LOADS.items():
            key = f"{state}_{load}"
            values = dict(CASE_FILE["default"], **case.get(key, {}))
            first = values["first_pole_hz"]
            second = None
            if values["margin_deg"] is not None:
                second = second_pole_for(values["margin_deg"],
                                         values["gain_db"], first)
            gain = [model_gain(frequency, values["gain_db"], first, second,
                               values.get("sign", 1)) for frequency in sweep]
            rows = []
            for frequency, value in zip(sweep, gain):
                vref, fb, share = injections(value, frequency)
                rows.append([frequency, vref.real, vref.imag, fb.real,
                             fb.imag, share.real, share.imag])
            write_table(folder / f"ac_{key}.txt", loopgain.AC_COLUMNS, rows)
            write_table(folder / f"op_{key}.txt", loopgain.OP_COLUMNS,
                        [op_row(current, point)])
            margins[key] = values["margin_deg"]
    return margins


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# ----------------------------------------------------------------------------
# Loop gain and margins
# ----------------------------------------------------------------------------

def test_two_injections_give_the_loop_gain_of_a_loaded_gate():
    # A forward gain A into an output impedance Zo that drives the gate
    # impedance Zg has the loop gain A Zg / (Zg + Zo), which neither
    # injection alone gives.
    for forward, ratio in [(1e4, 1e-3), (3 - 4j, 0.5 + 2j), (-2j, 10)]:
        fb = 1 / (1 + forward + ratio)
        share = (1 + forward) / ratio / (1 + (1 + forward) / ratio)
        gain = loopgain.loop_gain([fb - 1], [fb], [share])[0]
        assert gain == pytest.approx(forward / (1 + ratio), rel=1e-9)


def test_typical_case_gives_its_margin(tmp_path):
    render(tmp_path, "typical")
    assert loopgain.loop(str(tmp_path))["pm_deg"] == pytest.approx(70, abs=0.05)


@pytest.mark.parametrize("case, margin", [("under_limit", 44.8),
                                          ("over_limit", 45.2)])
def test_margin_just_past_the_limit(tmp_path, case, margin):
    render(tmp_path, case)
    figure = loopgain.loop(str(tmp_path))["pm_deg"]
    assert figure == pytest.approx(margin, abs=0.05)
    assert (figure >= phase_limit("min")) == (margin > 45)


def test_gain_just_under_40_db_fails(tmp_path):
    render(tmp_path, "under_gain")
    with pytest.raises(measure.MeasureError, match=r"asrun at 0A: loop gain "
                       r"39\.9 dB at 1 Hz, under 40 dB"):
        loopgain.loop(str(tmp_path))


def test_gain_just_over_40_db_passes(tmp_path):
    render(tmp_path, "over_gain")
    assert loopgain.loop(str(tmp_path))["pm_deg"] == pytest.approx(70, abs=0.05)


@pytest.mark.parametrize("case", ["least_first", "least_last"])
def test_least_of_unequal_margins_is_taken(tmp_path, case, capsys):
    margins = render(tmp_path, case)
    assert loopgain.loop(str(tmp_path))["pm_deg"] == pytest.approx(52, abs=0.05)
    least = min(margins, key=margins.get)
    state, load = least.split("_")
    assert f"least margin: {state} at {load}A" in capsys.readouterr().out


def test_least_crossing_in_either_order():
    found = [(1e4, True, 63.0), (2e5, False, 80.0), (9e5, True, 41.5)]
    assert loopgain.least_margin(found)[2] == 41.5
    assert loopgain.least_margin(found[::-1])[2] == 41.5
    with pytest.raises(measure.MeasureError):
        loopgain.least_margin([])


def test_no_crossing_fails(tmp_path):
    render(tmp_path, "no_crossing")
    with pytest.raises(measure.MeasureError, match=r"restored at -100nA: no "
                       r"unity crossing up to 1e\+08 Hz"):
        loopgain.loop(str(tmp_path))


def test_positive_feedback_fails(tmp_path):
    render(tmp_path, "positive_feedback")
    with pytest.raises(measure.MeasureError, match="not negative feedback"):
        loopgain.loop(str(tmp_path))


def recross_table(tmp_path):
    lines = (CASES / "loop_recross.txt").read_text().splitlines()
    assert lines[0].startswith("* generated by ngspice")
    assert "tests/cases/loop_recross.sp" in lines[0]
    path = tmp_path / "ac.txt"
    path.write_text("\n".join(lines[1:]) + "\n")
    return loopgain.read_ac(str(path))


def test_recrossing_case_of_the_review_fails(tmp_path):
    # the stand-in buffer of design review finding 26, which oscillates
    frequency, vref, fb, current = recross_table(tmp_path)
    gain = loopgain.loop_gain(vref, fb, current)
    found = loopgain.crossings(frequency, gain)
    assert [falling for _, falling, _ in found] == [True, False, True]
    assert found[0][2] == pytest.approx(110.6, abs=0.1)
    assert found[-1][2] == pytest.approx(-25.2, abs=0.1)
    assert found[-1][0] == pytest.approx(249e3, rel=0.01)
    with pytest.raises(measure.MeasureError, match="returns above unity"):
        loopgain.margins(frequency, gain, "recross")


def test_recrossing_case_is_the_output_of_its_deck(tmp_path):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    (tmp_path / "loop_recross.sp").write_text(
        (CASES / "loop_recross.sp").read_text())
    (tmp_path / ".spiceinit").write_text(SIGNOFF_INIT.read_text())
    result = subprocess.run(
        ["ngspice", "-b", "loop_recross.sp"], cwd=tmp_path,
        capture_output=True, text=True, timeout=300,
        env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr[-2000:]
    assert not measure.LOG_FAILURE.search(result.stdout + result.stderr)
    committed = (CASES / "loop_recross.txt").read_text().splitlines()[1:]
    rerun = (tmp_path / "loop_recross.txt").read_text().splitlines()
    assert committed[0].split() == rerun[0].split()
    assert len(committed) == len(rerun)
    for old, new in zip(committed[1:], rerun[1:]):
        assert [float(field) for field in new.split()] == pytest.approx(
            [float(field) for field in old.split()], rel=1e-6, abs=1e-15)


def test_recrossing_case_deck_sweeps_as_the_bench():
    deck = (CASES / "loop_recross.sp").read_text()
    bench = (BENCHES / "loop.sp").read_text()
    sweep = [line for line in control_lines(deck) if line.startswith("ac ")]
    assert sweep == [line for line in control_lines(bench)
                     if line.startswith("ac ")]


# ----------------------------------------------------------------------------
# Operating points and inputs
# ----------------------------------------------------------------------------

def op_path(folder, key="restored_100n"):
    return folder / f"op_{key}.txt"


def replace_field(path, column, value):
    lines = path.read_text().splitlines()
    columns = lines[0].split()
    fields = lines[1].split()
    fields[columns.index(column)] = f"{value:.10e}"
    path.write_text(lines[0] + "\n" + "  ".join(fields) + "\n")


def replace_last(path, column, value):
    """Change one field of the last row of a transient table."""
    lines = path.read_text().splitlines()
    columns = lines[0].split()
    fields = lines[-1].split()
    fields[columns.index(column)] = f"{value:.10e}"
    path.write_text("\n".join(lines[:-1] + ["  ".join(fields)]) + "\n")


@pytest.mark.parametrize("column, value, message", [
    ("i(vsupv)", -12e-6, "beyond 1e-05 A"),
    ("i(vsupi)", 11e-6, "beyond 1e-05 A"),
    ("v(xv.r1top)", 2.4, "outside -0.5 to 2.3 V"),
    ("v(xi.nst)", -0.6, "outside -0.5 to 2.3 V"),
    ("v(vrefv)", 0.45, "outside"),
    ("v(xi.out1)", 0.93, "in different states"),
    ("load", 0.0, "not 1e-07 A"),
])
def test_operating_point_out_of_bounds_fails(tmp_path, column, value, message):
    render(tmp_path, "typical")
    replace_field(op_path(tmp_path), column, value)
    with pytest.raises(measure.MeasureError, match=message):
        loopgain.loop(str(tmp_path))


def test_load_that_moves_vref_over_1_percent_fails(tmp_path):
    render(tmp_path, "typical")
    shifted = CASE_FILE["operating_point"]["vref"] * 1.011
    for column in ("v(vrefv)", "v(fbv)", "v(vrefi)", "v(fbi)"):
        replace_field(op_path(tmp_path), column, shifted)
    with pytest.raises(measure.MeasureError, match="more than 1% from"):
        loopgain.loop(str(tmp_path))


def test_unloaded_point_off_its_seed_fails(tmp_path):
    render(tmp_path, "typical")
    replace_last(tmp_path / loopgain.SEED_TABLE, "v(xs.pg)", 0.95)
    with pytest.raises(measure.MeasureError, match="seed operating point"):
        loopgain.loop(str(tmp_path))


def test_seed_in_the_false_state_fails(tmp_path):
    render(tmp_path, "typical")
    replace_last(tmp_path / loopgain.SEED_TABLE, "i(vsup)", -1.1e-3)
    with pytest.raises(measure.MeasureError, match="beyond 1e-05 A"):
        loopgain.loop(str(tmp_path))


def test_seed_transient_cut_short_fails(tmp_path):
    render(tmp_path, "typical")
    lines = (tmp_path / loopgain.SEED_TABLE).read_text().splitlines()
    (tmp_path / loopgain.SEED_TABLE).write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(measure.MeasureError, match="not at 0.001 s"):
        loopgain.loop(str(tmp_path))


def garble(folder, how):
    ac = folder / "ac_asrun_0.txt"
    if how == "missing ac":
        ac.unlink()
    elif how == "missing op":
        op_path(folder, "asrun_-100n").unlink()
    elif how == "missing seed":
        (folder / loopgain.SEED_TABLE).unlink()
    elif how == "missing log":
        (folder / measure.LOG).unlink()
    elif how == "error in log":
        (folder / measure.LOG).write_text("Error: no such vector v(xv.cz)\n")
    elif how == "fallback in log":
        (folder / measure.LOG).write_text("Note: Transient op started\n"
                                          "Note: Transient op finished "
                                          "successfully\n")
    elif how == "error in seed log":
        (folder / loopgain.SEED_LOG).write_text("doAnalyses: TRAN:  Timestep too small\n")
    elif how == "empty ac":
        ac.write_text("")
    elif how == "word in ac":
        lines = ac.read_text().splitlines()
        lines[40] = lines[40].replace(lines[40].split()[3], "nan")
        ac.write_text("\n".join(lines) + "\n")
    elif how == "short row":
        lines = ac.read_text().splitlines()
        lines[12] = " ".join(lines[12].split()[:-1])
        ac.write_text("\n".join(lines) + "\n")
    elif how == "cut sweep":
        lines = ac.read_text().splitlines()
        ac.write_text("\n".join(lines[:-30]) + "\n")
    elif how == "renamed column":
        edit(ac, "i(vinji)", "i(vinjv)")
    elif how == "two op rows":
        lines = op_path(folder).read_text().splitlines()
        op_path(folder).write_text("\n".join(lines + lines[1:]) + "\n")


GARBLED = {
    "missing ac":        "cannot be read",
    "missing op":        "cannot be read",
    "missing seed":      "cannot be read",
    "missing log":       "cannot be read",
    "error in log":      "ngspice failed",
    "fallback in log":   "took the end of a transient",
    "error in seed log": "ngspice failed",
    "empty ac":          "is empty",
    "word in ac":        "is not finite",
    "short row":         "6 fields, expected 7",
    "cut sweep":         "291 frequencies",
    "renamed column":    "expected",
    "two op rows":       "not one operating point",
}


@pytest.mark.parametrize("how", GARBLED)
def test_missing_or_garbled_input_fails(tmp_path, how):
    render(tmp_path, "typical")
    garble(tmp_path, how)
    with pytest.raises(measure.MeasureError, match=GARBLED[how]):
        loopgain.loop(str(tmp_path))


def test_measure_prints_the_figure_and_fails_loudly(tmp_path, capsys):
    render(tmp_path, "typical")
    assert measure.main(["loop", str(tmp_path)]) == 0
    printed = [line for line in capsys.readouterr().out.splitlines()
               if "=" in line]
    assert len(printed) == 1
    assert re.fullmatch(r"pm_deg = 70\.\d+|pm_deg = 69\.9\d+", printed[0])

    garble(tmp_path, "cut sweep")
    assert measure.main(["loop", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "pm_deg" not in captured.out
    assert captured.err.startswith("error: ")


def test_measure_command_catches_the_loop_error(tmp_path):
    # run as signoff runs it, so that its MeasureError is the one raised
    render(tmp_path, "no_crossing")
    result = subprocess.run(
        [sys.executable, "-m", "daptile.measure", "loop", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "no unity crossing" in result.stderr
    assert "Traceback" not in result.stderr


# ----------------------------------------------------------------------------
# Step comparison
# ----------------------------------------------------------------------------

def test_second_order_relation():
    for damping in (0.2, 0.5, 0.7071, 1.0, 3.0):
        margin = loopgain.margin_of_damping(damping)
        assert loopgain.damping_of_margin(margin) == pytest.approx(damping,
                                                                    rel=1e-6)
    # 45 deg is a damping of 0.42 and an overshoot of 23 %
    damping = loopgain.damping_of_margin(45)
    assert damping == pytest.approx(0.42, abs=0.005)
    assert loopgain.overshoot_of_damping(damping) == pytest.approx(0.23,
                                                                   abs=0.01)
    assert loopgain.overshoot_of_damping(1.2) == 0


def second_order_step(damping, natural_hz, rise=True):
    omega = 2 * math.pi * natural_hz
    damped = omega * math.sqrt(1 - damping ** 2)
    time, values = [], []
    step = loopgain.STEP_STOP_S / 20000
    for index in range(20001):
        moment = index * step
        elapsed = moment - loopgain.STEP_AT_S
        value = 0.7
        if elapsed > 0:
            response = 1 - math.exp(-damping * omega * elapsed) * (
                math.cos(damped * elapsed) + damping * omega / damped
                * math.sin(damped * elapsed))
            value += (1 if rise else -1) * loopgain.STEP_V * response
        time.append(moment)
        values.append(value)
    return time, values


def scanned_rise(damping, natural_hz):
    omega = 2 * math.pi * natural_hz
    damped = omega * math.sqrt(1 - damping ** 2)
    found = {}
    for index in range(1, 10 ** 6):
        moment = index * 1e-12 * 1e6 / natural_hz
        response = 1 - math.exp(-damping * omega * moment) * (
            math.cos(damped * moment) + damping * omega / damped
            * math.sin(damped * moment))
        for share in (0.1, 0.9):
            if response >= share and share not in found:
                found[share] = moment
        if len(found) == 2:
            return found[0.9] - found[0.1]


@pytest.mark.parametrize("rise", [True, False])
def test_step_response_of_a_second_order_loop(rise):
    time, values = second_order_step(0.4, 100e3, rise)
    overshoot, rise_time = loopgain.step_response(time, values)
    assert overshoot == pytest.approx(
        loopgain.overshoot_of_damping(0.4), abs=0.002)
    assert rise_time == pytest.approx(scanned_rise(0.4, 100e3), rel=0.01)


def test_rise_of_the_two_pole_loop():
    damping = 0.5
    crossing = 10e3 * math.sqrt(math.sqrt(1 + 4 * damping ** 4)
                                - 2 * damping ** 2)
    margin = loopgain.margin_of_damping(damping)
    assert loopgain.rise_of_loop(margin, crossing) == pytest.approx(
        scanned_rise(damping, 10e3), rel=1e-3)
    # the limit of one pole at the crossing
    assert loopgain.rise_of_loop(90, 10e3) == pytest.approx(
        math.log(9) / (2 * math.pi * 10e3))
    assert loopgain.rise_of_loop(89.9, 10e3) == pytest.approx(
        math.log(9) / (2 * math.pi * 10e3), rel=0.01)


def test_step_that_does_not_move_vref_fails():
    time = [index * 1e-7 for index in range(1051)]
    with pytest.raises(measure.MeasureError, match="moved 0.000 mV"):
        loopgain.step_response(time, [0.7] * len(time))


def write_step(folder, state, time, values):
    nets = [CASE_FILE["operating_point"]["nets"][net] for net in loopgain.NETS]
    rows = [[moment, value, value - loopgain.STEP_V * (moment >
                                                       loopgain.STEP_AT_S),
             -1e-6, 1.8, *nets] for moment, value in zip(time, values)]
    write_table(folder / f"step_{state}.txt", loopgain.STEP_COLUMNS, rows)


def closed_loop():
    """Damping ratio and natural frequency of the closed typical loop."""
    values = CASE_FILE["default"]
    first = values["first_pole_hz"]
    second = second_pole_for(values["margin_deg"], values["gain_db"], first)
    gain = 10 ** (values["gain_db"] / 20) * abs(1 + 1j / first)
    natural = math.sqrt((1 + gain) * first * second)
    return (first + second) / (2 * natural), natural


@pytest.mark.parametrize("factor, agrees", [(1, True), (2, False),
                                            (0.5, False)])
def test_step_check_shows_a_factor_of_two(tmp_path, factor, agrees):
    # the closed typical loop steps as its two poles give; a step of twice
    # or half that speed must not agree with the loop gain
    render(tmp_path, "typical")
    (tmp_path / loopgain.STEP_LOG).write_text("Note: Simulation executed\n")
    damping, natural = closed_loop()
    for state in loopgain.STATES:
        write_step(tmp_path, state,
                   *second_order_step(damping, natural * factor))
    if agrees:
        figures = loopgain.step(str(tmp_path))
        assert figures["overshoot_asrun_pct"] == pytest.approx(
            figures["overshoot_of_pm_asrun_pct"], abs=0.5)
        assert figures["rise_asrun_us"] == pytest.approx(
            figures["rise_of_loop_asrun_us"], rel=0.05)
    else:
        with pytest.raises(measure.MeasureError, match="rise time"):
            loopgain.step(str(tmp_path))


def test_step_that_ends_in_the_false_state_fails(tmp_path):
    render(tmp_path, "typical")
    (tmp_path / loopgain.STEP_LOG).write_text("Note: Simulation executed\n")
    damping, natural = closed_loop()
    for state in loopgain.STATES:
        write_step(tmp_path, state, *second_order_step(damping, natural))
    path = tmp_path / "step_asrun.txt"
    lines = path.read_text().splitlines()
    fields = lines[-1].split()
    fields[loopgain.STEP_COLUMNS.index("v(xdut.r1top)")] = "6.9e7"
    path.write_text("\n".join(lines[:-1] + ["  ".join(fields)]) + "\n")
    with pytest.raises(measure.MeasureError, match=r"v\(xdut.r1top\) is "
                       r"6.9e\+07 V at 0.000105 s"):
        loopgain.step(str(tmp_path))


def test_step_of_the_wrong_overshoot_fails(tmp_path):
    render(tmp_path, "typical")
    (tmp_path / loopgain.STEP_LOG).write_text("Note: Simulation executed\n")
    damping, natural = closed_loop()
    for state in loopgain.STATES:
        write_step(tmp_path, state, *second_order_step(damping / 2, natural))
    with pytest.raises(measure.MeasureError, match="overshoot"):
        loopgain.step(str(tmp_path))


# ----------------------------------------------------------------------------
# Broken loop
# ----------------------------------------------------------------------------

def pair():
    return SIZES["buffer"]["pair"], SIZES["buffer"]["units"]["pair"]


@pytest.mark.parametrize("netlist", NETLISTS, ids=lambda path: path.name)
def test_block_netlist_breaks_at_the_pair(netlist):
    bench = load_bench()
    body, moved = bench.broken_loop(netlist.read_text(), SIZES)
    assert moved == pair()[1]
    lines = body.splitlines()
    assert lines[0] == ".subckt vref_loop vdd vss vref fb"
    assert lines[-1] == ".ends vref_loop"
    gated = [line.split()[0] for line in lines if line.split()[2:3] == ["fb"]]
    assert gated == [f"Xmnin1_{index}" for index in range(moved)]
    assert not [line for line in lines
                if re.search(r"fet_01v8", line) and line.split()[2] == "vref"]
    assert len([line for line in lines if line.startswith("Xmpout_")
                and line.split()[1] == "vref"]) == 2
    # subcircuits are flattened with their path
    assert any(line.startswith("Xxcore_mn1_0 d1 ng vss vss")
               for line in lines)
    assert "xcc_cc_top" not in body and any(
        line.split()[1:3] == ["cz", "vref"] for line in lines)


def test_nested_instances_take_their_path():
    bench = load_bench()
    ports, lines = bench.flatten("\n".join([
        ".subckt leaf a b", "Xm1 a n b b sky130_fd_pr__nfet_01v8 w=1 l=1",
        "R1 n b 10", ".ends leaf",
        ".subckt mid p q", "xl p q leaf", "xm q p leaf", ".ends mid",
        ".subckt vref vdd vss vref", "xt vdd vref mid", ".ends vref", ""]))
    assert ports == ("vdd", "vss", "vref")
    assert lines == [
        "Xxt_xl_m1 vdd xt_xl_n vref vref sky130_fd_pr__nfet_01v8 w=1 l=1",
        "Rxt_xl_1 xt_xl_n vref 10",
        "Xxt_xm_m1 vref xt_xm_n vdd vdd sky130_fd_pr__nfet_01v8 w=1 l=1",
        "Rxt_xm_1 xt_xm_n vdd 10",
    ]


def extracted(width="10", length="5", multiplier=""):
    units = [f"X{index} n1 vref__{2 + index % 2} tail vss "
             f"sky130_fd_pr__nfet_01v8 ad=3.5 pd=20.7 as=3.5 ps=20.7 "
             f"w={width if index == 0 else 10} l={length if index == 0 else 5}"
             f"{multiplier if index == 0 else ''}"
             for index in range(6)]
    return "\n".join([
        "* vref, extracted by Magic",
        ".subckt vref vdd vss vref",
        *units,
        "X6 out1 vr tail vss sky130_fd_pr__nfet_01v8 w=10 l=5",
        "X7 vref out1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2",
        "X8 vref__9 vref_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=4",
        "Rw0 vref vref__2 12.5",
        "Rw1 vref__2 vref__3 8.25",
        "Cw0 vref__3 vss 1.5e-15",
        ".ends", ""])


def test_extracted_pieces_of_the_feedback_net_are_moved():
    bench = load_bench()
    body, moved = bench.broken_loop(extracted(), SIZES)
    assert moved == 6
    lines = body.splitlines()
    assert [line.split()[2] for line in lines[1:7]] == ["fb"] * 6
    assert "Rw1 vref__2 vref__3 8.25" in lines
    assert "X8 vref__9 vref_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=4" in lines


@pytest.mark.parametrize("netlist, message", [
    (extracted(width="9.9"), r"X0 \(sky130_fd_pr__nfet_01v8\) is 9\.9 um "
                             r"wide, and the sizing record gives the buffer "
                             r"pair 10 um"),
    (extracted(width="10u"), r"is 1e-05 um wide"),
    (extracted(length="4"), r"is 4 um long"),
    (extracted(multiplier=" m=2"), r"7 gates moved from vref, and the sizing "
                                   r"record gives 6 pair units"),
    (extracted(multiplier=" nf=2"), r"nf=2"),
])
def test_moved_gates_that_differ_from_the_record_fail(netlist, message):
    bench = load_bench()
    with pytest.raises(bench.LoopError, match=message):
        bench.broken_loop(netlist, SIZES)


def test_record_with_another_pair_fails():
    bench = load_bench()
    sizes = json.loads(json.dumps(SIZES))
    sizes["buffer"]["pair"]["w_um"] = 20.0
    with pytest.raises(bench.LoopError, match="10 um wide, and the sizing "
                       "record gives the buffer pair 20 um"):
        bench.broken_loop((ROOT / "netlist" / "vref.spice").read_text(), sizes)
    del sizes["buffer"]["units"]
    with pytest.raises(bench.LoopError, match="no buffer pair size"):
        bench.broken_loop((ROOT / "netlist" / "vref.spice").read_text(), sizes)


def test_other_gate_on_the_feedback_net_fails():
    bench = load_bench()
    netlist = extracted().replace(
        "X7 vref out1", "X7 vref out1 vdd vdd sky130_fd_pr__pfet_01v8 "
        "w=10 l=2\nX9 out1 vref__3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1"
        "\nX10 vref out1", 1)
    with pytest.raises(bench.LoopError, match="X9 .* is 1 um wide"):
        bench.broken_loop(netlist, SIZES)


@pytest.mark.parametrize("netlist, message", [
    (".subckt vref vdd vss vref\nR1 vref vss 1k\n", "has no .ends"),
    (".subckt vref vdd vss vref\nQ1 a b c npn\n.ends\n", "does not know"),
    (".subckt vref vdd vss vref\nR1 vref\n.ends\n", "too few fields"),
    ("R1 a b 1\n.subckt vref vdd vss vref\n.ends\n", "outside every"),
    (".subckt other a\n.ends\n", "no subcircuit vref"),
    (".subckt vref vdd vss\n.ends\n", "has ports vdd vss"),
    (".subckt c a b\n.ends\n.subckt vref vdd vss vref\nx1 vref c\n.ends\n",
     "1 nets for the 2 ports"),
    (".subckt c a b\n.ends\n.subckt vref vdd vss vref\nx1 vref vss c k=2\n"
     ".ends\n", "carries parameters"),
    (".subckt vref vdd vss vref\n.param k=2\n.ends\n", "does not know"),
    (".subckt vref vdd vss vref\nR1 fb vss 1\n.ends\n", "already has a net fb"),
    (".subckt vref vdd vss vref\nR1 vref vss 1\n.ends\n", "no MOS gate"),
    ("+ w=1\n", "follows nothing"),
])
def test_garbled_netlist_fails(netlist, message):
    bench = load_bench()
    with pytest.raises((bench.LoopError, bench.RestoreError), match=message):
        bench.broken_loop(netlist, SIZES)


def test_unreadable_sizing_record_fails(tmp_path):
    bench = load_bench()
    with pytest.raises(bench.LoopError, match="cannot be read"):
        bench.read_sizes(str(tmp_path / "sizes.json"))
    (tmp_path / "sizes.json").write_text("{\"buffer\": ")
    with pytest.raises(bench.LoopError, match="is not JSON"):
        bench.read_sizes(str(tmp_path / "sizes.json"))


def test_bench_fails_without_its_environment(monkeypatch, capsys):
    bench = load_bench()
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_TEMP" in capsys.readouterr().err


def test_nodesets_come_only_from_a_guarded_seed(tmp_path):
    bench = load_bench()
    render(tmp_path, "typical")
    bench.write_nodesets(str(tmp_path))
    lines = (tmp_path / bench.NODESETS).read_text().splitlines()
    assert lines[0].startswith("* generated by benches/vref/loop.py")
    assert len(lines) == 1 + 2 * (2 + len(loopgain.NETS))
    assert ".nodeset v(xi.pg)=0.92224" in lines

    replace_last(tmp_path / loopgain.SEED_TABLE, "v(xs.vr)", 2.5)
    with pytest.raises(measure.MeasureError, match="outside"):
        bench.write_nodesets(str(tmp_path))


def test_bench_fails_when_the_simulation_fails(tmp_path, monkeypatch, capsys):
    # the header holds no device models, so ngspice stops at once
    bench = load_bench()
    header = tmp_path / "header.spice"
    header.write_text(
        ".subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1\n"
        "+ w=1 l=1\n"
        ".param leff = {l-0.0592}\n"
        "rbody r0 r1 resbody r = {2000*leff}\n"
        ".model resbody r tc1 = -2.47e-3 tc2 = 2.7e-6 tnom = 25\n"
        ".ends sky130_fd_pr__res_xhigh_po\n"
        ".param vdd=1.8 cload=1p\n")
    (tmp_path / "cells.spice").write_text(extracted().replace(
        "Rw0", "XR1 vr vss vss sky130_fd_pr__res_xhigh_po_0p35 l=4.925\nRw0"))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    assert bench.main() == 1
    assert "ngspice failed" in capsys.readouterr().err
    assert not list(tmp_path.glob("ac_*.txt"))


# ----------------------------------------------------------------------------
# Decks and configuration
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("deck", DECKS)
def test_deck_parses(deck):
    text = (BENCHES / f"{deck}.sp").read_text()
    lines = text.splitlines()
    assert lines[0].startswith("* vref "), "the title line must come first"
    assert lines[-1].strip().lower() == ".end"
    assert milli_tokens(text) == []
    words = re.findall(r"[^\s=(),]+", text.lower())
    for banned in (".nodeset", ".ic", "uic"):
        assert banned not in words
    assert "set num_threads=1" in control_lines(text)
    assert re.search(r"^\.include loop\.spice$", text, re.MULTILINE)


def test_every_deck_of_the_folder_is_tested():
    from test_benches import COLUMNS, INJECTED
    assert tuple(DECKS) == INJECTED
    found = sorted(path.stem for path in BENCHES.glob("*.sp"))
    assert found == sorted(list(COLUMNS) + DECKS)


def written(deck):
    return [line.split()[1:] for line in control_lines(
        (BENCHES / f"{deck}.sp").read_text()) if line.startswith("wrdata")]


def test_loop_deck_writes_what_the_measure_reads():
    text = (BENCHES / "loop.sp").read_text()
    control = control_lines(text)
    loops = [line.split() for line in control if line.startswith("foreach")]
    assert loops == [["foreach", "restored", "0", "1"],
                     ["foreach", "load", *loopgain.LOADS]]
    start, stop, per_decade = loopgain.SWEEP
    assert [line for line in control if line.startswith("ac ")] == \
        [f"ac dec {per_decade} {start:g} {stop / 1e6:g}Meg"]
    assert written("loop") == [
        ["$table", *dict.fromkeys(loopgain.AC_COLUMNS[1:])],
        ["$table", *loopgain.OP_COLUMNS[1:]]]
    assert "set table = ac_{$state}_{$load}.txt" in control
    assert "set table = op_{$state}_{$load}.txt" in control
    # the operating point is the one that the ac analysis linearised
    assert re.search(r"^\.option keepopinfo$", text, re.MULTILINE)
    assert control.index("setplot previous") > control.index(
        f"ac dec {per_decade} {start:g} {stop / 1e6:g}Meg")
    assert re.search(r"^\.include nodeset\.spice$", text, re.MULTILINE)
    for copy in ("v", "i"):
        assert re.search(rf"^x{copy}\s+vdd{copy}\s+0\s+vref{copy}\s+fb{copy}"
                         rf"\s+vref_loop$", text, re.MULTILINE)
        assert re.search(rf"^cload{copy}\s+vref{copy}\s+0\s+\{{cload\}}$",
                         text, re.MULTILINE)
    assert re.search(r"^vinjv\s+fbv\s+vrefv\s+dc 0 ac 1$", text, re.MULTILINE)
    assert re.search(r"^iinji\s+0\s+fbi\s+dc 0 ac 1$", text, re.MULTILINE)


def test_seed_and_step_decks_write_what_the_measure_reads():
    assert written("loop_seed") == [[loopgain.SEED_TABLE,
                                     *loopgain.SEED_COLUMNS[1:]]]
    assert written("step") == [["$table", *loopgain.STEP_COLUMNS[1:]]]
    text = (BENCHES / "step.sp").read_text()
    pulse = re.search(r"^vstep\s+fb\s+vref\s+dc 0 pulse\(0 (\S+) (\S+) ",
                      text, re.MULTILINE)
    assert pulse
    assert -float(pulse.group(1)) == loopgain.STEP_V
    assert float(pulse.group(2).replace("u", "e-6")) == loopgain.STEP_AT_S
    tran = next(line for line in control_lines(text)
                if line.startswith("tran"))
    assert float(tran.split()[2].replace("u", "e-6")) == loopgain.STEP_STOP_S
    assert re.search(rf"^\.param iload={loopgain.STEP_POINT}$", text,
                     re.MULTILINE)


@pytest.mark.parametrize("netlist", NETLISTS, ids=lambda path: path.name)
def test_probed_nets_are_nets_of_the_block(netlist):
    block = re.search(r"^\.subckt vref\s.*?^\.ends", netlist.read_text(),
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    nets = {word for line in block.group(0).splitlines()[1:-1]
            for word in line.split()[1:] if "=" not in word}
    assert set(loopgain.NETS) <= nets


def test_signoff_runs_the_bench_and_its_measure():
    config = tomllib.loads((ROOT / "signoff" / "vref.toml").read_text())
    bench = next(entry for entry in config["bench"] if entry["name"] == "loop")
    assert bench["cell"] == "vref"
    assert bench["command"] == ("python3 benches/vref/loop.py && "
                                "python3 -m daptile.measure loop")
    check = tomllib.loads((BENCHES / "stepcheck.toml").read_text())
    assert check["include"] == "signoff/vref.toml"
    step = next(entry for entry in check["bench"] if entry["name"] == "step")
    assert step["command"].startswith("python3 benches/vref/loop.py && "
                                      "python3 benches/vref/step.py && ")
    assert step["command"].endswith("python3 -m daptile.measure step")


# ----------------------------------------------------------------------------
# Deck on an ideal block
# ----------------------------------------------------------------------------

IDEAL = """\
* ideal block with a two-pole loop, a loaded gate and every probed net
.param vdd=1.8 cload=1p restore_temp=25 restore_tnom=25 restore_corner=-40
.csparam restore_tnom = {restore_tnom}
.csparam restore_corner = {restore_corner}
.subckt vref_loop vdd vss vref fb
vbias bias vss 0.7
{nets}
cgate fb   vss  2p
eamp  a1   vss  bias fb 1e4
r1    a1   a2   1meg
c1    a2   vss  {first}
eout  a3   vss  a2 vss 1
rout  a3   vref 100k
.ends vref_loop
"""


def ideal_gain(frequency, cload):
    # voltage gain 1e4 through the first pole, then rout into cload and the
    # gate load
    s = 2j * math.pi * frequency
    first = 1 / (1 + s * 1e6 * 1.6e-9)
    gate = 1 / (s * 2e-12)
    load = 1 / (s * cload)
    output = 1 / (1 / 100e3 + 1 / load)
    return 1e4 * first * load / (load + 100e3) * gate / (gate + output)


def test_deck_measures_the_loop_gain_of_an_ideal_block(tmp_path):
    nets = "\n".join(f"r{net} {net} bias 1meg" for net in loopgain.NETS)
    (tmp_path / "loop.spice").write_text(
        IDEAL.replace("{nets}", nets).replace("{first}", "1.6n"))
    (tmp_path / "nodeset.spice").write_text("* no nodesets\n")
    (tmp_path / "run.sp").write_text((BENCHES / "loop.sp").read_text())
    (tmp_path / ".spiceinit").write_text(SIGNOFF_INIT.read_text())
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
        text=True, timeout=300,
        env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert not measure.LOG_FAILURE.search(result.stdout + result.stderr)

    for state in loopgain.STATES:
        for load, current in loopgain.LOADS.items():
            point = loopgain.read_point(
                str(tmp_path / f"op_{state}_{load}.txt"), loopgain.OP_COLUMNS)
            assert point["load"] == pytest.approx(current, abs=1e-15)
            assert point["v(xi.cz)"] == pytest.approx(0.7)
            frequency, vref, fb, share = loopgain.read_ac(
                str(tmp_path / f"ac_{state}_{load}.txt"))
            measured = loopgain.loop_gain(vref, fb, share)
            for value, expected in zip(measured, (ideal_gain(f, 1e-12)
                                                  for f in frequency)):
                assert value == pytest.approx(expected, rel=1e-6)
