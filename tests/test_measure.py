# ----------------------------------------------------------------------------
# test_measure.py: vref bench figures from wrdata tables
# ----------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from daptile import measure
from daptile.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STEP_S = 1e-6

# the nets near their values at the end of a tt run at 1.8 V
SETTLED = {
    "v(vref)":       0.7,
    "v(tsense)":     27,
    "v(vdd)":        1.8,
    "i(vsup)":       -0.5e-6,
    "i(vst1)":       0.2e-9,
    "i(vst2)":       0.3e-9,
    "v(xdut.pg)":    0.814,
    "v(xdut.vpc)":   0.576,
    "v(xdut.vnc)":   0.707,
    "v(xdut.nst)":   1.3e-3,
    "v(xdut.ng)":    0.484,
    "v(xdut.r1top)": 0.0676,
    "v(xdut.gout)":  0.483,
    "v(xdut.vr)":    0.708,
    "v(xdut.vns)":   0.475,
    "v(xdut.out1)":  0.833,
    "v(xdut.tail)":  0.274,
}

CLEAN_LOG = """
Note: Compatibility modes selected: hs a


Circuit: * run at tt, 1.8 v, 27 c

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 1132
Note: Simulation executed from .control section
"""


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def write_table(path, columns, rows):
    lines = [" " + "".join(f"{name:<18}" for name in columns)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_columns(path, columns, table):
    return write_table(path, columns,
                       list(zip(*(table[name] for name in columns))))


def write_log(folder, text=CLEAN_LOG):
    (folder / measure.LOG).write_text(text)


def times(stop=measure.RUN_S, step=STEP_S):
    return [index * step for index in range(round(stop / step) + 1)]


def bench_table(columns, time, waves=None):
    """A table of columns over time, each a value or a function of time
    from waves, or else its settled value."""
    waves = waves or {}
    table = {"time": list(time)}
    for name in columns[1:]:
        wave = waves.get(name, SETTLED[name])
        table[name] = [wave(t) if callable(wave) else wave for t in time]
    return table


def rising(settle_s, final=0.7):
    """A first-order rise that enters the 1 % band at settle_s."""
    tau = settle_s / math.log(100)
    return lambda t: final * (1 - math.exp(-t / tau))


def startup_table(vref=lambda t: 0.7, supply=-0.5e-6, start=(0.2e-9, 0.3e-9)):
    return bench_table(measure.STARTUP_COLUMNS, times(), {
        "v(vref)": vref, "i(vsup)": supply,
        "i(vst1)": start[0], "i(vst2)": start[1]})


def write_startup(folder, noload, load):
    for name, table in (("startup_noload.txt", noload),
                        ("startup_load.txt", load)):
        write_columns(folder / name, measure.STARTUP_COLUMNS, table)
    write_log(folder)


# ----------------------------------------------------------------------------
# Settling time
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("settle_us", [199.5, 200.5])
def test_settle_on_either_side_of_the_limit(settle_us):
    table = startup_table(rising(settle_us * 1e-6))
    figures = measure.startup_figures(table, table)
    # the first-order rise crosses 0.99 of its final value at tau ln 100
    assert figures["settle_us"] == pytest.approx(settle_us, abs=0.01)
    assert (figures["settle_us"] > 200) == (settle_us > 200)


def test_settle_from_above_uses_the_upper_edge():
    time = [0, 100e-6, 200e-6, 1e-3]
    values = [0.0, 0.72, 0.70, 0.70]
    # 0.707 is crossed 65 % of the way from the sample at 100 us to the next
    assert measure.settle_time(time, values, 0.7) == pytest.approx(
        100e-6 + 100e-6 * 0.013 / 0.02)


def test_settle_of_a_waveform_that_ends_outside_is_the_run_length():
    time = [0, 500e-6, 1e-3]
    assert measure.settle_time(time, [0, 0.7, 0.6], 0.7) == 1e-3


def test_final_value_outside_the_window_reports_the_run_length():
    table = startup_table(lambda t: 0.3)
    assert measure.startup_figures(table, table)["settle_us"] == \
        pytest.approx(1000)
    table = startup_table(lambda t: 1.05)
    assert measure.startup_figures(table, table)["settle_us"] == \
        pytest.approx(1000)


@pytest.mark.parametrize("order", [(150e-6, 210e-6), (210e-6, 150e-6)])
def test_longer_settling_of_the_two_runs(order):
    noload = startup_table(rising(order[0]))
    load = startup_table(rising(order[1]))
    figures = measure.startup_figures(noload, load)
    assert figures["settle_us"] == pytest.approx(210, abs=0.01)


# ----------------------------------------------------------------------------
# Final value, supply current, start-up device current
# ----------------------------------------------------------------------------

def test_final_value_is_the_time_weighted_mean_of_the_last_100_us():
    time = [0, 900e-6, 950e-6, 951e-6, 1e-3]
    values = [0, 0.70, 0.70, 0.72, 0.72]
    # 50 us at 0.70 V, 1 us of ramp at 0.71 V mean, 49 us at 0.72 V
    expected = (50 * 0.70 + 1 * 0.71 + 49 * 0.72) / 100
    assert measure.final_value(time, values) == pytest.approx(expected)


def test_idd_by_hand():
    table = startup_table()
    table["i(vsup)"] = [-1e-6 if t < 950e-6 else -2e-6 for t in table["time"]]
    figures = measure.startup_figures(table, startup_table())
    # 49 us at 1 uA, a 1 us ramp to 2 uA and 50 us at 2 uA
    assert figures["idd_ua"] == pytest.approx((49 * 1 + 1 * 1.5 + 50 * 2) / 100)


@pytest.mark.parametrize("order", [(1.2e-6, -1.9e-6), (-1.9e-6, -1.2e-6)])
def test_idd_is_the_larger_of_the_two_runs(order):
    noload = startup_table(supply=order[0])
    load = startup_table(supply=order[1])
    assert measure.startup_figures(noload, load)["idd_ua"] == \
        pytest.approx(max(-order[0], -order[1]) * 1e6)


def test_start_off_just_over_the_limit():
    table = startup_table(start=(0.6e-9, 0.41e-9))
    figures = measure.startup_figures(table, table)
    assert figures["start_off_na"] == pytest.approx(1.01)
    assert figures["start_off_na"] > 1


def test_start_off_adds_the_magnitudes():
    table = startup_table(start=(0.6e-9, -0.45e-9))
    assert measure.startup_figures(table, table)["start_off_na"] == \
        pytest.approx(1.05)


@pytest.mark.parametrize("order", [((0.1e-9, 0.2e-9), (0.5e-9, 0.6e-9)),
                                   ((0.5e-9, 0.6e-9), (0.1e-9, 0.2e-9))])
def test_start_off_is_the_larger_of_the_two_runs(order):
    noload = startup_table(start=order[0])
    load = startup_table(start=order[1])
    assert measure.startup_figures(noload, load)["start_off_na"] == \
        pytest.approx(1.1)


def test_vref_is_the_final_value_of_the_unloaded_run():
    noload = startup_table(lambda t: 0.71)
    load = startup_table(lambda t: 0.69)
    assert measure.startup_figures(noload, load)["vref_v"] == \
        pytest.approx(0.71)


# ----------------------------------------------------------------------------
# Temperature coefficient
# ----------------------------------------------------------------------------

def test_tc_by_hand():
    finals = [0.70, 0.71, 0.72] + [0.71] * 8
    mean = sum(finals) / 11
    expected = 0.02 / (mean * 125) * 1e6
    assert measure.tc_ppm(measure.TEMPERATURES, finals) == \
        pytest.approx(expected)


def tc_finals(ppm, low_first):
    # two values at the ends of a box of the given coefficient, the rest at
    # its middle, so the mean is the middle
    middle = 0.7
    half = ppm * 1e-6 * 125 * middle / 2
    finals = [middle] * 11
    finals[0], finals[-1] = (middle - half, middle + half) if low_first \
        else (middle + half, middle - half)
    return finals


@pytest.mark.parametrize("low_first", [True, False])
def test_tc_just_over_the_limit_in_both_orders(low_first):
    tc = measure.tc_ppm(measure.TEMPERATURES, tc_finals(150.5, low_first))
    assert tc == pytest.approx(150.5)
    assert tc > 150


def test_tc_fails_on_a_final_value_outside_the_window():
    finals = [0.7] * 11
    finals[4] = 2.9
    with pytest.raises(MeasureError, match="outside"):
        measure.tc_ppm(measure.TEMPERATURES, finals)


def test_tc_fails_on_a_missing_temperature():
    with pytest.raises(MeasureError):
        measure.tc_ppm(measure.TEMPERATURES, [0.7] * 10)


def write_temp(folder, finals, simulated=None):
    for index, temperature in enumerate(measure.TEMPERATURES):
        sensed = temperature if simulated is None else simulated[index]
        table = bench_table(measure.TEMP_COLUMNS, times(step=10e-6), {
            "v(vref)": finals[index], "v(tsense)": sensed})
        write_columns(folder / f"temp_{temperature:g}.txt",
                      measure.TEMP_COLUMNS, table)
    write_log(folder)


def test_temp_bench_from_files(tmp_path):
    finals = tc_finals(120, True)
    write_temp(tmp_path, finals)
    assert measure.temp(str(tmp_path))["tc_ppm"] == pytest.approx(120)


def test_temp_bench_fails_at_the_circuit_temperature(tmp_path):
    # a temperature set before the reset leaves every run at 27 C
    write_temp(tmp_path, [0.7] * 11, simulated=[27] * 11)
    with pytest.raises(MeasureError, match="simulated at 27 C"):
        measure.temp(str(tmp_path))


# ----------------------------------------------------------------------------
# Line regulation
# ----------------------------------------------------------------------------

def test_line_by_hand():
    reg = measure.line_regulation([1.62, 1.80, 1.98], [0.700, 0.701, 0.703])
    assert reg == pytest.approx(0.003 / (0.36 * 0.701) * 100)


@pytest.mark.parametrize("sign", [1, -1])
def test_line_just_past_the_limit_in_both_directions(sign):
    change = sign * 1.01e-2 * 0.36 * 0.7
    reg = measure.line_regulation([1.62, 1.80, 1.98],
                                  [0.7 - change / 2, 0.7, 0.7 + change / 2])
    assert reg == pytest.approx(sign * 1.01)
    assert abs(reg) > 1


def test_line_reads_the_supplies_in_any_order():
    forward = measure.line_regulation([1.62, 1.80, 1.98], [0.70, 0.71, 0.72])
    backward = measure.line_regulation([1.98, 1.80, 1.62], [0.72, 0.71, 0.70])
    assert forward == pytest.approx(backward)
    assert forward > 0


def test_line_fails_on_a_final_value_outside_the_window():
    with pytest.raises(MeasureError, match="outside"):
        measure.line_regulation([1.62, 1.80, 1.98], [0.01, 0.70, 0.70])


def write_line(folder, finals=(0.700, 0.701, 0.703)):
    for scale, final in zip(measure.LINE_SCALES, finals):
        table = bench_table(measure.LINE_COLUMNS, times(step=10e-6), {
            "v(vref)": final, "v(vdd)": 1.8 * scale})
        write_columns(folder / f"line_{scale:g}.txt", measure.LINE_COLUMNS,
                      table)
    write_log(folder)


def test_line_bench_from_files(tmp_path):
    write_line(tmp_path)
    assert measure.line(str(tmp_path))["reg_pct_per_v"] == \
        pytest.approx(0.003 / (0.36 * 0.701) * 100)


# ----------------------------------------------------------------------------
# Sweep disagreement
# ----------------------------------------------------------------------------

def sweep_tables(changes=None):
    """The upward and the downward DC sweep over the span in 10 mV points,
    with the output rising 2 mV/V over the span and the downward output
    moved by changes (mV at a supply level in 10 mV steps)."""
    changes = changes or {}
    tables = []
    for rising in (True, False):
        levels = measure.sweep_levels()
        if not rising:
            levels = levels[::-1]
        table = {name: [] for name in measure.SWEEP_COLUMNS}
        for level in levels:
            output = 0.7 + 2e-3 * (level - 1.62)
            if not rising:
                output += changes.get(round(level * 100), 0) * 1e-3
            table["v-sweep"].append(level)
            for name in measure.SWEEP_COLUMNS[1:]:
                table[name].append(SETTLED[name])
            table["v(vdd)"][-1] = level
            table["v(vref)"][-1] = output
        tables.append(table)
    return tables


def write_sweep(folder, tables):
    for (name, _), table in zip(measure.SWEEP_TABLES, tables):
        write_columns(folder / name, measure.SWEEP_COLUMNS, table)
    write_log(folder)


def disagreement(folder, changes=None):
    write_sweep(folder, sweep_tables(changes))
    return measure.sweep(str(folder))["disagree_mv"]


def test_sweep_levels_span_the_row_in_10_mv_steps():
    levels = measure.sweep_levels()
    assert len(levels) == 37
    assert levels[0] == 1.62 and levels[-1] == 1.98
    assert levels[18] == pytest.approx(1.80)


def test_sweep_just_over_the_limit(tmp_path):
    assert disagreement(tmp_path, {170: 1.01}) == pytest.approx(1.01)


@pytest.mark.parametrize("changes", [{165: 0.4, 190: -0.9},
                                     {165: -0.9, 190: 0.4}])
def test_sweep_takes_the_largest_difference_in_both_orders(tmp_path, changes):
    assert disagreement(tmp_path, changes) == pytest.approx(0.9)


@pytest.mark.parametrize("level", [162, 198])
def test_sweep_compares_the_span_ends(tmp_path, level):
    # the downward sweep starts at 1.98 V and ends at 1.62 V, so its end
    # points sit at the other ends of its table
    assert disagreement(tmp_path, {level: -0.5}) == pytest.approx(0.5)


def test_sweep_of_equal_halves_agrees(tmp_path):
    # the output rises 0.72 mV over the span, so a downward table read in
    # its own order would disagree
    assert disagreement(tmp_path) == 0


def test_sweep_fails_on_unequal_halves():
    with pytest.raises(MeasureError, match="37 points and the downward one 36"):
        measure.sweep_disagreement([0.7] * 37, [0.7] * 36)


@pytest.mark.parametrize("index", [0, 1])
def test_sweep_fails_when_a_table_runs_the_wrong_way(tmp_path, index):
    tables = sweep_tables()
    tables[index] = {name: values[::-1]
                     for name, values in tables[index].items()}
    write_sweep(tmp_path, tables)
    with pytest.raises(MeasureError, match="point 1 has v-sweep at"):
        measure.sweep(str(tmp_path))


@pytest.mark.parametrize("index", [0, 1])
def test_sweep_fails_on_a_missing_point(tmp_path, index):
    tables = sweep_tables()
    tables[index] = {name: values[:-1]
                     for name, values in tables[index].items()}
    write_sweep(tmp_path, tables)
    with pytest.raises(MeasureError, match="has 36 points, the sweep 37"):
        measure.sweep(str(tmp_path))


def test_sweep_fails_when_the_supply_is_not_the_swept_level(tmp_path):
    tables = sweep_tables()
    tables[1]["v(vdd)"][4] += 2e-6
    write_sweep(tmp_path, tables)
    with pytest.raises(MeasureError,
                       match=re.escape("point 5 has v(vdd) at")):
        measure.sweep(str(tmp_path))


def test_sweep_takes_a_supply_within_a_microvolt(tmp_path):
    tables = sweep_tables()
    tables[1]["v(vdd)"][4] += 0.9e-6
    write_sweep(tmp_path, tables)
    assert measure.sweep(str(tmp_path))["disagree_mv"] == 0


@pytest.mark.parametrize("name", ["sweep_up.txt", "sweep_down.txt"])
def test_sweep_fails_without_either_table(tmp_path, name):
    write_sweep(tmp_path, sweep_tables())
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match=re.escape(f"{name}: cannot be read")):
        measure.sweep(str(tmp_path))


