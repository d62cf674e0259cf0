# Tests of the bench measurements

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "measure"
PS = 1e-12


def clock_edges(count, period, offsets=0.0, start=1e-9):
    return start + period * np.arange(count) + offsets


def acquire_codes(decisions, latency, proportional=8, integral_gain=1 / 8, integral=24.0, sigma_delta=None):
    # Model bb_filter in acquire, early adds code
    # sigma_delta, when given, starts the first-order carry on the fraction.
    codes = []
    sign = 0
    for k in range(len(decisions)):
        n = k - latency
        carry = 0
        if n >= 0:
            sign = 2 * decisions[n] - 1
            integral = min(max(integral + integral_gain * sign, 0), 63)
            if sigma_delta is not None:
                total = sigma_delta + round((integral - math.floor(integral)) * 256)
                carry, sigma_delta = total // 256, total % 256
        codes.append(min(max(math.floor(integral) + carry + proportional * sign, 0), 63))
    return np.array(codes)


# wrdata reading

def test_wrdata_pairs():
    time, values = measure.read_wrdata(CASES / "pairs.txt", ["ref", "div"])
    print(f"pairs: time {time}, ref {values['ref']}, div {values['div']}")
    assert time == pytest.approx([0, 1e-10, 2e-10, 3e-10])
    assert values["ref"] == pytest.approx([0, 0.4, 0.8, 1.2])
    assert values["div"] == pytest.approx([1.2, 0.8, 0.4, 0.0])


def test_wrdata_single_scale_with_header():
    time, values = measure.read_wrdata(CASES / "single_named.txt", ["v(ref)", "v(div)", "v(early)"])
    print(f"single scale: early {values['v(early)']}")
    assert time[-1] == pytest.approx(3e-10)
    assert values["v(div)"] == pytest.approx([1.2, 0.8, 0.4, 0.0])
    assert values["v(early)"] == pytest.approx([0, 0, 1.2, 1.2])


def test_wrdata_header_catches_swapped_names():
    with pytest.raises(MeasureError, match="header"):
        measure.read_wrdata(CASES / "single_named.txt", ["v(div)", "v(ref)", "v(early)"])


def test_wrdata_layout_keyword_mismatch():
    with pytest.raises(MeasureError, match="line 1: 4 columns, expected 3"):
        measure.read_wrdata(CASES / "pairs.txt", ["ref", "div"], single_scale=True)


@pytest.mark.parametrize(
    "name, names, message",
    [
        ("absent.txt", ["ref"], "absent.txt is missing"),
        ("empty.txt", ["ref", "div"], "empty.txt is empty"),
        ("truncated.txt", ["ref", "div"], "truncated.txt line 3: 3 columns"),
        ("nan.txt", ["ref", "div"], "nan.txt line 2: ref is not finite"),
        ("garbled.txt", ["ref", "div"], "garbled.txt line 2: not a number"),
        ("backwards.txt", ["ref", "div"], "backwards.txt line 3: time goes backwards"),
        ("pairs.txt", ["ref", "div", "early"], "pairs.txt holds x y pairs of 2 signals"),
        ("single_named.txt", ["v(ref)", "v(div)"], "does not match signals"),
    ],
)
def test_wrdata_bad_files(name, names, message):
    with pytest.raises(MeasureError, match=message) as caught:
        measure.read_wrdata(CASES / name, names)
    print(f"{name}: {caught.value}")


# ngspice log parsing

def test_figures_from_log():
    text = (CASES / "good.log").read_text()
    figures = measure.parse_figures(text, required=["tper", "vmax", "error_count"])
    print(f"figures: {figures}")
    assert figures["tper"] == pytest.approx(2.5e-10)
    assert figures["vmax"] == pytest.approx(0.7909129)
    assert figures["error_count"] == 0
    assert figures["worst_vds"] == pytest.approx(1.213)
    assert "setcs" not in figures and "sourcepath" not in figures


def test_figures_required_missing():
    text = (CASES / "good.log").read_text()
    with pytest.raises(MeasureError, match="lacks figures: spur_dbc"):
        measure.parse_figures(text, required=["tper", "spur_dbc"], source="good.log")


@pytest.mark.parametrize(
    "name, message",
    [
        ("error.log", "line 3: Error: unknown subckt"),
        ("meas_failed.log", "tdelay .* failed"),
        ("nan.log", "line 2: gain = nan is not finite"),
        ("timestep.log", "Timestep too small"),
    ],
)
def test_figures_bad_logs(name, message):
    with pytest.raises(MeasureError, match=message) as caught:
        measure.parse_figures((CASES / name).read_text(), source=name)
    print(f"{name}: {caught.value}")
    assert name in str(caught.value)


def test_figures_odd_values():
    for text, message in [
        ("freq = ", "freq has no number"),
        ("freq = 4.0GHz", "freq has no number"),
        ("ERROR: (internal) no convergence", "ERROR"),
        ("Warning from checkvalid: vector tper is not available or has zero length.", "tper"),
        ("Error: no such vector v(xdiv.q)", "no such vector"),
    ]:
        with pytest.raises(MeasureError, match=re_escape(message)):
            measure.parse_figures(text)
        print(f"'{text}' raises")


def re_escape(text):
    return text.replace("(", r"\(").replace(")", r"\)")


# Crossings and frequency

def test_crossings_ramp_exact():
    t = np.array([0.0, 1e-10, 2e-10, 3e-10])
    v = np.array([0.0, 0.4, 0.8, 1.2])
    rise = measure.crossings(t, v, 0.6, "rise")
    fall = measure.crossings(t, v[::-1], 0.6, "fall")
    print(f"ramp rise {rise}, fall {fall}")
    assert rise == pytest.approx([1.5e-10], rel=1e-12)
    assert fall == pytest.approx([1.5e-10], rel=1e-12)
    assert measure.crossings(t, v, 0.6, "fall").size == 0


