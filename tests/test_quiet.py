# Tests of the quiet bench in a chosen band and of the reference it scales

import json
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import bench  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
from model import loop as model_loop  # noqa: E402

# Keys that the sweep reads from every quiet.json with figures
RECORD_KEYS = ("corner", "coarse", "f_ref_hz", "f_centre_hz", "fit", "lock_fine", "static_phase_error_ps",
               "measured_phase_error_ps", "dj_pp_ps", "ref_spur_dbc", "power_mw", "sign_changes", "count_errors",
               "phase_errors_ps", "fine_codes", "trace_limit_cycle_pp_ps", "cpu_s", "refused")
QUIET_FIGURES = ("static_phase_error_ps", "measured_phase_error_ps", "dj_pp_ps", "ref_spur_dbc", "power_mw")


# Arguments

def test_quiet_needs_a_coarse_band():
    arguments = bench.parse(["quiet", "--corner", "slow", "--coarse", "63", "--folder", "build/x"])
    assert (arguments.mode, arguments.corner, arguments.coarse, arguments.folder) == ("quiet", "slow", 63, "build/x")
    assert bench.parse(["quiet", "--coarse", "0"]).coarse == 0
    print("quiet without --coarse is refused")
    with pytest.raises(SystemExit) as stop:
        bench.parse(["quiet", "--corner", "typ"])
    assert stop.value.code == 2


def test_every_other_mode_refuses_a_coarse_band():
    for mode in sorted(set(bench.MODES) - set(bench.BAND_MODES)):
        assert bench.parse([mode]).coarse is None
        with pytest.raises(SystemExit) as stop:
            bench.parse([mode, "--coarse", "16"])
        assert stop.value.code == 2, mode
    print(f"{len(bench.MODES) - len(bench.BAND_MODES)} modes refuse --coarse")


def test_coarse_band_must_be_a_code():
    for value in ("64", "-1", "3.5", "x"):
        with pytest.raises(SystemExit):
            bench.parse(["quiet", "--coarse", value])


# Reference at its default

def test_default_reference_is_the_constants():
    clock = model_loop.reference()
    assert clock.frequency == loop.F_REF == 125e6
    assert clock.period == loop.T_REF and clock.target == loop.F_TARGET
    assert loop.warm_up_length() == loop.WARM_UP


def test_default_reference_gives_the_decks_their_old_timing():
    deck = (ROOT / "benches" / "loop_settle.sp").read_text()
    timed = loop.with_reference_pulse(deck, model_loop.reference().period)
    print("the settling deck's reference pulse at the default reference")
    assert "Vref ref_source 0 PULSE(0 {vdd} {ref_delay} 30p 30p {4n-30p} 8n)\n" in timed
    assert loop.reference_wave([1e-9], 1.2) == loop.reference_wave([1e-9], 1.2, loop.T_REF)
    edges = loop.reference_edges({"div_edge": 4.7e-9}, {"phase_error": 0.0, "ref_pin_delay": 0.0}, 3, 1, 0.0)
    assert edges == [4.7e-9 + k * loop.T_REF for k in range(-1, 4)]
    with pytest.raises(measure.MeasureError, match="no reference pulse"):
        loop.with_reference_pulse(timed, loop.T_REF)


def test_reference_at_holds_within_its_block_only():
    with model_loop.reference_at(137.5e6) as clock:
        assert model_loop.reference() is clock
        assert clock.period == pytest.approx(1 / 137.5e6, rel=1e-15)
        assert clock.target == pytest.approx(4.4e9, rel=1e-15)
        with model_loop.reference_at(110e6):
            assert model_loop.reference().frequency == 110e6
        assert model_loop.reference() is clock
    assert model_loop.reference() == model_loop.Reference()
    print("the reference returns to its default after an error in the block")
    with pytest.raises(RuntimeError):
        with model_loop.reference_at(110e6):
            raise RuntimeError("run failed")
    assert model_loop.reference().frequency == loop.F_REF
    for bad in (0.0, -1e6, math.nan, math.inf):
        with pytest.raises(measure.MeasureError):
            with model_loop.reference_at(bad):
                pass


