# spilc closed-loop benches

import json
import shutil
import subprocess

import numpy as np

import measure
from spicerun import ROOT, cpu_seconds, figure, say, simulate, simulate_many

F_REF = 125e6
T_REF = 1.0 / F_REF
RATIO = 32
F_TARGET = RATIO * F_REF
STEPS_PER_CYCLE = 200
DETECTOR_LIMIT_PS = 5.0
PHASE_STEP = 15e-12
CYCLES = 20
STEP_AFTER = 10
FINE_START_OFFSET = 4
PHASE_START_ERROR = 150e-12
SETTLE_CYCLES = 600
SETTLE_STEP = 50e-12
RECORD_CYCLES = 40
# Half the reference source's 30 ps edge plus its 100 ohm into the detector pin
REF_PIN_DELAY = 18e-12
RTL = ["early_capture.sv", "bb_filter.sv", "lock_detect.sv", "spilc_logic.sv", "spilc_cosim.sv"]
LOGIC_BITS = ["ref_d", "early_d", "locked_d", "track_d", "prop_d"]
FINE_BITS = [f"f{bit}_d" for bit in range(5, -1, -1)]
INTEGRAL_BITS = [f"i{bit}_d" for bit in range(13, -1, -1)]


def compile_logic(folder, presets):
    """The loop logic as a .vvp in the run folder, with this run's presets."""
    command = ["iverilog", "-g2012", "-s", "spilc_cosim", "-o", str(folder / "spilc_cosim.vvp")]
    for name, value in presets.items():
        command += ["-P", f"spilc_cosim.{name}={int(value)}"]
    command += [str(ROOT / "rtl" / name) for name in RTL]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise measure.MeasureError(f"iverilog failed:\n{result.stdout}{result.stderr}")


# Band and fit

def resonance_ac(setup, name, coarse, fine, prop=0):
    _, printed = simulate(setup, name, "tank_ac.sp", {"coarse": coarse, "fine": fine, "prop": prop})
    return printed["f_ac_ghz"] * 1e9


def choose_band(setup):
    """Binary search of the coarse code that puts the target nearest fine code 32, by .ac."""
    low, high = 0, 63
    while low < high:
        middle = (low + high + 1) // 2
        frequency = resonance_ac(setup, f"search{middle:02d}", middle, 32)
        say(f"coarse {middle}: {frequency / 1e9:.5f} GHz at fine 32")
        if frequency >= F_TARGET:
            low = middle
        else:
            high = middle - 1
    return low


def fit_oscillator(setup, band):
    """Oscillator frequency at two fine codes from transients at the transistor run's own step."""
    from blocks import resonances
    _, printed = simulate(setup, "fit_ac", "band_ac.sp", {"coarse": band, "bands": 1})
    f_ac = resonances(printed, band)
    step = 1.0 / (f_ac["zero"] * STEPS_PER_CYCLE)
    codes = (16, 48)
    jobs = [(f"fit{code}", "osc_tran.sp",
             {"coarse": band, "fine": code, "prop": 0, "tstep": step, "tstop": 20e-9}) for code in codes]
    runs = simulate_many(setup, jobs)
    frequencies = {}
    for code in codes:
        time, columns = measure.read_wrdata(runs[f"fit{code}"][0] / "osc.txt", ["vdiff"])
        frequencies[code] = measure.frequency(time, columns["vdiff"], 0.0, t_start=time[-1] * 2 / 3, signal="tank")
    slope = (frequencies[48] - frequencies[16]) / 32.0
    prop_codes = (f_ac["zero"] - f_ac["prop"]) / (f_ac["zero"] - f_ac["bit0"])
    fit = {"band": band, "code": 16, "frequency": frequencies[16], "slope": slope,
           "prop_codes": prop_codes, "step": step}
    say(f"fit at coarse {band}: {frequencies[16] / 1e9:.6f} GHz at fine 16, "
        f"{-slope / frequencies[16] * 1e6:.1f} ppm a code, prop {prop_codes:.3f} code")
    return fit


