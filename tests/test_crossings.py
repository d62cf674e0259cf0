# Tests of the crossings script

import math
import sys
import tomllib
from pathlib import Path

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
