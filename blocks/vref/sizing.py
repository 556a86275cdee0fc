# ----------------------------------------------------------------------------
# sizing.py: vref device sizes from kit facts and budgets
# ----------------------------------------------------------------------------

import argparse
import json
import math
import sys

from daptile.files import write_text

GENERATOR = "blocks/vref/sizing.py"

# ----------------------------------------------------------------------------
# Targets and budgets
# ----------------------------------------------------------------------------

TARGETS = {
    "current_na":     80.0,     # I_U at tt, 27 C
    "current_range":  (60.0, 100.0),
    "k":              8,        # mn2 units around the single mn1
    "mirror_units":   2,        # units a mirror branch
    "trim_segments":  63,       # 64 taps, binary offset
    "code":           32,
    "trim_step":      0.004,    # one trim segment as a share of V_R
    "segment_grid":   0.005,    # um
}

# Budgets of the architecture, section 3.3, and the rules that bound them.
SUPPLY_LIMIT_UA = 2.0
SUPPLY_UNITS = 9                # core 2, cascode bias 2, output 1, bias 2,
                                # sink feed 1, buffer tail 1, and the output
                                # sink's units of I_U on top
STACK_SHARE = 1.0 / 3.0         # pull-up below a third of mnsd
TRIM_RANGE = 0.10               # each side of code 32, as a share of V_R

# Fixed sizes, each chosen for its role only.
FIXED = {
    "unit":    {"nfet": {"model": "nfet_01v8", "w_um": 10.0, "l_um": 10.0},
                "pfet": {"model": "pfet_01v8", "w_um": 10.0, "l_um": 10.0}},
    # wide and short, so that each cascode needs a small V_GS
    "cascode": {"nmos": {"w_um": 5.0, "l_um": 1.0},
                "pmos": {"w_um": 10.0, "l_um": 1.0}},
    # narrow and long diodes set the cascode lines above the device below
    "bias":    {"vnc_diode": {"w_um": 0.5, "l_um": 20.0},
                "vpc_diode": {"w_um": 0.5, "l_um": 20.0}},
    "mnout":   {"w_um": 10.0, "l_um": 10.0},
    # long start-up devices limit the kick current; cst couples nst to vdd
    # during a fast supply ramp, which the stack alone cannot follow
    "startup": {"mnst":  {"w_um": 0.5, "l_um": 20.0},
                "mnst2": {"w_um": 0.5, "l_um": 20.0},
                "cst":   {"w_um": 16.0, "l_um": 16.0},
                "stack_device": {"w_um": 0.5, "l_um": 20.0}},
}

# Buffer of the architecture, section 3.2. The sink line's devices are
# units of I_U / 2, so that every device on it, the diode too, has two.
BUFFER = {
    "pair_l_um":    5.0,            # characterised pair unit, W from the facts
    "output":       {"w_um": 10.0, "l_um": 2.0},
    "output_units": 2,
    "sink":         {"w_um": 4.0, "l_um": 4.0},
    "diode_units":  2,
    "tail_units":   2,
    "bias_units":   2,              # each of ibn0 and ibn1
    "cc_pf":        10.0,
}
PUSH_NA = 100.0                 # load current pushed into vref
OUTPUT_KEPT = 0.5               # share of its current that the PMOS keeps
LOAD_PF = 10.0                  # largest load on vref
NOISE_LIMIT_UV = 60.0
NOISE_BUFFER_UV = 10.0          # the buffer's share of the noise sum
# The landed core gave 47.0 uVrms at V_R at tt in one .noise run of the
# schematic netlist (vref design review, section 6). The core's sizes have
# not changed since, so the noise sum takes it as measured.
NOISE_CORE_UV = 47.0
STARTUP_LIMIT_US = 200.0
CORE_START_US = 40.0            # core alone, no load, in the design runs

MIRROR_USED = ["p1", "p2", "po", "psf", "pnc"]
MIRROR_DUMMIES = []


class SizingError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Facts
# ----------------------------------------------------------------------------

def _get(facts, *keys):
    node = facts
    for key in keys:
        if not isinstance(node, dict) or key not in node:
            raise SizingError(f"kit facts: {'.'.join(keys)} is missing")
        node = node[key]
    return node


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise SizingError(f"kit facts: {where} is not a number: {value!r}")
    return float(value)


