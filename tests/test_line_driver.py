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
    # Figures of a bench whose lines follow the model exactly: unit 31 on buf_8 and inv_8, unit 41
    # on buf_16 and inv_16 with its cells' resistance halved and its load doubled
    figures = {}
    for drive, unit in ((8, 31), (16, 41)):
        scale = drive // 8
        high, low = r_high / scale, r_low / scale
        c_line_low, c_line_high = c_low * scale, c_high * scale
        capacitance = (c_line_low + c_line_high) / 2
        figures |= {f"line_c_low_{unit}": c_line_low, f"line_c_high_{unit}": c_line_high,
                    f"line_rise_on{unit}": measure.line_edge(rise_on, low, high, capacitance),
                    f"line_rise_off{unit}": measure.line_edge(rise_off, low, high, capacitance),
                    f"line_fall_on{unit}": measure.line_edge(fall_on, high, low, capacitance),
                    f"line_fall_off{unit}": measure.line_edge(fall_off, high, low, capacitance)}
        for cell in (f"buf_{drive}", f"inv_{drive}"):
            figures |= {f"line_r_high_{cell}": high, f"line_r_low_{cell}": low,
                        f"line_c_out_high_{cell}": 2 * FF * scale, f"line_c_out_low_{cell}": 1.6 * FF * scale}
    return figures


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

def test_model_takes_each_line_of_its_cell():
    model = measure.line_driver_model(model_figures(150 * PS, 170 * PS, 130 * PS, 110 * PS))
    print(f"model: {model}")
    print("the model's own keys are buf_8's, on unit 31's on line")
    assert model["line_rise"] == pytest.approx(150 * PS, abs=0.02 * PS)
    assert model["line_fall"] == pytest.approx(130 * PS, abs=0.02 * PS)
    assert model["line_r_high"] == 1700.0 and model["line_r_low"] == 1000.0
    assert model["line_c_out"] == pytest.approx(1.8 * FF)
    assert model["line_capacitance"] == pytest.approx(28 * FF)
    print("each line cell has its own model, whose ramps its own line's edges give back")
    assert sorted(model["classes"]) == ["buf_16", "buf_8", "inv_16", "inv_8"]
    for name, cell in model["classes"].items():
        scale = cell["drive"] // 8
        assert cell["line_r_high"] == pytest.approx(1700.0 / scale)
        assert cell["line_c_out"] == pytest.approx(1.8 * FF * scale)
        assert cell["line_capacitance"] == pytest.approx(28 * FF * scale)
        rise, fall = (150 * PS, 130 * PS) if cell["sense"] == "on" else (170 * PS, 110 * PS)
        assert cell["line_rise"] == pytest.approx(rise, abs=0.02 * PS)
        assert cell["line_fall"] == pytest.approx(fall, abs=0.02 * PS)
        assert name == measure.line_cell(cell["drive"], cell["sense"] == "off")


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
    assert model["line_r_high"] == pytest.approx(214.647)
    assert model["line_capacitance"] == pytest.approx((45.3145 + 50.1001) / 2 * FF, rel=1e-4)
    assert 0.8 * figures["line_rise_on31"] < model["line_rise"] < 1.25 * figures["line_rise_on31"]
    print("buf_16 and inv_16 hold their lines through about half of buf_8's and inv_8's resistance")
    for kind in ("buf", "inv"):
        ratio = model["classes"][f"{kind}_16"]["line_r_high"] / model["classes"][f"{kind}_8"]["line_r_high"]
        assert 0.4 < ratio < 0.6
    assert model["classes"]["inv_16"]["line_delay_rise"] == pytest.approx(figures["line_delay_rise_off41"])
    assert model["classes"]["buf_8"]["line_delay_fall"] == pytest.approx(figures["line_delay_fall_on31"])
    print("the delays are the mean over the four lines, and each unit's gaps are on against off")
    lines = [f"{sense}{unit}" for unit in (31, 41) for sense in ("on", "off")]
    assert model["line_delay_rise"] == pytest.approx(np.mean([figures[f"line_delay_rise_{line}"] for line in lines]))
    assert model["line_delay_fall"] == pytest.approx(np.mean([figures[f"line_delay_fall_{line}"] for line in lines]))
    assert model["line_gaps"][41][0] == pytest.approx(figures["line_delay_rise_on41"] - figures["line_delay_fall_off41"])
    assert model["line_threshold"] == pytest.approx(0.44099)


