# spilc block bench

import math

import numpy as np

import measure
from spicerun import figure, say, simulate, simulate_many

BANDS = range(64)
FINE_BITS = range(6)
CALIBRATION_BANDS = (0, 32, 63)
TRAN_STEPS_PER_CYCLE = 50


BANDS_PER_RUN = 8
# band_ac.sp sweeps these states in this order
STATES = ["zero"] + [f"bit{bit}" for bit in FINE_BITS] + ["full", "prop"]


def resonances(printed, band):
    """Each state's resonance of one band, as band_ac.sp printed it."""
    values = {}
    for index, state in enumerate(STATES):
        name = f"resonance_{100 * band + index}"
        if name not in printed:
            raise measure.MeasureError(f"band_ac printed no {name} (band {band}, state {state})")
        values[state] = printed[name]
    return values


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


def band_figures(f_ac):
    """Per-band figures from the resonances of one band (all in Hz)."""
    f_zero = f_ac["zero"]
    weights = [(f_zero / f_ac[f"bit{bit}"]) ** 2 - 1.0 for bit in FINE_BITS]
    steps = fine_steps_ppm(weights)
    superposition = f_zero / math.sqrt(1.0 + sum(weights))
    return {
        "steps": steps,
        "prop_ppm": (f_zero / f_ac["prop"] - 1.0) * 1e6,
        "superposition_ppm": (superposition / f_ac["full"] - 1.0) * 1e6,
    }


def band_overlap_pct(f_top, f_bottom):
    """Least overlap of adjacent bands as a share of the band: band c spans f_bottom[c] to f_top[c]."""
    overlaps = []
    for band in range(len(f_top) - 1):
        width = f_top[band] - f_bottom[band]
        overlaps.append((f_top[band + 1] - f_bottom[band]) / width * 100.0)
    return min(overlaps), int(np.argmin(overlaps))


def blocks(setup):
    # Sweep every band in .ac
    say(f"tank .ac in {len(BANDS)} bands, {len(STATES)} code states each")
    jobs = [(f"bands{first:02d}", "band_ac.sp", {"coarse": first, "bands": BANDS_PER_RUN})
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
    f_ac = {band: resonances(runs[f"bands{band - band % BANDS_PER_RUN:02d}"][1], band) for band in BANDS}

    # Calibrate by transients at three bands
    say(f"transients at bands {CALIBRATION_BANDS}, {TRAN_STEPS_PER_CYCLE} steps a cycle")
    steps = {band: 1.0 / (f_ac[band]["zero"] * TRAN_STEPS_PER_CYCLE) for band in CALIBRATION_BANDS}
    jobs = [(f"tran{band:02d}", "osc_tran.sp",
             {"coarse": band, "fine": 0, "prop": 0, "tstep": steps[band], "tstop": 20e-9})
            for band in CALIBRATION_BANDS]
    runs = simulate_many(setup, jobs)
    ratios = {}
    for band in CALIBRATION_BANDS:
        folder, printed = runs[f"tran{band:02d}"]
        measured, corrected = oscillator_frequency(folder, steps[band])
        ratios[band] = corrected / f_ac[band]["zero"]
        say(f"band {band}: .ac {f_ac[band]['zero'] / 1e9:.5f} GHz, transient {measured / 1e9:.5f} GHz, "
            f"corrected {corrected / 1e9:.5f} GHz, amplitude {printed['amp_pp_v']:.3f} V pp")
        figure(f"tran_band{band}_ghz", measured / 1e9)
        figure(f"tran_band{band}_corrected_ghz", corrected / 1e9)
        figure(f"tran_band{band}_amp_vpp", printed["amp_pp_v"])
        figure(f"tran_band{band}_i_vdda_ma", printed["i_vdda_ma"])
        figure(f"tran_band{band}_vlv_max_v", printed["vlv_max_v"])
    calibration = np.interp(list(BANDS), list(CALIBRATION_BANDS), [ratios[band] for band in CALIBRATION_BANDS])

    # Range and overlap
    f_top = np.array([f_ac[band]["zero"] for band in BANDS]) * calibration
    f_bottom = np.array([f_ac[band]["full"] for band in BANDS]) * calibration
    overlap, worst_band = band_overlap_pct(f_top, f_bottom)
    figure("f_high_ghz", f_top[0] / 1e9)
    figure("f_low_ghz", f_bottom[-1] / 1e9)
    figure("band_overlap_pct", overlap)
    figure("band_overlap_worst_band", worst_band)

    # Fine and prop steps in every band
    per_band = {band: band_figures(f_ac[band]) for band in BANDS}
    steps = np.concatenate([per_band[band]["steps"] for band in BANDS])
    props = [per_band[band]["prop_ppm"] for band in BANDS]
    figure("fine_gain_min_ppm", steps.min())
    figure("fine_gain_max_ppm", steps.max())
    figure("fine_gain_mean_ppm", steps.mean())
    figure("prop_step_min_ppm", min(props))
    figure("prop_step_max_ppm", max(props))
    figure("superposition_error_ppm", max(abs(per_band[band]["superposition_ppm"]) for band in BANDS))
    return {"f_ac": f_ac, "calibration": calibration, "per_band": per_band}
