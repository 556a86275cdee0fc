# ----------------------------------------------------------------------------
# test_measure.py: vref bench figures from wrdata tables
# ----------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import pytest

from daptile import measure
from daptile.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
STEP_S = 1e-6


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def write_table(path, columns, rows):
    lines = [" " + "".join(f"{name:<18}" for name in columns)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def times(stop=measure.RUN_S, step=STEP_S):
    return [index * step for index in range(round(stop / step) + 1)]


def rising(settle_s, final=0.7):
    """A first-order rise that enters the 1 % band at settle_s."""
    tau = settle_s / math.log(100)
    return lambda t: final * (1 - math.exp(-t / tau))


def startup_table(vref=lambda t: 0.7, supply=-0.5e-6, start=(0.2e-9, 0.3e-9)):
    rows = [(t, vref(t), supply, start[0], start[1]) for t in times()]
    return {name: [row[index] for row in rows]
            for index, name in enumerate(measure.STARTUP_COLUMNS)}


def write_startup(folder, noload, load):
    for name, table in (("startup_noload.txt", noload),
                        ("startup_load.txt", load)):
        columns = measure.STARTUP_COLUMNS
        write_table(folder / name, columns,
                    list(zip(*(table[column] for column in columns))))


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
        write_table(folder / f"temp_{temperature:g}.txt", measure.TEMP_COLUMNS,
                    [(t, finals[index], sensed) for t in times(step=10e-6)])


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


def test_line_bench_from_files(tmp_path):
    for scale, final in zip(measure.LINE_SCALES, (0.700, 0.701, 0.703)):
        write_table(tmp_path / f"line_{scale:g}.txt", measure.LINE_COLUMNS,
                    [(t, final, 1.8 * scale) for t in times(step=10e-6)])
    assert measure.line(str(tmp_path))["reg_pct_per_v"] == \
        pytest.approx(0.003 / (0.36 * 0.701) * 100)


# ----------------------------------------------------------------------------
# Sweep disagreement
# ----------------------------------------------------------------------------

def sweep_table(changes=None, top=1.98, stop=10e-3, slope=0.0):
    """A ramp to top and back in 10 mV samples, with the downward output
    moved by changes (mV at a supply level in 10 mV steps) and by slope
    (mV/V above 1.62 V)."""
    changes = changes or {}
    rows = []
    count = 2 * round(top / 0.01)
    for index in range(count + 1):
        t = index * stop / count
        rising = t <= stop / 2
        supply = top * (t / (stop / 2) if rising else (stop - t) / (stop / 2))
        output = 0.7
        if not rising:
            output += changes.get(round(supply * 100), 0) * 1e-3
            output += slope * 1e-3 * max(supply - 1.62, 0)
        rows.append((t, supply, output))
    return {name: [row[index] for row in rows]
            for index, name in enumerate(measure.SWEEP_COLUMNS)}


def disagreement(table):
    return measure.sweep_disagreement(*measure.split_sweep(table))


def test_sweep_just_over_the_limit():
    assert disagreement(sweep_table({170: 1.01})) == pytest.approx(1.01)


@pytest.mark.parametrize("changes", [{165: 0.4, 190: -0.9},
                                     {165: -0.9, 190: 0.4}])
def test_sweep_takes_the_largest_difference_in_both_orders(changes):
    assert disagreement(sweep_table(changes)) == pytest.approx(0.9)


def test_sweep_ignores_differences_below_the_span():
    assert disagreement(sweep_table({150: 300, 161: 20, 170: 0.2})) == \
        pytest.approx(0.2)


def test_sweep_by_hand_at_the_span_ends():
    assert disagreement(sweep_table({162: -0.5, 197: 0.3})) == \
        pytest.approx(0.5)


def test_sweep_by_hand_on_a_slope():
    # a downward output 2 mV/V above the upward one from 1.62 V differs
    # most at 1.97 V, by 2 mV/V x 0.35 V, because both halves share the
    # sample at the top
    assert disagreement(sweep_table(slope=2.0)) == pytest.approx(0.70)


def test_sweep_fails_below_its_top():
    with pytest.raises(MeasureError, match="peaks at"):
        disagreement(sweep_table(top=1.8))


def test_sweep_fails_when_the_ramp_turns_back_early():
    table = sweep_table()
    table["v(vdd)"][50] = table["v(vdd)"][48]
    with pytest.raises(MeasureError, match="not monotonic"):
        disagreement(table)


def test_sweep_fails_when_the_downward_half_stops_above_the_span():
    table = sweep_table()
    cut = next(index for index, supply in enumerate(table["v(vdd)"])
               if index > 198 and supply < 1.7)
    table = {name: values[:cut] for name, values in table.items()}
    with pytest.raises(MeasureError, match="does not pass 1.62 V"):
        disagreement(table)


def test_sweep_bench_fails_on_a_short_run(tmp_path):
    table = sweep_table(stop=5e-3, top=1.98)
    write_table(tmp_path / "sweep.txt", measure.SWEEP_COLUMNS,
                list(zip(*(table[name] for name in measure.SWEEP_COLUMNS))))
    with pytest.raises(MeasureError, match="ends at"):
        measure.sweep(str(tmp_path))


def test_sweep_bench_from_file(tmp_path):
    table = sweep_table({180: 0.25}, stop=measure.SWEEP_S)
    write_table(tmp_path / "sweep.txt", measure.SWEEP_COLUMNS,
                list(zip(*(table[name] for name in measure.SWEEP_COLUMNS))))
    assert measure.sweep(str(tmp_path))["disagree_mv"] == pytest.approx(0.25)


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
    rows = [(t, 0.7, -1e-6, 0, 0) for t in times(step=100e-6)]
    rows[3] = (rows[1][0],) + rows[3][1:]
    write_table(tmp_path / "back.txt", measure.STARTUP_COLUMNS, rows)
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


def test_command_without_a_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["startup"]) == 1
    assert capsys.readouterr().out == ""


def test_command_refuses_an_unknown_bench(capsys):
    assert measure.main(["noise", "."]) == 2
    assert capsys.readouterr().out == ""
