# Tests of the phase-domain model

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import estimate, loop, noise, oscillator, tank  # noqa: E402

BOLTZMANN = 1.380649e-23


def nominal_bands(ppm=100.0):
    codes = np.arange(64)
    f_zero = 4.40e9 / np.sqrt(1 + 0.0055 * codes)
    weights = 2e-6 * ppm * 2.0 ** np.arange(6)
    return loop.Bands(f_zero, np.tile(weights, (64, 1)), np.full(64, 0.5e-6 * ppm))


# Bit-true filter against hand-worked cycles

def test_acquire_steps_integral_and_kicks_code():
    print("acquire: 32.0 up then down")
    logic_filter = loop.Filter(integral=8192, fine=32)
    logic_filter.clock(1, "acquire")
    assert (logic_filter.integral, logic_filter.sigma_delta, logic_filter.fine, logic_filter.prop) == (8224, 32, 40, 0)
    logic_filter.clock(0, "acquire")
    assert (logic_filter.integral, logic_filter.sigma_delta, logic_filter.fine) == (8192, 32, 24)


def test_track_carries_fraction_and_sets_prop():
    print("track: fraction 4 then 8 against a sigma-delta of 250")
    logic_filter = loop.Filter(integral=8192, sigma_delta=250, fine=32)
    logic_filter.clock(1, "track")
    assert (logic_filter.integral, logic_filter.sigma_delta, logic_filter.fine, logic_filter.prop) == (8196, 254, 32, 1)
    logic_filter.clock(1, "track")
    assert (logic_filter.integral, logic_filter.sigma_delta, logic_filter.fine, logic_filter.prop) == (8200, 6, 33, 1)
    logic_filter.clock(0, "track")
    assert (logic_filter.integral, logic_filter.fine, logic_filter.prop) == (8196, 32, 0)


def test_filter_clamps_at_both_rails():
    print("rails: 63.0 up and 0.02 down")
    high = loop.Filter(integral=63 * 256, fine=63)
    high.clock(1, "acquire")
    assert (high.integral, high.fine) == (63 * 256, 63)
    low = loop.Filter(integral=6, fine=0)
    low.clock(0, "pull_in")
    assert (low.integral, low.fine) == (0, 0)


def test_gears_shift_after_sixteen_changes_each():
    print("gears: acquire, pull-in, track")
    gears = loop.Gears()
    names = []
    for _ in range(40):
        gears.clock(True)
        names.append(gears.name)
    assert names[14] == "acquire" and names[15] == "pull_in"
    assert names[30] == "pull_in" and names[31] == "track" and names[-1] == "track"


def test_lock_needs_sign_changes():
    print("lock: alternating decisions lock, a run of sixteen does not")
    detector = loop.LockDetector(anchor=8192)
    for k in range(256):
        detector.clock(1, k % 2 == 0, 8192)
    assert detector.locked == 1
    detector = loop.LockDetector(anchor=8192)
    for k in range(400):
        detector.clock(1, k % 20 == 0, 8192)
    assert detector.locked == 0


def test_decision_moves_code_one_cycle_later():
    print("latency: a late divider lowers the code at the next edge")
    bands = nominal_bands()
    logic = loop.Logic.acquiring(32)
    logic.gears.track = 1
    run = loop.track_loop(bands, 32, logic, 50e-12, 3)
    assert run["decisions"][0] == 0
    assert run["codes"][0] == pytest.approx(32.0)
    assert run["codes"][1] == pytest.approx(31.0)
    assert run["output"][1] == pytest.approx(50e-12 + 32 / bands.frequency(32, 32, 0) - loop.T_REF, abs=1e-16)


# Band search and lock from reset

def test_band_search_lands_within_a_few_codes_of_target():
    print("search: nominal bands")
    bands = nominal_bands()
    search = loop.band_search(bands)
    assert not search["failed"]
    assert abs(search["count_error"]) <= 2
    frequency = bands.frequency(search["coarse"], search["fine"], 0)
    assert abs(frequency / loop.F_TARGET - 1) < 6e-4


def test_lock_from_reset_within_budget():
    print("lock: nominal bands from reset")
    result = loop.lock_from_reset(nominal_bands(), 0.5e-9, detector_sigma=0.05e-12)
    assert result["locked"]
    assert 25 < result["cycles"] * loop.T_REF * 1e6 < 40


