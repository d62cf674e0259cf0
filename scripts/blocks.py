# spilc block bench

import math

import numpy as np

import measure
from spicerun import figure, say, simulate, simulate_many

BANDS = range(64)
FINE_BITS = range(6)
CALIBRATION_BANDS = (0, 32, 63)
TRAN_STEPS_PER_CYCLE = 50


def band_states():
    """Code states of one band: fine 0, each fine bit alone, fine 63, prop alone."""
    states = {"zero": (0, 0)}
    states |= {f"bit{bit}": (1 << bit, 0) for bit in FINE_BITS}
    states |= {"full": (63, 0), "prop": (0, 1)}
    return states


def resonance(folder, state):
    """Frequency where the tank's differential susceptance crosses zero, from the .ac table."""
    frequency, columns = measure.read_wrdata(folder / f"ac_{state}.txt", ["susceptance"])
    rising = measure.crossings(frequency, columns["susceptance"], 0.0, "rise")
    if len(rising) != 1:
        raise measure.MeasureError(f"{folder}: state {state} has {len(rising)} resonances in the .ac sweep")
    return rising[0]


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
    states = band_states()

    # Sweep every band in .ac
    say(f"tank .ac in {len(BANDS)} bands, {len(states)} code states each")
    jobs = [(f"band{band:02d}", "band_ac.sp", {"coarse": band}) for band in BANDS]
    runs = simulate_many(setup, jobs)
    f_ac = {band: {name: resonance(runs[f"band{band:02d}"][0], name) for name in states} for band in BANDS}

    # Calibrate by transients at three bands
    say(f"transients at bands {CALIBRATION_BANDS}, {TRAN_STEPS_PER_CYCLE} steps a cycle")
    ratios = {}
    for band in CALIBRATION_BANDS:
        guess = f_ac[band]["zero"]
        step = 1.0 / (guess * TRAN_STEPS_PER_CYCLE)
        _, printed = simulate(setup, f"tran{band:02d}", "osc_tran.sp",
                              {"coarse": band, "fine": 0, "prop": 0, "tstep": step, "tstop": 25e-9})
        f_tran = trap_corrected(printed["f_ghz"] * 1e9, step)
        ratios[band] = f_tran / guess
        say(f"band {band}: .ac {guess / 1e9:.5f} GHz, transient {printed['f_ghz']:.5f} GHz, "
            f"corrected {f_tran / 1e9:.5f} GHz, amplitude {printed['amp_pp_v']:.3f} V pp")
        figure(f"tran_f_band{band}_ghz", f_tran / 1e9)
        figure(f"tran_amp_band{band}_vpp", printed["amp_pp_v"])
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