def test_crossings_rise_and_fall_of_sine():
    period = 250 * PS
    t = np.arange(0, 4 * period, period / 200)
    v = np.sin(2 * np.pi * t / period)
    rise = measure.crossings(t, v, 0.5, "rise")
    fall = measure.crossings(t, v, 0.5, "fall")
    print(f"sine rise {rise[:2]}, fall {fall[:2]}")
    assert rise == pytest.approx(period / 12 + period * np.arange(4), abs=1e-4 * period)
    assert fall == pytest.approx(5 * period / 12 + period * np.arange(4), abs=1e-4 * period)


def test_crossings_bad_input():
    with pytest.raises(MeasureError, match="osc: 1 samples"):
        measure.crossings([0.0], [1.0], 0.5, "rise", signal="osc")
    with pytest.raises(MeasureError, match="'rise' or 'fall'"):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "rising")


def test_frequency_4ghz():
    f = 4e9
    t = np.arange(0, 40 / f, 1 / (50 * f))
    v = 0.5 + 0.4 * np.sin(2 * np.pi * f * t + 0.7)
    measured = measure.frequency(t, v, 0.62)
    print(f"frequency {measured:.6e} Hz against {f:.6e}")
    assert measured == pytest.approx(f, rel=1e-4)


def test_frequency_window():
    # Step from 2 GHz to 4 GHz at 5 ns
    t = np.arange(0, 15e-9, 1 / (50 * 4e9))
    phase = np.where(t < 5e-9, 2e9 * t, 2e9 * 5e-9 + 4e9 * (t - 5e-9))
    v = np.sin(2 * np.pi * phase)
    late = measure.frequency(t, v, 0.0, t_start=5.1e-9)
    early = measure.frequency(t, v, 0.0, t_end=4.9e-9)
    print(f"window frequencies {early:.4e} then {late:.4e} Hz")
    assert late == pytest.approx(4e9, rel=1e-4)
    assert early == pytest.approx(2e9, rel=1e-4)


def test_frequency_too_few_crossings():
    t = np.linspace(0, 0.6e-9, 200)
    v = np.sin(2 * np.pi * 4e9 * t)
    with pytest.raises(MeasureError, match="osc: 2 rising crossings"):
        measure.frequency(t, v, 0.0, t_start=0.01e-9, signal="osc")


# Divide ratio

def test_period_counts_and_errors():
    osc = clock_edges(32 * 5 + 1, 250 * PS, start=10 * PS)
    div = osc[::32]
    assert list(measure.period_counts(osc, div)) == [32] * 5

    short = np.delete(osc, 40)
    counts = measure.period_counts(short, div)
    print(f"one edge removed: counts {counts.tolist()}")
    assert list(counts) == [32, 31, 32, 32, 32]
    assert measure.count_errors(counts, 32) == 1

    extra = np.sort(np.append(osc, osc[100] + 100 * PS))
    counts = measure.period_counts(extra, div)
    print(f"one edge added: counts {counts.tolist()}")
    assert list(counts) == [32, 32, 32, 33, 32]
    assert measure.count_errors(counts, 32) == 1


def test_period_counts_half_open():
    counts = measure.period_counts([0, 1, 2, 3, 4, 5], [0.5, 2, 4.5])
    print(f"half-open counts {counts.tolist()}")
    assert list(counts) == [1, 3]
    with pytest.raises(MeasureError, match="divider edges: 1 given"):
        measure.period_counts([0, 1, 2], [0])


# Phase errors

def test_phase_errors_sign():
    ref = clock_edges(10, 8e-9)
    late = measure.phase_errors(ref, ref + 3 * PS)
    early = measure.phase_errors(ref, ref - 3 * PS)
    print(f"div late {late[0] / PS:.3f} ps, div early {early[0] / PS:.3f} ps")
    assert late == pytest.approx(np.full(10, 3 * PS), abs=1e-15)
    assert early == pytest.approx(np.full(10, -3 * PS), abs=1e-15)


def test_phase_errors_nearest_edge_both_orders():
    ref = clock_edges(4, 8e-9)
    after = measure.phase_errors(ref, [ref[1] + 4e-9 - 10 * PS])
    before = measure.phase_errors(ref, [ref[1] + 4e-9 + 10 * PS])
    print(f"just under half a period: {after[0]:.4e}, just over: {before[0]:.4e}")
    assert after[0] == pytest.approx(4e-9 - 10 * PS, rel=1e-9)
    assert before[0] == pytest.approx(-4e-9 + 10 * PS, rel=1e-9)


def test_phase_errors_unpaired():
    ref = clock_edges(10, 8e-9)
    with pytest.raises(MeasureError, match="missing after"):
        measure.phase_errors(ref, np.delete(ref, 4) + 3 * PS)
    with pytest.raises(MeasureError, match="half a period"):
        measure.phase_errors(ref, ref + 4e-9)
    with pytest.raises(MeasureError, match="half a period"):
        measure.phase_errors(ref, np.append(ref, ref[-1] + 8e-9) + 3 * PS)
    with pytest.raises(MeasureError, match="share"):
        measure.phase_errors(ref, [ref[2] - 3 * PS, ref[2] + 3 * PS])


def test_static_phase_error():
    errors = np.array([1, 2, 6]) * PS
    assert measure.static_phase_error(errors) == pytest.approx(3 * PS)
    assert measure.static_phase_error(-errors) == pytest.approx(-3 * PS)
    with pytest.raises(MeasureError, match="no finite"):
        measure.static_phase_error([])


# Detector and filter decisions