def code_for(fit, frequency):
    return fit["code"] + (frequency - fit["frequency"]) / fit["slope"]


def fitted_frequency(fit, code):
    return fit["frequency"] + fit["slope"] * (code - fit["code"])


# Behavioural settling

def logic_cycles(histories, ref_rise):
    """Logic outputs just before each reference rising edge."""
    times = np.asarray(ref_rise) - 1e-12
    return {
        "locked": measure.value_at(histories["locked_d"], times),
        "track": measure.value_at(histories["track_d"], times),
        "prop": measure.value_at(histories["prop_d"], times),
        "fine": measure.word_at(histories, FINE_BITS, times),
        "integral": measure.word_at(histories, INTEGRAL_BITS, times),
    }


def settle_behavioural(setup, fit, fine_start):
    ref_delay = 2e-9
    frequency = fitted_frequency(fit, fine_start)
    first_div = ref_delay + PHASE_START_ERROR
    phase_start = 16.0 - frequency * first_div
    tstop = ref_delay + SETTLE_CYCLES * T_REF + 1e-9
    params = {"f_fit": fit["frequency"], "code_fit": fit["code"], "slope": fit["slope"],
              "prop_codes": fit["prop_codes"], "phase_start": phase_start, "ref_delay": ref_delay,
              "tmax": SETTLE_STEP, "tstop": tstop, "tsave": 0.0}
    presets = {"PRESET_COARSE": fit["band"], "PRESET_INTEGRAL": fine_start * 256}
    folder = setup.prepare("settle", "loop_settle.sp", params)
    compile_logic(folder, presets)
    say(f"behavioural settling from fine {fine_start}, div {PHASE_START_ERROR * 1e12:.0f} ps late, "
        f"{SETTLE_CYCLES} cycles")
    from spicerun import ngspice
    ngspice(folder, "loop_settle.sp")

    histories = measure.read_vcd(folder / "logic.vcd", ["ref_d", "early_d", "locked_d", "track_d", "prop_d"]
                                 + FINE_BITS + INTEGRAL_BITS)
    ref_times, ref_values = histories["ref_d"]
    ref_rise = ref_times[1:][(ref_values[1:] == 1) & (ref_values[:-1] == 0)]
    cycles = logic_cycles(histories, ref_rise[1:])
    locked = cycles["locked"]
    lock_cycle = int(np.argmax(locked == 1)) if np.any(locked == 1) else -1
    held = lock_cycle >= 0 and bool(np.all(locked[lock_cycle:] == 1))
    track_cycle = int(np.argmax(cycles["track"] == 1)) if np.any(cycles["track"] == 1) else -1

    # Phase at the end
    time, columns = measure.read_wrdata(folder / "settle.txt", ["ref", "div"])
    level = setup.vdd / 2
    recent = time > tstop - RECORD_CYCLES * T_REF
    errors = measure.phase_errors(measure.crossings(time[recent], columns["ref"][recent], level, "rise"),
                                  measure.crossings(time[recent], columns["div"][recent], level, "rise"))
    early_histories = histories["early_d"]
    last_early = int(measure.value_at(early_histories, [ref_rise[-1] + 4e-9])[0])
    state = {"integral": int(cycles["integral"][-1]), "track": int(cycles["track"][-1]),
             "locked": int(locked[-1]), "early": max(last_early, 0), "phase_error": float(np.mean(errors)),
             "lock_cycle": lock_cycle, "track_cycle": track_cycle, "held": held,
             "fine": int(cycles["fine"][-1])}
    say(f"settled: track from cycle {track_cycle}, locked from cycle {lock_cycle}, held {held}, "
        f"integral {state['integral'] / 256:.3f}, phase error {state['phase_error'] * 1e12:.2f} ps")
    figure("settle_lock_cycle", lock_cycle)
    figure("settle_phase_error_ps", state["phase_error"] * 1e12)
    (folder / "state.json").write_text(json.dumps(state, indent=1))
    return state, cycles