# ----------------------------------------------------------------------------
# False-state guard
# ----------------------------------------------------------------------------

def one_row(values=None):
    return bench_table(measure.STARTUP_COLUMNS, [measure.RUN_S], values)


def guarded(table):
    try:
        measure.guard("run.txt", table)
    except MeasureError:
        return False
    return True


def set_end(path, columns, name, value):
    table = measure.read_table(path, columns)
    table[name][-1] = value
    write_columns(path, columns, table)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("current, passes", [(9.99e-6, True), (10e-6, True),
                                             (10.01e-6, False)])
def test_supply_current_on_either_side_of_the_guard(sign, current, passes):
    assert guarded(one_row({"i(vsup)": sign * current})) == passes


@pytest.mark.parametrize("value, passes", [(-0.49, True), (-0.5, True),
                                           (-0.51, False)])
def test_net_below_ground_on_either_side_of_the_guard(value, passes):
    assert guarded(one_row({"v(xdut.nst)": value})) == passes


@pytest.mark.parametrize("vdd", [1.62, 1.98])
@pytest.mark.parametrize("offset, passes", [(-0.01, True), (0, True),
                                            (0.01, False)])
def test_net_above_the_supply_on_either_side_of_the_guard(vdd, offset,
                                                          passes):
    value = vdd + measure.GUARD_MARGIN_V + offset
    assert guarded(one_row({"v(vdd)": vdd, "v(xdut.pg)": value})) == passes


