# ----------------------------------------------------------------------------
# test_measure_points.py: noise, psrr and load figures from their runs
# ----------------------------------------------------------------------------

import math
import re
import shutil
from pathlib import Path

import pytest

from daptile import measure
from daptile.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
BENCHES = ["noise", "psrr", "load"]

# the files of each bench that hold an operating point checked against the
# end of its transient
CHECKED = {"noise": "noise_op.txt", "psrr": "psrr_op.txt"}

# outputs of the tt load case at the ends of its steps
LOAD_OUTPUTS = {0.0: 0.70807234311, -100e-9: 0.70821582579,
                100e-9: 0.70796381889}

# the figures of the tt runs that the cases were cut from
FIGURES = {"noise": ("vn_uvrms", 51.005059238),
           "psrr":  ("psrr_db", -20 * math.log10(5.5912632681e-03)),
           "load":  ("reg_pct", abs(LOAD_OUTPUTS[100e-9]
                                    - LOAD_OUTPUTS[-100e-9])
                     / LOAD_OUTPUTS[0.0] * 100)}


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def run_folder(tmp_path, bench):
    """A copy of the case of a bench, its ngspice log kept as run.out
    because the repository ignores log files."""
    folder = tmp_path / bench
    shutil.copytree(CASES / f"{bench}_run", folder)
    (folder / "run.out").rename(folder / measure.LOG)
    return folder


def set_printed(path, name, value):
    """Set one value of a file of ngspice print lines."""
    text = path.read_text()
    line = re.compile(rf"^{re.escape(name)} = \S+$", re.MULTILINE)
    assert line.search(text), f"{path.name} has no {name}"
    path.write_text(line.sub(f"{name} = {value:.10e}", text))


def read_tran(folder, bench):
    return measure.read_table(folder / f"{bench}_tran.txt",
                              measure.OP_COLUMNS)


def tran_end(folder, bench):
    return {name: values[-1] for name, values in
            read_tran(folder, bench).items()}


def write_tran(folder, bench, table):
    lines = [" " + "".join(f"{name:<18}" for name in measure.OP_COLUMNS)]
    lines += [" " + " ".join(f"{table[name][row]: .10e}"
                             for name in measure.OP_COLUMNS)
              for row in range(len(table["time"]))]
    (folder / f"{bench}_tran.txt").write_text("\n".join(lines) + "\n")


def step_row(table, end):
    return next(index for index, at in enumerate(table["time"])
                if abs(at - end) <= 1e-9)


def shift_step(table, current, change):
    """Move the output over the whole step of a load current."""
    ends = dict(measure.LOAD_STEPS)
    start = max((end for end in ends.values() if end < ends[current]),
                default=0.0)
    for index, at in enumerate(table["time"]):
        if start < at <= ends[current] + 1e-9:
            table["v(vref)"][index] += change


def figures(folder, bench):
    return getattr(measure, bench)(str(folder))


# ----------------------------------------------------------------------------
# Clean runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench", BENCHES)
def test_clean_run_gives_its_figure(tmp_path, bench):
    name, value = FIGURES[bench]
    assert figures(run_folder(tmp_path, bench), bench)[name] == \
        pytest.approx(value, rel=1e-6)


def test_noise_prints_the_resistances_it_added(tmp_path):
    found = figures(run_folder(tmp_path, "noise"), "noise")
    assert found["r1_mohm"] == pytest.approx(0.86670987029)
    assert found["r2_mohm"] == pytest.approx(4.0073468648)


def test_load_prints_the_three_outputs(tmp_path):
    found = figures(run_folder(tmp_path, "load"), "load")
    assert found["vref_pushed_v"] == pytest.approx(LOAD_OUTPUTS[-100e-9])
    assert found["vref_0_v"] == pytest.approx(LOAD_OUTPUTS[0.0])
    assert found["vref_drawn_v"] == pytest.approx(LOAD_OUTPUTS[100e-9])
    # drawing current from vref lowers it
    assert found["vref_drawn_v"] < found["vref_0_v"] < found["vref_pushed_v"]


