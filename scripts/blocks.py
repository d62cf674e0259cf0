# spilc block bench

import json
import math
import re

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

import measure
import model
from model import supply as model_supply
from model import tank
from spicerun import figure, run_cpu_seconds, say, simulate_many

UNIT_COUNT = len(tank.FINE_UNITS)

BANDS = range(64)
FINE_BITS = range(6)
TRAN_STEPS_PER_CYCLE = 50

# Tank .ac: code 0 of every band and each unit alone over one grid, composed here
AC_POINTS = 41
AC_LOW_HZ = 3.3e9
AC_HIGH_HZ = 4.8e9
UNIT_BAND = 63
# Codes swept directly in one band of each run, against the composition
CHECK_CODES = [(7, 0), (8, 0), (32, 0), (63, 1)]
COMPOSE_LIMIT_PPM = 0.1

# Direct transients of the carries, one run a band through these codes one after
# another: the binary units' own carries, each thermometer carry and prop at 32,
# with fine 0 and 63 at either end for the frequency range
CARRY_BANDS = (0, 63)
CARRY_CODES = [(0, 0), (1, 0), (2, 0), (3, 0), (4, 0), (7, 0), (8, 0), (15, 0), (16, 0), (23, 0), (24, 0),
               (31, 0), (32, 0), (32, 1), (39, 0), (40, 0), (47, 0), (48, 0), (55, 0), (56, 0), (63, 0)]
# The range also takes band 32, at its ends only
RANGE_BANDS = (0, 32, 63)
RANGE_CODES = [(0, 0), (63, 0)]
# Read each code in the last 2 ns of its 6, because after a change the plates' bias
# relaxes over a few ns and moves the frequency by up to 5 ppm; at 50.5 steps a
# cycle this reads a step within about 0.15 ppm of twice the steps and longer waits.
CARRY_START_S = 14e-9
CARRY_DWELL_S = 6e-9
CARRY_SETTLE_S = 4e-9
CODE_EDGE_S = 30e-12
# A direct step further than this from its .ac twin takes the row when it is worse
DIRECT_MARGIN_PPM = 1.0

# Code changes of the kick run at KICK_BAND, each the change out of the code
# before it. The pairs are a change and its return: the prop unit, a one-code change
# away from a carry, the major carry and the acquire gear's 16-code change.
KICK_BAND = 63
# The small changes come first: run after the acquire gear's 16-code change, the windows
# read the prop unit's step at -51.9 and +8.3 ppm at slow, against -24.0 and +24.5 ppm
# when it runs first (Design failures, Kick pairs read after the acquire change)
KICK_CODES = [(31, 0), (31, 1), (31, 0), (30, 0), (31, 0), (32, 0), (31, 0), (47, 0), (31, 0)]
KICK_PAIRS = {"carry": (4, 5), "acquire": (6, 7), "code": (3, 2), "prop": (0, 1)}
KICK_START_S = 24e-9
KICK_DWELL_S = 6e-9
KICK_SETTLE_S = 2e-9
KICK_GUARD_S = 20e-12
# Budget of a change and its return, in ps: a fifth of the phase that each moves in a cycle
KICK_BUDGET_PS = {"carry": 0.16, "code": 0.16, "prop": 0.04}

# Parts shared by the oscillator transients of carries and kick
OSC_PARTS = ["benches/osc_codes.sp", "benches/osc_tank.sp"]

# Divider benches of the loop's fit, also run at moved supplies
CHAIN_PARAMS = {"fin": 4.0e9, "ampl": 0.45}
DIVIDER_PARAMS = {"fclk": 2.0e9}

# Supply sensitivities, each from two runs with one supply moved by SUPPLY_STEP_V either way.
# Each delay bench is run at the supplies its blocks sit on (no device of tspc_div2, div8 or
# ref_buf is on vdda), and the oscillator at the lock band is read in the last
# SUPPLY_WINDOW_S of its run, after its start-up.
SUPPLY_STEP_V = 0.02
SUPPLY_SIGNS = {"up": 1, "down": -1}
# Each delay: its deck, parameters, printed delay, supplies, and the deck's time step as a parameter.
# The dividers run at a quarter of their decks' own steps a cycle, whose sensitivities read
# within 3 % of those at 100 and 200 steps a cycle at typ and at 100 at fast.
SUPPLY_DELAYS = {"output": ("cml_chain.sp", CHAIN_PARAMS, "t_delay_ps", ("vdda", "vdd"), ("steps_per_cycle", 50)),
                 "divider": ("divider.sp", DIVIDER_PARAMS, "t_clk_to_div_ps", ("vdd",), ("steps_per_cycle", 50)),
                 "reference": ("ref_delay.sp", {}, "ref_delay_ps", ("vdd",), ("steps_per_ns", 500))}
SUPPLY_STOP_S = 7e-9
SUPPLY_WINDOW_S = 3e-9

# Worst device voltages, each against its limit
RATINGS = {"vmax_fine_switch_v": 1.32, "vmax_coarse_switch_v": 1.32,
           "vmax_div_clock_v": 1.32, "vce_max_osc_v": 1.6, "vcb_max_osc_v": 5.1}


# One run of band_ac.sp sweeps a group of bands that share coarse bits 3 to 5
BANDS_PER_RUN = 8
# band_ac.sp sweeps these states in this order, where a run asks for every state
STATES = ["zero"] + [f"bit{bit}" for bit in FINE_BITS] + ["full", "prop"]


def resonances(printed, band, states=STATES):
    """Each state's resonance of one band, as band_ac.sp printed it."""
    values = {}
    for index, state in enumerate(STATES):
        if state not in states:
            continue
        name = f"resonance_{100 * band + index}"
        if name not in printed:
            raise measure.MeasureError(f"band_ac printed no {name} (band {band}, state {state})")
        values[state] = printed[name]
    return values


def unit_live(unit, coarse, fine, prop):
    """Whether a fine bank unit is live for a code, as the logic decodes it."""
    return int(tank.unit_live(coarse, fine, prop)[unit])


def line_names():
    """Every unit line of the fine bank, on and off of each unit in unit order."""
    return [f"{name}{unit}" for unit in range(UNIT_COUNT) for name in ("on", "off")]


