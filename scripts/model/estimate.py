# Figures of the phase-domain model for the blocks bench

import concurrent.futures
import json
import math
import time

import numpy as np

import measure
from spicerun import WORKERS, cpu_seconds, figure, ngspice, say

from model import loop, noise, oscillator

# Design point of the linearised loop: 100 ppm a code, a quarter-code prop, 0.4 ps rms at the detector
DESIGN_FINE_GAIN = 100e-6
DESIGN_PROP_CODES = 0.25
DESIGN_ERROR_RMS = 0.4e-12
PLACES = 16

# Phase errors that divider alignment may leave, an estimate
ALIGN_ERRORS = (-1e-9, -0.25e-9, 0.25e-9, 1e-9)
JITTER_CYCLES = 2 ** 17
WARMUP_CYCLES = 4096
WELCH_SEGMENT = 2 ** 15
SEED = 1


def band_gains_from_resonances(f_ac, calibration, code_change=None):
    """Band table from the blocks bench's resonances (Hz) of each band and state, and its calibration.

    code_change: the bank's loop.CodeChange delays, which every loop run then applies; none by default.
    """
    bands = sorted(f_ac)
    if bands != list(range(len(bands))) or len(calibration) != len(bands):
        raise measure.MeasureError(f"resonances of bands {bands[:3]}... do not match {len(calibration)} calibrations")
    f_zero, weights, prop = [], [], []
    for band in bands:
        states = f_ac[band]
        missing = [name for name in ["zero", "prop"] + [f"bit{bit}" for bit in range(6)] if name not in states]
        if missing:
            raise measure.MeasureError(f"band {band} has no resonance for {', '.join(missing)}")
        f_zero.append(states["zero"] * calibration[band])
        weights.append([(states["zero"] / states[f"bit{bit}"]) ** 2 - 1.0 for bit in range(6)])
        prop.append((states["zero"] / states["prop"]) ** 2 - 1.0)
    return loop.Bands(f_zero, weights, prop, code_change or loop.CodeChange())


def lock_codes(bands):
    """Band and fine code nearest the target, as the loop settles on them."""
    search = loop.band_search(bands)
    column = bands.table[search["coarse"], :, 0]
    return search["coarse"], int(np.argmin(np.abs(column - loop.F_TARGET)))


# Benches

# Reference pin edges of the datasheet, 10 to 90 %
REFERENCE_PIN_EDGES_PS = (10, 100, 300, 1000, 2000)
# Pin edges whose integrated jitter is printed; the slowest that the datasheet allows makes the row
JITTER_PIN_EDGES_PS = (300, 1000, 2000)
# Largest departure of the noise run's operating point from the sweep's rising branch
BRANCH_TOLERANCE_V = 1e-3
# Nodes of the reference path that the dc sweep records, the restoring stage's output first
REFERENCE_PATH_NODES = ["xref.sa", "xref.p1", "xref.n1", "xref.rb", "xref.mid", "ref_det", "ref_clk", "tree"]


def detector_noise(setup):
    """The detector halves' timing noise (s rms) at the loop's edges, and the reference pin's slew there."""
    folder = setup.prepare("bbpd_noise", "bbpd_noise.sp", {})
    printed = ngspice(folder, "bbpd_noise.sp")
    needed = ["ref_noise_mv", "div_noise_mv", "ref_slew_v_per_ps", "div_slew_v_per_ps", "pin_slew_v_per_ps"]
    missing = [name for name in needed if name not in printed]
    if missing:
        raise measure.MeasureError(f"the detector noise bench printed no {', '.join(missing)}")
    if min(printed[name] for name in needed if "slew" in name) <= 0:
        raise measure.MeasureError("the detector noise bench measured a pin edge that does not rise")
    return {"ref": printed["ref_noise_mv"] / printed["ref_slew_v_per_ps"] * 1e-15,
            "div": printed["div_noise_mv"] / printed["div_slew_v_per_ps"] * 1e-15,
            "pin_slew": printed["pin_slew_v_per_ps"] * 1e12}