# ----------------------------------------------------------------------------
# Figures just past their limits
# ----------------------------------------------------------------------------

def test_noise_just_over_the_limit(tmp_path):
    folder = run_folder(tmp_path, "noise")
    set_printed(folder / "noise_total.txt", "onoise_total", 60.01e-6)
    noise = figures(folder, "noise")["vn_uvrms"]
    assert noise == pytest.approx(60.01)
    assert noise > 60


def test_psrr_just_under_the_limit(tmp_path):
    folder = run_folder(tmp_path, "psrr")
    set_printed(folder / "psrr_ac.txt", "supply_gain", 10 ** (-39.99 / 20))
    psrr = figures(folder, "psrr")["psrr_db"]
    assert psrr == pytest.approx(39.99)
    assert psrr < 40


@pytest.mark.parametrize("sign", [1, -1])
def test_load_just_over_the_limit_in_both_directions(tmp_path, sign):
    folder = run_folder(tmp_path, "load")
    table = read_tran(folder, "load")
    unloaded = LOAD_OUTPUTS[0.0]
    wanted = sign * 0.1001e-2 * unloaded
    # move both loaded steps so that their difference is the wanted one
    shift_step(table, 100e-9,
               unloaded - wanted / 2 - LOAD_OUTPUTS[100e-9])
    shift_step(table, -100e-9,
               unloaded + wanted / 2 - LOAD_OUTPUTS[-100e-9])
    write_tran(folder, "load", table)
    reg = figures(folder, "load")["reg_pct"]
    assert reg == pytest.approx(0.1001)
    assert reg > 0.1


# ----------------------------------------------------------------------------
# Operating point against the transient
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench", list(CHECKED))
@pytest.mark.parametrize("sign", [1, -1])
def test_operating_point_just_over_1_mv_from_the_transient_is_void(
        tmp_path, bench, sign):
    folder = run_folder(tmp_path, bench)
    end = tran_end(folder, bench)["v(vref)"]
    set_printed(folder / CHECKED[bench], "v(vref)", end + sign * 1.01e-3)
    with pytest.raises(MeasureError, match=re.escape(
            f"{CHECKED[bench]}: v(vref) is")) as failure:
        figures(folder, bench)
    assert f"{sign * 1.01:+.4g} mV apart" in str(failure.value)
    assert "so the run is void" in str(failure.value)


@pytest.mark.parametrize("bench", list(CHECKED))
@pytest.mark.parametrize("sign", [1, -1])
def test_operating_point_just_under_1_mv_from_the_transient_is_kept(
        tmp_path, bench, sign):
    folder = run_folder(tmp_path, bench)
    end = tran_end(folder, bench)["v(vref)"]
    set_printed(folder / CHECKED[bench], "v(vref)", end + sign * 0.99e-3)
    name, _ = FIGURES[bench]
    assert math.isfinite(figures(folder, bench)[name])


# ----------------------------------------------------------------------------
# False state at an operating point or at the end of the transient
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("current, end", measure.LOAD_STEPS)
@pytest.mark.parametrize("name, value", [("i(vsup)", -12e-6),
                                         ("v(xdut.r1top)", 6.9120786e7),
                                         ("v(xdut.tail)", -0.51)])
def test_load_point_that_fails_the_guard_is_void(tmp_path, current, end,
                                                 name, value):
    folder = run_folder(tmp_path, "load")
    table = read_tran(folder, "load")
    table[name][step_row(table, end)] = value
    write_tran(folder, "load", table)
    with pytest.raises(MeasureError, match=re.escape(
            f"load_tran.txt: {name} is {value:g}")) as failure:
        figures(folder, "load")
    assert f"at {end:g} s" in str(failure.value)
    assert "run is void" in str(failure.value)


