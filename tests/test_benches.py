# Tests of the bench computations

import json
import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import blocks  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
from model import tank  # noqa: E402

PPM = 1e-6


def ideal_bank(step_ppm=100.0, inductance=1.2e-9, tank=1.3e-12, short=None):
    """Imaginary admittance of a tank at code 0 and of each unit alone over the .ac grid, a unit a
    capacitance of its group's codes; short=(unit, share) makes one unit short by share."""
    grid = blocks.ac_grid()
    omega = 2 * np.pi * grid
    zero = omega * tank - 1.0 / (omega * inductance)
    per_code = 2 * step_ppm * PPM * tank
    capacitance = np.array([blocks.unit_codes(unit) * per_code for unit in range(blocks.UNIT_COUNT)])
    if short:
        capacitance[short[0]] *= 1.0 - short[1]
    return zero, capacitance[:, None] * omega[None, :]


def test_composition_of_an_ideal_bank_gives_even_steps():
    zero, units = ideal_bank()
    fine, prop = blocks.ac_steps(blocks.compose(zero, units, 0))
    print(f"band 0: steps {fine.min():.3f} to {fine.max():.3f} ppm, prop {prop.min():.3f} to {prop.max():.3f}")
    assert len(fine) == 63 and len(prop) == 64
    assert 98.5 < fine.min() and fine.max() < 100.01
    assert np.all(np.diff(fine) < 0)
    assert 24.5 < prop.min() and prop.max() < 25.01


def test_composition_reads_a_short_thermometer_unit_at_its_carries():
    print("a thermometer unit 2 % short moves the carries 23 to 24 and 24 to 31 only, by 16 ppm")
    zero, units = ideal_bank(short=(5, 0.02))
    fine, _ = blocks.ac_steps(blocks.compose(zero, units, 0))
    ideal, _ = blocks.ac_steps(blocks.compose(*ideal_bank(), 0))
    moved = np.nonzero(np.abs(fine - ideal) > 1.0)[0] + 1
    print(f"moved steps end at codes {moved.tolist()}, step 23 to 24 {fine[23]:.2f} ppm")
    assert moved.tolist() == [24]
    assert fine[23] == pytest.approx(ideal[23] - 16, abs=0.5)


def test_composition_leaves_out_units_of_a_coarse_bit_that_is_clear():
    zero, units = ideal_bank()
    units[11:] *= 3.0
    assert blocks.compose(zero, units, 0) == pytest.approx(blocks.compose(*ideal_bank(), 0), rel=1e-12)
    assert blocks.compose(zero, units, 8)[63, 0] < blocks.compose(*ideal_bank(), 8)[63, 0]


def test_resonance_refuses_a_sweep_without_one():
    grid = blocks.ac_grid()
    with pytest.raises(measure.MeasureError, match="no resonance"):
        blocks.resonance(np.ones_like(grid), grid, "test sweep")


def test_composition_equals_direct_ac_of_the_bank():
    case = json.loads((ROOT / "tests/cases/measure/band_ac_units.json").read_text())
    print(case["generated"])
    zero = np.array(case["zero"])
    steps = np.array(case["units"]) - np.array(case["unit_zero"])
    pair_steps = {tuple(pair): np.array(values) - np.array(case["pair_zero"]) - steps[pair[0]] - steps[pair[1]]
                  for pair, values in zip(case["pairs"], case.get("pair_sweeps", []))}
    print(f"{len(pair_steps)} coupled pairs of units")
    table = blocks.compose(zero, steps, case["band"], pair_steps)
    alone = blocks.compose(zero, steps, case["band"])
    for (fine, prop), values in zip(case["checks"], case["direct"]):
        direct = blocks.resonance(np.array(values))
        error = (table[fine, prop] / direct - 1.0) * 1e6
        error_alone = (alone[fine, prop] / direct - 1.0) * 1e6
        print(f"band {case['band']} fine {fine} prop {prop}: direct {direct / 1e9:.9f} GHz, composed {error:+.5f} ppm, "
              f"without the pairs {error_alone:+.5f} ppm")
        assert abs(error) < 0.05
    assert pair_steps, "the case is of the extracted bank, whose neighbouring units are coupled"


def test_coupled_pairs_come_from_elements_between_units():
    cells = (".subckt fine_bank ta tb on0 on1 on2 off0 off1 off2 vdd vss\n"
             "Cw0 xu0_nat xu1_nbt 4e-17\nCw1 off2 xu1_nab 1e-17\nCw2 xu0_nat vss 1e-15\nCw3 xu1_nbt xu0_nab 2e-17\n"
             "XU2 ta tb on2 off2 vss fine_unit\n.ends fine_bank\n")
    assert blocks.coupled_pairs(cells) == [(0, 1), (1, 2)]
    assert blocks.coupled_pairs(".subckt fine_bank ta tb vdd vss\nXU0 ta tb on0 off0 vss fine_unit\n.ends\n") == []
    with pytest.raises(measure.MeasureError, match="no fine_bank"):
        blocks.coupled_pairs(".subckt other a b\n.ends\n")


def test_sweeps_must_lie_on_the_grid(tmp_path):
    grid = blocks.ac_grid()
    path = tmp_path / "zero.txt"
    path.write_text("".join(f" {f:.10e} {f * 1e-13:.10e}\n" for f in grid))
    assert blocks.read_sweeps(path, 1)[0] == pytest.approx(grid * 1e-13)
    with pytest.raises(measure.MeasureError, match="2 sweeps"):
        blocks.read_sweeps(path, 2)
    path.write_text("".join(f" {f * 1.001:.10e} 0\n" for f in grid))
    with pytest.raises(measure.MeasureError, match="not on the grid"):
        blocks.read_sweeps(path, 1)
    with pytest.raises(measure.MeasureError, match="missing"):
        blocks.read_sweeps(tmp_path / "none.txt", 1)


def test_check_bands_hold_every_combination_of_the_coarse_groups():
    bands = [blocks.check_band(first) for first in blocks.BANDS[::blocks.BANDS_PER_RUN]]
    print(f"check bands {bands}")
    assert sorted(band >> 3 for band in bands) == list(range(8))
    assert all(band >> 3 == first >> 3 for band, first in zip(bands, blocks.BANDS[::blocks.BANDS_PER_RUN]))


def test_trap_correction_undoes_trap_warping():
    f_true, step = 4.0e9, 1.0 / (4.0e9 * 50)
    warped = 2 * math.atan(math.pi * f_true * step) / (2 * math.pi * step)
    print(f"trap at 50 steps a cycle reads {(warped / f_true - 1) * 1e6:.0f} ppm")
    assert warped < f_true
    assert blocks.trap_corrected(warped, step) == pytest.approx(f_true, rel=1e-12)


def test_band_overlap_picks_the_least_in_either_order():
    f_top = np.array([4.40, 4.38, 4.36]) * 1e9
    f_bottom = f_top * (1 - 0.0063)
    tight = f_top.copy()
    tight[2] = f_bottom[1] + 0.1 * (f_top[1] - f_bottom[1])
    overlap, band = blocks.band_overlap_pct(tight, f_bottom)
    print(f"least overlap {overlap:.1f} % above band {band}")
    assert overlap == pytest.approx(10, abs=0.5) and band == 1
    reversed_top = tight.copy()
    reversed_top[1] = f_bottom[0] + 0.05 * (f_top[0] - f_bottom[0])
    overlap, band = blocks.band_overlap_pct(reversed_top, f_bottom)
    assert band == 0 and overlap == pytest.approx(5, abs=0.5)