def test_slowest_lock_is_picked_in_both_orders():
    print("worst: slower lock wins either way round")
    fast = {"locked": True, "cycles": 100}
    slow = {"locked": True, "cycles": 300}
    assert estimate.slowest([fast, slow]) is slow
    assert estimate.slowest([slow, fast]) is slow
    failed = {"locked": False, "cycles": 50}
    assert estimate.slowest([slow, failed]) is failed


# Linear loop

def test_linear_loop_of_known_bandwidth():
    print("linear: small proportional gain, no latency, against K f / 2 pi")
    rate = 125e6
    fine_gain, prop = 1e-4, 0.125
    detector_gain = 0.02 / (1 / rate * fine_gain * prop)
    grid = np.logspace(3, math.log10(rate / 2), 4000)
    gain = noise.open_loop(grid, detector_gain, fine_gain, prop, 0.0, rate, latency=0)
    expected = -math.log(1 - 0.02) * rate / (2 * math.pi)
    assert noise.bandwidth(grid, gain) == pytest.approx(expected, rel=0.02)


def test_bandwidth_halves_with_half_the_proportional_gain():
    print("linear: half the prop gain, half the bandwidth")
    rate = 125e6
    grid = np.logspace(3, math.log10(rate / 2), 4000)
    full = noise.bandwidth(grid, noise.open_loop(grid, 1e12, 1e-4, 0.125, 0.0, rate))
    half = noise.bandwidth(grid, noise.open_loop(grid, 1e12, 1e-4, 0.0625, 0.0, rate))
    assert 0.45 < half / full < 0.55


# Spectra and integration

def test_integral_of_a_flat_spectrum():
    print("integral: flat 1e-30 s^2/Hz over 10 kHz to 62.5 MHz")
    frequencies = np.logspace(3, 8, 200)
    rms = noise.integrate_rms(frequencies, np.full(frequencies.size, 1e-30))
    assert rms == pytest.approx(math.sqrt(1e-30 * (62.5e6 - 10e3)), rel=1e-6)


def test_integral_refuses_a_short_spectrum():
    print("integral: spectrum ending below the band")
    frequencies = np.logspace(3, 7, 50)
    with pytest.raises(MeasureError):
        noise.integrate_rms(frequencies, np.ones(50))
    with pytest.raises(MeasureError):
        noise.integrate_rms(np.logspace(3, 8, 50), np.full(50, np.nan))


def test_shaped_sequence_has_its_spectrum():
    print("sequence: flat spectrum back from Welch")
    rng = np.random.default_rng(3)
    values = noise.shaped_sequence(lambda f: np.full(f.size, 4e-30), 2 ** 16, 125e6, rng)
    frequencies, psd = noise.sequence_psd(values, 125e6, 2 ** 12)
    assert np.median(psd[10:-10]) == pytest.approx(4e-30, rel=0.1)


def test_reference_noise_points():
    print("reference: -140 dBc/Hz at 10 kHz, -160 floor")
    assert noise.reference_dbc([10e3])[0] == pytest.approx(-140.0, abs=0.05)
    assert noise.reference_dbc([100e6])[0] == pytest.approx(-160.0, abs=0.05)


# Impulse sensitivity

def kicked_sine(phases_wanted, amplitude=0.6, capacitance=1.3e-12, frequency=4e9, charge=1e-15):
    """An ideal LC tank sampled every 2.5 ps, with charge kicks that move its state exactly.

    Its amplitude is never restored, so kicks are kept small to hold its drift under 1 %.
    """
    omega = 2 * np.pi * frequency
    period = 1 / frequency
    kicks = 3e-9 + 2.25e-9 * np.arange(len(phases_wanted)) + np.asarray(phases_wanted) / omega
    time = np.arange(0.0, kicks[-1] + 2.25e-9, period / 100)
    values = np.empty(time.size)
    phase, size, start = 0.0, amplitude, 0.0
    edges = list(kicks) + [np.inf]
    index = 0
    for k, edge in enumerate(edges):
        inside = (time >= start) & (time < edge)
        values[inside] = size * np.sin(omega * time[inside] + phase)
        if np.isfinite(edge):
            voltage = size * np.sin(omega * edge + phase) - charge / capacitance
            slope = size * omega * np.cos(omega * edge + phase)
            size = math.hypot(voltage, slope / omega)
            phase = math.atan2(voltage, slope / omega) - omega * edge
            start = edge
        index += 1
    return time, values, kicks