def unit_sources(coarse, schedule, vdd, edge=CODE_EDGE_S, fall=None, delays=None, ramps=None, breakpoints=True):
    """PWL sources of the 86 unit lines.

    schedule holds (start time, fine code) or (start time, fine code, prop) in
    order. Each line ramps over edge when it rises and over fall (edge unless
    given) when it falls, or over its own pair ramps[line] of rising and falling
    ramps where given, delays[line] later than the schedule (none by default);
    a delay given as a pair holds the rising and the falling ramp's own.

    Without breakpoints each line is a behavioural source of the same PWL in
    time, which sets no breakpoints: lines whose ramps start apart by fractions
    of a picosecond would otherwise force steps that short, after which the
    step collapsed at the CML divider's latch (Design failures, Kick run
    stopped on a line's breakpoint).
    """
    fall = edge if fall is None else fall
    delays = delays or {}
    ramps = ramps or {}
    levels = [tank.unit_live(coarse, fine, prop[0] if prop else 0) for _, fine, *prop in schedule]
    lines = []
    for unit in range(UNIT_COUNT):
        for name, sense in (("on", True), ("off", False)):
            delay = delays.get(f"{name}{unit}", 0.0)
            rise_delay, fall_delay = delay if isinstance(delay, tuple) else (delay, delay)
            rise_ramp, fall_ramp = ramps.get(f"{name}{unit}", (edge, fall))
            points = []
            for index, (start, *_) in enumerate(schedule):
                level = vdd * (levels[index][unit] == sense)
                if index == 0:
                    points.append(f"0 {level:g}")
                else:
                    ramp = fall_ramp if level < previous else rise_ramp
                    delay = fall_delay if level < previous else rise_delay
                    points.append(f"{start + delay:.6g} {previous:g} {start + delay + ramp:.6g} {level:g}")
                previous = level
            if breakpoints:
                lines.append(f"V{name}{unit} {name}{unit}drive 0 pwl({' '.join(points)})")
            else:
                # A behavioural pwl carries its last segment's slope on past its last point, so
                # the last level is held to a point far beyond any run
                values = ", ".join(" ".join(points + [f"1 {previous:g}"]).split())
                lines.append(f"B{name}{unit} {name}{unit}drive 0 V=pwl(time, {values})")
    return "\n".join(lines)


def line_drivers(loads=None, cells=None):
    """The logic's line cell on every unit line, with loads[line] of routed wire inside the logic (none by default).

    cells[line], where given, is the model of the line's own cell from the line
    bench (its output resistance high and low and its output capacitance); a
    line without one takes the deck's line_r_high, line_r_low and line_c_out.
    """
    loads = loads or {}
    cells = cells or {}
    lines = []
    for line in line_names():
        instance = f"Xdrive_{line} {line}drive {line} vdd 0 logic_line c_wire={loads.get(line, 0.0):.6g}"
        if line in cells:
            cell = cells[line]
            instance += (f" r_high={cell['line_r_high']:.6g} r_low={cell['line_r_low']:.6g}"
                         f" c_out={cell['line_c_out']:.6g}")
        lines.append(instance)
    return "\n".join(lines)


def calibration_step(f_ac, steps_per_cycle=TRAN_STEPS_PER_CYCLE):
    """Largest time step of an oscillator run, steps_per_cycle and a half to the .ac period.

    Trap's error in each cycle depends on where the time points fall on the wave. With a
    whole number of steps a cycle the points slip past the wave over some 20 cycles, so a
    window of a dozen cycles reads a few ppm off; half a step left over each cycle
    alternates them between two phases, whose errors cancel within the window.
    """
    return 1.0 / (f_ac * (steps_per_cycle + 0.5))


def carry_schedule(codes):
    """Start time of each code of a chain, and the window that reads it at the end of its dwell."""
    schedule, windows = [], []
    for index, (fine, prop) in enumerate(codes):
        start = 0.0 if index == 0 else CARRY_START_S + (index - 1) * CARRY_DWELL_S
        end = CARRY_START_S + index * CARRY_DWELL_S
        schedule.append((start, fine, prop))
        windows.append((end - (CARRY_DWELL_S - CARRY_SETTLE_S), end))
    return schedule, windows


def chain_codes(band):
    return CARRY_CODES if band in CARRY_BANDS else RANGE_CODES


def carry_jobs(setup, tables, steps_per_cycle=TRAN_STEPS_PER_CYCLE, prefix="steps", bands=RANGE_BANDS, codes=None):
    """One oscillator run a band through its chain of codes, its step from the band's .ac code 0.

    bands: RANGE_BANDS by default; codes: the chain of every band, chain_codes(band) by default."""
    jobs = []
    for band in bands:
        schedule, windows = carry_schedule(codes or chain_codes(band))
        params = {"coarse": band, "tstep": calibration_step(tables[band][0, 0], steps_per_cycle),
                  "tstop": windows[-1][1], "units": unit_sources(band, schedule, setup.vdd)}
        jobs.append((f"{prefix}{band:02d}", "osc_steps.sp", params, OSC_PARTS))
    return jobs


def chain_frequencies(time, wave, band, tstep, codes=None):
    """Frequency of each code of a band's chain (chain_codes(band) by default), read in its window and corrected
    for trap."""
    codes = codes or chain_codes(band)
    _, windows = carry_schedule(codes)
    return [trap_corrected(window_frequency(time, wave, start, end, f"band {band} fine {fine} prop {prop}"), tstep)
            for (start, end), (fine, prop) in zip(windows, codes)]


def chain_steps(codes, frequencies):
    """Steps of a chain in ppm: {("fine", code): step from code - 1 to code, ("prop", code): prop's step at code}."""
    steps = {}
    for (before, f_before), (after, f_after) in zip(zip(codes, frequencies), zip(codes[1:], frequencies[1:])):
        step = (f_before / f_after - 1.0) * 1e6
        if after[0] == before[0] + 1 and before[1] == after[1] == 0:
            steps[("fine", after[0])] = step
        elif after[0] == before[0] and (before[1], after[1]) == (0, 1):
            steps[("prop", after[0])] = step
    return steps


def step_rows(tables, direct):
    """The least and greatest fine and prop steps over every band's .ac steps and the direct steps.

    direct holds {band: {(kind, code): ppm}}; a direct step that is more than
    DIRECT_MARGIN_PPM from its .ac twin stands in for it where it is worse. Each
    row is {"min": (ppm, band, code, source), "max": ...} by kind, and "ac" holds
    the .ac steps alone as {kind: {(band, code): ppm}}.
    """
    ac = {"fine": {}, "prop": {}}
    for band, table in tables.items():
        fine, prop = ac_steps(table)
        ac["fine"] |= {(band, code + 1): value for code, value in enumerate(fine)}
        ac["prop"] |= {(band, code): value for code, value in enumerate(prop)}
    rows = {"ac": ac}
    for kind, steps in ac.items():
        low = {place: (value, ".ac") for place, value in steps.items()}
        high = dict(low)
        for band, measured in direct.items():
            for (measured_kind, code), value in measured.items():
                twin = steps[(band, code)]
                if measured_kind != kind or abs(value - twin) <= DIRECT_MARGIN_PPM:
                    continue
                if value < twin:
                    low[(band, code)] = (value, "transient")
                else:
                    high[(band, code)] = (value, "transient")
        least = min(low, key=lambda place: low[place][0])
        greatest = max(high, key=lambda place: high[place][0])
        rows[kind] = {"min": (low[least][0], *least, low[least][1]),
                      "max": (high[greatest][0], *greatest, high[greatest][1])}
    return rows