def test_missing_resonance_fails():
    printed = {f"resonance_{100 * 3 + index}": 4e9 for index in range(8)}
    with pytest.raises(measure.MeasureError, match="band 3, state prop"):
        blocks.resonances(printed, 3)


def test_reference_wave_has_rising_edges_where_asked():
    wave = loop.reference_wave([10e-9, 18e-9], 1.2)
    values = [float(word) for word in wave.split()]
    times, levels = values[0::2], values[1::2]
    assert times == sorted(times)
    rising = [times[index] for index in range(1, len(times)) if levels[index] > levels[index - 1]]
    assert rising == pytest.approx([10e-9 + 30e-12, 18e-9 + 30e-12])


def test_fitted_code_inverts_the_fit():
    fit = {"code": 16, "frequency": 4.0064e9, "slope": -400e3}
    code = loop.code_for(fit, 4.0e9)
    assert code == pytest.approx(32)
    assert loop.fitted_frequency(fit, code) == pytest.approx(4.0e9)


def settling_cycles(final, offset_ppm, tau, start=10e-9, span=6e-9):
    times = np.arange(start, start + span, 0.25e-9)
    return times, final * (1 + offset_ppm * PPM * np.exp(-(times - start) / tau))


def test_step_runs_start_in_acquire_and_quiet_in_track():
    fit = {"band": 27, "code": 19, "frequency": 4.0e9, "slope": -4.0e5, "prop_codes": 0.25}
    state = {"integral": 4928, "track": 1, "locked": 1, "early": 1, "phase_error": -1e-12}
    quiet = loop.transistor_presets(fit, state, 19, 15)
    step = loop.transistor_presets(fit, state, 19, 15, acquire=True)
    print(f"quiet {quiet}\nstep {step}")
    assert (quiet["PRESET_TRACK"], quiet["PRESET_ACQUIRE_CHANGES"]) == (1, 15)
    assert (step["PRESET_TRACK"], step["PRESET_ACQUIRE_CHANGES"]) == (0, 0)
    assert (quiet["PRESET_LOCKED"], step["PRESET_LOCKED"]) == (1, 0)
    assert step["PRESET_INTEGRAL"] == quiet["PRESET_INTEGRAL"] == 4928
    assert set(loop.ACQUIRE_RUNS) == {name for name, phase_step in loop.RUNS.items() if phase_step}


def test_model_step_run_starts_from_the_run_state():
    fit = {"band": 27, "code": 19, "frequency": 4.0e9, "slope": -4.0e5, "prop_codes": 0.25}
    presets = {"PRESET_COARSE": 27, "PRESET_INTEGRAL": 4928, "PRESET_FINE": 19, "PRESET_TRACK": 0,
               "PRESET_EARLY": 1, "PRESET_LOCKED": 1, "PRESET_ACQUIRE_CHANGES": 0, "PRESET_DIV_SAMPLED": 15}
    run = loop.model_step_run(fit, presets, -1.8e-12, -1.0e-12, 15e-12, 11)
    errors = run["phase_errors"] * 1e12
    print(f"model: {np.round(errors, 2).tolist()}, codes {run['codes'].tolist()}")
    kicked = 32 / (4.0e9 * (1 - 8 * 100e-6)) - loop.T_REF
    assert errors[0] == pytest.approx(-1.8)
    assert errors[1] == pytest.approx(-1.8 + kicked * 1e12 - 15, abs=1e-6)
    assert run["codes"][0] == 27
    assert np.any(errors[2:] > -1.0)

    print("a balance above the run's phase error reverses the first decision")
    high = loop.model_step_run(fit, presets, -1.8e-12, -3.0e-12, 15e-12, 11)
    assert (run["decisions"][0], high["decisions"][0]) == (1, 0)

    print("the first edge changes the preset fine 19 to 27, whose unit acts 500 ps late")
    late = loop.model_step_run(fit, presets, -1.8e-12, -1.0e-12, 15e-12, 11,
                               loop.model_loop.CodeChange(delay_in=500e-12, delay_out=100e-12))
    period = 500e-12 + (32 - 4.0e9 * 500e-12) / (4.0e9 * (1 - 8 * 100e-6))
    print(f"first cycle {(late['phase_errors'][1] - run['phase_errors'][1]) * 1e12:+.3f} ps against no delay")
    assert late["phase_errors"][1] == pytest.approx(-1.8e-12 + period - loop.T_REF - 15e-12, abs=1e-18)
    assert late["phase_errors"][1] - run["phase_errors"][1] == pytest.approx(-8 * 100e-6 * 500e-12, rel=1e-2)


def recorded_agreement(case, name, runs, gain=1.0):
    """The model, its gain scaled by gain, stepped with a recorded run's decisions against that run."""
    run = case[runs][name]
    acquire = runs == "acquire_runs"
    presets = loop.transistor_presets(case["fit"], case["state"], case["warm"]["code"], case["warm"]["div_state"],
                                      acquire=acquire)
    errors = np.array(run["errors_ps"]) * 1e-12
    fit = case["fit"] | {"slope": case["fit"]["slope"] * gain}
    model = loop.model_step_run(fit, presets, errors[0], case["state"]["phase_error"], loop.RUNS[name],
                                errors.size, decisions=run["decisions"])
    codes = np.asarray(run["fine"][1:]) + 0.25 * np.asarray(run["prop"][1:])
    return run, model, measure.replay_agreement(errors, model["phase_errors"], run["decisions"],
                                                model["own_decisions"], codes, model["codes"], loop.STEP_AFTER,
                                                case["state"]["phase_error"], loop.MODEL_CHECK_DISTANCE)


def test_model_agreement_of_the_recorded_typ_step_runs():
    case = json.loads((ROOT / "tests" / "cases" / "loop" / "typ_step_runs.json").read_text())
    figures = {}
    for name in ("plus", "minus"):
        run, model, agreement = recorded_agreement(case, name, "acquire_runs")
        figures[name] = agreement["error_pct"]
        print(f"{name}: {agreement['error_pct']:.2f} % of {agreement['correction'] * 1e12:.2f} ps, "
              f"{len(agreement['checked'])} decisions checked, model's own {model['own_decisions'][:10].tolist()}")
        assert agreement["agrees"] and len(agreement["checked"]) >= 6
        assert model["decisions"][:10].tolist() == run["decisions"]
        assert model["codes"][:10].tolist() == run["fine"][1:]
    assert figures["plus"] == pytest.approx(12.44, abs=0.01)
    assert figures["minus"] == pytest.approx(10.38, abs=0.01)

    print("the track-gear runs of the same corner never cross the balance")
    for name in ("plus", "minus"):
        with pytest.raises(measure.Refused):
            recorded_agreement(case, name, "track_runs")