def unity_gain_point(pin, nodes, vdd):
    """Pin level (V) and node voltages where the rising branch's gain from the pin to sa first reaches one.

    pin: the dc sweep's pin levels from 0 V up; nodes: each node's voltages over it, the stage's output first.
    """
    sa = next(iter(nodes.values()))
    below = np.nonzero(sa < vdd / 2)[0]
    if below.size == 0 or below[0] < 3:
        raise measure.MeasureError("the dc sweep of ref_buf never crosses mid level after its start")
    trip = below[0]
    gain = -np.gradient(sa[:trip], pin[:trip])
    rising = np.nonzero(gain[::-1] < 1.0)[0]
    if rising.size == 0 or rising[0] == 0:
        raise measure.MeasureError("the rising branch of ref_buf reaches no gain of one before its trip")
    upper = trip - rising[0]
    fraction = (1.0 - gain[upper - 1]) / (gain[upper] - gain[upper - 1])
    level = pin[upper - 1] + fraction * (pin[upper] - pin[upper - 1])
    return level, {name: float(np.interp(level, pin[:trip], values[:trip])) for name, values in nodes.items()}


def reference_path_noise(setup):
    """Input-referred noise (V rms) of ref_buf's restoring stage at its rising switching point.

    The stage starts to switch where its rising branch first amplifies, at a gain of
    one. Its output noise there, integrated from 10 kHz past its last pole and referred
    to the pin by the low-frequency gain, is the pin noise over the stage's own bandwidth.
    """
    folder = setup.prepare("ref_trip", "ref_noise.sp", {"stage": 0})
    printed = ngspice(folder, "ref_noise.sp")
    pin, columns = measure.read_wrdata(folder / "ref_trip.txt", REFERENCE_PATH_NODES)
    level, nodes = unity_gain_point(pin, columns, setup.vdd)

    # Hold every node of the path on the rising branch at that level
    nodeset = ".nodeset " + " ".join(f"v({node})={nodes[node]:.9g}" for node in REFERENCE_PATH_NODES)
    folder = setup.prepare("ref_noise", "ref_noise.sp", {"stage": 1, "pin_level": level, "nodeset": nodeset})
    printed |= ngspice(folder, "ref_noise.sp")
    missing = [name for name in ("pin_trip_v", "pin_sa_op_v", "pin_noise_out_mv", "pin_gain_low") if name not in printed]
    if missing:
        raise measure.MeasureError(f"the reference path noise bench printed no {', '.join(missing)}")
    if abs(printed["pin_sa_op_v"] - nodes["xref.sa"]) > BRANCH_TOLERANCE_V:
        raise measure.MeasureError(f"ref_buf's operating point at {level:.4f} V left its rising branch: sa "
                                   f"{printed['pin_sa_op_v']:.4f} V against {nodes['xref.sa']:.4f} V in the sweep")
    if not 0.5 < printed["pin_gain_low"] < 2.0:
        raise measure.MeasureError(f"ref_buf's gain at 10 kHz reads {printed['pin_gain_low']:.3g} at the point "
                                   f"of unity dc gain")

    # Read the stage's bandwidth from the gain spectrum
    frequency, spectra = measure.read_wrdata(folder / "ref_noise.txt", ["onoise", "inoise"])
    gain = spectra["onoise"] / spectra["inoise"]
    falling = np.nonzero(gain < gain[0] / math.sqrt(2))[0]
    if falling.size == 0 or falling[0] == 0:
        raise measure.MeasureError("ref_buf's gain spectrum at its switching point has no 3 dB point")
    k = falling[0]
    bandwidth = float(np.exp(np.interp(math.log(gain[0] / math.sqrt(2)), np.log(gain[[k, k - 1]]),
                                       np.log(frequency[[k, k - 1]]))))
    noise_in = printed["pin_noise_out_mv"] / printed["pin_gain_low"] * 1e-3
    return noise_in, {"pin_trip_v": printed["pin_trip_v"], "pin_switch_v": level,
                      "pin_noise_mv": noise_in * 1e3, "pin_noise_out_mv": printed["pin_noise_out_mv"],
                      "pin_stage_bandwidth_mhz": bandwidth / 1e6}