def test_isf_of_a_sine():
    print("ISF: ideal tank, h = -cos(x) / (C V)")
    wanted = 2 * np.pi * np.arange(24) / 24
    time, values, kicks = kicked_sine(wanted)
    fit = oscillator.fit_kicks(time, values, kicks)
    h = oscillator.sensitivity(fit, charge=1e-15)
    expected = -np.cos(fit["phases"]) / (1.3e-12 * 0.6)
    assert np.max(np.abs(h - expected)) < 0.03 * np.max(np.abs(expected))
    assert fit["period"] == pytest.approx(0.25e-9, rel=1e-6)


def test_isf_refuses_a_flat_record():
    print("ISF: no oscillation")
    time = np.linspace(0, 50e-9, 5000)
    with pytest.raises(MeasureError):
        oscillator.fit_kicks(time, np.full(time.size, 0.1), np.array([10e-9, 20e-9]))


def test_tank_phase_noise_from_isf():
    print("phase noise: tank resistance alone, against kT / (R C^2 V^2 dw^2)")
    resistance, capacitance, amplitude, carrier = 600.0, 1.3e-12, 0.6, 4e9
    points = 32
    phases = 2 * np.pi * np.arange(points) / points
    h = -np.cos(phases) / (capacitance * amplitude)
    differential = 4 * BOLTZMANN * 300.15 / resistance
    half_side = differential / 2
    tables = {"low_frequencies": oscillator.LOW_FREQUENCIES,
              "low": np.full((points, oscillator.LOW_FREQUENCIES.size), half_side),
              "high": np.full((points, 4), half_side), "coil": np.full(4, 1e-40)}
    offsets = np.array([1e6, 10e6])
    psd = noise.oscillator_psd(offsets, h, tables, carrier)
    leeson = BOLTZMANN * 300.15 / (resistance * capacitance ** 2 * amplitude ** 2 * (2 * np.pi * offsets) ** 2)
    assert psd / 2 == pytest.approx(leeson, rel=0.01)
    tables["high"][:], tables["coil"][:] = 1e-40, differential
    assert noise.oscillator_psd(offsets, h, tables, carrier) / 2 == pytest.approx(leeson, rel=0.01)


# Inputs that must fail

def test_noise_tables_refuse_a_missing_figure():
    print("noise tables: one figure missing")
    printed = {f"low_{k}_{j}": 1e-12 for k in range(2) for j in range(oscillator.LOW_FREQUENCIES.size)}
    printed |= {f"high_{k}_{j}": 1e-12 for k in range(2) for j in range(4)}
    printed |= {f"coil_{j}": 1e-12 for j in range(4)}
    assert oscillator.noise_tables(printed, 2, 4e9)["low"].shape == (2, oscillator.LOW_FREQUENCIES.size)
    del printed["high_1_3"]
    with pytest.raises(MeasureError):
        oscillator.noise_tables(printed, 2, 4e9)
    printed["high_1_3"] = 0.0
    with pytest.raises(MeasureError):
        oscillator.noise_tables(printed, 2, 4e9)


def test_bands_refuse_garbled_tables():
    print("bands: negative weight and short table")
    bands = nominal_bands()
    with pytest.raises(MeasureError):
        loop.Bands(bands.f_zero, -bands.fine_weights, bands.prop_weight)
    with pytest.raises(MeasureError):
        loop.Bands(bands.f_zero[:10], bands.fine_weights, bands.prop_weight)


def test_resonances_refuse_a_missing_state():
    print("resonances: bit 3 missing")
    states = {"zero": 4.0e9, "prop": 3.9999e9} | {f"bit{bit}": 4.0e9 * (1 - 1e-4 * 2 ** bit) for bit in range(6)}
    table = estimate.band_gains_from_resonances({0: dict(states), 1: dict(states)}, [1.0, 1.0])
    assert table.relative_gain(0, fine=1)[0] == pytest.approx(1e-4, rel=0.01)
    del states["bit3"]
    with pytest.raises(MeasureError):
        estimate.band_gains_from_resonances({0: states, 1: states}, [1.0, 1.0])


