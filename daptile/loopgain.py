# ----------------------------------------------------------------------------
# loopgain.py: buffer phase margin from the injection tables
# ----------------------------------------------------------------------------

import cmath
import math
import os

from daptile.measure import (INNER_NETS, LOG, RUN_S, WINDOW_V, MeasureError,
                             _finite, check_log, guard, in_window,
                             read_transient)

# ----------------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------------

STATES              = ("asrun", "restored")
LOADS               = {"-100n": -100e-9, "0": 0.0, "100n": 100e-9}
SWEEP               = (1.0, 100e6, 40)
LOW_GAIN_DB         = 40
LOAD_SHIFT          = 0.01
AGREEMENT_V         = 1e-3
SEED_LOG            = "seed.log"
SEED_TABLE          = "seed.txt"
STEP_LOG            = "step.log"
STEP_POINT          = "100n"
STEP_V              = 2e-3
STEP_AT_S           = 5e-6
STEP_STOP_S         = 105e-6
FINAL_SPAN_S        = 20e-6
OVERSHOOT_AGREEMENT = 0.05
RISE_AGREEMENT      = 1.5
OP_FALLBACK         = "Transient op started"

BLOCK_NETS = tuple(name[len("v(xdut."):-1] for name in INNER_NETS)
NETS       = BLOCK_NETS + ("vr", "n1", "out1", "tail", "vns", "cz")


def copy_columns(copy):
    """The op columns of the copy of the block named x<copy>."""
    return ((f"v(vdd{copy})", f"i(vsup{copy})", f"v(vref{copy})",
             f"v(fb{copy})") + tuple(f"v(x{copy}.{net})" for net in NETS))


OP_COLUMNS   = ("load",) + copy_columns("v") + copy_columns("i")
SEED_COLUMNS = (("time", "v(vdd)", "i(vsup)", "v(vref)", "v(fb)")
                + tuple(f"v(xs.{net})" for net in NETS))
AC_COLUMNS   = ("frequency", "v(vrefv)", "v(vrefv)", "v(fbv)", "v(fbv)",
                "i(vinji)", "i(vinji)")
STEP_COLUMNS = (("time", "v(vref)", "v(fb)", "i(vsup)", "v(vdd)")
                + tuple(f"v(xdut.{net})" for net in NETS))


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_rows(path, columns):
    """Return the rows of a wrdata table whose header is exactly columns,
    as lists of floats, or raise MeasureError."""
    try:
        with open(path) as stream:
            lines = [line for line in stream.read().splitlines()
                     if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})")
    if not lines:
        raise MeasureError(f"{path}: is empty")
    header = tuple(lines[0].split())
    if header != tuple(columns):
        raise MeasureError(f"{path}: columns {' '.join(header)!r}, "
                           f"expected {' '.join(columns)!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, "
                               f"expected {len(columns)}")
        rows.append([_finite(path, number, field) for field in fields])
    if not rows:
        raise MeasureError(f"{path}: has no rows of data")
    return rows


def read_point(path, columns):
    """Return the one row of an operating-point table as a dict."""
    rows = read_rows(path, columns)
    if len(rows) != 1:
        raise MeasureError(f"{path}: has {len(rows)} rows, not one "
                           f"operating point")
    return dict(zip(columns, rows[0]))


def read_ac(path, sweep=SWEEP):
    """Return the frequencies and the complex v(vrefv), v(fbv) and i(vinji)
    of an ac table, after checking its sweep."""
    rows = read_rows(path, AC_COLUMNS)
    start, stop, per_decade = sweep
    count = round(math.log10(stop / start) * per_decade) + 1
    frequency = [row[0] for row in rows]
    if len(rows) != count:
        raise MeasureError(f"{path}: has {len(rows)} frequencies, the sweep "
                           f"from {start:g} to {stop:g} Hz has {count}")
    if abs(frequency[0] - start) > 1e-9 * start:
        raise MeasureError(f"{path}: starts at {frequency[0]:g} Hz, "
                           f"not at {start:g} Hz")
    if abs(frequency[-1] - stop) > 1e-6 * stop:
        raise MeasureError(f"{path}: ends at {frequency[-1]:g} Hz, "
                           f"not at {stop:g} Hz")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise MeasureError(f"{path}: frequency does not always increase")
    vref = [complex(row[1], row[2]) for row in rows]
    fb = [complex(row[3], row[4]) for row in rows]
    current = [complex(row[5], row[6]) for row in rows]
    return frequency, vref, fb, current


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def loop_gain(vref, fb, current):
    """Return the loop gain at each point from the voltage injection
    (vref and fb of its copy) and the current injection (the current from
    the injection node into vref of its copy)."""
    gain = []
    for index, (output, gate, share) in enumerate(zip(vref, fb, current)):
        try:
            voltage = -output / gate
            ratio = share / (1 - share)
            gain.append((voltage * ratio - 1) / (voltage + ratio + 2))
        except ZeroDivisionError:
            raise MeasureError(f"point {index + 1} of the sweep divides by "
                               f"zero, so no loop gain is defined there")
    return gain