def window_frequency(time, wave, start, end, signal):
    """Frequency from a straight-line fit of the rising zero crossings in a window."""
    edges = measure.cubic_crossings(time, wave, 0.0, "rise", signal)
    edges = edges[(edges >= start) & (edges <= end)]
    if edges.size < 4:
        raise measure.MeasureError(f"{signal}: {edges.size} rising crossings between {start:.3g} and "
                                   f"{end:.3g} s, at least 4 are needed")
    period = np.polyfit(np.arange(edges.size), edges, 1)[0]
    return 1.0 / period


def amplitude_pp(time, wave, start, end, signal):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 10:
        raise measure.MeasureError(f"{signal}: too few points between {start:.3g} and {end:.3g} s")
    return float(wave[inside].max() - wave[inside].min())


def startup_time(time, wave, amplitude, signal):
    """First time the wave rises through 45 % of its final peak-to-peak amplitude."""
    above = np.nonzero(wave >= 0.45 * amplitude)[0]
    if amplitude <= 0 or above.size == 0:
        raise measure.MeasureError(f"{signal}: never reaches 45 % of {amplitude:.3g} V pp")
    return float(time[above[0]])


def trap_corrected(f_measured, step):
    """Trap turns a resonance w into (2/h) atan(w h / 2); undo that for the step used."""
    return math.tan(math.pi * f_measured * step) / (math.pi * step)


def ac_jobs(pairs=()):
    """The .ac runs of the fine bank: eight bands a run at code 0 with the check codes in one of
    them, each unit alone in UNIT_BAND, and each pair of units of pairs live together there."""
    checks = {f"check{index}": 2 * fine + prop for index, (fine, prop) in enumerate(CHECK_CODES)}
    jobs = [(f"bands{first:02d}", "band_ac.sp",
             {"coarse": first, "bands": BANDS_PER_RUN, "every_state": len(BANDS), "write": 1, "points": AC_POINTS,
              "checks": len(CHECK_CODES), "check_band": check_band(first)} | checks)
            for first in BANDS[::BANDS_PER_RUN]]
    jobs.append(("units", "band_ac.sp", {"coarse": UNIT_BAND, "bands": 1, "every_state": len(BANDS), "write": 1,
                                         "points": AC_POINTS, "units": 1}))
    if pairs:
        lines = "\n".join(f".csparam pair_a{index}={first}\n.csparam pair_b{index}={second}"
                           for index, (first, second) in enumerate(pairs))
        jobs.append(("pairs", "band_ac.sp", {"coarse": UNIT_BAND, "bands": 1, "every_state": len(BANDS), "write": 1,
                                             "points": AC_POINTS, "pairs": len(pairs), "pair_lines": lines}))
    return jobs


def coupled_pairs(cells):
    """Pairs of fine bank units that an element of the bank joins directly, such as an extracted
    coupling capacitor between their plates, in the order first met.

    Such a pair's admittance is not the sum of its units' own, so the composition measures it."""
    match = re.search(r"^\.subckt\s+fine_bank\b(.*?)^\.ends", cells, re.S | re.M | re.I)
    if not match:
        raise measure.MeasureError("the cells hold no fine_bank subcircuit")
    pairs = []
    for line in match[1].splitlines():
        words = line.split()
        if not words or words[0][0] in "*+.":
            continue
        units = {unit_of(node) for node in words[1:3]} - {None}
        if len(units) == 2 and tuple(sorted(units)) not in pairs:
            pairs.append(tuple(sorted(units)))
    return pairs


def unit_of(node):
    """The unit whose node this is: its lines onK and offK, or any node of instance xuK."""
    found = re.match(r"(?:on|off)(\d+)$", node, re.I) or re.match(r"xu(\d+)[._]", node, re.I)
    return int(found[1]) if found else None


def check_band(first):
    """The band of a run of eight that takes the check codes, so that the eight runs hold every
    combination of coarse bits 3 to 5 at a different place among bits 0 to 2."""
    return first + first // BANDS_PER_RUN


def ac_grid(points=AC_POINTS):
    return np.linspace(AC_LOW_HZ, AC_HIGH_HZ, points)


def read_sweeps(path, count, points=AC_POINTS):
    """count sweeps of the imaginary admittance from a band_ac.sp file, each over ac_grid(points)."""
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    try:
        rows = np.array([[float(token) for token in line.split()] for line in path.read_text().splitlines()
                         if line.strip()])
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[0] != count * points or rows.shape[1] < 2:
        raise measure.MeasureError(f"{path} holds {rows.shape} values, {count} sweeps of {points} points are needed")
    if not np.all(np.isfinite(rows)):
        raise measure.MeasureError(f"{path} holds values that are not finite")
    grid = np.tile(ac_grid(points), count)
    if not np.allclose(rows[:, 0], grid, rtol=1e-9, atol=0):
        raise measure.MeasureError(f"{path}: the sweeps are not on the grid of {points} points from "
                                   f"{AC_LOW_HZ:.3g} to {AC_HIGH_HZ:.3g} Hz")
    return rows[:, -1].reshape(count, points)


def resonance(values, grid=None, what="a sweep"):
    """The frequency at which the imaginary admittance first rises through zero, from a cubic spline."""
    grid = ac_grid(len(values)) if grid is None else grid
    rising = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    if rising.size == 0:
        raise measure.MeasureError(f"{what} has no resonance between {grid[0] / 1e9:.2f} and {grid[-1] / 1e9:.2f} GHz")
    spline = CubicSpline(grid / 1e9, values)
    low, high = grid[rising[0]] / 1e9, grid[rising[0] + 1] / 1e9
    return brentq(spline, low, high, xtol=1e-13, rtol=1e-15) * 1e9


def live_matrix(band):
    """Live state of every unit (last axis) at every fine code (first) and prop (second) of a band."""
    return np.array([[tank.unit_live(band, fine, prop) for prop in (0, 1)] for fine in range(64)], dtype=float)