def _series(facts, model, key):
    temps = _get(facts, "pair", "temps_c")
    values = _get(facts, "pair", model, key)
    if not isinstance(temps, list) or not isinstance(values, list) \
            or len(temps) != len(values) or len(temps) < 2:
        raise SizingError(f"kit facts: pair.{model}.{key} does not match "
                          f"pair.temps_c")
    temps = [_number(t, "pair.temps_c") for t in temps]
    values = [_number(v, f"pair.{model}.{key}") for v in values]
    if temps != sorted(temps) or len(set(temps)) != len(temps):
        raise SizingError("kit facts: pair.temps_c is not increasing")
    return temps, values


def at(temps, values, temp):
    """Linear interpolation of a tabulated series, refusing extrapolation."""
    if not temps[0] <= temp <= temps[-1]:
        raise SizingError(f"temperature {temp} C is outside {temps[0]} to "
                          f"{temps[-1]} C")
    for (t0, v0), (t1, v1) in zip(zip(temps, values), zip(temps[1:], values[1:])):
        if t0 <= temp <= t1:
            return v0 + (v1 - v0) * (temp - t0) / (t1 - t0)
    raise AssertionError(temp)


def zero_slope_ratio(facts, model):
    """R2/R1 at which V_R is equal at -40 and 85 C for one resistor model.

    V_R = V_GS(mnout) + (R2/R1) * drop, so the chord slope of V_R is zero when
    the ratio cancels the chord of V_GS(mnout) with that of the R1 drop.
    """
    temps, drop = _series(facts, model, "drop_mv")
    _, vgs = _series(facts, model, "vgs_out_v")
    rise = (at(temps, drop, 85.0) - at(temps, drop, -40.0)) / 1000.0
    fall = at(temps, vgs, 85.0) - at(temps, vgs, -40.0)
    if rise <= 0:
        raise SizingError(f"kit facts: the R1 drop does not rise with "
                          f"temperature ({model}), so the core is not PTAT")
    if fall >= 0:
        raise SizingError(f"kit facts: V_GS of mnout does not fall with "
                          f"temperature ({model})")
    return -fall / rise


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def segment_length(facts, resistance):
    """Drawn length (um) of one xhigh segment of the given resistance."""
    sheet = _number(_get(facts, "xhigh", "sheet_ohm_sq"), "xhigh.sheet_ohm_sq")
    head = _number(_get(facts, "xhigh", "head_ohm"), "xhigh.head_ohm")
    dl = _number(_get(facts, "xhigh", "dl_um"), "xhigh.dl_um")
    weff = _number(_get(facts, "xhigh", "weff_um"), "xhigh.weff_um")
    body = resistance - 2 * head
    if body <= 0:
        raise SizingError(f"segment of {resistance:.0f} ohm is below its two "
                          f"heads ({2 * head:.0f} ohm)")
    grid = TARGETS["segment_grid"]
    length = round((dl + body * weff / sheet) / grid) * grid
    return round(length, 3), 2 * head + sheet * (length - dl) / weff


def stack_count(facts):
    """Smallest pull-up stack below a third of mnsd at every corner and supply."""
    corners = _get(facts, "corners")
    if not isinstance(corners, dict) or not corners:
        raise SizingError("kit facts: corners is empty")
    counts = None
    worst = {}
    for name, corner in sorted(corners.items()):
        stack = _get(corner, "stack_na")
        mnsd = _number(_get(corner, "mnsd_na"), f"corners.{name}.mnsd_na")
        for supply, currents in sorted(stack.items()):
            available = {int(n): _number(i, f"corners.{name}.stack_na.{supply}.{n}")
                         for n, i in currents.items()}
            counts = set(available) if counts is None else counts & set(available)
            for n, current in available.items():
                share = current / mnsd
                if share > worst.get(n, (-1.0, ""))[0]:
                    worst[n] = (share, f"{name} at {supply} V")
    passing = sorted(n for n in counts if worst[n][0] < STACK_SHARE)
    if not passing:
        best = min(counts, key=lambda n: worst[n][0])
        raise SizingError(
            f"start-up budget: no stack count keeps the pull-up below a third "
            f"of mnsd; the best, {best} devices, reaches "
            f"{worst[best][0]:.2f} of mnsd at {worst[best][1]}")
    count = passing[0]
    return count, worst[count]


