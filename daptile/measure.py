# ----------------------------------------------------------------------------
# measure.py: vref and array bench figures from ngspice tables
# ----------------------------------------------------------------------------

import math
import os
import re
import sys

# ----------------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------------

RUN_S            = 1e-3
FINAL_S          = 100e-6
BAND             = 0.01
WINDOW_V         = (0.5, 1.0)
TEMPERATURES     = (-40, -27.5, -15, -2.5, 10, 22.5, 35, 47.5, 60, 72.5, 85)
TEMP_TOLERANCE_C = 1e-6
LINE_SCALES      = (0.9, 1, 1.1)
SWEEP_STEP_V     = 0.01
SWEEP_SPAN_V     = (1.62, 1.98)
SWEEP_LEVEL_V    = 1e-6
SWEEP_TABLES     = (("sweep_up.txt", True), ("sweep_down.txt", False))

GUARD_SUPPLY_A = 10e-6
GUARD_MARGIN_V = 0.5
GUARD_SUPPLY   = "i(vsup)"
GUARD_RAIL     = "v(vdd)"
INNER_NETS     = ("v(xdut.pg)", "v(xdut.vpc)", "v(xdut.vnc)", "v(xdut.nst)",
                  "v(xdut.ng)", "v(xdut.r1top)", "v(xdut.gout)")
GUARD_NETS     = ("v(vref)",) + INNER_NETS
BUFFER_NETS    = ("v(xdut.vr)", "v(xdut.vns)", "v(xdut.out1)", "v(xdut.tail)")
PROBED_NETS    = GUARD_NETS + BUFFER_NETS

STARTUP_COLUMNS = ("time", "v(vref)", "i(vsup)", "i(vst1)", "i(vst2)",
                   "v(vdd)") + INNER_NETS + BUFFER_NETS
TEMP_COLUMNS    = ("time", "v(vref)", "v(tsense)", "i(vsup)",
                   "v(vdd)") + INNER_NETS
LINE_COLUMNS    = ("time", "v(vref)", "v(vdd)", "i(vsup)") + INNER_NETS
SWEEP_COLUMNS   = ("v-sweep", "v(vdd)", "v(vref)", "i(vsup)") + INNER_NETS + \
                  BUFFER_NETS

LOG         = "run.log"
LOG_FAILURE = re.compile(r"^\s*(?:error|fatal)\b|timestep too small|"
                         r"simulation\(s\) aborted",
                         re.IGNORECASE | re.MULTILINE)

RATIO_TABLE = "ratio.txt"
RATIO_INPUT = "ma"
RATIO_SIGN  = {"nfet_01v8": 1, "pfet_01v8": -1}


class MeasureError(Exception):
    """An input from which no figure can be measured."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_table(path, columns):
    """Return the columns of a wrdata table written with wr_vecnames and
    wr_singlescale, as a dict of float lists, or raise MeasureError."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})")

    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: is empty")
    header = tuple(lines[0].split())
    if header != tuple(columns):
        missing = [name for name in columns if name not in header]
        lacking = f", lacking {' '.join(missing)}" if missing else ""
        raise MeasureError(f"{path}: columns {' '.join(header)!r}, "
                           f"expected {' '.join(columns)!r}{lacking}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: has {len(lines) - 1} rows of data")

    table = {name: [] for name in columns}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, "
                               f"expected {len(columns)}")
        for name, field in zip(columns, fields):
            table[name].append(_finite(path, number, field))
    return table


def _finite(path, number, field):
    """Return a field of a table as a finite float, or raise MeasureError."""
    try:
        value = float(field)
    except ValueError:
        raise MeasureError(f"{path}:{number}: {field!r} is not a number")
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{number}: {field!r} is not finite")
    return value


def read_transient(path, columns, stop=RUN_S):
    """Return a transient table that starts at 0 and reaches stop."""
    table = read_table(path, columns)
    time = table[columns[0]]
    if time[0] != 0:
        raise MeasureError(f"{path}: starts at {time[0]:g} s, not at 0")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not always increase")
    if abs(time[-1] - stop) > 1e-6 * stop:
        raise MeasureError(f"{path}: ends at {time[-1]:g} s, "
                           f"not at {stop:g} s")
    return table