def test_decision_sign_errors_both_orders():
    late = np.full(8, 3 * PS)
    early_decisions = np.ones(8, dtype=int)
    late_decisions = np.zeros(8, dtype=int)
    print("div 3 ps late: early decisions are wrong, late decisions right")
    assert measure.decision_sign_errors(late, early_decisions) == (8, 0)
    assert measure.decision_sign_errors(late, late_decisions) == (0, 0)
    print("div 3 ps early: the reverse")
    assert measure.decision_sign_errors(-late, early_decisions) == (0, 0)
    assert measure.decision_sign_errors(-late, late_decisions) == (8, 0)


def test_decision_sign_dead_band():
    errors = np.array([3, 0.2, -0.4, -3, 2]) * PS
    decisions = [1, 1, 0, 1, 1]
    wrong, skipped = measure.decision_sign_errors(errors, decisions)
    print(f"dead band 0.5 ps: {wrong} wrong, {skipped} skipped")
    assert (wrong, skipped) == (2, 2)
    assert measure.decision_sign_errors(errors, decisions, dead_band=0.1 * PS) == (4, 0)
    with pytest.raises(MeasureError, match="5 phase errors against 4"):
        measure.decision_sign_errors(errors, decisions[:4])


def test_decision_balance_parts_early_from_late():
    rng = np.random.default_rng(3)
    errors = rng.uniform(-3, 2, 40) * PS
    decisions = (errors < -0.78 * PS).astype(int)
    balance = measure.decision_balance(errors, decisions)
    print(f"balance at -0.78 ps reads {balance / PS:.3f} ps")
    assert balance == pytest.approx(-0.78 * PS, abs=0.15 * PS)
    order = np.argsort(-errors)
    assert measure.decision_balance(errors[order], decisions[order]) == pytest.approx(balance, rel=1e-12)


def test_decision_balance_takes_the_middle_of_a_crossed_gap():
    errors = np.array([-2, -1, -0.5, 0, 1, 2]) * PS
    print("one late decision below one early decision: the balance lies between the two best gaps")
    assert measure.decision_balance(errors, [1, 0, 1, 0, 0, 0]) == pytest.approx(-0.875 * PS)
    assert measure.decision_balance(errors[::-1], [0, 0, 0, 1, 0, 1]) == pytest.approx(-0.875 * PS)
    print("swapped decisions move the balance to the other side")
    assert measure.decision_balance(errors, [1, 1, 1, 1, 0, 0]) == pytest.approx(0.5 * PS)


def test_decision_balance_fails_without_both_decisions_or_with_garbled_input():
    errors = np.array([-1, 0, 1]) * PS
    with pytest.raises(MeasureError, match="all 3 decisions are 1"):
        measure.decision_balance(errors, [1, 1, 1])
    with pytest.raises(MeasureError, match="3 phase errors against 2"):
        measure.decision_balance(errors, [1, 0])
    with pytest.raises(MeasureError, match="0 or 1"):
        measure.decision_balance(errors, [1, 2, 0])
    with pytest.raises(MeasureError, match="no decisions"):
        measure.decision_balance([], [])
    with pytest.raises(MeasureError, match="phase errors"):
        measure.decision_balance([-1, math.nan, 1], [1, 0, 0])


def test_code_steps_acquire():
    decisions = np.random.default_rng(7).integers(0, 2, 200)
    codes = acquire_codes(decisions, latency=1)
    print(f"acquire codes {codes[:12].tolist()}")
    assert measure.code_step_errors(decisions, codes, "acquire") == 0

    reversed_law = acquire_codes(1 - decisions, latency=1)
    slower = acquire_codes(decisions, latency=2)
    half_gain = acquire_codes(decisions, latency=1, proportional=4)
    print(
        "errors: reversed law",
        measure.code_step_errors(decisions, reversed_law, "acquire"),
        "latency 2",
        measure.code_step_errors(decisions, slower, "acquire"),
        "half gain",
        measure.code_step_errors(decisions, half_gain, "acquire"),
    )
    assert measure.code_step_errors(decisions, reversed_law, "acquire") > 50
    assert measure.code_step_errors(decisions, slower, "acquire") > 50
    assert measure.code_step_errors(decisions, slower, "acquire", latency=2) == 0
    assert measure.code_step_errors(decisions, half_gain, "acquire") > 50
    assert measure.code_step_errors(
        decisions, half_gain, "acquire", gains={"proportional": 4, "integral": 1 / 8}
    ) == 0

    fast_integral = acquire_codes(decisions, latency=1, integral_gain=2, integral=31.0)
    print("errors: integral gain 2", measure.code_step_errors(decisions, fast_integral, "acquire"))
    assert measure.code_step_errors(decisions, fast_integral, "acquire") > 50
    assert measure.code_step_errors(
        decisions, fast_integral, "acquire", gains={"proportional": 8, "integral": 2}
    ) == 0


def test_code_steps_acquire_with_the_carry():
    decisions = np.random.default_rng(11).integers(0, 2, 200)
    codes = acquire_codes(decisions, latency=1, integral=24.3, sigma_delta=200)
    plain = acquire_codes(decisions, latency=1, integral=24.3)
    print(f"codes with the carry {codes[:12].tolist()}, {np.count_nonzero(codes != plain)} differ without it")
    assert np.count_nonzero(codes != plain) > 20
    assert measure.code_step_errors(decisions, codes, "acquire") == 0

    print("a carry that takes back one code in a held decision passes, two codes fail")
    held = np.ones(6, dtype=int)
    assert measure.code_step_errors(held, np.array([20, 28, 29, 28, 29, 29]), "acquire") == 0
    assert measure.code_step_errors(held, np.array([20, 28, 29, 27, 28, 28]), "acquire") > 0

    print("the wrong laws still fail with the carry")
    reversed_law = acquire_codes(1 - decisions, latency=1, integral=24.3, sigma_delta=200)
    half_gain = acquire_codes(decisions, latency=1, proportional=4, integral=24.3, sigma_delta=200)
    fast_integral = acquire_codes(decisions, latency=1, integral_gain=1, integral=31.0, sigma_delta=200)
    for name, wrong in (("reversed", reversed_law), ("half gain", half_gain), ("Ki 1", fast_integral)):
        errors = measure.code_step_errors(decisions, wrong, "acquire")
        print(f"  {name}: {errors} errors")
        assert errors > 20


