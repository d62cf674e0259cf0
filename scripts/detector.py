# spilc detector bench

import os

from measure import MeasureError
from spicerun import figure, say, simulate

SPAN_PS = 20
HALVINGS = 10
REF_EDGE_PS = 30
REF_EDGE_FAST_PS = 10
REF_EDGE_SLOW_PS = 100
FIGURES = ["offset_ps", "offset_resolution_ps", "t_early_ps", "kickback_div_mv", "kickback_sampler_mv",
           "div_edge_ps", "ref_pin_edge_ps", "c_ref_ff", "c_div_ff", "i_vdd_ua"]
EDGE_FIGURES = ["offset_ref_fast_ps", "offset_ref_slow_ps"]


def detector(setup):
    # Bisect at the fast and slow reference edges only outside mismatch samples, which would triple the run.
    edge_range = not os.environ.get("SIGNOFF_SEED")
    edges = f", and at {REF_EDGE_FAST_PS} and {REF_EDGE_SLOW_PS} ps" if edge_range else ""
    say(f"detector offset by bisection over +-{SPAN_PS} ps, {HALVINGS} halvings, reference edge {REF_EDGE_PS} ps{edges}")
    params = {"span_ps": SPAN_PS, "halvings": HALVINGS, "ref_edge_ps": REF_EDGE_PS,
              "ref_edge_fast_ps": REF_EDGE_FAST_PS, "ref_edge_slow_ps": REF_EDGE_SLOW_PS, "edge_range": int(edge_range)}
    _, printed = simulate(setup, "detector", "detector.sp", params)
    names = FIGURES + EDGE_FIGURES * edge_range
    missing = [name for name in names if name not in printed]
    if missing:
        raise MeasureError(f"the detector deck printed no {', '.join(missing)}")
    for name in names:
        figure(name, printed[name])