def test_model_refuses_missing_or_bad_figures():
    good = model_figures(150 * PS, 150 * PS, 120 * PS, 120 * PS)
    for name in ("line_r_high_buf_8", "line_r_high_inv_16", "line_c_low_31", "line_fall_off31"):
        figures = dict(good)
        del figures[name]
        with pytest.raises(MeasureError, match=name):
            measure.line_driver_model(figures)
    for value in (0.0, -1e3, math.nan, math.inf):
        with pytest.raises(MeasureError, match="line_r_low_inv_8"):
            measure.line_driver_model(good | {"line_r_low_inv_8": value})


def test_garbled_bench_log_fails():
    with pytest.raises(MeasureError, match="line_c_high_31"):
        measure.parse_figures((CASES / "line_driver_garbled.log").read_text())


# Loop deck

def test_every_bank_and_code_line_has_its_own_driver():
    deck = (ROOT / "benches" / "loop_tran.sp").read_text().replace("\n+", " ")
    lines = [f"c{k}" for k in range(6)] + [f"on{k}" for k in range(43)] + [f"off{k}" for k in range(43)]
    units = measure.line_drives()
    levels = measure.flow_line_levels()
    cell = {line: measure.line_cell(units[int(line.lstrip("onf"))], levels[line])
            for line in lines if not line.startswith("c")}
    print("the coarse lines leave sg13g2_buf_8, but coarse[5], which the flow's preset of 32 resets high")
    cell |= {f"c{k}": "inv_8" if k == 5 else "buf_8" for k in range(6)}
    print("the units live at the flow's preset, fine 12 in coarse 32, have their on line on inv")
    assert [line for line in cell if line.startswith("on") and cell[line].startswith("inv")] == \
        ["on2", "on3", "on34", "on35"]
    drivers = {}
    for statement in deck.splitlines():
        words = statement.split()
        if words and words[0].lower().startswith("xdrive"):
            line = words[2]
            name = cell[line]
            assert words[-5:] == ["logic_line", f"c_wire={{wire_{line}}}", f"r_high={{line_r_high_{name}}}",
                                  f"r_low={{line_r_low_{name}}}", f"c_out={{line_c_out_{name}}}"], statement
            drivers.setdefault(line, []).append(words[1])
    assert sorted(drivers) == sorted(lines)
    assert all(drivers[line] == [f"{line}_ramp"] for line in lines)
    print("each line cell's lines leave through a bridge of that cell's ramps")
    bridges = {statement.split()[0]: statement for statement in deck.splitlines() if statement.startswith("Aout")}
    names = ["buf_8", "inv_8", "buf_16", "inv_16"]
    assert sorted(bridges) == sorted(f"Aout_{name}" for name in names)
    ramps = []
    for name in names:
        inputs, outputs = (group.split() for group in re.findall(r"\[([^]]*)\]", bridges[f"Aout_{name}"]))
        assert bridges[f"Aout_{name}"].rstrip().endswith(f"to_analog_{name}")
        assert inputs == [output.replace("_ramp", "_late") for output in outputs]
        assert all(cell[output[:-5]] == name for output in outputs)
        assert f"t_rise={{line_rise_{name}}} t_fall={{line_fall_{name}}}" in deck
        ramps += outputs
    print(f"{len(drivers)} driven lines, {len(ramps)} ramps from the bridges")
    assert sorted(ramps) == sorted(f"{line}_ramp" for line in lines)
    print("every line waits in a d_buffer of its cell's registered delay ahead of its ramp")
    delays = {words[1]: (words[2], words[3]) for words in map(str.split, deck.splitlines())
              if words and words[0].startswith("Adelay_")}
    assert delays == {f"{line}_d": (f"{line}_late", f"line_delay_{cell[line]}") for line in lines}
    for name in names:
        assert f"rise_delay={{line_delay_rise_{name}}} fall_delay={{line_delay_fall_{name}}}" in deck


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
        print(f"{corner}: on7 {timing['on7']}, on6 {timing['on6']}, on8 {timing['on8']}")
        assert set(timing) == {f"{sense}{unit}" for unit in range(43) for sense in ("on", "off")}
        assert timing["on41"]["cell"] == "buf_16" and timing["off31"]["cell"] == "inv_8"
        assert timing["on2"]["cell"] == "inv_16" and timing["off35"]["cell"] == "buf_8"
        assert timing["on41"]["delay_rise"] == pytest.approx(driver["classes"]["buf_16"]["line_delay_rise"])
        assert timing["off31"]["delay_fall"] == pytest.approx(driver["classes"]["inv_8"]["line_delay_fall"])
        print("units 6 and 7 share buf_16, and only unit 7's on line arrives late")
        assert timing["on6"]["cell"] == timing["on7"]["cell"] == "buf_16"
        assert timing["on7"]["delay_rise"] - timing["on6"]["delay_rise"] == pytest.approx(shift)
        assert timing["on7"]["delay_fall"] == pytest.approx(timing["on6"]["delay_fall"])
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


