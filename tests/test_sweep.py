# Tests of the sweep of every coarse band

import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
import sweep  # noqa: E402
from model import loop  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sweep"

# Stand-in for scripts/bench.py: blocks writes the typ band table for its corner but fails at
# fast, quiet writes a quiet run's record for its corner and coarse but refuses at coarse 48
STUB = f"""#!/usr/bin/env python3
import json, sys
from pathlib import Path
mode, arguments = sys.argv[1], sys.argv[2:]
option = dict(zip(arguments[::2], arguments[1::2]))
folder = Path(option["--folder"])
folder.mkdir(parents=True, exist_ok=True)
print("stub bench:", mode, option, flush=True)
if mode == "blocks":
    if option["--corner"] == "fast":
        print("bench: blocks failed: ngspice exited with 1", file=sys.stderr)
        sys.exit(1)
    record = json.loads(Path({str(CASES / "bands_typ.json")!r}).read_text())
    (folder / "bands.json").write_text(json.dumps(record | {{"corner": option["--corner"]}}))
elif mode == "quiet":
    coarse = int(option["--coarse"])
    if coarse == 48:
        refused = json.loads(Path({str(CASES / "quiet_slow_48_refused.json")!r}).read_text())
        (folder / "quiet.json").write_text(json.dumps(refused | {{"corner": option["--corner"]}}))
        sys.exit(1)
    record = json.loads(Path({str(CASES / "quiet_typ_16.json")!r}).read_text())
    (folder / "quiet.json").write_text(json.dumps(record | {{"corner": option["--corner"], "coarse": coarse}}))
elif mode == "carries":
    low = 88.0 if option["--corner"] == "fast" else 95.0
    steps = [{{"kind": "fine", "code": 8, "direct_ppm": low, "ac_ppm": 95.1}},
             {{"kind": "fine", "code": 16, "direct_ppm": 101.0, "ac_ppm": 100.7}},
             {{"kind": "prop", "code": 32, "direct_ppm": 25.0, "ac_ppm": 25.1}}]
    outside = [{{"band": 7}} | steps[0]] if low < 90 else []
    (folder / "carries.json").write_text(json.dumps({{"corner": option["--corner"], "bands": {{"7": steps}},
                                                      "outside": outside}}))
    sys.exit(1 if outside else 0)
"""


def synthetic(bands=64, lsb=200e-6, prop=50e-6, spread=0.003):
    """Bands that differ only in frequency, 100 ppm a code and a 25 ppm prop step."""
    f_zero = 4.4e9 * (1.0 - spread * np.arange(bands))
    return loop.Bands(f_zero, np.tile(lsb * 2.0 ** np.arange(6), (bands, 1)), np.full(bands, prop),
                      loop.CodeChange(600e-12, 590e-12))


@pytest.fixture
def stub(tmp_path):
    path = tmp_path / "stub_bench.py"
    path.write_text(STUB)
    return [sys.executable, str(path)]


def test_the_scaling_puts_each_band_at_fine_32_on_the_target():
    table, _ = sweep.read_band_table(CASES / "bands_typ.json", "typ")
    for coarse in (0, 17, 63):
        scaled, factor = sweep.centred(table, coarse)
        print(coarse, factor, scaled.frequency(coarse, 32, 0))
        assert scaled.frequency(coarse, 32, 0) == pytest.approx(loop.F_TARGET, rel=1e-12)
        assert scaled.code_change == table.code_change
        assert loop.F_REF / factor == pytest.approx(table.frequency(coarse, 32, 0) / loop.RATIO, rel=1e-12)


def test_the_band_table_is_read_with_its_delays_and_corner():
    table, record = sweep.read_band_table(CASES / "bands_typ.json", "typ")
    assert table.f_zero.size == 64
    assert table.code_change.delay_in == pytest.approx(record["delay_in"])
    with pytest.raises(measure.MeasureError, match="band table of typ, not of slow"):
        sweep.read_band_table(CASES / "bands_typ.json", "slow")


