# spilc block bench

import math

import numpy as np

import measure
import model
from spicerun import figure, say, simulate, simulate_many

BANDS = range(64)
FINE_BITS = range(6)
CALIBRATION_BANDS = (0, 32, 63)
TRAN_STEPS_PER_CYCLE = 50

# Fine codes of the large-signal calibration run, one after another
CALIBRATION_CODES = [0] + [1 << bit for bit in FINE_BITS] + [63]
START_S = 16e-9
DWELL_S = 5e-9
WINDOW_S = 3e-9
CODE_EDGE_S = 30e-12

# Code changes of the kick run at KICK_BAND, each the change out of the code
# before it. The pairs are a change and its return: the major carry, the acquire
# gear's 16-code change, a one-code change away from a carry and the prop unit.
KICK_BAND = 63
KICK_CODES = [(31, 0), (32, 0), (31, 0), (47, 0), (31, 0), (30, 0), (31, 0), (31, 1), (31, 0)]
KICK_PAIRS = {"carry": (0, 1), "acquire": (2, 3), "code": (5, 4), "prop": (6, 7)}
KICK_START_S = 24e-9
KICK_DWELL_S = 6e-9
KICK_SETTLE_S = 2e-9
KICK_GUARD_S = 20e-12
# Budget of a change and its return, in ps: a fifth of the phase that each moves in a cycle
KICK_BUDGET_PS = {"carry": 0.16, "code": 0.16, "prop": 0.04}

# Fine bank units: the fine bit (None for prop) and the coarse bit that gates each
UNITS = ([(bit, None) for bit in FINE_BITS] + [(None, None)]
         + [(bit, 3) for bit in FINE_BITS]
         + [(bit, 4) for bit in FINE_BITS] + [(None, 4)]
         + [(bit, 5) for bit in FINE_BITS] + [(None, 5)])

# Parts shared by the oscillator transients of calibration and kick
OSC_PARTS = ["benches/osc_codes.sp", "benches/osc_tank.sp"]

# Worst device voltages, each against its limit
RATINGS = {"vmax_fine_switch_v": 1.32, "vmax_coarse_switch_v": 1.32,
           "vmax_div_clock_v": 1.32, "vce_max_osc_v": 1.6, "vcb_max_osc_v": 5.1}


# One run of band_ac.sp sweeps a group of bands that share coarse bits 3 to 5, so
# share the fine bank's state, and takes every fine state in its middle band only
BANDS_PER_RUN = 8
EVERY_STATE_OFFSET = 4
# band_ac.sp sweeps these states in this order
STATES = ["zero"] + [f"bit{bit}" for bit in FINE_BITS] + ["full", "prop"]


def reference_band(band):
    """The band of the same group that band_ac.sp sweeps in every fine state."""
    return band - band % BANDS_PER_RUN + EVERY_STATE_OFFSET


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
    bit, group = UNITS[unit]
    live = prop if bit is None else (fine >> bit) & 1
    if group is not None:
        live &= (coarse >> group) & 1
    return live


