# spilc bench measurements

import math
import re
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp, trapezoid
from scipy.optimize import brentq


class MeasureError(Exception):
    pass


# ngspice log patterns
FIGURE_LINE = re.compile(r"^([A-Za-z_][\w.]*)\s*=\s*(.*)$")
ERROR_START = re.compile(r"^(error|fatal)\b", re.IGNORECASE)
ERROR_TEXTS = (
    "timestep too small",
    "simulation(s) aborted",
    "no such vector",
    "is not available or has zero length",
)
MEAS_FAILED = re.compile(r"^\.?meas\b.*\bfailed", re.IGNORECASE)
COSIM_REVERSAL = re.compile(r"^Error: time reversal \(([-+\d.eE]+)->([-+\d.eE]+)\) in Icarus Shim VPI!$")
NGSPICE_REPORTS = {"Stack"}

# bb_filter acquire gains
ACQUIRE_GAINS = {"proportional": 8, "integral": 1 / 8}
FINE_CODE_MAX = 63


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, names, single_scale=None):
    path = Path(path)
    names = list(names)
    if not names:
        raise MeasureError(f"read_wrdata: no signal names given for {path}")
    if not path.is_file():
        raise MeasureError(f"wrdata file {path} is missing")

    # Split rows, keep line numbers
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        tokens = line.split()
        if tokens:
            rows.append((number, tokens))
    if not rows:
        raise MeasureError(f"wrdata file {path} is empty")

    # Separate the wr_vecnames header
    header = None
    if not _is_number(rows[0][1][0]):
        header_line, header = rows.pop(0)
    if not rows:
        raise MeasureError(f"wrdata file {path} has a header but no data rows")

    # Detect the layout
    pair_columns = 2 * len(names)
    single_columns = len(names) + 1
    found_columns = len(rows[0][1])
    if single_scale is None:
        if found_columns == pair_columns:
            single_scale = False
        elif found_columns == single_columns:
            single_scale = True
        else:
            raise MeasureError(
                f"wrdata file {path} has {found_columns} columns on line {rows[0][0]}, "
                f"expected {pair_columns} (x y pairs) or {single_columns} (wr_singlescale) "
                f"for {len(names)} signals {names}"
            )
    columns = single_columns if single_scale else pair_columns

    # Check the header against the names
    if header is not None:
        header_names = header[1:] if single_scale else header[1::2]
        matching = [h.lower() for h in header_names] == [n.lower() for n in names]
        if len(header) != columns or not matching:
            raise MeasureError(
                f"wrdata file {path} line {header_line}: header {header} does not match "
                f"signals {names}"
            )

    # Parse the numbers
    data = np.empty((len(rows), columns))
    for index, (number, tokens) in enumerate(rows):
        if len(tokens) != columns:
            raise MeasureError(
                f"wrdata file {path} line {number}: {len(tokens)} columns, expected {columns} "
                f"(truncated or garbled row)"
            )
        try:
            data[index] = [float(token) for token in tokens]
        except ValueError:
            raise MeasureError(
                f"wrdata file {path} line {number}: not a number in '{' '.join(tokens)[:80]}'"
            ) from None

    # Reject x y pairs read as one scale
    if single_scale and len(names) > 1 and columns % 2 == 0:
        scales = data[:, ::2]
        if np.all(scales == scales[:, :1]):
            raise MeasureError(
                f"wrdata file {path} holds x y pairs of {columns // 2} signals, "
                f"not one scale and {len(names)} signals {names}"
            )

    # Reject NaN and infinity
    bad_rows, bad_columns = np.nonzero(~np.isfinite(data))
    if bad_rows.size:
        number = rows[bad_rows[0]][0]
        column = bad_columns[0]
        if single_scale:
            signal = "time" if column == 0 else names[column - 1]
        else:
            signal = "time" if column % 2 == 0 else names[column // 2]
        raise MeasureError(f"wrdata file {path} line {number}: {signal} is not finite")

    # Split scale and signals
    time = data[:, 0]
    if single_scale:
        values = {name: data[:, 1 + k] for k, name in enumerate(names)}
    else:
        for k, name in enumerate(names):
            if not np.array_equal(data[:, 2 * k], time):
                raise MeasureError(
                    f"wrdata file {path}: the scale column of {name} differs from the first"
                )
        values = {name: data[:, 2 * k + 1] for k, name in enumerate(names)}

    # Check time order
    backwards = np.nonzero(np.diff(time) < 0)[0]
    if backwards.size:
        number = rows[backwards[0] + 1][0]
        raise MeasureError(f"wrdata file {path} line {number}: time goes backwards")
    return time, values


def parse_figures(log_text, required=(), source="ngspice log", may_fail=(), reversal_limit=None):
    """Figures printed as name = number; any failure in the log raises MeasureError.

    reversal_limit (s): the Icarus shim reports a time reversal when the analog side
    steps back behind an event that the Verilog side has already taken. One shorter
    than the analog step is the shim's own allowed case, and the Verilog then takes
    that input late by as much. Such reversals are counted and printed as figures;
    a longer one, or any where no limit is given, is a failure."""
    figures = {}
    problems = []
    reversals = []
    searched = re.compile(r"\bmeas(?:ure)?\s+(?:tran|ac|dc|op|noise)?\s*(" + "|".join(map(re.escape, may_fail)) + r")\s",
                          re.IGNORECASE) if may_fail else None
    for number, line in enumerate(log_text.splitlines(), start=1):
        text = line.strip()

        # Read a figure line
        match = FIGURE_LINE.match(text)
        if match:
            name, rest = match.groups()
            if name in NGSPICE_REPORTS:
                continue
            value = rest.split()[0] if rest.split() else ""
            try:
                figures[name] = float(value)
            except ValueError:
                problems.append(f"line {number}: {name} has no number ('{value}')")
                continue
            if not math.isfinite(figures[name]):
                problems.append(f"line {number}: {name} = {value} is not finite")
            continue

        # Count the co-simulation's short time reversals
        reversal = COSIM_REVERSAL.match(text)
        if reversal and reversal_limit is not None:
            back = float(reversal.group(1)) - float(reversal.group(2))
            if 0 <= back <= reversal_limit:
                reversals.append(back)
                continue

        # Catch ngspice failures, except a searching measure's expected misses
        lower = text.lower()
        if searched and searched.search(text):
            continue
        failed = ERROR_START.match(text) or MEAS_FAILED.match(text)
        if failed or any(error in lower for error in ERROR_TEXTS):
            problems.append(f"line {number}: {text[:120]}")

    if problems:
        shown = problems[:20]
        if len(problems) > len(shown):
            shown.append(f"and {len(problems) - len(shown)} more")
        raise MeasureError(f"{source} reports failures:\n  " + "\n  ".join(shown))
    if reversal_limit is not None:
        figures["cosim_time_reversals"] = float(len(reversals))
        figures["cosim_reversal_max_ps"] = max(reversals, default=0.0) * 1e12

    # Check the required figures
    missing = [name for name in required if name not in figures]
    if missing:
        raise MeasureError(f"{source} lacks figures: {', '.join(missing)}")
    return figures


def _waveform(t, v, signal):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError(f"{signal}: time and value shapes differ, {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError(f"{signal}: {t.size} samples, at least 2 are needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{signal}: samples are not finite")
    return t, v


def crossings(t, v, level, edge, signal="signal"):
    t, v = _waveform(t, v, signal)

    # Find the sample pairs around the level
    if edge == "rise":
        index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    elif edge == "fall":
        index = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    else:
        raise MeasureError(f"{signal}: edge must be 'rise' or 'fall', not {edge!r}")

    # Interpolate linearly
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def cubic_crossings(t, v, level, edge, signal="signal"):
    """Crossings of level through a cubic in the two samples either side of each.

    A line between two samples errs by the wave's curvature over a time step, which
    moves as the time points slip past the wave; the cubic's error is smaller by
    about the square of the step over the cycle. The cubic gives time as a function
    of the value, so the four samples must rise or fall together: a crossing whose
    neighbours do not falls back to the line.
    """
    t, v = _waveform(t, v, signal)
    linear = crossings(t, v, level, edge, signal)
    if edge == "rise":
        index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        index = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]

    # Take four samples around each crossing
    inside = (index >= 1) & (index + 2 < t.size)
    chosen = index[inside]
    columns = chosen[:, None] + np.arange(-1, 3)[None, :]
    times, values = t[columns], v[columns] - level
    steps = np.diff(values, axis=1)
    monotonic = np.all(steps > 0, axis=1) if edge == "rise" else np.all(steps < 0, axis=1)

    # Interpolate time at the level, Lagrange in the value
    result = np.zeros(chosen.size)
    for k in range(4):
        weight = np.ones(chosen.size)
        for j in range(4):
            if j != k:
                weight *= (0.0 - values[:, j]) / (values[:, k] - values[:, j])
        result += weight * times[:, k]
    cubic = linear.copy()
    cubic[np.nonzero(inside)[0][monotonic]] = result[monotonic]
    return cubic


def frequency(t, v, level, t_start=None, t_end=None, signal="signal"):
    edges = crossings(t, v, level, "rise", signal)
    if t_start is not None:
        edges = edges[edges >= t_start]
    if t_end is not None:
        edges = edges[edges <= t_end]
    if edges.size < 3:
        raise MeasureError(
            f"{signal}: {edges.size} rising crossings of {level} in the window, "
            f"at least 3 are needed"
        )
    return (edges.size - 1) / (edges[-1] - edges[0])


def _edges(edges, signal):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"{signal}: edge times must be a finite list")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{signal}: edge times are not increasing")
    return edges