def test_load_step_that_has_not_settled_fails(tmp_path):
    folder = run_folder(tmp_path, "load")
    table = read_tran(folder, "load")
    table["v(vref)"][step_row(table, 1.2e-3)] += 11e-6
    write_tran(folder, "load", table)
    with pytest.raises(MeasureError, match="moves \\+1[01]\\.\\d uV in the "
                                           "last 100 us before 0.0012 s, "
                                           "beyond 10 uV"):
        figures(folder, "load")


def test_load_step_without_its_end_row_fails(tmp_path):
    folder = run_folder(tmp_path, "load")
    table = read_tran(folder, "load")
    row = step_row(table, 1.2e-3)
    table = {name: values[:row] + values[row + 1:]
             for name, values in table.items()}
    write_tran(folder, "load", table)
    with pytest.raises(MeasureError, match="has 0 rows at 0.0012 s"):
        figures(folder, "load")


def test_load_run_that_stops_at_the_start_up_end_fails(tmp_path):
    folder = run_folder(tmp_path, "load")
    table = read_tran(folder, "load")
    row = step_row(table, 1e-3)
    write_tran(folder, "load", {name: values[:row + 1]
                                for name, values in table.items()})
    with pytest.raises(MeasureError, match="ends at 0.001 s, not at "
                                           "0.0014 s"):
        figures(folder, "load")


def test_load_that_was_not_applied_fails(tmp_path):
    # a load source that stays at 0 A leaves the supply current where it was
    folder = run_folder(tmp_path, "load")
    table = read_tran(folder, "load")
    table["i(vsup)"][step_row(table, 1.4e-3)] = \
        table["i(vsup)"][step_row(table, 1e-3)]
    write_tran(folder, "load", table)
    with pytest.raises(MeasureError, match="the supply current moves 0 A "
                                           "for a load of 1e-07 A"):
        figures(folder, "load")


@pytest.mark.parametrize("bench", ["noise", "psrr"])
@pytest.mark.parametrize("net", measure.PROBED_NETS)
def test_operating_point_that_fails_the_guard_is_void(tmp_path, bench, net):
    folder = run_folder(tmp_path, bench)
    set_printed(folder / CHECKED[bench], net, 2.4)
    with pytest.raises(MeasureError, match=re.escape(
            f"{CHECKED[bench]}: {net} is 2.4 V in row 1, outside -0.5 to "
            f"2.3 V")):
        figures(folder, bench)


@pytest.mark.parametrize("bench", BENCHES)
def test_transient_that_ends_in_the_false_state_is_void(tmp_path, bench):
    folder = run_folder(tmp_path, bench)
    table = read_tran(folder, bench)
    table["i(vsup)"][-1] = 1.1304471e-3
    write_tran(folder, bench, table)
    with pytest.raises(MeasureError, match=re.escape(
            f"{bench}_tran.txt: i(vsup) is 0.00113045 A at")):
        figures(folder, bench)


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("damage, message", [
    ("7.O807247874e-01", "is not a number"),
    ("nan", "is not finite"),
])
def test_garbled_transient_fails(tmp_path, bench, damage, message):
    folder = run_folder(tmp_path, bench)
    path = folder / f"{bench}_tran.txt"
    lines = path.read_text().splitlines()
    words = lines[2].split()
    lines[2] = " ".join(words[:1] + [damage] + words[2:])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=message):
        figures(folder, bench)


@pytest.mark.parametrize("bench", list(CHECKED))
def test_operating_point_outside_the_window_fails(tmp_path, bench):
    # a state that the guard passes
    folder = run_folder(tmp_path, bench)
    set_printed(folder / CHECKED[bench], "v(vref)", 0.249)
    with pytest.raises(MeasureError, match="v\\(vref\\) is 0.249 V, outside"):
        figures(folder, bench)


# ----------------------------------------------------------------------------
# Missing, garbled and failed inputs
# ----------------------------------------------------------------------------