def unit_sources(coarse, schedule, vdd, edge=CODE_EDGE_S, fall=None):
    """PWL sources of the 54 unit lines.

    schedule holds (start time, fine code) or (start time, fine code, prop) in
    order. Each line ramps over edge when it rises and over fall (edge unless
    given) when it falls.
    """
    fall = edge if fall is None else fall
    lines = []
    for unit in range(27):
        for name, sense in (("on", 1), ("off", 0)):
            points = []
            for index, (start, fine, *prop) in enumerate(schedule):
                level = vdd * (unit_live(unit, coarse, fine, prop[0] if prop else 0) == sense)
                if index == 0:
                    points.append(f"0 {level:g}")
                else:
                    ramp = fall if level < previous else edge
                    points.append(f"{start:.6g} {previous:g} {start + ramp:.6g} {level:g}")
                previous = level
            lines.append(f"V{name}{unit} {name}{unit}drive 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def calibration_step(f_ac):
    """Largest time step of a calibration run, 50.5 steps to the .ac period.

    Trap's error in each cycle depends on where the time points fall on the wave. With a
    whole number of steps a cycle the points slip past the wave over some 20 cycles, so a
    window of a dozen cycles reads a few ppm off; half a step left over each cycle
    alternates them between two phases, whose errors cancel within the window.
    """
    return 1.0 / (f_ac * (TRAN_STEPS_PER_CYCLE + 0.5))


def calibration_schedule():
    """Start time and measuring window of each calibration code."""
    schedule, windows = [], []
    for index, code in enumerate(CALIBRATION_CODES):
        start = 0.0 if index == 0 else START_S + (index - 1) * DWELL_S
        end = START_S + index * DWELL_S
        schedule.append((start, code))
        windows.append((end - WINDOW_S, end))
    return schedule, windows


def window_frequency(time, wave, start, end, signal):
    """Frequency from a straight-line fit of the rising zero crossings in a window."""
    edges = measure.crossings(time, wave, 0.0, "rise", signal)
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


def bit_weights(frequencies):
    """Relative capacitance weight of each fine bit from the frequency at code 0 and at each bit alone."""
    return [(frequencies[0] / frequencies[1 << bit]) ** 2 - 1.0 for bit in FINE_BITS]


def oscillator_frequency(folder, step):
    """Frequency of the last third of an oscillator transient, corrected for trap."""
    time, columns = measure.read_wrdata(folder / "osc.txt", ["vdiff"])
    measured = measure.frequency(time, columns["vdiff"], 0.0, t_start=time[-1] * 2 / 3, signal="tank")
    return measured, trap_corrected(measured, step)


def trap_corrected(f_measured, step):
    """Trap turns a resonance w into (2/h) atan(w h / 2); undo that for the step used."""
    return math.tan(math.pi * f_measured * step) / (math.pi * step)


def fine_steps_ppm(weights):
    """Relative frequency step of every fine code step, from the capacitance weight of each bit."""
    codes = np.arange(64)
    bits = (codes[:, None] >> np.arange(6)[None, :]) & 1
    relative_c = 1.0 + bits @ np.asarray(weights)
    frequency = 1.0 / np.sqrt(relative_c)
    return (frequency[:-1] / frequency[1:] - 1.0) * 1e6


def state_weights(f_ac):
    """Relative capacitance weight of each swept state against fine code 0 (all in Hz)."""
    return {state: (f_ac["zero"] / f_ac[state]) ** 2 - 1.0 for state in STATES[1:]}


def band_resonances(f_zero, reference_weights, reference_zero):
    """Every state's resonance of a band from its own code-0 resonance and the weights of
    its group's reference band. A state adds the same capacitance in every band of a
    group, so its weight scales with the band's tank capacitance, as 1/f^2."""
    scale = (f_zero / reference_zero) ** 2
    values = {"zero": f_zero}
    values |= {state: f_zero / math.sqrt(1.0 + weight * scale) for state, weight in reference_weights.items()}
    return values


def band_figures(f_ac, scales=None):
    """Per-band figures from the resonances of one band (all in Hz), bit weights scaled by scales."""
    f_zero = f_ac["zero"]
    weights = [(f_zero / f_ac[f"bit{bit}"]) ** 2 - 1.0 for bit in FINE_BITS]
    ac_steps = fine_steps_ppm(weights)
    if scales is not None:
        weights = [weight * scale for weight, scale in zip(weights, scales)]
    steps = fine_steps_ppm(weights)
    superposition = f_zero / math.sqrt(1.0 + sum(weights))
    return {
        "steps": steps,
        "ac_steps": ac_steps,
        "prop_ppm": (f_zero / f_ac["prop"] - 1.0) * 1e6,
        "superposition_ppm": (superposition / f_ac["full"] - 1.0) * 1e6,
    }


def band_table(printed):
    """Every band's resonances, and the reference bands', from the band_ac runs' figures keyed by first band."""
    swept = {band: resonances(printed[band - band % BANDS_PER_RUN], band,
                              STATES if band == reference_band(band) else ["zero"])
             for band in BANDS}
    references = {band: swept[band] for band in BANDS if band == reference_band(band)}
    f_ac = {band: band_resonances(swept[band]["zero"], state_weights(references[reference_band(band)]),
                                  references[reference_band(band)]["zero"])
            for band in BANDS}
    return f_ac, references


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


def switched_codes(before, after):
    """Codes switched in and out by a change of (fine, prop), prop as a quarter code."""
    (fine0, prop0), (fine1, prop1) = before, after
    switched_in = (fine1 & ~fine0) + 0.25 * (prop1 & ~prop0)
    switched_out = (fine0 & ~fine1) + 0.25 * (prop0 & ~prop1)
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


def code_frequency(f_ac, fine):
    """A band's .ac frequency at a fine code, from its swept states."""
    weights = state_weights(f_ac)
    return f_ac["zero"] / math.sqrt(1.0 + sum(weights[f"bit{bit}"] for bit in FINE_BITS if (fine >> bit) & 1))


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


def kick_jobs(setup, driver, f_band):
    """The kick run and its still twin, whose codes hold at the first with the same source breakpoints.

    f_band, the band's frequency at the first code, sets a 50.5th of its period as the step.

    The twin holds the oscillator's own settling and trap's grid error, and the
    kick run is read against it, so that neither enters a change's offset.
    """
    schedule, changes = kick_schedule()
    still = [(start, *KICK_CODES[0]) for start, _, _ in schedule]
    params = {"coarse": KICK_BAND, "tstep": calibration_step(f_band), "tstop": changes[-1] + KICK_DWELL_S,
              "line_r_high": driver["line_r_high"], "line_r_low": driver["line_r_low"],
              "line_c_out": driver["line_c_out"]}
    return [(name, "osc_kick.sp",
             params | {"units": unit_sources(KICK_BAND, codes, setup.vdd, driver["line_rise"], driver["line_fall"])},
             ["benches/logic_lines.sp"] + OSC_PARTS)
            for name, codes in (("kick", schedule), ("kick_still", still))]


def still_corrected(edges, still):
    """Edges of the kick run less the still run's departure from its own straight line."""
    count = min(edges.size, still.size)
    if count < 0.95 * max(edges.size, still.size):
        raise measure.MeasureError(f"the kick run has {edges.size} oscillator edges and its still twin "
                                   f"{still.size}")
    index = np.arange(count)
    line = np.polyval(np.polyfit(index, still[:count], 1), index)
    return edges[:count] - (still[:count] - line)


def kick_figures(folder, still_folder, driver, prefix=""):
    """Each pair's kicks, sum and lag, and the delays of capacitance switched in and out."""
    _, changes = kick_schedule()
    records = []
    for path, name in ((folder, "kick run"), (still_folder, "still run")):
        time, columns = measure.read_wrdata(path / "osc.txt", ["vdiff"])
        records.append(measure.crossings(time, columns["vdiff"], 0.0, "rise", name))
    edges = still_corrected(*records)
    offsets, steps, _ = measure.phase_offsets(edges, changes, KICK_SETTLE_S, KICK_GUARD_S,
                                              KICK_START_S - KICK_DWELL_S + KICK_SETTLE_S)
    delay_in, delay_out = measure.change_delays(offsets, *change_weights(steps))
    settle90 = np.mean([settle_fraction_time(edges, changes[index], 0.9) for index in KICK_PAIRS["acquire"]])
    say(f"kick run at coarse {KICK_BAND}, line ramps {driver['line_rise'] * 1e12:.0f} ps up and "
        f"{driver['line_fall'] * 1e12:.0f} ps down: offsets (ps) {np.round(offsets * 1e12, 3).tolist()}, "
        f"steps (ppm) {np.round(steps * 1e6, 1).tolist()}")
    report_pairs(offsets, steps)
    say(f"capacitance switched in acts {delay_in * 1e12:.0f} ps and switched out {delay_out * 1e12:.0f} ps "
        f"after the line's ramp starts; the acquire change reaches 90 % in {settle90 * 1e9:.2f} ns")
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
    runs = simulate_many(setup, kick_jobs(setup, driver, f_band))
    return kick_figures(runs["kick"][0], runs["kick_still"][0], driver)


def blocks(setup):
    # Sweep every band in .ac
    say(f"tank .ac in {len(BANDS)} bands at fine code 0, and in {len(STATES)} code states in one band of "
        f"every {BANDS_PER_RUN}")
    jobs = [(f"bands{first:02d}", "band_ac.sp",
             {"coarse": first, "bands": BANDS_PER_RUN, "every_state": reference_band(first)})
            for first in BANDS[::BANDS_PER_RUN]]
    jobs += [("cml_chain", "cml_chain.sp", {"fin": 4.0e9, "ampl": 0.45}),
             ("divider", "divider.sp", {"fclk": 2.0e9})]
    runs = simulate_many(setup, jobs)

    # Divider chain delays for the loop's fit
    chain, divider = runs["cml_chain"][1], runs["divider"][1]
    if chain["div_ok"] != 1 or divider["div_ok"] != 1:
        raise measure.MeasureError(f"a divider failed: cml_chain div_ok {chain['div_ok']}, "
                                   f"divider div_ok {divider['div_ok']}")
    for name in ("t_delay_ps", "duty_pct", "vce_min_v", "i_vdda_ma", "i_vdd_ma"):
        figure(f"cml_chain_{name}", chain[name])
    for name in ("t_clk_to_div_ps", "i_vdd_ma"):
        figure(f"divider_{name}", divider[name])
    f_ac, references = band_table({first: runs[f"bands{first:02d}"][1] for first in BANDS[::BANDS_PER_RUN]})

    # Calibrate frequency and each fine bit's weight by transients at three bands
    say(f"transients at bands {CALIBRATION_BANDS} through fine codes {CALIBRATION_CODES}, "
        f"{TRAN_STEPS_PER_CYCLE + 0.5} steps a cycle")
    schedule, windows = calibration_schedule()
    stop = windows[-1][1]
    steps = {band: calibration_step(f_ac[band]["zero"]) for band in CALIBRATION_BANDS}
    jobs = [(f"steps{band:02d}", "osc_steps.sp",
             {"coarse": band, "tstep": steps[band], "tstop": stop,
              "units": unit_sources(band, schedule, setup.vdd)}, OSC_PARTS)
            for band in CALIBRATION_BANDS]

    # Run the code changes beside them, the lines driven as from the logic
    # Import loop here, because it imports this module.
    import loop
    driver = loop.line_driver(setup)
    jobs += kick_jobs(setup, driver, code_frequency(f_ac[KICK_BAND], KICK_CODES[0][0]))
    runs = simulate_many(setup, jobs)
    ratios = {"zero": {}, "full": {}}
    bit_ratios = {}
    worst = {name: (0.0, None) for name in RATINGS}
    for band in CALIBRATION_BANDS:
        folder, printed = runs[f"steps{band:02d}"]
        time, columns = measure.read_wrdata(folder / "osc.txt", ["vdiff"])
        wave = columns["vdiff"]
        frequencies = {}
        for (start, end), code in zip(windows, CALIBRATION_CODES):
            measured = window_frequency(time, wave, start, end, f"band {band} code {code}")
            frequencies[code] = trap_corrected(measured, steps[band])
        ratios["zero"][band] = frequencies[0] / f_ac[band]["zero"]
        ratios["full"][band] = frequencies[63] / f_ac[band]["full"]
        weights = bit_weights(frequencies)
        ac_weights = [(f_ac[band]["zero"] / f_ac[band][f"bit{bit}"]) ** 2 - 1.0 for bit in FINE_BITS]
        bit_ratios[band] = [weight / ac_weight for weight, ac_weight in zip(weights, ac_weights)]
        amplitude = amplitude_pp(time, wave, *windows[0], f"band {band}")
        startup = startup_time(time, wave, amplitude, f"band {band}")
        say(f"band {band}: .ac {f_ac[band]['zero'] / 1e9:.5f} GHz, transient {frequencies[0] / 1e9:.5f} GHz "
            f"corrected, {amplitude:.3f} V pp, started in {startup * 1e9:.2f} ns")
        figure(f"tran_band{band}_corrected_ghz", frequencies[0] / 1e9)
        figure(f"tran_band{band}_fine63_corrected_ghz", frequencies[63] / 1e9)
        figure(f"tran_band{band}_amp_vpp", amplitude)
        figure(f"tran_band{band}_startup_ns", startup * 1e9)
        for bit in FINE_BITS:
            figure(f"tran_band{band}_bit{bit}_ppm", weights[bit] / 2 * 1e6)
            figure(f"tran_band{band}_bit{bit}_over_ac", bit_ratios[band][bit])
        for name in RATINGS:
            if printed[name] > worst[name][0]:
                worst[name] = (printed[name], band)
    for name, limit in RATINGS.items():
        value, band = worst[name]
        figure(name, value)
        figure(f"{name[:-2]}_band", band)
        if value > limit:
            say(f"{name} {value:.3f} V exceeds {limit} V at band {band}")
    kicks = kick_figures(runs["kick"][0], runs["kick_still"][0], driver)
    calibration = np.interp(list(BANDS), list(CALIBRATION_BANDS), [ratios["zero"][band] for band in CALIBRATION_BANDS])
    calibration_full = np.interp(list(BANDS), list(CALIBRATION_BANDS),
                                 [ratios["full"][band] for band in CALIBRATION_BANDS])
    weight_calibration = {bit: np.interp(list(BANDS), list(CALIBRATION_BANDS),
                                         [bit_ratios[band][bit] for band in CALIBRATION_BANDS])
                          for bit in FINE_BITS}

    # Range and overlap
    f_top = np.array([f_ac[band]["zero"] for band in BANDS]) * calibration
    f_bottom = np.array([f_ac[band]["full"] for band in BANDS]) * calibration_full
    overlap, worst_band = band_overlap_pct(f_top, f_bottom)
    figure("f_high_ghz", f_top[0] / 1e9)
    figure("f_low_ghz", f_bottom[-1] / 1e9)
    figure("band_overlap_pct", overlap)
    figure("band_overlap_worst_band", worst_band)

    # Fine and prop steps in every band, each bit's weight calibrated in large signal
    per_band = {band: band_figures(f_ac[band], [weight_calibration[bit][band] for bit in FINE_BITS])
                for band in BANDS}
    steps = np.concatenate([per_band[band]["steps"] for band in BANDS])
    props = [per_band[band]["prop_ppm"] for band in BANDS]
    figure("fine_gain_min_ppm", steps.min())
    figure("fine_gain_max_ppm", steps.max())
    figure("fine_gain_mean_ppm", steps.mean())
    ac_steps = np.concatenate([per_band[band]["ac_steps"] for band in BANDS])
    figure("fine_gain_ac_min_ppm", ac_steps.min())
    figure("fine_gain_ac_max_ppm", ac_steps.max())
    figure("prop_step_min_ppm", min(props))
    figure("prop_step_max_ppm", max(props))
    figure("superposition_error_ppm", max(abs(band_figures(references[band])["superposition_ppm"])
                                          for band in references))

    # Run the phase-domain model on the calibrated band table
    weights = [[state_weights(f_ac[band])[f"bit{bit}"] * weight_calibration[bit][band] for bit in FINE_BITS]
               for band in BANDS]
    prop_weights = [state_weights(f_ac[band])["prop"] for band in BANDS]
    # Apply the kick run's delays at every code change
    # They count from the line's ramp, so both move later together when either
    # fits below zero; the difference between them, which makes the kick, stays.
    shift = max(0.0, -min(kicks["delay_in"], kicks["delay_out"]))
    code_change = model.loop.CodeChange(kicks["delay_in"] + shift, kicks["delay_out"] + shift)
    model.figures(setup, model.loop.Bands(f_top, weights, prop_weights, code_change))
    return {"f_ac": f_ac, "calibration": calibration, "per_band": per_band, "kicks": kicks}
