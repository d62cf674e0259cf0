# spilc closed-loop benches

import concurrent.futures
import functools
import json
import math
import os
import subprocess
from time import monotonic as time_now

import numpy as np
from scipy.optimize import curve_fit

import blocks
import measure
from model import loop as model_loop
from model.loop import F_REF, F_TARGET, RATIO, T_REF, reference, reference_at  # noqa: F401
from spicerun import ROOT, WORKERS, cpu_seconds, figure, ngspice, say, simulate

STEPS_PER_CYCLE = 200
DETECTOR_LIMIT_PS = 5.0
PHASE_STEP = 15e-12
CYCLES = 10
STEP_AFTER = 1
# Each run's reference step; the +15 and -15 ps runs need opposite decisions
RUNS = {"quiet": 0.0, "plus": PHASE_STEP, "minus": -PHASE_STEP}
# The step runs start in the acquire gear, whose kick of 8 codes (6.4 ps a
# cycle) takes the phase error across the balance within ten cycles. Track
# corrects about 2.7 ps and pull-in about 8 ps of the 15 in that time, and
# neither crosses.
ACQUIRE_RUNS = ("plus", "minus")
STEP_WINDOW = 2
QUIET_DRIFT_CYCLES = 3
# Placement run: its end after the first judged edge reaches the detector, and the largest move it may make
PLACE_AFTER = 0.5e-9
PLACE_LIMIT = 5e-12
# Largest time between a reference edge at the detector pin and the logic's clock edge
LOGIC_CLOCK_SKEW = 1e-9
# Decisions within this of the settled balance are not judged for sign
SIGN_DEAD_BAND = 2e-12
# The model's own decisions are checked where the transistors' phase lies farther than this from the balance
# The detector's noise is 0.3 to 0.4 ps rms, and the model's phase departs from the
# transistors' by up to 1.3 ps over ten acquire cycles.
MODEL_CHECK_DISTANCE = 3e-12
FINE_START_OFFSET = 4
PHASE_START_ERROR = 150e-12
SETTLE_CYCLES = 600
SETTLE_STEP = 50e-12
SETTLE_REF_DELAY = 2e-9
RECORD_CYCLES = 40
# Settling continues past the preset cycle for the quiet run to follow
TRACE_CYCLES = CYCLES
# Spread of the reference path's delay over the settling beyond which an edge was misread
# The detector's pins load each other, so the delay moves by about a ps with the
# div edge's timing, and each transistor run takes its own cycle's delay.
PIN_DELAY_SPREAD = 10e-12
# Codes kept clear of either rail by the expected lock code, beyond the acquire kick of 8
LOCK_MARGIN = 16
# The oscillator's amplitude overshoots after the kick and settles after 5 ns
# The divider's second edge comes at 12.98 ns at slow, and its state is read 20 ps later.
WARM_UP = 13.5e-9
WARM_WINDOW = 6e-9
WARM_CODES = 2
# Change between the halves of a warm-up window that counts as settled
SETTLED_PPM = 2.0
# The first warm-up goes on as the kick run, with a code change at each reference edge
# The edges come every 4 ns, half the loop's period, because the deck's time is
# the run's cost: a change moves 90 % of its step within 1 ns of its edge at
# slow, and the window after it starts at 1.5 ns, when the slow tail of the
# bank's plate bias is down to about 20 ppm. The kick run then adds 36 ns to
# the warm-up. The logic acts on each edge as in the loop, so the changes keep
# their own phase in the reference cycle.
# The code acts a registered line's delay (up to 0.9 ns at slow) after its edge, then settles
KICK_PERIOD = 4.5e-9
KICK_SETTLE = 1.5e-9
KICK_GUARD = blocks.KICK_GUARD_S
KICK_LOGIC = [ROOT / "rtl" / "fine_decode.sv", ROOT / "benches" / "kick_cosim.sv"]
# Icarus takes a parameter of at most 64 bits, six for each fine code of the schedule
KICK_STEPS_MAX = 10
KICK_KEYS = ("delay_in", "delay_out", "kick_offsets", "kick_steps", "kick_cpu_s", "kick_run_ns", "logic_lead")
# d_cosim's output delay in loop_tran.sp and loop_settle.sp, and the adc_bridge's into the logic
COSIM_DELAY = 10e-12
LOGIC_BRIDGE_DELAY = 10e-12
# The probe only finds the code near lock, so a coarser step serves
# At 50 steps a cycle the start from the coarse bank's operating point stops
# for a too small time step at slow, so the probe takes 100.
PROBE_UP = 8e-9
PROBE_WINDOW = 4e-9
PROBE_STEPS_PER_CYCLE = 100
# Frequency change across the probe's window that still places the warm-up within WARM_CODES of lock
PROBE_DRIFT_LIMIT_PPM = 200.0
# Initial differential tank voltage that starts the oscillator
TANK_KICK = 0.3
COARSE_NODES = ("sa", "sb", "off", "gate")
# Perturbations of a run outside sign-off
# A reference moved by a fraction of a ps, or another time step, shows that no
# verdict of the bench turns on the last digits of a simulation. Sign-off sets
# neither, and a perturbed run says so in its figures.
REFERENCE_SHIFT = float(os.environ.get("SPILC_REFERENCE_SHIFT_PS", "0")) * 1e-12
STEP_SCALE = float(os.environ.get("SPILC_STEP_SCALE", "1"))
RTL = ["early_capture.sv", "bb_filter.sv", "lock_detect.sv", "band_search.sv", "spilc_seq.sv", "spilc_regs.sv",
       "fine_decode.sv", "line_flop.sv", "line_select.sv", "bank_lines.sv", "spilc_top.sv", "spilc_cosim.sv"]
LOGIC_BITS = ["ref_d", "early_d", "locked_d", "track_d", "prop_d"]
FINE_BITS = [f"f{bit}_d" for bit in range(5, -1, -1)]
INTEGRAL_BITS = [f"i{bit}_d" for bit in range(13, -1, -1)]