@pytest.mark.parametrize("net", measure.GUARD_NETS)
def test_guard_names_the_file_the_net_the_time_and_the_limit(net):
    with pytest.raises(MeasureError) as failure:
        measure.guard("startup_noload.txt", one_row({net: 2.4}))
    message = str(failure.value)
    assert message.startswith(f"startup_noload.txt: {net} is 2.4 V at 0.001 s")
    assert "outside -0.5 to 2.3 V" in message


def test_guard_names_the_supply_current_and_its_limit():
    with pytest.raises(MeasureError, match=re.escape(
            "run.txt: i(vsup) is -1.2e-05 A at 0.001 s, beyond 1e-05 A")):
        measure.guard("run.txt", one_row({"i(vsup)": -12e-6}))


def test_guard_reads_any_rows_of_a_table_without_time():
    table = {name: [SETTLED[name]] * 3
             for name in ("i(vsup)", "v(vdd)") + measure.GUARD_NETS}
    table["v(xdut.r1top)"][1] = 6.9e7
    measure.guard("op.txt", table, [0, 2])
    with pytest.raises(MeasureError, match=r"r1top\) is 6.9e\+07 V in row 2"):
        measure.guard("op.txt", table, [0, 1])


def test_guard_fails_on_a_table_without_its_columns():
    table = one_row()
    del table["v(xdut.gout)"]
    with pytest.raises(MeasureError, match=r"no column v\(xdut.gout\)"):
        measure.guard("run.txt", table)


