# Tests of the detector bench script

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import detector  # noqa: E402
import measure  # noqa: E402

PRINTED = {"offset_ps": -1.25, "offset_resolution_ps": 0.04, "t_early_ps": 343.0, "kickback_div_mv": 3.1,
           "kickback_sampler_mv": 120.0, "div_edge_ps": 245.0, "ref_pin_edge_ps": 34.0, "c_ref_ff": 53.5,
           "c_div_ff": 53.6, "i_vdd_ua": 38.3, "offset_ref_fast_ps": -3.5, "offset_ref_slow_ps": 4.5}


def fake_simulate(printed, calls):
    def simulate(setup, name, deck, params):
        calls.append(params)
        return None, dict(printed)
    return simulate


def read_figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_nominal_run_prints_the_edge_range(monkeypatch, capsys):
    calls = []
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setattr(detector, "simulate", fake_simulate(PRINTED, calls))
    detector.detector(None)
    figures = read_figures(capsys.readouterr().out)
    print(f"nominal run printed {sorted(figures)}")
    assert calls[0]["edge_range"] == 1
    assert calls[0]["ref_edge_fast_ps"] < calls[0]["ref_edge_ps"] < calls[0]["ref_edge_slow_ps"]
    assert figures["offset_ps"] == pytest.approx(-1.25)
    assert figures["offset_ref_fast_ps"] == pytest.approx(-3.5)
    assert figures["offset_ref_slow_ps"] == pytest.approx(4.5)


def test_mismatch_sample_skips_the_edge_range(monkeypatch, capsys):
    calls = []
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    monkeypatch.setattr(detector, "simulate", fake_simulate(PRINTED, calls))
    detector.detector(None)
    figures = read_figures(capsys.readouterr().out)
    assert calls[0]["edge_range"] == 0
    assert "offset_ref_slow_ps" not in figures
    assert figures["offset_ps"] == pytest.approx(-1.25)


@pytest.mark.parametrize("lost", ["offset_ps", "offset_ref_slow_ps"])
def test_missing_figure_fails(monkeypatch, lost):
    printed = {name: value for name, value in PRINTED.items() if name != lost}
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setattr(detector, "simulate", fake_simulate(printed, []))
    with pytest.raises(measure.MeasureError, match=lost):
        detector.detector(None)