# ----------------------------------------------------------------------------
# Void runs
# ----------------------------------------------------------------------------

def check_log(path):
    """Raise MeasureError if the ngspice log at path is missing or holds a
    line of an error, a fatal error or an aborted simulation."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})")

    for number, line in enumerate(lines, start=1):
        if LOG_FAILURE.search(line):
            raise MeasureError(f"{path}:{number}: ngspice failed: "
                               f"{line.strip()!r}")


def guard(path, table, rows=None, nets=GUARD_NETS, supply=GUARD_SUPPLY,
          rail=GUARD_RAIL):
    """Raise MeasureError at the first of rows (indices into the table,
    every row by default) in which the supply current passes GUARD_SUPPLY_A
    in magnitude or a net leaves -GUARD_MARGIN_V to the row's vdd plus
    GUARD_MARGIN_V.

    Either marks a false state of the xhigh body model, in which a figure
    can still look plausible, so the run is void.
    """
    for name in (supply, rail) + tuple(nets):
        if name not in table:
            raise MeasureError(f"{path}: has no column {name} to guard")
    count = len(table[supply])

    for index in range(count) if rows is None else rows:
        row = range(count)[index]
        if "time" in table:
            where = f"at {table['time'][row]:g} s"
        else:
            where = f"in row {row + 1}"

        current = table[supply][row]
        if abs(current) > GUARD_SUPPLY_A:
            raise MeasureError(f"{path}: {supply} is {current:g} A "
                               f"{where}, beyond {GUARD_SUPPLY_A:g} A in "
                               f"magnitude, so the run is void")

        low = -GUARD_MARGIN_V
        high = table[rail][row] + GUARD_MARGIN_V
        for name in nets:
            value = table[name][row]
            if not low <= value <= high:
                raise MeasureError(f"{path}: {name} is {value:g} V {where}, "
                                   f"outside {low:g} to {high:g} V, so the "
                                   f"run is void")


# ----------------------------------------------------------------------------
# Waveform measures
# ----------------------------------------------------------------------------

def _interpolate(time, values, at):
    for index in range(1, len(time)):
        if time[index] >= at:
            share = (at - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise MeasureError(f"time {at:g} s is after the end of the run")


def final_value(time, values, span=FINAL_S):
    """Return the time-weighted mean of the last span of a waveform."""
    start = time[-1] - span
    if start < time[0]:
        raise MeasureError(f"run of {time[-1] - time[0]:g} s is shorter "
                           f"than the {span:g} s final span")
    points = [(start, _interpolate(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if t > start]
    area = sum((t1 - t0) * (v0 + v1) / 2
               for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / span


def settle_time(time, values, final, band=BAND):
    """Return the last time at which a waveform is outside final ± band.

    The crossing into the band is interpolated between the last sample
    outside and the first inside. A waveform that ends outside gives the
    end of the run.
    """
    high = final + band * abs(final)
    low = final - band * abs(final)
    outside = [index for index, value in enumerate(values)
               if not low <= value <= high]
    if not outside:
        return time[0]
    last = outside[-1]
    if last == len(values) - 1:
        return time[-1]
    edge = high if values[last] > high else low
    share = (edge - values[last]) / (values[last + 1] - values[last])
    return time[last] + share * (time[last + 1] - time[last])


def in_window(value, window=WINDOW_V):
    return window[0] <= value <= window[1]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def startup_run(table):
    """Return the settling time, supply current, start-up device current
    and final output of one start-up transient."""
    time = table["time"]
    final = final_value(time, table["v(vref)"])
    if in_window(final):
        settle = settle_time(time, table["v(vref)"], final)
    else:
        settle = time[-1]
    # ngspice counts a source's current into its positive node
    supply = -final_value(time, table["i(vsup)"])
    start_off = (abs(final_value(time, table["i(vst1)"]))
                 + abs(final_value(time, table["i(vst2)"])))
    return {"settle_s": settle, "idd_a": supply,
            "start_off_a": start_off, "final_v": final}


def startup_figures(noload, load):
    """Return the startup figures from the no-load and 10 pF runs."""
    runs = (startup_run(noload), startup_run(load))
    return {
        "settle_us":    max(run["settle_s"] for run in runs) * 1e6,
        "idd_ua":       max(run["idd_a"] for run in runs) * 1e6,
        "start_off_na": max(run["start_off_a"] for run in runs) * 1e9,
        "vref_v":       runs[0]["final_v"],
    }


def tc_ppm(temperatures, finals):
    """Return the box-method temperature coefficient in ppm/C."""
    if len(finals) != len(temperatures) or len(finals) < 2:
        raise MeasureError(f"{len(finals)} final values for "
                           f"{len(temperatures)} temperatures")
    for temperature, final in zip(temperatures, finals):
        if not in_window(final):
            raise MeasureError(f"final value {final:g} V at {temperature:g} C "
                               f"is outside {WINDOW_V[0]:g} to {WINDOW_V[1]:g} V")
    span = max(temperatures) - min(temperatures)
    mean = sum(finals) / len(finals)
    return (max(finals) - min(finals)) / (mean * span) * 1e6


def line_regulation(supplies, finals):
    """Return the line regulation in %/V from the lowest, middle and
    highest supply and their final outputs."""
    if len(supplies) != 3 or len(finals) != 3:
        raise MeasureError("line regulation needs exactly three supplies")
    for supply, final in zip(supplies, finals):
        if not in_window(final):
            raise MeasureError(f"final value {final:g} V at {supply:g} V "
                               f"is outside {WINDOW_V[0]:g} to {WINDOW_V[1]:g} V")
    order = sorted(range(3), key=lambda index: supplies[index])
    low, middle, high = order
    step = supplies[high] - supplies[low]
    if step <= 0:
        raise MeasureError("line regulation needs distinct supplies")
    return (finals[high] - finals[low]) / (step * finals[middle]) * 100


def sweep_levels(span=SWEEP_SPAN_V, step=SWEEP_STEP_V):
    """Return the supply levels of a DC sweep over span, rising."""
    count = round((span[1] - span[0]) / step)
    return [span[0] + index * (span[1] - span[0]) / count
            for index in range(count + 1)]


def read_sweep(path, rising):
    """Return the output of one DC supply sweep at every level of the span,
    in rising order, after checking that its points are the levels of the
    span in the direction of the sweep and guarding every point."""
    table = read_table(path, SWEEP_COLUMNS)
    levels = sweep_levels()
    if not rising:
        levels = levels[::-1]
    if len(table["v(vdd)"]) != len(levels):
        raise MeasureError(f"{path}: has {len(table['v(vdd)'])} points, "
                           f"the sweep {len(levels)}")
    for number, level in enumerate(levels, start=1):
        for name in ("v-sweep", "v(vdd)"):
            value = table[name][number - 1]
            if abs(value - level) > SWEEP_LEVEL_V:
                raise MeasureError(f"{path}: point {number} has {name} at "
                                   f"{value:g} V, not at {level:g} V")
    guard(path, table, nets=PROBED_NETS)
    output = table["v(vref)"]
    return output if rising else output[::-1]


def sweep_disagreement(up, down):
    """Return the largest difference in mV between the upward and the
    downward sweep, each given at the same levels."""
    if len(up) != len(down) or not up:
        raise MeasureError(f"the upward sweep has {len(up)} points and the "
                           f"downward one {len(down)}")
    return max(abs(rising - falling) for rising, falling in zip(up, down)) * 1e3


# ----------------------------------------------------------------------------
# Mirror ratio table
# ----------------------------------------------------------------------------

def _ratio_row(path, number, fields):
    if len(fields) != 7 or fields[5] != "=":
        raise MeasureError(f"{path}:{number}: expected 'MIRROR DEVICE MODEL "
                           f"UNITS i(VSOURCE) = CURRENT', got {' '.join(fields)!r}")
    mirror, device, model, units, vector, _, field = fields
    if vector.lower() != f"i(v{device}_{mirror})".lower():
        raise MeasureError(f"{path}:{number}: {vector} is not the current "
                           f"of {mirror} {device}")
    if model not in RATIO_SIGN:
        raise MeasureError(f"{path}:{number}: unknown model {model!r}")
    if not (units.isascii() and units.isdigit()) or int(units) < 1:
        raise MeasureError(f"{path}:{number}: {units!r} is not a unit count")
    current = _finite(path, number, field)
    if current == 0:
        raise MeasureError(f"{path}:{number}: {mirror} {device} carries "
                           f"no current")
    if current * RATIO_SIGN[model] < 0:
        raise MeasureError(f"{path}:{number}: {mirror} {device} carries "
                           f"{current:g} A, of the wrong sign for a {model}")
    return mirror, device, model, int(units), abs(current)


def read_ratio(path):
    """Return the mirrors of a ratio table as a dict of mirror name to
    (model, [(device, units, current magnitude)]), with the input first,
    or raise MeasureError.

    The table opens with the names of every mirror of the bench, holds one
    row for each device, and closes with 'end'.
    """
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})")

    lines = [line.split() for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: is empty")
    if lines[0][0] != "mirrors" or len(lines[0]) < 2:
        raise MeasureError(f"{path}: does not open with the list of mirrors")
    names = lines[0][1:]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: lists a mirror twice")
    if lines[-1] != ["end"]:
        raise MeasureError(f"{path}: does not close with 'end', so it was "
                           f"cut short")

    mirrors = {}
    for number, fields in enumerate(lines[1:-1], start=2):
        mirror, device, model, units, current = _ratio_row(path, number, fields)
        if mirror not in names:
            raise MeasureError(f"{path}:{number}: {mirror} is not in the "
                               f"list of mirrors")
        known, devices = mirrors.setdefault(mirror, (model, []))
        if model != known:
            raise MeasureError(f"{path}:{number}: {mirror} is both {known} "
                               f"and {model}")
        if any(device == seen for seen, _, _ in devices):
            raise MeasureError(f"{path}:{number}: {mirror} {device} is "
                               f"listed twice")
        if (device == RATIO_INPUT) != (not devices):
            raise MeasureError(f"{path}:{number}: {mirror} does not start "
                               f"with its input {RATIO_INPUT}")
        devices.append((device, units, current))

    for name in names:
        if name not in mirrors:
            raise MeasureError(f"{path}: mirror {name} has no rows")
        if len(mirrors[name][1]) < 2:
            raise MeasureError(f"{path}: mirror {name} has no output")
    return mirrors


def ratio_errors(mirrors):
    """Return (mirror, device, error in %) of every output device, the
    error taken from the input current scaled by the unit counts."""
    errors = []
    for mirror, (_, devices) in mirrors.items():
        _, input_units, input_current = devices[0]
        for device, units, current in devices[1:]:
            expected = input_current * units / input_units
            errors.append((mirror, device, (current / expected - 1) * 100))
    return errors


def worst_error(errors):
    """Return the entry of errors with the error of largest magnitude."""
    if not errors:
        raise MeasureError("no output device to measure")
    return max(errors, key=lambda entry: abs(entry[2]))


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def _label(value):
    return f"{value:g}"


def startup(folder):
    check_log(os.path.join(folder, LOG))
    runs = []
    for name in ("startup_noload.txt", "startup_load.txt"):
        path = os.path.join(folder, name)
        table = read_transient(path, STARTUP_COLUMNS)
        # only the end is guarded, because the supply ramp alone draws close
        # to GUARD_SUPPLY_A
        guard(path, table, [-1], PROBED_NETS)
        runs.append(table)
    return startup_figures(*runs)


def temp(folder):
    check_log(os.path.join(folder, LOG))
    finals = []
    for temperature in TEMPERATURES:
        path = os.path.join(folder, f"temp_{_label(temperature)}.txt")
        table = read_transient(path, TEMP_COLUMNS)
        guard(path, table, [-1])
        # the sense source reads ngspice's own temperature, which a reset
        # would have returned to that of the circuit
        simulated = table["v(tsense)"][-1]
        if abs(simulated - temperature) > TEMP_TOLERANCE_C:
            raise MeasureError(f"{path}: simulated at {simulated:g} C, "
                               f"not at {temperature:g} C")
        finals.append(final_value(table["time"], table["v(vref)"]))
    return {"tc_ppm": tc_ppm(TEMPERATURES, finals)}


def line(folder):
    check_log(os.path.join(folder, LOG))
    supplies, finals = [], []
    for scale in LINE_SCALES:
        path = os.path.join(folder, f"line_{_label(scale)}.txt")
        table = read_transient(path, LINE_COLUMNS)
        guard(path, table, [-1])
        supplies.append(final_value(table["time"], table["v(vdd)"]))
        finals.append(final_value(table["time"], table["v(vref)"]))
    return {"reg_pct_per_v": line_regulation(supplies, finals)}


def sweep(folder):
    check_log(os.path.join(folder, LOG))
    up, down = (read_sweep(os.path.join(folder, name), rising)
                for name, rising in SWEEP_TABLES)
    return {"disagree_mv": sweep_disagreement(up, down)}


def ratio(folder):
    mirror, device, error = worst_error(
        ratio_errors(read_ratio(os.path.join(folder, RATIO_TABLE))))
    print(f"worst mirror: {mirror} {device}")
    return {"err_pct": error}


def loop(folder):
    from daptile import loopgain
    return loopgain.loop(folder)


def step(folder):
    from daptile import loopgain
    return loopgain.step(folder)


# ----------------------------------------------------------------------------
# After a start-up transient: noise, psrr, load
# ----------------------------------------------------------------------------

OP_AGREE_V      = 1e-3
OP_COLUMNS      = ("time", "v(vref)", "i(vsup)", "v(vdd)") + PROBED_NETS[1:]
OP_NAMES        = OP_COLUMNS[1:]
NOISE_BAND_HZ   = (1, 1e3)
NOISE_COLUMNS   = ("frequency", "onoise_spectrum")
NOISE_RESISTORS = ("rone", "rtwo")
NOISE_ADDED     = {"rone": ("@rnone[resistance]", "@gnone[gain]"),
                   "rtwo": ("@rntwo[resistance]", "@gntwo[gain]")}
NOISE_MATCH     = 1e-5
PSRR_HZ         = 100
PSRR_NAMES      = ("psrr_hz", "supply_gain")
LOAD_RUN_S      = 1.4e-3
LOAD_STEPS      = ((0.0, 1.0e-3), (-100e-9, 1.2e-3), (100e-9, 1.4e-3))
LOAD_SETTLE_S   = 100e-6
LOAD_SETTLE_V   = 10e-6
LOAD_SUPPLY     = 0.1
PRINTED         = re.compile(r"(\S+) = (\S+)")


def read_values(path, names):
    """Return the values of a file of 'name = value' lines, as ngspice's
    print writes them, holding each of names exactly once and nothing
    else, or raise MeasureError."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})")

    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = PRINTED.fullmatch(line.strip())
        if not match:
            raise MeasureError(f"{path}:{number}: {line.strip()!r} is not "
                               f"a line 'name = value'")
        name, field = match.groups()
        if name not in names:
            raise MeasureError(f"{path}:{number}: {name} is not one of "
                               f"{' '.join(names)}")
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} is printed twice")
        values[name] = _finite(path, number, field)

    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: lacks {' '.join(missing)}")
    return values