def compile_logic(folder, presets, top="spilc_cosim", sources=None):
    """The loop logic, or another top with its ports, as spilc_cosim.vvp in the run folder, with this run's presets."""
    sources = sources or [ROOT / "rtl" / name for name in RTL]
    command = ["iverilog", "-g2012", "-s", top, "-o", str(folder / "spilc_cosim.vvp")]
    for name, value in presets.items():
        command += ["-P", f"{top}.{name}={int(value)}"]
    command += [str(path) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise measure.MeasureError(f"iverilog failed:\n{result.stdout}{result.stderr}")


# Band and fit

def resonance_ac(setup, name, coarse, fine, prop=0):
    _, printed = simulate(setup, name, "tank_ac.sp", {"coarse": coarse, "fine": fine, "prop": prop})
    return printed["f_ac_ghz"] * 1e9


def choose_band(setup, target=None, found=None):
    """The coarse code whose fine code 32 lies nearest the target by .ac, found by binary search."""
    found = {} if found is None else found
    target = target or reference().target

    def at_middle(coarse):
        if coarse not in found:
            found[coarse] = resonance_ac(setup, f"search{coarse:02d}", coarse, 32)
            say(f"coarse {coarse}: {found[coarse] / 1e9:.5f} GHz at fine 32")
        return found[coarse]

    low, high = 0, 63
    while low < high:
        middle = (low + high + 1) // 2
        if at_middle(middle) >= target:
            low = middle
        else:
            high = middle - 1

    # Take the next band when its fine code 32 lies nearer
    if low < 63 and abs(at_middle(low + 1) / target - 1.0) < abs(at_middle(low) / target - 1.0):
        low += 1
    return low


def fit_band(setup, band):
    """The band's slope and prop weight from the tank admittance; its frequency comes from the warm-up."""
    from blocks import resonances
    _, printed = simulate(setup, "fit_ac", "band_ac.sp", {"coarse": band, "bands": 1})
    f_ac = resonances(printed, band)
    slope = (f_ac["full"] - f_ac["zero"]) / 63.0
    prop_codes = (f_ac["zero"] - f_ac["prop"]) / (f_ac["zero"] - f_ac["bit0"])
    fit = {"band": band, "code": 0, "frequency": f_ac["zero"], "slope": slope, "prop_codes": prop_codes,
           "step": STEP_SCALE / (f_ac["zero"] * STEPS_PER_CYCLE),
           "coarse_start": coarse_initial_conditions(coarse_state(setup, band), TANK_KICK)}
    say(f"band {band} by .ac: {f_ac['zero'] / 1e9:.6f} GHz at fine 0, "
        f"{-slope / f_ac['zero'] * 1e6:.1f} ppm a code, prop {prop_codes:.3f} code")
    return fit


def coarse_state(setup, band):
    """The coarse bank's switch nodes and drives at the band's operating point, with each node's share of ta."""
    _, printed = simulate(setup, "coarse_op", "tank_ac.sp", {"coarse": band, "fine": 32, "prop": 0})
    return printed


def coarse_initial_conditions(state, kick):
    """An .ic line that starts the coarse bank at its operating point under the tank's kick.

    The loop logic sets the codes only after time zero, and an open bit's switch node
    rides on the tank through its capacitor, so without this the nodes drift through
    their bias resistors for some 50 ns and pull the oscillator by about 100 ppm."""
    names = [f"coarse_{node}{bit}" for bit in range(6) for node in COARSE_NODES + ("share",)]
    missing = [name for name in names if not math.isfinite(state.get(name, math.nan))]
    if missing:
        raise measure.MeasureError(f"the coarse operating point lacks {', '.join(missing)}")
    terms = []
    for bit in range(6):
        shift = state[f"coarse_share{bit}"] * kick / 2
        levels = {"sa": state[f"coarse_sa{bit}"] + shift, "sb": state[f"coarse_sb{bit}"] - shift,
                  "off": state[f"coarse_off{bit}"], "gate": state[f"coarse_gate{bit}"]}
        terms += [f"v(xcore.xcoarse.{node}{bit})={levels[node]:.6g}" for node in COARSE_NODES]
    return ".ic " + " ".join(terms)


def at_step(frequency, step_from, step_to):
    """A frequency that trap gave at one step, as trap would give it at another."""
    true = math.tan(math.pi * frequency * step_from) / (math.pi * step_from)
    return math.atan(math.pi * true * step_to) / (math.pi * step_to)


def corrected_fit(fit, code, frequency):
    """The fit moved to a measured frequency at one code, with its relative slope kept."""
    scale = frequency / fitted_frequency(fit, code)
    return fit | {"code": code, "frequency": frequency, "slope": fit["slope"] * scale}


def code_for(fit, frequency):
    return fit["code"] + (frequency - fit["frequency"]) / fit["slope"]


def fitted_frequency(fit, code):
    return fit["frequency"] + fit["slope"] * (code - fit["code"])


# Behavioural settling

def logic_clock_edges(histories, ref_edges):
    """The logic's own clock edge nearest each reference edge at the detector pin.

    The logic is clocked by the reference path's own driver, whose edge comes a few
    ps before or after the detector's, so the logic is read against its own clock."""
    times, values = histories["ref_d"]
    rise = times[1:][(values[1:] == 1) & (values[:-1] == 0)]
    edges = np.asarray(ref_edges, dtype=float)
    if rise.size == 0:
        raise measure.MeasureError("the logic's record holds no clock edge")
    nearest = rise[np.abs(rise[None, :] - edges[:, None]).argmin(axis=1)]
    far = np.abs(nearest - edges) > LOGIC_CLOCK_SKEW
    if np.any(far):
        raise measure.MeasureError(f"{np.count_nonzero(far)} reference edges at the detector pin have no logic clock "
                                   f"edge within {LOGIC_CLOCK_SKEW * 1e12:.0f} ps")
    return nearest


def logic_cycles(histories, ref_rise):
    """Logic outputs just before each of the logic's own clock edges."""
    times = np.asarray(ref_rise) - 1e-12
    return {
        "locked": measure.value_at(histories["locked_d"], times),
        "track": measure.value_at(histories["track_d"], times),
        "prop": measure.value_at(histories["prop_d"], times),
        "fine": measure.word_at(histories, FINE_BITS, times),
        "integral": measure.word_at(histories, INTEGRAL_BITS, times),
    }


def settling_start(fit, fine_start):
    """The settling run's first reference edge (s), and the oscillator's phase (cycles) at time 0 for div to come
    PHASE_START_ERROR after it.

    The edge comes a quarter of the reference period in, so the behavioural
    divider's clock starts high, as it does at F_REF. Its div8_flop's slave takes
    its state only while the clock is high, so a run whose clock starts low (below
    about 3.7 GHz with the edge at 2 ns) puts the divider's first edge 16
    oscillator cycles late, half a reference period off."""
    ref_delay = SETTLE_REF_DELAY * reference().period / T_REF
    frequency = fitted_frequency(fit, fine_start)
    first_div = ref_delay + PHASE_START_ERROR
    return ref_delay, 16.0 - frequency * first_div


def settle_behavioural(setup, fit, fine_start, step=SETTLE_STEP, name="settle", delay_in=0.0, delay_out=0.0):
    """Settle the behavioural loop from fine_start.

    delay_in, delay_out (s): from a change of the logic's fine or prop output until the
    capacitance switched in or out acts; none by default.
    """
    ref_delay, phase_start = settling_start(fit, fine_start)
    t_ref = reference().period
    tstop = ref_delay + (SETTLE_CYCLES + TRACE_CYCLES) * t_ref + t_ref * 0.75
    params = {"f_fit": fit["frequency"], "code_fit": fit["code"], "slope": fit["slope"],
              "prop_codes": fit["prop_codes"], "phase_start": phase_start, "ref_delay": ref_delay,
              "tmax": step, "tstop": tstop, "tsave": 0.0, "delay_in": delay_in, "delay_out": delay_out}
    presets = {"PRESET_COARSE": fit["band"], "PRESET_INTEGRAL": fine_start * 256}
    folder = setup.prepare(name, "loop_settle.sp", params)
    (folder / "loop_settle.sp").write_text(with_reference_pulse((folder / "loop_settle.sp").read_text(), t_ref))
    compile_logic(folder, presets)
    say(f"behavioural settling from fine {fine_start}, div {PHASE_START_ERROR * 1e12:.0f} ps late, "
        f"{SETTLE_CYCLES} cycles and {TRACE_CYCLES} more, largest step {step * 1e12:.0f} ps, code change delays "
        f"in {delay_in * 1e12:.0f} ps and out {delay_out * 1e12:.0f} ps")
    printed = ngspice(folder, "loop_settle.sp", reversal_limit=step)
    report_reversals(name, printed)
    return settled_state(setup, folder, presets, ref_delay)


def with_reference_pulse(deck, period):
    """The settling deck with its reference pulse's high time and period written in, in ns.

    The period is written as a number in ns rather than through a parameter,
    because a settling run with a period of 8n and one with a parameter of
    8e-09 took different time steps after the second reference edge."""
    if deck.count("30p ref_timing)") != 1:
        raise measure.MeasureError("the settling deck has no reference pulse to time")
    return deck.replace("30p ref_timing)", f"30p {{{period / 2 * 1e9:.15g}n-30p}} {period * 1e9:.15g}n)")


def report_reversals(name, printed):
    """Say how often the logic took an input late, behind a step that the analog side took back."""
    count = int(printed["cosim_time_reversals"])
    if count:
        say(f"{name}: the logic took an input late {count} times, by at most "
            f"{printed['cosim_reversal_max_ps']:.2f} ps, behind an analog step taken back")
    figure(f"{name}_cosim_time_reversals", count)
    figure(f"{name}_cosim_reversal_max_ps", printed["cosim_reversal_max_ps"])


def settled_state(setup, folder, presets, ref_delay):
    """The logic state, phase error and balance at the preset cycle of a settling run, with its trace."""
    # Reference edges and the decisions captured on their falling edges
    histories = measure.read_vcd(folder / "logic.vcd", ["ref_d", "early_d", "locked_d", "track_d", "prop_d"]
                                 + FINE_BITS + INTEGRAL_BITS)
    ref_times, ref_values = histories["ref_d"]
    ref_rise = ref_times[1:][(ref_values[1:] == 1) & (ref_values[:-1] == 0)]
    ref_fall = ref_times[1:][(ref_values[1:] == 0) & (ref_values[:-1] == 1)]
    if ref_rise.size != SETTLE_CYCLES + TRACE_CYCLES + 1 or ref_fall.size < ref_rise.size:
        raise measure.MeasureError(f"{folder}: {ref_rise.size} reference edges in the logic's record, "
                                   f"{SETTLE_CYCLES + TRACE_CYCLES + 1} were run")
    early = measure.value_at(histories["early_d"], ref_fall[:ref_rise.size])
    if np.any(early < 0):
        raise measure.MeasureError(f"{folder}: a captured decision is unknown")
    cycles = logic_cycles(histories, ref_rise[1:])
    locked = cycles["locked"][:SETTLE_CYCLES]
    lock_cycle = int(np.argmax(locked == 1)) if np.any(locked == 1) else -1
    held = lock_cycle >= 0 and bool(np.all(locked[lock_cycle:] == 1))
    track_cycle = int(np.argmax(cycles["track"] == 1)) if np.any(cycles["track"] == 1) else -1

    # Replay the logic to the preset cycle, for the state the record lacks
    logic = replay_logic(presets, early[:SETTLE_CYCLES], cycles, folder)

    # Reference pin delay and phase errors of the preset cycle and the trace
    time, columns = measure.read_wrdata(folder / "settle.txt", ["ref_det", "div"])
    level = setup.vdd / 2
    t_ref = reference().period
    ref_rise_all = measure.crossings(time, columns["ref_det"], level, "rise")
    delays = reference_pin_delays(ref_rise_all, ref_delay)
    pin_delay = float(np.mean(delays))
    at_preset = delays[np.rint((ref_rise_all - ref_delay) / t_ref).astype(int) == SETTLE_CYCLES]
    if at_preset.size != 1:
        raise measure.MeasureError(f"{folder}: {at_preset.size} reference edges in the preset cycle {SETTLE_CYCLES}")
    recent = time > ref_delay + (SETTLE_CYCLES - RECORD_CYCLES - 0.5) * t_ref
    ref_paired, div_paired = measure.pair_edges(measure.crossings(time[recent], columns["ref_det"][recent], level, "rise"),
                                                measure.crossings(time[recent], columns["div"][recent], level, "rise"))
    errors = div_paired - ref_paired
    numbers = np.rint((ref_paired - pin_delay - ref_delay) / t_ref).astype(int)
    if numbers[0] > SETTLE_CYCLES - RECORD_CYCLES or numbers[-1] < SETTLE_CYCLES + TRACE_CYCLES:
        raise measure.MeasureError(f"{folder}: phase errors from cycle {numbers[0]} to {numbers[-1]} only")
    before = (numbers >= SETTLE_CYCLES - RECORD_CYCLES) & (numbers < SETTLE_CYCLES)
    balance = measure.decision_balance(errors[before], early[numbers[before]])
    trace = (numbers >= SETTLE_CYCLES) & (numbers <= SETTLE_CYCLES + TRACE_CYCLES)

    state = {"integral": logic.filter.integral, "sigma_delta": logic.filter.sigma_delta,
             "track": logic.gears.track, "locked": int(locked[-1]), "early": logic.decision,
             "previous": logic.previous,
             "phase_error": float(errors[numbers == SETTLE_CYCLES][0]), "balance": balance,
             "mean_phase_error": float(np.mean(errors[before])),
             "ref_pin_delay": float(at_preset[0]), "ref_pin_delay_mean": pin_delay,
             "trace_errors": errors[trace].tolist(), "trace_decisions": early[numbers[trace]].tolist(),
             "trace_fine": cycles["fine"][SETTLE_CYCLES - 1:].tolist(),
             "lock_cycle": lock_cycle, "track_cycle": track_cycle, "held": held,
             "fine": int(cycles["fine"][SETTLE_CYCLES - 1])}
    say(f"settled: track from cycle {track_cycle}, locked from cycle {lock_cycle}, held {held}, "
        f"integral {state['integral'] / 256:.3f} at cycle {SETTLE_CYCLES}, phase error there "
        f"{state['phase_error'] * 1e12:.2f} ps, balance {balance * 1e12:.2f} ps, mean of the last "
        f"{RECORD_CYCLES} cycles {state['mean_phase_error'] * 1e12:.2f} ps, reference delay to the "
        f"detector pin {state['ref_pin_delay'] * 1e12:.2f} ps there, {delays.min() * 1e12:.2f} to "
        f"{delays.max() * 1e12:.2f} ps over the run")
    say(f"behavioural trace: phase errors (ps) {np.round(errors[trace] * 1e12, 2).tolist()}, "
        f"decisions {state['trace_decisions']}, fine {state['trace_fine']}")
    figure("settle_lock_cycle", lock_cycle)
    figure("settle_phase_error_ps", state["phase_error"] * 1e12)
    figure("settle_balance_ps", balance * 1e12)
    figure("ref_pin_delay_ps", state["ref_pin_delay"] * 1e12)
    figure("ref_pin_delay_spread_ps", np.ptp(delays) * 1e12)
    (folder / "state.json").write_text(json.dumps(state, indent=1))
    return state, cycles


def reference_pin_delays(ref_rise, ref_delay):
    """Delay from each reference source edge's start to its crossing at the detector pin, one a cycle."""
    ref_rise = np.asarray(ref_rise, dtype=float)
    if ref_rise.size < 2:
        raise measure.MeasureError(f"{ref_rise.size} reference edges at the detector pin, 2 or more are needed")
    t_ref = reference().period
    delays = ref_rise - ref_delay - np.rint((ref_rise - ref_delay) / t_ref) * t_ref
    if np.ptp(delays) > PIN_DELAY_SPREAD or not 0 < np.min(delays) < t_ref / 2:
        raise measure.MeasureError(f"the reference delay to the detector pin runs from {delays.min() * 1e12:.2f} to "
                                   f"{delays.max() * 1e12:.2f} ps, which is not one path")
    return delays


def reference_delay(setup):
    """Delay from a reference source edge's start to the detector pin, through the reference path."""
    _, printed = simulate(setup, "ref_delay", "ref_delay.sp", {})
    say(f"reference path: {printed['ref_delay_ps']:.2f} ps from the source to the detector pin")
    return printed["ref_delay_ps"] * 1e-12


def replay_logic(presets, decisions, cycles, where):
    """The model's bit-true filter and gears run through the captured decisions, checked against the record.

    cycles holds the record's values before the second reference edge onwards; the state
    returned is that before the edge after the last decision. The model's lock detector
    lacks the divider checks and declares lock earlier, so its state is not taken."""
    logic = model_loop.Logic.preset(presets)
    for number, decision in enumerate(decisions):
        logic.rising_edge()
        logic.falling_edge(decision)
        replayed = {"integral": logic.filter.integral, "fine": logic.filter.fine, "prop": logic.filter.prop,
                    "track": logic.gears.track}
        recorded = {name: int(cycles[name][number]) for name in replayed}
        if replayed != recorded:
            raise measure.MeasureError(f"{where}: the logic's replay departs from its record after reference edge "
                                       f"{number}: {replayed} against {recorded}")
    return logic


# Transistor run

def reference_wave(edges, vdd, period=None, low_points=()):
    """PWL points of a reference with rising edges at the given times, 30 ps edges, 50 % duty of period.

    period is the reference's in force by default.
    low_points are times before the first edge at which the low reference takes a
    point of its own; ngspice lands a time step on every PWL point."""
    period = period or reference().period
    points = [(0.0, 0.0)] + [(time, 0.0) for time in low_points]
    for edge in edges:
        points += [(edge, 0.0), (edge + 30e-12, vdd), (edge + period / 2, vdd), (edge + period / 2 + 30e-12, 0.0)]
    points.append((points[-1][0] + period, 0.0))
    return " ".join(f"{time:.6e} {value:.4g}" for time, value in points)


@functools.cache
def line_driver(setup):
    """Driver model of the bank and code lines, from the line bench at this corner.

    The bench clocks the line flip-flops from the reference edge at the logic's
    clock pin through the routed clock tree, and drives each line through its
    line cell into its routed wire and the bank, so the model also holds the
    delay from that edge to the switch threshold and each line's routed wire.
    """
    before = cpu_seconds()
    wires = measure.line_wires()
    params = {f"wire_{sense}{unit}": wires[f"{sense}{unit}"]
              for unit in measure.LINE_UNITS for sense in measure.LINE_SENSES}
    _, printed = simulate(setup, "line_driver", "line_driver.sp", params, extra=["benches/logic_lines.sp"])
    model = measure.line_driver_model(printed) | {"wires": wires}
    cpu = cpu_seconds() - before
    unit = measure.LINE_UNITS[0]
    gap_in, gap_out = model["line_gaps"][measure.LINE_UNITS[-1]]
    say(f"output cell sg13g2_buf_8: {model['line_r_high']:.0f} ohm high, {model['line_r_low']:.0f} ohm low, "
        f"{model['line_capacitance'] * 1e15:.1f} fF on the prop line, edges "
        f"{printed[f'line_rise_on{unit}'] * 1e12:.1f} ps up and {printed[f'line_fall_on{unit}'] * 1e12:.1f} ps down, "
        f"ramps {model['line_rise'] * 1e12:.1f} and {model['line_fall'] * 1e12:.1f} ps; {cpu:.1f} CPU-s")
    say(f"registered lines: {model['line_delay_rise'] * 1e12:.0f} ps rising and {model['line_delay_fall'] * 1e12:.0f} ps "
        f"falling from the reference edge at the logic's clock pin to the switch threshold of "
        f"{model['line_threshold']:.3f} V; unit {measure.LINE_UNITS[-1]}'s on line crosses it {gap_in * 1e12:+.1f} ps "
        f"after its off line switched in and its off line {gap_out * 1e12:+.1f} ps after its on line switched out")
    for name, cell in model["classes"].items():
        say(f"line cell sg13g2_{name} on unit {cell['unit']}'s {cell['sense']} line: {cell['line_r_high']:.0f} ohm "
            f"high, {cell['line_r_low']:.0f} ohm low, {cell['line_capacitance'] * 1e15:.1f} fF on the line, ramps "
            f"{cell['line_rise'] * 1e12:.1f} and {cell['line_fall'] * 1e12:.1f} ps, threshold "
            f"{cell['line_delay_rise'] * 1e12:.0f} ps rising and {cell['line_delay_fall'] * 1e12:.0f} ps falling")
        figure(f"line_{name}_delay_rise_ps", cell["line_delay_rise"] * 1e12)
        figure(f"line_{name}_delay_fall_ps", cell["line_delay_fall"] * 1e12)
    for number in measure.LINE_UNITS:
        cell_in, cell_out = model["line_gaps"][number]
        say(f"unit {number}: on line against off line {cell_in * 1e12:+.1f} ps switched in and "
            f"{cell_out * 1e12:+.1f} ps switched out at the threshold")
    figure("line_r_high_ohm", model["line_r_high"])
    figure("line_r_low_ohm", model["line_r_low"])
    figure("line_rise_ps", printed[f"line_rise_on{unit}"] * 1e12)
    figure("line_fall_ps", printed[f"line_fall_on{unit}"] * 1e12)
    figure("line_delay_rise_ps", model["line_delay_rise"] * 1e12)
    figure("line_delay_fall_ps", model["line_delay_fall"] * 1e12)
    figure("line_gap_in_ps", gap_in * 1e12)
    figure("line_gap_out_ps", gap_out * 1e12)
    figure("line_driver_cpu_s", cpu)
    return model


def deck_line_delays(driver, vdd):
    """The registered lines' delay left to the loop deck's d_buffer after its bridges and the ramp's own time.

    The logic changes a line one adc_bridge and one d_cosim delay after the
    clock crosses half of vdd, and the ramp through logic_line takes its own
    time to the switch threshold, so the rest of the bench's delay waits in
    the deck's d_buffer. driver is one line cell's model.
    """
    rise, fall = measure.ramp_threshold_times(driver, vdd)
    ahead = LOGIC_BRIDGE_DELAY + COSIM_DELAY
    delays = (driver["line_delay_rise"] - ahead - rise, driver["line_delay_fall"] - ahead - fall)
    if min(delays) < 1e-12:
        raise measure.MeasureError(f"the line bench's delays {driver['line_delay_rise'] * 1e12:.1f} and "
                                   f"{driver['line_delay_fall'] * 1e12:.1f} ps are shorter than the deck's bridges "
                                   f"and ramps ({ahead * 1e12:.0f} ps, {rise * 1e12:.1f} and {fall * 1e12:.1f} ps)")
    return delays


def write_transistor_run(setup, name, fit, presets, ref_edges, tstop, tsave, logic_release=0.5e-9, driver=None,
                         period=None, low_points=(), kick_codes=None):
    """A run folder of the whole deck; kick_codes replaces the loop logic by the kick run's schedule."""
    driver = driver or line_driver(setup)
    params = {"tmax": fit["step"], "tstop": tstop, "tsave": tsave, "ta_start": TANK_KICK, "div_release": 0.6e-9,
              "logic_release": logic_release, "coarse_start": fit["coarse_start"]}
    params |= {key: driver[key] for key in ("line_r_high", "line_r_low", "line_c_out")}
    # Each line cell's own model, on the deck's lines of that cell
    for cell_name, cell in driver["classes"].items():
        params |= {f"{key}_{cell_name}": cell[key]
                   for key in ("line_r_high", "line_r_low", "line_c_out", "line_rise", "line_fall")}
        params |= dict(zip((f"line_delay_rise_{cell_name}", f"line_delay_fall_{cell_name}"),
                           deck_line_delays(cell, setup.vdd)))
    params |= {f"wire_{name}": wire for name, wire in driver["wires"].items()}
    folder = setup.prepare(name, "loop_tran.sp", params, extra=["spice/spilc_core.sp", "benches/logic_lines.sp"])
    deck = (folder / "loop_tran.sp").read_text()
    wave = reference_wave(ref_edges, setup.vdd, period, low_points)
    deck = deck.replace("Vref ref_source 0 PWL(ref_wave)", f"Vref ref_source 0 PWL({wave})")
    (folder / "loop_tran.sp").write_text(deck)
    if kick_codes is None:
        compile_logic(folder, presets)
    else:
        compile_logic(folder, kick_parameters(presets["PRESET_COARSE"], kick_codes), "kick_cosim", KICK_LOGIC)
    return folder


# Logic state that a settling's replay adds to the presets
REPLAYED_PRESETS = {"sigma_delta": "PRESET_SIGMA_DELTA", "previous": "PRESET_PREVIOUS"}


def transistor_presets(fit, state, warm_code, div_state, acquire=False):
    """Presets of a transistor run; fine holds the warm-up's code until the first reference edge.

    acquire starts the settled integral in the acquire gear with no sign changes counted. The
    sequencer then starts in acquire too, because a locked preset would put it in the track gear.
    """
    track = 0 if acquire else state["track"]
    locked = 0 if acquire else state["locked"]
    presets = {"PRESET_COARSE": fit["band"], "PRESET_INTEGRAL": state["integral"], "PRESET_FINE": warm_code,
               "PRESET_TRACK": track, "PRESET_LOCKED": locked, "PRESET_EARLY": state["early"],
               "PRESET_DIV_SAMPLED": div_state, "PRESET_ACQUIRE_CHANGES": 15 if track else 0}
    presets |= {preset: int(state[name]) for name, preset in REPLAYED_PRESETS.items() if name in state}
    return presets


def johnson_state(columns, time, at, level):
    if not time[0] <= at <= time[-1]:
        raise measure.MeasureError(f"the divider's state is wanted at {at * 1e9:.4f} ns, outside the record "
                                   f"from {time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns")
    bits = [int(np.interp(at, time, columns[name]) > level) for name in ("s3", "s2", "s1", "s0")]
    return bits[0] * 8 + bits[1] * 4 + bits[2] * 2 + bits[3]


LOOP_COLUMNS = ["osc", "ref_det", "div", "early", "clk_out", "s3", "s2", "s1", "s0", "i_vdd", "i_vdda"]


def warm_up_length():
    """The warm-up's length, drawn out with a reference slower than F_REF, whose band's divider edges come later."""
    return WARM_UP * max(1.0, reference().period / T_REF)


def warm_up(setup, fit, code, name="warm", kick=False):
    """The start of every transistor run with the reference held low: frequency and divider edge.

    With kick the run goes on as the kick run, whose delays of capacitance switched
    in and out join the result; the warm-up's own figures come from its first warm_up_length()."""
    level = setup.vdd / 2
    length_kept = warm_up_length()
    time, columns, cpu = warm_up_run(setup, fit, code, name, length_kept, kick)
    record = (time, columns)
    length = time[-1]

    # Keep the warm-up's own record, which ends where the first kick edge starts
    kept = time <= length_kept
    time, columns = time[kept], {signal: values[kept] for signal, values in columns.items()}

    # Extrapolate the oscillator's settling to its final frequency
    # The tank amplitude and the bias still settle at the end of the warm-up,
    # with a time constant of a few ns, and the runs last 80 ns more.
    edges = measure.crossings(time, columns["osc"], 0.0, "rise", signal="tank")
    middles = (edges[1:] + edges[:-1]) / 2
    inside = middles >= length_kept - WARM_WINDOW
    if np.count_nonzero(inside) < 10:
        raise measure.MeasureError(f"{name}: {np.count_nonzero(inside)} oscillator cycles in the warm-up's window")
    frequency, settling = settled_frequency(middles[inside], 1.0 / np.diff(edges)[inside])
    drift = (frequency / settling["last"] - 1.0) * 1e6

    # Find the divider's second edge, where the transistor runs place the reference
    # The first edge primes the detector, whose first decision after the deck's
    # start is biased by its fully restored input stages.
    div_rise = measure.crossings(time, columns["div"], level, "rise")
    if len(div_rise) < 2:
        raise measure.MeasureError(f"{name}: the divider gave {len(div_rise)} edges in {length_kept * 1e9:.1f} ns")
    start = div_rise[1]
    div_state = johnson_state(columns, time, start + 20e-12, level)
    say(f"warm-up: {settling['last'] / 1e9:.6f} GHz at its end, settling to {frequency / 1e9:.6f} GHz "
        f"({drift:+.1f} ppm, time constant {settling['tau'] * 1e9:.2f} ns, residual {settling['residual_ppm']:.1f} ppm "
        f"rms); divider's second edge at {start * 1e9:.4f} ns, state {div_state:04b}; "
        f"{cpu:.0f} CPU-s for {length * 1e9:.1f} ns, {cpu / (length * 1e9):.1f} CPU-s a ns")
    warm = {"code": code, "frequency": frequency, "drift_ppm": drift, "div_edge": start, "div_state": div_state,
            "cpu_s": cpu}
    if not kick:
        return warm

    # Measure the kicks in the rest of the record
    codes = kick_codes(code)
    clock_edges = kick_clock_edges(setup.folder / name, kick_changes(*record, level, codes), codes)
    driver = line_driver(setup)
    line_delay = max(driver["line_delay_rise"], driver["line_delay_fall"])
    return warm | kick_figures(*record, level, codes, clock_edges, line_delay) | {"kick_cpu_s": cpu,
                                                                                  "kick_run_ns": length * 1e9}


def warm_up_run(setup, fit, code, name, length, kick=False):
    """The whole deck from its start with the reference held low, at the fit's step.

    With kick the run goes on past length with the kick run's logic and reference edges."""
    state = {"integral": code * 256, "track": 0, "locked": 0, "early": 0}
    presets = transistor_presets(fit, state, code, 0)
    if kick:
        # Keep the warm-up's own PWL point one reference period in, because ngspice lands a step
        # on it, so the kick run's record up to length is the warm-up's own
        codes = kick_codes(code)
        edges = kick_edges(length, codes)
        tstop = edges[-1] + KICK_PERIOD
        folder = write_transistor_run(setup, name, fit, presets, edges, tstop, 0.0, period=KICK_PERIOD,
                                      low_points=(reference().period,), kick_codes=codes)
        say(f"warm-up of the transistor deck at coarse {fit['band']}, fine {code}, {length * 1e9:.1f} ns, then "
            f"{len(edges)} code changes {KICK_PERIOD * 1e9:.0f} ns apart to {tstop * 1e9:.1f} ns, "
            f"at {fit['step'] * 1e12:.3f} ps")
    else:
        folder = write_transistor_run(setup, name, fit, presets, [], length, 0.0)
        say(f"warm-up of the transistor deck at coarse {fit['band']}, fine {code}, {length * 1e9:.1f} ns "
            f"at {fit['step'] * 1e12:.3f} ps")
    before = cpu_seconds()
    report_reversals(name, ngspice(folder, "loop_tran.sp", reversal_limit=fit["step"]))
    cpu = cpu_seconds() - before
    time, columns = measure.read_wrdata(folder / "loop.txt", LOOP_COLUMNS)
    return time, columns, cpu


# Kick run

def kick_codes(warm_code):
    """(fine, prop) of the kick run from its start: the warm code, then the blocks bench's kick codes."""
    return [(warm_code, 0)] + list(blocks.KICK_CODES)


def kick_parameters(coarse, codes):
    """Parameters of the kick run's logic: the coarse code and the schedule of (fine, prop)."""
    if not 0 < len(codes) <= KICK_STEPS_MAX:
        raise measure.MeasureError(f"the kick logic holds 1 to {KICK_STEPS_MAX} codes, not {len(codes)}")
    return {"COARSE": coarse, "STEPS": len(codes),
            "FINE_SCHEDULE": sum(fine << (6 * index) for index, (fine, _) in enumerate(codes)),
            "PROP_SCHEDULE": sum(prop << index for index, (_, prop) in enumerate(codes))}


def kick_edges(start, codes):
    """Reference source edges of the kick run from start, one for each change of codes."""
    return [start + index * KICK_PERIOD for index in range(len(codes) - 1)]


def kick_changes(time, columns, level, codes):
    """The kick run's reference edges at the detector pin, one for each change of codes after the warm-up."""
    ref_rise = measure.crossings(time, columns["ref_det"], level, "rise", signal="ref_det")
    changes = ref_rise[ref_rise > warm_up_length()]
    if changes.size != ref_rise.size or changes.size != len(codes) - 1:
        raise measure.MeasureError(f"the kick run has {ref_rise.size - changes.size} reference edges at the detector "
                                   f"pin in the warm-up and {changes.size} after it, 0 and {len(codes) - 1} were run")
    return changes


def kick_clock_edges(folder, changes, codes):
    """The logic's clock edge at each change, with the codes that the logic gave checked against codes."""
    histories = measure.read_vcd(folder / "logic.vcd", ["ref_d", "prop_d"] + FINE_BITS)
    clock_edges = logic_clock_edges(histories, changes)

    # Read each code just before the edge that ends it, and the last one after the last edge
    times = np.append(clock_edges - 1e-12, clock_edges[-1] + KICK_PERIOD / 2)
    fine = measure.word_at(histories, FINE_BITS, times)
    prop = measure.value_at(histories["prop_d"], times)
    found = [(int(code), int(unit)) for code, unit in zip(fine, prop)]
    if found != [tuple(code) for code in codes]:
        raise measure.MeasureError(f"{folder}: the logic gave codes {found} in the kick run, not {codes}")
    return clock_edges


def kick_figures(time, columns, level, codes, clock_edges=None, line_delay=0.0):
    """Kicks of the kick run's changes and the delays of capacitance switched in and out.

    Each change is timed by its reference edge at the detector pin, and the first,
    from the warm code, only starts the window before the next. The logic's own
    clock edges can lead the detector's, so each window before a change ends by
    that lead earlier, before a line can move."""
    changes = kick_changes(time, columns, level, codes)
    pin_delays = changes - np.asarray(kick_edges(warm_up_length(), codes))
    guard = KICK_GUARD
    if clock_edges is not None:
        guard += max(0.0, float(np.max(changes - clock_edges)))

    # Fit the phase offsets and the delays
    # Each window after a change starts once the registered lines have moved and the bank has settled.
    settle = KICK_SETTLE + line_delay
    edges = measure.crossings(time, columns["osc"], 0.0, "rise", signal="tank")
    offsets, steps, _ = measure.phase_offsets(edges, changes[1:], settle, guard, changes[0] + settle)
    delay_in, delay_out = measure.change_delays(offsets, *blocks.change_weights(steps, codes[1:]))

    # Check that the acquire changes have moved before their windows start
    acquire = [changes[1 + index] for index in blocks.KICK_PAIRS["acquire"]]
    settle90 = max(blocks.settle_fraction_time(edges, change, 0.9, settle, KICK_PERIOD) for change in acquire)
    if settle90 > settle:
        raise measure.MeasureError(f"the acquire change reaches 90 % of its step {settle90 * 1e9:.2f} ns after its "
                                   f"edge, too late for windows that start {settle * 1e9:.2f} ns after it")
    say(f"kick run: reference edges at the detector pin {pin_delays.min() * 1e12:.1f} to "
        f"{pin_delays.max() * 1e12:.1f} ps after the source's, windows end {guard * 1e12:.1f} ps before them; "
        f"offsets (ps) {np.round(offsets * 1e12, 3).tolist()}, steps (ppm) {np.round(steps * 1e6, 1).tolist()}")
    blocks.report_pairs(offsets, steps, codes[1:], "loop_")
    say(f"capacitance switched in acts {delay_in * 1e12:.0f} ps and switched out {delay_out * 1e12:.0f} ps "
        f"after the reference edge at the detector pin, the registered lines' {line_delay * 1e12:.0f} ps included; "
        f"the acquire changes reach 90 % within {settle90 * 1e9:.2f} ns")
    figure("loop_code_line_delay_ps", line_delay * 1e12)
    figure("loop_code_delay_in_ps", delay_in * 1e12)
    figure("loop_code_delay_out_ps", delay_out * 1e12)
    lead = float(np.mean(changes - clock_edges)) if clock_edges is not None else 0.0
    return {"delay_in": delay_in, "delay_out": delay_out, "kick_offsets": offsets.tolist(),
            "kick_steps": steps.tolist(), "logic_lead": lead}


def model_code_change(warm):
    """The kick run's delays for the model, which changes the code at the reference edge.

    A change can act a few tens of ps before the detector's reference edge, because
    the logic's clock leads it; both delays then move to start at that edge, which
    keeps the difference between them that makes the kick."""
    shift = max(0.0, -min(warm["delay_in"], warm["delay_out"]))
    if shift:
        say(f"model: the code change acts {shift * 1e12:.0f} ps before the reference edge at the detector, "
            f"so both delays start at that edge")
    return model_loop.CodeChange(warm["delay_in"] + shift, warm["delay_out"] + shift)


def logic_delays(warm):
    """The kick run's delays counted from the logic's output change, as the behavioural deck applies them.

    The logic's clock leads the detector's reference edge by the kick run's lead, and
    its outputs change one co-simulation delay after that clock."""
    shift = warm["logic_lead"] - COSIM_DELAY
    return warm["delay_in"] + shift, warm["delay_out"] + shift


def probe(setup, fit_ac, code):
    """The deck's frequency at one code from a short run at a coarser step, as the runs' step would give it."""
    step = 1.0 / (fit_ac["frequency"] * PROBE_STEPS_PER_CYCLE)
    time, columns, cpu = warm_up_run(setup, fit_ac | {"step": step}, code, "probe", PROBE_UP)
    edges = measure.crossings(time, columns["osc"], 0.0, "rise", signal="tank")
    frequency, drift = window_frequency(edges[edges >= PROBE_UP - PROBE_WINDOW])
    if abs(drift) > PROBE_DRIFT_LIMIT_PPM:
        raise measure.MeasureError(f"the probe's oscillator moves by {drift:+.1f} ppm within its window, "
                                   f"more than the {PROBE_DRIFT_LIMIT_PPM:.0f} ppm that can place the warm-up")
    say(f"probe: {frequency / 1e9:.6f} GHz over the last {PROBE_WINDOW * 1e9:.0f} ns, {drift:+.1f} ppm between "
        f"its halves; {cpu:.0f} CPU-s")
    return at_step(frequency, step, fit_ac["step"])


def window_frequency(edges):
    """Mean frequency of rising edges, and its change from the first half to the second in ppm."""
    if len(edges) < 9:
        raise measure.MeasureError(f"{len(edges)} oscillator edges in the probe's window, 9 or more are needed")
    middle = len(edges) // 2
    first = middle / (edges[middle] - edges[0])
    second = (len(edges) - 1 - middle) / (edges[-1] - edges[middle])
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    return float(frequency), float((second / first - 1.0) * 1e6)


def probed_fit(setup, fit_ac):
    """The .ac fit moved to the probe's frequency near lock, and the probe's offset from .ac in ppm."""
    probe_code = int(np.clip(round(code_for(fit_ac, reference().target)), 0, 63))
    fit = corrected_fit(fit_ac, probe_code, probe(setup, fit_ac, probe_code))
    offset = (fit["frequency"] / fitted_frequency(fit_ac, probe_code) - 1.0) * 1e6
    say(f"probe runs {offset:+.1f} ppm from the .ac fit of band {fit_ac['band']} at fine {probe_code}; "
        f"lock expected at fine {code_for(fit, reference().target):.2f}")
    return fit, offset


def fit_to_warm_up(setup, fit_ac, found=None):
    """The fit moved to the warm-up's frequency, with the warm-up at most WARM_CODES from lock."""
    # Find the code near lock with a short probe at a coarser step
    fit, offset = probed_fit(setup, fit_ac)

    # Move the band by the probe's offset when lock lies near a rail
    # The step runs' acquire kick moves the code by 8, so lock must lie well inside.
    target = reference().target
    if not LOCK_MARGIN <= code_for(fit, target) <= 63 - LOCK_MARGIN:
        band = choose_band(setup, target / (1.0 + offset * 1e-6), found)
        if band != fit_ac["band"]:
            say(f"band {band} puts lock nearer fine 32 with the probe's offset of {offset:+.1f} ppm")
            fit_ac = fit_band(setup, band)
            fit, _ = probed_fit(setup, fit_ac)
    return warm_up_near_lock(setup, fit, fit_ac)


def warm_up_near_lock(setup, fit, fit_ac, own_logic=False):
    """The probed fit moved to the warm-up's, with the warm-up at most WARM_CODES from lock, and its offset from .ac.

    own_logic warms up a second time at any distance from lock, with the
    transistor runs' own logic in place of the kick run's, and the runs take
    its divider edge."""
    target = reference().target
    warm_code = int(np.clip(round(code_for(fit, target)), 0, 63))

    # Warm up at the transistor runs' step nearest lock, and measure the kicks there
    warm = warm_up(setup, fit, warm_code, kick=True)
    kicks = {key: warm[key] for key in KICK_KEYS}
    fit = corrected_fit(fit, warm_code, warm["frequency"])
    lock_code = code_for(fit, target)
    say(f"lock expected at fine {lock_code:.2f} after the warm-up")

    # Warm up again nearer lock, because the .ac slope is good to 1 % only
    if own_logic or abs(lock_code - warm_code) > WARM_CODES:
        warm_code = int(np.clip(round(lock_code), 0, 63))
        warm = warm_up(setup, fit, warm_code, name="warm_near") | kicks
        fit = corrected_fit(fit, warm_code, warm["frequency"])
        say(f"lock expected at fine {code_for(fit, target):.2f} after the second warm-up")
    offset = (warm["frequency"] / fitted_frequency(fit_ac, warm_code) - 1.0) * 1e6
    return fit, warm, offset


def settled_frequency(times, frequencies):
    """Final value of an exponential fitted to cycle-by-cycle frequencies."""
    start = times[0]

    def model(x, final, amplitude, tau):
        return final + amplitude * np.exp(-(x - start) / tau)

    # Take a window that has already settled as it is
    # Its exponential has no amplitude to fit, and its time constant comes out at random.
    half = len(times) // 2
    halves_ppm = (np.mean(frequencies[half:]) / np.mean(frequencies[:half]) - 1.0) * 1e6
    if abs(halves_ppm) < SETTLED_PPM:
        final = float(np.mean(frequencies))
        residual = frequencies - final
        return final, {"tau": 0.0, "last": final, "residual_ppm": float(residual.std() / final * 1e6)}

    guess = (frequencies[-1], frequencies[0] - frequencies[-1], WARM_WINDOW / 2)
    try:
        values, _ = curve_fit(model, times, frequencies, p0=guess, maxfev=2000)
    except RuntimeError as error:
        raise measure.MeasureError(f"the warm-up's settling does not fit an exponential: {error}") from None
    final, _, tau = values
    if not (0 < tau < 4 * WARM_WINDOW):
        raise measure.MeasureError(f"the warm-up settles with a time constant of {tau * 1e9:.2f} ns, "
                                   f"beyond what its {WARM_WINDOW * 1e9:.0f} ns window can judge")
    residual = frequencies - model(times, *values)
    last = model(times[-1], *values)
    return float(final), {"tau": float(tau), "last": float(last), "residual_ppm": float(residual.std() / final * 1e6)}


def reference_edges(warm, state, cycles, step_after, phase_step):
    """Reference rising edges that meet the warm-up's divider edge at the preset cycle's phase error.

    A priming edge one period earlier meets the divider's first edge while the logic is held in reset."""
    first_ref = warm["div_edge"] - state["phase_error"] - state["ref_pin_delay"] + state.get("placement", 0.0)
    period = reference().period
    return [first_ref + k * period + (phase_step if k >= step_after else 0.0) for k in range(-1, cycles + 1)]


def placement(ref_rise, div_rise, placed, settled_error, source):
    """The last paired cycle's phase error (div less ref) and how much later the reference must come."""
    ref_paired, div_paired = measure.pair_edges(ref_rise, div_rise)
    if ref_paired.size != placed:
        raise measure.MeasureError(f"{source}: {ref_paired.size} paired edges in the placement run, "
                                   f"{placed} were placed")
    error = float(div_paired[-1] - ref_paired[-1])
    correction = error - settled_error
    if abs(correction) > PLACE_LIMIT:
        raise measure.MeasureError(f"{source}: the first judged cycle starts {correction * 1e12:+.2f} ps from the "
                                   f"settled phase error, more than a placement of {PLACE_LIMIT * 1e12:.0f} ps mends")
    return error, correction


def first_edges_run(setup, name, fit, state, warm, tstop):
    """A run of the whole deck from the settled state with the priming and first judged reference edges.

    Its folder, record and CPU-s."""
    presets = transistor_presets(fit, state, warm["code"], warm["div_state"])
    edges = reference_edges(warm, state, 0, STEP_AFTER, 0.0)
    folder = write_transistor_run(setup, name, fit, presets, edges, tstop, edges[0] - PLACE_AFTER,
                                  logic_release=edges[1] - 2e-9)
    before = cpu_seconds()
    report_reversals(name, ngspice(folder, "loop_tran.sp", reversal_limit=fit["step"]))
    cpu = cpu_seconds() - before
    time, columns = measure.read_wrdata(folder / "loop.txt", LOOP_COLUMNS)
    return folder, time, columns, cpu


def place_reference(setup, fit, state, warm):
    """How much later the reference must come for the first judged cycle to start at the settled phase error.

    The detector's pins load each other, so the div edge moves by about a ps when a
    reference edge meets it, and the warm-up has none. A run of the whole deck to the
    first judged edge measures that cycle's phase error with both edges present."""
    edges = reference_edges(warm, state, 0, STEP_AFTER, 0.0)
    tstop = edges[-1] + state["ref_pin_delay"] + PLACE_AFTER
    say(f"placement run of the whole deck to the first judged edge, {tstop * 1e9:.1f} ns")
    folder, time, columns, cpu = first_edges_run(setup, "place", fit, state, warm, tstop)
    level = setup.vdd / 2
    error, correction = placement(measure.crossings(time, columns["ref_det"], level, "rise"),
                                  measure.crossings(time, columns["div"], level, "rise"),
                                  len(edges), state["phase_error"], folder)
    say(f"placement: the first judged cycle starts at {error * 1e12:.3f} ps against the settled "
        f"{state['phase_error'] * 1e12:.3f} ps, so the reference moves {correction * 1e12:+.3f} ps; {cpu:.0f} CPU-s")
    figure("placement_error_ps", error * 1e12)
    figure("placement_correction_ps", correction * 1e12)
    figure("placement_cpu_s", cpu)
    return correction


def run_transistors(setup, fit, state, warm, cycles, steps, acquire=()):
    """The whole deck from the settled state, one run for each reference step, side by side."""
    folders = {}
    for name, phase_step in steps.items():
        presets = transistor_presets(fit, state, warm["code"], warm["div_state"], acquire=name in acquire)
        edges = [edge + REFERENCE_SHIFT for edge in reference_edges(warm, state, cycles, STEP_AFTER, phase_step)]
        tstop = edges[-1] + 0.5e-9

        # Release the logic between the priming cycle's falling edge and the first judged edge
        folders[name] = write_transistor_run(setup, name, fit, presets, edges, tstop, edges[1] - 2e-9,
                                             logic_release=edges[1] - 2e-9)
    say(f"transistor runs {', '.join(steps)} of {cycles} reference cycles to {tstop * 1e9:.1f} ns "
        f"at {fit['step'] * 1e12:.3f} ps, {min(WORKERS, len(steps))} at once")
    before = cpu_seconds()
    started = time_now()
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(ngspice, folder, "loop_tran.sp", reversal_limit=fit["step"])
                   for name, folder in folders.items()}
        for name, future in futures.items():
            report_reversals(name, future.result())
    cpu = cpu_seconds() - before
    wall = time_now() - started
    say(f"transistor runs took {cpu:.0f} CPU-s, {wall:.0f} s wall, "
        f"{cpu / (len(steps) * tstop * 1e9):.1f} CPU-s a ns")
    return folders, {"cpu_s": cpu, "wall_s": wall, "cpu_s_per_ns": cpu / (len(steps) * tstop * 1e9)}