def size(facts):
    """Return the sizing record, or raise SizingError naming the budget missed."""
    current = _number(_get(facts, "pair", "design_current_na"),
                      "pair.design_current_na")
    low, high = TARGETS["current_range"]
    if not low <= current <= high:
        raise SizingError(f"current budget: I_U of {current:.1f} nA at tt, "
                          f"27 C is outside {low:g} to {high:g} nA")
    if _get(facts, "inputs", "k") != TARGETS["k"]:
        raise SizingError(f"kit facts were measured for K = "
                          f"{_get(facts, 'inputs', 'k')}, not {TARGETS['k']}")

    # R2/R1 centred between the two resistor models
    as_run = zero_slope_ratio(facts, "as_run")
    restored = zero_slope_ratio(facts, "restored")
    ratio = (as_run + restored) / 2

    # R1 and the trim segment from the drop at 27 C
    temps, drop = _series(facts, "as_run", "drop_mv")
    _, vgs = _series(facts, "as_run", "vgs_out_v")
    drop27 = at(temps, drop, 27.0) / 1000.0
    r1 = drop27 / (current * 1e-9)
    v_r = at(temps, vgs, 27.0) + ratio * drop27
    segment = TARGETS["trim_step"] * v_r / (current * 1e-9)
    r1_segments = max(2, round(r1 / segment))
    length, segment = segment_length(facts, r1 / r1_segments)
    code = TARGETS["code"]
    fixed = round(ratio * r1_segments) - code
    if fixed < 1:
        raise SizingError(f"trim budget: R2 at code {code} needs "
                          f"{round(ratio * r1_segments)} segments, fewer than "
                          f"the code itself")
    step = segment * current * 1e-9 / v_r
    reach = min(code, TARGETS["trim_segments"] - code) * step
    if reach < TRIM_RANGE:
        raise SizingError(f"trim budget: the trim reaches only ±{reach:.1%} of "
                          f"V_R, below ±{TRIM_RANGE:.0%}")

    # start-up stack
    count, (share, where) = stack_count(facts)

    buffer = size_buffer(facts, current, v_r, r1, ratio * r1)
    sink_iu = buffer["units"]["sink"] // 2
    zero = buffer["zero"]
    zero["segments"] = max(1, round(zero["ohm"] / segment))
    zero["segment_l_um"] = length

    # supply current at the worst corner with the body coefficient restored
    corners = _get(facts, "corners")
    worst_name = max(corners, key=lambda name: _number(
        _get(corners[name], "i_na"), f"corners.{name}.i_na"))
    worst = _number(_get(corners[worst_name], "i_na"), f"corners.{worst_name}.i_na")
    _, i_run = _series(facts, "as_run", "i_na")
    _, i_restored = _series(facts, "restored", "i_na")
    growth = (at(temps, i_restored, 85.0) / at(temps, i_restored, 27.0)) / \
        (at(temps, i_run, 85.0) / at(temps, i_run, 27.0))
    stack_current = max(
        _number(i, f"corners.{name}.stack_na")
        for name, corner in corners.items()
        for currents in _get(corner, "stack_na").values()
        for n, i in currents.items() if int(n) == count)
    supply = ((SUPPLY_UNITS + sink_iu) * worst * growth + stack_current) / 1000.0
    if supply > SUPPLY_LIMIT_UA:
        raise SizingError(f"supply budget: {supply:.2f} uA at {worst_name} with "
                          f"the body coefficient restored exceeds "
                          f"{SUPPLY_LIMIT_UA:g} uA")

    record = {
        "generator": GENERATOR,
        "note": "generated by blocks/vref/sizing.py from build/vref/kit_facts.json, do not edit",
        "current_na": round(current, 1),
        "unit": FIXED["unit"],
        "core": {"k": TARGETS["k"]},
        "mirror": {"units": TARGETS["mirror_units"], "used": MIRROR_USED,
                   "dummies": MIRROR_DUMMIES},
        "cascode": FIXED["cascode"],
        "bias": FIXED["bias"],
        "mnout": FIXED["mnout"],
        "buffer": buffer,
        "resistor": {
            "segment_l_um": length,
            "segment_kohm": round(segment / 1000.0, 2),
            "r1_segments": r1_segments,
            "r2_fixed_segments": fixed,
            "trim_segments": TARGETS["trim_segments"],
            "code": code,
            "ratio": round((fixed + code) / r1_segments, 4),
            "ratio_as_run": round(as_run, 4),
            "ratio_restored": round(restored, 4),
        },
        "startup": {
            "stack": {"count": count, **FIXED["startup"]["stack_device"]},
            "mnst": FIXED["startup"]["mnst"],
            "mnst2": FIXED["startup"]["mnst2"],
            "cst": FIXED["startup"]["cst"],
        },
        "budgets": {
            "supply_ua": {"estimate": round(supply, 2), "limit": SUPPLY_LIMIT_UA,
                          "at": worst_name, "restored_growth": round(growth, 3)},
            "trim": {"step_pct": round(100 * step, 3),
                     "reach_pct": round(100 * reach, 1)},
            "startup_stack": {"share_of_mnsd": round(share, 3), "at": where,
                              "limit": round(STACK_SHARE, 3)},
            "v_r_estimate_v": round(v_r, 4),
        },
    }
    record["budgets"]["area_um2"] = area(record)
    return record