def test_code_steps_acquire_at_rails():
    decisions = np.array([1] * 40 + [0, 1] * 10 + [0] * 40)
    codes = acquire_codes(decisions, latency=1, integral=60.0)
    print(f"codes near the top rail {codes[:8].tolist()}, max {codes.max()}")
    assert codes.max() == 63
    assert measure.code_step_errors(decisions, codes, "acquire") == 0
    assert measure.code_step_errors(decisions, 63 - codes, "acquire") > 20


def test_code_steps_track():
    decisions = np.random.default_rng(3).integers(0, 2, 100)
    prop = np.concatenate([[0], decisions[:-1]])
    print("track: prop follows the decision one cycle later")
    assert measure.code_step_errors(decisions, prop, "track") == 0
    assert measure.code_step_errors(decisions, 1 - prop, "track") == 99
    assert measure.code_step_errors(decisions, decisions, "track") > 20
    with pytest.raises(MeasureError, match="'acquire' or 'track'"):
        measure.code_step_errors(decisions, prop, "lock")


# Jitter and spur

def test_deterministic_jitter_alternating():
    offsets = 2 * PS * (-1) ** np.arange(201)
    edges = clock_edges(201, 250.025 * PS, offsets)
    jitter = measure.deterministic_jitter_pp(edges)
    print(f"dj {jitter / PS:.4f} ps against 4 ps")
    assert jitter == pytest.approx(4 * PS, rel=1e-6)


def test_deterministic_jitter_single_edge_both_signs():
    edges = clock_edges(101, 250 * PS)
    for sign in (1, -1):
        moved = edges.copy()
        moved[50] += sign * 3 * PS
        jitter = measure.deterministic_jitter_pp(moved)
        print(f"edge 50 moved by {sign * 3} ps: dj {jitter / PS:.4f} ps")
        assert jitter == pytest.approx(3 * PS, rel=0.01)
    with pytest.raises(MeasureError, match="at least 3"):
        measure.deterministic_jitter_pp(edges[:2])


def modulated_edges(f_carrier, f_mod, beta, count, start_phase=0.4):
    # Solve 2*pi*f_carrier*t + beta*sin(2*pi*f_mod*t + start_phase) = 2*pi*k
    k = np.arange(count)
    t = k / f_carrier
    for _ in range(8):
        t = (k - beta / (2 * np.pi) * np.sin(2 * np.pi * f_mod * t + start_phase)) / f_carrier
    return 3e-9 + t


@pytest.mark.parametrize("periods", [2.3, 4.0, 7.7])
def test_reference_spur(periods):
    count = int(periods * 2e9 / 125e6)
    edges = modulated_edges(2e9, 125e6, 0.01, count)
    spur = measure.reference_spur_dbc(edges, 125e6, 2e9)
    expected = 20 * math.log10(0.005)
    print(f"{periods} reference periods: spur {spur:.3f} dBc against {expected:.3f}")
    assert spur == pytest.approx(expected, abs=0.2)

    double = measure.reference_spur_dbc(modulated_edges(2e9, 125e6, 0.02, count), 125e6, 2e9)
    assert double == pytest.approx(expected + 20 * math.log10(2), abs=0.2)


def test_reference_spur_limits():
    clean = clock_edges(64, 0.5e-9)
    print("clean clock: spur at -inf dBc")
    assert measure.reference_spur_dbc(clean, 125e6, 2e9) == -math.inf
    with pytest.raises(MeasureError, match="two reference periods"):
        measure.reference_spur_dbc(clock_edges(20, 0.5e-9), 125e6, 2e9)
    with pytest.raises(MeasureError, match="half the edge rate"):
        measure.reference_spur_dbc(clock_edges(20, 8e-9), 125e6, 125e6)


# Power

def test_average_power():
    t = np.linspace(0, 10e-9, 11)
    currents = {"vdd": np.full(11, -5e-3), "vdda": -np.linspace(10e-3, 20e-3, 11)}
    volts = {"vdd": 1.2, "vdda": 1.5}
    power = measure.average_power(t, currents, volts, 2e-9, 6.5e-9)
    expected = 1.2 * 5e-3 + 1.5 * (10e-3 + 10e-3 * 4.25 / 10)
    print(f"power {power * 1e3:.4f} mW against {expected * 1e3:.4f} mW")
    assert power == pytest.approx(expected, rel=1e-9)


def test_average_power_errors():
    t = np.linspace(0, 10e-9, 11)
    currents = {"vdd": np.full(11, -5e-3)}
    with pytest.raises(MeasureError, match="outside the data"):
        measure.average_power(t, currents, {"vdd": 1.2}, 2e-9, 11e-9)
    with pytest.raises(MeasureError, match="check the current signs"):
        measure.average_power(t, {"vdd": np.full(11, 5e-3)}, {"vdd": 1.2}, 0, 10e-9)
    with pytest.raises(MeasureError, match="voltages for"):
        measure.average_power(t, currents, {"vdda": 1.5}, 0, 10e-9)


# Logic codes

def test_code_at():
    t = np.linspace(0, 4e-9, 401)
    f0 = np.where(t < 1e-9, 0.0, 1.2)
    f1 = np.where(t < 2e-9, 1.2, 0.0)
    f2 = np.where(t < 3e-9, 0.0, 1.2)
    codes = measure.code_at(t, [f0, f1, f2], [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], 0.6)
    print(f"codes {codes.tolist()}")
    assert list(codes) == [2, 3, 1, 5]
    with pytest.raises(MeasureError, match="outside"):
        measure.code_at(t, [f0], [5e-9], 0.6)