def transistor_figures(setup, fit, state, folder, step_after, phase_step):
    level = setup.vdd / 2
    time, columns = measure.read_wrdata(folder / "loop.txt", LOOP_COLUMNS)
    histories = measure.read_vcd(folder / "logic.vcd", LOGIC_BITS + FINE_BITS + INTEGRAL_BITS)
    ref_rise = measure.crossings(time, columns["ref_det"], level, "rise")
    ref_fall = measure.crossings(time, columns["ref_det"], level, "fall")
    div_rise = measure.crossings(time, columns["div"], level, "rise")
    osc_rise = measure.crossings(time, columns["osc"], 0.0, "rise")
    clock_rise = measure.crossings(time, columns["clk_out"], level, "rise")

    # Pair every reference edge with its divider edge
    ref_paired, div_paired = measure.pair_edges(ref_rise, div_rise)
    errors = div_paired - ref_paired
    cycles = len(errors) - 1
    if cycles < CYCLES:
        raise measure.MeasureError(f"{folder}: {cycles} paired reference cycles, {CYCLES} were run")
    counts = measure.period_counts(osc_rise, div_paired)
    count_errors = measure.count_errors(counts, RATIO)

    # Decisions as the logic captured them, on ref's falling edges
    falls = np.array([ref_fall[np.searchsorted(ref_fall, edge)] for edge in ref_paired[:-1]])
    decisions = np.array([int(np.interp(edge, time, columns["early"]) > level) for edge in falls])

    # Judge each decision's sign against the settled balance, which holds the detector's offset
    wrong_sign, skipped = measure.decision_sign_errors(errors[:-1] - state["balance"], decisions,
                                                       dead_band=SIGN_DEAD_BAND)
    logic = logic_cycles(histories, logic_clock_edges(histories, ref_paired))
    track = bool(np.all(logic["track"] == 1))
    mode = "track" if track else "acquire"
    codes = (logic["prop"] if track else logic["fine"])[1:]
    wrong_step = measure.code_step_errors(decisions, codes, mode)
    locked_through = bool(np.all(logic["locked"] == 1))
    step_failed = 0
    if phase_step:
        step_failed = measure.step_correction_errors(decisions, codes, step_after, 1 if phase_step > 0 else -1,
                                                     mode, window=STEP_WINDOW)

    # Oscillator against the corrected fit, at the codes in force over the run
    window = (ref_paired[0], ref_paired[cycles])
    osc_window = osc_rise[(osc_rise >= window[0]) & (osc_rise < window[1])]
    f_osc = (len(osc_window) - 1) / (osc_window[-1] - osc_window[0])
    mean_code = float(np.mean(logic["fine"][1:]) + fit["prop_codes"] * np.mean(logic["prop"][1:]))
    fit_error = (f_osc / fitted_frequency(fit, mean_code) - 1.0) * 1e6

    say(f"{folder.name}: counts {counts.tolist()}, phase errors (ps) {np.round(errors * 1e12, 2).tolist()}")
    say(f"{folder.name}: decisions {decisions.tolist()}, prop {logic['prop'].tolist()}, "
        f"fine {logic['fine'].tolist()}, {mode}")
    measure.write_step_record(folder / "step_record.txt",
                              f"{folder.name} run: reference {phase_step * 1e12:+.0f} ps from cycle {step_after}, "
                              f"{mode} gear, {setup.corner}",
                              1 if phase_step >= 0 else -1, decisions, codes[:decisions.size])
    result = {"cycles": cycles, "count_errors": count_errors, "wrong_sign": wrong_sign, "wrong_step": wrong_step,
              "step_failed": step_failed, "skipped": skipped, "locked_through": locked_through,
              "sign_changes": measure.sign_changes(decisions), "decisions": decisions.tolist(),
              "f_osc_ghz": f_osc / 1e9, "mean_code": mean_code, "fit_error_ppm": fit_error,
              "errors_ps": (errors * 1e12).tolist(), "counts": counts.tolist(),
              "fine": logic["fine"].tolist(), "prop": logic["prop"].tolist(), "gear": mode}
    if phase_step:
        return result

    # Quiet run: static error, jitter, spur, power
    static = measure.static_phase_error(errors[:cycles])
    clock_edges = clock_rise[(clock_rise >= window[0]) & (clock_rise < window[1])]
    jitter = measure.deterministic_jitter_pp(clock_edges)
    f_clock = (len(clock_edges) - 1) / (clock_edges[-1] - clock_edges[0])
    spur = measure.reference_spur_dbc(clock_edges, reference().frequency, f_clock)
    power = measure.average_power(time, {"vdd": columns["i_vdd"], "vdda": columns["i_vdda"]},
                                  {"vdd": setup.vdd, "vdda": setup.vdda}, *window)
    return result | {"phase_error_ps": static * 1e12,
                     "static_phase_error_ps": abs(static) * 1e12 + DETECTOR_LIMIT_PS,
                     "dj_pp_ps": jitter * 1e12, "ref_spur_dbc": spur, "power_mw": power * 1e3}