def compose(zero, unit_steps, band, pair_steps=None):
    """Resonance of every fine code and prop of a band, table[fine, prop], from the band's code 0
    sweep and each unit's admittance step. The units sit in parallel on the tank and the bank is
    linear in .ac, so the admittance of a code is code 0's plus the steps of its live units, and
    pair_steps, {(unit, unit): sweep}, adds what each coupled pair adds when both are live."""
    live = live_matrix(band)
    values = zero + live @ unit_steps
    for (first, second), step in (pair_steps or {}).items():
        values += (live[:, :, first] * live[:, :, second])[:, :, None] * step[None, None, :]
    return np.array([[resonance(values[fine, prop], what=f"band {band} fine {fine} prop {prop}")
                      for prop in (0, 1)] for fine in range(64)])


def run_pairs(folder):
    """The pairs of units that a pairs run of band_ac.sp swept, from its run.spice."""
    text = (folder / "run.spice").read_text()
    first = dict(re.findall(r"^\.csparam pair_a(\d+)=(\d+)$", text, re.M))
    second = dict(re.findall(r"^\.csparam pair_b(\d+)=(\d+)$", text, re.M))
    if sorted(first) != sorted(second) or not first:
        raise measure.MeasureError(f"{folder / 'run.spice'} holds no whole list of unit pairs")
    return [(int(first[index]), int(second[index])) for index in sorted(first, key=int)]


def ac_tables(folders):
    """Every band's composed table, and each check code's composition against its direct sweep.

    folders maps each run of ac_jobs() by name to its folder, with the pairs run where the bank has one."""
    units = read_sweeps(folders["units"] / "units.txt", UNIT_COUNT)
    unit_zero = read_sweeps(folders["units"] / "zero.txt", 1)[0]
    unit_steps = units - unit_zero
    pair_steps = {}
    if "pairs" in folders:
        pairs = run_pairs(folders["pairs"])
        both = read_sweeps(folders["pairs"] / "pairs.txt", len(pairs))
        pair_zero = read_sweeps(folders["pairs"] / "zero.txt", 1)[0]
        pair_steps = {(first, second): values - pair_zero - unit_steps[first] - unit_steps[second]
                      for (first, second), values in zip(pairs, both)}
    tables, checks = {}, []
    for first in BANDS[::BANDS_PER_RUN]:
        folder = folders[f"bands{first:02d}"]
        zeros = read_sweeps(folder / "zero.txt", BANDS_PER_RUN)
        direct = read_sweeps(folder / "checks.txt", len(CHECK_CODES))
        for offset, zero in enumerate(zeros):
            tables[first + offset] = compose(zero, unit_steps, first + offset, pair_steps)
        band = check_band(first)
        for (fine, prop), values in zip(CHECK_CODES, direct):
            f_direct = resonance(values, what=f"band {band} check code {fine} prop {prop}")
            checks.append((band, fine, prop, f_direct, tables[band][fine, prop]))
    return tables, checks


def ac_steps(table):
    """A band's one-code steps, steps[code - 1] from code - 1 to code, and its prop step at every code, in ppm."""
    return (table[:-1, 0] / table[1:, 0] - 1.0) * 1e6, (table[:, 0] / table[:, 1] - 1.0) * 1e6


def band_overlap_pct(f_top, f_bottom):
    """Least overlap of adjacent bands as a share of the band: band c spans f_bottom[c] to f_top[c]."""
    overlaps = []
    for band in range(len(f_top) - 1):
        width = f_top[band] - f_bottom[band]
        overlaps.append((f_top[band + 1] - f_bottom[band]) / width * 100.0)
    return min(overlaps), int(np.argmin(overlaps))


def kick_schedule():
    """Start time, fine code and prop of each code of the kick run, and the change times."""
    schedule = [(0.0 if index == 0 else KICK_START_S + (index - 1) * KICK_DWELL_S, fine, prop)
                for index, (fine, prop) in enumerate(KICK_CODES)]
    return schedule, [start for start, _, _ in schedule[1:]]


def unit_codes(unit):
    """A unit's weight in codes of its group: binary units 1, 2 and 4, thermometer units 8, prop a quarter."""
    control = tank.FINE_UNITS[unit][1]
    if control == "prop":
        return 0.25
    if control.startswith("fine"):
        return float(1 << int(control[4:]))
    return 8.0


def switched_codes(before, after):
    """Codes switched in and out by a change of (fine, prop), prop as a quarter code, counted in the base group."""
    live_before, live_after = tank.unit_live(0, *before), tank.unit_live(0, *after)
    base = [unit for unit, (group, _) in enumerate(tank.FINE_UNITS) if group is None]
    switched_in = sum(unit_codes(unit) for unit in base if live_after[unit] and not live_before[unit])
    switched_out = sum(unit_codes(unit) for unit in base if live_before[unit] and not live_after[unit])
    return switched_in, switched_out


def settle_fraction_time(edges, change, fraction, settle=KICK_SETTLE_S, span=KICK_DWELL_S):
    """Time after a change at which the period has moved by fraction of its step, over pairs of cycles."""
    periods = np.diff(edges)
    middles = (edges[1:] + edges[:-1]) / 2
    pairs = np.convolve(periods, [0.5, 0.5], mode="valid")
    centres = np.convolve(middles, [0.5, 0.5], mode="valid")
    before = pairs[(centres > change - span + settle) & (centres < change)]
    after = pairs[(centres > change + settle) & (centres < change + span)]
    if before.size < 4 or after.size < 4:
        raise measure.MeasureError(f"the change at {change * 1e9:.3f} ns has too few cycles to time its settling")
    p0, p1 = before.mean(), after.mean()
    moved = (pairs - p0) / (p1 - p0)
    reached = np.nonzero((centres > change) & (moved >= fraction))[0]
    if reached.size == 0:
        raise measure.MeasureError(f"the change at {change * 1e9:.3f} ns never reaches {fraction:.0%} of its step")
    return float(centres[reached[0]] - change)


def change_weights(steps, codes=KICK_CODES):
    """Relative steps of the capacitance switched in and out at each change between codes.

    steps holds each change's measured step in the order of codes, and the weights
    of a code and of the prop unit come from the acquire and prop pairs among them."""
    steps = np.asarray(steps, dtype=float)
    acquire, prop = KICK_PAIRS["acquire"], KICK_PAIRS["prop"]
    span = abs(codes[acquire[0] + 1][0] - codes[acquire[0]][0])
    per_code = float(np.mean(np.abs(steps[list(acquire)]))) / span
    prop_weight = float(np.mean(np.abs(steps[list(prop)])))
    weights_in, weights_out = [], []
    for index in range(len(codes) - 1):
        codes_in, codes_out = switched_codes(codes[index], codes[index + 1])
        whole_in, whole_out = math.floor(codes_in), math.floor(codes_out)
        weights_in.append(whole_in * per_code + (codes_in - whole_in) * 4 * prop_weight)
        weights_out.append(whole_out * per_code + (codes_out - whole_out) * 4 * prop_weight)
    return weights_in, weights_out