# Logic histories from eprvcd

def test_vcd_word_follows_changes():
    histories = measure.read_vcd(CASES / "logic_history.txt", ["f1_d", "f0_d", "locked_d"])
    codes = measure.word_at(histories, ["f1_d", "f0_d"], [0.5e-9, 1.5e-9, 2.5e-9])
    print("vcd codes", codes)
    assert list(codes) == [0, 1, 2]
    swapped = measure.word_at(histories, ["f0_d", "f1_d"], [1.5e-9, 2.5e-9])
    assert list(swapped) == [2, 1]


def test_vcd_unknown_bit_is_refused():
    histories = measure.read_vcd(CASES / "logic_history.txt", ["locked_d"])
    assert list(measure.value_at(histories["locked_d"], [3.5e-9, 4.5e-9])) == [-1, 1]
    with pytest.raises(measure.MeasureError, match="unknown"):
        measure.word_at(histories, ["locked_d"], [3.5e-9])


def test_vcd_missing_or_garbled():
    with pytest.raises(measure.MeasureError, match="no VCD file"):
        measure.read_vcd(CASES / "absent.vcd", ["f0_d"])
    with pytest.raises(measure.MeasureError, match="no signal"):
        measure.read_vcd(CASES / "logic_history.txt", ["f9_d"])
    with pytest.raises(measure.MeasureError, match="bad time line"):
        measure.read_vcd(CASES / "garbled_history.txt", ["f0_d"])
    with pytest.raises(measure.MeasureError, match="before the first"):
        measure.value_at(measure.read_vcd(CASES / "logic_history.txt", ["f0_d"])["f0_d"], [-1e-9])


def test_searching_measure_may_fail_but_no_other():
    log = ("Error: measure  tk  when(WHEN) : out of interval\n"
           "meas tran tk when v(clk_out)=6.000000e-01 rise=2.100000e+01 failed!\n"
           "div_ok = 1\n")
    assert measure.parse_figures(log, may_fail=["tk"]) == {"div_ok": 1.0}
    with pytest.raises(MeasureError, match="out of interval"):
        measure.parse_figures(log)
    other = log + "Error: measure  t_delay  when(WHEN) : out of interval\n"
    with pytest.raises(MeasureError, match="t_delay"):
        measure.parse_figures(other, may_fail=["tk"])


# Correction of a reference phase step

def test_sign_changes():
    assert measure.sign_changes([0, 0, 1, 1, 0, 1]) == 3
    assert measure.sign_changes([1] * 10) == 0
    assert measure.sign_changes([0] * 10) == 0
    with pytest.raises(MeasureError, match="no decisions"):
        measure.sign_changes([])
    with pytest.raises(MeasureError, match="0 or 1"):
        measure.sign_changes([0, 2, 1])


def step_errors(name, step_sign=None, **options):
    sign, decisions, codes = measure.read_step_record(CASES / name)
    sign = sign if step_sign is None else step_sign
    errors = measure.step_correction_errors(decisions, codes, 1, sign, "track", **options)
    print(f"{name}, step sign {sign:+d}: {errors} correction errors")
    return errors


def test_step_correction_both_signs():
    assert step_errors("step_plus.txt") == 0
    assert step_errors("step_minus.txt") == 0
    print("the same runs judged against the opposite step")
    assert step_errors("step_plus.txt", step_sign=-1) == 1
    assert step_errors("step_minus.txt", step_sign=1) == 1


def test_step_correction_fails_a_detector_held_at_early():
    plus = step_errors("step_plus_stuck_early.txt")
    minus = step_errors("step_minus_stuck_early.txt")
    _, decisions, _ = measure.read_step_record(CASES / "step_minus_stuck_early.txt")
    assert measure.sign_changes(decisions) == 0
    assert (plus, minus) == (0, 1)


def test_step_correction_window_and_code():
    codes = np.array([1, 0, 0, 0, 1, 1, 1, 1])
    late_answer = np.array([0, 0, 0, 1, 1, 1, 1, 1])
    second_cycle = np.array([0, 0, 1, 1, 1, 1, 1, 1])
    print("early answers in cycle 2 (inside two cycles), then in cycle 3 (outside)")
    assert measure.step_correction_errors(second_cycle, np.roll(second_cycle, 1), 1, 1, "track") == 0
    assert measure.step_correction_errors(late_answer, codes, 1, 1, "track") == 1
    assert measure.step_correction_errors(late_answer, codes, 1, 1, "track", window=3) == 0
    print("prop that does not follow the answer")
    assert measure.step_correction_errors(second_cycle, np.zeros(8, dtype=int), 1, 1, "track") == 1
    assert measure.step_correction_errors(second_cycle, second_cycle, 1, 1, "track") == 1


def test_step_correction_acquire_code_direction():
    decisions = np.array([0, 1, 1, 1, 1, 1])
    rising = np.array([30, 30, 39, 39, 40, 40])
    print("acquire: fine must rise after the change to early, and fall for a late step")
    assert measure.step_correction_errors(decisions, rising, 1, 1, "acquire") == 0
    assert measure.step_correction_errors(decisions, 60 - rising, 1, 1, "acquire") == 1
    assert measure.step_correction_errors(1 - decisions, 60 - rising, 1, -1, "acquire") == 0
    assert measure.step_correction_errors(1 - decisions, rising, 1, -1, "acquire") == 1


