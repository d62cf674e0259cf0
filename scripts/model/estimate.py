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

def detector_sigma(setup):
    folder = setup.prepare("bbpd_noise", "bbpd_noise.sp", {})
    printed = ngspice(folder, "bbpd_noise.sp")
    needed = ["ref_noise_mv", "div_noise_mv", "pin_noise_mv", "ref_slew_v_per_ps", "div_slew_v_per_ps",
              "pin_slew_v_per_ps"]
    missing = [name for name in needed if name not in printed]
    if missing:
        raise measure.MeasureError(f"the detector noise bench printed no {', '.join(missing)}")
    if min(printed[name] for name in needed if "slew" in name) <= 0:
        raise measure.MeasureError("the detector noise bench measured a pin edge that does not rise")

    # Add the reference path's restoring stage, at the loop's own reference edge
    ref = printed["ref_noise_mv"] / printed["ref_slew_v_per_ps"]
    div = printed["div_noise_mv"] / printed["div_slew_v_per_ps"]
    path = printed["pin_noise_mv"] / printed["pin_slew_v_per_ps"]
    return math.sqrt(ref ** 2 + div ** 2 + path ** 2) * 1e-15, printed


def reference_path_jitter(printed, vdd):
    """The restoring stage's jitter an edge, at the loop's reference and at each datasheet pin edge (10 to 90 %)."""
    jitter = {"model_ref_path_jitter_ps": printed["pin_noise_mv"] / printed["pin_slew_v_per_ps"] * 1e-3}
    for edge_ps in REFERENCE_PIN_EDGES_PS:
        slew_mv_per_ps = 0.8 * vdd * 1e3 / edge_ps
        jitter[f"model_ref_path_jitter_pin{edge_ps}_ps"] = printed["pin_noise_mv"] / slew_mv_per_ps
    return jitter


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


def model_figures(bands, oscillator_result, sigma):
    """Every model figure from the band table, the oscillator's sensitivity and noise, and the detector."""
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
        "detector": closed * 2 * sigma ** 2 / rate,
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
    The benches are bbpd_noise.sp, osc_isf.sp (a probe run, then the kicked run at the
    lock band) and osc_noise.sp, at most two at a time. phase_noise.json is left in the
    bench's folder for the plot.
    """
    started, cpu_before = time.time(), cpu_seconds()
    coarse, fine = lock_codes(band_gains)
    f_estimate = band_gains.frequency(coarse, fine, 0)
    say(f"model: lock band {coarse}, fine {fine}, {f_estimate / 1e9:.5f} GHz")

    # Run the detector and oscillator benches side by side
    with concurrent.futures.ThreadPoolExecutor(max(1, min(2, WORKERS))) as pool:
        detector_job = pool.submit(detector_sigma, setup)
        oscillator_job = pool.submit(oscillator_noise, setup, (coarse, fine, 0), f_estimate)
        sigma, detector_printed = detector_job.result()
        oscillator_result = oscillator_job.result()
    fit = oscillator_result["fit"]
    say(f"model: kick fit residual {fit['residual_rms'] * 1e15:.1f} fs, detector sigma {sigma * 1e12:.4f} ps")

    # Step the loop
    lock = worst_lock(band_gains, sigma)
    if not lock["locked"]:
        raise measure.MeasureError(f"the model did not lock at place {lock['place']} of {PLACES}, align error "
                                   f"{lock['align_error'] * 1e12:.0f} ps: {lock['reason']}")
    result = model_figures(band_gains, oscillator_result, sigma)

    # Print the figures
    say("model: the figures below are model estimates, random jitter from device noise included")
    offsets = result["offsets"]
    free_dbc = noise.dbc_from_time_psd(result["free_oscillator"], loop.F_TARGET)
    values = {
        "jitter_rms_ps": result["jitter"] * 1e12,
        "lock_time_us": lock["cycles"] * loop.T_REF * 1e6,
        "bandwidth_mhz": result["bandwidth"] / 1e6,
        "bandwidth_error_pct": abs(result["bandwidth"] / result["design_bandwidth"] - 1.0) * 100,
        "model_design_bandwidth_mhz": result["design_bandwidth"] / 1e6,
        "model_crossover_mhz": result["crossover"] / 1e6,
        "model_peaking_db": result["peaking_db"],
        "model_lock_place": lock["place"],
        "model_detector_sigma_ps": sigma * 1e12,
        "model_fine_gain_ppm": result["fine_gain"] * 1e6,
        "model_prop_step_ppm": result["prop_step"] * 1e6,
        "model_error_rms_ps": result["error_rms"] * 1e12,
        "model_isf_gamma_rms": isf_gamma_rms(oscillator_result),
        "model_osc_pn_1mhz_dbc": float(np.interp(1e6, offsets, free_dbc)),
        "model_osc_pn_10mhz_dbc": float(np.interp(10e6, offsets, free_dbc)),
        "model_kick_residual_fs": fit["residual_rms"] * 1e15,
        "model_cpu_s": cpu_seconds() - cpu_before,
    }
    values |= {f"model_jitter_{name}_ps": rms * 1e12 for name, rms in result["share_rms"].items()}
    values |= reference_path_jitter(detector_printed, setup.vdd)
    if supply_sensitivities is not None:
        # Import supply here, because it imports this module
        from model import supply
        values |= supply.figures(band_gains, (coarse, fine), sigma, supply_sensitivities)
    for name, value in values.items():
        figure(name, value)
    say(f"model took {time.time() - started:.0f} s wall")

    # Keep the phase noise by source for the plot
    record = {"corner": setup.corner, "carrier": loop.F_TARGET, "offsets": offsets.tolist(),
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
