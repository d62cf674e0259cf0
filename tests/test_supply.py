# Tests of the supply ripple's estimate

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import blocks  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import estimate, loop, supply  # noqa: E402

SLOW_HZ = 100e3
AMPLITUDE_V = 0.01


def geometric_bands(ppm=100.0):
    """Bands 0.3 % apart from 4.4 GHz down, binary fine bits of ppm a code and a quarter-code prop."""
    fine = np.tile(2e-6 * ppm * 2.0 ** np.arange(6), (64, 1))
    return loop.Bands(4.40e9 * 0.997 ** np.arange(64), fine, np.full(64, 0.5e-6 * ppm))


def only(path, value):
    return dict.fromkeys(supply.PATHS, 0.0) | {path: value}


def slow_pp(paths):
    bands = geometric_bands()
    return supply.ripple_pp(bands, estimate.lock_codes(bands), paths, 0.0, AMPLITUDE_V, SLOW_HZ)


def test_fit_recovers_a_known_sinusoid():
    print("fit: 1.4 ps pp at 10 MHz beside an offset, a tone at 31.25 MHz and noise")
    times = np.arange(20000) * loop.T_REF
    rng = np.random.default_rng(1)
    values = (0.7e-12 * np.sin(2 * np.pi * supply.RIPPLE_HZ * times + 0.3) + 0.2e-12
              + 0.5e-12 * np.sign(np.sin(2 * np.pi * 31.25e6 * times + 0.1)) + rng.normal(0.0, 0.3e-12, times.size))
    assert supply.tone_pp(times, values, supply.RIPPLE_HZ) == pytest.approx(1.4e-12, rel=0.02)


def test_pushing_is_the_integral_of_the_frequency():
    print("pushing: time error against the summed relative frequency")
    times = np.arange(400) * loop.T_REF
    pushing = 1e-3
    error = supply.pushed_time_error(times, pushing, AMPLITUDE_V, supply.RIPPLE_HZ)
    fine = np.linspace(0.0, times[-1], 400001)
    relative = pushing * supply.ripple(fine, AMPLITUDE_V, supply.RIPPLE_HZ)
    integral = np.concatenate([[0.0], np.cumsum((relative[1:] + relative[:-1]) / 2 * np.diff(fine))])
    assert np.allclose(error, -np.interp(times, fine, integral), atol=1e-17)


def test_slow_delay_at_the_detector_reaches_the_output_whole():
    print(f"reference path: 10 ps pp of delay at {SLOW_HZ / 1e3:.0f} kHz")
    delay_pp = 2 * 500e-12 * AMPLITUDE_V
    assert slow_pp(only("reference", -500e-12)) == pytest.approx(delay_pp, rel=0.1)


def test_slow_output_delay_leaves_clk_out_nearly_still():
    print(f"output path: 10 ps pp of delay at {SLOW_HZ / 1e3:.0f} kHz, seen at the detector and at clk_out")
    assert slow_pp(only("output", -500e-12)) < 0.1 * 2 * 500e-12 * AMPLITUDE_V


def test_slow_frequency_disturbance_is_suppressed():
    pushing = 1e-3
    free_pp = 2 * pushing * AMPLITUDE_V / (2 * np.pi * SLOW_HZ)
    print(f"pushing: free oscillator {free_pp * 1e12:.1f} ps pp at {SLOW_HZ / 1e3:.0f} kHz")
    assert slow_pp(only("pushing", pushing)) < 0.05 * free_pp


def test_quiet_loop_shows_no_ripple_tone():
    print("floor: no ripple, quiet detector")
    bands = geometric_bands()
    silent = dict.fromkeys(supply.PATHS, 0.0)
    assert supply.ripple_pp(bands, estimate.lock_codes(bands), silent, 0.0) < 0.02e-12


@pytest.mark.parametrize("broken", ["missing supply", "missing path", "not finite"])
def test_sensitivities_refuse_a_gap(broken):
    print(f"sensitivities: {broken}")
    sensitivities = {name: dict.fromkeys(supply.PATHS, 1e-12) for name in supply.SUPPLIES}
    if broken == "missing supply":
        del sensitivities["vdd"]
    elif broken == "missing path":
        del sensitivities["vdda"]["pushing"]
    else:
        sensitivities["vdd"]["divider"] = math.nan
    with pytest.raises(MeasureError):
        supply.figures(geometric_bands(), (37, 27), 0.0, sensitivities)


def test_delay_runs_move_one_supply_and_hold_the_reference_pin():
    print("delay runs: each supply 20 mV either way, the pin at the corner's vdd")
    setup = SimpleNamespace(vdd=1.2, vdda=1.5)
    jobs = {name: params for name, _, params in blocks.supply_delay_jobs(setup)}
    assert sorted(jobs) == sorted(f"supply_{part}_{supply_name}_{way}" for part, (*_, supplies, _) in
                                  blocks.SUPPLY_DELAYS.items() for supply_name in supplies for way in ("up", "down"))
    assert jobs["supply_output_vdda_up"]["supply"] == ".param vdda=1.52"
    assert jobs["supply_divider_vdd_down"]["supply"] == ".param vdd=1.18"
    assert jobs["supply_reference_vdd_up"]["pin_level"] == 1.2


def test_sensitivities_refuse_a_run_without_its_delay():
    print("delay runs: a run that printed no delay")
    setup = SimpleNamespace(vdd=1.2, vdda=1.5)
    printed = {deck: name for deck, _, name, *_ in blocks.SUPPLY_DELAYS.values()}
    runs = {job: (Path(job), {"div_ok": 1, printed[deck]: 100.0}) for job, deck, _ in blocks.supply_delay_jobs(setup)}
    del runs["supply_divider_vdd_up"][1]["t_clk_to_div_ps"]
    with pytest.raises(MeasureError):
        blocks.supply_sensitivities(runs, 4.0e9)


def test_oscillator_runs_move_the_unit_lines_with_vdd_alone():
    print("oscillator runs: the unit lines follow vdd and hold it when vdda moves")
    setup = SimpleNamespace(vdd=1.2, vdda=1.5)
    jobs = {name: params for name, _, params, _ in blocks.supply_oscillator_jobs(setup, (27, 63, 0), 4.0e9)}
    assert jobs["supply_oscillator_vdd_up"]["supply"] == ".param vdd=1.22"
    assert " 1.22)" in jobs["supply_oscillator_vdd_up"]["units"]
    assert jobs["supply_oscillator_vdda_down"]["supply"] == ".param vdda=1.48"
    assert " 1.2)" in jobs["supply_oscillator_vdda_down"]["units"]
    assert " 1.22)" not in jobs["supply_oscillator_vdda_down"]["units"]