# Transistor run

def reference_wave(edges, vdd):
    """PWL points of a reference with rising edges at the given times, 30 ps edges, 50 % duty."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + 30e-12, vdd), (edge + T_REF / 2, vdd), (edge + T_REF / 2 + 30e-12, 0.0)]
    points.append((points[-1][0] + T_REF, 0.0))
    return " ".join(f"{time:.6e} {value:.4g}" for time, value in points)


def write_transistor_run(setup, name, fit, presets, ref_edges, tstop, tsave):
    params = {"tmax": fit["step"], "tstop": tstop, "tsave": tsave, "ta_start": 0.3, "div_release": 0.6e-9}
    folder = setup.prepare(name, "loop_tran.sp", params, extra=["spice/spilc_core.sp"])
    deck = (folder / "loop_tran.sp").read_text()
    deck = deck.replace("Vref ref_source 0 PWL(ref_wave)", f"Vref ref_source 0 PWL({reference_wave(ref_edges, setup.vdd)})")
    (folder / "loop_tran.sp").write_text(deck)
    compile_logic(folder, presets)
    return folder


def transistor_presets(fit, state, div_state):
    return {"PRESET_COARSE": fit["band"], "PRESET_INTEGRAL": state["integral"], "PRESET_TRACK": state["track"],
            "PRESET_LOCKED": state["locked"], "PRESET_EARLY": state["early"],
            "PRESET_DIV_SAMPLED": div_state, "PRESET_ACQUIRE_CHANGES": 15 if state["track"] else 0}


def johnson_state(columns, time, at, level):
    bits = [int(np.interp(at, time, columns[name]) > level) for name in ("s3", "s2", "s1", "s0")]
    return bits[0] * 8 + bits[1] * 4 + bits[2] * 2 + bits[3]


LOOP_COLUMNS = ["osc", "ref", "div", "early", "clk_out", "s3", "s2", "s1", "s0", "i_vdd", "i_vdda"]


def run_transistors(setup, fit, state, cycles, step_after, phase_step, name="tran"):
    """Find the divider's edges on transistors, then run with the reference aligned to them."""
    level = setup.vdd / 2

    # Find the divider's second edge with the reference held low
    warm = 16e-9
    presets = transistor_presets(fit, state, 0)
    folder = write_transistor_run(setup, f"{name}_warm", fit, presets, [], warm, 0.0)
    from spicerun import ngspice
    ngspice(folder, "loop_tran.sp")
    time, columns = measure.read_wrdata(folder / "loop.txt", LOOP_COLUMNS)
    div_rise = measure.crossings(time, columns["div"], level, "rise")
    if len(div_rise) < 2:
        raise measure.MeasureError(f"{folder}: the divider gave {len(div_rise)} edges in {warm * 1e9:.0f} ns")
    start = div_rise[1]
    div_state = johnson_state(columns, time, start + 20e-12, level)
    say(f"divider's second edge at {start * 1e9:.4f} ns, state {div_state:04b}")

    # Run aligned to the settled phase error, with the phase step
    first_ref = start - state["phase_error"] - REF_PIN_DELAY
    edges = [first_ref + k * T_REF + (phase_step if k >= step_after else 0.0) for k in range(cycles + 1)]
    tstop = edges[-1] + 0.5e-9
    presets = transistor_presets(fit, state, div_state)
    folder = write_transistor_run(setup, name, fit, presets, edges, tstop, first_ref - 2e-9)
    say(f"transistor run of {cycles} reference cycles to {tstop * 1e9:.1f} ns at {fit['step'] * 1e12:.3f} ps")
    ngspice(folder, "loop_tran.sp")
    return folder, edges


