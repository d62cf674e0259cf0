# Tests of the detector bench script

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import detector  # noqa: E402
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases" / "measure"
SETTLED = {"t_early_ps": 343.0, "kickback_div_mv": 3.1, "kickback_sampler_mv": 120.0, "div_edge_ps": 245.0,
           "ref_pin_edge_ps": 34.0, "c_ref_ff": 53.5, "c_div_ff": 53.6, "i_vdd_ua": 38.3, "div_lag_ps": 195.4,
           "restart_ps": 4285.0}
OFFSETS = {30: -1.25, 10: -3.5, 100: 4.5}


def fake_simulate(folder, printed, calls):
    # Write a settled state for each reference edge
    def simulate(setup, name, deck, params, extra=()):
        calls.append(params)
        for case in range(3):
            shutil.copy(CASES / "raw_settled.txt", folder / f"settled{case}.raw")
        return folder, dict(printed)
    return simulate


def fake_search(searches, offsets=OFFSETS):
    def search_offset(setup, case, params, state):
        searches.append((case, params, state))
        return {"offset_ps": offsets[params["ref_edge_ps"]], "offset_resolution_ps": 0.04 + case,
                "offset_trials": 10}
    return search_offset


def read_figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_nominal_run_prints_the_edge_range(monkeypatch, capsys, tmp_path):
    calls, searches = [], []
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setattr(detector, "simulate", fake_simulate(tmp_path, SETTLED, calls))
    monkeypatch.setattr(detector, "search_offset", fake_search(searches))
    detector.detector(None)
    figures = read_figures(capsys.readouterr().out)
    print(f"nominal run printed {sorted(figures)}")
    assert calls[0]["edge_range"] == 1
    assert calls[0]["ref_edge_fast_ps"] < calls[0]["ref_edge_ps"] < calls[0]["ref_edge_slow_ps"]
    assert [params["ref_edge_ps"] for _, params, _ in searches] == [30, 10, 100]
    assert all(params["restart_ps"] == 4285.0 and params["div_lag_ps"] == 195.4 for _, params, _ in searches)
    assert all(params["early_start"] == 0 for _, params, _ in searches)
    assert figures["offset_ps"] == pytest.approx(-1.25)
    assert figures["offset_resolution_ps"] == pytest.approx(0.04)
    assert figures["offset_ref_fast_ps"] == pytest.approx(-3.5)
    assert figures["offset_ref_slow_ps"] == pytest.approx(4.5)
    assert figures["t_early_ps"] == pytest.approx(343.0)


def test_mismatch_sample_skips_the_edge_range(monkeypatch, capsys, tmp_path):
    calls, searches = [], []
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    monkeypatch.setattr(detector, "simulate", fake_simulate(tmp_path, SETTLED, calls))
    monkeypatch.setattr(detector, "search_offset", fake_search(searches))
    detector.detector(None)
    figures = read_figures(capsys.readouterr().out)
    assert calls[0]["edge_range"] == 0
    assert len(searches) == 1
    assert "offset_ref_slow_ps" not in figures
    assert figures["offset_ps"] == pytest.approx(-1.25)


@pytest.mark.parametrize("lost", ["restart_ps", "i_vdd_ua"])
def test_missing_settled_figure_fails(monkeypatch, tmp_path, lost):
    printed = {name: value for name, value in SETTLED.items() if name != lost}
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setattr(detector, "simulate", fake_simulate(tmp_path, printed, []))
    monkeypatch.setattr(detector, "search_offset", fake_search([]))
    with pytest.raises(measure.MeasureError, match=lost):
        detector.detector(None)


class FakeSetup:
    def __init__(self, folder):
        self.folder = folder

    def prepare(self, name, deck, params, extra=()):
        folder = self.folder / name
        folder.mkdir()
        return folder


@pytest.mark.parametrize("lost", ["offset_ps", "offset_resolution_ps"])
def test_search_without_an_offset_fails(monkeypatch, tmp_path, lost):
    found = {name: 1.0 for name in ("offset_ps", "offset_resolution_ps", "offset_trials") if name != lost}
    monkeypatch.setattr(detector, "ngspice", lambda folder, deck: dict(found))
    with pytest.raises(measure.MeasureError, match=lost):
        detector.search_offset(FakeSetup(tmp_path), 0, {}, "* settled state\n")


def test_search_writes_the_settled_state(monkeypatch, tmp_path):
    monkeypatch.setattr(detector, "ngspice", lambda folder, deck: {"offset_ps": -0.5, "offset_resolution_ps": 0.04,
                                                                   "offset_trials": 10})
    found = detector.search_offset(FakeSetup(tmp_path), 2, {}, "* settled state\n.ic v(a)=1\n")
    assert found["offset_ps"] == pytest.approx(-0.5)
    assert (tmp_path / "detector_search2" / "state.spice").read_text().endswith(".ic v(a)=1\n")


def test_settled_state_holds_every_circuit_node():
    state, early_start = detector.settled_state(CASES / "raw_settled.txt", 4285.0)
    print(state)
    lines = state.splitlines()[1:]
    assert lines == [".ic v(early)=1.23456789012345e-07", ".ic v(xdut.x2)=1.1997123456789", ".ic v(vdd)=1.2"]
    assert early_start == 0


@pytest.mark.parametrize("early, level", [(1.19, 1), (0.01, 0), (1.1, 1), (0.11, 0)])
def test_early_level_both_ways(early, level):
    assert detector.early_level({"v(early)": ("voltage", early), "v(vdd)": ("voltage", 1.2)}) == level


@pytest.mark.parametrize("named", [{"v(early)": ("voltage", 0.6), "v(vdd)": ("voltage", 1.2)},
                                   {"v(early)": ("voltage", 1.2)}, {"v(vdd)": ("voltage", 1.2)}])
def test_early_level_unsettled_or_missing_fails(named):
    with pytest.raises(measure.MeasureError, match="early"):
        detector.early_level(named)


@pytest.mark.parametrize("restart_ps", [4284.9, 4285.1])
def test_settled_state_at_another_time_fails(restart_ps):
    with pytest.raises(measure.MeasureError, match="ends at"):
        detector.settled_state(CASES / "raw_settled.txt", restart_ps)


def test_settled_state_without_nodes_fails():
    with pytest.raises(measure.MeasureError, match="no node voltage"):
        detector.initial_conditions({"i(vdd)": ("current", 1e-5), "v(n.x.m#gp)": ("voltage", 0.3)})