FILES = {
    "noise": ["run.log", "noise_tran.txt", "noise_op.txt", "noise_added.txt",
              "noise_total.txt", "noise_spectrum.txt"],
    "psrr":  ["run.log", "psrr_tran.txt", "psrr_op.txt", "psrr_ac.txt"],
    "load":  ["run.log", "load_tran.txt"],
}


@pytest.mark.parametrize("bench, name", [(bench, name) for bench in BENCHES
                                         for name in FILES[bench]])
def test_missing_input_fails(tmp_path, bench, name):
    folder = run_folder(tmp_path, bench)
    (folder / name).unlink()
    with pytest.raises(MeasureError, match=re.escape(f"{name}: cannot be "
                                                     f"read")):
        figures(folder, bench)


@pytest.mark.parametrize("bench, name", [(bench, name) for bench in BENCHES
                                         for name in FILES[bench][2:]])
@pytest.mark.parametrize("damage, message", [
    ("7.O807247874e-01", "is not a number"),
    ("nan", "is not finite"),
])
def test_garbled_value_fails(tmp_path, bench, name, damage, message):
    folder = run_folder(tmp_path, bench)
    path = folder / name
    lines = path.read_text().splitlines()
    row = min(1, len(lines) - 1)
    if " = " in lines[row]:
        lines[row] = f"{lines[row].split(' = ')[0]} = {damage}"
    else:
        lines[row] = " ".join(lines[row].split()[:-1] + [damage])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=message):
        figures(folder, bench)


@pytest.mark.parametrize("line, message", [
    ("v(vref) 7.08e-01", "is not a line 'name = value'"),
    ("v(vref) = 7.08e-01,0.0e+00", "is not a number"),
    ("v(vref) = 7.08e-01 = 1", "is not a line 'name = value'"),
    ("Error: no such vector v(xdut.tail)", "is not a line 'name = value'"),
])
def test_unparsed_print_line_fails(tmp_path, line, message):
    folder = run_folder(tmp_path, "psrr")
    path = folder / "psrr_op.txt"
    lines = path.read_text().splitlines()
    lines[0] = line
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=re.escape(message)):
        figures(folder, "psrr")


def test_print_file_without_a_value_fails(tmp_path):
    folder = run_folder(tmp_path, "noise")
    path = folder / "noise_op.txt"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("rtwo")) + "\n")
    with pytest.raises(MeasureError, match="noise_op.txt: lacks rtwo"):
        figures(folder, "noise")


def test_print_file_with_a_value_twice_fails(tmp_path):
    folder = run_folder(tmp_path, "psrr")
    path = folder / "psrr_op.txt"
    path.write_text(path.read_text() + "v(vref) = 7.08e-01\n")
    with pytest.raises(MeasureError, match="v\\(vref\\) is printed twice"):
        figures(folder, "psrr")


def test_print_file_with_a_stranger_fails(tmp_path):
    folder = run_folder(tmp_path, "psrr")
    path = folder / "psrr_ac.txt"
    path.write_text(path.read_text() + "psrr_db = 45\n")
    with pytest.raises(MeasureError, match="psrr_db is not one of"):
        figures(folder, "psrr")


@pytest.mark.parametrize("bench", BENCHES)
def test_ngspice_error_in_the_log_fails(tmp_path, bench):
    folder = run_folder(tmp_path, bench)
    with open(folder / measure.LOG, "a") as stream:
        stream.write("Error: no such vector v(xdut.tail)\n")
    with pytest.raises(MeasureError, match=r"run.log:\d+: ngspice failed"):
        figures(folder, bench)


@pytest.mark.parametrize("value, message", [
    (0.0, "onoise_total is 0 V, not positive"),
    (-5.1e-5, "not positive"),
])
def test_noise_without_a_total_fails(tmp_path, value, message):
    folder = run_folder(tmp_path, "noise")
    set_printed(folder / "noise_total.txt", "onoise_total", value)
    with pytest.raises(MeasureError, match=message):
        figures(folder, "noise")


