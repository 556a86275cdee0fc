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
SWEEP_S          = 88e-3
SWEEP_STEP_V     = 0.01
SWEEP_TOP_V      = 1.98
SWEEP_SPAN_V     = (1.62, 1.98)

GUARD_SUPPLY_A = 10e-6
GUARD_MARGIN_V = 0.5
GUARD_SUPPLY   = "i(vsup)"
GUARD_RAIL     = "v(vdd)"
INNER_NETS     = ("v(xdut.pg)", "v(xdut.vpc)", "v(xdut.vnc)", "v(xdut.nst)",
                  "v(xdut.ng)", "v(xdut.r1top)", "v(xdut.gout)")
GUARD_NETS     = ("v(vref)",) + INNER_NETS

STARTUP_COLUMNS = ("time", "v(vref)", "i(vsup)", "i(vst1)", "i(vst2)",
                   "v(vdd)") + INNER_NETS
TEMP_COLUMNS    = ("time", "v(vref)", "v(tsense)", "i(vsup)",
                   "v(vdd)") + INNER_NETS
LINE_COLUMNS    = ("time", "v(vref)", "v(vdd)", "i(vsup)") + INNER_NETS
SWEEP_COLUMNS   = ("time", "v(vdd)", "v(vref)", "i(vsup)") + INNER_NETS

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


def _at_supply(supply, output, level):
    if abs(level - supply[-1]) <= 1e-6 * abs(level):
        return output[-1]
    for index in range(1, len(supply)):
        low, high = supply[index - 1], supply[index]
        if low <= level <= high and high > low:
            share = (level - low) / (high - low)
            return output[index - 1] + share * (output[index] - output[index - 1])
    raise MeasureError(f"the sweep does not pass {level:g} V")


def split_sweep(table, top=SWEEP_TOP_V):
    """Return the upward and the downward half of a supply ramp, each as
    rising supply and output lists."""
    supply, output = table["v(vdd)"], table["v(vref)"]
    peak = max(range(len(supply)), key=lambda index: supply[index])
    if abs(supply[peak] - top) > 1e-6 * top:
        raise MeasureError(f"the sweep peaks at {supply[peak]:g} V, "
                           f"not at {top:g} V")
    up = (supply[:peak + 1], output[:peak + 1])
    down = (supply[peak:][::-1], output[peak:][::-1])
    for name, (levels, _) in (("upward", up), ("downward", down)):
        if any(later < earlier for earlier, later in zip(levels, levels[1:])):
            raise MeasureError(f"the {name} half of the sweep is not monotonic")
    return up, down


def sweep_disagreement(up, down, span=SWEEP_SPAN_V, step=SWEEP_STEP_V):
    """Return the largest difference in mV between the upward and the
    downward sweep at every step over span."""
    count = round((span[1] - span[0]) / step)
    levels = [span[0] + index * (span[1] - span[0]) / count
              for index in range(count + 1)]
    return max(abs(_at_supply(*up, level) - _at_supply(*down, level))
               for level in levels) * 1e3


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
        guard(path, table, [-1])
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
    path = os.path.join(folder, "sweep.txt")
    table = read_transient(path, SWEEP_COLUMNS, SWEEP_S)
    # every row of the span that the figure is read from is guarded; near
    # 0 V the inner nets sit within a few hundred mV of the margin
    guard(path, table, [index for index, supply in enumerate(table["v(vdd)"])
                        if supply >= SWEEP_SPAN_V[0]])
    return {"disagree_mv": sweep_disagreement(*split_sweep(table))}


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


BENCHES = {
    "startup":       startup,
    "temp":          temp,
    "temp_restored": temp,
    "line":          line,
    "sweep":         sweep,
    "ratio":         ratio,
    "loop":          loop,
    "step":          step,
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