def period_counts(osc_rise, div_rise):
    osc_rise = _edges(osc_rise, "oscillator edges")
    div_rise = _edges(div_rise, "divider edges")
    if div_rise.size < 2:
        raise MeasureError(f"divider edges: {div_rise.size} given, at least 2 are needed")

    # Count oscillator edges in [div k, div k+1)
    return np.diff(np.searchsorted(osc_rise, div_rise, side="left"))


def count_errors(counts, ratio):
    return int(np.count_nonzero(np.asarray(counts) != ratio))


def pair_edges(ref_rise, div_rise):
    ref_rise = _edges(ref_rise, "reference edges")
    div_rise = _edges(div_rise, "divider edges")
    if ref_rise.size < 2 or div_rise.size < 1:
        raise MeasureError(
            f"phase pairing: {ref_rise.size} reference and {div_rise.size} divider edges, "
            f"at least 2 and 1 are needed"
        )
    period = np.median(np.diff(ref_rise))

    # Pair each div edge with its nearest ref edge
    after = np.clip(np.searchsorted(ref_rise, div_rise), 1, ref_rise.size - 1)
    before = after - 1
    nearest = np.where(
        np.abs(div_rise - ref_rise[before]) <= np.abs(ref_rise[after] - div_rise), before, after
    )
    distance = div_rise - ref_rise[nearest]
    far = np.nonzero(np.abs(distance) >= period / 2)[0]
    if far.size:
        k = far[0]
        raise MeasureError(
            f"phase pairing: divider edge at {div_rise[k]:.6e} s is {distance[k]:.3e} s from the "
            f"nearest reference edge, at least half a period ({period:.3e} s)"
        )

    # Require one div edge a ref cycle, without gaps
    steps = np.diff(nearest)
    if np.any(steps != 1):
        k = np.nonzero(steps != 1)[0][0]
        what = "two divider edges share" if steps[k] == 0 else "a divider edge is missing after"
        raise MeasureError(
            f"phase pairing: {what} the reference edge at {ref_rise[nearest[k]]:.6e} s"
        )
    return ref_rise[nearest], div_rise


def phase_errors(ref_rise, div_rise):
    ref_paired, div_paired = pair_edges(ref_rise, div_rise)
    return div_paired - ref_paired


def decision_sign_errors(phase_errors, decisions, dead_band=0.5e-12):
    errors = np.asarray(phase_errors, dtype=float)
    decisions = np.asarray(decisions)
    if errors.shape != decisions.shape:
        raise MeasureError(
            f"decision check: {errors.size} phase errors against {decisions.size} decisions"
        )
    if not np.all(np.isin(decisions, (0, 1))):
        raise MeasureError("decision check: decisions must be 0 or 1")

    # Early (1) means div before ref, a negative error
    judged = np.abs(errors) >= dead_band
    wrong = ((decisions == 1) & (errors > 0)) | ((decisions == 0) & (errors < 0))
    return int(np.count_nonzero(wrong & judged)), int(np.count_nonzero(~judged))