def test_startup_bench_passes_an_excursion_during_the_ramp(tmp_path):
    table = startup_table(rising(150e-6))
    table["i(vsup)"][5] = 50e-6
    table["v(xdut.r1top)"][5] = -1.0
    write_startup(tmp_path, table, startup_table())
    assert measure.startup(str(tmp_path))["settle_us"] == \
        pytest.approx(150, abs=0.01)


@pytest.mark.parametrize("run", ["startup_noload.txt", "startup_load.txt"])
def test_startup_bench_guards_the_end_of_each_run(tmp_path, run):
    write_startup(tmp_path, startup_table(), startup_table())
    set_end(tmp_path / run, measure.STARTUP_COLUMNS, "v(xdut.gout)", 2.4)
    with pytest.raises(MeasureError, match=re.escape(f"{run}: v(xdut.gout)")):
        measure.startup(str(tmp_path))


@pytest.mark.parametrize("net", measure.BUFFER_NETS)
def test_startup_bench_guards_the_buffer_nets(tmp_path, net):
    write_startup(tmp_path, startup_table(), startup_table())
    set_end(tmp_path / "startup_load.txt", measure.STARTUP_COLUMNS, net, 2.31)
    with pytest.raises(MeasureError,
                       match=re.escape(f"startup_load.txt: {net} is 2.31 V")):
        measure.startup(str(tmp_path))