def test_model_agreement_fails_a_model_of_twice_or_half_the_gain():
    case = json.loads((ROOT / "tests" / "cases" / "loop" / "typ_step_runs.json").read_text())
    for gain in (0.5, 2.0):
        for name in ("plus", "minus"):
            _, model, agreement = recorded_agreement(case, name, "acquire_runs", gain)
            print(f"gain x{gain}, {name}: {agreement['error_pct']:.1f} %, own decisions differ in cycles "
                  f"{agreement['decision_mismatches']}, codes in {agreement['code_mismatches']}")
            assert agreement["error_pct"] > 20 or not agreement["agrees"]
            assert agreement["error_pct"] > 40
            print("the codes follow the replayed decisions whatever the gain")
            assert agreement["code_mismatches"] == []


def test_model_replayed_on_its_own_run_agrees_exactly():
    fit = {"band": 27, "code": 19, "frequency": 4.0e9, "slope": -4.0e5, "prop_codes": 0.25}
    presets = {"PRESET_COARSE": 27, "PRESET_INTEGRAL": 4928, "PRESET_FINE": 19, "PRESET_EARLY": 1,
               "PRESET_DIV_SAMPLED": 15}
    free = loop.model_step_run(fit, presets, -1.8e-12, -1.0e-12, 15e-12, 11)
    replayed = loop.model_step_run(fit, presets, -1.8e-12, -1.0e-12, 15e-12, 11, decisions=free["decisions"][:10])
    print(f"free decisions {free['decisions'].tolist()}, replayed own {replayed['own_decisions'].tolist()}")
    assert np.array_equal(free["phase_errors"], replayed["phase_errors"])
    assert np.array_equal(free["own_decisions"], replayed["own_decisions"])
    agreement = measure.replay_agreement(free["phase_errors"], replayed["phase_errors"], free["decisions"][:10],
                                         replayed["own_decisions"], free["codes"][:10], replayed["codes"],
                                         loop.STEP_AFTER, -1.0e-12, loop.MODEL_CHECK_DISTANCE)
    assert agreement["error_pct"] == 0.0 and agreement["agrees"]

    print("decisions forced against the model's phase move it elsewhere, and its own detector says so")
    flipped = 1 - free["decisions"][:10]
    forced = loop.model_step_run(fit, presets, -1.8e-12, -1.0e-12, 15e-12, 11, decisions=flipped)
    assert forced["decisions"][:10].tolist() == flipped.tolist()
    assert not np.array_equal(forced["codes"], free["codes"])


def test_warm_up_settling_extrapolates_both_ways():
    for offset in (200.0, -150.0):
        times, frequencies = settling_cycles(4.001e9, offset, 3.5e-9)
        final, settling = loop.settled_frequency(times, frequencies)
        print(f"settling from {offset:+.0f} ppm: final {final / 1e9:.6f} GHz, "
              f"time constant {settling['tau'] * 1e9:.2f} ns")
        assert final == pytest.approx(4.001e9, abs=1e-6 * 4e9)
        assert settling["tau"] == pytest.approx(3.5e-9, rel=0.02)
        assert (settling["last"] > final) == (offset > 0)


def test_warm_up_settling_takes_a_settled_window_as_it_is():
    times, frequencies = settling_cycles(4.001e9, 0.0, 3.5e-9)
    frequencies = frequencies * (1 + 1.5 * PPM * np.sin(times / 0.3e-9))
    final, settling = loop.settled_frequency(times, frequencies)
    assert final == pytest.approx(4.001e9, rel=0.5 * PPM)
    assert settling["tau"] == 0.0


def test_warm_up_settling_refuses_a_ramp():
    times = np.arange(10e-9, 16e-9, 0.25e-9)
    frequencies = 4.001e9 * (1 - 30 * PPM * (times - 10e-9) / 1e-9)
    with pytest.raises(measure.MeasureError, match="time constant|exponential"):
        loop.settled_frequency(times, frequencies)


def drifting_edges(frequency, drift_ppm, span=6e-9):
    """Rising edges of an oscillator whose frequency moves linearly by drift_ppm over the span."""
    edges, time = [0.0], 0.0
    while time < span:
        time += 1.0 / (frequency * (1 + drift_ppm * PPM * time / span))
        edges.append(time)
    return np.array(edges)


def test_window_frequency_reads_a_steady_oscillator():
    frequency, drift = loop.window_frequency(drifting_edges(4.001e9, 0.0))
    assert frequency == pytest.approx(4.001e9, rel=0.01 * PPM)
    assert abs(drift) < 0.01


def test_window_frequency_gives_the_drift_its_sign():
    for drift_ppm in (40.0, -25.0):
        frequency, drift = loop.window_frequency(drifting_edges(4.0e9, drift_ppm))
        print(f"drift of {drift_ppm:+.0f} ppm over the window reads {drift:+.1f} ppm between its halves")
        assert drift == pytest.approx(drift_ppm / 2, rel=0.05)
        assert frequency == pytest.approx(4.0e9 * (1 + drift_ppm / 2 * PPM), rel=1 * PPM)


def test_window_frequency_fails_with_few_edges():
    with pytest.raises(measure.MeasureError, match="edges"):
        loop.window_frequency(np.array([0.0, 0.25e-9, 0.5e-9]))


def coarse_point(share=0.7):
    state = {}
    for bit in range(6):
        state |= {f"coarse_sa{bit}": 0.58 + 0.001 * bit, f"coarse_sb{bit}": 0.57, f"coarse_off{bit}": 1.16,
                  f"coarse_gate{bit}": 0.0, f"coarse_share{bit}": share}
    return state


def ic_levels(line):
    assert line.startswith(".ic ")
    return {term.split("=")[0]: float(term.split("=")[1]) for term in line.split()[1:]}


def test_coarse_start_shifts_each_switch_node_by_its_share_of_the_kick():
    levels = ic_levels(loop.coarse_initial_conditions(coarse_point(), 0.3))
    assert len(levels) == 24
    assert levels["v(xcore.xcoarse.sa5)"] == pytest.approx(0.585 + 0.105)
    assert levels["v(xcore.xcoarse.sb5)"] == pytest.approx(0.57 - 0.105)
    assert levels["v(xcore.xcoarse.off2)"] == pytest.approx(1.16)
    assert levels["v(xcore.xcoarse.gate0)"] == 0.0
    flipped = ic_levels(loop.coarse_initial_conditions(coarse_point(), -0.3))
    assert flipped["v(xcore.xcoarse.sa5)"] < flipped["v(xcore.xcoarse.sb5)"]


def test_coarse_start_fails_on_a_missing_or_garbled_level():
    state = coarse_point()
    del state["coarse_gate3"]
    with pytest.raises(measure.MeasureError, match="coarse_gate3"):
        loop.coarse_initial_conditions(state, 0.3)
    state = coarse_point(share=math.nan)
    with pytest.raises(measure.MeasureError, match="coarse_share0"):
        loop.coarse_initial_conditions(state, 0.3)