def code_step_errors(decisions, codes, mode, gains=None, latency=1):
    decisions = np.asarray(decisions)
    codes = np.asarray(codes)
    if decisions.shape != codes.shape or decisions.ndim != 1:
        raise MeasureError(
            f"code step check: {decisions.size} decisions against {codes.size} codes"
        )
    if not np.all(np.isin(decisions, (0, 1))):
        raise MeasureError("code step check: decisions must be 0 or 1")
    if latency < 0 or decisions.size <= latency + 1:
        raise MeasureError(
            f"code step check: {decisions.size} cycles are too few for a latency of {latency}"
        )

    # acquire: codes[k] = P*s[n] + u[k], s = +1 early, n = k - latency; track: prop[k] = decision[n]
    if mode == "track":
        if not np.all(np.isin(codes, (0, 1))):
            raise MeasureError("code step check: track mode takes the prop bits, 0 or 1")
        return int(np.count_nonzero(codes[latency:] != decisions[: decisions.size - latency]))
    if mode != "acquire":
        raise MeasureError(f"code step check: mode must be 'acquire' or 'track', not {mode!r}")

    # Split off the kick
    # u is the sigma-delta code of the integral, which lies within one code of
    # the integral itself, so a carry may take back one code in a cycle whose
    # decision holds, and add one to the integral's own step.
    gains = ACQUIRE_GAINS if gains is None else gains
    sign = 2 * decisions.astype(int) - 1
    now = sign[: sign.size - latency]
    shown = codes[latency:].astype(int)
    level = shown - gains["proportional"] * now
    step = np.diff(shown)
    changed = now[1:] != now[:-1]
    largest = math.ceil(gains["integral"]) + 1

    # Judge the sign always, the size off the rails
    rails = (0, FINE_CODE_MAX)
    at_rail = np.isin(shown, rails)
    wrong_sign = np.where(changed, step * now[1:] < 0, step * now[1:] < -1)
    level_step = np.diff(level) * now[1:]
    off_rail = ~at_rail[:-1] & ~at_rail[1:]
    wrong_size = off_rail & ((level_step < -1) | (level_step > largest))

    # Hold u within one code of the integral on every stretch off the rails
    # Two codes of spread from the integral's own path means a wrong Ki.
    drifted = np.zeros(step.size, dtype=bool)
    start = None
    for k in range(shown.size):
        if at_rail[k]:
            start = None
            continue
        if start is None:
            start, path = k, 0.0
            continue
        path += gains["integral"] * now[k]
        if abs((level[k] - level[start]) - path) >= 2:
            drifted[k - 1] = True
    return int(np.count_nonzero(wrong_sign | wrong_size | drifted))


def decision_balance(phase_errors, decisions):
    """The phase error that best parts early decisions (1, below it) from late ones (0, above it).

    It is the middle of the gap that the fewest decisions fall on the wrong side of."""
    errors = np.asarray(phase_errors, dtype=float)
    decisions = _decision_list(decisions, "decision balance")
    if errors.shape != decisions.shape or not np.all(np.isfinite(errors)):
        raise MeasureError(f"decision balance: {errors.size} phase errors against {decisions.size} decisions")
    if np.all(decisions == decisions[0]):
        raise MeasureError(f"decision balance: all {decisions.size} decisions are {decisions[0]}, "
                           f"so no balance lies among them")

    # Count the decisions on the wrong side of each gap between sorted errors
    order = np.argsort(errors, kind="stable")
    ordered, taken = errors[order], decisions[order]
    late_below = np.concatenate(([0], np.cumsum(taken == 0)))
    early_above = np.concatenate((np.cumsum((taken == 1)[::-1])[::-1], [0]))
    wrong = late_below + early_above
    best = np.flatnonzero(wrong == wrong.min())

    # Take the middle of the best gaps, inside the errors seen
    edges = np.concatenate(([ordered[0]], (ordered[1:] + ordered[:-1]) / 2, [ordered[-1]]))
    return float((edges[best[0]] + edges[best[-1]]) / 2)


def _decision_list(decisions, what):
    decisions = np.asarray(decisions)
    if decisions.ndim != 1 or decisions.size == 0:
        raise MeasureError(f"{what}: no decisions given")
    if not np.all(np.isin(decisions, (0, 1))):
        raise MeasureError(f"{what}: decisions must be 0 or 1")
    return decisions.astype(int)


def sign_changes(decisions):
    decisions = _decision_list(decisions, "sign changes")
    return int(np.count_nonzero(np.diff(decisions)))


def step_correction_errors(decisions, codes, step_cycle, step_sign, mode, window=2, latency=1):
    """1 unless a decision takes the step's sign within window cycles of the step and the code
    follows latency cycles later, else 0.

    step_sign is +1 for a reference step that puts div before ref (early, decision 1) and -1
    for the reverse. codes[k] is the code set at the reference edge after decision k-latency,
    as in code_step_errors.
    """
    decisions = _decision_list(decisions, "step correction")
    codes = np.asarray(codes)
    if codes.shape != decisions.shape:
        raise MeasureError(f"step correction: {decisions.size} decisions against {codes.size} codes")
    if step_sign not in (1, -1):
        raise MeasureError(f"step correction: step sign must be +1 or -1, not {step_sign!r}")
    if mode not in ("track", "acquire"):
        raise MeasureError(f"step correction: mode must be 'acquire' or 'track', not {mode!r}")
    if step_cycle < 1 or step_cycle + window - 1 + latency >= decisions.size:
        raise MeasureError(
            f"step correction: {decisions.size} cycles cannot hold a step at cycle {step_cycle}, "
            f"{window} cycles to answer and {latency} of latency"
        )
    wanted = 1 if step_sign > 0 else 0

    # Find the first decision of the step's sign
    # The +15 and -15 ps runs share every decision before the step, so when both
    # pass, at least one of them has changed sign at the step.
    answered = [k for k in range(step_cycle, step_cycle + window) if decisions[k] == wanted]
    if not answered:
        return 1
    k = answered[0]

    # Check that the code follows it
    follow = k + latency
    if mode == "track":
        return int(codes[follow] != wanted or codes[follow - 1] != decisions[k - 1])

    # A held decision leaves the kick in place, and the sigma-delta carry may
    # take back one code of the integral's slow step
    step = int(codes[follow]) - int(codes[follow - 1])
    if decisions[k] != decisions[k - 1]:
        return int(step * step_sign <= 0)
    return int(step * step_sign < -1)


def write_step_record(path, title, step_sign, decisions, codes):
    lines = [f"# {title}", f"# step_sign {step_sign}", "# cycle decision code"]
    lines += [f"{k} {int(d)} {int(c)}" for k, (d, c) in enumerate(zip(decisions, codes))]
    Path(path).write_text("\n".join(lines) + "\n")


