# spilc detector bench

import os
import re

from measure import MeasureError, read_raw_last
from spicerun import figure, ngspice, say, simulate

SPAN_PS = 20
HALVINGS = 10
NOMINAL_EDGE_PS = 300
PIN_EDGES_PS = [10, 100, 300, 1000, 2000]
CIRCUIT = "benches/detector_circuit.sp"
CHARACTER_FIGURES = ["t_early_ps", "kickback_div_mv", "kickback_ref_mv", "div_edge_ps", "ref_det_edge_ps",
                     "ref_pin_edge_ps", "ref_clk_edge_ps", "c_ref_ff", "c_div_ff", "i_vdd_ua", "i_ref_buf_ua"]
SAMPLE_FIGURES = ["offset_ps", "offset_resolution_ps"]
CASE_FIGURES = ["ref_lag", "div_lag", "restart", "ref_rise", "div_zero"]
NODE_VOLTAGE = re.compile(r"v\(([^()#\s]+)\)")


def offset_name(edge_ps):
    return f"offset_pin{edge_ps}_ps"


def delay_name(edge_ps):
    return f"ref_delay_pin{edge_ps}_ps"


def edges_nominal_first():
    """Every pin edge, the nominal one first, as the deck characterises its first edge."""
    return [NOMINAL_EDGE_PS] + [edge for edge in PIN_EDGES_PS if edge != NOMINAL_EDGE_PS]


def edge_figures():
    """The nominal run's figures of every pin edge, offsets first."""
    return [offset_name(edge) for edge in PIN_EDGES_PS] + [delay_name(edge) for edge in PIN_EDGES_PS]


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
    """Offset, resolution and reference path delay at one pin edge, every trial from the settled state."""
    folder = setup.prepare(f"detector_search{case}", "detector_search.sp", params, extra=[CIRCUIT])
    (folder / "state.spice").write_text(state)
    found = ngspice(folder, "detector_search.sp")
    missing = [name for name in ("offset_ps", "offset_resolution_ps", "offset_trials", "ref_delay_ps", "pin_edge_ps")
               if name not in found]
    if missing:
        raise MeasureError(f"the detector search at edge {case} printed no {', '.join(missing)}")
    return found


def case_timing(printed, case):
    """The settling run's lags and edge times of one pin edge; a missing one means the deck failed."""
    names = [f"{name}{case}_ps" for name in CASE_FIGURES]
    missing = [name for name in names if name not in printed]
    if missing:
        raise MeasureError(f"the detector deck printed no {', '.join(missing)}")
    timing = {name: printed[f"{name}{case}_ps"] for name in CASE_FIGURES}
    timing["t0"] = timing["ref_rise"] + timing["ref_lag"]
    return timing


def measure_offsets(setup, edges=(NOMINAL_EDGE_PS,), span_ps=SPAN_PS, halvings=HALVINGS, characterise=False):
    """The offset and reference path delay at each pin edge, the first edge's characterisation when asked."""
    edges = list(edges)
    if not 1 <= len(edges) <= 5:
        raise MeasureError(f"the detector deck settles for 1 to 5 pin edges, not {len(edges)}")
    say(f"detector offset by bisection over +-{span_ps} ps, {halvings} halvings, pin edges "
        + ", ".join(f"{edge} ps" for edge in edges))

    # Read the lags, characterise and settle for every edge in one deck
    params = {"span_ps": span_ps, "edge_count": len(edges), "characterise": int(characterise)}
    params |= {f"edge{index}_ps": edges[index] if index < len(edges) else edges[0] for index in range(5)}
    folder, printed = simulate(setup, "detector", "detector.sp", params, extra=[CIRCUIT])
    if characterise:
        missing = [name for name in CHARACTER_FIGURES if name not in printed]
        if missing:
            raise MeasureError(f"the detector deck printed no {', '.join(missing)}")

    # Search each edge from its settled state
    results = {name: printed[name] for name in CHARACTER_FIGURES} if characterise else {}
    for case, edge in enumerate(edges):
        timing = case_timing(printed, case)
        state, early_start = settled_state(folder / f"settled{case}.raw", timing["restart"])
        found = search_offset(setup, case, {"span_ps": span_ps, "halvings": halvings, "edge_ps": edge,
                                            "restart_ps": timing["restart"], "ref_rise_ps": timing["ref_rise"],
                                            "div_zero_ps": timing["div_zero"], "t0_ps": timing["t0"],
                                            "early_start": early_start}, state)
        say(f"pin edge {edge} ps (10 to 90 % at the pin {found['pin_edge_ps']:.1f} ps): offset "
            f"{found['offset_ps']:.4f} ps in {found['offset_trials']:.0f} trials, reference path delay "
            f"{found['ref_delay_ps']:.1f} ps")
        results[offset_name(edge)] = found["offset_ps"]
        results[delay_name(edge)] = found["ref_delay_ps"]
        if case == 0:
            results["offset_ps"] = found["offset_ps"]
            results["offset_resolution_ps"] = found["offset_resolution_ps"]
    return results


def detector(setup):
    # A mismatch sample searches the nominal edge alone; the nominal run every pin edge and the characterisation.
    if os.environ.get("SIGNOFF_SEED"):
        results = measure_offsets(setup)
        names = SAMPLE_FIGURES
    else:
        results = measure_offsets(setup, edges=edges_nominal_first(), characterise=True)
        names = CHARACTER_FIGURES + edge_figures()

    # Print in the bench's order
    for name in names:
        figure(name, results[name])
