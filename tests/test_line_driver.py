# Tests of the output cell's driver model

import math
import re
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
FF = 1e-15


def ramp_through_rc(ramp, tau):
    # Closed form of a unit ramp through a fixed RC
    t = np.linspace(0.0, ramp + 20 * tau, 400001)
    inside = (t - tau * (1 - np.exp(-t / tau))) / ramp
    after = 1 - tau / ramp * (np.exp(-(t - ramp) / tau) - np.exp(-t / tau))
    v = np.where(t < ramp, inside, after)
    return np.interp(0.9, v, t) - np.interp(0.1, v, t)


def model_figures(rise_on, rise_off, fall_on, fall_off, r_high=1700.0, r_low=1000.0, c_low=26 * FF, c_high=30 * FF):
    # Figures of a bench whose unit 31 lines follow the model exactly
    capacitance = (c_low + c_high) / 2
    return {"line_r_high": r_high, "line_r_low": r_low, "line_c_out_high": 2 * FF, "line_c_out_low": 1.6 * FF,
            "line_c_low_31": c_low, "line_c_high_31": c_high,
            "line_rise_on31": measure.line_edge(rise_on, r_low, r_high, capacitance),
            "line_rise_off31": measure.line_edge(rise_off, r_low, r_high, capacitance),
            "line_fall_on31": measure.line_edge(fall_on, r_high, r_low, capacitance),
            "line_fall_off31": measure.line_edge(fall_off, r_high, r_low, capacitance)}


# Line edge

def test_step_through_rc():
    edge = measure.line_edge(0.0, 1000.0, 1000.0, 20 * FF)
    print(f"step through 1 kohm and 20 fF: {edge / PS:.3f} ps")
    assert edge == pytest.approx(20 * PS * math.log(9), rel=1e-6)


def test_slow_ramp_is_its_own_edge():
    edge = measure.line_edge(400 * PS, 100.0, 100.0, 1 * FF)
    print(f"400 ps ramp through 0.1 ps: {edge / PS:.3f} ps")
    assert edge == pytest.approx(320 * PS, rel=1e-3)


def test_ramp_matches_closed_form():
    edge = measure.line_edge(150 * PS, 1500.0, 1500.0, 30 * FF)
    expected = ramp_through_rc(150 * PS, 45 * PS)
    print(f"150 ps ramp through 45 ps: {edge / PS:.3f} ps, closed form {expected / PS:.3f} ps")
    assert edge == pytest.approx(expected, rel=1e-4)


def test_end_resistance_sets_the_tail():
    up = measure.line_edge(100 * PS, 1000.0, 2000.0, 30 * FF)
    down = measure.line_edge(100 * PS, 2000.0, 1000.0, 30 * FF)
    between = measure.line_edge(100 * PS, 1500.0, 1500.0, 30 * FF)
    print(f"ending on 2 kohm {up / PS:.2f} ps, on 1 kohm {down / PS:.2f} ps, fixed 1.5 kohm {between / PS:.2f} ps")
    assert up > between > down


def test_line_edge_refuses_bad_input():
    for arguments in [(100 * PS, 0.0, 1000.0, 20 * FF), (100 * PS, 1000.0, 1000.0, -1 * FF),
                      (-1 * PS, 1000.0, 1000.0, 20 * FF), (math.nan, 1000.0, 1000.0, 20 * FF)]:
        with pytest.raises(MeasureError):
            measure.line_edge(*arguments)


# Ramp for a measured edge

def test_ramp_round_trip():
    edge = measure.line_edge(160 * PS, 970.0, 1720.0, 28 * FF)
    ramp = measure.ramp_for_edge(edge, 970.0, 1720.0, 28 * FF)
    print(f"edge {edge / PS:.3f} ps gives back a ramp of {ramp / PS:.4f} ps")
    assert ramp == pytest.approx(160 * PS, abs=0.01 * PS)


def test_edge_faster_than_a_step_fails():
    with pytest.raises(MeasureError, match="faster"):
        measure.ramp_for_edge(50 * PS, 1000.0, 1000.0, 30 * FF)


# Model from the bench's figures

