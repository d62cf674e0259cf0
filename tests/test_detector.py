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
CHARACTER = {"t_early_ps": 340.7, "kickback_div_mv": 2.0, "kickback_ref_mv": 0.8, "div_edge_ps": 39.6,
             "ref_det_edge_ps": 39.7, "ref_pin_edge_ps": 300.1, "ref_clk_edge_ps": 74.8, "c_ref_ff": 12.4,
             "c_div_ff": 12.5, "i_vdd_ua": 15.2, "i_ref_buf_ua": 23.1}
OFFSETS = {300: -0.05, 10: -0.02, 100: 0.12, 1000: -0.4, 2000: 0.6}
DELAYS = {300: 376.4, 10: 256.5, 100: 289.2, 1000: 666.8, 2000: 1015.2}
REF_LAGS = {0: 470.0, 1: 256.0, 2: 290.0, 3: 1300.0, 4: 2276.0}


def case_figures(count):
    """The lags and edge times that the deck prints for each settled pin edge."""
    printed = {}
    for case in range(count):
        printed |= {f"ref_lag{case}_ps": REF_LAGS[case], f"div_lag{case}_ps": 164.1, f"restart{case}_ps": 4285.0,
                    f"ref_rise{case}_ps": 4200.0, f"div_zero{case}_ps": 4200.0 + REF_LAGS[case] - 179.1}
    return printed


def fake_simulate(folder, printed, calls):
    # Write a settled state for each pin edge
    def simulate(setup, name, deck, params, extra=()):
        calls.append(params)
        for case in range(5):
            shutil.copy(CASES / "raw_settled.txt", folder / f"settled{case}.raw")
        return folder, dict(printed)
    return simulate


def fake_search(searches, offsets=OFFSETS):
    def search_offset(setup, case, params, state):
        searches.append((case, params, state))
        edge = params["edge_ps"]
        return {"offset_ps": offsets[edge], "offset_resolution_ps": 0.04 + case, "offset_trials": 10,
                "ref_delay_ps": DELAYS[edge], "pin_edge_ps": float(edge)}
    return search_offset


def read_figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_nominal_run_prints_every_pin_edge(monkeypatch, capsys, tmp_path):
    calls, searches = [], []
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setattr(detector, "simulate", fake_simulate(tmp_path, CHARACTER | case_figures(5), calls))
    monkeypatch.setattr(detector, "search_offset", fake_search(searches))
    detector.detector(None)
    figures = read_figures(capsys.readouterr().out)
    print(f"nominal run printed {sorted(figures)}")
    assert calls[0]["characterise"] == 1 and calls[0]["edge_count"] == 5
    assert [calls[0][f"edge{index}_ps"] for index in range(5)] == [300, 10, 100, 1000, 2000]
    assert [params["edge_ps"] for _, params, _ in searches] == [300, 10, 100, 1000, 2000]
    for case, params, _ in searches:
        assert params["restart_ps"] == 4285.0 and params["ref_rise_ps"] == 4200.0
        assert params["t0_ps"] == pytest.approx(4200.0 + REF_LAGS[case])
        assert params["early_start"] == 0
    for edge in detector.PIN_EDGES_PS:
        assert figures[f"offset_pin{edge}_ps"] == pytest.approx(OFFSETS[edge])
        assert figures[f"ref_delay_pin{edge}_ps"] == pytest.approx(DELAYS[edge])
    assert figures["i_ref_buf_ua"] == pytest.approx(23.1)
    assert "offset_ps" not in figures


def test_mismatch_sample_searches_the_nominal_edge_alone(monkeypatch, capsys, tmp_path):
    calls, searches = [], []
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    monkeypatch.setattr(detector, "simulate", fake_simulate(tmp_path, case_figures(1), calls))
    monkeypatch.setattr(detector, "search_offset", fake_search(searches))
    detector.detector(None)
    figures = read_figures(capsys.readouterr().out)
    assert calls[0]["characterise"] == 0 and calls[0]["edge_count"] == 1
    assert [params["edge_ps"] for _, params, _ in searches] == [detector.NOMINAL_EDGE_PS]
    assert sorted(figures) == ["offset_ps", "offset_resolution_ps"]
    assert figures["offset_ps"] == pytest.approx(OFFSETS[300])


@pytest.mark.parametrize("lost", ["restart0_ps", "div_zero3_ps", "i_ref_buf_ua"])
def test_missing_settled_figure_fails(monkeypatch, tmp_path, lost):
    printed = {name: value for name, value in (CHARACTER | case_figures(5)).items() if name != lost}
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setattr(detector, "simulate", fake_simulate(tmp_path, printed, []))
    monkeypatch.setattr(detector, "search_offset", fake_search([]))
    with pytest.raises(measure.MeasureError, match=lost):
        detector.detector(None)


@pytest.mark.parametrize("edges", [[], [300, 10, 100, 1000, 2000, 30]])
def test_edge_count_outside_the_deck_fails(edges):
    with pytest.raises(measure.MeasureError, match="1 to 5 pin edges"):
        detector.measure_offsets(None, edges=edges)


class FakeSetup:
    def __init__(self, folder):
        self.folder = folder

    def prepare(self, name, deck, params, extra=()):
        folder = self.folder / name
        folder.mkdir()
        return folder


SEARCH_FIGURES = ("offset_ps", "offset_resolution_ps", "offset_trials", "ref_delay_ps", "pin_edge_ps")


@pytest.mark.parametrize("lost", ["offset_ps", "offset_resolution_ps", "ref_delay_ps"])
def test_search_without_an_offset_fails(monkeypatch, tmp_path, lost):
    found = {name: 1.0 for name in SEARCH_FIGURES if name != lost}
    monkeypatch.setattr(detector, "ngspice", lambda folder, deck: dict(found))
    with pytest.raises(measure.MeasureError, match=lost):
        detector.search_offset(FakeSetup(tmp_path), 0, {}, "* settled state\n")


def test_search_writes_the_settled_state(monkeypatch, tmp_path):
    monkeypatch.setattr(detector, "ngspice", lambda folder, deck: {"offset_ps": -0.5, "offset_resolution_ps": 0.04,
                                                                   "offset_trials": 10, "ref_delay_ps": 376.4,
                                                                   "pin_edge_ps": 300.1})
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