def transient_end(path):
    """Return the last row of a guarded start-up transient as a dict."""
    table = read_transient(path, OP_COLUMNS)
    guard(path, table, [-1], PROBED_NETS)
    return {name: values[-1] for name, values in table.items()}


def operating_point(path, state):
    """Guard an operating point given as a dict of its printed values."""
    guard(path, {name: [value] for name, value in state.items()},
          nets=PROBED_NETS)
    output = state["v(vref)"]
    if not in_window(output):
        raise MeasureError(f"{path}: v(vref) is {output:g} V, outside "
                           f"{WINDOW_V[0]:g} to {WINDOW_V[1]:g} V")


def agree(path, state, end):
    """Raise MeasureError if an operating point and the end of the start-up
    transient differ in v(vref) by more than OP_AGREE_V."""
    difference = state["v(vref)"] - end["v(vref)"]
    if abs(difference) > OP_AGREE_V:
        raise MeasureError(f"{path}: v(vref) is {state['v(vref)']:.6g} V at "
                           f"the operating point and {end['v(vref)']:.6g} V "
                           f"at the end of the transient, "
                           f"{difference * 1e3:+.4g} mV apart, beyond "
                           f"{OP_AGREE_V * 1e3:g} mV, so the run is void")


def checked_point(path, names, end):
    """Return the guarded operating point printed at path, which must agree
    with the end of the start-up transient."""
    state = read_values(path, names)
    operating_point(path, state)
    agree(path, state, end)
    return state