def transistor_figures(setup, fit, state, folder, step_after):
    level = setup.vdd / 2
    time, columns = measure.read_wrdata(folder / "loop.txt", LOOP_COLUMNS)
    histories = measure.read_vcd(folder / "logic.vcd", ["ref_d", "early_d", "locked_d", "track_d", "prop_d"]
                                 + FINE_BITS + INTEGRAL_BITS)
    ref_rise = measure.crossings(time, columns["ref"], level, "rise")
    ref_fall = measure.crossings(time, columns["ref"], level, "fall")
    div_rise = measure.crossings(time, columns["div"], level, "rise")
    osc_rise = measure.crossings(time, columns["osc"], 0.0, "rise")
    clock_rise = measure.crossings(time, columns["clk_out"], level, "rise")

    # Pair every reference edge with its divider edge
    ref_paired, div_paired = measure.pair_edges(ref_rise, div_rise)
    errors = div_paired - ref_paired
    cycles = len(errors) - 1
    counts = measure.period_counts(osc_rise, div_paired)
    count_errors = measure.count_errors(counts, RATIO)

    # Decisions as the logic captured them, on ref's falling edges
    falls = np.array([ref_fall[np.searchsorted(ref_fall, edge)] for edge in ref_paired[:-1]])
    decisions = np.array([int(np.interp(edge, time, columns["early"]) > level) for edge in falls])
    wrong_sign, skipped = measure.decision_sign_errors(errors[:-1], decisions)
    logic = logic_cycles(histories, ref_paired)
    track = bool(np.all(logic["track"] == 1))
    codes = logic["prop"] if track else logic["fine"]
    wrong_step = measure.code_step_errors(decisions, codes[1:], "track" if track else "acquire")
    locked_through = bool(np.all(logic["locked"] == 1))

    # Unperturbed cycles: static error, jitter, spur, power
    quiet = slice(0, step_after)
    static = abs(measure.static_phase_error(errors[quiet])) * 1e12 + DETECTOR_LIMIT_PS
    window = (ref_paired[0], ref_paired[step_after])
    clock_edges = clock_rise[(clock_rise >= window[0]) & (clock_rise < window[1])]
    jitter = measure.deterministic_jitter_pp(clock_edges)
    f_clock = (len(clock_edges) - 1) / (clock_edges[-1] - clock_edges[0])
    spur = measure.reference_spur_dbc(clock_edges, F_REF, f_clock)
    power = measure.average_power(time, {"vdd": columns["i_vdd"], "vdda": columns["i_vdda"]},
                                  {"vdd": setup.vdd, "vdda": setup.vdda}, *window)
    osc_window = osc_rise[(osc_rise >= window[0]) & (osc_rise < window[1])]
    f_osc = (len(osc_window) - 1) / (osc_window[-1] - osc_window[0])
    mean_code = float(np.mean(logic["fine"][quiet]) + fit["prop_codes"] * np.mean(logic["prop"][quiet]))
    fit_error = (f_osc / fitted_frequency(fit, mean_code) - 1.0) * 1e6

    say(f"{cycles} cycles: counts {list(counts)}, phase errors (ps) {np.round(errors * 1e12, 2).tolist()}")
    say(f"decisions {decisions.tolist()}, prop {logic['prop'].tolist()}, fine {logic['fine'].tolist()}")
    return {"cycles": cycles, "count_errors": count_errors, "sign_errors": wrong_sign + wrong_step,
            "wrong_sign": wrong_sign, "wrong_step": wrong_step, "skipped": skipped,
            "locked_through": locked_through, "static_phase_error_ps": static,
            "phase_error_ps": measure.static_phase_error(errors[quiet]) * 1e12,
            "dj_pp_ps": jitter * 1e12, "ref_spur_dbc": spur, "power_mw": power * 1e3,
            "f_osc_ghz": f_osc / 1e9, "fit_error_ppm": fit_error, "errors_ps": (errors * 1e12).tolist()}