def test_step_correction_acquire_held_decision_and_carry():
    decisions = np.array([1, 1, 1, 1, 1, 1])
    print("acquire: a held early decision may lose one code to the carry, not two")
    assert measure.step_correction_errors(decisions, np.array([27, 27, 26, 27, 27, 27]), 1, 1, "acquire") == 0
    assert measure.step_correction_errors(decisions, np.array([27, 27, 25, 26, 26, 26]), 1, 1, "acquire") == 1
    assert measure.step_correction_errors(1 - decisions, np.array([11, 11, 12, 11, 11, 11]), 1, -1, "acquire") == 0
    assert measure.step_correction_errors(1 - decisions, np.array([11, 11, 13, 12, 12, 12]), 1, -1, "acquire") == 1


def test_step_correction_bad_input():
    with pytest.raises(MeasureError, match="expected cycle, decision and code"):
        measure.read_step_record(CASES / "step_garbled.txt")
    with pytest.raises(MeasureError, match="missing"):
        measure.read_step_record(CASES / "step_absent.txt")
    with pytest.raises(MeasureError, match="10 decisions against 9 codes"):
        measure.step_correction_errors([0] * 10, [0] * 9, 1, -1, "track")
    with pytest.raises(MeasureError, match="cannot hold a step"):
        measure.step_correction_errors([0, 1, 1], [0, 0, 1], 1, 1, "track")
    with pytest.raises(MeasureError, match="step sign"):
        measure.step_correction_errors([0] * 10, [0] * 10, 1, 0, "track")


def test_step_record_round_trip(tmp_path):
    path = tmp_path / "step.txt"
    measure.write_step_record(path, "step run", -1, [0, 1, 0], [1, 0, 1])
    sign, decisions, codes = measure.read_step_record(path)
    assert sign == -1
    assert decisions.tolist() == [0, 1, 0]
    assert codes.tolist() == [1, 0, 1]


def test_step_correction_of_the_recorded_typ_runs():
    plus = step_errors("typ_step_plus.txt")
    minus = step_errors("typ_step_minus.txt")
    _, plus_decisions, _ = measure.read_step_record(CASES / "typ_step_plus.txt")
    _, minus_decisions, _ = measure.read_step_record(CASES / "typ_step_minus.txt")
    print(f"sign changes: plus {measure.sign_changes(plus_decisions)}, minus {measure.sign_changes(minus_decisions)}")
    assert (plus, minus) == (0, 0)
    assert measure.sign_changes(minus_decisions) >= 1
    print("the recorded +15 ps run beside a -15 ps run whose detector is held at early")
    assert plus + step_errors("step_minus_stuck_early.txt") == 1


# Last point of an ascii raw file

def test_raw_last_point():
    time, named = measure.read_raw_last(CASES / "raw_settled.txt")
    print(f"raw last point at {time}: {named}")
    assert time == pytest.approx(4.285e-9, rel=1e-12)
    assert named["v(xdut.x2)"] == ("voltage", pytest.approx(1.199712345678901, rel=1e-14))
    assert named["v(early)"][1] == pytest.approx(1.23456789012345e-7)
    assert named["i(vdd)"] == ("current", pytest.approx(-3e-5))


@pytest.mark.parametrize("case, problem", [("raw_truncated.txt", "truncated"), ("raw_garbled.txt", "not a number"),
                                           ("raw_complex.txt", "only real"), ("empty.txt", "not an ascii raw"),
                                           ("no_such_raw.txt", "no raw file")])
def test_raw_last_point_refuses_bad_files(case, problem):
    with pytest.raises(MeasureError, match=problem):
        measure.read_raw_last(CASES / case)


# Model against transistors on a step

def acquire_response(step_ps, cycles=11, kick_ps=6.4, latency=1, balance_ps=0.0):
    # Phase error (ps) of a bang-bang loop that moves kick_ps a cycle toward the balance
    errors = [0.0]
    decisions = []
    for k in range(cycles - 1):
        decisions.append(1 if errors[k] < balance_ps else 0)
        push = 0.0
        if k >= latency:
            push = kick_ps if decisions[k - latency] else -kick_ps
        errors.append(errors[k] + push - (step_ps if k == 0 else 0.0))
    return np.array(errors) * PS


def test_step_agreement_of_identical_responses_is_zero():
    transistor = acquire_response(15)
    print(f"acquire response (ps) {np.round(transistor / PS, 1).tolist()}")
    assert transistor.min() < -14 * PS and transistor.max() > 0
    agreement = measure.step_agreement(transistor, transistor.copy(), 1, 0.0)
    assert agreement["error_pct"] == 0.0
    assert agreement["correction"] == pytest.approx(transistor.max() - transistor[1])


def test_step_agreement_known_answer_in_both_orders():
    transistor = acquire_response(15)
    correction = np.abs(transistor[1:] - transistor[1]).max()
    for cycle in (3, 9):
        model = transistor.copy()
        model[cycle] += 0.1 * correction
        model[5] += 0.05 * correction
        agreement = measure.step_agreement(transistor, model, 1, 0.0)
        print(f"10 % off at cycle {cycle}, 5 % at cycle 5: {agreement['error_pct']:.2f} %")
        assert agreement["error_pct"] == pytest.approx(10.0)
        assert agreement["worst_cycle"] == cycle


def test_step_agreement_of_a_model_without_gain_is_about_100():
    transistor = acquire_response(-15)
    model = np.concatenate([transistor[:2], np.full(transistor.size - 2, transistor[1])])
    model[2:] += 0.05 * PS * np.arange(1, transistor.size - 1)
    agreement = measure.step_agreement(transistor, model, 1, 0.0)
    print(f"no loop gain, 0.05 ps a cycle of drift: {agreement['error_pct']:.1f} %")
    assert 90 < agreement["error_pct"] < 110


def test_step_agreement_of_a_reversed_or_halved_model():
    transistor = acquire_response(15)
    mirrored = 2 * transistor[1] - transistor
    halved = transistor[1] + 0.5 * (transistor - transistor[1])
    reversed_figure = measure.step_agreement(transistor, mirrored, 1, 0.0)["error_pct"]
    halved_figure = measure.step_agreement(transistor, halved, 1, 0.0)["error_pct"]
    print(f"reversed model {reversed_figure:.1f} %, half the gain {halved_figure:.1f} %")
    assert reversed_figure == pytest.approx(200.0)
    assert halved_figure == pytest.approx(50.0)