def test_probe_frequency_moves_to_the_run_step():
    f_true = 4.0e9
    probe_step, run_step = 1 / (f_true * 50), 1 / (f_true * 200)
    at_probe = math.atan(math.pi * f_true * probe_step) / (math.pi * probe_step)
    at_run = math.atan(math.pi * f_true * run_step) / (math.pi * run_step)
    moved = loop.at_step(at_probe, probe_step, run_step)
    print(f"probe reads {(at_probe / f_true - 1) * 1e6:.0f} ppm, the run's step {(at_run / f_true - 1) * 1e6:.0f} ppm")
    assert moved == pytest.approx(at_run, rel=1e-12)
    assert loop.at_step(moved, run_step, probe_step) == pytest.approx(at_probe, rel=1e-12)


def test_reference_pin_delays_read_each_edge_from_its_source_start():
    print("reading the reference delay to the detector pin cycle by cycle")
    ref_delay = 2e-9
    wobble = np.tile([0.3e-12, -0.2e-12], 25)
    edges = ref_delay + np.arange(50) * loop.T_REF + 166.78e-12 + wobble
    delays = loop.reference_pin_delays(edges, ref_delay)
    assert delays == pytest.approx(166.78e-12 + wobble, abs=1e-15)


def test_reference_pin_delays_fail_on_a_misread_edge_or_too_few_edges():
    print("refusing a delay record with a misread edge or a single edge")
    edges = 2e-9 + np.arange(10) * loop.T_REF + 166e-12
    edges[4] += 30e-12
    with pytest.raises(measure.MeasureError, match="not one path"):
        loop.reference_pin_delays(edges, 2e-9)
    with pytest.raises(measure.MeasureError, match="1 reference edges"):
        loop.reference_pin_delays(edges[:1], 2e-9)


def replayed_record(presets, decisions):
    """What the logic's record would hold before each edge from the second on."""
    logic = loop.model_loop.Logic.preset(presets)
    record = {name: [] for name in ("integral", "fine", "prop", "track")}
    for decision in decisions:
        logic.rising_edge()
        logic.falling_edge(decision)
        for name, value in (("integral", logic.filter.integral), ("fine", logic.filter.fine),
                            ("prop", logic.filter.prop), ("track", logic.gears.track)):
            record[name].append(value)
    return {name: np.array(values) for name, values in record.items()}, logic


def test_replay_returns_the_state_before_the_next_edge():
    presets = {"PRESET_COARSE": 27, "PRESET_INTEGRAL": 23 * 256}
    decisions = ([0] * 30 + [1, 0] * 40 + [1, 1, 0] * 20)
    record, expected = replayed_record(presets, decisions)
    logic = loop.replay_logic(presets, decisions, record, "test")
    print(f"integral {logic.filter.integral / 256:.3f}, sigma-delta {logic.filter.sigma_delta}, "
          f"gear {logic.gears.name}, decision {logic.decision}, previous {logic.previous}")
    assert logic == expected
    assert (logic.decision, logic.previous) == (0, 1)
    assert logic.filter.integral == record["integral"][-1]


def test_replay_fails_where_the_record_departs():
    presets = {"PRESET_COARSE": 27, "PRESET_INTEGRAL": 23 * 256}
    decisions = [0] * 10 + [1, 0] * 10
    record, _ = replayed_record(presets, decisions)
    record["integral"][12] += 4
    with pytest.raises(measure.MeasureError, match="after reference edge 12"):
        loop.replay_logic(presets, decisions, record, "test")
    record, _ = replayed_record(presets, decisions)
    with pytest.raises(measure.MeasureError, match="after reference edge 1:"):
        loop.replay_logic(presets, [1 - decision for decision in decisions], record, "test")


def test_replayed_state_reaches_the_presets_and_the_model():
    fit = {"band": 27, "code": 19, "frequency": 4.0e9, "slope": -4.0e5, "prop_codes": 0.25}
    state = {"integral": 4930, "track": 1, "locked": 1, "early": 0, "sigma_delta": 177, "previous": 1}
    presets = loop.transistor_presets(fit, state, 19, 15)
    assert (presets["PRESET_SIGMA_DELTA"], presets["PRESET_PREVIOUS"], presets["PRESET_EARLY"]) == (177, 1, 0)
    logic = loop.model_loop.Logic.preset(presets)
    assert (logic.filter.sigma_delta, logic.previous, logic.decision) == (177, 1, 0)
    print("a state without the replayed fields keeps the logic's defaults")
    plain = loop.transistor_presets(fit, {name: state[name] for name in ("integral", "track", "locked", "early")},
                                    19, 15)
    assert "PRESET_SIGMA_DELTA" not in plain and "PRESET_PREVIOUS" not in plain


def test_reference_edges_allow_for_the_pin_delay_after_a_priming_edge():
    warm = {"div_edge": 4.7e-9}
    state = {"phase_error": -1.0e-12, "ref_pin_delay": 18.78e-12}
    edges = loop.reference_edges(warm, state, 3, 1, 15e-12)
    print(f"priming edge {edges[0] * 1e9:.6f} ns, first judged edge {edges[1] * 1e9:.6f} ns")
    assert edges[1] == pytest.approx(4.7e-9 + 1.0e-12 - 18.78e-12, abs=1e-16)
    assert np.diff(edges).tolist() == pytest.approx([loop.T_REF, loop.T_REF + 15e-12, loop.T_REF, loop.T_REF],
                                                    abs=1e-16)
    with pytest.raises(KeyError):
        loop.reference_edges(warm, {"phase_error": -1.0e-12}, 3, 1, 0.0)


def test_placement_moves_the_reference_by_the_first_judged_cycles_error():
    ref = 2e-9 + np.arange(2) * loop.T_REF
    div = ref + np.array([0.4e-12, 1.1e-12])
    print("div 1.1 ps late in the judged cycle against a settled 0.3 ps")
    error, correction = loop.placement(ref, div, 2, 0.3e-12, "test")
    assert error == pytest.approx(1.1e-12, abs=1e-16)
    assert correction == pytest.approx(0.8e-12, abs=1e-16)
    print("div early by as much moves the reference the other way")
    error, correction = loop.placement(ref, ref - np.array([0.4e-12, 1.1e-12]), 2, 0.3e-12, "test")
    assert correction == pytest.approx(-1.4e-12, abs=1e-16)
    state = {"phase_error": 0.3e-12, "ref_pin_delay": 280e-12}
    plain = loop.reference_edges({"div_edge": 4.7e-9}, state, 2, 1, 0.0)
    placed = loop.reference_edges({"div_edge": 4.7e-9}, state | {"placement": 0.8e-12}, 2, 1, 0.0)
    assert np.subtract(placed, plain).tolist() == pytest.approx([0.8e-12] * len(plain), abs=1e-16)


def test_placement_fails_on_a_missing_edge_or_a_move_beyond_its_limit():
    ref = 2e-9 + np.arange(2) * loop.T_REF
    with pytest.raises(measure.MeasureError, match="1 paired edges"):
        loop.placement(ref, ref[:1] + 1e-12, 2, 0.0, "test")
    with pytest.raises(measure.MeasureError, match="more than a placement"):
        loop.placement(ref, ref + 6e-12, 2, 0.0, "test")
    with pytest.raises(measure.MeasureError):
        loop.placement(ref, np.array([np.nan, 1e-12]), 2, 0.0, "test")


