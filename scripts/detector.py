# spilc detector bench

import os
import re

from measure import MeasureError, read_raw_last
from spicerun import figure, ngspice, say, simulate

SPAN_PS = 20
HALVINGS = 10
REF_EDGE_PS = 30
REF_EDGE_FAST_PS = 10
REF_EDGE_SLOW_PS = 100
CIRCUIT = "benches/detector_circuit.sp"
FIGURES = ["offset_ps", "offset_resolution_ps", "t_early_ps", "kickback_div_mv", "kickback_sampler_mv",
           "div_edge_ps", "ref_pin_edge_ps", "c_ref_ff", "c_div_ff", "i_vdd_ua"]
EDGE_FIGURES = ["offset_ref_fast_ps", "offset_ref_slow_ps"]
SETTLED_FIGURES = ["t_early_ps", "kickback_div_mv", "kickback_sampler_mv", "div_edge_ps", "ref_pin_edge_ps",
                   "c_ref_ff", "c_div_ff", "i_vdd_ua", "div_lag_ps", "restart_ps"]
NODE_VOLTAGE = re.compile(r"v\(([^()#\s]+)\)")


def initial_conditions(named):
    """.ic lines that hold every circuit node at its settled voltage; device-internal nodes are left to the solver."""
    lines = [f".ic v({match.group(1)})={value:.15g}" for name, (kind, value) in named.items()
             if kind == "voltage" and (match := NODE_VOLTAGE.fullmatch(name))]
    if not lines:
        raise MeasureError("the settled state holds no node voltage")
    return "* settled state\n" + "\n".join(lines) + "\n"


def early_level(named):
    """1 when early is high, 0 when low; an early between 10 and 90 % of vdd has not settled."""
    if "v(early)" not in named or "v(vdd)" not in named:
        raise MeasureError("the settled state holds no early or no vdd")
    fraction = named["v(early)"][1] / named["v(vdd)"][1]
    if 0.1 < fraction < 0.9:
        raise MeasureError(f"early has not settled, at {fraction:.0%} of vdd")
    return int(fraction >= 0.9)


def settled_state(path, restart_ps):
    """The .ic lines of the settled state and whether early is high in it."""
    time, named = read_raw_last(path)
    if abs(time * 1e12 - restart_ps) > 1e-3:
        raise MeasureError(f"{path}: the settled run ends at {time * 1e12:.4f} ps, not at {restart_ps:.4f} ps")
    return initial_conditions(named), early_level(named)


def search_offset(setup, case, params, state):
    """Offset and resolution at one reference edge, every trial from the settled state."""
    folder = setup.prepare(f"detector_search{case}", "detector_search.sp", params, extra=[CIRCUIT])
    (folder / "state.spice").write_text(state)
    found = ngspice(folder, "detector_search.sp")
    missing = [name for name in ("offset_ps", "offset_resolution_ps", "offset_trials") if name not in found]
    if missing:
        raise MeasureError(f"the detector search at edge {case} printed no {', '.join(missing)}")
    return found


def measure_offsets(setup, span_ps=SPAN_PS, halvings=HALVINGS, edge_range=True):
    """Every figure of the detector: delay, kickback, load, and the offset at each reference edge."""
    edges = f", and at {REF_EDGE_FAST_PS} and {REF_EDGE_SLOW_PS} ps" if edge_range else ""
    say(f"detector offset by bisection over +-{span_ps} ps, {halvings} halvings, reference edge {REF_EDGE_PS} ps{edges}")

    # Measure delay, kickback and load, and settle after the falling pin edges
    params = {"span_ps": span_ps, "ref_edge_ps": REF_EDGE_PS, "ref_edge_fast_ps": REF_EDGE_FAST_PS,
              "ref_edge_slow_ps": REF_EDGE_SLOW_PS, "edge_range": int(edge_range)}
    folder, printed = simulate(setup, "detector", "detector.sp", params, extra=[CIRCUIT])
    missing = [name for name in SETTLED_FIGURES if name not in printed]
    if missing:
        raise MeasureError(f"the detector deck printed no {', '.join(missing)}")

    # Search each reference edge from its settled state
    searches = [("offset_ps", REF_EDGE_PS)]
    if edge_range:
        searches += [("offset_ref_fast_ps", REF_EDGE_FAST_PS), ("offset_ref_slow_ps", REF_EDGE_SLOW_PS)]
    offsets = {}
    for case, (name, edge) in enumerate(searches):
        state, early_start = settled_state(folder / f"settled{case}.raw", printed["restart_ps"])
        found = search_offset(setup, case, {"span_ps": span_ps, "halvings": halvings, "ref_edge_ps": edge,
                                            "div_lag_ps": printed["div_lag_ps"], "restart_ps": printed["restart_ps"],
                                            "early_start": early_start}, state)
        say(f"reference edge {edge} ps: offset {found['offset_ps']:.4f} ps in {found['offset_trials']:.0f} trials")
        offsets[name] = found["offset_ps"]
        if case == 0:
            offsets["offset_resolution_ps"] = found["offset_resolution_ps"]
    return printed | offsets


def detector(setup):
    # Bisect at the fast and slow reference edges only outside mismatch samples, which would triple the run.
    edge_range = not os.environ.get("SIGNOFF_SEED")
    results = measure_offsets(setup, edge_range=edge_range)

    # Print in the bench's order
    for name in FIGURES + EDGE_FIGURES * edge_range:
        figure(name, results[name])