def test_model_takes_the_mean_of_both_lines():
    model = measure.line_driver_model(model_figures(150 * PS, 170 * PS, 130 * PS, 110 * PS))
    print(f"model: {model}")
    assert model["line_rise"] == pytest.approx(160 * PS, abs=0.02 * PS)
    assert model["line_fall"] == pytest.approx(120 * PS, abs=0.02 * PS)
    assert model["line_r_high"] == 1700.0 and model["line_r_low"] == 1000.0
    assert model["line_c_out"] == pytest.approx(1.8 * FF)
    assert model["line_capacitance"] == pytest.approx(28 * FF)


def test_model_keeps_rise_and_fall_apart():
    slow_rise = measure.line_driver_model(model_figures(200 * PS, 200 * PS, 100 * PS, 100 * PS))
    slow_fall = measure.line_driver_model(model_figures(100 * PS, 100 * PS, 200 * PS, 200 * PS))
    assert slow_rise["line_rise"] == pytest.approx(200 * PS, abs=0.02 * PS)
    assert slow_rise["line_fall"] == pytest.approx(100 * PS, abs=0.02 * PS)
    assert slow_fall["line_rise"] == pytest.approx(100 * PS, abs=0.02 * PS)
    assert slow_fall["line_fall"] == pytest.approx(200 * PS, abs=0.02 * PS)


def test_model_from_bench_log():
    figures = measure.parse_figures((CASES / "line_driver.log").read_text())
    model = measure.line_driver_model(figures)
    print(f"model from the typ log: {model}")
    assert model["line_r_high"] == pytest.approx(1717.17)
    assert model["line_r_low"] == pytest.approx(970.255)
    assert model["line_capacitance"] == pytest.approx(41.46245 * FF, rel=1e-4)
    assert 0.8 * figures["line_rise_on31"] < model["line_rise"] < figures["line_rise_on31"]
    assert figures["line_fall_on31"] < model["line_fall"] < 1.25 * figures["line_fall_on31"]
    print("the delays are the mean over the four lines, and each unit's gaps are on against off")
    lines = [f"{sense}{unit}" for unit in (31, 41) for sense in ("on", "off")]
    assert model["line_delay_rise"] == pytest.approx(np.mean([figures[f"line_delay_rise_{line}"] for line in lines]))
    assert model["line_delay_fall"] == pytest.approx(np.mean([figures[f"line_delay_fall_{line}"] for line in lines]))
    assert model["line_gaps"][41][0] == pytest.approx(figures["line_delay_rise_on41"] - figures["line_delay_fall_off41"])
    assert model["line_threshold"] == pytest.approx(0.44099)


def test_model_refuses_missing_or_bad_figures():
    good = model_figures(150 * PS, 150 * PS, 120 * PS, 120 * PS)
    for name in ("line_r_high", "line_c_low_31", "line_fall_off31"):
        figures = dict(good)
        del figures[name]
        with pytest.raises(MeasureError, match=name):
            measure.line_driver_model(figures)
    for value in (0.0, -1e3, math.nan, math.inf):
        with pytest.raises(MeasureError, match="line_r_low"):
            measure.line_driver_model(good | {"line_r_low": value})


def test_garbled_bench_log_fails():
    with pytest.raises(MeasureError, match="line_c_high_31"):
        measure.parse_figures((CASES / "line_driver_garbled.log").read_text())


# Loop deck

def test_every_bank_and_code_line_has_its_own_driver():
    deck = (ROOT / "benches" / "loop_tran.sp").read_text().replace("\n+", " ")
    lines = [f"c{k}" for k in range(6)] + [f"on{k}" for k in range(43)] + [f"off{k}" for k in range(43)]
    drivers = {}
    for statement in deck.splitlines():
        words = statement.split()
        if words and words[0].lower().startswith("xdrive"):
            assert words[-2:] == ["logic_line", f"c_wire={{wire_{words[2]}}}"], statement
            drivers.setdefault(words[2], []).append(words[1])
    bridge = next(statement for statement in deck.splitlines() if statement.startswith("Aout"))
    ramps = re.findall(r"\[([^]]*)\]", bridge)[1].split()
    print(f"{len(drivers)} driven lines, {len(ramps)} ramps from the bridge")
    assert sorted(drivers) == sorted(lines)
    assert all(drivers[line] == [f"{line}_ramp"] for line in lines)
    assert sorted(ramps) == sorted(f"{line}_ramp" for line in lines)
    assert "t_rise={line_rise} t_fall={line_fall}" in deck
    print("every line waits in a d_buffer of the registered lines' delay ahead of its ramp")
    delays = {words[1]: words[2] for words in map(str.split, deck.splitlines()) if words and words[0].startswith("Adelay_")}
    assert delays == {f"{line}_d": f"{line}_late" for line in lines}
    late = re.findall(r"\[([^]]*)\]", bridge)[0].split()
    assert late == [f"{line}_late" for line in [f"c{k}" for k in range(5, -1, -1)] + [f"on{k}" for k in range(42, -1, -1)]
                    + [f"off{k}" for k in range(42, -1, -1)]]
    assert "rise_delay={line_delay_rise} fall_delay={line_delay_fall}" in deck