def fake_bands(monkeypatch, top=4.20e9, step_ppm=3000.0):
    """Bands whose fine code 32 falls by step_ppm a coarse code from top at coarse 0."""
    asked = []

    def resonance(setup, name, coarse, fine, prop=0):
        asked.append(coarse)
        return top * (1 - step_ppm * PPM) ** coarse

    monkeypatch.setattr(loop, "resonance_ac", resonance)
    return asked


def test_band_search_takes_the_nearer_of_the_two_bands(monkeypatch):
    asked = fake_bands(monkeypatch)
    frequencies = [4.20e9 * (1 - 3000 * PPM) ** coarse for coarse in range(64)]
    for target in (4.0e9, frequencies[16] * (1 - 500 * PPM), frequencies[16] * (1 - 2500 * PPM)):
        band = loop.choose_band(None, target)
        nearest = int(np.argmin([abs(frequency / target - 1) for frequency in frequencies]))
        print(f"target {target / 1e9:.5f} GHz: band {band}, nearest {nearest}, {len(set(asked))} .ac runs")
        assert band == nearest
    found = {}
    loop.choose_band(None, 4.0e9, found)
    runs = len(asked)
    assert loop.choose_band(None, 4.0e9 * (1 + 100 * PPM), found) in found
    assert len(asked) - runs <= 1


def test_johnson_state_reads_the_bits_and_fails_outside_the_record():
    time = np.array([0.0, 1e-9, 2e-9])
    columns = {"s3": np.array([0, 1.2, 1.2]), "s2": np.array([1.2, 1.2, 0]), "s1": np.zeros(3), "s0": np.full(3, 1.2)}
    assert loop.johnson_state(columns, time, 1.5e-9, 0.6) == 0b1101
    assert loop.johnson_state(columns, time, 0.2e-9, 0.6) == 0b0101
    with pytest.raises(measure.MeasureError, match="outside the record"):
        loop.johnson_state(columns, time, 2.1e-9, 0.6)


def test_unit_decode_follows_the_bank_interface():
    units = range(blocks.UNIT_COUNT)
    assert blocks.UNIT_COUNT == 43
    live = [blocks.unit_live(unit, 0b111000, 0b000001, 0) for unit in units]
    assert [unit for unit in units if live[unit]] == [0, 11, 21, 32]
    live = [blocks.unit_live(unit, 0b010000, 0, 1) for unit in units]
    assert [unit for unit in units if live[unit]] == [10, 31]
    live = [blocks.unit_live(unit, 0b000111, 0b100000, 1) for unit in units]
    assert [unit for unit in units if live[unit]] == [3, 4, 5, 6, 10]
    live = [blocks.unit_live(unit, 0b111111, 31, 0) for unit in units]
    assert [unit for unit in units if live[unit]] == [0, 1, 2, 3, 4, 5, 11, 12, 13, 14, 15, 16, 21, 22, 23, 24, 25, 26,
                                                      32, 33, 34, 35, 36, 37]


def test_unit_sources_step_through_the_schedule():
    schedule = [(0.0, 0), (10e-9, 1), (16e-9, 32)]
    lines = blocks.unit_sources(0, schedule, 1.2).splitlines()
    assert len(lines) == 86
    on0 = next(line for line in lines if line.startswith("Von0 "))
    off0 = next(line for line in lines if line.startswith("Voff0 "))
    on6 = next(line for line in lines if line.startswith("Von6 "))
    on7 = next(line for line in lines if line.startswith("Von7 "))
    print(on0)
    assert on0 == "Von0 on0drive 0 pwl(0 0 1e-08 0 1.003e-08 1.2 1.6e-08 1.2 1.603e-08 0)"
    assert off0 == "Voff0 off0drive 0 pwl(0 1.2 1e-08 1.2 1.003e-08 0 1.6e-08 0 1.603e-08 1.2)"
    assert on6.endswith("1.6e-08 0 1.603e-08 1.2)")
    assert on7.endswith("1.6e-08 0 1.603e-08 0)")


def test_unit_sources_take_a_delay_and_drivers_a_load_by_line():
    schedule = [(0.0, 31), (10e-9, 32)]
    lines = blocks.unit_sources(0, schedule, 1.2, delays={"on6": 50e-12}).splitlines()
    on6 = next(line for line in lines if line.startswith("Von6 "))
    on5 = next(line for line in lines if line.startswith("Von5 "))
    assert on6 == "Von6 on6drive 0 pwl(0 0 1.005e-08 0 1.008e-08 1.2)"
    assert on5 == "Von5 on5drive 0 pwl(0 1.2 1e-08 1.2 1.003e-08 1.2)"
    print("a pair of delays moves the rising and the falling ramp apart")
    lines = blocks.unit_sources(0, schedule, 1.2, delays={"on6": (50e-12, 20e-12), "on5": (50e-12, 20e-12)}).splitlines()
    on6 = next(line for line in lines if line.startswith("Von6 "))
    assert on6 == "Von6 on6drive 0 pwl(0 0 1.005e-08 0 1.008e-08 1.2)"
    lines = blocks.unit_sources(0, [(0.0, 32), (10e-9, 31)], 1.2, delays={"on6": (50e-12, 20e-12)}).splitlines()
    on6 = next(line for line in lines if line.startswith("Von6 "))
    assert on6 == "Von6 on6drive 0 pwl(0 1.2 1.002e-08 1.2 1.005e-08 0)"
    drivers = blocks.line_drivers({"off2": 27e-15}).splitlines()
    assert len(drivers) == 86
    assert "Xdrive_off2 off2drive off2 vdd 0 logic_line c_wire=2.7e-14" in drivers
    assert "Xdrive_on2 on2drive on2 vdd 0 logic_line c_wire=0" in drivers
    print("a line with its own cell's model takes that cell's resistances, capacitance and ramps")
    cell = {"line_r_high": 290.0, "line_r_low": 170.0, "line_c_out": 10e-15, "line_rise": 40e-12, "line_fall": 20e-12}
    drivers = blocks.line_drivers({"off2": 27e-15}, {"off2": cell}).splitlines()
    assert "Xdrive_off2 off2drive off2 vdd 0 logic_line c_wire=2.7e-14 r_high=290 r_low=170 c_out=1e-14" in drivers
    assert "Xdrive_on2 on2drive on2 vdd 0 logic_line c_wire=0" in drivers
    lines = blocks.unit_sources(0, schedule, 1.2, delays={"on6": 50e-12}, ramps={"on6": (40e-12, 20e-12)}).splitlines()
    on6 = next(line for line in lines if line.startswith("Von6 "))
    assert on6 == "Von6 on6drive 0 pwl(0 0 1.005e-08 0 1.009e-08 1.2)"
    print("without breakpoints a line is a behavioural pwl in time that holds its last level")
    lines = blocks.unit_sources(0, schedule, 1.2, delays={"on6": 50e-12}, ramps={"on6": (40e-12, 20e-12)},
                                breakpoints=False).splitlines()
    on6 = next(line for line in lines if line.startswith("Bon6 "))
    assert on6 == "Bon6 on6drive 0 V=pwl(time, 0, 0, 1.005e-08, 0, 1.009e-08, 1.2, 1, 1.2)"
    assert len(lines) == 86 and all(line.startswith("B") for line in lines)