def pin_slew(edge_ps, vdd):
    """Slew (V/s) of a pin edge given 10 to 90 %."""
    return 0.8 * vdd / (edge_ps * 1e-12)


def detector_sigmas(detector, path_noise, vdd):
    """Timing noise (s rms) at the detector and of the reference path alone, at the loop's edge and each pin edge."""
    slews = {"loop_edge": detector["pin_slew"]} | {f"pin{edge}": pin_slew(edge, vdd) for edge in REFERENCE_PIN_EDGES_PS}
    paths = {name: path_noise / slew for name, slew in slews.items()}
    return {name: (math.sqrt(detector["ref"] ** 2 + detector["div"] ** 2 + path ** 2), path)
            for name, path in paths.items()}


def oscillator_noise(setup, codes, f_estimate):
    """Kicks, then noise at the bias points of the kicked run's own cycle."""
    time_axis, columns, centres, printed = oscillator.run_kicks(setup, codes, f_estimate)
    fit = oscillator.fit_kicks(time_axis, columns["vdiff"], centres)
    h = oscillator.sensitivity(fit)
    coefficients = oscillator.fourier_fit(fit["phases"], h, oscillator.ISF_HARMONICS)
    start = fit["t0"] + fit["period"] * math.floor((centres[0] - fit["t0"]) / fit["period"] - 2)
    points = oscillator.bias_points(time_axis, columns, start, fit["period"])
    phases = 2 * np.pi * np.arange(oscillator.BIAS_POINTS) / oscillator.BIAS_POINTS
    f_carrier = 1.0 / fit["period"]
    tables = oscillator.run_noise(setup, codes, points, f_carrier)
    if "amp_pp_v" not in printed:
        raise measure.MeasureError("the kick bench printed no amp_pp_v")
    return {"fit": fit, "h": h, "coefficients": coefficients, "h_points": oscillator.fourier_value(coefficients, phases),
            "tables": tables, "f_carrier": f_carrier, "amp_pp_v": printed["amp_pp_v"]}


# Model runs

def worst_lock(bands, sigma):
    coarse, _ = lock_codes(bands)
    step = bands.f_zero[coarse - 1] / bands.f_zero[coarse] - 1.0 if coarse > 0 else bands.f_zero[0] / bands.f_zero[1] - 1.0
    results = []
    for place in range(PLACES):
        shifted = bands.scaled(1.0 + step * place / PLACES)
        for error in ALIGN_ERRORS:
            result = loop.lock_from_reset(shifted, error, detector_sigma=sigma, seed=SEED + place)
            result["place"], result["align_error"] = place, error
            results.append(result)
    return slowest(results)


def slowest(results):
    """The first run that failed to lock, else the one that took most cycles."""
    failed = [result for result in results if not result["locked"]]
    if failed:
        return failed[0]
    return max(results, key=lambda result: result["cycles"])


def tracking(bands, coarse, fine, sources):
    """Loop in track at lock with every noise source, warmed up, then recorded."""
    total = WARMUP_CYCLES + JITTER_CYCLES
    code = float(np.interp(loop.F_TARGET, bands.table[coarse, ::-1, 0], np.arange(63, -1, -1)))
    logic = loop.Logic.acquiring(int(round(code)))
    logic.filter.integral = int(round(code * 256))
    logic.gears.track = 1
    run = loop.track_loop(bands, coarse, logic, 0.0, total, sources)
    return {name: values[WARMUP_CYCLES:] for name, values in run.items()}