def area(record):
    """The bounding box of the floorplan, refused past its 15 % margin."""
    from blocks.vref import floorplan

    try:
        plan = floorplan.check(floorplan.plan(record))
    except ValueError as error:
        raise SizingError(str(error)) from None
    return {"bounding_box": round(plan.area), "width_um": round(plan.width, 2),
            "height_um": round(plan.height, 2), "limit": floorplan.LIMIT_UM2,
            "refusal": floorplan.REFUSAL_UM2,
            "rows_um": {row: round(width, 2)
                        for row, (width, _) in plan.rows.items()}}


# ----------------------------------------------------------------------------
# Buffer
# ----------------------------------------------------------------------------

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / CHARGE


def thermal_uv(ohms, band=(1.0, 1e3), temp=27.0):
    """Integrated thermal noise of a resistor in uVrms."""
    return 1e6 * math.sqrt(4 * BOLTZMANN * (temp + KELVIN) * ohms * (band[1] - band[0]))


def noise_pair(facts):
    """The smallest pair and load (in gate area) within the buffer's share
    of the noise, from the characterised candidates."""
    noise = _get(facts, "buffer_noise")
    pair_w = _number(_get(noise, "pair_w_um"), "buffer_noise.pair_w_um")
    pair_l = _number(_get(noise, "pair_l_um"), "buffer_noise.pair_l_um")
    load_w = _number(_get(noise, "load_w_um"), "buffer_noise.load_w_um")
    load_l = _number(_get(noise, "load_l_um"), "buffer_noise.load_l_um")
    candidates = _get(noise, "candidates")
    if not isinstance(candidates, list) or not candidates:
        raise SizingError("kit facts: buffer_noise.candidates is empty")
    ranked = []
    for entry in candidates:
        missing = [key for key in ("pair_units", "load_units", "uvrms")
                   if not isinstance(entry, dict) or key not in entry]
        if missing:
            raise SizingError(f"kit facts: a buffer_noise candidate lacks "
                              f"{', '.join(missing)}")
        pair, load = entry["pair_units"], entry["load_units"]
        for count, key in ((pair, "pair_units"), (load, "load_units")):
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise SizingError(f"kit facts: buffer_noise {key}={count!r} is "
                                  f"not a whole number of units")
        uv = _number(entry["uvrms"], "buffer_noise.candidates.uvrms")
        area = 2 * (pair * pair_w * pair_l + load * load_w * load_l)
        ranked.append((area, uv, pair, load))
    passing = sorted(item for item in ranked if item[1] <= NOISE_BUFFER_UV)
    if not passing:
        best = min(ranked, key=lambda item: item[1])
        raise SizingError(f"noise budget: no buffer candidate is within the "
                          f"buffer's share of {NOISE_BUFFER_UV:g} uVrms; the "
                          f"quietest, {best[2]} pair and {best[3]} load units, "
                          f"gives {best[1]:.1f} uVrms")
    area, uv, pair, load = passing[0]
    return ({"w_um": pair_w, "l_um": pair_l}, pair,
            {"w_um": load_w, "l_um": load_l}, load, uv)