def read_step_record(path):
    """A step run's sign, decisions and codes, as write_step_record leaves them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"step record {path} is missing")
    sign = None
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0] == "#":
            if len(tokens) == 3 and tokens[1] == "step_sign":
                sign = int(tokens[2])
            continue
        if len(tokens) != 3 or not all(token.lstrip("-").isdigit() for token in tokens):
            raise MeasureError(f"step record {path} line {number}: expected cycle, decision and code")
        rows.append([int(token) for token in tokens])
    if sign is None or not rows:
        raise MeasureError(f"step record {path}: no step_sign line or no cycles")
    data = np.array(rows)
    if not np.array_equal(data[:, 0], np.arange(len(rows))):
        raise MeasureError(f"step record {path}: cycles are not 0, 1, 2 and on")
    return sign, data[:, 1], data[:, 2]


class Refused(Exception):
    """A figure that the run cannot give, with the reason."""


def step_agreement(transistor, model, step_cycle, balance):
    """The model's largest departure from the transistors' step response, in % of their largest correction.

    Both arguments are phase errors (s) at each reference edge, div late positive. Each
    response is taken from its own value at step_cycle to the end. Refused when the
    transistors' phase error never crosses the detector's balance after the step, because
    a correction smaller than the step is matched as well by a loop without gain.
    """
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 1 or transistor.shape != model.shape:
        raise MeasureError(f"step agreement: {transistor.size} transistor cycles against {model.size} model cycles")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise MeasureError("step agreement: phase errors must be finite")
    if not math.isfinite(balance):
        raise MeasureError("step agreement: the balance must be finite")
    if step_cycle < 0 or step_cycle + 2 > transistor.size:
        raise MeasureError(f"step agreement: {transistor.size} cycles hold no response after cycle {step_cycle}")

    # Refuse a response that stays on one side of the balance
    side = transistor[step_cycle:] - balance
    if side[0] == 0.0 or not np.any(side[1:] * side[0] < 0):
        raise Refused(f"the transistors' phase error stays {'above' if side[0] > 0 else 'below'} the balance "
                      f"of {balance * 1e12:.2f} ps from cycle {step_cycle} to the end")

    # Compare the responses as a share of the correction made
    transistor_response = transistor[step_cycle:] - transistor[step_cycle]
    model_response = model[step_cycle:] - model[step_cycle]
    correction = float(np.abs(transistor_response).max())
    difference = np.abs(model_response - transistor_response)
    worst = int(np.argmax(difference))
    return {"error_pct": float(difference[worst] / correction * 100.0), "worst_cycle": step_cycle + worst,
            "correction": correction, "transistor_response": transistor_response,
            "model_response": model_response}


def replay_agreement(transistor, model, transistor_decisions, own_decisions, transistor_codes, model_codes,
                     step_cycle, balance, check_distance):
    """The model stepped with the transistors' decisions, against the transistors.

    transistor, model: phase errors (s) at each reference edge, div late positive, one
    more than the decisions. transistor_decisions: the transistors' decision (1 early)
    after each edge, which the model's logic took too; own_decisions: the model's own
    detector reading the model's own phase at the same edges. transistor_codes and
    model_codes: the codes in force over each cycle. Three checks follow: the codes are
    equal in every cycle; the departure of the step response (step_agreement); and, where
    the transistors' phase lies more than check_distance from the balance, the model's
    own decision equals theirs. Nearer the balance a decision is the detector's coin
    toss, in silicon and in the last digits of a simulation, so it is not checked.
    """
    transistor = np.asarray(transistor, dtype=float)
    decisions = _decision_list(transistor_decisions, "transistor decisions")
    own = _decision_list(own_decisions, "model decisions")
    cycles = decisions.size
    if transistor.ndim != 1 or transistor.size != cycles + 1:
        raise MeasureError(f"replay agreement: {transistor.size} phase errors for {cycles} decisions, "
                           f"one more is needed")
    if own.size < cycles:
        raise MeasureError(f"replay agreement: {own.size} model decisions for {cycles} cycles")
    codes = np.asarray(transistor_codes, dtype=float)
    replayed = np.asarray(model_codes, dtype=float)
    if codes.ndim != 1 or replayed.ndim != 1 or codes.size != cycles or replayed.size < cycles:
        raise MeasureError(f"replay agreement: {codes.size} transistor codes and {replayed.size} model codes "
                           f"for {cycles} cycles")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(replayed))):
        raise MeasureError("replay agreement: codes must be finite")
    if not (math.isfinite(check_distance) and check_distance > 0):
        raise MeasureError(f"replay agreement: the checked distance must be positive, not {check_distance}")
    agreement = step_agreement(transistor, model, step_cycle, balance)

    # Compare the codes in every cycle
    code_mismatches = np.flatnonzero(codes != replayed[:cycles])

    # Compare the decisions made far from the balance
    checked = np.flatnonzero(np.abs(transistor[:cycles] - balance) > check_distance)
    decision_mismatches = checked[own[checked] != decisions[checked]]
    return agreement | {"checked": checked.tolist(), "decision_mismatches": decision_mismatches.tolist(),
                        "code_mismatches": code_mismatches.tolist(),
                        "agrees": bool(code_mismatches.size == 0 and decision_mismatches.size == 0)}


def write_table(path, title, columns):
    """A text table of named columns, one row a cycle; a column shorter than the rest is padded with -."""
    rows = max(len(values) for values in columns.values())
    lines = [f"# {title}", "# cycle " + " ".join(columns)]
    for k in range(rows):
        cells = [str(k)]
        for values in columns.values():
            if k >= len(values):
                cells.append("-")
            elif isinstance(values[k], (int, np.integer)):
                cells.append(str(int(values[k])))
            else:
                cells.append(f"{float(values[k]):.3f}")
        lines.append(" ".join(cells))
    Path(path).write_text("\n".join(lines) + "\n")


def _line_residuals(edge_times, signal):
    edges = _edges(edge_times, signal)
    if edges.size < 3:
        raise MeasureError(f"{signal}: {edges.size} edges, at least 3 are needed")
    index = np.arange(edges.size)
    slope, intercept = np.polyfit(index, edges, 1)
    return edges - (intercept + slope * index)


def deterministic_jitter_pp(edge_times, signal="clock edges"):
    residuals = _line_residuals(edge_times, signal)
    return float(residuals.max() - residuals.min())


def reference_spur_dbc(edge_times, f_ref, f_carrier, signal="clock edges"):
    edges = _edges(edge_times, signal)
    if f_ref <= 0 or f_carrier <= 0:
        raise MeasureError(f"{signal}: frequencies must be positive, not {f_ref} and {f_carrier}")
    if edges.size < 3 or edges[-1] - edges[0] < 2 / f_ref:
        raise MeasureError(
            f"{signal}: the edges span less than two reference periods ({2 / f_ref:.3e} s)"
        )
    if f_ref >= 0.5 * (edges.size - 1) / (edges[-1] - edges[0]):
        raise MeasureError(f"{signal}: {f_ref:.4e} Hz is at or above half the edge rate")

    # Fit line, cosine and sine together
    index = np.arange(edges.size)
    angle = 2 * np.pi * f_ref * edges
    basis = np.column_stack([np.ones(edges.size), index, np.cos(angle), np.sin(angle)])
    coefficients = np.linalg.lstsq(basis, edges, rcond=None)[0]

    # Convert time error to phase
    beta = 2 * np.pi * f_carrier * math.hypot(coefficients[2], coefficients[3])

    # Treat beta under the resolution of the edge times as zero
    resolution = 2 * np.pi * f_carrier * 4 * np.finfo(float).eps * np.abs(edges).max()
    if beta <= resolution:
        return -math.inf
    return 20 * math.log10(beta / 2)


def static_phase_error(phase_errors):
    errors = np.asarray(phase_errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasureError("static phase error: no finite phase errors given")
    return float(errors.mean())


def average_power(t, currents_by_supply, volts_by_supply, t_start, t_end):
    t = np.asarray(t, dtype=float)
    if set(currents_by_supply) != set(volts_by_supply):
        raise MeasureError(
            f"power: currents for {sorted(currents_by_supply)} but voltages for "
            f"{sorted(volts_by_supply)}"
        )
    if not currents_by_supply:
        raise MeasureError("power: no supplies given")
    if t.size < 2 or not (t[0] <= t_start < t_end <= t[-1]):
        span = f"{t[0]:.4e} to {t[-1]:.4e} s" if t.size else "no data"
        raise MeasureError(
            f"power: window {t_start:.4e} to {t_end:.4e} s is outside the data ({span})"
        )

    # Sum supply power, ngspice branch current flows into the + pin
    power = np.zeros_like(t)
    for supply, current in currents_by_supply.items():
        current = np.asarray(current, dtype=float)
        volts = np.broadcast_to(np.asarray(volts_by_supply[supply], dtype=float), t.shape)
        if current.shape != t.shape or not np.all(np.isfinite(current)):
            raise MeasureError(f"power: current of {supply} is not finite on the time axis")
        power -= volts * current

    # Integrate over the window
    inside = (t > t_start) & (t < t_end)
    window_t = np.concatenate([[t_start], t[inside], [t_end]])
    ends = np.interp([t_start, t_end], t, power)
    window_p = np.concatenate([[ends[0]], power[inside], [ends[1]]])
    mean = trapezoid(window_p, window_t) / (t_end - t_start)
    if mean < 0:
        raise MeasureError(
            f"power: the supplies absorb {-mean:.4e} W on average, check the current signs"
        )
    return float(mean)


def code_at(t, bit_waveforms, times, level):
    t = np.asarray(t, dtype=float)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if t.size < 2 or times.size == 0 or times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError("code_at: sample times are outside the waveform data")

    # Weigh bit k by 2**k
    code = np.zeros(times.size, dtype=int)
    for k, waveform in enumerate(bit_waveforms):
        waveform = np.asarray(waveform, dtype=float)
        if waveform.shape != t.shape:
            raise MeasureError(f"code_at: bit {k} waveform does not match the time axis")
        code += (np.interp(times, t, waveform) > level).astype(int) << k
    return code


# Logic histories

def read_vcd(path, names):
    """Value changes of single-bit event nodes from ngspice's eprvcd: name -> (times, values)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no VCD file")
    text = path.read_text(errors="replace")
    if "$enddefinitions" not in text:
        raise MeasureError(f"{path}: no VCD header")
    header, body = text.split("$enddefinitions", 1)
    scale = re.search(r"\$timescale\s+(\d+)\s*(fs|ps|ns|us|s)\s+\$end", header)
    if not scale:
        raise MeasureError(f"{path}: no timescale")
    unit = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "s": 1.0}[scale.group(2)] * int(scale.group(1))
    codes = {name: code for code, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", header)}
    missing = [name for name in names if name not in codes]
    if missing:
        raise MeasureError(f"{path}: no signal {', '.join(missing)}")
    wanted = {codes[name]: name for name in names}
    history = {name: ([], []) for name in names}
    time = 0.0
    for number, line in enumerate(body.split("\n"), start=1):
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line.startswith("#"):
            try:
                time = int(line[1:]) * unit
            except ValueError:
                raise MeasureError(f"{path}: bad time line {line!r} after the header, line {number}") from None
            continue
        value, code = line[0], line[1:]
        if value not in "01xXzZ" or not code:
            raise MeasureError(f"{path}: unreadable change {line!r} after the header, line {number}")
        if code in wanted:
            times, values = history[wanted[code]]
            times.append(time)
            values.append(int(value) if value in "01" else -1)
    return {name: (np.array(times), np.array(values, dtype=int)) for name, (times, values) in history.items()}


def value_at(history, times):
    """The value each history holds at each time (the last change at or before it); -1 is unknown."""
    change_times, values = history
    index = np.searchsorted(change_times, np.asarray(times), side="right") - 1
    if np.any(index < 0):
        raise MeasureError("a sample time lies before the first recorded value")
    return values[index]


def word_at(histories, names, times):
    """Unsigned word from bit histories, names most significant first; MeasureError on an unknown bit."""
    word = np.zeros(len(np.atleast_1d(times)), dtype=int)
    for name in names:
        bits = value_at(histories[name], times)
        if np.any(bits < 0):
            raise MeasureError(f"bit {name} is unknown at a sample time")
        word = word * 2 + bits
    return word


def read_raw_last(path):
    """The last point of an ascii raw file of one real plot: (scale value, name -> (type, value))."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no raw file")
    text = path.read_text(errors="replace")
    if "\nVariables:" not in text or "\nValues:" not in text:
        raise MeasureError(f"{path}: not an ascii raw file")
    header, body = text.split("\nValues:", 1)
    preamble, listing = header.split("\nVariables:", 1)

    # Read the counts and the variable list
    fields = dict(re.findall(r"^([A-Za-z. ]+):[ \t]*(.*)$", preamble, re.MULTILINE))
    if fields.get("Flags", "").split() != ["real"]:
        raise MeasureError(f"{path}: flags {fields.get('Flags')!r}, only real data is read")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    variables = [line.split() for line in listing.splitlines() if line.strip()]
    if len(variables) != count or any(len(entry) != 3 or entry[0] != str(k) for k, entry in enumerate(variables)):
        raise MeasureError(f"{path}: the variable list does not hold {count} numbered entries")
    if points < 1:
        raise MeasureError(f"{path}: no points")

    # Take the last point, checking its index and values
    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} values, {points} points of {count} expected (truncated?)")
    last = tokens[-(count + 1):]
    if last[0] != str(points - 1):
        raise MeasureError(f"{path}: the last point is numbered {last[0]}, not {points - 1}")
    try:
        values = [float(token) for token in last[1:]]
    except ValueError:
        raise MeasureError(f"{path}: a value of the last point is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: a value of the last point is not finite")
    named = {name: (kind, value) for (_, name, kind), value in zip(variables[1:], values[1:])}
    return values[0], named


# Output cells of the logic

def line_edge(ramp, r_start, r_end, capacitance):
    """10 to 90 % time of a line charged through a resistance from a linear ramp.

    The resistance moves linearly from r_start to r_end along the ramp, as in
    the loop decks' driver model, and the line is a plain capacitance.
    """
    if not (ramp >= 0 and r_start > 0 and r_end > 0 and capacitance > 0):
        raise MeasureError(f"line edge of a {ramp} s ramp through {r_start} to {r_end} ohm into {capacitance} F")
    tau = max(r_start, r_end) * capacitance

    # Step response when the ramp is negligible
    if ramp < 1e-6 * tau:
        return r_end * capacitance * math.log(9.0)

    def slope(t, v):
        drive = min(t / ramp, 1.0)
        return [(drive - v[0]) / ((r_start + (r_end - r_start) * drive) * capacitance)]

    def at_level(level):
        def event(t, v):
            return v[0] - level
        event.terminal = level > 0.5
        event.direction = 1
        return event

    span = ramp + 30 * tau
    result = solve_ivp(slope, (0.0, span), [0.0], method="LSODA", rtol=1e-10, atol=1e-12,
                       max_step=min(ramp, tau) / 20, events=[at_level(0.1), at_level(0.9)])
    low, high = result.t_events
    if len(low) == 0 or len(high) == 0:
        raise MeasureError(f"the line did not reach 90 % in {span * 1e12:.0f} ps")
    return float(high[0] - low[0])


def ramp_for_edge(edge, r_start, r_end, capacitance):
    """The ramp whose line edge through the given resistance equals a measured edge."""
    fastest = line_edge(0.0, r_start, r_end, capacitance)
    if not edge > fastest:
        raise MeasureError(f"a {edge * 1e12:.2f} ps edge is faster than the {fastest * 1e12:.2f} ps of a step "
                           f"through {r_end:.0f} ohm into {capacitance * 1e15:.2f} fF")
    top = 2.0 * edge / 0.8
    return float(brentq(lambda ramp: line_edge(ramp, r_start, r_end, capacitance) - edge, 0.0, top,
                        xtol=1e-16))


def line_threshold_time(ramp, r_start, r_end, capacitance, fraction):
    """Time from a ramp's start until a line charged through it crosses a fraction of its swing.

    The resistance moves from r_start to r_end along the ramp, as in line_edge.
    """
    if not (ramp >= 0 and r_start > 0 and r_end > 0 and capacitance > 0 and 0 < fraction < 1):
        raise MeasureError(f"threshold time of a {ramp} s ramp through {r_start} to {r_end} ohm into {capacitance} F "
                           f"at {fraction} of the swing")
    tau = max(r_start, r_end) * capacitance
    if ramp < 1e-6 * tau:
        return -r_end * capacitance * math.log(1.0 - fraction)

    def slope(t, v):
        drive = min(t / ramp, 1.0)
        return [(drive - v[0]) / ((r_start + (r_end - r_start) * drive) * capacitance)]

    def event(t, v):
        return v[0] - fraction
    event.terminal = True
    event.direction = 1
    span = ramp + 30 * tau
    result = solve_ivp(slope, (0.0, span), [0.0], method="LSODA", rtol=1e-10, atol=1e-12,
                       max_step=min(ramp, tau) / 20, events=[event])
    if len(result.t_events[0]) == 0:
        raise MeasureError(f"the line did not reach {fraction:.2f} of its swing in {span * 1e12:.0f} ps")
    return float(result.t_events[0][0])


# Units of the line bench, one of each drive of the logic's line cells: the coarse bit 4 group's prop unit
# on drive 8, and the coarse bit 5 group's last thermometer unit on drive 16
LINE_BENCH = {8: 31, 16: 41}
LINE_UNITS = tuple(LINE_BENCH.values())
LINE_SENSES = ("on", "off")
# The logic's choice of drive for each unit, and the top that the flow synthesises with its default presets
BANK_LINES_RTL = Path(__file__).resolve().parents[1] / "rtl" / "bank_lines.sv"
SPILC_TOP_RTL = Path(__file__).resolve().parents[1] / "rtl" / "spilc_top.sv"


def line_cell(drive, resets_high):
    """The line cell of a line of a drive (8 or 16): a line that resets low leaves sg13g2_buf_8 or
    buf_16, a line that resets high stores its complement and leaves sg13g2_inv_8 or inv_16."""
    if drive not in LINE_BENCH:
        raise MeasureError(f"no line cell of drive {drive}")
    return f"{'inv' if resets_high else 'buf'}_{drive}"


def flow_line_levels(path=SPILC_TOP_RTL):
    """Reset level of every unit and coarse line as the flow builds them, by the decks' node names.

    The flow synthesises spilc_top with its default presets, and each line's
    flip-flop and cell follow its reset level (line_flop): the lines reset to
    the search's fine code and the coarse preset.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"the logic's top {path} is missing")
    text = path.read_text(errors="replace")
    presets = {}
    for name in ("PRESET_STATE", "PRESET_COARSE", "PRESET_SEARCH_FINE", "PRESET_PROP"):
        match = re.search(rf"parameter\s+logic(?:\s*\[[^\]]*\])?\s+{name}\s*=\s*\d+'([bdh])([0-9a-fA-F_]+)\s*,",
                          text)
        if not match:
            raise MeasureError(f"{path} gives {name} no plain default")
        presets[name] = int(match[2].replace("_", ""), {"b": 2, "d": 10, "h": 16}[match[1]])
    if 6 <= presets["PRESET_STATE"] <= 9:
        raise MeasureError(f"{path} presets a state in which the lines reset to the filter's code")
    # Imported here, because the tank model imports this module
    from model import tank
    levels = tank.port_levels(presets["PRESET_COARSE"], presets["PRESET_SEARCH_FINE"], presets["PRESET_PROP"])
    return {name: bool(level) for name, level in levels.items() if re.match(r"^(on|off|c)\d+$", name)}
LINE_LOADS = Path(__file__).resolve().parents[1] / "flow" / "line_loads.txt"
# Route from the logic's edge to the bank, in logic_lines.sp
OUTSIDE_ROUTE_F = 20e-15
# CI corner and the flow's Liberty corners that time it
LIBERTY_CORNERS = {"slow": ("slow",), "fast": ("fast",), "typ": ("slow", "fast")}


def line_drives(path=BANK_LINES_RTL):
    """Each unit's line cell drive (8 or 16) from the logic's HEAVY mask, by unit number."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"the logic's bank lines {path} are missing")
    text = path.read_text(errors="replace")
    match = re.search(r"localparam\s+logic\s*\[UNITS-1:0\]\s+HEAVY\s*=\s*43'b([01]{43})\s*;", text)
    if not match:
        raise MeasureError(f"{path} holds no 43-bit mask HEAVY")
    return {unit: 16 if match[1][42 - unit] == "1" else 8 for unit in range(43)}


def read_line_loads(path=LINE_LOADS):
    """Each line's routed wire (F) and port load (F), and its arrivals (s) at the Liberty corners, from the flow."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"the table of routed loads {path} is missing; bash flow/run.sh --write-loads writes it")
    text = path.read_text(errors="replace")
    if not text.startswith("# Generated by bash flow/run.sh"):
        raise MeasureError(f"{path} does not say that the flow generated it")
    table = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("#") or not line.strip():
            continue
        parts = line.split()
        try:
            values = [float(part) for part in parts[1:]]
        except ValueError:
            values = []
        if len(values) != 6 or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number} is not a line with its loads and arrivals")
        table[parts[0]] = {"wire": values[0] * 1e-15, "port": values[1] * 1e-15,
                           "slow": {"rise": values[2] * 1e-9, "fall": values[3] * 1e-9},
                           "fast": {"rise": values[4] * 1e-9, "fall": values[5] * 1e-9}}
    needed = [f"{sense}_units[{unit}]" for unit in range(43) for sense in LINE_SENSES]
    needed += [f"coarse[{bit}]" for bit in range(6)]
    missing = [name for name in needed if name not in table]
    if missing:
        raise MeasureError(f"{path} has no line {', '.join(missing[:4])}")
    return table


