#!/usr/bin/env python3
# spilc blocks at the corner crossings

import argparse
import os
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import detector  # noqa: E402
from model import estimate  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# Crossings of the sign-off corners
CROSSINGS = [
    {"name": "slow_cold", "about": "slow process cold", "process": "ss", "temp": -40, "vdd": 1.14,
     "params": {"vdda": 1.425}, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    {"name": "fast_hot_low", "about": "fast process hot at low supply", "process": "ff", "temp": 125,
     "vdd": 1.14, "params": {"vdda": 1.425}, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "slow_fast_passives", "about": "slow corner with bcs resistors and capacitors", "process": "ss",
     "temp": 125, "vdd": 1.14, "params": {"vdda": 1.425}, "res": "bcs", "cap": "bcs", "hbt": "wcs"},
    {"name": "fast_slow_passives", "about": "fast corner with wcs resistors and capacitors", "process": "ff",
     "temp": -40, "vdd": 1.26, "params": {"vdda": 1.575}, "res": "wcs", "cap": "wcs", "hbt": "bcs"},
]

# Oscillator runs: name, band, fine code, frequency that sets the time step, range row
OSC_RUNS = [("osc_band0", 0, 0, 4.4e9, {"f_ghz": (4.10, None)}),
            ("osc_band63", 63, 63, 3.65e9, {"f_ghz": (None, 3.90)})]
OSC_STEPS_PER_CYCLE = 50
OSC_STOP_S = 20e-9

# The bias currents must stay within the span that they take at the sign-off corners
SIGNOFF_CORNERS = ["typ", "slow", "fast"]
BIAS_CURRENTS = ["ib_div_ua", "ib_buf_ua"]
THIN_OXIDE_V = 1.32

# div8's delays from its clock and the edge at the detector pin, printed beside the divider's verdict
DIVIDER_FIGURES = ["t_div8_clk_to_div_ps", "t_div8_clk_to_state_max_ps", "t_div_rise_ps", "t_div_fall_ps"]

# Bisect the detector over a wider span than its sign-off bench, so that a large offset is read
DETECTOR_SPAN_PS = 100
DETECTOR_HALVINGS = 13

# div8 from an unused state: states as s0*8 + s1*4 + s2*2 + s3, the legal cycle from reset
DIV8_LEGAL = (0, 8, 12, 14, 15, 7, 3, 1)
DIV8_LINES = ["s0", "s1", "s2", "s3"]
DIV8_WAVES = ["clk", "rst_n"] + DIV8_LINES + ["div"]
DIV8_SAMPLE = 0.6
DIV8_RAIL_SHARE = 0.1
DIV8_UNUSED_CLOCKS = 16
DIV8_LEGAL_CLOCKS = 8
DIV8_UNUSED_ROWS = {
    "held_from_start": (1, None),
    "start_state": (None, None),
    "clocks_before_reset": (DIV8_UNUSED_CLOCKS, None),
    "unused_clocks_before_reset": (DIV8_UNUSED_CLOCKS, None),
    "unused_states_before_reset": (8, None),
    "div_rises_per_8_unused": (3, 3),
    "reset_state": (0, 0),
    "reset_nonzero_samples": (None, 0),
    "first_state_after_reset": (8, 8),
    "clocks_after_reset": (DIV8_LEGAL_CLOCKS, None),
    "legal_clocks_after_reset": (DIV8_LEGAL_CLOCKS, None),
    "legal_states_after_reset": (8, None),
    "illegal_after_reset": (None, 0),
    "div_rises_per_8_legal": (1, 1),
    "undecided_samples": (None, 0),
}


def detector_offset(setup):
    """The detector's nominal offset at every reference pin edge, searched over the wider span."""
    return detector.measure_offsets(setup, edges=detector.edges_nominal_first(), span_ps=DETECTOR_SPAN_PS,
                                    halvings=DETECTOR_HALVINGS)


def fine_ac(setup):
    """The least and greatest fine step by .ac over every band, each code composed from its units."""
    pairs = blocks.coupled_pairs(setup.cells)
    jobs = blocks.ac_jobs(pairs)
    runs = spicerun.simulate_many(setup, [(f"fine_ac_{name}", *job) for name, *job in jobs])
    tables, _ = blocks.ac_tables({name: runs[f"fine_ac_{name}"][0] for name, *_ in jobs})
    steps = blocks.step_rows(tables, {})
    return {"fine_ac_min_ppm": float(steps["fine"]["min"][0]), "fine_ac_max_ppm": float(steps["fine"]["max"][0])}


def fine_kick(setup):
    """The sum of each kick pair's change and return, from the blocks bench's kick run."""
    kicks = blocks.kick(setup)
    printed = {}
    for name, (out, back) in blocks.KICK_PAIRS.items():
        total, _ = measure.pair_figures(kicks["offsets"][out], kicks["offsets"][back],
                                        kicks["steps"][out], kicks["steps"][back])
        printed[f"kick_{name}_sum_ps"] = total * 1e12
    return printed


def johnson_next(state):
    """The state that a ring of four takes at the next clock edge: s0 takes the inverse of s3, the rest shift."""
    return (1 - (state & 1)) << 3 | state >> 1


def one_edge(time, wave, level, edge, signal):
    """The time of the single crossing of level on the given edge, or MeasureError."""
    found = measure.crossings(time, wave, level, edge, signal)
    if found.size != 1:
        raise measure.MeasureError(f"{signal}: {found.size} {edge} crossings, exactly one is needed")
    return float(found[0])


def div8_samples(time, waves, vdd):
    """div8's state sampled a clock's DIV8_SAMPLE after each rising edge of clk, and once before the first edge,
    split at the reset. waves holds clk, rst_n, s0 to s3 and div by name. A state is s0*8 + s1*4 + s2*2 + s3,
    or -1 where a line is more than DIV8_RAIL_SHARE of vdd from both rails."""
    missing = [name for name in DIV8_WAVES if name not in waves]
    if missing:
        raise measure.MeasureError(f"div8 unused: no {', '.join(missing)} waveform")
    time = np.asarray(time, dtype=float)
    half = vdd / 2
    margin = DIV8_RAIL_SHARE * vdd

    # Find the clock edges and the reset
    edges = measure.crossings(time, waves["clk"], half, "rise", "clk")
    if edges.size < 2:
        raise measure.MeasureError(f"clk: {edges.size} rising edges, at least 2 are needed")
    period = float(np.median(np.diff(edges)))
    reset_fall = one_edge(time, waves["rst_n"], half, "fall", "rst_n")
    reset_rise = one_edge(time, waves["rst_n"], half, "rise", "rst_n")
    if reset_rise < reset_fall:
        raise measure.MeasureError("rst_n rises before it falls")

    # Sample the state before the first edge and after every edge
    starts = np.concatenate([[edges[0] - period], edges])
    times = starts + DIV8_SAMPLE * period
    keep = (times >= time[0]) & (times <= time[-1])
    if not keep[0]:
        raise measure.MeasureError("div8 unused: the first clock edge comes before the start state can be sampled")
    starts, times = starts[keep], times[keep]
    levels = np.array([np.interp(times, time, waves[line]) for line in DIV8_LINES])
    undecided = np.any((levels > margin) & (levels < vdd - margin), axis=0)
    bits = (levels > half).astype(int)
    states = np.where(undecided, -1, bits[0] * 8 + bits[1] * 4 + bits[2] * 2 + bits[3])

    # Split the samples at the reset
    before = np.nonzero(times < reset_fall)[0]
    during = np.nonzero((starts > reset_fall) & (times < reset_rise))[0]
    after = np.nonzero(starts > reset_rise)[0]
    if before.size < 2 or during.size < 1 or after.size < 1:
        raise measure.MeasureError(f"div8 unused: {before.size} samples before the reset, {during.size} in it "
                                   f"and {after.size} after it, at least 2, 1 and 1 are needed")
    if after[0] != during[-1] + 1:
        raise measure.MeasureError("div8 unused: the reset is released between a clock edge and its sample")
    if after.size < DIV8_LEGAL_CLOCKS:
        raise measure.MeasureError(f"div8 unused: {after.size} clocks after the reset, "
                                   f"at least {DIV8_LEGAL_CLOCKS} are needed")

    # Check that the start state is held from the first time point
    start = time < edges[0]
    held = all(np.all(np.abs(np.asarray(waves[line], dtype=float)[start] - (vdd if bit else 0.0)) < margin)
               for line, bit in zip(DIV8_LINES, bits[:, 0]))

    # Count div's rises up to each sample from the one before
    rises = measure.crossings(time, waves["div"], half, "rise", "div")
    div_rises = np.histogram(rises, bins=np.concatenate([[-np.inf], times]))[0]
    return {"states": [int(state) for state in states], "div_rises": [int(count) for count in div_rises],
            "before": before.tolist(), "during": during.tolist(), "after": after.tolist(), "held": held}


def div8_unused_figures(samples):
    """Figures of div8 from an unused state: its moves in the unused cycle before the reset, the state in the
    reset, its moves in the legal cycle after, and div's rises per 8 clocks in each cycle."""
    states = samples["states"]
    before, during, after = samples["before"], samples["during"], samples["after"]
    unused = set(range(16)) - set(DIV8_LEGAL)

    def moved_on(indices, wanted):
        """Samples whose state is the ring's next after the sample before, in the wanted set."""
        return sum(1 for k in indices if states[k] in wanted and states[k - 1] >= 0
                   and states[k] == johnson_next(states[k - 1]))

    def rises_per_8(first, last):
        """Rises of div after the sample first up to the sample last, per 8 clocks."""
        return 8.0 * sum(samples["div_rises"][first + 1:last + 1]) / (last - first)

    # Count the states and moves of each part
    legal_moves = moved_on(after, DIV8_LEGAL)
    return {
        "held_from_start": float(samples["held"]),
        "start_state": float(states[0]),
        "clocks_before_reset": float(len(before) - 1),
        "unused_clocks_before_reset": float(moved_on(before[1:], unused)),
        "unused_states_before_reset": float(len({states[k] for k in before} & unused)),
        "div_rises_per_8_unused": rises_per_8(before[0], before[-1]),
        "reset_state": float(states[during[-1]]),
        "reset_nonzero_samples": float(sum(1 for k in during if states[k] != 0)),
        "first_state_after_reset": float(states[after[0]]),
        "clocks_after_reset": float(len(after)),
        "legal_clocks_after_reset": float(legal_moves),
        "legal_states_after_reset": float(len({states[k] for k in after} & set(DIV8_LEGAL))),
        "illegal_after_reset": float(len(after) - legal_moves),
        "div_rises_per_8_legal": rises_per_8(during[-1], during[-1] + DIV8_LEGAL_CLOCKS),
        "undecided_samples": float(sum(1 for state in states if state < 0)),
    }


def div8_unused(setup):
    """div8 started in an unused state by .ic, clocked without a reset, reset and clocked again."""
    folder = setup.prepare("div8_unused", "div8_unused.sp", {})
    spicerun.ngspice(folder, "div8_unused.sp")
    time, columns = measure.read_wrdata(folder / "div8_unused.txt", [f"v({name})" for name in DIV8_WAVES],
                                        single_scale=True)
    samples = div8_samples(time, {name: columns[f"v({name})"] for name in DIV8_WAVES}, setup.vdd)

    # Report the states of each part
    for part in ("before", "during", "after"):
        states = " ".join(str(samples["states"][k]) for k in samples[part])
        spicerun.say(f"{setup.corner}: div8 states {part} the reset: {states}")
    return div8_unused_figures(samples)


def osc_rows(range_rows):
    # Start-up must end before the last third, from which the deck takes frequency and amplitude
    rows = {"started": (1, None), "startup_ns": (None, OSC_STOP_S * 1e9 / 3)}
    rows |= range_rows
    rows |= {name: (None, limit) for name, limit in blocks.RATINGS.items()}
    return rows


def bias_bench(bias_range=None):
    """The bias bench, its currents judged against bias_range as name: (min, max) when given."""
    rows = {"startup_ok": (1, None)}
    rows |= bias_range or {name: (None, None) for name in BIAS_CURRENTS}
    return {"name": "bias", "deck": "bias.sp", "params": {}, "rows": rows, "misses": []}


def bias_range(signoff_printed):
    """Least and greatest of each bias current over the sign-off corners' runs."""
    if not signoff_printed:
        raise measure.MeasureError("no sign-off corner's bias run to take the range from")
    return {name: (min(printed[name] for printed in signoff_printed), max(printed[name] for printed in signoff_printed))
            for name in BIAS_CURRENTS}


def bench_plan(bias_limits=None):
    """Every bench of one crossing: name, deck, parameters, judged figures as name: (min, max), and the
    texts with which a deck stops on a block that runs but fails."""
    plan = [bias_bench(bias_limits)]
    for name, coarse, fine, f_guess, range_rows in OSC_RUNS:
        step = 1.0 / (f_guess * OSC_STEPS_PER_CYCLE)
        plan.append({"name": name, "deck": "osc_tran.sp",
                     "params": {"coarse": coarse, "fine": fine, "prop": 0, "tstep": step, "tstop": OSC_STOP_S},
                     "rows": osc_rows(range_rows), "step": step,
                     "misses": ["error: no oscillation in the last third", "error: start-up not found"]})
    plan.append({"name": "fine_ac", "run": fine_ac, "decks": ["band_ac.sp"],
                 "figures": ["fine_ac_min_ppm", "fine_ac_max_ppm"],
                 "rows": {"fine_ac_min_ppm": (90.0, None), "fine_ac_max_ppm": (None, 110.0)}, "misses": []})
    kick_figures = [f"kick_{name}_sum_ps" for name in blocks.KICK_PAIRS]
    plan.append({"name": "fine_kick", "run": fine_kick, "decks": ["osc_kick.sp", "line_driver.sp", "tank_ac.sp"],
                 "figures": kick_figures,
                 "rows": {f"kick_{name}_sum_ps": (-budget, budget) for name, budget in blocks.KICK_BUDGET_PS.items()},
                 "misses": []})
    plan.append({"name": "cml_chain", "deck": "cml_chain.sp", "params": {"fin": 4.0e9, "ampl": 0.45},
                 "rows": {"div_ok": (1, None), "v_lv_max_v": (None, THIN_OXIDE_V)},
                 "misses": ["div_ok = 0"]})
    plan.append({"name": "divider", "deck": "divider.sp", "params": {"fclk": 2.0e9},
                 "rows": {"div_ok": (1, None)} | {name: (None, None) for name in DIVIDER_FIGURES},
                 "misses": ["div_ok = 0"]})
    plan.append({"name": "div8_hold", "deck": "div8_hold.sp", "params": {},
                 "rows": {"hold_ok": (1, None), "t_reset_clk_low_ps": (None, None), "t_reset_clk_high_ps": (None, None)},
                 "misses": ["hold_ok = 0"]})
    plan.append({"name": "div8_unused", "run": div8_unused, "decks": ["div8_unused.sp"],
                 "figures": list(DIV8_UNUSED_ROWS), "rows": DIV8_UNUSED_ROWS, "misses": []})
    path_figures = ["pin_switch_v", "pin_noise_mv", "pin_stage_bandwidth_mhz"] + \
        [f"ref_path_jitter_pin{edge}_ps" for edge in estimate.JITTER_PIN_EDGES_PS]
    plan.append({"name": "ref_noise", "run": reference_noise, "decks": ["ref_noise.sp"], "figures": path_figures,
                 "rows": {name: (None, None) for name in path_figures}, "misses": []})
    plan.append({"name": "detector", "run": detector_offset, "decks": ["detector.sp", "detector_search.sp"],
                 "figures": detector.edge_figures(),
                 "rows": {detector.offset_name(edge): (-5.0, 5.0) for edge in detector.PIN_EDGES_PS},
                 "misses": ["error: early low with div leading by the whole span",
                            "error: early high with div lagging by the whole span",
                            "error: early low after div led by 800 ps",
                            "error: early high after div lagged by 800 ps",
                            "error: early did not change"]})
    return plan


def reference_noise(setup):
    """The reference path's pin noise at its switching point, and the jitter it adds to each slow pin edge."""
    path_noise, printed = estimate.reference_path_noise(setup)
    return printed | {f"ref_path_jitter_pin{edge}_ps": path_noise / estimate.pin_slew(edge, setup.vdd) * 1e12
                      for edge in estimate.JITTER_PIN_EDGES_PS}


def judge(rows, printed):
    """Each figure with its limits and verdict (None for a figure without limits); a missing figure means
    the bench cannot run."""
    missing = [name for name in rows if name not in printed]
    if missing:
        raise measure.MeasureError(f"no {', '.join(missing)} printed")
    results = []
    for name, (low, high) in rows.items():
        value = printed[name]
        passed = None if low is None and high is None else \
            (low is None or value >= low) and (high is None or value <= high)
        results.append({"figure": name, "value": value, "min": low, "max": high, "pass": passed})
    return results


def stopped_miss(log_text, misses):
    """The text with which a deck stopped on a failing block, or None when it stopped for another reason.
    A miss written as "name = number" matches that figure printed in any number format."""
    figures = {}
    for miss in misses:
        if " = " in miss:
            name, value = miss.split(" = ")
            figures[name] = float(value)
    for line in log_text.splitlines():
        text = line.strip().strip('"')
        if text in misses:
            return text
        match = measure.FIGURE_LINE.match(text)
        if match and match.group(1) in figures:
            try:
                value = float(match.group(2).split()[0])
            except (ValueError, IndexError):
                continue
            if value == figures[match.group(1)]:
                return f"{match.group(1)} = {value:g}"
    return None


def osc_figures(printed, step):
    """The oscillator's figures with its frequency corrected for trap and its start judged."""
    if "f_ghz" not in printed:
        raise measure.MeasureError("no f_ghz printed")
    figures = dict(printed)
    figures["f_ghz"] = blocks.trap_corrected(printed["f_ghz"] * 1e9, step) / 1e9
    figures["started"] = 1.0
    return figures


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_bench(setup, bench):
    """One bench at one crossing: its judged rows, a miss text if the deck stopped on one, and CPU-s."""
    before = cpu_seconds()
    try:
        if "run" in bench:
            printed = bench["run"](setup)
        else:
            folder = setup.prepare(bench["name"], bench["deck"], bench["params"])
            printed = spicerun.ngspice(folder, bench["deck"])
    except measure.MeasureError as error:
        logs = sorted(setup.folder.glob(f"{bench['name']}*/ngspice.log")) + sorted(setup.folder.glob(f"{bench['name']}*/ngspice.err"))
        text = "\n".join([str(error)] + [log.read_text(errors="replace") for log in logs])
        miss = stopped_miss(text, bench["misses"])
        if miss is None:
            raise
        return {"rows": [], "miss": miss, "cpu_s": cpu_seconds() - before}
    if "step" in bench:
        printed = osc_figures(printed, bench["step"])
    return {"rows": judge(bench["rows"], printed), "miss": None, "cpu_s": cpu_seconds() - before}


def limit_text(row):
    if row["min"] is None and row["max"] is None:
        return "none"
    if row["min"] is not None and row["max"] is not None:
        return f"{row['min']:.4g} to {row['max']:.4g}"
    if row["min"] is not None:
        return f"at least {row['min']:.4g}"
    return f"at most {row['max']:.4g}"


def table_lines(results):
    """Markdown rows of every result: crossing, bench, figure, value, limit, verdict, CPU-s."""
    lines = ["| Crossing | Bench | Figure | Value | Limit | Verdict | CPU-s |", "|---|---|---|---|---|---|---|"]
    for result in results:
        cpu = f"{result['cpu_s']:.0f}"
        if result["miss"] is not None:
            lines.append(f"| {result['crossing']} | {result['bench']} | stopped | | | miss: {result['miss']} | {cpu} |")
            continue
        for index, row in enumerate(result["rows"]):
            verdict = {True: "pass", False: "miss", None: "reference"}[row["pass"]]
            lines.append(f"| {result['crossing']} | {result['bench']} | {row['figure']} | {row['value']:.4g} | "
                         f"{limit_text(row)} | {verdict} | {cpu if index == 0 else ''} |")
    return lines


def misses(results):
    """One line for every bench that stopped on a failing block and every figure outside its limit."""
    lines = []
    for result in results:
        place = f"{result['crossing']}, {result['bench']}"
        if result["miss"] is not None:
            lines.append(f"{place}: stopped with '{result['miss']}'")
        for row in result["rows"]:
            if row["pass"] is False:
                lines.append(f"{place}: {row['figure']} = {row['value']:.4g}, limit {limit_text(row)}")
    return lines


def crossing_lines():
    lines = ["| Crossing | Process | Temperature | vdd, vdda | Resistors, capacitors, npn |", "|---|---|---|---|---|"]
    for crossing in CROSSINGS:
        lines.append(f"| {crossing['name']} ({crossing['about']}) | {crossing['process']} | {crossing['temp']} C | "
                     f"{crossing['vdd']} V, {crossing['params']['vdda']} V | "
                     f"{crossing['res']}, {crossing['cap']}, {crossing['hbt']} |")
    return lines


def signoff_corners(names):
    """The named sign-off corners, as entries of the limits file's corner table."""
    limits = tomllib.loads((ROOT / "signoff/spilc.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    unknown = [name for name in names if name not in corners]
    if unknown or not names:
        raise SystemExit(f"crossings: the sign-off corners are {', '.join(corners)}, "
                         f"not {', '.join(unknown) or 'none'}")
    return [corners[name] for name in names]


def source_line():
    """What the run simulated: the schematics, and the fine bank's netlist that SPILC_BANK names."""
    bank = os.environ.get("SPILC_BANK")
    if bank:
        return (f"The fine bank is the extracted netlist {bank}; every other block is a schematic simulation "
                "with estimated wire loads.")
    return "Every figure is from a schematic simulation with estimated wire loads."


def record(path, references, results, total_cpu, broken):
    """Write the record of a whole run as markdown, benches that could not run included."""
    missed = misses(results)
    text = ["# Blocks at the corner crossings", "",
            "This file is generated by `make crossings` (scripts/crossings.py) and is overwritten by the next run.",
            source_line(),
            "CPU-s is ngspice's user and system time for the run. The oscillator's frequency is corrected for",
            "trap at 50 steps a cycle.",
            "The bias currents are judged against the span that the bias bench reads at the sign-off corners.", "",
            "## Crossings", ""] + crossing_lines()
    text += ["", "## Bias at the sign-off corners", ""] + table_lines(references)
    text += ["", "## Results", ""] + table_lines(results)
    runs = len(references) + len(results)
    text += ["", f"The {runs} runs took {total_cpu:.0f} CPU-s in all.", "", "## Failures", ""]
    text += [f"- {line}" for line in missed] if missed else ["Every block met its rows at every crossing."]
    if broken:
        text += ["", "## Benches that could not run", ""] + [f"- {line.splitlines()[0]}" for line in broken]
    Path(path).write_text("\n".join(text) + "\n")


def main():
    parser = argparse.ArgumentParser(description="each block's shortest bench at the corner crossings")
    parser.add_argument("--folder", default=str(ROOT / "build/crossings"), help="work folder")
    parser.add_argument("--record", default=None, help="markdown file for the results")
    parser.add_argument("--only", nargs="*", default=None, help="crossings to run, all when not given")
    parser.add_argument("--bench", nargs="*", default=None, help="benches to run, all when not given")
    parser.add_argument("--corners", nargs="*", default=None,
                        help="sign-off corners to run the benches at instead of the crossings, without a record")
    arguments = parser.parse_args()
    if os.environ.get("SIGNOFF_HEADER"):
        raise SystemExit("crossings: runs outside signoff only, with its own corner table")
    if arguments.corners is not None:
        if arguments.only is not None or arguments.record:
            raise SystemExit("crossings: --corners takes neither --only nor --record")
        chosen = signoff_corners(arguments.corners)
    else:
        chosen = [crossing for crossing in CROSSINGS if arguments.only is None or crossing["name"] in arguments.only]
    if not chosen:
        raise SystemExit(f"crossings: none of {arguments.only} is in the table")
    names = [bench["name"] for bench in bench_plan()]
    benches = names if arguments.bench is None else arguments.bench
    unknown = [name for name in benches if name not in names]
    if unknown or not benches:
        raise SystemExit(f"crossings: the benches are {', '.join(names)}, not {', '.join(unknown) or 'none'}")

    # Take the bias range from the sign-off corners, when the bias bench runs
    results, broken, references = [], [], []
    for corner in SIGNOFF_CORNERS if "bias" in benches else []:
        setup = spicerun.Setup(corner, Path(arguments.folder) / corner)
        spicerun.say(f"{corner}: bias, for the range of the bias currents")
        try:
            result = run_bench(setup, bias_bench())
        except measure.MeasureError as error:
            broken.append(f"{corner}, bias: {error}")
            spicerun.say(f"{corner}: bias cannot run: {error}")
            continue
        references.append(result | {"crossing": corner, "bench": "bias"})
    limits = None
    if "bias" in benches:
        try:
            limits = bias_range([{row["figure"]: row["value"] for row in result["rows"]} for result in references])
        except measure.MeasureError as error:
            broken.append(f"bias range: {error}")
        if limits:
            spicerun.say("bias range " + ", ".join(f"{name} {low:.1f} to {high:.1f}"
                                                   for name, (low, high) in limits.items()))

    # Run every chosen bench at every crossing or sign-off corner
    for crossing in chosen if limits or "bias" not in benches else []:
        setup = spicerun.Setup(crossing["name"], Path(arguments.folder) / crossing["name"], corner=crossing)
        for bench in [bench for bench in bench_plan(limits) if bench["name"] in benches]:
            spicerun.say(f"{crossing['name']}: {bench['name']}")
            try:
                result = run_bench(setup, bench)
            except measure.MeasureError as error:
                broken.append(f"{crossing['name']}, {bench['name']}: {error}")
                spicerun.say(f"{crossing['name']}: {bench['name']} cannot run: {error}")
                continue
            results.append(result | {"crossing": crossing["name"], "bench": bench["name"]})
            verdict = "stopped, " + result["miss"] if result["miss"] else \
                ("miss" if any(row["pass"] is False for row in result["rows"]) else "pass")
            spicerun.say(f"{crossing['name']}: {bench['name']} {verdict}, took {result['cpu_s']:.0f} CPU-s")

    # Report
    total_cpu = sum(result["cpu_s"] for result in references + results)
    print("\n".join(table_lines(references + results)))
    for line in misses(results):
        print(f"miss: {line}")
    if arguments.record:
        record(arguments.record, references, results, total_cpu, broken)
    spicerun.say(f"crossings took {total_cpu:.0f} CPU-s in ngspice")
    if broken:
        for line in broken:
            print(f"cannot run: {line}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
