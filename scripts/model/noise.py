# Phase noise of the loop's sources and its integration

import math

import numpy as np
from scipy.integrate import trapezoid
from scipy.signal import welch

import measure

# Reference crystal: -140 dBc/Hz at 10 kHz falling 20 dB a decade to a -160 dBc/Hz floor
REFERENCE_AT_10K_DBC = -140.0
REFERENCE_FLOOR_DBC = -160.0
JITTER_BAND = (10e3, 62.5e6)


def reference_dbc(offsets):
    offsets = np.asarray(offsets, dtype=float)
    return 10 * np.log10(10 ** (REFERENCE_AT_10K_DBC / 10) * (10e3 / offsets) ** 2
                         + 10 ** (REFERENCE_FLOOR_DBC / 10))


def time_psd_from_dbc(dbc, carrier):
    """Single-sided time-error PSD (s^2/Hz) from L(f) in dBc/Hz of a carrier."""
    return 2 * 10 ** (np.asarray(dbc) / 10) / (2 * np.pi * carrier) ** 2


def dbc_from_time_psd(psd, carrier):
    return 10 * np.log10(np.asarray(psd) * (2 * np.pi * carrier) ** 2 / 2)


def integrate_rms(frequencies, psd, band=JITTER_BAND):
    """RMS of a single-sided PSD over a band, trapezoids on a log grid of the band."""
    frequencies = np.asarray(frequencies, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequencies.shape != psd.shape or frequencies.size < 2:
        raise measure.MeasureError("integration needs matching frequency and PSD arrays of two points or more")
    if not (np.all(np.isfinite(psd)) and np.all(psd >= 0)):
        raise measure.MeasureError("the PSD to integrate is not finite and non-negative")
    low, high = band
    if frequencies[0] > low * 1.0001 or frequencies[-1] < high * 0.9999:
        raise measure.MeasureError(f"the PSD spans {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz, "
                                   f"not the band {low:.4g} to {high:.4g} Hz")
    inside = (frequencies >= low) & (frequencies <= high)
    grid = np.concatenate([[low], frequencies[inside], [high]])
    values = np.interp(grid, frequencies, psd)
    return math.sqrt(trapezoid(values, grid))


# Oscillator phase noise from the impulse sensitivity and the bias point noise

def oscillator_psd(offsets, isf_at_points, noise, f_carrier):
    """Single-sided phase PSD (rad^2/Hz) of the free-running oscillator.

    isf_at_points: phase sensitivity h (rad/C) to a differential kick, at bias points spaced over a cycle
    noise: the bias point bench's noise of half the current into ta (A^2/Hz), and the coil's differential noise
    Every harmonic n of h times the noise amplitude folds the noise near n f0 to the offset:
    S_phi(df) = sum over n of |G_n|^2 / (2 pi df)^2, G_n the Fourier coefficient of h sqrt(S).
    The tb side is the ta side half a cycle later, and the two sides are taken as uncorrelated.
    """
    offsets = np.asarray(offsets, dtype=float)
    h = np.asarray(isf_at_points, dtype=float)
    points = h.size
    low, high, coil = noise["low"], noise["high"], noise["coil"]
    if low.shape[0] != points or high.shape[0] != points or points % 2:
        raise measure.MeasureError(f"{points} sensitivity points against {low.shape[0]} noise points, "
                                   f"an even number of each is needed")
    turn = np.exp(-2j * np.pi * np.arange(points) / points)

    # Fold the baseband noise of each side with the mean of h sqrt(S)
    log_low = np.log(noise["low_frequencies"])
    baseband = np.array([np.exp(np.interp(np.log(offsets), log_low, np.log(row))) for row in low])
    folded = np.zeros(offsets.size)
    for side in (baseband, np.roll(baseband, -points // 2, axis=0)):
        folded += np.abs(np.mean(h[:, None] * np.sqrt(side), axis=0)) ** 2

    # Fold the noise near every carrier harmonic, both signs of n but the highest once
    harmonics = high.shape[1]
    for n in range(1, points // 2 + 1):
        column = min(n, harmonics) - 1
        signs = 1 if n == points // 2 else 2
        total = signs * np.abs(np.mean(h * turn ** n)) ** 2 * coil[column]
        for side in (high[:, column], np.roll(high[:, column], -points // 2)):
            total += signs * np.abs(np.mean(h * np.sqrt(side) * turn ** n)) ** 2
        folded = folded + total
    return folded / (2 * np.pi * offsets) ** 2


# Time-domain noise sequences at the reference rate

def shaped_sequence(psd_function, cycles, rate, rng):
    """A real sequence whose single-sided PSD follows psd_function (units^2/Hz) up to rate / 2."""
    frequencies = np.fft.rfftfreq(cycles, 1.0 / rate)
    spectrum = np.zeros(frequencies.size, dtype=complex)
    density = psd_function(frequencies[1:])
    amplitude = np.sqrt(density * rate * cycles / 4.0)
    spectrum[1:] = amplitude * (rng.normal(size=density.size) + 1j * rng.normal(size=density.size))
    if cycles % 2 == 0:
        spectrum[-1] = spectrum[-1].real * math.sqrt(2)
    return np.fft.irfft(spectrum, n=cycles)


def sequence_psd(values, rate, segment):
    """Single-sided PSD of a sequence by Welch's method, Hann windows, linear trend removed."""
    frequencies, psd = welch(np.asarray(values, dtype=float), fs=rate, window="hann", nperseg=segment,
                             detrend="linear", scaling="density")
    return frequencies, psd


# Linearised loop

def open_loop(frequencies, detector_gain, fine_gain, prop_codes, integral_codes, rate, latency=1):
    """A(z) of the track gear: detector, one cycle of latency, prop and integral paths, oscillator.

    detector_gain: decisions (+-1) per second of phase error
    fine_gain: relative frequency step of one fine code
    prop_codes: code swing of prop per unit decision, half its quarter-code unit because prop is unipolar
    integral_codes: integral step per decision in codes
    """
    z = np.exp(2j * np.pi * np.asarray(frequencies, dtype=float) / rate)
    period = 1.0 / rate
    filter_ = (prop_codes + integral_codes * z / (z - 1.0)) * z ** (-latency)
    return detector_gain * period * fine_gain * filter_ / (z - 1.0)


def bandwidth(frequencies, loop_gain):
    """First frequency where |A/(1+A)| falls 3 dB below its low-frequency value."""
    closed = np.abs(loop_gain / (1.0 + loop_gain))
    below = np.nonzero(closed < closed[0] / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise measure.MeasureError("the closed loop does not fall by 3 dB within the frequency grid")
    k = below[0]
    level = closed[0] / math.sqrt(2)
    fraction = (closed[k - 1] - level) / (closed[k - 1] - closed[k])
    return float(frequencies[k - 1] + fraction * (frequencies[k] - frequencies[k - 1]))
