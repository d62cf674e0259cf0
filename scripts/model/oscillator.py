# Oscillator impulse sensitivity and noise from the kick and noise benches

import math

import numpy as np

import measure
from spicerun import ngspice, say

from model import tank

COIL_HENRY = 1.2e-9
STEPS_PER_CYCLE = 50
KICKS = 20
KICK_CHARGE = 15e-15
KICK_WIDTH = 5e-12
KICK_EDGE = 2e-12
FIRST_KICK = 8e-9
KICK_SPACING = 2.25e-9
SETTLE_AFTER_KICK = 1.25e-9
GUARD_BEFORE_KICK = 20e-12
ISF_HARMONICS = 4
BIAS_POINTS = 16
CARRIER_HARMONICS = 4
LOW_FREQUENCIES = 10 ** (3 + np.arange(11) / 2)
ISF_COLUMNS = ["vdiff", "va", "vb", "vbase_a", "vbase_b"]


def prepare(setup, name, deck, params, codes):
    folder = setup.prepare(name, deck, params)
    (folder / "codes.spice").write_text(tank.codes_deck(setup.cells, *codes))
    return folder


# Kick transient

def kick_times(f_estimate):
    """Kick starts, each a golden-section share of a cycle later in phase than the one before.

    The golden section spreads the phases over the cycle even when the estimate is
    off by a few tenths of a percent, which a step of 1/KICKS would not.
    """
    period = 1.0 / f_estimate
    spacing = round(KICK_SPACING / period) * period + period * (3 - math.sqrt(5)) / 2
    return FIRST_KICK + spacing * np.arange(KICKS)


def kick_source(times):
    current = KICK_CHARGE / (KICK_WIDTH - KICK_EDGE)
    points = [(0.0, 0.0)]
    for start in times:
        points += [(start, 0.0), (start + KICK_EDGE, current), (start + KICK_WIDTH - KICK_EDGE, current),
                   (start + KICK_WIDTH, 0.0)]
    return "Ikick ta tb PWL(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def run_kicks(setup, codes, f_estimate):
    """A short run without kicks for the frequency at this time step, then the kicked run."""
    step = 1.0 / (f_estimate * STEPS_PER_CYCLE)
    params = {"tstep": step, "tstop": FIRST_KICK, "tsave": FIRST_KICK / 2, "kicks": "Ikick ta tb 0"}
    folder = prepare(setup, "osc_isf_probe", "osc_isf.sp", params, codes)
    say(f"ISF: frequency without kicks at coarse {codes[0]}, fine {codes[1]}, to {FIRST_KICK * 1e9:.0f} ns")
    ngspice(folder, "osc_isf.sp")
    time, columns = measure.read_wrdata(folder / "isf.txt", ISF_COLUMNS)
    f_probe = measure.frequency(time, columns["vdiff"], 0.0, t_start=FIRST_KICK * 3 / 4, signal="vdiff")

    # Place the kicks on the probed frequency
    times = kick_times(f_probe)
    tstop = times[-1] + KICK_SPACING
    params |= {"tstop": tstop, "kicks": kick_source(times)}
    folder = prepare(setup, "osc_isf", "osc_isf.sp", params, codes)
    say(f"ISF: {KICKS} kicks of {KICK_CHARGE * 1e15:.0f} fC at {f_probe / 1e9:.5f} GHz, "
        f"{STEPS_PER_CYCLE} steps a cycle to {tstop * 1e9:.1f} ns")
    printed = ngspice(folder, "osc_isf.sp")
    time, columns = measure.read_wrdata(folder / "isf.txt", ISF_COLUMNS)
    return time, columns, times + KICK_WIDTH / 2, printed


def fit_kicks(time, vdiff, kick_centres, settle=SETTLE_AFTER_KICK, guard=GUARD_BEFORE_KICK):
    """Period, phase origin and the time shift of every kick, from the zero crossings of vdiff.

    Every crossing is t = t0 + m T/2 + d [falling] + the shifts of the kicks before it.
    Crossings from guard before a kick to settle after it are counted but not fitted.
    """
    rises = measure.crossings(time, vdiff, 0.0, "rise", "vdiff")
    falls = measure.crossings(time, vdiff, 0.0, "fall", "vdiff")
    if rises.size < 8 or falls.size < 8:
        raise measure.MeasureError(f"vdiff crosses zero {rises.size} times rising, the oscillator does not run")
    edges = np.concatenate([rises, falls])
    falling = np.concatenate([np.zeros(rises.size), np.ones(falls.size)])
    order = np.argsort(edges)
    edges, falling = edges[order], falling[order]
    if np.any(falling[1:] == falling[:-1]):
        raise measure.MeasureError("vdiff crossings do not alternate, the kicks are too large or the run is not oscillating")
    first = np.searchsorted(edges, kick_centres[0] - 2 * settle)
    edges, falling = edges[first:], falling[first:]
    if falling[0]:
        edges, falling = edges[1:], falling[1:]
    half = np.arange(edges.size)

    # Assign every crossing to the kicks before it
    after = edges[:, None] > kick_centres[None, :]
    fresh = np.any((edges[:, None] > kick_centres[None, :] - guard)
                   & (edges[:, None] < kick_centres[None, :] + settle), axis=1)
    counts = after[~fresh].sum(axis=0)
    if np.any(counts < 4) or np.sum(~after[~fresh].any(axis=1)) < 4:
        raise measure.MeasureError("too few settled crossings between kicks to fit their shifts")

    # Solve t = t0 + m T/2 + d falling + A shifts by least squares
    basis = np.column_stack([np.ones(edges.size), half / 2.0, falling, after.astype(float)])[~fresh]
    solution, *_ = np.linalg.lstsq(basis, edges[~fresh], rcond=None)
    residual = edges[~fresh] - basis @ solution
    t0, period, _, shifts = solution[0], solution[1], solution[2], solution[3:]

    # Place every kick in its cycle, after the shifts of the kicks before it
    before = np.concatenate([[0.0], np.cumsum(shifts)[:-1]])
    phases = 2 * np.pi * np.mod((kick_centres - t0 - before) / period, 1.0)
    return {"t0": t0, "period": period, "shifts": shifts, "phases": phases,
            "residual_rms": float(np.sqrt(np.mean(residual ** 2)))}