def model_figures(bands, oscillator_result, sigma, path_sigma=0.0):
    """Every model figure from the band table, the oscillator's sensitivity and noise, and the detector.

    sigma: the timing noise at the detector (s rms), of which path_sigma is the reference path's own.
    """
    rate = loop.F_REF
    coarse, fine = lock_codes(bands)
    fine_gain, prop_step = bands.relative_gain(coarse, max(fine, 1))
    rng = np.random.default_rng(SEED)
    cycles = WARMUP_CYCLES + JITTER_CYCLES + 1

    # Express the oscillator and reference as time errors
    def oscillator_time_psd(frequencies):
        phase = noise.oscillator_psd(frequencies, oscillator_result["h_points"], oscillator_result["tables"],
                                     oscillator_result["f_carrier"])
        return phase / (2 * np.pi * oscillator_result["f_carrier"]) ** 2

    def reference_time_psd(frequencies):
        return noise.time_psd_from_dbc(noise.reference_dbc(frequencies), rate)

    sources = loop.Noise(reference=noise.shaped_sequence(reference_time_psd, cycles, rate, rng),
                         oscillator=noise.shaped_sequence(oscillator_time_psd, cycles, rate, rng),
                         detector_sigma=sigma, seed=SEED)

    # Integrate the stepped loop's jitter
    run = tracking(bands, coarse, fine, sources)
    frequencies, output_psd = noise.sequence_psd(run["output"], rate, WELCH_SEGMENT)
    jitter = noise.integrate_rms(frequencies[1:], output_psd[1:])

    # Linearise the detector on the run's own phase errors
    signs = 2.0 * run["decisions"] - 1.0
    errors = run["errors"]
    detector_gain = -np.mean(signs * errors) / np.mean(errors ** 2)
    quantisation = signs + detector_gain * errors
    _, quantisation_psd = noise.sequence_psd(quantisation, rate, WELCH_SEGMENT)

    # Take the sigma-delta's code error apart from prop
    prop_bits = np.round((run["codes"] - np.floor(run["codes"])) / 0.25)
    code_error = run["codes"] - 0.25 * prop_bits - run["integrals"]
    _, code_error_psd = noise.sequence_psd(code_error, rate, WELCH_SEGMENT)

    # Propagate each source through the linear loop
    offsets = frequencies[1:]
    gain = noise.open_loop(offsets, detector_gain, fine_gain, 0.5 * prop_step / fine_gain,
                           loop.STEP["track"] / 256, rate)
    closed = np.abs(gain / (1 + gain)) ** 2
    error_transfer = np.abs(1 / (1 + gain)) ** 2
    integrator = np.abs(fine_gain / rate / (np.exp(2j * np.pi * offsets / rate) - 1)) ** 2
    shares = {
        "reference": closed * reference_time_psd(offsets),
        "detector": closed * 2 * (sigma ** 2 - path_sigma ** 2) / rate,
        "reference path": closed * 2 * path_sigma ** 2 / rate,
        "oscillator": error_transfer * oscillator_time_psd(offsets),
        "quantisation": closed / detector_gain ** 2 * quantisation_psd[1:]
                        + error_transfer * integrator * code_error_psd[1:],
    }
    grid = np.logspace(3, math.log10(rate / 2), 2000)
    track_gain = noise.open_loop(grid, detector_gain, fine_gain, 0.5 * prop_step / fine_gain,
                                 loop.STEP["track"] / 256, rate)
    design_gain = noise.open_loop(grid, math.sqrt(2 / math.pi) / DESIGN_ERROR_RMS, DESIGN_FINE_GAIN,
                                  0.5 * DESIGN_PROP_CODES, loop.STEP["track"] / 256, rate)
    crossing = np.nonzero(np.abs(track_gain) < 1)[0]

    return {"jitter": jitter, "bandwidth": noise.bandwidth(grid, track_gain),
            "design_bandwidth": noise.bandwidth(grid, design_gain),
            "crossover": float(grid[crossing[0]]) if crossing.size else float("nan"),
            "peaking_db": float(20 * np.log10(np.max(np.abs(track_gain / (1 + track_gain))))),
            "detector_gain": detector_gain,
            "error_rms": float(np.std(errors)), "coarse": coarse, "fine": fine,
            "fine_gain": fine_gain, "prop_step": prop_step, "offsets": offsets, "output_psd": output_psd[1:],
            "shares": shares, "free_oscillator": oscillator_time_psd(offsets),
            "share_rms": {name: noise.integrate_rms(offsets, psd) for name, psd in shares.items()}}