# Reference scaled

def test_scaled_reference_times_the_decks_and_edges():
    period = 32 / 4.4e9
    deck = loop.with_reference_pulse((ROOT / "benches" / "loop_settle.sp").read_text(), period)
    line = next(text for text in deck.splitlines() if text.startswith("Vref"))
    print(line)
    high, length = line.split()[-2:]
    assert float(length.rstrip("n)")) * 1e-9 == pytest.approx(period, rel=1e-14)
    assert float(high.strip("{").split("n")[0]) * 1e-9 == pytest.approx(period / 2, rel=1e-14)
    with model_loop.reference_at(4.4e9 / 32):
        edges = loop.reference_edges({"div_edge": 4.7e-9}, {"phase_error": 0.0, "ref_pin_delay": 0.0}, 3, 1, 0.0)
        wave = loop.reference_wave([], 1.2)
        assert loop.warm_up_length() == loop.WARM_UP
    assert np.diff(edges) == pytest.approx(np.full(4, period), abs=1e-18)
    assert wave.split()[-2:] == [f"{period:.6e}", "0"]


def test_settling_starts_with_the_divider_clock_high_in_every_band():
    fit = {"band": 27, "code": 26, "frequency": 4.0e9, "slope": -4.0e5}
    ref_delay, phase = loop.settling_start(fit, 30)
    assert ref_delay == 2e-9
    assert phase == 16.0 - loop.fitted_frequency(fit, 30) * (2e-9 + loop.PHASE_START_ERROR)
    for centre in (3.40e9, 3.46e9, 3.7e9, 4.0e9, 4.4e9, 4.5e9):
        band = {"band": 0, "code": 32, "frequency": centre, "slope": -centre * 1e-4}
        with model_loop.reference_at(centre / 32) as clock:
            ref_delay, phase = loop.settling_start(band, 36)
        # The behavioural clock is high while sin(2 pi phase / 16) > 0
        print(f"{centre / 1e9:.2f} GHz: first edge {ref_delay * 1e9:.4f} ns, phase {phase:.3f} cycles at 0")
        assert 0.0 < phase % 16 < 8.0
        assert ref_delay == pytest.approx(clock.period / 4)
        assert phase + loop.fitted_frequency(band, 36) * (ref_delay + loop.PHASE_START_ERROR) == pytest.approx(16)
    print("a start at 2 ns would start the clock low at 3.46 GHz")
    assert (16.0 - 3.46e9 * (2e-9 + loop.PHASE_START_ERROR)) % 16 > 8.0


def test_warm_up_lasts_longer_with_a_slower_reference():
    with model_loop.reference_at(3.4e9 / 32):
        assert loop.warm_up_length() == pytest.approx(loop.WARM_UP * 4.0 / 3.4)


def test_model_loop_runs_at_the_reference_in_force():
    codes = np.arange(64)
    f_zero = 4.40e9 / np.sqrt(1 + 0.0055 * codes)
    bands = model_loop.Bands(f_zero, np.tile(2e-4 * 2.0 ** np.arange(6), (64, 1)), np.full(64, 5e-5))
    search = model_loop.band_search(bands)
    print("a band search with the bands and the reference both 10 % faster gives the same codes")
    with model_loop.reference_at(1.1 * loop.F_REF):
        faster = model_loop.band_search(bands.scaled(1.1))
        logic = model_loop.Logic.acquiring(32)
        run = model_loop.track_loop(bands, 0, logic, 0.0, 2)
        with pytest.raises(measure.MeasureError, match="half a reference period"):
            model_loop.CodeChange(0.0, 3.8e-9)
    assert (faster["coarse"], faster["fine"]) == (search["coarse"], search["fine"])
    assert run["output"][1] == pytest.approx(32 / bands.frequency(0, 32, 0) - 1 / (1.1 * loop.F_REF), abs=1e-16)
    model_loop.CodeChange(0.0, 3.8e-9)


