#!/usr/bin/env python3
# Sweep of every coarse band at every corner

import argparse
import concurrent.futures
import io
import json
import math
import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np
from scipy.signal import periodogram

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from model import loop, noise  # noqa: E402
from blocks import CARRY_CODES  # noqa: E402
from spicerun import ROOT, WORKERS  # noqa: E402

GENERATOR = "scripts/sweep.py"
BANDS = range(64)
TRANSISTOR_BANDS = (0, 16, 32, 48, 63)
BANK = "build/extracted/fine_bank_reduced.spice"
BENCH = [sys.executable, str(ROOT / "scripts" / "bench.py")]

# Model runs, every one noiseless with the loop model's fixed seed
# Each band is scaled so that its fine 32 runs at the target, and acquires from fine 32
# with div 1 ns late, the widest alignment error of the model's lock estimate.
LOCK_FINE = 32
ALIGN_ERROR = 1e-9
SETTLE_CYCLES = loop.WATCHDOG_CYCLES
RECORD_CYCLES = 2 ** 14
# Phase step for the slew, long enough to hold the detector saturated for about 120 cycles
PHASE_STEP = 100e-12
STEP_CYCLES = 512
# The step's first cycles are left out of the slew's fit: the code acts a cycle after the decision
SLEW_SKIP = 2
SLEW_POINTS = 8
STEP_PLACES = 32
# Lines of the spectrum closer to DC than this many bins fall in the flat-top window's main lobe
SPUR_GUARD_BINS = 8
# The model's windows are as long as a transistor quiet run, whose own length its comparison takes
QUIET_CYCLES = 10

# Figures of a band: key, heading, unit, format
FIGURES = [("f_ref_mhz", "Reference", "MHz", ".4f"),
           ("fine_gain_ppm", "Fine step", "ppm", ".2f"),
           ("prop_step_ppm", "Prop step", "ppm", ".2f"),
           ("lock_cycles", "Lock from acquire", "cycles", "d"),
           ("slew_ps", "Phase slew", "ps a cycle", ".3f"),
           ("frequency_slew_ppm_us", "Frequency slew", "ppm/µs", ".1f"),
           ("limit_cycle_pp_ps", "Limit cycle", "ps pp", ".3f"),
           ("limit_cycle_period", "Period", "cycles", ".2f"),
           ("dj_pp_ps", "Deterministic jitter", "ps pp", ".3f"),
           ("spur_dbc", "Spur", "dBc", ".1f"),
           ("spur_mhz", "Spur at", "MHz", ".3f")]
SPREAD_FIGURES = ["fine_gain_ppm", "prop_step_ppm", "lock_cycles", "slew_ps", "frequency_slew_ppm_us",
                  "limit_cycle_pp_ps", "limit_cycle_period", "dj_pp_ps", "spur_dbc", "spur_mhz"]


def say(text):
    print(f"sweep: {text}", file=sys.stderr, flush=True)


def limit_corners():
    limits = tomllib.loads((ROOT / "signoff" / "spilc.limits.toml").read_text())
    return [corner["name"] for corner in limits["corner"]]


# Child runs