# Model against transistors

def model_step_run(fit, presets, first_error, balance, phase_step, cycles, code_change=None, decisions=None):
    """The model's run from a transistor run's presets, reference edges and first phase error.

    code_change: the delays (model_loop.CodeChange) of capacitance switched in and out
    after a code change at the reference edge; none by default. decisions: the
    transistors' decisions, which the model's logic takes in place of its own.
    """
    logic = model_loop.Logic.preset(presets)

    # Act on the preset decision at the first reference edge, as the logic does, changing the preset codes
    preset_codes = (logic.filter.fine, logic.filter.prop)
    logic.rising_edge()
    reference = np.where(np.arange(cycles + 1) >= STEP_AFTER, phase_step, 0.0)
    run = model_loop.track_loop(model_loop.LinearBand.from_fit(fit, code_change), fit["band"], logic, first_error,
                                cycles, model_loop.Noise(reference=reference, detector_offset=-balance),
                                previous=preset_codes, decisions=decisions)
    return run | {"phase_errors": run["output"] - reference[:cycles]}


def compare_with_model(setup, folder, fit, presets, balance, result, phase_step, code_change=None):
    """The model stepped with the run's decisions beside the transistors, tabled in the run folder; None when refused."""
    errors = np.asarray(result["errors_ps"]) * 1e-12
    delays = code_change or model_loop.CodeChange()
    run = model_step_run(fit, presets, errors[0], balance, phase_step, errors.size, delays, result["decisions"])
    codes = np.asarray(result["fine"][1:]) + np.asarray(result["prop"][1:]) * 0.25
    measure.write_table(folder / "agreement.txt",
                        f"{folder.name} run at {setup.corner}: reference {phase_step * 1e12:+.0f} ps from cycle "
                        f"{STEP_AFTER}, {result['gear']} gear, balance {balance * 1e12:.3f} ps, code change "
                        f"delays in {delays.delay_in * 1e12:.0f} ps and out {delays.delay_out * 1e12:.0f} ps; "
                        f"responses are taken from cycle {STEP_AFTER}, codes are those in force over the cycle, "
                        f"and the model's logic takes the transistors' decisions",
                        {"transistor_ps": errors * 1e12, "model_ps": run["phase_errors"] * 1e12,
                         "transistor_response_ps": (errors - errors[STEP_AFTER]) * 1e12,
                         "model_response_ps": (run["phase_errors"] - run["phase_errors"][STEP_AFTER]) * 1e12,
                         "transistor_decision": result["decisions"],
                         "model_own_decision": run["own_decisions"].tolist(),
                         "transistor_code": codes.tolist(), "model_code": run["codes"].tolist()})
    say(f"{folder.name} model: phase errors (ps) {np.round(run['phase_errors'] * 1e12, 2).tolist()}, "
        f"own decisions {run['own_decisions'].tolist()}, codes {run['codes'].tolist()}")
    try:
        agreement = measure.replay_agreement(errors, run["phase_errors"], result["decisions"],
                                             run["own_decisions"], codes, run["codes"], STEP_AFTER, balance,
                                             MODEL_CHECK_DISTANCE)
    except measure.Refused as reason:
        say(f"{folder.name}: model agreement refused: {reason}")
        return None
    say(f"{folder.name}: the model departs by {agreement['error_pct']:.1f} % of the "
        f"{agreement['correction'] * 1e12:.2f} ps correction, worst at cycle {agreement['worst_cycle']}; "
        f"codes differ in cycles {agreement['code_mismatches']}, and of the decisions made more than "
        f"{MODEL_CHECK_DISTANCE * 1e12:.0f} ps from the balance (cycles {agreement['checked']}) the model's "
        f"own differ in cycles {agreement['decision_mismatches']}")
    return agreement