def loop(setup):
    band = choose_band(setup)
    fit = fit_oscillator(setup, band)
    fine_start = int(round(code_for(fit, F_TARGET))) + FINE_START_OFFSET
    figure("loop_band", band)
    figure("loop_fit_ppm_per_code", -fit["slope"] / fit["frequency"] * 1e6)
    state, _ = settle_behavioural(setup, fit, fine_start)
    folder, _ = run_transistors(setup, fit, state, CYCLES, STEP_AFTER, PHASE_STEP)
    result = transistor_figures(setup, fit, state, folder, STEP_AFTER)
    locked = state["held"] and result["locked_through"] and result["count_errors"] == 0
    (setup.folder / "loop.json").write_text(json.dumps({"fit": fit, "state": state, "result": result}, indent=1))

    figure("locked", int(locked))
    figure("count_errors", result["count_errors"])
    figure("sign_errors", result["sign_errors"])
    figure("decision_sign_errors", result["wrong_sign"])
    figure("code_step_errors", result["wrong_step"])
    figure("decisions_in_dead_band", result["skipped"])
    figure("static_phase_error_ps", result["static_phase_error_ps"])
    figure("measured_phase_error_ps", result["phase_error_ps"])
    figure("dj_pp_ps", result["dj_pp_ps"])
    figure("ref_spur_dbc", result["ref_spur_dbc"])
    figure("power_mw", result["power_mw"])
    figure("fit_error_ppm", result["fit_error_ppm"])
    figure("loop_cpu_s", cpu_seconds())


SETTLE_TRANSISTOR_CYCLES = 30
SETTLE_FINE_OFFSET = 3
SETTLE_PHASE_ERROR = 60e-12


def settle(setup):
    """Whole transistor deck from preset codes with a phase error, in the acquire gear."""
    band = choose_band(setup)
    fit = fit_oscillator(setup, band)
    fine_start = int(round(code_for(fit, F_TARGET))) + SETTLE_FINE_OFFSET
    state = {"integral": fine_start * 256, "track": 0, "locked": 0, "early": 0,
             "phase_error": SETTLE_PHASE_ERROR}
    cycles = SETTLE_TRANSISTOR_CYCLES
    say(f"transistor settling from fine {fine_start}, div {SETTLE_PHASE_ERROR * 1e12:.0f} ps late, {cycles} cycles")
    folder, _ = run_transistors(setup, fit, state, cycles, cycles + 1, 0.0, name="settle")
    level = setup.vdd / 2
    time, columns = measure.read_wrdata(folder / "loop.txt", LOOP_COLUMNS)
    histories = measure.read_vcd(folder / "logic.vcd", ["ref_d", "early_d", "locked_d", "track_d", "prop_d"]
                                 + FINE_BITS + INTEGRAL_BITS)
    ref_paired, div_paired = measure.pair_edges(measure.crossings(time, columns["ref"], level, "rise"),
                                                measure.crossings(time, columns["div"], level, "rise"))
    errors = (div_paired - ref_paired) * 1e12
    counts = measure.period_counts(measure.crossings(time, columns["osc"], 0.0, "rise"), div_paired)
    logic = logic_cycles(histories, ref_paired)
    record = {"corner": setup.corner, "band": band, "fine_start": fine_start, "fit": fit,
              "phase_error_ps": errors.tolist(), "fine": logic["fine"].tolist(),
              "integral": (logic["integral"] / 256).tolist(), "counts": counts.tolist(),
              "cpu_s": cpu_seconds()}
    (setup.folder / "settle.json").write_text(json.dumps(record, indent=1))
    say(f"phase errors (ps) {np.round(errors, 1).tolist()}")
    say(f"fine codes {logic['fine'].tolist()}")
    figure("settle_count_errors", measure.count_errors(counts, RATIO))
    figure("settle_final_phase_error_ps", errors[-1])
    figure("settle_cpu_s", cpu_seconds())