def figures(setup, band_gains, supply_sensitivities=None):
    """Run the model's benches at this corner and print and return the model's figures.

    band_gains: loop.Bands of every band, for example from band_gains_from_resonances.
    supply_sensitivities: where given, the supply ripple's figures of supply.figures follow.
    The benches are bbpd_noise.sp, ref_noise.sp (a sweep, then the noise run), osc_isf.sp
    (a probe run, then the kicked run at the lock band) and osc_noise.sp, at most two at
    a time. phase_noise.json, at the slowest pin edge, is left in the bench's folder for
    the plot.
    """
    started, cpu_before = time.time(), cpu_seconds()
    coarse, fine = lock_codes(band_gains)
    f_estimate = band_gains.frequency(coarse, fine, 0)
    say(f"model: lock band {coarse}, fine {fine}, {f_estimate / 1e9:.5f} GHz")

    # Run the detector, reference path and oscillator benches side by side
    with concurrent.futures.ThreadPoolExecutor(max(1, min(2, WORKERS))) as pool:
        detector_job = pool.submit(detector_noise, setup)
        path_job = pool.submit(reference_path_noise, setup)
        oscillator_job = pool.submit(oscillator_noise, setup, (coarse, fine, 0), f_estimate)
        detector = detector_job.result()
        path_noise, path_printed = path_job.result()
        oscillator_result = oscillator_job.result()
    sigmas = detector_sigmas(detector, path_noise, setup.vdd)
    fit = oscillator_result["fit"]
    say(f"model: kick fit residual {fit['residual_rms'] * 1e15:.1f} fs, detector sigma "
        f"{sigmas['loop_edge'][0] * 1e12:.4f} ps at the loop's reference edge, reference path "
        f"{path_noise * 1e3:.3f} mV rms at the pin over its own bandwidth of {path_printed['pin_stage_bandwidth_mhz']:.0f} MHz")

    # Step the loop at the loop's own edge and at each datasheet pin edge
    slowest_edge = f"pin{max(JITTER_PIN_EDGES_PS)}"
    runs = {}
    for name in ["loop_edge"] + [f"pin{edge}" for edge in JITTER_PIN_EDGES_PS]:
        sigma, path_sigma = sigmas[name]
        runs[name] = model_figures(band_gains, oscillator_result, sigma, path_sigma)
        say(f"model: at the {name.replace('_', ' ')}, detector sigma {sigma * 1e12:.4f} ps, integrated jitter "
            f"{runs[name]['jitter'] * 1e12:.4f} ps, bandwidth {runs[name]['bandwidth'] / 1e6:.2f} MHz")
    locks = {}
    for name in ("loop_edge", slowest_edge):
        locks[name] = worst_lock(band_gains, sigmas[name][0])
        if not locks[name]["locked"]:
            raise measure.MeasureError(f"the model did not lock at the {name.replace('_', ' ')}, place "
                                       f"{locks[name]['place']} of {PLACES}, align error "
                                       f"{locks[name]['align_error'] * 1e12:.0f} ps: {locks[name]['reason']}")
    lock = max(locks.values(), key=lambda result: result["cycles"])

    # Print the figures
    # The jitter row takes the slowest pin edge, and the bandwidth rows the
    # loop's own fast edge, where the bang-bang gain and the bandwidth are highest.
    say("model: the figures below are model estimates, random jitter from device noise included")
    result = runs["loop_edge"]
    offsets = result["offsets"]
    free_dbc = noise.dbc_from_time_psd(result["free_oscillator"], loop.F_TARGET)
    values = {
        "jitter_rms_ps": runs[slowest_edge]["jitter"] * 1e12,
        "lock_time_us": lock["cycles"] * loop.T_REF * 1e6,
        "bandwidth_mhz": result["bandwidth"] / 1e6,
        "bandwidth_error_pct": abs(result["bandwidth"] / result["design_bandwidth"] - 1.0) * 100,
        "model_jitter_loop_edge_rms_ps": result["jitter"] * 1e12,
        "model_lock_time_loop_edge_us": locks["loop_edge"]["cycles"] * loop.T_REF * 1e6,
        "model_design_bandwidth_mhz": result["design_bandwidth"] / 1e6,
        "model_crossover_mhz": result["crossover"] / 1e6,
        "model_peaking_db": result["peaking_db"],
        "model_lock_place": lock["place"],
        "model_detector_sigma_ps": sigmas["loop_edge"][0] * 1e12,
        "model_fine_gain_ppm": result["fine_gain"] * 1e6,
        "model_prop_step_ppm": result["prop_step"] * 1e6,
        "model_error_rms_ps": result["error_rms"] * 1e12,
        "model_isf_gamma_rms": isf_gamma_rms(oscillator_result),
        "model_osc_pn_1mhz_dbc": float(np.interp(1e6, offsets, free_dbc)),
        "model_osc_pn_10mhz_dbc": float(np.interp(10e6, offsets, free_dbc)),
        "model_kick_residual_fs": fit["residual_rms"] * 1e15,
    }
    values |= {f"model_jitter_{name.replace(' ', '_')}_ps": rms * 1e12
               for name, rms in runs[slowest_edge]["share_rms"].items()}
    for edge in JITTER_PIN_EDGES_PS:
        run = runs[f"pin{edge}"]
        values |= {f"model_jitter_pin{edge}_rms_ps": run["jitter"] * 1e12,
                   f"model_bandwidth_pin{edge}_mhz": run["bandwidth"] / 1e6,
                   f"model_detector_sigma_pin{edge}_ps": sigmas[f"pin{edge}"][0] * 1e12}
    values |= {f"model_ref_{name}": value for name, value in path_printed.items()}
    values |= {f"model_ref_path_jitter_{name}_ps": path * 1e12 for name, (_, path) in sigmas.items()}
    if supply_sensitivities is not None:
        # Import supply here, because it imports this module
        from model import supply
        values |= supply.figures(band_gains, (coarse, fine), sigmas["loop_edge"][0], supply_sensitivities)
    values["model_cpu_s"] = cpu_seconds() - cpu_before
    for name, value in values.items():
        figure(name, value)
    say(f"model took {time.time() - started:.0f} s wall")

    # Keep the phase noise by source at the slowest pin edge for the plot
    result = runs[slowest_edge]
    record = {"corner": setup.corner, "carrier": loop.F_TARGET, "pin_edge_ps": max(JITTER_PIN_EDGES_PS),
              "offsets": result["offsets"].tolist(),
              "total": noise.dbc_from_time_psd(result["output_psd"], loop.F_TARGET).tolist(),
              "sources": {name: noise.dbc_from_time_psd(psd, loop.F_TARGET).tolist()
                          for name, psd in result["shares"].items()},
              "figures": values, "isf_phases": oscillator_result["fit"]["phases"].tolist(),
              "isf_h": oscillator_result["h"].tolist()}
    (setup.folder / "phase_noise.json").write_text(json.dumps(record))
    return values


def isf_gamma_rms(result):
    """RMS of the ISF normalised to the tank's charge swing, q_max = C V with C from the coil."""
    capacitance = 1.0 / ((2 * np.pi * result["f_carrier"]) ** 2 * oscillator.COIL_HENRY)
    q_max = capacitance * result["amp_pp_v"] / 2
    return float(np.sqrt(np.mean(result["h_points"] ** 2)) * q_max)