def test_common_delay_is_the_mean_of_every_ramp_delay():
    assert blocks.common_delay({}) == 0.0
    assert abs(blocks.common_delay({"on1": (1e-9, 3e-9), "off1": 2e-9, "on2": (0.0, 2e-9)}) - 1.6e-9) < 1e-21


def test_calibration_step_leaves_half_a_step_each_cycle():
    for frequency in (3.4e9, 4.0e9, 4.6e9):
        steps = 1.0 / (frequency * blocks.calibration_step(frequency))
        print(f"{frequency / 1e9:.1f} GHz: {steps:.6f} steps a cycle")
        assert 50 < steps < 51
        assert steps % 1.0 == pytest.approx(0.5, abs=1e-9)
    assert 1.0 / (4e9 * blocks.calibration_step(4e9, 100)) == pytest.approx(100.5)


def test_carry_windows_end_where_the_next_code_starts():
    schedule, windows = blocks.carry_schedule(blocks.CARRY_CODES)
    assert [(fine, prop) for _, fine, prop in schedule] == blocks.CARRY_CODES
    for (start, *_), (window_start, window_end) in zip(schedule[1:], windows[:-1]):
        assert window_end == pytest.approx(start)
    for (start, *_), (window_start, window_end) in zip(schedule[1:], windows[1:]):
        assert window_start == pytest.approx(start + blocks.CARRY_SETTLE_S)
        assert window_end - window_start == pytest.approx(blocks.CARRY_DWELL_S - blocks.CARRY_SETTLE_S)


def test_carry_chain_reads_every_carry_and_prop():
    steps = blocks.chain_steps(blocks.CARRY_CODES, [4e9 * (1 - 1e-4 * (fine + prop / 4))
                                                    for fine, prop in blocks.CARRY_CODES])
    carries = sorted(code for kind, code in steps if kind == "fine")
    print(f"carries read to {carries}, prop at {[code for kind, code in steps if kind == 'prop']}")
    assert {1 + 1, 3 + 1} | {8 * k for k in range(1, 8)} <= set(carries)
    assert [code for kind, code in steps if kind == "prop"] == [32]
    assert steps[("fine", 8)] == pytest.approx(100 / (1 - 8e-4), rel=1e-9)


def test_a_direct_step_takes_the_row_only_beyond_a_ppm_of_its_twin():
    zero, units = ideal_bank()
    tables = {0: blocks.compose(zero, units, 0), 1: blocks.compose(zero, units, 1)}
    ac = blocks.step_rows(tables, {})
    least, where = ac["fine"]["min"][0], ac["fine"]["min"][1:3]
    print(f".ac least step {least:.3f} ppm at band {where[0]}, code {where[1]}")
    twin = ac["ac"]["fine"][(0, 8)]
    close = blocks.step_rows(tables, {0: {("fine", 8): twin - 0.9, ("prop", 32): ac["ac"]["prop"][(0, 32)] + 5}})
    assert close["fine"]["min"] == ac["fine"]["min"]
    assert close["prop"]["max"] == (pytest.approx(ac["ac"]["prop"][(0, 32)] + 5), 0, 32, "transient")
    far = blocks.step_rows(tables, {0: {("fine", 8): twin - 1.1}})
    assert far["fine"]["min"] == (pytest.approx(twin - 1.1), 0, 8, "transient")
    assert far["fine"]["max"] == ac["fine"]["max"]
    high = blocks.step_rows(tables, {0: {("fine", 8): twin + 1.5}})
    assert high["fine"]["max"] == (pytest.approx(twin + 1.5), 0, 8, "transient")
    assert high["fine"]["min"] == ac["fine"]["min"]


def sine(frequency, stop, step=2e-12, amplitude=1.0):
    time = np.arange(0.0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * frequency * time + 0.3)


def test_window_frequency_reads_a_sine_to_a_ppm():
    time, wave = sine(4.0e9, 20e-9)
    first = blocks.window_frequency(time, wave, 4e-9, 8e-9, "test")
    time, wave = sine(4.0e9 * (1 + 100e-6), 20e-9)
    second = blocks.window_frequency(time, wave, 4e-9, 8e-9, "test")
    print(f"100 ppm reads {(second / first - 1) * 1e6:.3f} ppm")
    assert first == pytest.approx(4.0e9, rel=1e-6)
    assert (second / first - 1) * 1e6 == pytest.approx(100, abs=0.5)


def test_cubic_crossings_hold_a_distorted_wave_at_fifty_steps():
    print("a sine with a third harmonic, 50.3 steps a cycle: crossings by a line and by a cubic")
    frequency = 4.0e9
    time = np.arange(0.0, 10e-9, 1.0 / (frequency * 50.3))
    phase = 2 * np.pi * frequency * time
    wave = np.sin(phase) + 0.1 * np.sin(3 * phase)
    true = np.arange(1, 40) / frequency
    linear = measure.crossings(time, wave, 0.0, "rise", "test")[:39]
    cubic = measure.cubic_crossings(time, wave, 0.0, "rise", "test")[:39]
    print(f"worst error: line {np.max(np.abs(linear - true)) * 1e15:.3f} fs, cubic {np.max(np.abs(cubic - true)) * 1e15:.4f} fs")
    assert np.max(np.abs(cubic - true)) < 0.1 * np.max(np.abs(linear - true))
    assert np.max(np.abs(cubic - true)) < 0.5e-15


def test_window_frequency_fails_without_crossings():
    time, wave = sine(4.0e9, 20e-9)
    with pytest.raises(measure.MeasureError, match="rising crossings"):
        blocks.window_frequency(time, wave, 30e-9, 40e-9, "test")
    with pytest.raises(measure.MeasureError):
        blocks.window_frequency(time, np.zeros_like(time), 0.0, 20e-9, "test")


def test_startup_and_amplitude_of_a_growing_wave():
    time, wave = sine(4.0e9, 20e-9)
    wave = wave * np.minimum(time / 10e-9, 1.0) * 0.8
    amplitude = blocks.amplitude_pp(time, wave, 15e-9, 20e-9, "test")
    assert amplitude == pytest.approx(1.6, rel=1e-3)
    startup = blocks.startup_time(time, wave, amplitude, "test")
    assert startup == pytest.approx(9.0e-9, abs=0.15e-9)
    with pytest.raises(measure.MeasureError, match="never reaches"):
        blocks.startup_time(time, wave * 0.4, amplitude, "test")
    with pytest.raises(measure.MeasureError, match="too few points"):
        blocks.amplitude_pp(time, wave, 30e-9, 40e-9, "test")


def test_missing_code_zero_fails_in_a_band_swept_at_code_zero_only():
    printed = {"resonance_1201": 4e9}
    with pytest.raises(measure.MeasureError, match="band 12, state zero"):
        blocks.resonances(printed, 12, ["zero"])