def unwrapped_phase(gain):
    """Return the phase of each point in degrees, continuous from the first
    point, which lies in -180 to 180."""
    phases = []
    for value in gain:
        phase = math.degrees(cmath.phase(value))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def crossings(frequency, gain):
    """Return (frequency, falling, margin in degrees) of every unity
    crossing, interpolated in log frequency between the two points."""
    if not all(gain):
        raise MeasureError(f"the loop gain is zero at "
                           f"{frequency[gain.index(0)]:g} Hz")
    decibels = [20 * math.log10(abs(value)) for value in gain]
    phases = unwrapped_phase(gain)
    found = []
    for index in range(1, len(gain)):
        before, after = decibels[index - 1], decibels[index]
        if (before > 0) == (after > 0):
            continue
        share = before / (before - after)
        low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
        phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
        found.append((10 ** (low + share * (high - low)), before > 0,
                      180 + phase))
    return found


def least_margin(found):
    """Return the crossing of found with the least margin."""
    if not found:
        raise MeasureError("no unity crossing to take a margin from")
    return min(found, key=lambda crossing: crossing[2])


def margins(frequency, gain, name):
    """Return the unity crossings of one analysis, or raise MeasureError if
    its loop gain is under LOW_GAIN_DB at the first frequency, is not
    negative feedback there, never crosses unity or returns above it."""
    low = gain[0]
    low_db = 20 * math.log10(abs(low)) if low else -math.inf
    if low_db < LOW_GAIN_DB:
        raise MeasureError(f"{name}: loop gain {low_db:.1f} dB at "
                           f"{frequency[0]:g} Hz, under {LOW_GAIN_DB} dB")
    if low.real <= 0:
        raise MeasureError(f"{name}: loop gain at {frequency[0]:g} Hz has a "
                           f"phase of {math.degrees(cmath.phase(low)):.1f} "
                           f"deg, so the loop is not negative feedback there")
    found = crossings(frequency, gain)
    if not found:
        raise MeasureError(f"{name}: no unity crossing up to "
                           f"{frequency[-1]:g} Hz")
    if len(found) > 1:
        raise MeasureError(f"{name}: loop gain returns above unity at "
                           f"{found[1][0]:.4g} Hz after its first crossing "
                           f"at {found[0][0]:.4g} Hz")
    return found


# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------

def check_op_log(path):
    """Raise MeasureError if the ngspice log at path failed or holds an
    operating point that ngspice found only by its transient fallback.

    The fallback runs a short transient when gmin and source stepping both
    fail and takes its end as the operating point, which in this block is
    far from the DC solution, and it says so only in a note.
    """
    check_log(path)
    with open(path) as stream:
        for number, line in enumerate(stream, start=1):
            if OP_FALLBACK in line:
                raise MeasureError(f"{path}:{number}: an operating point did "
                                   f"not converge and ngspice took the end "
                                   f"of a transient instead")


def check_copy(path, point, copy):
    """Guard one copy of the block in an operating point and return its
    vref."""
    columns = copy_columns(copy)
    table = {name: [point[name]] for name in columns}
    guard(path, table, nets=columns[2:], supply=columns[1], rail=columns[0])
    vref = point[columns[2]]
    if not in_window(vref):
        raise MeasureError(f"{path}: {columns[2]} is {vref:g} V, outside "
                           f"{WINDOW_V[0]:g} to {WINDOW_V[1]:g} V")
    return vref