def report_pairs(offsets, steps, codes=KICK_CODES, prefix=""):
    """Say and print each pair's kicks out and back, their sum and the lag."""
    for name, (up, down) in KICK_PAIRS.items():
        total, lag = measure.pair_figures(offsets[up], offsets[down], steps[up], steps[down])
        say(f"{name}: {codes[up]} to {codes[up + 1]} {offsets[up] * 1e12:+.3f} ps, back "
            f"{offsets[down] * 1e12:+.3f} ps, sum {total * 1e12:+.3f} ps, lag {lag * 1e9:.3f} ns")
        figure(f"{prefix}kick_{name}_up_ps", offsets[up] * 1e12)
        figure(f"{prefix}kick_{name}_down_ps", offsets[down] * 1e12)
        figure(f"{prefix}kick_{name}_sum_ps", total * 1e12)
        figure(f"{prefix}kick_{name}_lag_ns", lag * 1e9)


def kick_jobs(setup, driver, f_band, delays=None, loads=None, cells=None):
    """The kick run and its still twin, whose codes hold at the first.

    f_band, the band's frequency at the first code, sets a 50.5th of its period as the step.
    delays and loads, by line name, move a line's ramps later and load it with wire,
    and cells, by line name, give a line its own cell's model and ramps.

    The twin holds the oscillator's own settling and trap's grid error, and the
    kick run is read against it, so that neither enters a change's offset.
    """
    schedule, changes = kick_schedule()
    still = [(start, *KICK_CODES[0]) for start, _, _ in schedule]
    params = {"coarse": KICK_BAND, "tstep": calibration_step(f_band),
              "tstop": changes[-1] + KICK_DWELL_S + common_delay(delays),
              "line_r_high": driver["line_r_high"], "line_r_low": driver["line_r_low"],
              "line_c_out": driver["line_c_out"]}
    jobs = []
    for name, codes in (("kick", schedule), ("kick_still", still)):
        ramps = {line: (cell["line_rise"], cell["line_fall"]) for line, cell in (cells or {}).items()}
        lines = unit_sources(KICK_BAND, codes, setup.vdd, driver["line_rise"], driver["line_fall"], delays, ramps,
                             breakpoints=False)
        jobs.append((name, "osc_kick.sp", params | {"units": lines + "\n" + line_drivers(loads, cells)},
                     ["benches/logic_lines.sp"] + OSC_PARTS))
    return jobs


def common_delay(delays):
    """The mean of every line's ramp delays: the lines' delay from the reference edge, less their spread."""
    if not delays:
        return 0.0
    return float(np.mean([value for delay in delays.values()
                          for value in (delay if isinstance(delay, tuple) else (delay,))]))


def routed_lines(setup, driver):
    """Each unit line's ramp delays from the reference edge, its routed wire and its cell's model.

    From the line bench and the flow, with each line's cell as the logic chose it.
    """
    # A crossing takes the routed lines of the Liberty corner of its own process
    corner = setup.corner
    if corner not in measure.LIBERTY_CORNERS:
        corner = {"ss": "slow", "ff": "fast"}.get(getattr(setup, "process", None), corner)
    timing = measure.unit_line_timing(corner, driver, setup.vdd)
    delays = {line: (entry["start_rise"], entry["start_fall"]) for line, entry in timing.items()}
    loads = {line: entry["c_wire"] for line, entry in timing.items()}
    cells = {line: driver["classes"][entry["cell"]] for line, entry in timing.items()}
    spread = [value for delay in delays.values() for value in delay]
    say(f"routed lines: ramps start {min(spread) * 1e12:.0f} to {max(spread) * 1e12:.0f} ps after the reference "
        f"edge, wires {min(loads.values()) * 1e15:.1f} to {max(loads.values()) * 1e15:.1f} fF")
    figure("kick_line_spread_ps", (max(spread) - min(spread)) * 1e12)
    return delays, loads, cells


def still_corrected(edges, still):
    """Edges of the kick run less the still run's departure from its own straight line."""
    count = min(edges.size, still.size)
    if count < 0.95 * max(edges.size, still.size):
        raise measure.MeasureError(f"the kick run has {edges.size} oscillator edges and its still twin "
                                   f"{still.size}")
    index = np.arange(count)
    line = np.polyval(np.polyfit(index, still[:count], 1), index)
    return edges[:count] - (still[:count] - line)


def kick_figures(folder, still_folder, driver, prefix="", line_delay=0.0):
    """Each pair's kicks, sum and lag, and the delays of capacitance switched in and out.

    Each change is read line_delay after its reference edge, where its lines move, and
    the delays of capacitance switched in and out are given from the reference edge.
    """
    _, changes = kick_schedule()
    changes = np.asarray(changes) + line_delay
    records = []
    for path, name in ((folder, "kick run"), (still_folder, "still run")):
        time, columns = measure.read_wrdata(path / "osc.txt", ["vdiff"])
        records.append(measure.crossings(time, columns["vdiff"], 0.0, "rise", name))
    edges = still_corrected(*records)
    offsets, steps, _ = measure.phase_offsets(edges, changes, KICK_SETTLE_S, KICK_GUARD_S,
                                              KICK_START_S - KICK_DWELL_S + KICK_SETTLE_S)
    delay_in, delay_out = measure.change_delays(offsets, *change_weights(steps))
    delay_in, delay_out = delay_in + line_delay, delay_out + line_delay
    settle90 = np.mean([settle_fraction_time(edges, changes[index], 0.9) for index in KICK_PAIRS["acquire"]])
    say(f"kick run at coarse {KICK_BAND}, line ramps {driver['line_rise'] * 1e12:.0f} ps up and "
        f"{driver['line_fall'] * 1e12:.0f} ps down: offsets (ps) {np.round(offsets * 1e12, 3).tolist()}, "
        f"steps (ppm) {np.round(steps * 1e6, 1).tolist()}")
    report_pairs(offsets, steps)
    say(f"capacitance switched in acts {delay_in * 1e12:.0f} ps and switched out {delay_out * 1e12:.0f} ps "
        f"after the reference edge; the acquire change reaches 90 % in {settle90 * 1e9:.2f} ns")
    figure(f"{prefix}code_delay_in_ps", delay_in * 1e12)
    figure(f"{prefix}code_delay_out_ps", delay_out * 1e12)
    figure(f"{prefix}code_settle90_ns", settle90 * 1e9)
    return {"delay_in": delay_in, "delay_out": delay_out, "offsets": offsets.tolist(), "steps": steps.tolist()}