@pytest.mark.parametrize("broken, message", [
    (None, "is missing"), ("{", "bands.json"), ('{"corner": "typ", "f_top": []}', "holds no weights"),
    ('{"corner": "typ", "f_top": [4e9], "weights": [[1e-4], [1, 2]], "prop_weights": [5e-5], "delay_in": 0, '
     '"delay_out": 0}', "bands.json")])
def test_a_broken_band_table_fails(tmp_path, broken, message):
    path = tmp_path / "bands.json"
    if broken is not None:
        path.write_text(broken)
    with pytest.raises(measure.MeasureError, match=message):
        sweep.read_band_table(path, "typ")


def test_the_figures_of_a_synthetic_band_follow_its_gains():
    figures = sweep.band_figures(synthetic(), 10)
    print({key: value for key, value in figures.items() if key != "windows"})
    assert figures["fine_gain_ppm"] == pytest.approx(100.0, rel=0.01)
    assert figures["prop_step_ppm"] == pytest.approx(25.0, rel=0.01)

    # Slews: prop's half step a cycle, and the integral's 4/256 code a cycle
    assert figures["slew_ps"] == pytest.approx(figures["prop_step_ppm"] / 2 * loop.T_REF * 1e6, rel=0.3)
    ramp = loop.STEP["track"] / 256 * figures["fine_gain_ppm"] / (loop.T_REF * 1e6)
    assert figures["frequency_slew_ppm_us"] == pytest.approx(ramp, rel=0.05)

    # Limit cycle, its kicks and its line
    assert 0.2 < figures["limit_cycle_pp_ps"] < 5.0
    assert figures["dj_pp_ps"] > 0
    assert 0 < figures["spur_still_mhz"] < loop.F_REF / 2e6
    assert figures["spur_still_mhz"] == pytest.approx(loop.F_REF / 1e6 / figures["limit_cycle_period"], rel=0.05)
    assert figures["spur_dbc"] < 0
    windows = figures["windows"]
    assert windows["cycles"] == sweep.QUIET_CYCLES
    assert 0 <= windows["sign_changes_min"] <= windows["sign_changes_max"] <= sweep.QUIET_CYCLES - 1
    assert 0 < windows["dj_pp_ps_min"] <= windows["dj_pp_ps_max"]


def test_bands_that_differ_only_in_frequency_give_the_same_figures():
    table = synthetic()
    first, last = sweep.band_figures(table, 0), sweep.band_figures(table, 63)
    for key in ("limit_cycle_pp_ps", "dj_pp_ps", "slew_ps", "frequency_slew_ppm_us", "spur_dbc", "lock_cycles"):
        print(key, first[key], last[key])
        assert first[key] == pytest.approx(last[key], rel=1e-6)
    assert first["f_ref_mhz"] != pytest.approx(last["f_ref_mhz"], rel=1e-3)


def test_a_band_that_fails_to_lock_is_recorded_and_the_sweep_goes_on():
    # Band 1's fine step is 1 ppm a code, which cannot pull 1 ns in within the settling
    table = synthetic(bands=3)
    weights = table.fine_weights.copy()
    weights[1] = 2e-6 * 2.0 ** np.arange(6)
    table = loop.Bands(table.f_zero, weights, table.prop_weight, table.code_change)
    records = sweep.model_sweep(table, "typ", range(3))
    print(records[1])
    assert [record["band"] for record in records] == [0, 1, 2]
    assert "failure" not in records[0] and "failure" not in records[2]
    assert records[1]["failure"] == "MeasureError: no lock within 2000 cycles from fine 32 with div 1 ns late"