def test_step_agreement_refuses_a_response_that_never_crosses():
    slow = acquire_response(15, kick_ps=0.3)
    print(f"track-like response (ps) {np.round(slow / PS, 1).tolist()}")
    with pytest.raises(measure.Refused, match="stays below the balance"):
        measure.step_agreement(slow, slow, 1, 0.0)
    print("the balance is the detector's, not zero")
    crossing = acquire_response(15)
    with pytest.raises(measure.Refused, match="stays below"):
        measure.step_agreement(crossing, crossing, 1, 20 * PS)
    with pytest.raises(measure.Refused, match="stays above"):
        measure.step_agreement(-slow, -slow, 1, 0.0)


def test_step_agreement_fails_garbled_input():
    transistor = acquire_response(15)
    with pytest.raises(MeasureError, match="11 transistor cycles against 10"):
        measure.step_agreement(transistor, transistor[:10], 1, 0.0)
    broken = transistor.copy()
    broken[4] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        measure.step_agreement(transistor, broken, 1, 0.0)
    with pytest.raises(MeasureError, match="finite"):
        measure.step_agreement(transistor, transistor, 1, math.nan)
    with pytest.raises(MeasureError, match="no response"):
        measure.step_agreement(transistor[:2], transistor[:2], 1, 0.0)
    assert not issubclass(MeasureError, measure.Refused) and not issubclass(measure.Refused, MeasureError)


def test_write_table_pads_short_columns(tmp_path):
    path = tmp_path / "table.txt"
    measure.write_table(path, "two runs", {"transistor_ps": [1.0, -2.5, 3.25], "decision": [1, 0]})
    lines = path.read_text().splitlines()
    print("\n".join(lines))
    assert lines[0] == "# two runs"
    assert lines[1] == "# cycle transistor_ps decision"
    assert lines[2:] == ["0 1.000 1", "1 -2.500 0", "2 3.250 -"]


def test_short_cosim_time_reversals_are_counted_and_long_ones_fail():
    print("counting the co-simulation's time reversals within one analog step")
    log = "\n".join(["x = 1",
                     "Error: time reversal (6.42258e-07->6.422503439e-07) in Icarus Shim VPI!",
                     "Error: time reversal (6.58258e-07->6.582549472e-07) in Icarus Shim VPI!"])
    figures = measure.parse_figures(log, reversal_limit=50e-12)
    assert figures["x"] == 1
    assert figures["cosim_time_reversals"] == 2
    assert figures["cosim_reversal_max_ps"] == pytest.approx(7.6561, abs=1e-3)
    with pytest.raises(measure.MeasureError, match="time reversal"):
        measure.parse_figures(log, reversal_limit=5e-12)
    with pytest.raises(measure.MeasureError, match="time reversal"):
        measure.parse_figures(log)
    assert measure.parse_figures("x = 1", reversal_limit=50e-12)["cosim_time_reversals"] == 0


def synthetic_edges(f0, events, stop, drift=0.0):
    """Rising edges of an oscillator whose relative frequency steps by s at time t for each (t, s)."""
    times = np.linspace(0.0, stop, int(stop * f0 * 400))
    relative = np.ones_like(times) + drift * times
    for time, step in events:
        relative *= np.where(times >= time, 1.0 + step, 1.0)
    phase = np.concatenate(([0.0], np.cumsum((relative[1:] + relative[:-1]) / 2 * np.diff(times)))) * f0
    cycles = np.arange(1, int(phase[-1]))
    return np.interp(cycles, phase, times)


def test_phase_offsets_read_a_late_step_as_its_lag():
    f0, lag = 4e9, 0.3e-9
    changes = [10e-9, 14e-9]
    edges = synthetic_edges(f0, [(changes[0] + lag, -1600e-6), (changes[1] + lag, 1 / (1 - 1600e-6) - 1)], 18e-9)
    offsets, steps, before = measure.phase_offsets(edges, changes, 1.5e-9, 20e-12, 4e-9)
    print(f"offsets {offsets * 1e12} ps, steps {steps * 1e6} ppm")
    assert steps[0] == pytest.approx(-1600e-6, rel=1e-3)
    assert before[0] == pytest.approx(f0, rel=1e-6)
    assert offsets[0] == pytest.approx(1600e-6 * lag, abs=2e-15)
    assert offsets[1] == pytest.approx(-1600e-6 * lag, abs=2e-15)
    total, found_lag = measure.pair_figures(offsets[0], offsets[1], steps[0], steps[1])
    assert total == pytest.approx(0.0, abs=3e-15)
    assert found_lag == pytest.approx(lag, rel=1e-2)


def test_phase_offsets_take_a_slow_drift_out():
    f0, changes = 4e9, [10e-9, 14e-9]
    edges = synthetic_edges(f0, [], 18e-9, drift=2e-6 / 1e-9)
    offsets, steps, _ = measure.phase_offsets(edges, changes, 1.5e-9, 20e-12, 4e-9)
    print(f"offsets with 2 ppm a ns of drift: {offsets * 1e15} fs")
    assert np.all(np.abs(offsets) < 1e-15)


def test_change_delays_separate_in_and_out():
    delay_in, delay_out, code = 400e-12, 150e-12, 100e-6
    codes = [(31, 32), (32, 31), (31, 47), (47, 31), (31, 30), (30, 31)]
    weights_in = [code * (b & ~a) for a, b in codes]
    weights_out = [code * (a & ~b) for a, b in codes]
    offsets = [w_in * delay_in - w_out * delay_out for w_in, w_out in zip(weights_in, weights_out)]
    found = measure.change_delays(offsets, weights_in, weights_out)
    assert found == pytest.approx((delay_in, delay_out), rel=1e-9)
    with pytest.raises(MeasureError):
        measure.change_delays(offsets[4:5], weights_in[4:5], weights_out[4:5])