def run_child(command, environment, log):
    """Run a command with its output in log; its exit code and CPU seconds, its children's included."""
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=stream, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def shown(path):
    """A path as the records show it: from the project's root where it lies inside."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def log_tail(log, lines=5):
    text = Path(log).read_text(errors="replace") if Path(log).is_file() else ""
    return " / ".join(text.strip().splitlines()[-lines:]) or "no output"


def child_environment(bank, jobs):
    return os.environ | {"SPILC_BANK": str(bank), "SPILC_JOBS": str(jobs)}


def side_by_side(tasks, jobs):
    """Run tasks (callables) at most jobs at a time, and give their results in order."""
    with concurrent.futures.ThreadPoolExecutor(max(1, jobs)) as pool:
        return [future.result() for future in [pool.submit(task) for task in tasks]]


# Band tables

def read_record(path):
    """A JSON record that a bench wrote; MeasureError when it is missing or unreadable."""
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise measure.MeasureError(f"{path}: {error}") from None


def read_band_table(path, corner):
    """The model's band table that the blocks bench wrote, as loop.Bands with its code change delays."""
    path = Path(path)
    record = read_record(path)
    missing = [key for key in ("corner", "f_top", "weights", "prop_weights", "delay_in", "delay_out")
               if key not in record]
    if missing:
        raise measure.MeasureError(f"{path} holds no {', '.join(missing)}")
    if record["corner"] != corner:
        raise measure.MeasureError(f"{path} is the band table of {record['corner']}, not of {corner}")
    try:
        table = loop.Bands(record["f_top"], record["weights"], record["prop_weights"],
                           loop.CodeChange(float(record["delay_in"]), float(record["delay_out"])))
    except (TypeError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if table.f_zero.size != len(BANDS):
        raise measure.MeasureError(f"{path} holds {table.f_zero.size} bands, not {len(BANDS)}")
    return table, record


def blocks_runs(corners, folder, bank, jobs, reuse=False, bench=BENCH):
    """The blocks bench at each corner, side by side within jobs; each corner's band table or failure.

    With reuse, a corner whose folder already holds bands.json takes it without a run.
    """
    side = max(1, min(jobs, len(corners)))
    per_run = max(1, jobs // side)

    def one(corner):
        work = Path(folder) / corner / "blocks"
        path = work / "bands.json"
        entry = {"corner": corner, "folder": shown(work), "run": not (reuse and path.is_file()), "cpu_s": 0.0}
        if entry["run"]:
            work.mkdir(parents=True, exist_ok=True)
            path.unlink(missing_ok=True)
            log = Path(folder) / corner / "blocks.log"
            command = bench + ["blocks", "--corner", corner, "--folder", str(work)]
            say(f"blocks at {corner} in {work}, {per_run} ngspice runs at a time")
            returncode, cpu = run_child(command, child_environment(bank, per_run), log)
            entry |= {"returncode": returncode, "cpu_s": cpu, "log": shown(log)}
            say(f"blocks at {corner} exited with {returncode} after {cpu:.0f} CPU-s")
            if returncode != 0:
                entry["bench_failure"] = f"the blocks bench exited with {returncode}: {log_tail(log)}"
            (work.parent / "blocks_run.json").write_text(json.dumps({"command": " ".join(command),
                                                                     "returncode": returncode, "cpu_s": cpu}))
        else:
            say(f"blocks at {corner} not run, its band table taken from {path}")
            earlier = work.parent / "blocks_run.json"
            if earlier.is_file():
                run = json.loads(earlier.read_text())
                entry["earlier_cpu_s"] = run["cpu_s"]
                if run["returncode"] != 0:
                    entry["bench_failure"] = f"the earlier blocks bench exited with {run['returncode']}"
        try:
            entry["table"], record = read_band_table(path, corner)
        except measure.MeasureError as error:
            entry["failure"] = str(error)
            return entry
        entry |= {"delay_in_ps": record["delay_in"] * 1e12, "delay_out_ps": record["delay_out"] * 1e12,
                  "kicks": record.get("kicks")}
        return entry

    return side_by_side([lambda corner=corner: one(corner) for corner in corners], jobs)


# Model in one band

def centred(table, coarse):
    """The band table scaled so that band coarse at fine 32 runs at the target, and the scale factor.

    Scaling the oscillator by a factor is, in relative terms, the reference divided by it.
    """
    factor = loop.F_TARGET / table.frequency(coarse, LOCK_FINE, 0)
    return table.scaled(factor), factor


def without_delays(table):
    return loop.Bands(table.f_zero, table.fine_weights, table.prop_weight)


def locked_run(table, coarse, cycles):
    """The loop acquiring from fine 32, settled for SETTLE_CYCLES, then cycles more in lock."""
    run = loop.track_loop(table, coarse, loop.Logic.acquiring(LOCK_FINE), ALIGN_ERROR, SETTLE_CYCLES + cycles)
    hits = np.nonzero(run["locked"])[0]
    if hits.size == 0 or hits[0] >= SETTLE_CYCLES:
        raise measure.MeasureError(f"no lock within {SETTLE_CYCLES} cycles from fine {LOCK_FINE} "
                                   f"with div {ALIGN_ERROR * 1e9:.0f} ns late")
    dropped = np.nonzero(run["locked"][hits[0]:] == 0)[0]
    if dropped.size:
        raise measure.MeasureError(f"lock declared at cycle {hits[0]} dropped at cycle {hits[0] + dropped[0]}")
    if np.any(run["gears"][SETTLE_CYCLES:] != 2):
        raise measure.MeasureError("the loop left the track gear while locked")
    record = {name: values[SETTLE_CYCLES:] for name, values in run.items()}
    record["lock_cycles"] = int(hits[0]) + 1
    return record


def limit_cycle_period(decisions):
    changes = measure.sign_changes(decisions)
    if changes == 0:
        raise measure.MeasureError(f"no sign change in {len(decisions)} locked cycles")
    return 2.0 * (len(decisions) - 1) / changes


def largest_line(output, rate=loop.F_REF, carrier=loop.F_TARGET):
    """Largest line below the reference of a time error sequence: dBc at the carrier, and its frequency.

    A flat-top window reads a line's power within about 0.01 dB wherever it falls between bins.
    """
    frequencies, power = periodogram(np.asarray(output, dtype=float), fs=rate, window="flattop",
                                     detrend="linear", scaling="spectrum")
    power, frequencies = power[SPUR_GUARD_BINS:], frequencies[SPUR_GUARD_BINS:]
    index = int(np.argmax(power))
    if not power[index] > 0:
        raise measure.MeasureError("the locked output's spectrum holds no line")
    return float(noise.dbc_from_time_psd(power[index], carrier)), float(frequencies[index])


def slew(table, coarse):
    """Phase and frequency slew of the track gear from a reference step that saturates the detector.

    The phase error over the saturated stretch is fitted by a + b j + c j^2 in cycles j from
    the step: b is the phase corrected a cycle at the step, 2c the integral's frequency ramp.
    b moves by about half its value with the limit cycle's state at the step, so the step
    is placed at each of STEP_PLACES cycles in turn and the fits are averaged.
    """
    fits, stretches = [], []
    for place in range(STEP_PLACES):
        step_at = SETTLE_CYCLES + place
        run = loop.phase_step(table, coarse, loop.Logic.acquiring(LOCK_FINE), ALIGN_ERROR, PHASE_STEP, step_at,
                              step_at + STEP_CYCLES)
        if run["locked"][step_at] != 1 or run["gears"][step_at] != 2:
            raise measure.MeasureError(f"the loop is not locked in track at the step, cycle {step_at}")
        decisions = run["decisions"][step_at:]
        turned = np.nonzero(decisions != 1)[0]
        stretch = int(turned[0]) if turned.size else decisions.size
        if stretch - SLEW_SKIP < SLEW_POINTS:
            raise measure.MeasureError(f"the {PHASE_STEP * 1e12:.0f} ps step at cycle {step_at} held the detector "
                                       f"saturated for {stretch} cycles, {SLEW_SKIP + SLEW_POINTS} are needed")
        cycles = np.arange(SLEW_SKIP, stretch)
        c, b, _ = np.polyfit(cycles, run["errors"][step_at + cycles], 2)
        fits.append((b * 1e12, 2 * c / loop.T_REF / (loop.T_REF * 1e6) * 1e6))
        stretches.append(stretch)
    phase, frequency = np.array(fits).T
    return {"slew_ps": float(phase.mean()), "slew_ps_min": float(phase.min()), "slew_ps_max": float(phase.max()),
            "frequency_slew_ppm_us": float(frequency.mean()), "saturated_cycles": min(stretches)}


def window_figures(output, decisions, cycles):
    """Sign changes and line-fit deterministic jitter in every window of cycles reference cycles.

    A window holds cycles decisions and cycles + 1 output edges, as a transistor quiet run does.
    """
    decisions = np.asarray(decisions)
    output = np.asarray(output, dtype=float)
    if decisions.size < cycles or output.size < cycles + 1:
        raise measure.MeasureError(f"{decisions.size} locked cycles are fewer than a window of {cycles}")
    changed = np.concatenate([[0], np.cumsum(np.diff(decisions) != 0)])
    changes = changed[cycles - 1:] - changed[:changed.size - cycles + 1]
    windows = np.lib.stride_tricks.sliding_window_view(output, cycles + 1)
    basis = np.column_stack([np.ones(cycles + 1), np.arange(cycles + 1)])
    residuals = windows - windows @ np.linalg.pinv(basis).T @ basis.T
    jitter = (residuals.max(axis=1) - residuals.min(axis=1)) * 1e12
    return {"cycles": cycles, "sign_changes_min": int(changes.min()), "sign_changes_max": int(changes.max()),
            "sign_changes_mean": float(changes.mean()), "dj_pp_ps_min": float(jitter.min()),
            "dj_pp_ps_max": float(jitter.max())}


def band_figures(table, coarse, keep=False):
    """Every figure of the model in one band, its reference scaled to lock the band at its centre.

    keep adds the locked run's output (s) and decisions with the code change delays, for windows.
    """
    table, factor = centred(table, coarse)
    fine_gain, prop_step = table.relative_gain(coarse, LOCK_FINE)
    figures = {"band": coarse, "f_ref_mhz": loop.F_REF / factor / 1e6, "scale": factor,
               "fine_gain_ppm": fine_gain * 1e6, "prop_step_ppm": prop_step * 1e6}

    # Limit cycle without the code change delays
    still = locked_run(without_delays(table), coarse, RECORD_CYCLES)
    figures |= {"limit_cycle_pp_ps": float(np.ptp(still["output"])) * 1e12,
                "limit_cycle_period": limit_cycle_period(still["decisions"])}
    figures["spur_still_dbc"], figures["spur_still_mhz"] = largest_line(still["output"])
    figures["spur_still_mhz"] /= 1e6

    # Deterministic jitter and spur with them
    kicked = locked_run(table, coarse, RECORD_CYCLES)
    figures |= {"lock_cycles": kicked["lock_cycles"], "dj_pp_ps": float(np.ptp(kicked["output"])) * 1e12,
                "dj_period": limit_cycle_period(kicked["decisions"]),
                "mean_error_ps": float(np.mean(kicked["errors"])) * 1e12,
                "mean_code": float(np.mean(kicked["codes"]))}
    figures["spur_dbc"], figures["spur_mhz"] = largest_line(kicked["output"])
    figures["spur_mhz"] /= 1e6
    figures |= slew(table, coarse)
    figures["windows"] = window_figures(kicked["output"], kicked["decisions"], QUIET_CYCLES)
    if keep:
        figures["trace"] = {"output": kicked["output"], "decisions": kicked["decisions"]}
    return figures


def model_sweep(table, corner, bands=BANDS, keep=()):
    """band_figures in every band; a band that fails is recorded with its reason and the sweep goes on."""
    records = []
    for coarse in bands:
        try:
            record = {"corner": corner} | band_figures(table, coarse, keep=coarse in keep)
        except (measure.MeasureError, ArithmeticError, ValueError, np.linalg.LinAlgError) as error:
            record = {"corner": corner, "band": coarse, "failure": f"{type(error).__name__}: {error}"}
            say(f"model at {corner}, band {coarse} failed: {record['failure']}")
        records.append(record)
    done = [record for record in records if "failure" not in record]
    if done:
        say(f"model at {corner}, {len(done)} of {len(records)} bands: limit cycle "
            f"{min(r['limit_cycle_pp_ps'] for r in done):.3f} to {max(r['limit_cycle_pp_ps'] for r in done):.3f} "
            f"ps pp, deterministic jitter {min(r['dj_pp_ps'] for r in done):.3f} to "
            f"{max(r['dj_pp_ps'] for r in done):.3f} ps pp")
    return records


# Transistor quiet runs

QUIET_KEYS = ["corner", "coarse", "f_ref_hz", "static_phase_error_ps", "dj_pp_ps", "ref_spur_dbc", "power_mw",
              "sign_changes", "count_errors"]


def read_quiet(path, corner, coarse):
    """The figures of a transistor quiet run's quiet.json; MeasureError on a refused or unreadable run."""
    path = Path(path)
    record = read_record(path)
    if record.get("refused"):
        raise measure.MeasureError(f"the quiet run refused its figures: {record['refused']}")
    missing = [key for key in QUIET_KEYS if key not in record]
    if missing:
        raise measure.MeasureError(f"{path} holds no {', '.join(missing)}")
    if record["corner"] != corner or int(record["coarse"]) != coarse:
        raise measure.MeasureError(f"{path} is the run of {record['corner']} coarse {record['coarse']}, "
                                   f"not of {corner} coarse {coarse}")
    # Count the run's cycles from its own record
    errors = record.get("errors_ps", record.get("phase_errors_ps"))
    if "cycles" in record:
        cycles = int(record["cycles"])
    elif "decisions" in record:
        cycles = len(record["decisions"])
    elif errors:
        cycles = len(errors) - 1
    else:
        raise measure.MeasureError(f"{path} holds no per-cycle phase errors (errors_ps or phase_errors_ps), "
                                   f"so its cycles are unknown")
    if cycles < 2:
        raise measure.MeasureError(f"{path} holds {cycles} cycles, at least 2 are needed")
    figures = {key: record[key] for key in QUIET_KEYS}
    figures["coarse"] = int(figures["coarse"])
    figures["cycles"] = cycles
    for key in ("errors_ps", "phase_errors_ps", "fine", "fine_codes", "decisions"):
        if key in record:
            figures[key] = record[key]
    return figures


def quiet_runs(corners, bands, folder, bank, jobs, bench=BENCH, reuse=False):
    """The transistor quiet run at each corner and band, jobs at a time, one run folder each.

    With reuse, a band whose folder already holds quiet.json takes it without a run; the
    run's CPU-s is the one that the record holds, and a refused or failed record stands
    for a run that exited with 1.
    """
    def one(corner, coarse):
        work = Path(folder) / corner / f"quiet{coarse:02d}"
        log = Path(folder) / corner / f"quiet{coarse:02d}.log"
        if reuse and (work / "quiet.json").is_file():
            earlier = read_record(work / "quiet.json")
            say(f"quiet run at {corner}, coarse {coarse} not run, taken from {work}")
            returncode, cpu = (1 if earlier.get("refused") or earlier.get("failed") else 0), 0.0
            entry = {"run": False, "earlier_cpu_s": earlier.get("cpu_s", float("nan"))}
        else:
            work.mkdir(parents=True, exist_ok=True)
            (work / "quiet.json").unlink(missing_ok=True)
            command = bench + ["quiet", "--corner", corner, "--coarse", str(coarse), "--folder", str(work)]
            say(f"quiet run at {corner}, coarse {coarse} in {work}")
            returncode, cpu = run_child(command, child_environment(bank, 1), log)
            entry = {"run": True}
        entry |= {"corner": corner, "coarse": coarse, "folder": shown(work), "log": shown(log),
                  "returncode": returncode, "cpu_s": cpu}
        try:
            entry |= read_quiet(work / "quiet.json", corner, coarse)
            if returncode != 0:
                entry["failure"] = f"the quiet run exited with {returncode}: {log_tail(log)}"
        except measure.MeasureError as error:
            entry["failure"] = str(error) if returncode == 0 else \
                f"{error} (exit {returncode}: {log_tail(log)})"
        say(f"quiet run at {corner}, coarse {coarse}: "
            f"{entry.get('failure') or 'dj %.3f ps pp' % entry['dj_pp_ps']}, {cpu:.0f} CPU-s")
        return entry

    tasks = [lambda corner=corner, coarse=coarse: one(corner, coarse) for corner in corners for coarse in bands]
    return side_by_side(tasks, jobs)


# Direct carries in every group

def carry_runs(corners, folder, bank, jobs, bench=BENCH):
    """The blocks bench's carries mode at each corner, side by side within jobs; each corner's steps or failure."""
    side = max(1, min(jobs, len(corners)))
    per_run = max(1, jobs // side)

    def one(corner):
        work = Path(folder) / corner / "carries"
        work.mkdir(parents=True, exist_ok=True)
        (work / "carries.json").unlink(missing_ok=True)
        log = Path(folder) / corner / "carries.log"
        command = bench + ["carries", "--corner", corner, "--folder", str(work)]
        say(f"carries at {corner} in {work}, {per_run} ngspice runs at a time")
        returncode, cpu = run_child(command, child_environment(bank, per_run), log)
        entry = {"corner": corner, "folder": shown(work), "log": shown(log), "returncode": returncode, "cpu_s": cpu}
        try:
            record = read_record(work / "carries.json")
            entry |= {"bands": {int(band): steps for band, steps in record["bands"].items()},
                      "outside": record["outside"]}
        except (measure.MeasureError, KeyError) as error:
            entry["failure"] = f"no steps read: {error} (exit {returncode}: {log_tail(log)})"
            return entry
        if returncode != 0 and not entry["outside"]:
            entry["failure"] = f"the carries bench exited with {returncode}: {log_tail(log)}"
        say(f"carries at {corner} exited with {returncode} after {cpu:.0f} CPU-s, "
            f"{len(entry['outside'])} steps outside their rows")
        return entry

    return side_by_side([lambda corner=corner: one(corner) for corner in corners], jobs)


def carry_summary(steps):
    """Least and greatest direct fine and prop steps of a band, with their codes, and the largest departure
    from .ac."""
    summary = {}
    for kind in ("fine", "prop"):
        chosen = [step for step in steps if step["kind"] == kind]
        low = min(chosen, key=lambda step: step["direct_ppm"])
        high = max(chosen, key=lambda step: step["direct_ppm"])
        summary[kind] = (low["direct_ppm"], low["code"], high["direct_ppm"], high["code"])
    worst = max(steps, key=lambda step: abs(step["direct_ppm"] - step["ac_ppm"]))
    summary["departure"] = (worst["direct_ppm"] - worst["ac_ppm"], worst["kind"], worst["code"])
    return summary


def compare(transistor, model):
    """The transistor quiet run against the model in the same band and corner, over windows of its length.

    Each differs where the transistor's figure lies outside the model's range over every window.
    """
    windows = window_figures(model["trace"]["output"], model["trace"]["decisions"], transistor["cycles"])
    changes = transistor["sign_changes"]
    dj = transistor["dj_pp_ps"]
    low, high = windows["dj_pp_ps_min"], windows["dj_pp_ps_max"]
    dj_off = dj - high if dj > high else dj - low if dj < low else 0.0
    change_off = (changes - windows["sign_changes_max"] if changes > windows["sign_changes_max"]
                  else changes - windows["sign_changes_min"] if changes < windows["sign_changes_min"] else 0)
    return {"corner": transistor["corner"], "coarse": transistor["coarse"], "windows": windows,
            "dj_pp_ps": dj, "model_dj_pp_ps": model["dj_pp_ps"], "dj_outside_ps": dj_off,
            "sign_changes": changes, "sign_changes_outside": change_off,
            "transistor_period": 2.0 * (transistor["cycles"] - 1) / changes if changes else None,
            "model_period": model["dj_period"],
            "f_ref_ppm": (transistor["f_ref_hz"] / (model["f_ref_mhz"] * 1e6) - 1.0) * 1e6,
            "ref_spur_dbc": transistor["ref_spur_dbc"], "model_spur_dbc": model["spur_dbc"],
            "differs": bool(dj_off or change_off)}


# Records

def spread(records, key):
    """The least and greatest value of a figure over records, each with its corner and band."""
    values = [(record[key], record["corner"], record["band"]) for record in records
              if "failure" not in record and record.get(key) is not None and math.isfinite(record[key])]
    if not values:
        return None
    return {"min": min(values, key=lambda value: value[0]), "max": max(values, key=lambda value: value[0])}


def failures(result):
    found = []
    for entry in result["blocks"]:
        for key in ("bench_failure", "failure"):
            if key in entry:
                found.append({"stage": "blocks", "corner": entry["corner"], "band": None, "reason": entry[key]})
    for corner, records in result["model"].items():
        found += [{"stage": "model", "corner": corner, "band": record["band"], "reason": record["failure"]}
                  for record in records if "failure" in record]
    for entry in result["transistors"]:
        if "failure" in entry:
            found.append({"stage": "quiet", "corner": entry["corner"], "band": entry["coarse"],
                          "reason": entry["failure"]})
        if entry.get("count_errors"):
            found.append({"stage": "quiet", "corner": entry["corner"], "band": entry["coarse"],
                          "reason": f"{entry['count_errors']} count errors in the quiet run"})
    for entry in result.get("carries", []):
        if "failure" in entry:
            found.append({"stage": "carries", "corner": entry["corner"], "band": None, "reason": entry["failure"]})
        found += [{"stage": "carries", "corner": entry["corner"], "band": step["band"],
                   "reason": f"direct {step['kind']} step at code {step['code']} reads {step['direct_ppm']:.2f} ppm, "
                             f"outside its row"} for step in entry.get("outside", [])]
    found += result.get("comparison_failures", [])
    return found


def cell(value, form):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        return "none"
    return format(value, form)


def markdown(result):
    """sweep.md of a sweep's result."""
    lines = ["# Sweep of every coarse band at every corner",
             "",
             f"This file is generated by `{GENERATOR}` (`make sweep`); edit the script, not this file.",
             "",
             "Every band's figures below are model estimates: the phase-domain loop model run on the blocks "
             "bench's band table of each corner (.ac weights calibrated by its transients, extracted fine "
             "bank), with the bench's code change delays from its kick run at band 63. Each band is scaled "
             "so that it runs at the target at fine 32, which is the reference scaled to lock the band at "
             "its centre, and acquires from fine 32 with div 1 ns late. Every model run is noiseless and "
             f"deterministic. A band's run settles for {SETTLE_CYCLES} reference cycles, in which lock must "
             f"be declared and then held, and is then recorded for {RECORD_CYCLES} cycles in the track gear.",
             "",
             "The figures are read as follows.",
             "",
             "- Fine step and prop step: the band's relative frequency steps from fine 31 to 32 and of "
             "prop at fine 32.",
             "- Lock from acquire: the cycles from fine 32 in the acquire gear until lock is declared, "
             "with the code change delays.",
             "- Limit cycle: the peak to peak of the divided output's time error at each reference edge, "
             "without code change delays, and its period from the decisions' sign changes.",
             "- Deterministic jitter: the same with the code change delays, which make the kicks.",
             f"- Phase slew: the phase corrected a cycle at a {PHASE_STEP * 1e12:.0f} ps reference step "
             "that holds the detector saturated, and the frequency slew of the integral over the same "
             "stretch, from a quadratic fit of the phase error. Each is the mean over the step placed at "
             f"{STEP_PLACES} consecutive cycles, because the phase slew at one step moves by about half its "
             "value with the state of the limit cycle that the step meets.",
             "- Spur: the largest line of the locked output's time error spectrum (with delays) from "
             f"{SPUR_GUARD_BINS} bins above DC to half the reference, in dBc at 4 GHz, flat-top window.",
             "",
             "## What was run",
             "",
             "| Stage | Corner | Run | CPU-s | Notes |",
             "|---|---|---|---|---|"]
    for entry in result["blocks"]:
        notes = (f"code change delays {cell(entry.get('delay_in_ps'), '.1f')} ps in, "
                 f"{cell(entry.get('delay_out_ps'), '.1f')} ps out" if "table" in entry or "delay_in_ps" in entry
                 else "no band table")
        run = "run" if entry["run"] else f"not run, band table of an earlier run in `{entry['folder']}`"
        if "earlier_cpu_s" in entry:
            run += f" that took {entry['earlier_cpu_s']:.0f} CPU-s"
        lines.append(f"| blocks bench | {entry['corner']} | {run} | {entry['cpu_s']:.0f} | {notes} |")
    for corner, records in result["model"].items():
        done = sum("failure" not in record for record in records)
        lines.append(f"| model | {corner} | {len(records)} bands | {result['cpu_s']['model'].get(corner, 0):.0f} "
                     f"| {done} bands gave figures |")
    if result["transistor_bands"]:
        for entry in result["transistors"]:
            run = f"coarse {entry['coarse']}"
            if not entry.get("run", True):
                run += f", not run, figures of an earlier run in `{entry['folder']}` that took " \
                       f"{entry['earlier_cpu_s']:.0f} CPU-s"
            lines.append(f"| transistor quiet run | {entry['corner']} | {run} | "
                         f"{entry['cpu_s']:.0f} | {'failed' if 'failure' in entry else 'figures read'} |")
    else:
        lines.append("| transistor quiet runs | | not run (`--no-transistors`) | | |")
    for entry in result.get("carries", []):
        lines.append(f"| direct carries | {entry['corner']} | bands {', '.join(str(band) for band in entry.get('bands', {}))} "
                     f"| {entry['cpu_s']:.0f} | {'failed' if 'failure' in entry else 'steps read'} |")
    if not result.get("carries"):
        lines.append("| direct carries | | not run (`--no-carries`) | | |")
    lines += ["", f"Command: `{result['command']}`.", ""]

    # Spread over bands and corners
    lines += ["## Spread over bands and corners", "",
              "| Figure | Least | At | Greatest | At |", "|---|---|---|---|---|"]
    forms = {key: (heading, unit, form) for key, heading, unit, form in FIGURES}
    every = [record for records in result["model"].values() for record in records]
    for key in SPREAD_FIGURES:
        heading, unit, form = forms[key]
        found = spread(every, key)
        if found is None:
            lines.append(f"| {heading} ({unit}) | none | | none | |")
            continue
        low, high = found["min"], found["max"]
        lines.append(f"| {heading} ({unit}) | {cell(low[0], form)} | {low[1]}, band {low[2]} | "
                     f"{cell(high[0], form)} | {high[1]}, band {high[2]} |")
    lines.append("")

    # Every band at each corner
    for corner, records in result["model"].items():
        lines += [f"## Model at {corner}", ""]
        done = [record for record in records if "failure" not in record]
        if done:
            ranges = []
            for key in ("limit_cycle_pp_ps", "dj_pp_ps", "slew_ps", "frequency_slew_ppm_us", "spur_dbc"):
                heading, unit, form = forms[key]
                found = spread(done, key)
                ranges.append(f"{heading.lower()} {cell(found['min'][0], form)} to {cell(found['max'][0], form)} "
                              f"{unit}")
            lines += [f"Over the {len(done)} of {len(records)} bands that gave figures: {', '.join(ranges)}.", ""]
        lines += ["| Band | " + " | ".join(f"{heading} ({unit})" for _, heading, unit, _ in FIGURES) + " |",
                  "|---|" + "---|" * len(FIGURES)]
        for record in records:
            if "failure" in record:
                lines.append(f"| {record['band']} | failed: {record['failure']} |" + " |" * (len(FIGURES) - 1))
                continue
            lines.append(f"| {record['band']} | " + " | ".join(cell(record[key], form) for key, _, _, form in FIGURES)
                         + " |")
        lines.append("")

    # Transistors beside the model
    lines += ["## Transistor quiet runs beside the model", ""]
    if not result["transistor_bands"]:
        lines += ["The transistor quiet runs were not run in this sweep.", ""]
    else:
        lines += ["Each quiet run is a short stretch of the locked transistor loop, so it is set against the "
                  "model's figures over every window of the same number of reference cycles in the same "
                  "band and corner: its deterministic jitter (line fit, peak to peak) against the model's "
                  "with code change delays, and its sign changes against the model's in each window. A "
                  "figure differs where it lies outside the model's range over the windows, and the "
                  "difference is given from the nearer end. The model is stepped once a reference cycle, so "
                  "it holds no line at the reference, and the transistors' reference spur is listed beside "
                  "the model's largest line below it without a comparison.", "",
                  "| Corner | Coarse | Cycles | DJ (ps pp) | Model DJ over windows (ps pp) | Model DJ, whole record "
                  "(ps pp) | DJ outside by (ps) "
                  "| Sign changes | Model sign changes over windows | Outside by | Period, transistor and model "
                  "(cycles) | Reference against the model's (ppm) | Reference spur, model's largest line (dBc) "
                  "| Power (mW) | Count errors | Verdict |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for entry in result["comparison"]:
            windows = entry["windows"]
            transistor = next(run for run in result["transistors"]
                              if run["corner"] == entry["corner"] and run["coarse"] == entry["coarse"])
            lines.append(
                f"| {entry['corner']} | {entry['coarse']} | {windows['cycles']} | {entry['dj_pp_ps']:.3f} | "
                f"{windows['dj_pp_ps_min']:.3f} to {windows['dj_pp_ps_max']:.3f} | {entry['model_dj_pp_ps']:.3f} | "
                f"{entry['dj_outside_ps']:+.3f} | "
                f"{entry['sign_changes']} | {windows['sign_changes_min']} to {windows['sign_changes_max']} | "
                f"{entry['sign_changes_outside']:+d} | {cell(entry['transistor_period'], '.2f')}, "
                f"{entry['model_period']:.2f} | {entry['f_ref_ppm']:+.1f} | {cell(entry['ref_spur_dbc'], '.1f')}, "
                f"{entry['model_spur_dbc']:.1f} | {cell(transistor['power_mw'], '.2f')} | "
                f"{transistor['count_errors']} | {'differs' if entry['differs'] else 'within the model'} |")
        lines.append("")
        differing = [entry for entry in result["comparison"] if entry["differs"]]
        if differing:
            lines += ["The transistors differ from the model here:", ""]
            for entry in differing:
                parts = []
                if entry["dj_outside_ps"]:
                    parts.append(f"deterministic jitter {entry['dj_outside_ps']:+.3f} ps outside the model's range")
                if entry["sign_changes_outside"]:
                    parts.append(f"{entry['sign_changes_outside']:+d} sign changes outside the model's range")
                lines.append(f"- {entry['corner']}, coarse {entry['coarse']}: {' and '.join(parts)}.")
            lines.append("")
        elif result["comparison"]:
            lines += ["Every transistor run lies within the model's range over its windows.", ""]

    # Direct carries in every group
    lines += ["## Direct carries in every group", ""]
    if not result.get("carries"):
        lines += ["The direct carries were not run in this sweep.", ""]
    else:
        lines += ["The blocks bench's `carries` mode runs the oscillator through fine codes "
                  f"{', '.join(f'{fine}' + ('+prop' if prop else '') for fine, prop in CARRY_CODES)} in both end "
                  "bands of every group of eight bands that the blocks bench leaves out (it runs bands 0 and 63), "
                  "in large signal with the extracted bank, and reads each code's frequency in the last 2 ns of "
                  "its 6 ns, corrected for trap. Each step stands beside its .ac twin. The fine step row is 90 to "
                  "110 ppm and the prop step row 22.5 to 27.5 ppm.", "",
                  "| Corner | Band | Least fine step (ppm, code) | Greatest fine step (ppm, code) "
                  "| Prop steps (ppm) | Largest departure from .ac (ppm, step) |",
                  "|---|---|---|---|---|---|"]
        for entry in result["carries"]:
            for band, steps in entry.get("bands", {}).items():
                summary = carry_summary(steps)
                fine, prop, departure = summary["fine"], summary["prop"], summary["departure"]
                lines.append(f"| {entry['corner']} | {band} | {fine[0]:.2f}, {fine[1] - 1} to {fine[1]} | "
                             f"{fine[2]:.2f}, {fine[3] - 1} to {fine[3]} | {prop[0]:.2f} to {prop[2]:.2f} | "
                             f"{departure[0]:+.3f}, {departure[1]} {departure[2]} |")
        lines.append("")

    # Failures
    lines += ["## Failures", ""]
    found = failures(result)
    if found:
        lines += ["| Stage | Corner | Band | Reason |", "|---|---|---|---|"]
        lines += [f"| {entry['stage']} | {entry['corner']} | {'' if entry['band'] is None else entry['band']} | "
                  f"{entry['reason'].replace('|', '/')} |" for entry in found]
    else:
        lines.append("No band, bench or run failed.")
    lines.append("")
    lines += ["![Figures against band](sweep.png)", ""]
    return "\n".join(lines)


def plain(value):
    """A value for JSON: arrays as lists, floats to 7 digits, band tables left out, infinities and NaN as None."""
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items() if key not in ("table", "trace")}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, np.ndarray):
        return plain(value.tolist())
    if isinstance(value, (np.integer,)):
        return int(value)
    if isinstance(value, (float, np.floating)):
        return float(f"{value:.7g}") if math.isfinite(value) else None
    return value


def plot(result, path):
    """Limit cycle, deterministic jitter, slew and spur against band, one line a corner, transistors marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    panels = [("limit_cycle_pp_ps", "limit cycle (ps pp)", None),
              ("dj_pp_ps", "det. jitter (ps pp)", "dj_pp_ps"),
              ("slew_ps", "phase slew (ps/cycle)", None),
              ("spur_dbc", "largest spur (dBc)", "ref_spur_dbc")]
    figure, axes = plt.subplots(len(panels), 1, sharex=True, figsize=(6, 7), dpi=80)
    for axis, (key, label, transistor_key) in zip(axes, panels):
        for corner, records in result["model"].items():
            done = [record for record in records if "failure" not in record]
            line, = axis.plot([r["band"] for r in done], [r[key] for r in done], linewidth=1, label=corner)
            if transistor_key:
                points = [run for run in result["transistors"] if run["corner"] == corner and "failure" not in run]
                axis.plot([run["coarse"] for run in points], [run[transistor_key] for run in points], "o",
                          color=line.get_color(), markerfacecolor="none")
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    axes[0].legend(fontsize=7, ncol=3)
    axes[0].set_title("Model in every band (lines), transistor quiet runs (circles; spur: at the reference)",
                      fontsize=8)
    axes[-1].set_xlabel("coarse band", fontsize=8)
    figure.tight_layout()

    # Save on a palette of 64 colours, which keeps the picture near a quarter of its RGBA size
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def write_records(result, record):
    record = Path(record)
    record.mkdir(parents=True, exist_ok=True)
    (record / "sweep.md").write_text(markdown(result))
    (record / "sweep.json").write_text(json.dumps(plain(result)) + "\n")
    plot(result, record / "sweep.png")
    say(f"wrote {record / 'sweep.md'}, sweep.json and sweep.png")


def sweep(corners, bands, transistor_bands, folder, record, bank, jobs, reuse=False, command="", bench=BENCH,
          reuse_transistors=False, carries=True):
    """Run every stage and write the records; the result, whose failures set the exit status.

    bench: the command that runs a bench, scripts/bench.py by default.
    """
    result = {"generator": GENERATOR, "command": command, "corners": corners, "bands": list(bands),
              "transistor_bands": list(transistor_bands), "jobs": jobs, "cpu_s": {"model": {}}}

    # Band tables
    started = time.time()
    result["blocks"] = blocks_runs(corners, folder, bank, jobs, reuse, bench)
    result["cpu_s"]["blocks"] = sum(entry["cpu_s"] for entry in result["blocks"])
    result["wall_s"] = {"blocks": time.time() - started}

    # Model in every band
    result["model"] = {}
    keep = set(transistor_bands)
    for entry in result["blocks"]:
        corner = entry["corner"]
        if "table" not in entry:
            result["model"][corner] = []
            continue
        before = time.process_time()
        result["model"][corner] = model_sweep(entry["table"], corner, bands, keep)
        result["cpu_s"]["model"][corner] = time.process_time() - before

    # Transistor quiet runs
    started = time.time()
    result["transistors"] = quiet_runs(corners, transistor_bands, folder, bank, jobs, bench,
                                       reuse_transistors) if transistor_bands else []
    result["cpu_s"]["quiet"] = sum(entry["cpu_s"] for entry in result["transistors"])
    result["wall_s"]["quiet"] = time.time() - started

    # Direct carries at both ends of every group of bands
    started = time.time()
    result["carries"] = carry_runs(corners, folder, bank, jobs, bench) if carries else []
    result["cpu_s"]["carries"] = sum(entry["cpu_s"] for entry in result["carries"])
    result["wall_s"]["carries"] = time.time() - started

    # Transistors against the model in the same band
    result["comparison"], result["comparison_failures"] = [], []
    for entry in result["transistors"]:
        if "dj_pp_ps" not in entry:
            continue
        model = next((record for record in result["model"].get(entry["corner"], [])
                      if record["band"] == entry["coarse"]), None)
        if model is None or "failure" in model or "trace" not in model:
            result["comparison_failures"].append(
                {"stage": "comparison", "corner": entry["corner"], "band": entry["coarse"],
                 "reason": "the model has no figures in this band"})
            continue
        try:
            result["comparison"].append(compare(entry, model))
        except measure.MeasureError as error:
            result["comparison_failures"].append({"stage": "comparison", "corner": entry["corner"],
                                                  "band": entry["coarse"], "reason": str(error)})
    result["failures"] = failures(result)
    write_records(result, record)
    return result


def main():
    parser = argparse.ArgumentParser(description="model in every coarse band and transistor quiet runs, "
                                                 "at every corner")
    parser.add_argument("--corners", nargs="+", default=limit_corners())
    parser.add_argument("--bands", nargs="+", type=int, default=list(BANDS), help="model bands, all by default")
    parser.add_argument("--no-transistors", action="store_true", help="leave out the transistor quiet runs")
    parser.add_argument("--reuse-blocks", action="store_true",
                        help="take a corner's band table from an earlier blocks run in its folder where there is one")
    parser.add_argument("--reuse-transistors", action="store_true",
                        help="take a quiet run's figures from an earlier run in its folder where there is one")
    parser.add_argument("--no-carries", action="store_true", help="leave out the direct carries in every group")
    parser.add_argument("--folder", default=str(ROOT / "build" / "sweep"))
    parser.add_argument("--record", default=str(ROOT / "runs"))
    parser.add_argument("--bank", default=str(ROOT / BANK))
    parser.add_argument("--jobs", type=int, default=WORKERS, help="runs side by side, SPILC_JOBS by default")
    arguments = parser.parse_args()
    if not Path(arguments.bank).is_file():
        raise SystemExit(f"sweep: the fine bank netlist {arguments.bank} is missing; make extract writes it")
    unknown = sorted(set(arguments.corners) - set(limit_corners()))
    if unknown or not set(arguments.bands) <= set(BANDS):
        raise SystemExit(f"sweep: no corner {unknown} in the limits, or a band outside 0 to 63")
    transistor_bands = () if arguments.no_transistors else TRANSISTOR_BANDS
    command = " ".join(["python3", GENERATOR] + sys.argv[1:])
    say(f"corners {arguments.corners}, {len(arguments.bands)} model bands, transistor quiet runs at "
        f"{list(transistor_bands) or 'none'}, {arguments.jobs} runs at a time")
    result = sweep(arguments.corners, arguments.bands, transistor_bands, Path(arguments.folder).resolve(),
                   Path(arguments.record).resolve(), Path(arguments.bank).resolve(), arguments.jobs,
                   arguments.reuse_blocks, command, reuse_transistors=arguments.reuse_transistors,
                   carries=not arguments.no_carries)
    say(f"blocks {result['cpu_s']['blocks']:.0f} CPU-s, model "
        f"{sum(result['cpu_s']['model'].values()):.0f} CPU-s, quiet runs {result['cpu_s']['quiet']:.0f} CPU-s, "
        f"carries {result['cpu_s']['carries']:.0f} CPU-s")
    if result["failures"]:
        say(f"{len(result['failures'])} failures, listed in {Path(arguments.record) / 'sweep.md'}")
        sys.exit(1)


if __name__ == "__main__":
    main()