def check_point(path, point, load):
    """Guard both copies of an operating point, check its load and that
    the copies agree, and return v(vrefv)."""
    if abs(point["load"] - LOADS[load]) > 1e-3 * 100e-9:
        raise MeasureError(f"{path}: load {point['load']:g} A, "
                           f"not {LOADS[load]:g} A")
    voltage = check_copy(path, point, "v")
    check_copy(path, point, "i")
    for net_v, net_i in zip(copy_columns("v")[2:], copy_columns("i")[2:]):
        if abs(point[net_v] - point[net_i]) > AGREEMENT_V:
            raise MeasureError(f"{path}: {net_v} is {point[net_v]:g} V and "
                               f"{net_i} {point[net_i]:g} V, so the copies "
                               f"of the block are in different states")
    return voltage


def check_seed(folder):
    """Guard the end of the seed's start-up transient and return it."""
    path = os.path.join(folder, SEED_TABLE)
    table = read_transient(path, SEED_COLUMNS, RUN_S)
    point = {name: values[-1] for name, values in table.items()}
    guard(path, {name: [value] for name, value in point.items()},
          nets=SEED_COLUMNS[3:])
    if not in_window(point["v(vref)"]):
        raise MeasureError(f"{path}: v(vref) is {point['v(vref)']:g} V, "
                           f"outside {WINDOW_V[0]:g} to {WINDOW_V[1]:g} V")
    return point


def seed_agreement(seed, point, path):
    """Raise MeasureError unless the unloaded as-run operating point equals
    the seed that its nodesets came from."""
    for column, seeded in zip(copy_columns("v")[2:], SEED_COLUMNS[3:]):
        if abs(point[column] - seed[seeded]) > AGREEMENT_V:
            raise MeasureError(f"{path}: {column} is {point[column]:g} V, "
                               f"and the seed operating point has "
                               f"{seed[seeded]:g} V")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def analyses(folder):
    """Return (state, load, crossings) of every analysis of a loop run."""
    check_op_log(os.path.join(folder, SEED_LOG))
    check_op_log(os.path.join(folder, LOG))
    seed = check_seed(folder)

    results = []
    for state in STATES:
        points = {}
        for load in LOADS:
            path = os.path.join(folder, f"op_{state}_{load}.txt")
            point = read_point(path, OP_COLUMNS)
            points[load] = check_point(path, point, load)
            if state == "asrun" and load == "0":
                seed_agreement(seed, point, path)
        unloaded = points["0"]
        for load, vref in points.items():
            if abs(vref / unloaded - 1) > LOAD_SHIFT:
                raise MeasureError(f"{state} at {load}A: vref is {vref:g} V, "
                                   f"more than {LOAD_SHIFT:.0%} from "
                                   f"{unloaded:g} V unloaded")
        for load in LOADS:
            path = os.path.join(folder, f"ac_{state}_{load}.txt")
            frequency, vref, fb, current = read_ac(path)
            found = margins(frequency, loop_gain(vref, fb, current),
                            f"{state} at {load}A")
            results.append((state, load, found))
    return results


def loop(folder):
    results = analyses(folder)
    worst = min(((state, load) + least_margin(found)
                 for state, load, found in results), key=lambda row: row[4])
    state, load, frequency, _, margin = worst
    print(f"least margin: {state} at {load}A, {frequency:.4g} Hz")
    return {"pm_deg": margin}


# ----------------------------------------------------------------------------
# Second-order comparison
# ----------------------------------------------------------------------------

def margin_of_damping(damping):
    """Phase margin in degrees of the loop gain wn^2 / (s (s + 2 zeta wn))."""
    root = math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)
    return math.degrees(math.atan2(2 * damping, root))


def damping_of_margin(margin):
    """The damping ratio whose two-pole loop has margin, by bisection."""
    if not 0 < margin < 90:
        raise MeasureError(f"a margin of {margin:g} deg has no two-pole "
                           f"damping ratio")
    low, high = 0.0, 100.0
    for _ in range(200):
        middle = (low + high) / 2
        if margin_of_damping(middle) < margin:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def overshoot_of_damping(damping):
    """Step overshoot (a fraction) of the closed second-order loop."""
    if damping >= 1:
        return 0.0
    return math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