def test_logic_clock_edges_pair_each_detector_edge():
    print("pairing reference edges at the detector pin with the logic's own clock")
    clock = (np.array([0.0, 1.02e-9, 5e-9, 9.03e-9, 13e-9, 17.01e-9]), np.array([0, 1, 0, 1, 0, 1]))
    edges = loop.logic_clock_edges({"ref_d": clock}, [1.0e-9, 9.05e-9, 17.0e-9])
    assert edges == pytest.approx([1.02e-9, 9.03e-9, 17.01e-9])
    late = loop.logic_clock_edges({"ref_d": clock}, [9.05e-9, 1.0e-9])
    assert late == pytest.approx([9.03e-9, 1.02e-9])


def test_logic_clock_edges_refuse_a_missing_clock():
    print("refusing a reference edge with no logic clock edge near it")
    clock = (np.array([0.0, 1.02e-9, 5e-9]), np.array([0, 1, 0]))
    with pytest.raises(measure.MeasureError):
        loop.logic_clock_edges({"ref_d": clock}, [1.0e-9, 9.0e-9])
    with pytest.raises(measure.MeasureError):
        loop.logic_clock_edges({"ref_d": (np.array([0.0]), np.array([0]))}, [1.0e-9])


def test_kick_schedule_pairs_each_change_with_its_return():
    schedule, changes = blocks.kick_schedule()
    assert len(changes) == len(blocks.KICK_CODES) - 1
    assert np.allclose(np.diff(changes), blocks.KICK_DWELL_S)
    for name, (out, back) in blocks.KICK_PAIRS.items():
        print(f"{name}: {blocks.KICK_CODES[out]} to {blocks.KICK_CODES[out + 1]}, back "
              f"{blocks.KICK_CODES[back]} to {blocks.KICK_CODES[back + 1]}")
        assert blocks.KICK_CODES[out] == blocks.KICK_CODES[back + 1]
        assert blocks.KICK_CODES[out + 1] == blocks.KICK_CODES[back]
    assert blocks.switched_codes((31, 0), (32, 0)) == (8, 7)
    assert blocks.switched_codes((31, 0), (47, 0)) == (16, 0)
    assert blocks.switched_codes((31, 0), (31, 1)) == (0.25, 0)
    assert blocks.switched_codes((30, 0), (31, 0)) == (1, 0)


def test_change_weights_price_a_code_by_the_acquire_pair():
    steps = [-0.3e-4, 0.3e-4, 1e-4, -1e-4, -1e-4, 1e-4, -16e-4, 16e-4]
    weights_in, weights_out = blocks.change_weights(steps)
    assert weights_in[4] == pytest.approx(8e-4) and weights_out[4] == pytest.approx(7e-4)
    assert weights_in[6] == pytest.approx(16e-4) and weights_out[6] == 0
    assert weights_in[0] == pytest.approx(0.3e-4) and weights_out[0] == 0
    assert weights_out[1] == pytest.approx(0.3e-4)


def test_still_run_takes_the_oscillator_drift_out():
    index = np.arange(400)
    wander = 2e-15 * np.sin(index / 7.0) + 1e-19 * index ** 2
    still = 250e-12 * index + wander
    edges = 249.9e-12 * index + wander
    corrected = blocks.still_corrected(edges, still)
    assert np.allclose(np.diff(corrected), 249.9e-12, atol=1e-18)
    with pytest.raises(blocks.measure.MeasureError):
        blocks.still_corrected(edges[:300], still)


# Kick run of the loop bench

def test_kick_codes_start_from_the_warm_code():
    codes = loop.kick_codes(26)
    print(f"kick codes from warm code 26: {codes}")
    assert codes[0] == (26, 0)
    assert codes[1:] == blocks.KICK_CODES
    assert [fine for fine, _ in codes[1:]] == [31, 31, 31, 30, 31, 32, 31, 47, 31]
    assert [prop for _, prop in codes[1:]] == [0, 1, 0, 0, 0, 0, 0, 0, 0]
    edges = loop.kick_edges(loop.WARM_UP, codes)
    assert len(edges) == len(codes) - 1
    assert edges[0] == loop.WARM_UP
    assert np.diff(edges) == pytest.approx(loop.KICK_PERIOD)
    print(f"the kick run adds {(edges[-1] + loop.KICK_PERIOD - loop.WARM_UP) * 1e9:.1f} ns to the warm-up")
    assert edges[-1] + loop.KICK_PERIOD - loop.WARM_UP <= 41e-9


def test_kick_parameters_pack_six_bits_a_code():
    codes = loop.kick_codes(45)
    parameters = loop.kick_parameters(12, codes)
    assert parameters["COARSE"] == 12 and parameters["STEPS"] == len(codes)
    fine = [(parameters["FINE_SCHEDULE"] >> (6 * index)) & 63 for index in range(len(codes))]
    prop = [(parameters["PROP_SCHEDULE"] >> index) & 1 for index in range(len(codes))]
    assert list(zip(fine, prop)) == codes
    assert parameters["FINE_SCHEDULE"] < 1 << 64
    with pytest.raises(measure.MeasureError):
        loop.kick_parameters(12, codes + [(31, 0)])


def test_kick_wave_keeps_the_warm_up_points_and_runs_at_the_kick_period():
    edges = loop.kick_edges(loop.WARM_UP, loop.kick_codes(26))
    wave = loop.reference_wave(edges, 1.2, loop.KICK_PERIOD, (loop.T_REF,))
    warm = loop.reference_wave([], 1.2)
    values = [float(word) for word in wave.split()]
    times, levels = values[0::2], values[1::2]
    print(f"warm-up wave {warm}; kick wave starts {' '.join(wave.split()[:8])}")
    assert wave.startswith(warm + " ")
    assert loop.WARM_UP in times
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    rising = [times[index] for index in range(1, len(times)) if levels[index] > levels[index - 1]]
    falling = [times[index] for index in range(1, len(times)) if levels[index] < levels[index - 1]]
    assert rising == pytest.approx([edge + 30e-12 for edge in edges])
    assert falling == pytest.approx([edge + loop.KICK_PERIOD / 2 + 30e-12 for edge in edges])


KICK_DELAY_IN = 420e-12
KICK_DELAY_OUT = 260e-12
KICK_PIN_DELAY = 180e-12


def kicked_record(warm_code=26, code_ppm=100.0, stop=None, step=1e-12):
    """Oscillator and detector pin records of a kick run whose units act after known delays.

    Each unit switched in lowers the frequency by its share of code_ppm from
    KICK_DELAY_IN after the reference edge at the detector pin, and each unit switched
    out raises it from KICK_DELAY_OUT."""
    codes = loop.kick_codes(warm_code)
    changes = np.asarray(loop.kick_edges(loop.WARM_UP, codes)) + KICK_PIN_DELAY
    stop = stop or changes[-1] + loop.KICK_PERIOD
    time = np.arange(0.0, stop, step)

    # Switch each unit at its own delay
    capacitance = np.full(time.size, float(warm_code))
    for change, before, after in zip(changes, codes, codes[1:]):
        live_before, live_after = tank.unit_live(0, *before), tank.unit_live(0, *after)
        for unit in range(11):
            weight, old, new = blocks.unit_codes(unit), live_before[unit], live_after[unit]
            if new != old:
                delay = KICK_DELAY_IN if new else KICK_DELAY_OUT
                capacitance[time >= change + delay] += weight if new else -weight
    frequency = 4.0e9 * (1.0 - code_ppm * PPM * capacitance)
    phase = np.concatenate(([0.0], np.cumsum(frequency[:-1] * step)))

    # Make detector pin edges of 30 ps centred on each change, 2 ns high
    points = [(0.0, 0.0)]
    for change in changes:
        points += [(change - 15e-12, 0.0), (change + 15e-12, 1.2), (change + 2e-9, 1.2), (change + 2.03e-9, 0.0)]
    reference = np.interp(time, *zip(*points))
    return time, {"osc": np.sin(2 * np.pi * phase + 0.4), "ref_det": reference}, codes, changes