def kick(setup):
    """The kick run alone, with the band's frequency at its first code from a .ac run."""
    # Import loop here, because it imports this module
    import loop
    driver = loop.line_driver(setup)
    f_band = loop.resonance_ac(setup, "kick_ac", KICK_BAND, KICK_CODES[0][0])
    delays, loads, cells = routed_lines(setup, driver)
    runs = simulate_many(setup, kick_jobs(setup, driver, f_band, delays, loads, cells))
    return kick_figures(runs["kick"][0], runs["kick_still"][0], driver, line_delay=common_delay(delays))


# Both ends of every group of eight bands, whose carries the blocks bench leaves to the sweep
GROUP_BANDS = tuple(band for first in range(0, 64, 8) for band in (first, first + 7) if band not in CARRY_BANDS)
FINE_STEP_PPM = (90.0, 110.0)
PROP_STEP_PPM = (22.5, 27.5)


def carries(setup):
    """Direct transients through the carries of GROUP_BANDS, each step set beside its .ac twin.

    carries.json in the bench's folder holds every band's steps; a step outside the
    rows' limits is listed there and in the log, and ends the run with MeasureError.
    """
    pairs = coupled_pairs(setup.cells)
    ac = ac_jobs(pairs)
    say(f"carries: tank .ac of every band, then transients at bands {GROUP_BANDS} through fine codes "
        f"{CARRY_CODES}, {TRAN_STEPS_PER_CYCLE + 0.5} steps a cycle")
    runs = simulate_many(setup, ac)
    tables, _ = ac_tables({name: runs[name][0] for name, *_ in ac})
    runs = simulate_many(setup, carry_jobs(setup, tables, bands=GROUP_BANDS, codes=CARRY_CODES))
    record = {"corner": setup.corner, "codes": CARRY_CODES, "bands": {}, "outside": []}
    limits = {"fine": FINE_STEP_PPM, "prop": PROP_STEP_PPM}
    for band in GROUP_BANDS:
        folder, _ = runs[f"steps{band:02d}"]
        time, columns = measure.read_wrdata(folder / "osc.txt", ["vdiff"])
        frequencies = chain_frequencies(time, columns["vdiff"], band, calibration_step(tables[band][0, 0]),
                                        CARRY_CODES)
        # Leave out the step from the start-up window, as the blocks bench does
        direct = chain_steps(CARRY_CODES[1:], frequencies[1:])
        fine_ac, prop_ac = ac_steps(tables[band])
        steps = [{"kind": kind, "code": code, "direct_ppm": value,
                  "ac_ppm": float(fine_ac[code - 1] if kind == "fine" else prop_ac[code])}
                 for (kind, code), value in direct.items()]
        record["bands"][band] = steps
        for step in steps:
            low, high = limits[step["kind"]]
            if not low <= step["direct_ppm"] <= high:
                record["outside"].append({"band": band} | step)
        fine = [step["direct_ppm"] for step in steps if step["kind"] == "fine"]
        departure = max(abs(step["direct_ppm"] - step["ac_ppm"]) for step in steps)
        say(f"band {band}: direct fine steps {min(fine):.2f} to {max(fine):.2f} ppm, largest departure from .ac "
            f"{departure:.3f} ppm")
    every = [step for steps in record["bands"].values() for step in steps]
    for kind in ("fine", "prop"):
        values = [step["direct_ppm"] for step in every if step["kind"] == kind]
        figure(f"carries_{kind}_min_ppm", min(values))
        figure(f"carries_{kind}_max_ppm", max(values))
    figure("carries_departure_max_ppm", max(abs(step["direct_ppm"] - step["ac_ppm"]) for step in every))
    (setup.folder / "carries.json").write_text(json.dumps(record, indent=1))
    if record["outside"]:
        raise measure.MeasureError("direct steps outside their rows: " + ", ".join(
            f"band {step['band']} {step['kind']} {step['code']} {step['direct_ppm']:.2f} ppm"
            for step in record["outside"]))


def say_steps(band, direct, ac):
    """Say and print each direct step of a band beside its .ac twin."""
    for (kind, code), value in direct.items():
        twin = ac[kind][(band, code)]
        label = f"{code - 1} to {code}" if kind == "fine" else f"prop at {code}"
        name = f"step{code}" if kind == "fine" else f"prop{code}"
        say(f"band {band} {label}: transient {value:.3f} ppm, .ac {twin:.3f} ppm, {value - twin:+.3f} ppm")
        figure(f"tran_band{band}_{name}_ppm", value)
        figure(f"ac_band{band}_{name}_ppm", twin)


def print_row(name, row):
    value, band, code, source = row
    say(f"{name} {value:.3f} ppm at band {band}, code {code}, from the {source}")
    figure(f"{name}_ppm", value)
    figure(f"{name}_band", band)
    figure(f"{name}_code", code)


# Supply sensitivities

def moved_supply(setup, supply, sign, step=SUPPLY_STEP_V):
    """One supply's level moved by step up (sign 1) or down (-1), and the run's line that sets it."""
    level = getattr(setup, supply) + sign * step
    return level, f".param {supply}={level:.12g}"


def supply_delay_jobs(setup, step=SUPPLY_STEP_V, resolution=1.0):
    """Runs of each delay bench with each of its supplies moved either way, resolution times its own steps."""
    jobs = []
    for part, (deck, params, _, supplies, (step_name, steps)) in SUPPLY_DELAYS.items():
        # Hold the reference pin at the corner's vdd, because its source is off the chip
        own = params | {step_name: steps * resolution} | ({"pin_level": setup.vdd} if part == "reference" else {})
        for supply in supplies:
            for way, sign in SUPPLY_SIGNS.items():
                _, line = moved_supply(setup, supply, sign, step)
                jobs.append((f"supply_{part}_{supply}_{way}", deck, own | {"supply": line}))
    return jobs


def supply_tstep(f_ac, resolution=1.0):
    return calibration_step(f_ac, TRAN_STEPS_PER_CYCLE * resolution)


def supply_oscillator_jobs(setup, codes, f_ac, step=SUPPLY_STEP_V, resolution=1.0):
    """Oscillator runs at codes (coarse, fine, prop) with each supply moved either way; vdd moves the unit lines too."""
    coarse, fine, prop = codes
    jobs = []
    for supply in model_supply.SUPPLIES:
        for way, sign in SUPPLY_SIGNS.items():
            level, line = moved_supply(setup, supply, sign, step)
            units = unit_sources(coarse, [(0.0, fine, prop)], level if supply == "vdd" else setup.vdd)
            params = {"coarse": coarse, "tstep": supply_tstep(f_ac, resolution), "tstop": SUPPLY_STOP_S,
                      "units": units, "supply": line}
            jobs.append((f"supply_oscillator_{supply}_{way}", "osc_steps.sp", params, OSC_PARTS))
    return jobs