def rise_of_loop(margin, crossing):
    """The 10 to 90 % rise time of the closed two-pole loop with margin
    (degrees) at its crossing frequency (Hz). At 90 deg and over, the loop
    is taken as its limit of one pole at the crossing."""
    omega = 2 * math.pi * crossing
    if margin >= 90:
        return math.log(9) / omega
    damping = damping_of_margin(margin)
    natural = omega / math.sqrt(math.sqrt(1 + 4 * damping ** 4)
                                - 2 * damping ** 2)

    def response(moment):
        if damping < 1:
            damped = natural * math.sqrt(1 - damping ** 2)
            return 1 - math.exp(-damping * natural * moment) * (
                math.cos(damped * moment)
                + damping * natural / damped * math.sin(damped * moment))
        if damping == 1:
            return 1 - math.exp(-natural * moment) * (1 + natural * moment)
        root = math.sqrt(damping ** 2 - 1)
        fast, slow = -natural * (damping + root), -natural * (damping - root)
        return 1 + (fast * math.exp(slow * moment)
                    - slow * math.exp(fast * moment)) / (slow - fast)

    def reaches(share):
        low, high = 0.0, 1 / natural
        while response(high) < share:
            low, high = high, 2 * high
        for _ in range(100):
            middle = (low + high) / 2
            if response(middle) < share:
                low = middle
            else:
                high = middle
        return high

    return reaches(0.9) - reaches(0.1)


def step_response(time, values, at=STEP_AT_S, stop=STEP_STOP_S,
                  span=FINAL_SPAN_S):
    """Return the overshoot (a fraction of the step) and the 10 to 90 %
    rise time of a step at time at, from the value just before it and the
    mean of the last span."""
    if abs(time[-1] - stop) > 1e-6 * stop:
        raise MeasureError(f"the step table ends at {time[-1]:g} s, "
                           f"not at {stop:g} s")
    before = [value for moment, value in zip(time, values) if moment < at]
    after = [(moment, value) for moment, value in zip(time, values)
             if moment > at]
    tail = [value for moment, value in zip(time, values)
            if moment >= time[-1] - span]
    if not before or not after:
        raise MeasureError("the step table does not cover the step")
    initial, final = before[-1], sum(tail) / len(tail)
    step = final - initial
    if abs(step) < STEP_V / 2:
        raise MeasureError(f"vref moved {step * 1e3:.3f} mV for a "
                           f"{STEP_V * 1e3:g} mV step")

    def reaches(share):
        for (t0, v0), (t1, v1) in zip(after, after[1:]):
            if (v1 - initial) / step >= share:
                part = (initial + share * step - v0) / (v1 - v0)
                return t0 + part * (t1 - t0)
        raise MeasureError(f"vref never reaches {share:.0%} of its step")

    peak = max(value for _, value in after) if step > 0 else \
        min(value for _, value in after)
    return max(0.0, (peak - final) / step), reaches(0.9) - reaches(0.1)


def step(folder):
    """Margin and crossing frequency of the loop bench against the
    overshoot and rise time of the step bench at the step's load point."""
    results = {(state, load): found for state, load, found in analyses(folder)}
    check_op_log(os.path.join(folder, STEP_LOG))
    figures = {}
    for state in STATES:
        crossing, _, margin = least_margin(results[(state, STEP_POINT)])
        path = os.path.join(folder, f"step_{state}.txt")
        rows = read_rows(path, STEP_COLUMNS)
        table = {name: [row[index] for row in rows]
                 for index, name in enumerate(STEP_COLUMNS)}
        guard(path, table, [-1],
              nets=STEP_COLUMNS[1:3] + STEP_COLUMNS[5:])
        overshoot, rise = step_response(table["time"], table["v(vref)"])

        if margin <= 0:
            raise MeasureError(f"{state}: a margin of {margin:g} deg has no "
                               f"settled step to compare")
        predicted = 0.0 if margin >= 90 else overshoot_of_damping(
            damping_of_margin(margin))
        predicted_rise = rise_of_loop(margin, crossing)

        figures[f"pm_{state}_deg"] = margin
        figures[f"overshoot_{state}_pct"] = 100 * overshoot
        figures[f"overshoot_of_pm_{state}_pct"] = 100 * predicted
        figures[f"rise_{state}_us"] = rise * 1e6
        figures[f"rise_of_loop_{state}_us"] = predicted_rise * 1e6

        if abs(overshoot - predicted) > OVERSHOOT_AGREEMENT:
            raise MeasureError(f"{state}: overshoot {100 * overshoot:.2f} %, "
                               f"and the margin of {margin:.1f} deg gives "
                               f"{100 * predicted:.2f} %")
        if not 1 / RISE_AGREEMENT <= rise / predicted_rise <= RISE_AGREEMENT:
            raise MeasureError(f"{state}: rise time {rise * 1e6:.2f} us, and "
                               f"the crossing at {crossing:.4g} Hz with "
                               f"{margin:.1f} deg gives "
                               f"{predicted_rise * 1e6:.2f} us")
    return figures