def noise_band(path):
    """Check that a noise spectrum spans NOISE_BAND_HZ with positive
    densities, as its integral must."""
    table = read_table(path, NOISE_COLUMNS)
    frequency = table["frequency"]
    low, high = NOISE_BAND_HZ
    if (abs(frequency[0] - low) > 1e-6 * low
            or abs(frequency[-1] - high) > 1e-6 * high):
        raise MeasureError(f"{path}: spans {frequency[0]:g} to "
                           f"{frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    for index, density in enumerate(table["onoise_spectrum"]):
        if density <= 0:
            raise MeasureError(f"{path}:{index + 2}: density {density:g} "
                               f"V/sqrt(Hz) is not positive")


def added_noise(path, state):
    """Check that every added resistor holds its operating-point value and
    its conductance minus the inverse of it, as the noise analysis saw
    them."""
    names = [name for pair in NOISE_ADDED.values() for name in pair]
    values = read_values(path, tuple(names))
    for resistor, (resistance, gain) in NOISE_ADDED.items():
        expected = state[resistor]
        if abs(values[resistance] / expected - 1) > NOISE_MATCH:
            raise MeasureError(f"{path}: {resistance} is "
                               f"{values[resistance]:g} ohm, not the "
                               f"{expected:g} ohm of {resistor}")
        if abs(values[gain] * expected + 1) > NOISE_MATCH:
            raise MeasureError(f"{path}: {gain} is {values[gain]:g} S, not "
                               f"minus the inverse of {expected:g} ohm")


def noise(folder):
    check_log(os.path.join(folder, LOG))
    end = transient_end(os.path.join(folder, "noise_tran.txt"))
    path = os.path.join(folder, "noise_op.txt")
    state = checked_point(path, OP_NAMES + NOISE_RESISTORS, end)
    for name in NOISE_RESISTORS:
        if state[name] <= 0:
            raise MeasureError(f"{path}: {name} is {state[name]:g} ohm, not "
                               f"positive")
    added_noise(os.path.join(folder, "noise_added.txt"), state)
    noise_band(os.path.join(folder, "noise_spectrum.txt"))

    path = os.path.join(folder, "noise_total.txt")
    total = read_values(path, ("onoise_total",))["onoise_total"]
    if total <= 0:
        raise MeasureError(f"{path}: onoise_total is {total:g} V, not "
                           f"positive")
    return {"vn_uvrms": total * 1e6,
            "r1_mohm":  state["rone"] * 1e-6,
            "r2_mohm":  state["rtwo"] * 1e-6}


def psrr(folder):
    check_log(os.path.join(folder, LOG))
    end = transient_end(os.path.join(folder, "psrr_tran.txt"))
    checked_point(os.path.join(folder, "psrr_op.txt"), OP_NAMES, end)

    path = os.path.join(folder, "psrr_ac.txt")
    values = read_values(path, PSRR_NAMES)
    if abs(values["psrr_hz"] - PSRR_HZ) > 1e-6 * PSRR_HZ:
        raise MeasureError(f"{path}: the gain is read at "
                           f"{values['psrr_hz']:g} Hz, not {PSRR_HZ:g} Hz")
    gain = values["supply_gain"]
    if gain <= 0:
        raise MeasureError(f"{path}: supply_gain is {gain:g}, not positive")
    return {"psrr_db": -20 * math.log10(gain)}


def load_row(path, table, end):
    """Return the index of the row at the end of one load step, which must
    pass the guard."""
    rows = [index for index, at in enumerate(table["time"])
            if abs(at - end) <= 1e-9]
    if len(rows) != 1:
        raise MeasureError(f"{path}: has {len(rows)} rows at {end:g} s, "
                           f"the end of a load step, not one")
    guard(path, table, rows, PROBED_NETS)
    return rows[0]


def load_output(path, table, end):
    """Return the output at the end of one load step, which must have
    settled within LOAD_SETTLE_V over the last LOAD_SETTLE_S."""
    time = table["time"]
    output = table["v(vref)"][load_row(path, table, end)]
    move = output - _interpolate(time, table["v(vref)"], end - LOAD_SETTLE_S)
    if abs(move) > LOAD_SETTLE_V:
        raise MeasureError(f"{path}: v(vref) moves {move * 1e6:+.3g} uV in "
                           f"the last {LOAD_SETTLE_S * 1e6:g} us before "
                           f"{end:g} s, beyond {LOAD_SETTLE_V * 1e6:g} uV, "
                           f"so it has not settled")
    if not in_window(output):
        raise MeasureError(f"{path}: v(vref) is {output:g} V at {end:g} s, "
                           f"outside {WINDOW_V[0]:g} to {WINDOW_V[1]:g} V")
    return output


def load(folder):
    check_log(os.path.join(folder, LOG))
    path = os.path.join(folder, "load_tran.txt")
    table = read_transient(path, OP_COLUMNS, LOAD_RUN_S)
    outputs = {current: load_output(path, table, end)
               for current, end in LOAD_STEPS}

    # the class A output stage takes every load from the supply
    supply = {current: -table["i(vsup)"][load_row(path, table, end)]
              for current, end in LOAD_STEPS}
    for current, _ in LOAD_STEPS[1:]:
        change = supply[current] - supply[0.0]
        if abs(change / current - 1) > LOAD_SUPPLY:
            raise MeasureError(f"{path}: the supply current moves "
                               f"{change:g} A for a load of {current:g} A, "
                               f"so the load is not the one measured")

    drawn, pushed, unloaded = outputs[100e-9], outputs[-100e-9], outputs[0.0]
    return {"reg_pct":       abs(drawn - pushed) / unloaded * 100,
            "vref_pushed_v": pushed,
            "vref_0_v":      unloaded,
            "vref_drawn_v":  drawn}


BENCHES = {
    "startup":       startup,
    "temp":          temp,
    "temp_restored": temp,
    "line":          line,
    "sweep":         sweep,
    "ratio":         ratio,
    "loop":          loop,
    "step":          step,
    "noise":         noise,
    "psrr":          psrr,
    "load":          load,
}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(f"usage: python3 -m daptile.measure "
              f"{{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) == 2 else os.environ.get(
        "SIGNOFF_DIR")
    if not folder:
        print("error: no folder given and SIGNOFF_DIR is not set",
              file=sys.stderr)
        return 1

    try:
        figures = BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    # Run main from the imported module: loopgain imports that module, and
    # its MeasureError must be the one that main catches.
    from daptile import measure
    sys.exit(measure.main())