def test_codes_need_a_fine_bank():
    print("codes: cells without a fine bank, and both interfaces")
    with pytest.raises(MeasureError):
        tank.codes_deck(".subckt other a b\n.ends\n", 32, 12, 0)
    ports = " ".join([f"on{k}" for k in range(43)] + [f"off{k}" for k in range(43)])
    deck = tank.codes_deck(f".subckt fine_bank ta tb {ports} vdd vss\n.ends\n", 8, 1, 1)
    assert "Von0 on0drive 0 {vdd*1}" in deck and "Von11 on11drive 0 {vdd*1}" in deck
    assert "Von21 on21drive 0 {vdd*0}" in deck and "Voff21 off21drive 0 {vdd*1}" in deck
    assert "Von10 on10drive 0 {vdd*1}" in deck and "Von31 on31drive 0 {vdd*0}" in deck
    deck = tank.codes_deck(f".subckt fine_bank ta tb {ports} vdd vss\n.ends\n", 32, 17, 0)
    assert "Von3 on3drive 0 {vdd*1}" in deck and "Von4 on4drive 0 {vdd*1}" in deck
    assert "Von5 on5drive 0 {vdd*0}" in deck and "Von35 on35drive 0 {vdd*1}" in deck


def test_reference_step_is_corrected_in_sign():
    print("step: +15 ps reference step from lock in track")
    bands = nominal_bands()
    coarse = loop.band_search(bands)["coarse"]
    code = float(np.interp(loop.F_TARGET, bands.table[coarse, ::-1, 0], np.arange(63, -1, -1)))
    assert 5 < code < 58
    logic = loop.Logic.acquiring(int(code))
    logic.filter.integral = int(round(code * 256))
    logic.gears.track = 1
    run = loop.phase_step(bands, coarse, logic, 0.0, 15e-12, 10, 200)
    assert np.all(run["decisions"][10:20] == 1)
    assert run["codes"][12] > run["codes"][10]
    assert abs(np.mean(run["errors"][-50:])) < 2e-12
    assert run["errors"][11] == pytest.approx(run["output"][11] - 15e-12)


# Model from a transistor run's state

def linear_band(ppm=100.0):
    return loop.LinearBand(band=27, code=19.0, frequency=4.0e9, slope=-ppm * 1e-6 * 4.0e9, prop_codes=0.25)


def test_linear_band_follows_the_fit():
    band = linear_band()
    table = band.table[27]
    print(f"fine 19 {table[19, 0] / 1e9:.6f} GHz, fine 20 {table[20, 0] / 1e9:.6f} GHz, prop {table[19, 1] / 1e9:.6f}")
    assert table[19, 0] == pytest.approx(4.0e9)
    assert table[20, 0] / table[19, 0] - 1 == pytest.approx(-100e-6)
    assert table[19, 1] - table[19, 0] == pytest.approx(0.25 * (table[20, 0] - table[19, 0]))
    assert 26 not in band.table
    with pytest.raises(MeasureError, match="positive"):
        loop.LinearBand(band=27, code=19.0, frequency=4.0e9, slope=-1e8, prop_codes=0.25)
    with pytest.raises(MeasureError, match="positive"):
        loop.LinearBand(band=27, code=19.0, frequency=math.nan, slope=-4e5, prop_codes=0.25)


def test_logic_takes_the_cosim_presets():
    logic = loop.Logic.preset({"PRESET_COARSE": 27, "PRESET_INTEGRAL": 4928, "PRESET_FINE": 18,
                               "PRESET_TRACK": 0, "PRESET_LOCKED": 1, "PRESET_EARLY": 1,
                               "PRESET_ACQUIRE_CHANGES": 0, "PRESET_DIV_SAMPLED": 15})
    print(f"preset logic {logic}")
    assert (logic.filter.integral, logic.filter.fine, logic.filter.sigma_delta, logic.filter.prop) == (4928, 18, 0, 0)
    assert (logic.gears.name, logic.lock.locked, logic.lock.anchor) == ("acquire", 1, 4928)
    assert (logic.decision, logic.previous) == (1, 1)

    print("the first edge acts on the preset decision: 19.25 + 1/8 up, kicked by 8")
    logic.rising_edge()
    assert (logic.filter.integral, logic.filter.fine) == (4960, 27)

    defaults = loop.Logic.preset({"PRESET_INTEGRAL": 4000})
    assert (defaults.filter.fine, defaults.lock.anchor, defaults.decision) == (15, 4000, 0)
    with pytest.raises(MeasureError, match="PRESET_GAIN"):
        loop.Logic.preset({"PRESET_GAIN": 3})