def loop(setup):
    # Say how this run is perturbed
    if REFERENCE_SHIFT or STEP_SCALE != 1:
        say(f"perturbed run: the transistor runs' reference moves {REFERENCE_SHIFT * 1e12:+.3f} ps after its "
            f"placement, and every 200-step transient takes {STEP_SCALE:.4f} times its step")
        figure("perturbation_reference_shift_ps", REFERENCE_SHIFT * 1e12)
        figure("perturbation_step_scale", STEP_SCALE)

    # Fit the band, then move the fit to the deck's own warm-up
    found = {}
    fit_ac = fit_band(setup, choose_band(setup, found=found))
    fit, warm, offset = fit_to_warm_up(setup, fit_ac, found)
    fit_figures(fit, warm, offset)
    state = settle_at_balance(setup, fit, warm)

    # Place the reference so that the first judged cycle starts at the settled phase error
    state = state | {"placement": place_reference(setup, fit, state, warm)}

    # Run the quiet and the two step runs side by side
    folders, cost = run_transistors(setup, fit, state, warm, CYCLES, RUNS, acquire=ACQUIRE_RUNS)
    results = {name: transistor_figures(setup, fit, state, folders[name], STEP_AFTER, RUNS[name])
               for name in RUNS}
    quiet_against_trace(state, results["quiet"])

    # Step the model from each step run's own state, with the kick run's delays from the detector's edge
    code_change = model_code_change(warm)
    agreements = {}
    for name in ACQUIRE_RUNS:
        presets = transistor_presets(fit, state, warm["code"], warm["div_state"], acquire=True)
        agreements[name] = compare_with_model(setup, folders[name], fit, presets, state["balance"],
                                              results[name], RUNS[name], code_change)
        if agreements[name] is not None:
            results[name]["model_error_pct"] = agreements[name]["error_pct"]
            results[name]["correction_ps"] = agreements[name]["correction"] * 1e12
    (setup.folder / "loop.json").write_text(json.dumps(
        {"fit": fit, "warm": warm, "state": state, "cost": cost, "results": results}, indent=1))

    count = sum(result["count_errors"] for result in results.values())
    wrong_sign = sum(result["wrong_sign"] for result in results.values())
    wrong_step = sum(result["wrong_step"] for result in results.values())
    step_failed = sum(result["step_failed"] for result in results.values())
    # Judge lock on the runs in the track gear, because the sequencer holds
    # locked low in the acquire gear by design
    tracking = [name for name, result in results.items() if result["gear"] == "track"]
    held = bool(tracking) and all(results[name]["locked_through"] for name in tracking)
    acquiring = [name for name in results if name not in tracking]
    if acquiring:
        say(f"lock is judged on the {' and '.join(tracking) or 'no'} run; the {' and '.join(acquiring)} "
            f"runs are in the acquire gear, where the sequencer holds locked low")
    quiet = results["quiet"]
    figure("locked", int(state["held"] and held and count == 0))
    figure("count_errors", count)
    figure("sign_errors", wrong_sign + wrong_step + step_failed)
    figure("decision_sign_errors", wrong_sign)
    figure("code_step_errors", wrong_step)
    figure("step_correction_errors", step_failed)
    figure("decisions_in_dead_band", sum(result["skipped"] for result in results.values()))
    figure("quiet_sign_changes", quiet["sign_changes"])
    figure("fit_error_ppm", quiet["fit_error_ppm"])
    figure("transistor_cpu_s", cost["cpu_s"])
    figure("transistor_wall_s", cost["wall_s"])
    figure("deck_cpu_s_per_ns", cost["cpu_s_per_ns"])

    # Print the model's agreement only when both step responses cross the balance
    # and the model's codes and its decisions far from the balance are the transistors'
    for name, agreement in agreements.items():
        if agreement is not None:
            figure(f"model_error_pct_{name}", agreement["error_pct"])
            figure(f"step_correction_ps_{name}", agreement["correction"] * 1e12)
            figure(f"model_checked_decisions_{name}", len(agreement["checked"]))
            figure(f"model_decision_mismatches_{name}", len(agreement["decision_mismatches"]))
            figure(f"model_code_mismatches_{name}", len(agreement["code_mismatches"]))
    refused = [name for name, agreement in agreements.items() if agreement is None]
    if refused:
        say(f"refused: model_error_pct is not printed, because the {' and '.join(refused)} run's phase error "
            f"never crosses the balance after the step")
    else:
        mismatches = {name: len(agreement["code_mismatches"]) + len(agreement["decision_mismatches"])
                      for name, agreement in agreements.items()}
        figure("model_checked_decisions", sum(len(agreement["checked"]) for agreement in agreements.values()))
        figure("model_decision_mismatches",
               sum(len(agreement["decision_mismatches"]) for agreement in agreements.values()))
        figure("model_code_mismatches", sum(len(agreement["code_mismatches"]) for agreement in agreements.values()))
        if any(mismatches.values()):
            say(f"refused: model_error_pct is not printed, because the model's codes or its decisions far from "
                f"the balance differ from the transistors' in the "
                f"{' and '.join(name for name, count in mismatches.items() if count)} run")
        else:
            figure("model_error_pct", max(agreement["error_pct"] for agreement in agreements.values()))

    # Refuse the quiet figures of a run that stayed away from its balance
    # Lock, count and correction come from all three runs and stand on their
    # own, so only the quiet run's figures are left out, and their rows fail
    # for want of a value.
    reason = quiet_refusal(quiet, state["balance"])
    if reason:
        say(f"refused: {reason}, and static phase error, deterministic jitter, spur and power are not printed")
    else:
        quiet_figures(quiet)
    figure("loop_cpu_s", cpu_seconds())