def test_temp_bench_guards_the_end_of_a_run(tmp_path):
    write_temp(tmp_path, [0.7] * 11)
    set_end(tmp_path / "temp_60.txt", measure.TEMP_COLUMNS, "i(vsup)", -12e-6)
    with pytest.raises(MeasureError, match=re.escape("temp_60.txt: i(vsup)")):
        measure.temp(str(tmp_path))


def test_line_bench_guards_the_end_of_a_run(tmp_path):
    write_line(tmp_path)
    set_end(tmp_path / "line_1.1.txt", measure.LINE_COLUMNS, "v(xdut.nst)",
            -0.6)
    with pytest.raises(MeasureError,
                       match=re.escape("line_1.1.txt: v(xdut.nst)")):
        measure.line(str(tmp_path))


@pytest.mark.parametrize("level", [1.62, 1.8, 1.98])
@pytest.mark.parametrize("index", [0, 1])
def test_sweep_bench_guards_every_point(tmp_path, level, index):
    tables = sweep_tables()
    row = [round(value, 6) for value in tables[index]["v(vdd)"]].index(level)
    tables[index]["v(xdut.r1top)"][row] = level + 0.6
    write_sweep(tmp_path, tables)
    name = measure.SWEEP_TABLES[index][0]
    with pytest.raises(MeasureError,
                       match=re.escape(f"{name}: v(xdut.r1top) is")):
        measure.sweep(str(tmp_path))