def test_a_figure_that_cannot_be_made_is_a_failure(monkeypatch):
    def short(table, coarse):
        raise measure.MeasureError("the 100 ps step held the detector saturated for 3 cycles")
    monkeypatch.setattr(sweep, "slew", short)
    records = sweep.model_sweep(synthetic(bands=2), "slow", range(2))
    assert all(record["failure"].endswith("saturated for 3 cycles") for record in records)


def test_windows_count_sign_changes_and_line_fit_jitter():
    decisions = np.array([0, 1] * 10)
    output = np.arange(21) * 1e-12 + np.where(np.arange(21) % 2, 0.5e-12, -0.5e-12)
    windows = sweep.window_figures(output, decisions, 10)
    print(windows)
    assert windows["sign_changes_min"] == windows["sign_changes_max"] == 9
    assert windows["dj_pp_ps_max"] == pytest.approx(1.0, rel=0.15)
    with pytest.raises(measure.MeasureError, match="fewer than a window"):
        sweep.window_figures(output[:5], decisions[:4], 10)


def test_a_quiet_run_record_is_read():
    figures = sweep.read_quiet(CASES / "quiet_typ_16.json", "typ", 16)
    print(figures)
    assert figures["cycles"] == 10
    assert figures["sign_changes"] == 5
    assert figures["dj_pp_ps"] == 1.07
    assert len(figures["fine"]) == 11


def test_a_refused_or_wrong_quiet_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="refused its figures: the quiet run held no sign change"):
        sweep.read_quiet(CASES / "quiet_slow_48_refused.json", "slow", 48)
    with pytest.raises(measure.MeasureError, match="not of typ coarse 0"):
        sweep.read_quiet(CASES / "quiet_typ_16.json", "typ", 0)
    record = json.loads((CASES / "quiet_typ_16.json").read_text())
    del record["dj_pp_ps"]
    (tmp_path / "quiet.json").write_text(json.dumps(record))
    with pytest.raises(measure.MeasureError, match="holds no dj_pp_ps"):
        sweep.read_quiet(tmp_path / "quiet.json", "typ", 16)
    with pytest.raises(measure.MeasureError, match="is missing"):
        sweep.read_quiet(tmp_path / "none.json", "typ", 16)
    record = json.loads((CASES / "quiet_typ_16.json").read_text())
    for key in ("errors_ps", "decisions"):
        del record[key]
    (tmp_path / "quiet.json").write_text(json.dumps(record))
    with pytest.raises(measure.MeasureError, match="holds no per-cycle phase errors"):
        sweep.read_quiet(tmp_path / "quiet.json", "typ", 16)


def test_quiet_runs_call_the_bench_and_record_each_failure(tmp_path, stub):
    runs = sweep.quiet_runs(["typ"], (16, 48), tmp_path / "sweep", tmp_path / "bank.spice", 2, bench=stub)
    print(runs)
    assert [run["coarse"] for run in runs] == [16, 48]
    assert "failure" not in runs[0] and runs[0]["dj_pp_ps"] == 1.07
    assert (tmp_path / "sweep" / "typ" / "quiet16" / "quiet.json").is_file()
    assert "refused its figures" in runs[1]["failure"] and "exit 1" in runs[1]["failure"]
    log = (tmp_path / "sweep" / "typ" / "quiet16.log").read_text()
    assert "'--coarse': '16'" in log and "'--corner': 'typ'" in log