def test_every_cosim_deck_lists_the_lines_in_the_wrapper_order():
    expected = [f"on{k}_d" for k in range(42, -1, -1)] + [f"off{k}_d" for k in range(42, -1, -1)]
    for name in ("loop_tran.sp", "loop_settle.sp", "cosim_demo.sp"):
        deck = (ROOT / "benches" / name).read_text().replace("\n+", " ")
        statement = next(line for line in deck.splitlines() if line.startswith("Alogic"))
        outputs = re.findall(r"\[([^]]*)\]", statement)[1].split()
        print(f"{name}: {len(outputs)} outputs")
        assert outputs[29:] == expected, name
        assert len(outputs) == 29 + 86


# Lines for the kick runs

def table_of_lines(tmp_path, wire_ff=5.0, late=None):
    names = ["en", "div_rst_n"] + [f"coarse[{bit}]" for bit in range(5, -1, -1)]
    names += [f"{sense}_units[{unit}]" for unit in range(43) for sense in ("on", "off")]
    rows = ["# Generated by bash flow/run.sh --write-loads (flow/figures.py) from the routed logic's parasitics",
            "# line wire_ff port_ff slow_rise_ns slow_fall_ns fast_rise_ns fast_fall_ns"]
    for name in names:
        shift = late[1] if late and late[0] == name else 0.0
        rows.append(f"{name} {wire_ff:.2f} 25.0 {1.4 + shift:.4f} 1.3000 {0.6 + shift:.4f} 0.5500")
    path = tmp_path / "line_loads.txt"
    path.write_text("\n".join(rows) + "\n")
    return path


def test_unit_lines_take_the_bench_delay_and_their_routed_offset(tmp_path):
    figures = measure.parse_figures((CASES / "line_driver.log").read_text())
    driver = measure.line_driver_model(figures)
    table = measure.read_line_loads(table_of_lines(tmp_path, late=("on_units[7]", 0.030)))
    for corner, shift in (("slow", 30 * PS), ("fast", 30 * PS), ("typ", 30 * PS)):
        timing = measure.unit_line_timing(corner, driver, 1.2, table)
        print(f"{corner}: on7 {timing['on7']}, on8 {timing['on8']}")
        assert set(timing) == {f"{sense}{unit}" for unit in range(43) for sense in ("on", "off")}
        assert timing["on8"]["delay_rise"] == pytest.approx(driver["line_delay_rise"])
        assert timing["on7"]["delay_rise"] - timing["on8"]["delay_rise"] == pytest.approx(shift)
        assert timing["on7"]["delay_fall"] == pytest.approx(timing["on8"]["delay_fall"])
        assert 0 < timing["on8"]["start_rise"] < timing["on8"]["delay_rise"]
        assert timing["on8"]["c_wire"] == pytest.approx(5 * FF)


def test_a_ramp_reaches_the_threshold_at_its_own_time():
    # A step through a fixed RC reaches a fraction f at -RC ln(1 - f)
    assert measure.line_threshold_time(0.0, 1000.0, 1000.0, 20 * FF, 0.37) == pytest.approx(
        -20 * PS * math.log(0.63), rel=1e-6)
    slow = measure.line_threshold_time(200 * PS, 1000.0, 1000.0, 20 * FF, 0.37)
    assert 0.37 * 200 * PS < slow < 0.37 * 200 * PS + 20 * PS


def test_a_table_the_flow_did_not_write_fails(tmp_path):
    path = table_of_lines(tmp_path)
    path.write_text(path.read_text().replace("# Generated by bash flow/run.sh", "# typed"))
    with pytest.raises(MeasureError, match="generated"):
        measure.read_line_loads(path)
    path.write_text("# Generated by bash flow/run.sh\non_units[0] 5.0 25.0\n")
    with pytest.raises(MeasureError, match="line 2"):
        measure.read_line_loads(path)