def size_buffer(facts, current, v_r, r1, r2):
    """Size the buffer: the pair and load for noise, the output sink for the
    pushed load current, the zero resistor between the output stage's and
    the pair's transconductance, and the start-up through the capacitor."""
    pair, pair_units, load, load_units, buffer_uv = noise_pair(facts)

    # noise sum at V_R: R1's noise moves I_U, which V_R carries through R2
    # and mnout; the white and flicker noise of the core is as measured
    n_nfet = _number(_get(facts, "units", "nfet", "n"), "units.nfet.n")
    n_pfet = _number(_get(facts, "units", "pfet", "n"), "units.pfet.n")
    gain_r1 = (r2 + n_nfet * thermal_voltage(27.0) / (current * 1e-9)) / r1
    shares = {"core": NOISE_CORE_UV, "r1": gain_r1 * thermal_uv(r1),
              "r2": thermal_uv(r2), "buffer": buffer_uv}
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    if total > NOISE_LIMIT_UV:
        raise SizingError(f"noise budget: {total:.1f} uVrms at V_R exceeds "
                          f"{NOISE_LIMIT_UV:g} uVrms (core {shares['core']:.1f}, "
                          f"R1 {shares['r1']:.1f}, R2 {shares['r2']:.1f}, buffer "
                          f"{shares['buffer']:.1f})")

    # output sink: the PMOS keeps its share of its current with the load
    # pushing into vref at the lowest I_U, at ss, -40 C
    corners = _get(facts, "corners")
    cold = _number(_get(corners, "ss_cold", "i_na"), "corners.ss_cold.i_na")
    sink_iu = math.ceil(PUSH_NA / (1 - OUTPUT_KEPT) / cold - 1e-9)

    # zero resistor at the geometric mean of its window: above 1/gm of the
    # output PMOS at its least current, so the zero is not in the right
    # half plane, and below 1/gm of one pair device at its largest current,
    # so the loop gain does not flatten above unity past the zero
    hottest = max(_number(_get(corner, "i_na"), f"corners.{name}.i_na")
                  for name, corner in corners.items()
                  if _number(_get(corner, "temp_c"), f"corners.{name}.temp_c") > 27)
    gm_out = (sink_iu * cold - PUSH_NA) * 1e-9 / (n_pfet * thermal_voltage(-40.0))
    gm_pair = hottest / 2 * 1e-9 / (n_nfet * thermal_voltage(85.0))
    low, high = 1 / gm_out, 1 / gm_pair
    if low >= high:
        raise SizingError(f"loop budget: the zero resistor has no window, "
                          f"{low / 1e3:.0f} kohm above {high / 1e3:.0f} kohm")
    resistance = math.sqrt(low * high)

    # start-up: the core, then the slower of the tail slewing the capacitor
    # and the sink pulling the load and the capacitor down
    cc = BUFFER["cc_pf"] * 1e-12
    tail = BUFFER["tail_units"] / 2 * cold * 1e-9
    slew = max(v_r * cc / tail, v_r * (cc + LOAD_PF * 1e-12) / (sink_iu * cold * 1e-9))
    start = CORE_START_US + slew * 1e6
    if start > STARTUP_LIMIT_US:
        raise SizingError(f"start-up budget: {start:.0f} us at ss, -40 C exceeds "
                          f"{STARTUP_LIMIT_US:g} us")
    return {
        "pair": pair, "load": load, "output": BUFFER["output"], "sink": BUFFER["sink"],
        "units": {"pair": pair_units, "load": load_units,
                  "output": BUFFER["output_units"], "diode": BUFFER["diode_units"],
                  "tail": BUFFER["tail_units"], "sink": 2 * sink_iu,
                  "bias": BUFFER["bias_units"]},
        "cc_pf": BUFFER["cc_pf"],
        "zero": {"kind": "xhigh", "ohm": round(resistance, -3),
                 "window_kohm": [round(low / 1e3), round(high / 1e3)]},
        "budgets": {"noise_uv": {key: round(value, 1) for key, value in shares.items()}
                    | {"total": round(total, 1), "limit": NOISE_LIMIT_UV},
                    "startup_us": round(start, 1), "push_na": PUSH_NA,
                    "i_u_ss_cold_na": cold},
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="size the vref reference")
    parser.add_argument("--facts", default="build/vref/kit_facts.json")
    parser.add_argument("--out", default="build/vref/sizes.json")
    args = parser.parse_args(argv)
    try:
        with open(args.facts) as stream:
            facts = json.load(stream)
        record = size(facts)
    except (OSError, ValueError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    write_text(args.out, json.dumps(record, indent=1, sort_keys=True) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