def test_the_whole_sweep_records_every_failure_and_writes_its_records(tmp_path, stub):
    result = sweep.sweep(["typ", "fast"], [0, 16, 48], (16, 48), tmp_path / "sweep", tmp_path / "runs",
                         tmp_path / "bank.spice", 2, command="python3 scripts/sweep.py", bench=stub)
    found = {(entry["stage"], entry["corner"], entry["band"]) for entry in result["failures"]}
    print(result["failures"])
    assert found == {("blocks", "fast", None), ("quiet", "typ", 48), ("quiet", "fast", 48),
                     ("comparison", "fast", 16), ("carries", "fast", 7)}
    assert [record["band"] for record in result["model"]["typ"]] == [0, 16, 48]
    comparison, = result["comparison"]
    assert (comparison["corner"], comparison["coarse"], comparison["windows"]["cycles"]) == ("typ", 16, 10)

    # Records
    text = (tmp_path / "runs" / "sweep.md").read_text()
    assert text.splitlines()[2].startswith("This file is generated by `scripts/sweep.py`")
    assert "| blocks | fast |  | the blocks bench exited with 1" in text
    assert "| typ | 7 | 95.00, 7 to 8 | 101.00, 15 to 16 | 25.00 to 25.00 | +0.300, fine 16 |" in text
    assert "| carries | fast | 7 | direct fine step at code 8 reads 88.00 ppm, outside its row |" in text

    # Take the quiet runs from the run above, and run the rest again
    again = sweep.sweep(["typ"], [16], (16,), tmp_path / "sweep", tmp_path / "again", tmp_path / "bank.spice", 2,
                        bench=stub, reuse_transistors=True, carries=False)
    entry, = again["transistors"]
    assert entry["run"] is False and entry["cpu_s"] == 0.0 and "earlier_cpu_s" in entry
    assert "not run, figures of an earlier run" in (tmp_path / "again" / "sweep.md").read_text()
    recorded = json.loads((tmp_path / "runs" / "sweep.json").read_text())
    assert recorded["model"]["typ"][1]["band"] == 16 and "trace" not in recorded["model"]["typ"][1]
    picture = tmp_path / "runs" / "sweep.png"
    assert picture.read_bytes()[:4] == b"\x89PNG" and picture.stat().st_size < 60_000


def fake_result():
    def band(corner, number, dj):
        return {"corner": corner, "band": number, "f_ref_mhz": 125.0 + number, "fine_gain_ppm": 100.0 + number,
                "prop_step_ppm": 25.0, "lock_cycles": 560, "slew_ps": 0.1, "frequency_slew_ppm_us": 200.0,
                "limit_cycle_pp_ps": 0.9, "limit_cycle_period": 8.0, "dj_pp_ps": dj, "dj_period": 8.6,
                "spur_dbc": -45.5, "spur_mhz": 14.5}
    windows = {"cycles": 10, "sign_changes_min": 1, "sign_changes_max": 3, "dj_pp_ps_min": 0.4, "dj_pp_ps_max": 1.1}
    return {"command": "python3 scripts/sweep.py --corners typ slow", "transistor_bands": [0],
            "cpu_s": {"model": {"typ": 1.0, "slow": 1.0}},
            "blocks": [{"corner": "typ", "run": True, "cpu_s": 500.0, "folder": "build/sweep/typ/blocks",
                        "delay_in_ps": 613.7, "delay_out_ps": 601.9, "table": None},
                       {"corner": "slow", "run": False, "cpu_s": 0.0, "folder": "build/sweep/slow/blocks",
                        "delay_in_ps": 840.0, "delay_out_ps": 796.0, "table": None}],
            "model": {"typ": [band("typ", 0, 1.05), {"corner": "typ", "band": 1, "failure": "MeasureError: no lock"}],
                      "slow": [band("slow", 0, 1.31), band("slow", 1, 0.98)]},
            "transistors": [{"corner": "typ", "coarse": 0, "cpu_s": 1500.0, "dj_pp_ps": 1.62, "power_mw": 9.8,
                             "count_errors": 0, "sign_changes": 4, "ref_spur_dbc": -80.1},
                            {"corner": "slow", "coarse": 0, "cpu_s": 90.0, "failure": "refused: no sign change"}],
            "comparison": [{"corner": "typ", "coarse": 0, "windows": windows, "dj_pp_ps": 1.62, "model_dj_pp_ps": 1.05,
                            "dj_outside_ps": 0.52,
                            "sign_changes": 4, "sign_changes_outside": 1, "transistor_period": 4.5,
                            "model_period": 8.6, "f_ref_ppm": 12.0, "ref_spur_dbc": -80.1, "model_spur_dbc": -45.5,
                            "differs": True}]}