def fourier_fit(phases, values, harmonics):
    """Coefficients (a0, a1, b1, a2, b2, ...) of a Fourier series through the points."""
    phases = np.asarray(phases, dtype=float)
    if phases.size < 2 * harmonics + 2:
        raise measure.MeasureError(f"{phases.size} points cannot fit {harmonics} harmonics")
    ordered = np.sort(np.mod(phases, 2 * np.pi))
    widest = np.max(np.diff(np.concatenate([ordered, [ordered[0] + 2 * np.pi]])))
    if widest > np.pi / harmonics:
        raise measure.MeasureError(f"the kicks leave a gap of {widest:.2f} rad in the cycle, "
                                   f"too wide for {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    value = np.full_like(phases, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        value += coefficients[2 * n - 1] * np.cos(n * phases) + coefficients[2 * n] * np.sin(n * phases)
    return value


def sensitivity(fit, charge=KICK_CHARGE):
    """Phase sensitivity h(x) in rad per coulomb at each kick's phase; a delay is a phase loss."""
    return -2 * np.pi * fit["shifts"] / fit["period"] / charge


def bias_points(time, columns, t0, period, points=BIAS_POINTS):
    """Node voltages at equally spaced phases of one unkicked cycle starting at t0."""
    if t0 < time[0] or t0 + period > time[-1]:
        raise measure.MeasureError("the unkicked cycle for the bias points lies outside the record")
    at = t0 + period * np.arange(points) / points
    return {name: np.interp(at, time, columns[name]) for name in ("va", "vb", "vbase_a", "vbase_b")}


# Noise at the bias points

def run_noise(setup, codes, points, f_carrier):
    count = len(points["va"])
    lines = [f".param f_carrier={f_carrier:.9g}", f".csparam points={count}"]
    for k in range(count):
        lines.append(f".csparam ta_{k}={points['va'][k]:.6f} tb_{k}={points['vb'][k]:.6f} "
                     f"basea_{k}={points['vbase_a'][k]:.6f} baseb_{k}={points['vbase_b'][k]:.6f}")
    folder = prepare(setup, "osc_noise", "osc_noise.sp", {"points": "\n".join(lines)}, codes)
    say(f"noise at {count} bias points, 1 kHz to 100 MHz and carrier harmonics 1 to {CARRIER_HARMONICS}")
    ngspice(folder, "osc_noise.sp")
    if not (folder / "noise.txt").is_file():
        raise measure.MeasureError(f"{folder}: the noise bench wrote no noise.txt")
    printed = measure.parse_figures((folder / "noise.txt").read_text(), source=str(folder / "noise.txt"))
    return noise_tables(printed, count, f_carrier)


def noise_tables(printed, count, f_carrier):
    """Single-sided current noise (A^2/Hz) at each bias point, low band and harmonics, and the coil's."""
    def table(prefix, rows, width):
        values = np.empty((rows, width))
        for k in range(rows):
            for j in range(width):
                name = f"{prefix}_{k}_{j}" if rows > 1 or prefix != "coil" else f"coil_{j}"
                if name not in printed:
                    raise measure.MeasureError(f"the noise bench printed no {name}")
                values[k, j] = printed[name] ** 2
        return values

    low = table("low", count, LOW_FREQUENCIES.size)
    high = table("high", count, CARRIER_HARMONICS)
    coil = table("coil", 1, CARRIER_HARMONICS)[0]
    if np.any(low <= 0) or np.any(high <= 0) or np.any(coil <= 0):
        raise measure.MeasureError("the noise bench printed a zero or negative noise density")
    return {"low_frequencies": LOW_FREQUENCIES, "low": low, "high": high, "coil": coil,
            "harmonics": f_carrier * np.arange(1, CARRIER_HARMONICS + 1)}