def supply_sensitivities(runs, f_ac, step=SUPPLY_STEP_V, resolution=1.0):
    """Each delay's sensitivity (s/V) and the oscillator's pushing (Hz/V) to each supply, and its frequency.

    Returns {supply: {"pushing", "output", "divider", "reference"}} and the oscillator's frequency (Hz).
    Every path that has no device on a supply reads 0 on it.
    """
    sensitivities = {supply: dict.fromkeys(model_supply.PATHS, 0.0) for supply in model_supply.SUPPLIES}

    # Take each delay's difference
    for part, (_, _, name, supplies, _) in SUPPLY_DELAYS.items():
        for supply in supplies:
            delays = {}
            for way in SUPPLY_SIGNS:
                folder, printed = runs[f"supply_{part}_{supply}_{way}"]
                if printed.get("div_ok", 1) != 1 or name not in printed:
                    raise measure.MeasureError(f"{folder}: no {name} from a working divider")
                delays[way] = printed[name] * 1e-12
            sensitivities[supply][part] = (delays["up"] - delays["down"]) / (2 * step)

    # Take the oscillator's frequency in the last window of each run
    frequencies = []
    for supply in model_supply.SUPPLIES:
        read = {}
        for way in SUPPLY_SIGNS:
            folder, _ = runs[f"supply_oscillator_{supply}_{way}"]
            time, columns = measure.read_wrdata(folder / "osc.txt", ["vdiff"])
            measured = window_frequency(time, columns["vdiff"], SUPPLY_STOP_S - SUPPLY_WINDOW_S, SUPPLY_STOP_S,
                                        f"oscillator at {supply} {way}")
            read[way] = trap_corrected(measured, supply_tstep(f_ac, resolution))
        sensitivities[supply]["pushing"] = (read["up"] - read["down"]) / (2 * step)
        frequencies += list(read.values())
    return sensitivities, float(np.mean(frequencies))


SUPPLY_LABELS = {"output": "oscillator to clk_out", "divider": "clk_out to div", "reference": "reference pin to ref_det"}


def say_sensitivities(sensitivities, f_osc, step, codes):
    """Say and print every measured sensitivity of each supply."""
    for supply, paths in sensitivities.items():
        pushing = paths["pushing"]
        measured = [part for part, (*_, supplies, _) in SUPPLY_DELAYS.items() if supply in supplies]
        delays = ", ".join(f"{paths[part] * 1e12:+.2f} ps/V {SUPPLY_LABELS[part]}" for part in measured)
        say(f"{supply}: oscillator pushing {pushing / 1e6:+.3f} MHz/V ({pushing / f_osc * 1e6:+.1f} ppm/V) at coarse "
            f"{codes[0]}, fine {codes[1]}; delays {delays}; each from runs {step * 1e3:.0f} mV either side")
        figure(f"supply_pushing_{supply}_mhz_per_v", pushing / 1e6)
        figure(f"supply_pushing_{supply}_ppm_per_v", pushing / f_osc * 1e6)
        for part in measured:
            figure(f"supply_{part}_{supply}_ps_per_v", paths[part] * 1e12)