def fit_figures(fit, warm, offset):
    figure("loop_band", fit["band"])
    figure("loop_fit_ppm_per_code", -fit["slope"] / fit["frequency"] * 1e6)
    figure("warm_offset_ppm", offset)
    figure("warm_settling_ppm", warm["drift_ppm"])
    figure("warm_cpu_s", warm["cpu_s"])


def settle_at_balance(setup, fit, warm):
    """The behavioural loop settled at the transistor loop's balance."""
    fine_start = int(np.clip(round(code_for(fit, reference().target)) + FINE_START_OFFSET, 0, 63))
    before = cpu_seconds()
    delay_in, delay_out = logic_delays(warm)
    state, _ = settle_behavioural(setup, fit, fine_start, delay_in=delay_in, delay_out=delay_out)
    figure("settle_cpu_s", cpu_seconds() - before)
    figure("fit_cpu_s", cpu_seconds())
    return state


def quiet_against_trace(state, quiet):
    """The quiet run beside the behavioural loop's own continuation: largest departure and early drift (ps)."""
    quiet_errors = np.asarray(quiet["errors_ps"])
    trace = np.asarray(state["trace_errors"]) * 1e12
    shared = min(quiet_errors.size, trace.size)
    departure = quiet_errors[:shared] - trace[:shared]
    say(f"quiet run less the behavioural trace (ps) {np.round(departure, 2).tolist()}; behavioural decisions "
        f"{state['trace_decisions'][:shared - 1]}, the quiet run's {quiet['decisions']}")
    figure("quiet_trace_departure_ps", float(np.max(np.abs(departure))))
    drift = departure[min(QUIET_DRIFT_CYCLES, shared - 1)] - departure[0]
    say(f"quiet run's drift against the behavioural trace over its first {QUIET_DRIFT_CYCLES} cycles: "
        f"{drift:+.3f} ps")
    figure("quiet_drift_ps", float(drift))
    return {"departure_ps": float(np.max(np.abs(departure))), "drift_ps": float(drift)}