def deck_line_name(port):
    """The loop deck's node of a logic port: on_units[5] is on5, coarse[3] is c3."""
    match = re.match(r"^(on|off)_units\[(\d+)\]$|^coarse\[(\d+)\]$", port)
    if not match:
        raise MeasureError(f"{port} is not a bank or coarse line")
    return f"{match[1]}{match[2]}" if match[1] else f"c{match[3]}"


def line_wires(table=None):
    """Routed wire inside the logic of every bank and coarse line, F, by the decks' node names."""
    table = table if table is not None else read_line_loads()
    return {deck_line_name(port): entry["wire"] for port, entry in table.items() if port not in ("en", "div_rst_n")}


def line_driver_model(figures):
    """Driver model of the bank lines from the line bench's figures, one for each line cell.

    Each line cell's model (by its name, line_cell) holds its output
    resistance high and low and its output capacitance from the cell alone,
    the ramps of its bench line, each de-embedded from that resistance and the
    line's own capacitance (the mean of its unit's low and high states), and
    the time from the reference edge at the logic's clock pin to the line's
    crossing of the switch threshold, rising and falling. The model's own keys
    are sg13g2_buf_8's, with the delays the mean over the bench's lines;
    "classes" holds every cell's model.
    """
    def take(name):
        if name not in figures:
            raise MeasureError(f"the line bench gave no {name}")
        value = float(figures[name])
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"the line bench gave {name} = {value}")
        return value

    timed = "line_switch_threshold" in figures
    classes = {}
    for drive, unit in LINE_BENCH.items():
        capacitance = (take(f"line_c_low_{unit}") + take(f"line_c_high_{unit}")) / 2
        for sense in LINE_SENSES:
            # The bench's on lines reset low and its off lines high
            name = line_cell(drive, sense == "off")
            r_high = take(f"line_r_high_{name}")
            r_low = take(f"line_r_low_{name}")
            c_out = (take(f"line_c_out_high_{name}") + take(f"line_c_out_low_{name}")) / 2
            # De-embed the line's edges
            cell = {"cell": name, "drive": drive, "unit": unit, "sense": sense,
                    "line_r_high": r_high, "line_r_low": r_low, "line_c_out": c_out,
                    "line_rise": ramp_for_edge(take(f"line_rise_{sense}{unit}"), r_low, r_high, capacitance),
                    "line_fall": ramp_for_edge(take(f"line_fall_{sense}{unit}"), r_high, r_low, capacitance),
                    "line_capacitance": capacitance}
            # Delays from the reference edge to the switch threshold
            if timed:
                cell["line_threshold"] = take("line_switch_threshold")
                cell["line_delay_rise"] = take(f"line_delay_rise_{sense}{unit}")
                cell["line_delay_fall"] = take(f"line_delay_fall_{sense}{unit}")
            classes[name] = cell

    model = {key: value for key, value in classes["buf_8"].items() if key.startswith("line_")}
    model["classes"] = classes
    if timed:
        lines = [f"{sense}{number}" for number in LINE_UNITS for sense in LINE_SENSES]
        model["line_delay_rise"] = float(np.mean([take(f"line_delay_rise_{line}") for line in lines]))
        model["line_delay_fall"] = float(np.mean([take(f"line_delay_fall_{line}") for line in lines]))
        model["line_gaps"] = {number: (take(f"line_delay_rise_on{number}") - take(f"line_delay_fall_off{number}"),
                                       take(f"line_delay_rise_off{number}") - take(f"line_delay_fall_on{number}"))
                              for number in LINE_UNITS}
    return model