@pytest.mark.parametrize("row, frequency", [(0, 10.0), (-1, 100.0)])
def test_noise_over_another_band_fails(tmp_path, row, frequency):
    folder = run_folder(tmp_path, "noise")
    path = folder / "noise_spectrum.txt"
    table = measure.read_table(path, measure.NOISE_COLUMNS)
    table["frequency"][row] = frequency
    write_spectrum(path, table)
    with pytest.raises(MeasureError, match="not 1 to 1000 Hz"):
        figures(folder, "noise")


def test_noise_with_a_negative_density_fails(tmp_path):
    # the trap of a device with negative thermal noise
    folder = run_folder(tmp_path, "noise")
    path = folder / "noise_spectrum.txt"
    table = measure.read_table(path, measure.NOISE_COLUMNS)
    table["onoise_spectrum"][4] = -1e-6
    write_spectrum(path, table)
    with pytest.raises(MeasureError, match="density -1e-06 V/sqrt\\(Hz\\) is "
                                           "not positive"):
        figures(folder, "noise")


def write_spectrum(path, table):
    lines = [" " + "".join(f"{name:<18}" for name in measure.NOISE_COLUMNS)]
    lines += [f" {frequency: .10e} {density: .10e}" for frequency, density
              in zip(table["frequency"], table["onoise_spectrum"])]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("name", ["rone", "rtwo"])
def test_noise_with_a_resistance_that_is_not_positive_fails(tmp_path, name):
    folder = run_folder(tmp_path, "noise")
    set_printed(folder / "noise_op.txt", name, -8.667e5)
    with pytest.raises(MeasureError, match=f"{name} is -866700 ohm, not "
                                           f"positive"):
        figures(folder, "noise")


@pytest.mark.parametrize("name, value, message", [
    ("@rnone[resistance]", 1e6, "is 1e\\+06 ohm, not the 866710 ohm of rone"),
    ("@gntwo[gain]", -1e-6, "is -1e-06 S, not minus the inverse of 4.00735e"),
    ("@rntwo[resistance]", 4.0074e6, "not the 4.00735e\\+06 ohm of rtwo"),
])
def test_noise_with_an_added_resistor_that_was_not_set_fails(
        tmp_path, name, value, message):
    # the placeholder values of the deck, or one close to the measured one
    folder = run_folder(tmp_path, "noise")
    set_printed(folder / "noise_added.txt", name, value)
    with pytest.raises(MeasureError, match=message):
        figures(folder, "noise")


@pytest.mark.parametrize("name, value, message", [
    ("supply_gain", 0.0, "supply_gain is 0, not positive"),
    ("psrr_hz", 10.0, "read at 10 Hz, not 100 Hz"),
])
def test_psrr_failed_measure_fails(tmp_path, name, value, message):
    folder = run_folder(tmp_path, "psrr")
    set_printed(folder / "psrr_ac.txt", name, value)
    with pytest.raises(MeasureError, match=message):
        figures(folder, "psrr")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench", BENCHES)
def test_command_prints_the_figures(tmp_path, capsys, bench):
    folder = run_folder(tmp_path, bench)
    assert measure.main([bench, str(folder)]) == 0
    printed = dict(line.split(" = ") for line in
                   capsys.readouterr().out.splitlines())
    name, value = FIGURES[bench]
    assert float(printed[name]) == pytest.approx(value, rel=1e-5)


@pytest.mark.parametrize("bench", BENCHES)
def test_command_prints_no_figure_on_a_void_run(tmp_path, capsys, bench):
    folder = run_folder(tmp_path, bench)
    table = read_tran(folder, bench)
    table["v(xdut.r1top)"][-1] = 6.9120786e7
    write_tran(folder, bench, table)
    assert measure.main([bench, str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error:" in captured.err and "void" in captured.err

