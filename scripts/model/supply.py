# Supply ripple through the bang-bang loop

import math

import numpy as np

import measure
from spicerun import say

from model import estimate, loop

RIPPLE_PP_V = 0.02
RIPPLE_HZ = 10e6
SUPPLIES = ("vdda", "vdd")
# pushing: relative frequency a volt; output: delay from the oscillator to clk_out (CML divider and
# buffer); divider: delay from clk_out to the detector's div pin; reference: from the pin to ref_det
PATHS = ("pushing", "output", "divider", "reference")
DETECTORS = ("quiet", "noisy")


def checked(sensitivities):
    """{supply: {path: value}} as floats for every supply and path, or MeasureError."""
    table = {}
    for supply in SUPPLIES:
        paths = sensitivities.get(supply)
        if paths is None:
            raise measure.MeasureError(f"no supply sensitivities for {supply}")
        missing = [path for path in PATHS if path not in paths]
        if missing:
            raise measure.MeasureError(f"no {', '.join(missing)} sensitivity for {supply}")
        values = {path: float(paths[path]) for path in PATHS}
        broken = [path for path, value in values.items() if not math.isfinite(value)]
        if broken:
            raise measure.MeasureError(f"the {', '.join(broken)} sensitivity for {supply} is not finite")
        table[supply] = values
    return table


def ripple(times, amplitude, frequency):
    """The supply's departure from its level (V)."""
    return amplitude * np.sin(2 * np.pi * frequency * times)


def pushed_time_error(times, pushing, amplitude, frequency):
    """Time error of the oscillator's edges (s, late positive) from its pushing (relative frequency a volt).

    The edges run early by the integral of the relative frequency change, x(t) = -pushing * integral of v dt.
    """
    omega = 2 * np.pi * frequency
    return -pushing * amplitude / omega * (1.0 - np.cos(omega * times))


def ripple_run(bands, codes, paths, sigma, amplitude, frequency):
    """Times and clk_out's time errors (s) of the loop in lock at codes (coarse, fine) with one supply's ripple.

    The oscillator's pushing is a frequency disturbance inside the loop. The divider chain's delay
    moves div later at the detector and the reference path's delay moves ref later, so both are
    time disturbances at the detector, and the output delay also reaches clk_out directly.
    """
    cycles = estimate.WARMUP_CYCLES + estimate.JITTER_CYCLES + 1
    times = np.arange(cycles) * loop.T_REF
    supply = ripple(times, amplitude, frequency)

    # Move div later by the chain's delay and ref later by the reference path's, then step the loop
    chain = (paths["output"] + paths["divider"]) * supply
    sources = loop.Noise(reference=paths["reference"] * supply - chain,
                         oscillator=pushed_time_error(times, paths["pushing"], amplitude, frequency),
                         detector_sigma=sigma, seed=estimate.SEED)
    run = estimate.tracking(bands, *codes, sources)

    # Carry the oscillator's edges to clk_out
    recorded = times[estimate.WARMUP_CYCLES:estimate.WARMUP_CYCLES + run["output"].size]
    return recorded, run["output"] + paths["output"] * ripple(recorded, amplitude, frequency)


def tone_pp(times, values, frequency):
    """Peak-to-peak of the sinusoid at exactly frequency in values, by a least-squares fit with an offset."""
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.cos(omega * times), np.sin(omega * times), np.ones_like(times)])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return 2.0 * math.hypot(cosine, sine)


def ripple_pp(bands, codes, paths, sigma, amplitude=RIPPLE_PP_V / 2, frequency=RIPPLE_HZ):
    """Peak-to-peak at clk_out of the ripple's own frequency, from one supply's ripple on the paths given."""
    return tone_pp(*ripple_run(bands, codes, paths, sigma, amplitude, frequency), frequency)


def figures(bands, codes, sigma, sensitivities):
    """clk_out's jitter (ps peak to peak) from RIPPLE_PP_V at RIPPLE_HZ on each supply, by supply and path.

    sensitivities: {supply: {path: value}} for every supply and path of PATHS, 0 where a path has
    no device on a supply. Each run is in lock at codes (coarse, fine), with a quiet detector and
    with its noise sigma (s rms). The supplies add in their worst phase, and the figure is the
    larger of the two detectors.
    """
    table = checked(sensitivities)
    amplitude = RIPPLE_PP_V / 2
    omega = 2 * np.pi * RIPPLE_HZ
    say(f"supply: {RIPPLE_PP_V * 1e3:.0f} mV peak to peak at {RIPPLE_HZ / 1e6:.0f} MHz on vdda and on vdd through "
        f"the model's loop in lock at coarse {codes[0]}, fine {codes[1]}, the sinusoid fitted over "
        f"{estimate.JITTER_CYCLES} cycles; these figures are model estimates from the sensitivities measured "
        f"on transistors")
    for supply in SUPPLIES:
        paths = table[supply]
        free = 2 * abs(paths["pushing"]) * amplitude / omega
        say(f"supply: {supply} alone moves the free oscillator by {free * 1e12:.2f} ps and the delays by "
            f"{2 * abs(paths['output'] + paths['divider']) * amplitude * 1e12:.2f} ps (div), "
            f"{2 * abs(paths['reference']) * amplitude * 1e12:.2f} ps (ref) and "
            f"{2 * abs(paths['output']) * amplitude * 1e12:.2f} ps (clk_out) peak to peak, quasi-static")

    # Step each supply alone and each of its paths alone, with either detector
    values = {}
    silent = dict.fromkeys(PATHS, 0.0)
    for detector, detector_sigma in zip(DETECTORS, (0.0, sigma)):
        values[f"supply_floor_{detector}_pp_ps"] = ripple_pp(bands, codes, silent, detector_sigma) * 1e12
        for supply in SUPPLIES:
            together = ripple_pp(bands, codes, table[supply], detector_sigma)
            values[f"supply_{supply}_{detector}_pp_ps"] = together * 1e12
            for path in PATHS:
                if table[supply][path] != 0.0:
                    alone = silent | {path: table[supply][path]}
                    values[f"supply_{supply}_{path}_{detector}_pp_ps"] = (
                        ripple_pp(bands, codes, alone, detector_sigma) * 1e12)

        # Add the supplies in their worst phase
        values[f"supply_{detector}_pp_ps"] = sum(values[f"supply_{name}_{detector}_pp_ps"] for name in SUPPLIES)
    values["supply_jitter_pp_ps"] = max(values[f"supply_{detector}_pp_ps"] for detector in DETECTORS)
    say(f"supply: {values['supply_jitter_pp_ps']:.3f} ps peak to peak, vdda and vdd in their worst phase, "
        f"{values['supply_quiet_pp_ps']:.3f} ps with a quiet detector and {values['supply_noisy_pp_ps']:.3f} ps "
        f"with {sigma * 1e12:.4f} ps rms; the fit reads {values['supply_floor_quiet_pp_ps']:.4f} and "
        f"{values['supply_floor_noisy_pp_ps']:.4f} ps without ripple")
    return values