def ramp_threshold_times(driver, vdd, capacitance=None):
    """Time from the start of the driver model's rising and falling ramps to the switch threshold."""
    for key in ("line_threshold", "line_rise", "line_fall"):
        if key not in driver:
            raise MeasureError(f"the driver model holds no {key}")
    capacitance = capacitance or driver["line_capacitance"]
    fraction = driver["line_threshold"] / vdd
    rise = line_threshold_time(driver["line_rise"], driver["line_r_low"], driver["line_r_high"], capacitance, fraction)
    fall = line_threshold_time(driver["line_fall"], driver["line_r_high"], driver["line_r_low"], capacitance,
                               1.0 - fraction)
    return rise, fall


def unit_line_timing(corner, driver, vdd, table=None, drives=None, levels=None):
    """Each unit line's routed wire, line cell and the start of its ramps for a change at a CI corner.

    For the kick runs. driver is the line bench's model at the same corner
    (loop.line_driver), whose "classes" hold each line cell's edges (line_rise
    and line_fall, the ramps of a source ahead of logic_line), output
    resistance and capacitance, and its delays from the reference edge to the
    switch threshold on the bench's own line of that cell. Each line takes the
    model of its own cell (line_cell of its unit's drive and its reset level,
    the drives from the logic's mask and the levels from the flow's presets
    unless given). Its delay is its cell's bench
    delay, moved by the line's routed arrival less the arrival of the cell's
    bench line at the flow's Liberty corner (the mean of slow and fast at
    typ), and its ramp starts earlier by the ramp's own time to the threshold
    through its cell into its own load, the bench line's capacitance moved by
    the difference of the two lines' port loads and routed wires. Returns
    {node: {"c_wire", "cell", "start_rise", "start_fall", "delay_rise",
    "delay_fall"}} with times in s from the reference edge at the logic's
    clock pin, for nodes on0..on42 and off0..off42: a rising ramp starts at
    start_rise and a falling one at start_fall, and c_wire goes to
    logic_line's c_wire.
    """
    if corner not in LIBERTY_CORNERS:
        raise MeasureError(f"no Liberty corner times the CI corner {corner}")
    if "classes" not in driver:
        raise MeasureError("the driver model holds no line cells")
    table = table if table is not None else read_line_loads()
    drives = drives if drives is not None else line_drives()
    levels = levels if levels is not None else flow_line_levels()

    def arrival(port, edge):
        return float(np.mean([table[port][liberty][edge] for liberty in LIBERTY_CORNERS[corner]]))

    def load(port):
        return table[port]["wire"] + table[port]["port"]

    timing = {}
    for unit in range(43):
        for sense in LINE_SENSES:
            name = line_cell(drives[unit], levels[f"{sense}{unit}"])
            if name not in driver["classes"]:
                raise MeasureError(f"unit {unit}'s {sense} line on {name} has no model from the line bench")
            cell = driver["classes"][name]
            port = f"{sense}_units[{unit}]"
            bench = f"{cell['sense']}_units[{cell['unit']}]"
            rise, fall = ramp_threshold_times(cell, vdd, cell["line_capacitance"] + load(port) - load(bench))
            delay_rise = cell["line_delay_rise"] + arrival(port, "rise") - arrival(bench, "rise")
            delay_fall = cell["line_delay_fall"] + arrival(port, "fall") - arrival(bench, "fall")
            timing[f"{sense}{unit}"] = {"c_wire": table[port]["wire"], "cell": name,
                                        "delay_rise": delay_rise, "delay_fall": delay_fall,
                                        "start_rise": delay_rise - rise, "start_fall": delay_fall - fall}
    return timing