@pytest.mark.parametrize("current, void", [(-10.1e-6, True), (-9.9e-6, False)])
def test_sweep_bench_guards_the_supply_current(tmp_path, current, void):
    tables = sweep_tables()
    tables[1]["i(vsup)"][20] = current
    write_sweep(tmp_path, tables)
    if void:
        with pytest.raises(MeasureError, match="in row 21, beyond"):
            measure.sweep(str(tmp_path))
    else:
        assert measure.sweep(str(tmp_path))["disagree_mv"] == 0


@pytest.mark.parametrize("net", measure.BUFFER_NETS)
def test_sweep_bench_guards_the_buffer_nets(tmp_path, net):
    tables = sweep_tables()
    tables[0][net][3] = -0.6
    write_sweep(tmp_path, tables)
    with pytest.raises(MeasureError, match=re.escape(f"{net} is -0.6 V")):
        measure.sweep(str(tmp_path))


def false_state_table():
    """A start-up run that ends in the false state of mismatch sample 15 at
    tt, 1.8 V, 27 C under the sign-off's settings before any remedy."""
    table = startup_table(rising(150e-6))
    # the values at 1 ms, held over the final span, with vpc, vnc, nst and
    # gout left at plausible in-range values that were not measured
    state = {
        "v(vref)":       0.2493273,
        "i(vsup)":       1.1304471e-3,
        "v(xdut.r1top)": 6.9120786e7,
        "v(xdut.ng)":    2.746312,
        "v(vdd)":        1.8,
        "v(xdut.pg)":    0.801,
    }
    for index, t in enumerate(table["time"]):
        if t >= measure.RUN_S - measure.FINAL_S:
            for name, value in state.items():
                table[name][index] = value
    return table