# Quiet run's record

def quiet_result(errors_ps, decisions):
    return {"errors_ps": errors_ps, "decisions": decisions, "sign_changes": measure.sign_changes(decisions),
            "count_errors": 0, "wrong_sign": 0, "fine": [32] * len(errors_ps), "prop": [0] * len(errors_ps),
            "counts": [32] * (len(errors_ps) - 1), "gear": "track", "locked_through": True, "mean_code": 32.1,
            "fit_error_ppm": 3.0, "static_phase_error_ps": 5.4, "phase_error_ps": -0.4, "dj_pp_ps": 1.1,
            "ref_spur_dbc": -60.0, "power_mw": 9.0}


def quiet_state():
    return {"fine": 32, "balance": -0.5e-12, "held": True, "trace_errors": [-1e-12, 0.5e-12, -0.8e-12],
            "trace_decisions": [1, 0, 1], "phase_error": -1e-12}


FIT = {"band": 0, "code": 32, "frequency": 4.4e9, "slope": -4.4e5, "prop_codes": 0.25, "step": 1.1e-12}


def test_refused_quiet_run_keeps_its_record_without_figures():
    result = quiet_result([4.0, 5.0, 6.0, 7.0], [0, 0, 0])
    reason = loop.quiet_refusal(result, quiet_state()["balance"])
    print(f"refused: {reason}")
    assert "never change sign" in reason and "above" in reason
    clock = model_loop.Reference(4.4e9 / 32)
    record = loop.quiet_record(clock, 4.39e9, 4.41e9, FIT, {}, quiet_state(), result,
                               {"departure_ps": 1.0, "drift_ps": 0.2}, reason)
    assert record["refused"] == reason
    assert all(record[name] is None for name in QUIET_FIGURES)
    assert record["phase_errors_ps"] == [4.0, 5.0, 6.0, 7.0] and record["fine_codes"] == [32] * 4
    assert record["trace_limit_cycle_pp_ps"] == pytest.approx(1.5)
    assert record["f_centre_hz"] == 4.4e9 and record["f_ref_hz"] == clock.frequency
    json.dumps(record)


def test_quiet_run_at_its_balance_keeps_its_figures():
    result = quiet_result([-0.2, -0.9, -0.3, -1.0], [0, 1, 0])
    assert loop.quiet_refusal(result, quiet_state()["balance"]) is None
    print("a run within the dead band of its balance is not refused, though it never changes sign")
    assert loop.quiet_refusal(quiet_result([0.5, 1.0, 0.8, 0.9], [0, 0, 0]), 0.0) is None


def fit_band_of(band):
    return FIT | {"band": band, "code": 0, "frequency": 4.42e9}


def fake_quiet_stages(monkeypatch, errors_ps, decisions):
    """The quiet bench's ngspice stages replaced by fixed answers; the references that each stage saw."""
    seen = {}

    def fit_band(setup, band):
        return fit_band_of(band)

    def probed_fit(setup, fit_ac):
        seen["probe"] = model_loop.reference().frequency
        return loop.corrected_fit(fit_ac, 36, 4.405e9), 400.0

    def warm_up_near_lock(setup, fit, fit_ac, own_logic=False):
        seen["warm"] = model_loop.reference().frequency
        seen["own_logic"] = own_logic
        return loop.corrected_fit(fit, 32, 4.4e9), {"code": 32, "drift_ppm": 1.0, "cpu_s": 1.0}, 420.0

    def settle_at_balance(setup, fit, warm):
        seen["settle"] = model_loop.reference().frequency
        return quiet_state()

    def own_divider(setup, fit, state, warm):
        return warm | {"div_edge": 15.5e-9, "div_state": 15}

    def place_reference(setup, fit, state, warm):
        seen["placed"] = warm["div_edge"]
        return -1e-12

    def run_transistors(setup, fit, state, warm, cycles, steps, acquire=()):
        seen["runs"] = (model_loop.reference().frequency, dict(steps), acquire)
        return {"quiet": setup.folder / "quiet"}, {"cpu_s": 10.0, "wall_s": 10.0, "cpu_s_per_ns": 0.1}

    def transistor_figures(setup, fit, state, folder, step_after, phase_step):
        return quiet_result(errors_ps, decisions)

    monkeypatch.setattr(loop, "resonance_ac", lambda setup, name, coarse, fine, prop=0: 4.39e9)
    for stage in (fit_band, probed_fit, warm_up_near_lock, settle_at_balance, own_divider, place_reference,
                  run_transistors, transistor_figures):
        monkeypatch.setattr(loop, stage.__name__, stage)
    monkeypatch.setattr(loop, "quiet_against_trace", lambda state, quiet: {"departure_ps": 1.0, "drift_ps": 0.1})
    return seen