def quiet_refusal(quiet, balance):
    """Why the quiet run holds no balance point to measure, or None when it holds one.

    A run that comes within the dead band of the balance is at it, whether or
    not a decision there changed sign, because a decision that near is the
    detector's coin toss."""
    away = away_from_balance(np.asarray(quiet["errors_ps"][:-1]) * 1e-12, balance, SIGN_DEAD_BAND)
    figure("quiet_nearest_balance_ps", away["nearest"] * 1e12)
    if quiet["sign_changes"] == 0 and away["away"]:
        return (f"the quiet run's {len(quiet['decisions'])} decisions never change sign ({quiet['decisions']}) "
                f"and its phase stays {away['nearest'] * 1e12:.2f} ps or more {away['side']} the balance, "
                f"so it holds no balance point to measure")
    return None


def quiet_figures(quiet):
    figure("static_phase_error_ps", quiet["static_phase_error_ps"])
    figure("measured_phase_error_ps", quiet["phase_error_ps"])
    figure("dj_pp_ps", quiet["dj_pp_ps"])
    figure("ref_spur_dbc", quiet["ref_spur_dbc"])
    figure("power_mw", quiet["power_mw"])


def away_from_balance(phase_errors, balance, dead_band):
    """Whether every phase error lies beyond dead_band on one side of the balance, the nearest distance and the side."""
    errors = np.asarray(phase_errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)) or not math.isfinite(balance):
        raise measure.MeasureError(f"the quiet run's phase errors and balance must be finite: {errors}, {balance}")
    side = errors - balance
    nearest = float(np.abs(side).min())
    above, below = bool(np.all(side > dead_band)), bool(np.all(side < -dead_band))
    return {"away": above or below, "nearest": nearest, "side": "above" if above else "below" if below else "about"}


# Quiet run in a chosen band
CENTRE_CODE = 32
QUIET_RECORD = "quiet.json"


def quiet(setup, coarse):
    """The quiet run on transistors in one band, with the reference at the band's centre over RATIO.

    quiet.json holds the run's figures, or why they were refused or the run failed,
    and a refused or failed run raises MeasureError after writing it."""
    record = {"corner": setup.corner, "coarse": coarse}
    try:
        if not 0 <= coarse <= 63:
            raise measure.MeasureError(f"coarse {coarse} is not a band from 0 to 63")
        record |= quiet_run(setup, coarse)
    except measure.MeasureError as error:
        write_quiet_record(setup.folder, record | {"failed": str(error), "cpu_s": cpu_seconds()})
        raise
    write_quiet_record(setup.folder, record)
    if record["refused"]:
        raise measure.MeasureError(f"refused: {record['refused']}")


def quiet_run(setup, coarse):
    """The quiet run's record; its band's centre comes from .ac, then the probe, then the warm-up."""
    # Start the reference from the band's centre by .ac
    f_ac = resonance_ac(setup, "centre_ac", coarse, CENTRE_CODE)
    say(f"coarse {coarse}: {f_ac / 1e9:.5f} GHz at fine {CENTRE_CODE} by .ac, so the reference starts at "
        f"{f_ac / RATIO / 1e6:.4f} MHz")
    fit_ac = fit_band(setup, coarse)
    with reference_at(f_ac / RATIO):
        probed, _ = probed_fit(setup, fit_ac)

    # Move the centre to the probe's, then warm up there and move it to the warm-up's
    # The second warm-up runs the loop logic, because at slow in band 63 the
    # kick run's logic moved div8's start by 0.5 ns against the transistor runs'.
    f_probe = fitted_frequency(probed, CENTRE_CODE)
    with reference_at(f_probe / RATIO):
        fit, warm, offset = warm_up_near_lock(setup, probed, fit_ac, own_logic=True)
    f_centre = fitted_frequency(fit, CENTRE_CODE)
    say(f"band {coarse}'s centre: {f_ac / 1e9:.6f} GHz by .ac, {f_probe / 1e9:.6f} GHz by the probe, "
        f"{f_centre / 1e9:.6f} GHz by the warm-up at fine {warm['code']}")
    fit_figures(fit, warm, offset)

    # Settle, place and run the quiet run at the centre's reference
    with reference_at(f_centre / RATIO) as clock:
        say(f"reference {clock.frequency / 1e6:.6f} MHz, {clock.period * 1e9:.6f} ns, for lock at fine "
            f"{code_for(fit, clock.target):.3f}")
        state = settle_at_balance(setup, fit, warm)
        warm = own_divider(setup, fit, state, warm)
        state = state | {"placement": place_reference(setup, fit, state, warm)}
        folders, cost = run_transistors(setup, fit, state, warm, CYCLES, {"quiet": RUNS["quiet"]})
        result = transistor_figures(setup, fit, state, folders["quiet"], STEP_AFTER, RUNS["quiet"])
        trace = quiet_against_trace(state, result)
        reason = quiet_refusal(result, state["balance"])
    record = quiet_record(clock, f_ac, f_probe, fit, warm, state, result, trace, reason) | {"cost": cost}

    figure("quiet_band", coarse)
    figure("f_ref_mhz", clock.frequency / 1e6)
    figure("f_centre_ghz", f_centre / 1e9)
    for name in ("lock_fine", "locked", "count_errors", "decision_sign_errors", "fit_error_ppm",
                 "trace_limit_cycle_pp_ps"):
        figure(name, record[name])
    figure("quiet_sign_changes", record["sign_changes"])
    if reason:
        say(f"refused: {reason}, and static phase error, deterministic jitter, spur and power are not printed")
    else:
        quiet_figures(result)
    figure("transistor_cpu_s", cost["cpu_s"])
    record["cpu_s"] = cpu_seconds()
    figure("quiet_cpu_s", record["cpu_s"])
    return record