def test_startup_bench_voids_the_false_state(tmp_path, capsys):
    table = false_state_table()
    # the source's current has the wrong sign, so idd alone would pass it
    assert measure.startup_figures(table, startup_table())["idd_ua"] < 2

    write_startup(tmp_path, table, startup_table())
    assert measure.main(["startup", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert re.search(r"startup_noload\.txt: (i\(vsup\)|v\(xdut\.r1top\))",
                     captured.err)


def test_measure_module_exits_non_zero_on_the_false_state(tmp_path):
    write_startup(tmp_path, false_state_table(), startup_table())
    result = subprocess.run(
        [sys.executable, "-m", "daptile.measure", "startup", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "is void" in result.stderr


# ----------------------------------------------------------------------------
# ngspice log
# ----------------------------------------------------------------------------

def test_log_with_notes_and_warnings_passes(tmp_path):
    write_log(tmp_path, CLEAN_LOG + "Warning from checkvalid: vector d is "
              "not available or has zero length.\n")
    measure.check_log(tmp_path / measure.LOG)


@pytest.mark.parametrize("line", [
    "Error: no such vector i(vst2)",
    "Fatal: Pclm = -0.00432268 is not positive.",
    "  fatal error: detected during BSIM4v5.5.0 parameter checking for",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05, timestep = 1e-20",
    "tran simulation(s) aborted",
])
def test_log_with_an_error_line_fails(tmp_path, line):
    write_log(tmp_path, CLEAN_LOG + line + "\n")
    number = len(CLEAN_LOG.splitlines()) + 1
    with pytest.raises(MeasureError, match=f"run.log:{number}: "):
        measure.check_log(tmp_path / measure.LOG)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="run.log: cannot be read"):
        measure.check_log(tmp_path / measure.LOG)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot be read"):
        measure.read_table(tmp_path / "startup_noload.txt",
                           measure.STARTUP_COLUMNS)


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        measure.read_table(tmp_path / "empty.txt", measure.STARTUP_COLUMNS)


def test_header_only_fails(tmp_path):
    write_table(tmp_path / "header.txt", measure.STARTUP_COLUMNS, [])
    with pytest.raises(MeasureError, match="rows"):
        measure.read_table(tmp_path / "header.txt", measure.STARTUP_COLUMNS)


@pytest.mark.parametrize("case, message", [
    ("measure_truncated_row.txt", "fields"),
    ("measure_truncated_run.txt", "ends at"),
    ("measure_garbled.txt", "not a number"),
    ("measure_nan.txt", "not finite"),
    ("measure_wrong_columns.txt", "columns"),
    ("measure_error_text.txt", "columns"),
])
def test_damaged_ngspice_output_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_transient(CASES / case, measure.STARTUP_COLUMNS)


def test_time_that_goes_back_fails(tmp_path):
    table = bench_table(measure.STARTUP_COLUMNS, times(step=100e-6))
    table["time"][3] = table["time"][1]
    write_columns(tmp_path / "back.txt", measure.STARTUP_COLUMNS, table)
    with pytest.raises(MeasureError, match="increase"):
        measure.read_transient(tmp_path / "back.txt", measure.STARTUP_COLUMNS)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_prints_every_startup_figure(tmp_path, capsys):
    write_startup(tmp_path, startup_table(rising(120e-6)),
                  startup_table(rising(180e-6)))
    assert measure.main(["startup", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in
                   capsys.readouterr().out.splitlines())
    assert sorted(printed) == ["idd_ua", "settle_us", "start_off_na", "vref_v"]
    assert float(printed["settle_us"]) == pytest.approx(180, abs=0.01)


def test_command_reads_the_signoff_folder(tmp_path, capsys, monkeypatch):
    write_startup(tmp_path, startup_table(), startup_table())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["startup"]) == 0
    assert "vref_v = 0.7" in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["missing", "empty", "truncated", "garbled"])
def test_command_prints_no_figure_on_a_damaged_run(tmp_path, capsys, damage):
    write_startup(tmp_path, startup_table(), startup_table())
    path = tmp_path / "startup_load.txt"
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "truncated":
        shutil.copyfile(CASES / "measure_truncated_run.txt", path)
    else:
        shutil.copyfile(CASES / "measure_garbled.txt", path)
    assert measure.main(["startup", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error:" in captured.err


@pytest.mark.parametrize("bench", ["temp", "temp_restored", "line", "sweep"])
def test_command_fails_on_an_empty_folder(tmp_path, capsys, bench):
    assert measure.main([bench, str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


BENCHES = ["startup", "temp", "temp_restored", "line", "sweep"]

DAMAGES = {
    "no rows":        "has 0 rows of data",
    "wrong width":    "fields, expected",
    "not a number":   "is not a number",
    "missing table":  "cannot be read",
    "missing column": r"lacking v\(xdut\.\w+\)",
    "missing log":    "run.log: cannot be read",
    "log error":      r"run.log:\d+: ngspice failed",
}


def write_bench(folder, bench):
    """Write clean tables and a clean log of a bench, and return the path
    of its first table."""
    if bench == "startup":
        write_startup(folder, startup_table(), startup_table())
        return folder / "startup_noload.txt"
    if bench in ("temp", "temp_restored"):
        write_temp(folder, [0.7] * 11)
        return folder / "temp_-40.txt"
    if bench == "line":
        write_line(folder)
        return folder / "line_0.9.txt"
    write_sweep(folder, sweep_tables())
    return folder / "sweep_up.txt"


def damage(path, kind):
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    if kind == "no rows":
        lines = lines[:1]
    elif kind == "wrong width":
        lines[5] = " ".join(fields[:-1])
    elif kind == "not a number":
        lines[5] = " ".join(fields[:1] + ["7.O39e-01"] + fields[2:])
    elif kind == "missing column":
        lines = [" ".join(line.split()[:-1]) for line in lines]
    elif kind == "missing table":
        path.unlink()
    elif kind == "missing log":
        (path.parent / measure.LOG).unlink()
    else:
        with open(path.parent / measure.LOG, "a") as stream:
            stream.write("Error: no such vector i(vsup)\n")
    if path.exists():
        path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("bench", BENCHES)
def test_command_prints_the_figures_of_a_clean_run(tmp_path, capsys, bench):
    write_bench(tmp_path, bench)
    assert measure.main([bench, str(tmp_path)]) == 0
    assert " = " in capsys.readouterr().out


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("kind", DAMAGES)
def test_command_prints_no_figure_on_bad_input(tmp_path, capsys, bench, kind):
    damage(write_bench(tmp_path, bench), kind)
    assert measure.main([bench, str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert re.search(DAMAGES[kind], captured.err)


def test_command_without_a_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["startup"]) == 1
    assert capsys.readouterr().out == ""


def test_command_refuses_an_unknown_bench(capsys):
    assert measure.main(["branch", "."]) == 2
    assert capsys.readouterr().out == ""