def test_quiet_bench_scales_the_reference_to_the_band_centre(tmp_path, monkeypatch):
    seen = fake_quiet_stages(monkeypatch, [-0.2, -0.9, -0.3, -1.0], [0, 1, 0])
    loop.quiet(SimpleNamespace(folder=tmp_path, corner="fast"), 0)
    record = json.loads((tmp_path / "quiet.json").read_text())
    print(f"references: {seen}")
    assert seen["probe"] == pytest.approx(4.39e9 / 32)
    assert seen["warm"] == pytest.approx(loop.fitted_frequency(loop.corrected_fit(fit_band_of(0), 36, 4.405e9), 32)
                                         / 32)
    assert seen["settle"] == pytest.approx(4.4e9 / 32) and seen["runs"][0] == seen["settle"]
    assert seen["runs"][1:] == ({"quiet": 0.0}, ())
    assert seen["own_logic"] and seen["placed"] == 15.5e-9
    assert model_loop.reference().frequency == loop.F_REF
    assert all(key in record for key in RECORD_KEYS)
    assert (record["corner"], record["coarse"], record["refused"]) == ("fast", 0, None)
    assert record["f_ref_hz"] == pytest.approx(4.4e9 / 32) and record["lock_code_expected"] == pytest.approx(32)
    assert record["static_phase_error_ps"] == 5.4


def test_refused_quiet_bench_writes_its_record_and_fails(tmp_path, monkeypatch):
    fake_quiet_stages(monkeypatch, [4.0, 5.0, 6.0, 7.0], [0, 0, 0])
    with pytest.raises(measure.MeasureError, match="refused: .*never change sign"):
        loop.quiet(SimpleNamespace(folder=tmp_path, corner="typ"), 63)
    record = json.loads((tmp_path / "quiet.json").read_text())
    assert all(key in record for key in RECORD_KEYS)
    assert "never change sign" in record["refused"]
    assert all(record[name] is None for name in QUIET_FIGURES)


def test_failed_quiet_bench_writes_why(tmp_path, monkeypatch):
    fake_quiet_stages(monkeypatch, [4.0, 5.0, 6.0, 7.0], [0, 0, 0])

    def no_edges(setup, fit, warm):
        raise measure.MeasureError("the divider gave 1 edges in 13.5 ns")

    monkeypatch.setattr(loop, "settle_at_balance", no_edges)
    with pytest.raises(measure.MeasureError, match="divider"):
        loop.quiet(SimpleNamespace(folder=tmp_path, corner="slow"), 63)
    record = json.loads((tmp_path / "quiet.json").read_text())
    assert (record["corner"], record["coarse"]) == ("slow", 63)
    assert "divider" in record["failed"] and "cpu_s" in record
    assert model_loop.reference().frequency == loop.F_REF
    print("a band outside 0 to 63 fails the same way")
    with pytest.raises(measure.MeasureError, match="not a band"):
        loop.quiet(SimpleNamespace(folder=tmp_path, corner="slow"), 64)
    assert "not a band" in json.loads((tmp_path / "quiet.json").read_text())["failed"]