def test_kick_figures_give_back_known_delays(capsys):
    time, columns, codes, _ = kicked_record()
    result = loop.kick_figures(time, columns, 0.6, codes)
    printed = capsys.readouterr().out
    print(printed)
    print(f"delays in {result['delay_in'] * 1e12:.2f} ps and out {result['delay_out'] * 1e12:.2f} ps, "
          f"built with {KICK_DELAY_IN * 1e12:.0f} and {KICK_DELAY_OUT * 1e12:.0f} ps")
    assert result["delay_in"] == pytest.approx(KICK_DELAY_IN, abs=2e-12)
    assert result["delay_out"] == pytest.approx(KICK_DELAY_OUT, abs=2e-12)
    for pair in blocks.KICK_PAIRS:
        for name in ("up_ps", "down_ps", "sum_ps", "lag_ns"):
            assert f"loop_kick_{pair}_{name} = " in printed
    assert "loop_code_delay_in_ps = " in printed and "loop_code_delay_out_ps = " in printed

    # Check the carry's sum, in which 15 codes of units swap each way
    carry = next(float(line.split("=")[1]) for line in printed.splitlines()
                 if line.startswith("loop_kick_carry_sum_ps"))
    expected = 15 * 100.0 * PPM * (KICK_DELAY_IN - KICK_DELAY_OUT) * 1e12
    print(f"carry and return sum to {carry:.3f} ps, {expected:.3f} ps from the delays")
    assert carry == pytest.approx(expected, abs=0.03)


def test_kick_figures_end_each_window_before_an_early_logic_clock():
    time, columns, codes, changes = kicked_record()
    result = loop.kick_figures(time, columns, 0.6, codes, clock_edges=changes - 30e-12)
    assert result["delay_in"] == pytest.approx(KICK_DELAY_IN, abs=2e-12)
    assert result["delay_out"] == pytest.approx(KICK_DELAY_OUT, abs=2e-12)


def test_kick_figures_fail_on_a_missing_window_or_edge():
    print("a record that ends 1.6 ns after the last change leaves its window empty")
    codes = loop.kick_codes(26)
    last = loop.kick_edges(loop.WARM_UP, codes)[-1] + KICK_PIN_DELAY
    time, columns, codes, _ = kicked_record(stop=last + 1.6e-9)
    with pytest.raises(measure.MeasureError, match="window"):
        loop.kick_figures(time, columns, 0.6, codes)

    print("a record that lacks the last reference edge at the detector pin")
    time, columns, codes, _ = kicked_record(stop=last - 1e-9)
    with pytest.raises(measure.MeasureError, match="reference edges"):
        loop.kick_figures(time, columns, 0.6, codes)


def test_logic_delays_count_from_the_logic_output():
    warm = {"delay_in": 400e-12, "delay_out": 150e-12, "logic_lead": 94e-12}
    delay_in, delay_out = loop.logic_delays(warm)
    assert delay_in == pytest.approx(484e-12)
    assert delay_out == pytest.approx(234e-12)


def test_model_code_change_starts_at_the_reference_edge():
    change = loop.model_code_change({"delay_in": -15e-12, "delay_out": -27e-12})
    assert change.delay_out == pytest.approx(0.0, abs=1e-18)
    assert change.delay_in == pytest.approx(12e-12)
    change = loop.model_code_change({"delay_in": 300e-12, "delay_out": 100e-12})
    assert (change.delay_in, change.delay_out) == (300e-12, 100e-12)


def test_quiet_run_away_from_its_balance():
    balance = -0.75e-12
    settled = np.array([-0.61, -0.28, -0.88, -0.86, -0.55, -0.96, -0.95, -0.63, -1.05, -1.04]) * 1e-12
    result = loop.away_from_balance(settled, balance, loop.SIGN_DEAD_BAND)
    print(f"settled run: {result}")
    assert not result["away"] and result["nearest"] == pytest.approx(0.11e-12, abs=1e-18)

    print("a run that stays beyond the dead band on one side is away, in both directions")
    for sign, side in ((1, "above"), (-1, "below")):
        drifting = balance + sign * np.linspace(2.5e-12, 6e-12, 10)
        result = loop.away_from_balance(drifting, balance, loop.SIGN_DEAD_BAND)
        assert result["away"] and result["side"] == side
        assert result["nearest"] == pytest.approx(2.5e-12)

    print("one cycle inside the dead band puts the run at its balance")
    drifting = balance + np.linspace(2.5e-12, 6e-12, 10)
    drifting[6] = balance + 1.9e-12
    assert not loop.away_from_balance(drifting, balance, loop.SIGN_DEAD_BAND)["away"]

    print("a run on both sides of the balance is not away, however far")
    assert not loop.away_from_balance(np.array([5e-12, -5e-12]), 0.0, loop.SIGN_DEAD_BAND)["away"]


def test_quiet_run_away_from_its_balance_refuses_garbled_input():
    with pytest.raises(measure.MeasureError, match="finite"):
        loop.away_from_balance(np.array([]), 0.0, loop.SIGN_DEAD_BAND)
    with pytest.raises(measure.MeasureError, match="finite"):
        loop.away_from_balance(np.array([1e-12, np.nan]), 0.0, loop.SIGN_DEAD_BAND)
    with pytest.raises(measure.MeasureError, match="finite"):
        loop.away_from_balance(np.array([1e-12]), float("nan"), loop.SIGN_DEAD_BAND)


def test_no_perturbation_without_its_environment():
    assert os.environ.get("SPILC_REFERENCE_SHIFT_PS") is None and os.environ.get("SPILC_STEP_SCALE") is None
    assert loop.REFERENCE_SHIFT == 0.0 and loop.STEP_SCALE == 1.0


def test_model_agreement_fails_a_model_with_another_integral_gain(monkeypatch):
    case = json.loads((ROOT / "tests" / "cases" / "loop" / "typ_step_runs.json").read_text())
    for factor in (2, 0):
        steps = {gear: step * factor for gear, step in loop.model_loop.STEP.items()}
        monkeypatch.setattr(loop.model_loop, "STEP", steps)
        for name in ("plus", "minus"):
            _, _, agreement = recorded_agreement(case, name, "acquire_runs")
            print(f"integral step x{factor}, {name}: {agreement['error_pct']:.1f} %, codes differ in cycles "
                  f"{agreement['code_mismatches']}")
            assert agreement["code_mismatches"] and not agreement["agrees"]