# Code changes in an oscillator's record

def phase_offsets(edges, changes, settle, guard, first_start):
    """Each code change's phase offset against an instantaneous change, and the step it made.

    edges: rising zero crossings of the oscillator, in order, none missed.
    changes: times of the changes, in order. Each change's before-window runs from
    settle after the change before it (first_start for the first) to guard before it,
    and its after-window from settle after it to guard before the next change, or to
    the last edge. Each window's crossing times are fitted by a line in the cycle
    index, with a curvature shared by the two windows of a change for the
    oscillator's own slow settling. The offset is the time by which the after-line
    leads the before-line at the change: positive when the oscillator came out
    early. Returns (offsets in s, relative frequency steps, before frequencies).
    """
    edges = np.asarray(edges, dtype=float)
    changes = np.asarray(changes, dtype=float)
    if edges.size < 8 or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"phase offsets need rising edges in order, got {edges.size}")
    if changes.size == 0 or np.any(np.diff(changes) <= 0):
        raise MeasureError("phase offsets need change times in order")
    index = np.arange(edges.size, dtype=float)
    starts = np.concatenate(([first_start], changes + settle))
    ends = np.concatenate((changes - guard, [edges[-1] + 1e-15]))
    offsets, steps, before_f = [], [], []
    for k, change in enumerate(changes):
        windows = []
        for start, end in ((starts[k], ends[k]), (starts[k + 1], ends[k + 1])):
            inside = (edges >= start) & (edges <= end)
            if np.count_nonzero(inside) < 6:
                raise MeasureError(f"the change at {change * 1e9:.3f} ns has {np.count_nonzero(inside)} "
                                   f"oscillator edges in a window from {start * 1e9:.3f} to {end * 1e9:.3f} ns, "
                                   f"at least 6 are needed")
            windows.append(inside)

        # Fit both windows together: own offset and period, shared curvature
        n_change = np.interp(change, edges, index)
        rows, times = [], []
        for side, inside in enumerate(windows):
            n = index[inside] - n_change
            for value, time in zip(n, edges[inside]):
                rows.append([1.0 - side, (1.0 - side) * value, side, side * value, value * value])
                times.append(time)
        solution, *_ = np.linalg.lstsq(np.array(rows), np.array(times), rcond=None)
        a0, period0, a1, period1, _ = solution

        # The before-line meets the change at cycle n0, where the after-line stands at a1 + period1 n0
        n0 = (change - a0) / period0
        offsets.append(change - (a1 + period1 * n0))
        steps.append(period0 / period1 - 1.0)
        before_f.append(1.0 / period0)
    return np.array(offsets), np.array(steps), np.array(before_f)