def test_phase_offsets_refuse_a_short_window():
    edges = synthetic_edges(4e9, [], 12e-9)
    with pytest.raises(MeasureError, match="at least 6"):
        measure.phase_offsets(edges, [10e-9, 10.5e-9], 1.5e-9, 20e-12, 4e-9)
    with pytest.raises(MeasureError):
        measure.phase_offsets(edges, [10e-9, 9e-9], 1.5e-9, 20e-12, 4e-9)
    with pytest.raises(MeasureError):
        measure.pair_figures(1e-13, 1e-13, 1e-4, 1e-4)


def replay_case(step_ps=15):
    """An acquire response with its decisions and the codes that follow them one cycle later."""
    transistor = acquire_response(step_ps)
    decisions = (transistor[:-1] < 0.0).astype(int)
    codes = 24.0 + np.concatenate([[0.0], np.where(decisions[:-1] == 1, 8.0, -8.0)])
    return transistor, decisions, codes


def test_replay_agreement_of_a_known_departure():
    transistor, decisions, codes = replay_case()
    correction = np.abs(transistor[1:] - transistor[1]).max()
    model = transistor.copy()
    model[6] += 0.15 * correction
    agreement = measure.replay_agreement(transistor, model, decisions, decisions, codes, codes, 1, 0.0, 3 * PS)
    print(f"decisions {decisions.tolist()}, checked {agreement['checked']}, departure "
          f"{agreement['error_pct']:.2f} % at cycle {agreement['worst_cycle']}")
    assert agreement["error_pct"] == pytest.approx(15.0)
    assert agreement["worst_cycle"] == 6
    assert agreement["agrees"] and agreement["code_mismatches"] == [] and agreement["decision_mismatches"] == []
    assert agreement["checked"] == [k for k in range(decisions.size) if abs(transistor[k]) > 3 * PS]


def test_replay_agreement_fails_a_code_one_off():
    transistor, decisions, codes = replay_case()
    for cycle in (2, 8):
        model_codes = codes.copy()
        model_codes[cycle] += 1
        agreement = measure.replay_agreement(transistor, transistor, decisions, decisions, codes, model_codes, 1,
                                             0.0, 3 * PS)
        print(f"code {codes[cycle]:.0f} replayed as {model_codes[cycle]:.0f} in cycle {cycle}: "
              f"mismatches {agreement['code_mismatches']}")
        assert agreement["code_mismatches"] == [cycle]
        assert not agreement["agrees"]
    print("a prop quarter code counts as a difference too")
    model_codes = codes.copy()
    model_codes[4] += 0.25
    assert measure.replay_agreement(transistor, transistor, decisions, decisions, codes, model_codes, 1, 0.0,
                                    3 * PS)["code_mismatches"] == [4]


def test_replay_agreement_fails_a_checked_decision_and_ignores_one_near_the_balance():
    transistor, decisions, codes = replay_case()
    distance = np.abs(transistor[:-1])
    far = int(np.argmax(distance))
    near = int(np.argmin(distance))
    print(f"phase errors (ps) {np.round(transistor / PS, 2).tolist()}, far cycle {far}, near cycle {near}")
    assert distance[far] > 3 * PS > distance[near]

    own = decisions.copy()
    own[far] = 1 - own[far]
    agreement = measure.replay_agreement(transistor, transistor, decisions, own, codes, codes, 1, 0.0, 3 * PS)
    assert agreement["decision_mismatches"] == [far] and not agreement["agrees"]

    own = decisions.copy()
    own[near] = 1 - own[near]
    agreement = measure.replay_agreement(transistor, transistor, decisions, own, codes, codes, 1, 0.0, 3 * PS)
    assert agreement["decision_mismatches"] == [] and agreement["agrees"]
    assert near not in agreement["checked"]

    print("the distance is taken from the balance, not from zero")
    shifted = measure.replay_agreement(transistor + 2 * PS, transistor + 2 * PS, decisions, decisions, codes, codes,
                                       1, 2 * PS, 3 * PS)
    assert shifted["checked"] == measure.replay_agreement(transistor, transistor, decisions, decisions, codes, codes,
                                                          1, 0.0, 3 * PS)["checked"]


def test_replay_agreement_fails_short_or_garbled_records():
    transistor, decisions, codes = replay_case()
    arguments = (1, 0.0, 3 * PS)
    with pytest.raises(MeasureError, match="one more is needed"):
        measure.replay_agreement(transistor[:-1], transistor[:-1], decisions, decisions, codes, codes, *arguments)
    with pytest.raises(MeasureError, match="model decisions"):
        measure.replay_agreement(transistor, transistor, decisions, decisions[:4], codes, codes, *arguments)
    with pytest.raises(MeasureError, match="codes"):
        measure.replay_agreement(transistor, transistor, decisions, decisions, codes[:-1], codes, *arguments)
    broken = decisions.copy()
    broken[3] = 2
    with pytest.raises(MeasureError, match="0 or 1"):
        measure.replay_agreement(transistor, transistor, broken, decisions, codes, codes, *arguments)
    garbled = codes.copy()
    garbled[5] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        measure.replay_agreement(transistor, transistor, decisions, decisions, codes, garbled, *arguments)
    with pytest.raises(MeasureError, match="checked distance"):
        measure.replay_agreement(transistor, transistor, decisions, decisions, codes, codes, 1, 0.0, 0.0)
    with pytest.raises(MeasureError, match="no decisions"):
        measure.replay_agreement(transistor[:1], transistor[:1], [], [], [], [], *arguments)