def step_from_lock(gear, step):
    presets = {"PRESET_INTEGRAL": 19 * 256, "PRESET_FINE": 19, "PRESET_EARLY": 1,
               "PRESET_TRACK": int(gear == "track"), "PRESET_PULL_IN": int(gear == "pull_in")}
    logic = loop.Logic.preset(presets)
    logic.rising_edge()
    reference = np.where(np.arange(12) >= 1, step, 0.0)
    run = loop.track_loop(linear_band(), 27, logic, 0.0, 11, loop.Noise(reference=reference))
    return run["output"] - reference[:11]


def test_only_the_acquire_gear_crosses_a_15_ps_step_in_ten_cycles():
    for step in (15e-12, -15e-12):
        for gear in ("track", "pull_in", "acquire"):
            errors = step_from_lock(gear, step)
            crossed = bool(np.any(errors[2:] * errors[1] < 0))
            print(f"{gear:8s} {step * 1e12:+.0f} ps: {np.round(errors * 1e12, 1).tolist()}")
            assert crossed == (gear == "acquire")


def test_fourier_fit_refuses_a_half_cycle():
    print("ISF: kicks on half the cycle only")
    phases = np.linspace(0.2, 3.0, 20)
    with pytest.raises(MeasureError):
        oscillator.fourier_fit(phases, np.sin(phases), 4)
    spread = np.mod(np.arange(20) * 2 * np.pi * 0.382, 2 * np.pi)
    coefficients = oscillator.fourier_fit(spread, np.sin(spread), 4)
    assert coefficients[2] == pytest.approx(1.0, abs=1e-9)


