# Tests of the crossings script

import math
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402


def test_judge_holds_each_figure_to_its_limits():
    rows = {"ib_div_ua": (70.0, 130.0), "f_ghz": (4.10, None), "vce_max_osc_v": (None, 1.6)}
    printed = {"ib_div_ua": 140.0, "f_ghz": 4.12, "vce_max_osc_v": 1.75}
    verdicts = {row["figure"]: row["pass"] for row in crossings.judge(rows, printed)}
    print(verdicts)
    assert verdicts == {"ib_div_ua": False, "f_ghz": True, "vce_max_osc_v": False}
    printed = {"ib_div_ua": 65.0, "f_ghz": 4.05, "vce_max_osc_v": 1.55}
    verdicts = {row["figure"]: row["pass"] for row in crossings.judge(rows, printed)}
    assert verdicts == {"ib_div_ua": False, "f_ghz": False, "vce_max_osc_v": True}


def test_judge_fails_on_a_missing_figure():
    with pytest.raises(measure.MeasureError, match="no offset_ps printed"):
        crossings.judge({"offset_ps": (-5.0, 5.0)}, {"offset_resolution_ps": 0.04})


def test_misses_list_only_figures_outside_their_limits():
    rows = crossings.judge({"offset_ps": (-5.0, 5.0)}, {"offset_ps": -8.8})
    results = [{"crossing": "slow_cold", "bench": "detector", "rows": rows, "miss": None, "cpu_s": 30.0},
               {"crossing": "slow_cold", "bench": "divider", "rows": [], "miss": "div_ok = 0", "cpu_s": 5.0},
               {"crossing": "fast_hot_low", "bench": "detector", "cpu_s": 30.0, "miss": None,
                "rows": crossings.judge({"offset_ps": (-5.0, 5.0)}, {"offset_ps": 4.9})}]
    lines = crossings.misses(results)
    print("\n".join(lines))
    assert lines == ["slow_cold, detector: offset_ps = -8.8, limit -5 to 5",
                     "slow_cold, divider: stopped with 'div_ok = 0'"]
    table = crossings.table_lines(results)
    assert len(table) == 2 + 3
    assert "| miss | 30 |" in table[2] and "| pass | 30 |" in table[4]


def test_stopped_miss_reads_the_deck_stop_texts():
    misses = ["error: no oscillation in the last third", "div_ok = 0"]
    assert crossings.stopped_miss("Circuit: x\nerror: no oscillation in the last third\n", misses) == misses[0]
    assert crossings.stopped_miss('t_clk_to_q_ps = 41.2\ndiv_ok = 0.000000e+00\n', misses) == "div_ok = 0"
    assert crossings.stopped_miss("div_ok = 1\n", misses) is None
    assert crossings.stopped_miss("Error: timestep too small\n", misses) is None
    assert crossings.stopped_miss("", misses) is None


def test_oscillator_frequency_is_corrected_for_trap():
    f_true, step = 4.0e9, 1.0 / (4.4e9 * 50)
    warped = math.atan(math.pi * f_true * step) / (math.pi * step)
    figures = crossings.osc_figures({"f_ghz": warped / 1e9, "amp_pp_v": 2.0}, step)
    print(f"trap read {warped / 1e9:.5f} GHz, corrected {figures['f_ghz']:.5f} GHz")
    assert figures["f_ghz"] == pytest.approx(4.0, rel=1e-9)
    assert figures["started"] == 1 and figures["amp_pp_v"] == 2.0
    with pytest.raises(measure.MeasureError, match="no f_ghz"):
        crossings.osc_figures({"amp_pp_v": 2.0}, step)


def test_every_crossing_differs_from_the_signoff_corners():
    limits = tomllib.loads((ROOT / "signoff/spilc.limits.toml").read_text())
    keys = ("process", "temp", "vdd", "res", "cap", "hbt")
    signoff = {tuple(corner.get(key, "typ") for key in keys) for corner in limits["corner"]}
    for crossing in crossings.CROSSINGS:
        assert tuple(crossing[key] for key in keys) not in signoff, crossing["name"]
        assert crossing["params"]["vdda"] == pytest.approx(crossing["vdd"] * 1.25)
        assert -40 <= crossing["temp"] <= 125