def own_divider(setup, fit, state, warm):
    """The warm-up with the divider edge and state that the transistor runs' own start gives.

    At slow in band 63 div8's start after its reset moved by 0.3 to 1.2 ns between
    the kick run, the second warm-up and the placement run, whose logic differed in
    its program or its presets, while the oscillator edges of the kick and the
    placement runs agreed within 1.2 ps. This run is the placement run with the
    warm-up's edges, drawn out to half a reference period past the warm-up's
    divider edge, so the divider edge nearest it is the transistor runs' own."""
    tstop = warm["div_edge"] + reference().period / 2
    say(f"divider run of the whole deck to {tstop * 1e9:.1f} ns, half a period past the warm-up's divider edge")
    folder, time, columns, cpu = first_edges_run(setup, "divider", fit, state, warm, tstop)
    level = setup.vdd / 2
    div_rise = measure.crossings(time, columns["div"], level, "rise")
    near = div_rise[np.abs(div_rise - warm["div_edge"]) < reference().period / 2]
    if near.size != 1:
        raise measure.MeasureError(f"{folder}: {near.size} divider edges within half a period of the warm-up's")
    edge = float(near[0])
    div_state = johnson_state(columns, time, edge + 20e-12, level)
    say(f"divider run: the divider's edge at {edge * 1e9:.4f} ns, {(edge - warm['div_edge']) * 1e12:+.1f} ps from "
        f"the warm-up's, state {div_state:04b}; {cpu:.0f} CPU-s")
    figure("divider_shift_ps", (edge - warm["div_edge"]) * 1e12)
    figure("divider_cpu_s", cpu)
    return warm | {"div_edge": edge, "div_state": div_state, "warm_div_edge": warm["div_edge"],
                   "warm_div_state": warm["div_state"]}


def quiet_record(clock, f_ac, f_probe, fit, warm, state, result, trace, reason):
    """The quiet run's figures for quiet.json; the refused figures are null and refused says why."""
    figures = {key: None if reason else result[name] for key, name in
               (("static_phase_error_ps", "static_phase_error_ps"), ("measured_phase_error_ps", "phase_error_ps"),
                ("dj_pp_ps", "dj_pp_ps"), ("ref_spur_dbc", "ref_spur_dbc"), ("power_mw", "power_mw"))}
    return {"f_ref_hz": clock.frequency, "t_ref_s": clock.period, "f_centre_hz": fitted_frequency(fit, CENTRE_CODE),
            "f_centre_ac_hz": f_ac, "f_centre_probe_hz": f_probe, "fit": fit, "lock_fine": state["fine"],
            "lock_code_expected": code_for(fit, clock.target), "mean_code": result["mean_code"],
            "balance_ps": state["balance"] * 1e12,
            "locked": int(state["held"] and result["locked_through"] and result["count_errors"] == 0),
            **figures, "refused": reason, "sign_changes": result["sign_changes"],
            "count_errors": result["count_errors"], "decision_sign_errors": result["wrong_sign"],
            "phase_errors_ps": result["errors_ps"], "fine_codes": result["fine"], "prop_codes": result["prop"],
            "decisions": result["decisions"], "counts": result["counts"], "gear": result["gear"],
            "fit_error_ppm": result["fit_error_ppm"],
            "trace_errors_ps": (np.asarray(state["trace_errors"]) * 1e12).tolist(),
            "trace_limit_cycle_pp_ps": float(np.ptp(state["trace_errors"]) * 1e12),
            "trace_departure_ps": trace["departure_ps"], "trace_drift_ps": trace["drift_ps"],
            "warm": warm, "state": state}


def write_quiet_record(folder, record):
    (folder / QUIET_RECORD).write_text(json.dumps(record, indent=1))
    say(f"quiet run's record in {folder / QUIET_RECORD}")


# Full settling starts in the track gear at the fitted code with a phase error, and
# runs past the lock detector's 256 stable cycles and the correction before them
SETTLE_TRANSISTOR_CYCLES = 300
SETTLE_PHASE_ERROR = 6e-12


def settle(setup):
    """Whole transistor deck from preset codes with a phase error until the lock flag."""
    found = {}
    fit, warm, _ = fit_to_warm_up(setup, fit_band(setup, choose_band(setup, found=found)), found)
    band = fit["band"]
    code = code_for(fit, reference().target)
    state = {"integral": int(round(code * 256)), "track": 1, "locked": 0, "early": 0,
             "phase_error": SETTLE_PHASE_ERROR, "ref_pin_delay": reference_delay(setup)}
    cycles = SETTLE_TRANSISTOR_CYCLES
    say(f"transistor settling from the fitted code {code:.3f} in the track gear, div "
        f"{SETTLE_PHASE_ERROR * 1e12:.0f} ps late, {cycles} cycles")
    folders, cost = run_transistors(setup, fit, state, warm, cycles, {"settle": 0.0})
    folder = folders["settle"]
    level = setup.vdd / 2
    time, columns = measure.read_wrdata(folder / "loop.txt", LOOP_COLUMNS)
    histories = measure.read_vcd(folder / "logic.vcd", LOGIC_BITS + FINE_BITS + INTEGRAL_BITS)
    ref_paired, div_paired = measure.pair_edges(measure.crossings(time, columns["ref_det"], level, "rise"),
                                                measure.crossings(time, columns["div"], level, "rise"))
    errors = (div_paired - ref_paired) * 1e12
    counts = measure.period_counts(measure.crossings(time, columns["osc"], 0.0, "rise"), div_paired)
    logic = logic_cycles(histories, logic_clock_edges(histories, ref_paired))
    locked = np.asarray(logic["locked"], dtype=int)
    rises = np.nonzero(locked)[0]
    record = {"corner": setup.corner, "band": band, "fit": fit, "fitted_code": code,
              "phase_error_ps": errors.tolist(), "fine": logic["fine"].tolist(),
              "integral": (logic["integral"] / 256).tolist(), "locked": locked.tolist(), "counts": counts.tolist(),
              "cpu_s": cpu_seconds(), "transistor_cpu_s": cost["cpu_s"], "transistor_wall_s": cost["wall_s"]}
    (setup.folder / "settle.json").write_text(json.dumps(record, indent=1))
    say(f"phase errors (ps) {np.round(errors, 1).tolist()}")
    say(f"fine codes {logic['fine'].tolist()}")
    figure("settle_count_errors", measure.count_errors(counts, RATIO))
    figure("settle_final_phase_error_ps", errors[-1])
    if rises.size:
        figure("settle_transistor_lock_cycle", int(rises[0]))
        figure("settle_transistor_lock_held", int(np.all(locked[rises[0]:] == 1)))
    else:
        say(f"the lock flag did not rise in {cycles} cycles")
    figure("settle_cpu_s", cpu_seconds())
    figure("settle_deck_cpu_s_per_ns", cost["cpu_s_per_ns"])


# Balance check
BALANCE_CYCLES = 3
BALANCE_STEPS = (SETTLE_STEP, 100e-12)


def balance(setup):
    """Settling at two largest steps, and a short quiet run of the whole deck beside the behavioural trace."""
    found = {}
    fit, warm, _ = fit_to_warm_up(setup, fit_band(setup, choose_band(setup, found=found)), found)
    fine_start = int(np.clip(round(code_for(fit, reference().target)) + FINE_START_OFFSET, 0, 63))

    # Settle at each largest step side by side
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {step: pool.submit(settle_behavioural, setup, fit, fine_start, step, f"settle_{step * 1e12:.0f}ps",
                                     *logic_delays(warm))
                   for step in BALANCE_STEPS}
        states = {step: future.result()[0] for step, future in futures.items()}
    reference = states[BALANCE_STEPS[0]]
    for step, state in states.items():
        say(f"largest step {step * 1e12:.0f} ps: lock at cycle {state['lock_cycle']}, phase error "
            f"{state['phase_error'] * 1e12:.3f} ps, balance {state['balance'] * 1e12:.3f} ps")
        figure(f"settle_phase_error_ps_{step * 1e12:.0f}ps", state["phase_error"] * 1e12)
        figure(f"settle_balance_ps_{step * 1e12:.0f}ps", state["balance"] * 1e12)
        figure(f"settle_lock_cycle_{step * 1e12:.0f}ps", state["lock_cycle"])

    # Run the whole deck for a few cycles from the first settling's preset cycle
    folders, cost = run_transistors(setup, fit, reference, warm, BALANCE_CYCLES, {"quiet": 0.0})
    level = setup.vdd / 2
    time, columns = measure.read_wrdata(folders["quiet"] / "loop.txt", LOOP_COLUMNS)
    ref_paired, div_paired = measure.pair_edges(measure.crossings(time, columns["ref_det"], level, "rise"),
                                                measure.crossings(time, columns["div"], level, "rise"))
    errors = div_paired - ref_paired
    early_rise = measure.crossings(time, columns["early"], level, "rise")
    early_fall = measure.crossings(time, columns["early"], level, "fall")
    moves = np.sort(np.concatenate((early_rise, early_fall)))
    trace = np.asarray(reference["trace_errors"][:errors.size])
    say(f"whole deck: phase errors (ps) {np.round(errors * 1e12, 3).tolist()}, behavioural "
        f"{np.round(trace * 1e12, 3).tolist()}")
    for edge in ref_paired[:-1]:
        after = moves[(moves > edge) & (moves < edge + reference().period / 2)]
        say(f"reference edge at {edge * 1e9:.4f} ns: early moves "
            f"{', '.join(f'{(move - edge) * 1e12:.0f} ps' for move in after) or 'never'} after it")
    figure("balance_first_departure_ps", (errors[1] - trace[1]) * 1e12)
    figure("balance_cpu_s", cpu_seconds())

# Deck cost
COST_RUN = WARM_UP


def cost(setup):
    """CPU-s a nanosecond of the whole transistor deck, from one warm-up at the band's expected lock code."""
    found = {}
    fit = fit_band(setup, choose_band(setup, found=found))
    code = int(np.clip(round(code_for(fit, reference().target)), 0, 63))
    _, _, cpu = warm_up_run(setup, fit, code, "cost", COST_RUN)
    say(f"whole deck: {cpu:.1f} CPU-s for {COST_RUN * 1e9:.1f} ns, {cpu / (COST_RUN * 1e9):.2f} CPU-s a ns")
    figure("cost_band", fit["band"])
    figure("cost_code", code)
    figure("cost_cpu_s", cpu)
    figure("deck_cpu_s_per_ns", cpu / (COST_RUN * 1e9))


def kick_loop(setup):
    """The band, the fit and the first warm-up with its kick run, without the settling or the transistor runs."""
    found = {}
    fit, warm, offset = fit_to_warm_up(setup, fit_band(setup, choose_band(setup, found=found)), found)
    figure("loop_band", fit["band"])
    figure("warm_code", warm["code"])
    figure("warm_offset_ppm", offset)
    figure("warm_cpu_s", warm["cpu_s"])
    figure("kick_run_cpu_s", warm["kick_cpu_s"])
    figure("kick_run_ns", warm["kick_run_ns"])
    figure("kick_deck_cpu_s_per_ns", warm["kick_cpu_s"] / warm["kick_run_ns"])
    figure("kick_loop_cpu_s", cpu_seconds())