def test_noise_on_half_the_cycle_folds_as_its_effective_isf():
    print("phase noise: white noise on one side for half a cycle, against the mean of h^2 S")
    points = 16
    phases = 2 * np.pi * np.arange(points) / points
    h = -np.cos(phases) / (1.3e-12 * 0.6) + 0.3e12 * np.sin(2 * phases)
    half_side = np.where(np.arange(points) < points // 2, 2e-22, 1e-40)
    tables = {"low_frequencies": oscillator.LOW_FREQUENCIES,
              "low": np.repeat(half_side[:, None], oscillator.LOW_FREQUENCIES.size, axis=1),
              "high": np.repeat(half_side[:, None], 4, axis=1), "coil": np.full(4, 1e-40)}
    offsets = np.array([1e6])
    psd = noise.oscillator_psd(offsets, h, tables, 4e9)
    other = np.roll(half_side, -points // 2)
    expected = (np.mean(h ** 2 * half_side) + np.mean(h ** 2 * other)) / (2 * np.pi * offsets) ** 2
    assert psd == pytest.approx(expected, rel=0.02)
    assert psd > 1.9 * np.mean(h ** 2 * half_side) / (2 * np.pi * offsets) ** 2


def test_reference_path_jitter_scales_with_the_pin_edge():
    print("reference path jitter at the loop's edge and at each datasheet pin edge")
    detector = {"ref": 0.3e-12, "div": 0.4e-12, "pin_slew": 0.04e12}
    sigmas = estimate.detector_sigmas(detector, 1.2e-3, 1.2)
    assert sigmas["loop_edge"][1] == pytest.approx(0.03e-12)
    assert sigmas["pin100"][1] == pytest.approx(0.125e-12)
    assert sigmas["pin2000"][1] == pytest.approx(2.5e-12)
    assert sigmas["pin2000"][1] == pytest.approx(20 * sigmas["pin100"][1])
    assert sigmas["pin2000"][0] == pytest.approx(math.sqrt(0.3 ** 2 + 0.4 ** 2 + 2.5 ** 2) * 1e-12)
    assert sigmas["pin10"][0] > 0.5e-12


def schmitt_sweep(trip=0.78, vdd=1.2, step=0.05e-3):
    """A rising branch whose gain grows as 1 / sqrt of the distance to its trip, then a fall."""
    pin = np.arange(0.0, vdd, step)
    distance = np.clip(trip - pin, 0.0, None)
    sa = np.where(pin < trip, vdd - 0.2 * (0.1 - np.sqrt(np.minimum(distance, 0.1)) * np.sqrt(0.1)) / 0.1, 0.0)
    return pin, {"sa": sa, "p1": sa + 0.01, "n1": np.full(pin.size, 0.4)}


def test_unity_gain_point_lies_on_the_rising_branch():
    print("the reference path's switching point is where its rising branch reaches a gain of one")
    pin, nodes = schmitt_sweep()
    level, at = estimate.unity_gain_point(pin, nodes, 1.2)
    # The gain of sa = vdd - 0.2 + 2 sqrt(0.1 d) is sqrt(0.1 / d), one at d = 0.1 V
    assert level == pytest.approx(0.78 - 0.1, abs=0.5e-3)
    assert at["sa"] == pytest.approx(np.interp(level, pin, nodes["sa"]))
    assert at["n1"] == pytest.approx(0.4)


def test_unity_gain_point_refuses_a_sweep_without_a_switch():
    print("a sweep that never switches, or never amplifies, has no switching point")
    pin = np.linspace(0.0, 1.2, 200)
    with pytest.raises(measure.MeasureError):
        estimate.unity_gain_point(pin, {"sa": np.full(pin.size, 1.2)}, 1.2)
    with pytest.raises(measure.MeasureError):
        estimate.unity_gain_point(pin, {"sa": np.where(pin < 0.7, 1.2 - 0.1 * pin, 0.0)}, 1.2)


# Code changes that act after a delay

def test_zero_delays_leave_the_loop_as_it_was():
    print("zero delays: the numbers of the model before the delays, bit for bit")
    bands = nominal_bands()
    for code_change in (None, loop.CodeChange(0.0, 0.0)):
        if code_change is not None:
            bands = loop.Bands(bands.f_zero, bands.fine_weights, bands.prop_weight, code_change)
        logic = loop.Logic.acquiring(30)
        logic.gears.pull_in = 1
        run = loop.phase_step(bands, 37, logic, 0.0, 15e-12, 5, 48)
        assert run["output"][[0, 7, 15, 31, 47]].tolist() == [
            0.0, 1.2704129391796596e-11, 2.7791295833198396e-11, 4.6032815457169824e-11, 5.870516688245376e-11]
        assert float(np.sum(run["output"])) == 1.691344912692902e-09
        assert "".join(map(str, run["decisions"])) == "000001110000000000000000000000000000000000000000"
        assert run["codes"][:10].tolist() == [30.0, 28.0, 29.0, 29.0, 29.0, 29.0, 31.0, 31.0, 31.0, 29.0]

        logic = loop.Logic.preset({"PRESET_INTEGRAL": 19 * 256 + 77, "PRESET_TRACK": 1, "PRESET_EARLY": 1})
        band = loop.LinearBand(27, 19.0, 4.0e9, -4.0e5, 0.25, code_change or loop.CodeChange())
        run = loop.track_loop(band, 27, logic, -3e-12, 40)
        assert run["output"][[0, 9, 19, 39]].tolist() == [
            -3e-12, 2.00280031998402e-13, 3.4006000640027726e-12, 5.000760080004958e-12]
        assert float(np.sum(run["output"])) == 9.762034216858941e-11
        assert "".join(map(str, run["decisions"])) == "1111111100000000000000000000000000000000"
        assert run["codes"][:10].tolist() == [19.0, 19.25, 19.25, 19.25, 20.25, 19.25, 20.25, 19.25, 19.25, 20.0]

        result = loop.lock_from_reset(bands, 0.5e-9, detector_sigma=0.05e-12)
        assert result["cycles"] == 3649
        assert float(np.sum(result["run"]["output"])) == 1.6858464442250437e-08


def test_code_change_delays_are_those_the_benches_fit():
    code_change = loop.CodeChange(delay_in=607e-12, delay_out=192e-12)
    band = loop.LinearBand(27, 19.0, 4.0e9, -4.0e5, 0.25, code_change)
    table = band.table[27]
    print("changes 31 to 32 and back, 26 to 42 and back, 40 to 41, prop on and off, at 607 and 192 ps")
    changes = [((31, 0), (32, 0)), ((32, 0), (31, 0)), ((26, 0), (42, 0)), ((42, 0), (26, 0)),
               ((40, 0), (41, 0)), ((19, 0), (19, 1)), ((19, 1), (19, 0))]
    offsets, weights_in, weights_out = [], [], []
    for before, after in changes:
        period = loop.divided_period(table, code_change, before, after)
        offsets.append(loop.RATIO / table[after] - period)
        units_in = (after[0] & ~before[0]) + 0.25 * (after[1] & ~before[1])
        units_out = (before[0] & ~after[0]) + 0.25 * (before[1] & ~after[1])
        weights_in.append(4.0e5 / table[after] * units_in)
        weights_out.append(4.0e5 / table[after] * units_out)
        print(f"{before} to {after}: {offsets[-1] * 1e12:+.4f} ps early")
    delay_in, delay_out = measure.change_delays(offsets, weights_in, weights_out)
    print(f"fitted back: in {delay_in * 1e12:.1f} ps, out {delay_out * 1e12:.1f} ps")
    assert delay_in == pytest.approx(607e-12, rel=1e-3)
    assert delay_out == pytest.approx(192e-12, rel=1e-3)

    print("the common units when out acts first, all units of either when in acts first")
    assert code_change.segments((31, 0), (32, 0)) == [((31, 0), 192e-12), ((0, 0), 607e-12), ((32, 0), None)]
    assert loop.CodeChange(100e-12, 300e-12).segments((31, 1), (32, 0))[1] == ((63, 1), 300e-12)
    for delays in ((-1e-12, 0.0), (0.0, loop.T_REF / 2), (math.nan, 0.0)):
        with pytest.raises(MeasureError):
            loop.CodeChange(*delays)


class HeldIntegral(loop.Logic):
    """Track-gear logic whose integral stays put: its sigma-delta alone moves the code, and prop stays off."""

    def rising_edge(self):
        held = self.filter.integral
        self.filter.integral = held - loop.STEP["track"]
        self.filter.clock(1, "track")
        self.filter.prop = 0
        assert self.filter.integral == held


def pulse_phase(code_change, integral, pulses=16):
    """Phase (s) moved per sigma-delta pulse, and one code's phase, with the integral held at a fraction."""
    band = loop.LinearBand(27, 19.0, 4.0e9, -4.0e5, 0.25, code_change)
    table = band.table[27]
    base = int(round(integral))
    logic = HeldIntegral(filter=loop.Filter(integral=int(integral * 256), fine=base), gears=loop.Gears(track=1))
    run = loop.track_loop(band, 27, logic, 0.0, 4 * pulses + 4)
    periods = np.diff(run["output"]) + loop.T_REF
    codes = run["codes"][:-1].astype(int)

    # Take whole pulses, each with its return to the base code
    last = int(np.nonzero(codes == base)[0][-1])
    codes, periods = codes[:last + 1], periods[:last + 1]
    away = codes != base
    starts = int(np.count_nonzero(away[1:] & ~away[:-1]))
    other = int(codes[away][0])
    assert starts >= pulses - 1 and set(codes[away]) == {other}
    moved = float(np.sum(periods - loop.RATIO / table[base, 0])) / starts
    one_code = loop.RATIO / table[other, 0] - loop.RATIO / table[base, 0]
    return moved, one_code, other


def test_sigma_delta_pulse_moves_the_phase_of_one_code():
    pairs = {"zero": loop.CodeChange(0.0, 0.0), "old bank slow": loop.CodeChange(607e-12, 192e-12),
             "in budget": loop.CodeChange(200e-12, 190e-12)}
    print("phase moved per sigma-delta pulse against one code's phase, 100 ppm a code, integral held, track gear")
    ratios = {}
    for name, code_change in pairs.items():
        for integral in (31.25, 31.75, 40.25, 40.75):
            moved, one_code, other = pulse_phase(code_change, integral)
            ratios[name, integral] = moved / one_code
            print(f"{name:14s} in {code_change.delay_in * 1e12:3.0f} ps out {code_change.delay_out * 1e12:3.0f} ps, "
                  f"integral {integral:5.2f}, pulse {int(round(integral))} to {other}: {moved * 1e12:+.3f} ps "
                  f"against {one_code * 1e12:+.3f} ps, {moved / one_code:+.3f} codes")
    for integral in (31.25, 31.75, 40.25, 40.75):
        assert ratios["zero", integral] == pytest.approx(1.0, abs=1e-6)
        assert ratios["in budget", integral] > 0.9
    assert ratios["old bank slow", 31.25] < 0