def change_delays(offsets, weights_on, weights_off):
    """Delays of the capacitance switched in and out, fitted to change offsets.

    A unit switched in at a change lowers the frequency by its weight w (a
    relative step) after a delay t_on, and a unit switched out raises it by w
    after t_off, so a change moves the phase by sum(w_on) t_on - sum(w_off) t_off
    against an instantaneous change. Returns (t_on, t_off) in s by least squares.
    """
    matrix = np.column_stack([np.asarray(weights_on, dtype=float), -np.asarray(weights_off, dtype=float)])
    if matrix.shape[0] < 2 or np.linalg.matrix_rank(matrix) < 2:
        raise MeasureError("the changes cannot separate the delays in and out: they need units switched "
                           "both ways")
    solution, *_ = np.linalg.lstsq(matrix, np.asarray(offsets, dtype=float), rcond=None)
    return float(solution[0]), float(solution[1])


def pair_figures(offset_out, offset_back, step_out, step_back):
    """Sum of a change and its return, and the lag that follows the step's sign.

    Each offset is the kick of a common part plus -step times the lag, so the
    sum is the two kicks' common part and the lag their difference over the step.
    """
    if step_out == step_back:
        raise MeasureError("a change and its return made the same frequency step")
    lag = -(offset_out - offset_back) / (step_out - step_back)
    return offset_out + offset_back, lag