# Line cells of the logic

def test_line_cells_come_from_the_logic():
    drives = measure.line_drives()
    print(f"drive 8 on {[unit for unit, drive in drives.items() if drive == 8]}")
    assert sorted(drives) == list(range(43))
    assert set(drives.values()) == {8, 16}
    print("the line bench holds one unit of each drive")
    assert all(drives[unit] == drive for drive, unit in measure.LINE_BENCH.items())
    assert measure.line_cell(16, False) == "buf_16" and measure.line_cell(8, True) == "inv_8"
    with pytest.raises(MeasureError):
        measure.line_cell(4, False)


def test_line_levels_follow_the_flows_presets(tmp_path):
    levels = measure.flow_line_levels()
    high = sorted(line for line, level in levels.items() if level and not line.startswith("off"))
    print(f"lines that reset high besides the off lines: {high}")
    assert high == ["c5", "on2", "on3", "on34", "on35"]
    assert all(levels[f"off{unit}"] == (not levels[f"on{unit}"]) for unit in range(43))
    print("a top whose default presets start the filter's run, or that gives no default, fails")
    text = measure.SPILC_TOP_RTL.read_text()
    path = tmp_path / "spilc_top.sv"
    path.write_text(re.sub(r"PRESET_STATE(\s*)= 4'd0", r"PRESET_STATE\1= 4'd7", text))
    with pytest.raises(MeasureError, match="filter"):
        measure.flow_line_levels(path)
    path.write_text(text.replace("PRESET_SEARCH_FINE     = 6'd12", "PRESET_SEARCH_FINE     = SEARCH_START"))
    with pytest.raises(MeasureError, match="PRESET_SEARCH_FINE"):
        measure.flow_line_levels(path)


def test_logic_without_its_mask_fails(tmp_path):
    text = measure.BANK_LINES_RTL.read_text()
    path = tmp_path / "bank_lines.sv"
    path.write_text(text.replace("HEAVY  =", "HEAVY_CELLS ="))
    with pytest.raises(MeasureError, match="HEAVY"):
        measure.line_drives(path)
    path.write_text(re.sub(r"HEAVY  = 43'b[01]{43}", "HEAVY  = 43'b" + "1" * 42, text))
    with pytest.raises(MeasureError, match="HEAVY"):
        measure.line_drives(path)
    with pytest.raises(MeasureError, match="missing"):
        measure.line_drives(tmp_path / "none.sv")