def test_the_record_of_a_fake_result_holds_every_table():
    text = sweep.markdown(fake_result())
    print(text)
    lines = text.splitlines()
    assert lines[0] == "# Sweep of every coarse band at every corner"
    assert "generated by `scripts/sweep.py`" in lines[2]
    assert "| blocks bench | slow | not run, band table of an earlier run in `build/sweep/slow/blocks` | 0 |" in text
    assert "| Deterministic jitter (ps pp) | 0.980 | slow, band 1 | 1.310 | slow, band 0 |" in text
    assert "| Fine step (ppm) | 100.00 | typ, band 0 | 101.00 | slow, band 1 |" in text
    assert "| 1 | failed: MeasureError: no lock |" in text
    assert "| typ | 0 | 10 | 1.620 | 0.400 to 1.100 | 1.050 | +0.520 | 4 | 1 to 3 | +1 |" in text
    assert "- typ, coarse 0: deterministic jitter +0.520 ps outside the model's range and +1 sign changes" in text
    assert "| model | typ | 1 | MeasureError: no lock |" in text
    assert "| quiet | slow | 0 | refused: no sign change |" in text


def test_the_command_runs_the_model_alone_on_earlier_band_tables_and_fails_on_a_broken_one(tmp_path):
    folder = tmp_path / "sweep"
    (folder / "typ" / "blocks").mkdir(parents=True)
    (folder / "typ" / "blocks" / "bands.json").write_text((CASES / "bands_typ.json").read_text())
    (folder / "slow" / "blocks").mkdir(parents=True)
    (folder / "slow" / "blocks" / "bands.json").write_text('{"corner": "slow"}')
    bank = tmp_path / "bank.spice"
    bank.write_text("* bank\n")
    command = [sys.executable, str(ROOT / "scripts" / "sweep.py"), "--corners", "typ", "--bands", "0", "63",
               "--no-transistors", "--no-carries", "--reuse-blocks", "--folder", str(folder),
               "--record", str(tmp_path / "runs"),
               "--bank", str(bank)]
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    recorded = json.loads((tmp_path / "runs" / "sweep.json").read_text())
    assert [record["band"] for record in recorded["model"]["typ"]] == [0, 63]
    assert recorded["transistor_bands"] == []
    assert "not run (`--no-transistors`)" in (tmp_path / "runs" / "sweep.md").read_text()

    command[command.index("typ")] = "slow"
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert "holds no f_top" in (tmp_path / "runs" / "sweep.md").read_text()


def test_count_errors_of_a_quiet_run_are_a_failure_beside_its_comparison():
    result = fake_result()
    result["transistors"][0]["count_errors"] = 2
    found = sweep.failures(result)
    print(found)
    assert {"stage": "quiet", "corner": "typ", "band": 0, "reason": "2 count errors in the quiet run"} in found
    assert "| quiet | typ | 0 | 2 count errors in the quiet run |" in sweep.markdown(result)


def test_a_reused_band_table_keeps_its_bench_failure(tmp_path):
    work = tmp_path / "sweep" / "typ" / "blocks"
    work.mkdir(parents=True)
    (work / "bands.json").write_text((CASES / "bands_typ.json").read_text())
    (work.parent / "blocks_run.json").write_text('{"command": "bench", "returncode": 1, "cpu_s": 480.0}')
    entry, = sweep.blocks_runs(["typ"], tmp_path / "sweep", tmp_path / "bank.spice", 1, reuse=True,
                               bench=["false"])
    print(entry)
    assert not entry["run"] and entry["earlier_cpu_s"] == 480.0
    assert entry["bench_failure"] == "the earlier blocks bench exited with 1"
    assert entry["table"].f_zero.size == 64