def test_header_names_the_crossing_sections(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    crossing = next(crossing for crossing in crossings.CROSSINGS if crossing["name"] == "slow_fast_passives")
    header = spicerun.header_for(crossing["name"], crossing)
    print(header)
    for text in ("mos_ss", "res_bcs", "cap_bcs", "hbt_wcs", "dio_ss", ".temp 125", ".param vdd=1.14",
                 ".param vdda=1.425"):
        assert text in header


def test_every_judged_figure_is_printed_by_its_deck():
    for bench in crossings.bench_plan():
        deck = "".join((ROOT / "benches" / name).read_text() for name in bench.get("decks", [bench.get("deck")]))
        for name in bench["rows"]:
            if name == "started":
                continue
            if "run" in bench:
                assert name in bench["figures"], (bench["name"], name)
                continue
            assert f"echo {name} = " in deck or f'echo "{name} = ' in deck, (bench["name"], name)
        for miss in bench["misses"]:
            assert miss in deck, (bench["name"], miss)


def test_detector_is_judged_at_every_pin_edge():
    bench = next(bench for bench in crossings.bench_plan() if bench["name"] == "detector")
    print(bench["rows"])
    assert bench["rows"] == {f"offset_pin{edge}_ps": (-5.0, 5.0) for edge in (10, 100, 300, 1000, 2000)}


def test_detector_runs_every_pin_edge_over_the_wide_span(monkeypatch):
    asked = []
    monkeypatch.setattr(crossings.detector, "measure_offsets",
                        lambda setup, edges, span_ps, halvings: asked.append((edges, span_ps, halvings)) or {})
    crossings.detector_offset(None)
    assert asked == [([300, 10, 100, 1000, 2000], crossings.DETECTOR_SPAN_PS, crossings.DETECTOR_HALVINGS)]


def test_bias_range_spans_the_signoff_corners_in_either_order():
    typ = {"ib_div_ua": 100.0, "ib_buf_ua": 101.0}
    slow = {"ib_div_ua": 128.0, "ib_buf_ua": 127.0}
    fast = {"ib_div_ua": 81.0, "ib_buf_ua": 82.0}
    for order in ([typ, slow, fast], [fast, slow, typ]):
        span = crossings.bias_range(order)
        print(span)
        assert span == {"ib_div_ua": (81.0, 128.0), "ib_buf_ua": (82.0, 127.0)}
    rows = crossings.bias_bench(span)["rows"]
    verdicts = {row["figure"]: row["pass"] for row in crossings.judge(rows, {"startup_ok": 1, "ib_div_ua": 153.0,
                                                                             "ib_buf_ua": 127.0})}
    assert verdicts == {"startup_ok": True, "ib_div_ua": False, "ib_buf_ua": True}


def test_bias_range_fails_without_a_signoff_run():
    with pytest.raises(measure.MeasureError, match="no sign-off corner"):
        crossings.bias_range([])
    with pytest.raises(KeyError):
        crossings.bias_range([{"ib_div_ua": 100.0}])


def test_a_figure_without_limits_is_a_reference_not_a_pass():
    rows = crossings.judge(crossings.bias_bench()["rows"], {"startup_ok": 0, "ib_div_ua": 104.7, "ib_buf_ua": 105.0})
    results = [{"crossing": "typ", "bench": "bias", "rows": rows, "miss": None, "cpu_s": 5.0}]
    table = crossings.table_lines(results)
    print("\n".join(table))
    assert "| 0 | at least 1 | miss | 5 |" in table[2]
    assert "| 104.7 | none | reference |" in table[3]
    assert crossings.misses(results) == ["typ, bias: startup_ok = 0, limit at least 1"]


class FakeSetup:
    def __init__(self, name, folder, corner=None):
        self.name = name


def passing_run(bench):
    printed = {name: (low if low is not None else high if high is not None else 100.0)
               for name, (low, high) in bench["rows"].items()}
    return {"rows": crossings.judge(bench["rows"], printed), "miss": None, "cpu_s": 1.0}


def test_a_bench_that_cannot_run_fails_the_script(monkeypatch, tmp_path, capsys):
    def fake_run(setup, bench):
        if bench["name"] == "detector":
            raise measure.MeasureError("ngspice exited with 1")
        return passing_run(bench)

    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(crossings.spicerun, "Setup", FakeSetup)
    monkeypatch.setattr(crossings, "run_bench", fake_run)
    record = tmp_path / "crossings.md"
    monkeypatch.setattr(sys, "argv", ["crossings.py", "--folder", str(tmp_path), "--record", str(record),
                                      "--only", "slow_cold"])
    with pytest.raises(SystemExit) as stop:
        crossings.main()
    assert stop.value.code == 1
    assert "cannot run: slow_cold, detector: ngspice exited with 1" in capsys.readouterr().err
    text = record.read_text()
    assert "## Benches that could not run" in text and "slow_cold, detector" in text


def test_chosen_benches_run_alone_without_the_bias_range(monkeypatch, tmp_path):
    ran = []

    def fake_run(setup, bench):
        ran.append((setup.name, bench["name"]))
        return passing_run(bench)

    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(crossings.spicerun, "Setup", FakeSetup)
    monkeypatch.setattr(crossings, "run_bench", fake_run)
    monkeypatch.setattr(sys, "argv", ["crossings.py", "--folder", str(tmp_path), "--bench", "divider"])
    crossings.main()
    print(ran)
    assert ran == [(crossing["name"], "divider") for crossing in crossings.CROSSINGS]

    print("an unknown bench stops the script")
    monkeypatch.setattr(sys, "argv", ["crossings.py", "--folder", str(tmp_path), "--bench", "dividers"])
    with pytest.raises(SystemExit, match="not dividers"):
        crossings.main()


# div8 from an unused state

def ring(start, count):
    states = [start]
    while len(states) < count:
        states.append(crossings.johnson_next(states[-1]))
    return states


def div8_waves(states, reset_fall=17.3e-9, reset_rise=24.8e-9, vdd=1.2, period=1e-9, step=5e-12):
    """Waves of a div8 that holds states[0] until the first clock edge and takes states[k] after edge k."""
    edges = [k * period + 50e-12 for k in range(1, len(states))]
    time = np.arange(0.0, edges[-1] + period, step)

    # Ramp the clock and the reset through their crossings
    clock_x, clock_y = [0.0], [0.0]
    for edge in edges:
        clock_x += [edge - 17e-12, edge + 17e-12, edge + period / 2 - 17e-12, edge + period / 2 + 17e-12]
        clock_y += [0.0, vdd, vdd, 0.0]
    waves = {"clk": np.interp(time, clock_x, clock_y),
             "rst_n": np.interp(time, [0.0, reset_fall - 15e-12, reset_fall + 15e-12, reset_rise - 15e-12,
                                       reset_rise + 15e-12], [vdd, vdd, 0.0, 0.0, vdd])}

    # Switch each state line 200 ps after its edge, and div 100 ps after s3
    for bit, line in zip((8, 4, 2, 1), crossings.DIV8_LINES):
        levels = [vdd if state & bit else 0.0 for state in states]
        for name, delay in [(line, 200e-12)] + ([("div", 300e-12)] if line == "s3" else []):
            x, y = [0.0], [levels[0]]
            for edge, before, after in zip(edges, levels, levels[1:]):
                x += [edge + delay - 15e-12, edge + delay + 15e-12]
                y += [before, after]
            waves[name] = np.interp(time, x, y)
    return time, waves


def unused_run():
    """The states of a plain ring from 0100 for 17 clocks, reset for 8 and released for 10."""
    return ring(4, 17) + [0] * 8 + ring(8, 10)


def test_johnson_ring_has_a_legal_and_an_unused_cycle_of_eight():
    legal, unused = ring(0, 9), ring(4, 9)
    print(f"legal {legal}, unused {unused}")
    assert legal[:8] == list(crossings.DIV8_LEGAL) and legal[8] == 0
    assert unused == [4, 10, 13, 6, 11, 5, 2, 9, 4]
    assert set(legal) | set(unused) == set(range(16)) and not set(legal) & set(unused)


def test_div8_samples_read_each_clock_and_split_at_the_reset():
    time, waves = div8_waves(unused_run())
    samples = crossings.div8_samples(time, waves, 1.2)
    print(samples)
    assert samples["states"] == unused_run()
    assert samples["before"] == list(range(17))
    assert samples["during"] == list(range(18, 25))
    assert samples["after"] == list(range(25, 35))
    assert samples["held"] is True
    assert samples["div_rises"][:17] == [0, 0, 1, 0, 1, 0, 0, 1, 0, 0, 1, 0, 1, 0, 0, 1, 0]


def test_div8_unused_figures_of_a_plain_ring_meet_every_row():
    figures = crossings.div8_unused_figures(crossings.div8_samples(*div8_waves(unused_run()), 1.2))
    print(figures)
    assert figures == {"held_from_start": 1, "start_state": 4, "clocks_before_reset": 16,
                       "unused_clocks_before_reset": 16, "unused_states_before_reset": 8,
                       "div_rises_per_8_unused": 3, "reset_state": 0, "reset_nonzero_samples": 0,
                       "first_state_after_reset": 8, "clocks_after_reset": 10, "legal_clocks_after_reset": 10,
                       "legal_states_after_reset": 8, "illegal_after_reset": 0, "div_rises_per_8_legal": 1,
                       "undecided_samples": 0}
    assert all(row["pass"] is not False for row in crossings.judge(crossings.DIV8_UNUSED_ROWS, figures))


def test_div8_unused_figures_catch_a_wrong_move_a_missed_reset_and_a_mid_rail_line():
    print("a ring that leaves the unused cycle once and skips a legal state after the reset")
    states = unused_run()
    states[5], states[29] = 12, 3
    figures = crossings.div8_unused_figures(crossings.div8_samples(*div8_waves(states), 1.2))
    print(figures)
    assert figures["unused_clocks_before_reset"] == 14 and figures["unused_states_before_reset"] == 8
    assert figures["legal_clocks_after_reset"] == 8 and figures["illegal_after_reset"] == 2
    assert figures["legal_states_after_reset"] == 7
    failed = {row["figure"] for row in crossings.judge(crossings.DIV8_UNUSED_ROWS, figures) if row["pass"] is False}
    assert failed == {"unused_clocks_before_reset", "legal_states_after_reset", "illegal_after_reset"}

    print("a reset that leaves s1 high")
    states = unused_run()
    states[18:25] = [4] * 7
    figures = crossings.div8_unused_figures(crossings.div8_samples(*div8_waves(states), 1.2))
    assert figures["reset_state"] == 4 and figures["reset_nonzero_samples"] == 7

    print("s2 halfway between the rails after the reset")
    time, waves = div8_waves(unused_run())
    waves["s2"] = np.where(time > 30e-9, 0.6, waves["s2"])
    figures = crossings.div8_unused_figures(crossings.div8_samples(time, waves, 1.2))
    print(figures)
    assert figures["undecided_samples"] == 5 and figures["illegal_after_reset"] == 5


def test_div8_start_state_must_be_held_from_the_first_time_point():
    time, waves = div8_waves(unused_run())
    waves["s1"] = np.where(time < 0.2e-9, 0.0, waves["s1"])
    samples = crossings.div8_samples(time, waves, 1.2)
    assert samples["held"] is False and samples["states"][0] == 4


def test_div8_samples_fail_on_missing_or_garbled_waves():
    time, waves = div8_waves(unused_run())
    print("no div")
    with pytest.raises(measure.MeasureError, match="no div waveform"):
        crossings.div8_samples(time, {name: wave for name, wave in waves.items() if name != "div"}, 1.2)

    print("a reset that is never released")
    held = dict(waves, rst_n=np.where(time > 17.3e-9, 0.0, waves["rst_n"]))
    with pytest.raises(measure.MeasureError, match="rst_n: 0 rise crossings"):
        crossings.div8_samples(time, held, 1.2)

    print("a run cut short after the reset")
    short = time < 30e-9
    with pytest.raises(measure.MeasureError, match="clocks after the reset"):
        crossings.div8_samples(time[short], {name: wave[short] for name, wave in waves.items()}, 1.2)

    print("a clock sample that is not a number")
    garbled = dict(waves, clk=waves["clk"].copy())
    garbled["clk"][100] = np.nan
    with pytest.raises(measure.MeasureError, match="not finite"):
        crossings.div8_samples(time, garbled, 1.2)

    print("a reset released between a clock edge and its sample")
    time, waves = div8_waves(unused_run(), reset_rise=24.3e-9)
    with pytest.raises(measure.MeasureError, match="released between a clock edge"):
        crossings.div8_samples(time, waves, 1.2)


class Div8Setup:
    corner = "typ"
    vdd = 1.2

    def __init__(self, folder):
        self.folder = folder

    def prepare(self, name, deck, params):
        (self.folder / name).mkdir(parents=True, exist_ok=True)
        return self.folder / name


def write_div8_wrdata(path, time, waves):
    names = [f"v({name})" for name in crossings.DIV8_WAVES]
    rows = [" ".join(["time"] + names)]
    rows += [" ".join(f"{value:.6e}" for value in [t] + [waves[name][k] for name in crossings.DIV8_WAVES])
             for k, t in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


def test_div8_unused_reads_the_deck_waves_and_fails_on_a_garbled_file(monkeypatch, tmp_path):
    setup = Div8Setup(tmp_path)
    monkeypatch.setattr(crossings.spicerun, "ngspice", lambda folder, deck: {"div8_unused_points": 1.0})
    path = tmp_path / "div8_unused/div8_unused.txt"
    path.parent.mkdir()
    write_div8_wrdata(path, *div8_waves(unused_run()))
    figures = crossings.div8_unused(setup)
    assert figures["unused_clocks_before_reset"] == 16 and figures["legal_clocks_after_reset"] == 10

    print("a row cut short")
    lines = path.read_text().splitlines()
    lines[2000] = " ".join(lines[2000].split()[:4])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="truncated or garbled"):
        crossings.div8_unused(setup)

    print("no file")
    path.unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        crossings.div8_unused(setup)


def test_signoff_corners_run_chosen_benches_without_a_record(monkeypatch, tmp_path):
    ran = []

    def fake_run(setup, bench):
        ran.append((setup.name, bench["name"]))
        return passing_run(bench)

    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(crossings.spicerun, "Setup", FakeSetup)
    monkeypatch.setattr(crossings, "run_bench", fake_run)
    monkeypatch.setattr(sys, "argv", ["crossings.py", "--folder", str(tmp_path), "--corners", "slow", "fast",
                                      "--bench", "div8_unused"])
    crossings.main()
    print(ran)
    assert ran == [("slow", "div8_unused"), ("fast", "div8_unused")]

    print("an unknown corner and a record stop the script")
    record = str(tmp_path / "record.md")
    for extra in (["--corners", "slower"], ["--corners", "slow", "--record", record], ["--corners"]):
        monkeypatch.setattr(sys, "argv", ["crossings.py", "--folder", str(tmp_path), "--bench", "div8_unused"] + extra)
        with pytest.raises(SystemExit):
            crossings.main()


def test_signoff_corners_come_from_the_limits_file():
    slow, fast = crossings.signoff_corners(["slow", "fast"])
    limits = tomllib.loads((ROOT / "signoff/spilc.limits.toml").read_text())
    table = {corner["name"]: corner for corner in limits["corner"]}
    assert slow == table["slow"] and fast == table["fast"]