def blocks(setup):
    # Sweep every band in .ac beside the dividers
    say(f"tank .ac: code 0 of {len(BANDS)} bands and each of {UNIT_COUNT} units alone over {AC_POINTS} points, "
        f"codes {CHECK_CODES} directly in bands {[check_band(first) for first in BANDS[::BANDS_PER_RUN]]}")
    pairs = coupled_pairs(setup.cells)
    say(f"{len(pairs)} pairs of units are coupled in the bank, each swept live together")
    ac = ac_jobs(pairs)
    jobs = ac + [("cml_chain", "cml_chain.sp", CHAIN_PARAMS), ("divider", "divider.sp", DIVIDER_PARAMS)]
    jobs += supply_delay_jobs(setup)
    runs = simulate_many(setup, jobs)
    supply_runs = {name: run for name, run in runs.items() if name.startswith("supply_")}

    # Divider chain delays for the loop's fit
    chain, divider = runs["cml_chain"][1], runs["divider"][1]
    if chain["div_ok"] != 1 or divider["div_ok"] != 1:
        raise measure.MeasureError(f"a divider failed: cml_chain div_ok {chain['div_ok']}, "
                                   f"divider div_ok {divider['div_ok']}")
    for name in ("t_delay_ps", "duty_pct", "vce_min_v", "i_vdda_ma", "i_vdd_ma"):
        figure(f"cml_chain_{name}", chain[name])
    for name in ("t_clk_to_div_ps", "i_vdd_ma"):
        figure(f"divider_{name}", divider[name])

    # Compose every code of every band and check it against the direct sweeps
    tables, checks = ac_tables({name: runs[name][0] for name, *_ in ac})
    errors = [(f_composed / f_direct - 1.0) * 1e6 for *_, f_direct, f_composed in checks]
    worst = int(np.argmax(np.abs(errors)))
    say(f"composition against direct .ac: worst {errors[worst]:+.4f} ppm at band {checks[worst][0]}, "
        f"fine {checks[worst][1]}, prop {checks[worst][2]}, of {len(checks)} codes")
    figure("superposition_error_ppm", abs(errors[worst]))
    if abs(errors[worst]) > COMPOSE_LIMIT_PPM:
        raise measure.MeasureError(f"the composed .ac resonance departs from the direct one by {errors[worst]:+.4f} ppm "
                                   f"at band {checks[worst][0]}, fine {checks[worst][1]}, prop {checks[worst][2]}, "
                                   f"beyond {COMPOSE_LIMIT_PPM} ppm")

    # Run the carries, the range's ends and the code changes side by side
    say(f"transients at bands {CARRY_BANDS} through fine codes {CARRY_CODES} and at band 32 through {RANGE_CODES}, "
        f"{TRAN_STEPS_PER_CYCLE + 0.5} steps a cycle, {CARRY_DWELL_S * 1e9:.0f} ns a code read in its last "
        f"{(CARRY_DWELL_S - CARRY_SETTLE_S) * 1e9:.0f} ns")
    steps = {band: calibration_step(tables[band][0, 0]) for band in RANGE_BANDS}
    jobs = carry_jobs(setup, tables)

    # Drive the code changes' lines as from the logic
    # Import loop here, because it imports this module.
    import loop
    driver = loop.line_driver(setup)
    delays, loads, cells = routed_lines(setup, driver)
    jobs += kick_jobs(setup, driver, tables[KICK_BAND][KICK_CODES[0]], delays, loads, cells)
    runs = simulate_many(setup, jobs)

    # Read each chain's windows against .ac
    rows_ac = step_rows(tables, {})["ac"]
    direct, ratios = {}, {"zero": {}, "full": {}}
    worst = {name: (0.0, None) for name in RATINGS}
    for band in RANGE_BANDS:
        folder, printed = runs[f"steps{band:02d}"]
        time, columns = measure.read_wrdata(folder / "osc.txt", ["vdiff"])
        wave = columns["vdiff"]
        codes = chain_codes(band)
        frequencies = chain_frequencies(time, wave, band, steps[band])
        by_code = dict(zip(codes, frequencies))
        ratios["zero"][band] = by_code[(0, 0)] / tables[band][0, 0]
        ratios["full"][band] = by_code[(63, 0)] / tables[band][63, 0]
        _, windows = carry_schedule(codes)
        amplitude = amplitude_pp(time, wave, *windows[0], f"band {band}")
        startup = startup_time(time, wave, amplitude, f"band {band}")
        say(f"band {band}: .ac {tables[band][0, 0] / 1e9:.5f} GHz, transient {by_code[(0, 0)] / 1e9:.5f} GHz "
            f"corrected, {amplitude:.3f} V pp, started in {startup * 1e9:.2f} ns")
        figure(f"tran_band{band}_corrected_ghz", by_code[(0, 0)] / 1e9)
        figure(f"tran_band{band}_fine63_corrected_ghz", by_code[(63, 0)] / 1e9)
        figure(f"tran_band{band}_amp_vpp", amplitude)
        figure(f"tran_band{band}_startup_ns", startup * 1e9)
        # Leave out the step from the start-up window, where the oscillator still settles by up to a ppm at slow
        if band in CARRY_BANDS:
            direct[band] = chain_steps(codes[1:], frequencies[1:])
            say_steps(band, direct[band], rows_ac)
        for name in RATINGS:
            if printed[name] > worst[name][0]:
                worst[name] = (printed[name], band)
    for name, limit in RATINGS.items():
        value, band = worst[name]
        figure(name, value)
        figure(f"{name[:-2]}_band", band)
        if value > limit:
            say(f"{name} {value:.3f} V exceeds {limit} V at band {band}")
    kicks = kick_figures(runs["kick"][0], runs["kick_still"][0], driver, line_delay=common_delay(delays))

    # Range and overlap, each end calibrated by its transients
    calibration = np.interp(list(BANDS), list(RANGE_BANDS), [ratios["zero"][band] for band in RANGE_BANDS])
    calibration_full = np.interp(list(BANDS), list(RANGE_BANDS), [ratios["full"][band] for band in RANGE_BANDS])
    f_top = np.array([tables[band][0, 0] for band in BANDS]) * calibration
    f_bottom = np.array([tables[band][63, 0] for band in BANDS]) * calibration_full
    overlap, worst_band = band_overlap_pct(f_top, f_bottom)
    figure("f_high_ghz", f_top[0] / 1e9)
    figure("f_low_ghz", f_bottom[-1] / 1e9)
    figure("band_overlap_pct", overlap)
    figure("band_overlap_worst_band", worst_band)

    # Fine and prop steps of every band by .ac, a worse direct step in its place
    rows = step_rows(tables, direct)
    ac_only = step_rows(tables, {})
    print_row("fine_gain_min", rows["fine"]["min"])
    print_row("fine_gain_max", rows["fine"]["max"])
    print_row("fine_gain_ac_min", ac_only["fine"]["min"])
    print_row("fine_gain_ac_max", ac_only["fine"]["max"])
    figure("fine_gain_mean_ppm", float(np.mean(list(rows["ac"]["fine"].values()))))
    print_row("prop_step_min", rows["prop"]["min"])
    print_row("prop_step_max", rows["prop"]["max"])
    print_row("prop_step_ac_min", ac_only["prop"]["min"])
    print_row("prop_step_ac_max", ac_only["prop"]["max"])

    # Run the phase-domain model on the bands' .ac weights, scaled as the direct steps read
    scale = {kind: np.interp(list(BANDS), list(CARRY_BANDS),
                             [np.mean([value / rows["ac"][kind][(band, code)]
                                       for (measured_kind, code), value in direct[band].items()
                                       if measured_kind == kind]) for band in CARRY_BANDS])
             for kind in ("fine", "prop")}
    weights = [[((tables[band][0, 0] / tables[band][1 << bit, 0]) ** 2 - 1.0) * scale["fine"][band]
                for bit in FINE_BITS] for band in BANDS]
    prop_weights = [((tables[band][0, 0] / tables[band][0, 1]) ** 2 - 1.0) * scale["prop"][band] for band in BANDS]
    # Apply the kick run's delays at every code change
    # They count from the line's ramp, so both move later together when either
    # fits below zero; the difference between them, which makes the kick, stays.
    shift = max(0.0, -min(kicks["delay_in"], kicks["delay_out"]))
    code_change = model.loop.CodeChange(kicks["delay_in"] + shift, kicks["delay_out"] + shift)
    bands = model.loop.Bands(f_top, weights, prop_weights, code_change)

    # Keep the model's band table for the sweep of every band, before the model can fail
    table = {"corner": setup.corner, "f_top": f_top.tolist(), "weights": weights, "prop_weights": prop_weights,
             "delay_in": code_change.delay_in, "delay_out": code_change.delay_out, "kicks": kicks}
    (setup.folder / "bands.json").write_text(json.dumps(table, indent=1))

    # Push the oscillator at the lock codes, known now that the bands are calibrated
    codes = (*model.estimate.lock_codes(bands), 0)
    f_ac = tables[codes[0]][codes[1], codes[2]]
    supply_runs |= simulate_many(setup, supply_oscillator_jobs(setup, codes, f_ac))
    sensitivities, f_osc = supply_sensitivities(supply_runs, f_ac)
    say_sensitivities(sensitivities, f_osc, SUPPLY_STEP_V, codes)
    supply_cpu = run_cpu_seconds([folder for folder, _ in supply_runs.values()])
    say(f"supply sensitivities: {len(supply_runs)} runs took {supply_cpu:.1f} CPU-s")
    figure("supply_cpu_s", supply_cpu)
    relative = {supply: paths | {"pushing": paths["pushing"] / f_osc} for supply, paths in sensitivities.items()}
    model.figures(setup, bands, supply_sensitivities=relative)
    return {"tables": tables, "calibration": calibration, "direct": direct, "rows": rows, "kicks": kicks}
