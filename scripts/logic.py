#!/usr/bin/env python3
# spilc logic bench

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rtl"
TOP_SOURCES = [ROOT / "rtl" / f"{name}.sv"
               for name in ("early_capture", "bb_filter", "lock_detect", "band_search", "spilc_seq",
                            "spilc_regs", "fine_decode", "line_flop", "line_select", "bank_lines", "spilc_top")]
RESET_BENCH = CASES / "tb_spilc_reset.sv"
CLOSED_LOOP = ROOT / "tests" / "logic"
CLOSED_LOOP_MODULE = "spilc_cases"
FIGURE = re.compile(r"^unknown_outputs = (\d+)$")


class LogicError(Exception):
    pass


def say(message):
    print(f"logic: {message}", flush=True)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed or not on PATH")
    return path


def run(command, what):
    result = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    if result.returncode != 0:
        raise LogicError(f"{what} failed with exit code {result.returncode}:\n"
                         f"{result.stdout}{result.stderr}")
    return result


def unknown_outputs(text):
    """The reset test's count of unknown output bits, from its printed lines."""
    counts = [int(match.group(1)) for line in text.splitlines() if (match := FIGURE.match(line.strip()))]
    if len(counts) != 1:
        raise LogicError(f"the reset test printed {len(counts)} unknown_outputs lines, not one")
    return counts[0]


def reset_test(folder, sources=TOP_SOURCES, bench=RESET_BENCH):
    """Compile and run the reset test of the top in Icarus."""
    output = folder / "reset.vvp"
    say(f"compiling the reset test of {len(sources)} modules")
    compiled = run([tool("iverilog"), "-g2012", "-Wall", "-s", "tb_spilc_reset", "-o", output,
                    *sources, bench], "iverilog compile of the reset test")
    if compiled.stderr.strip():
        raise LogicError(f"iverilog warned while compiling the reset test:\n{compiled.stderr}")

    say("running the reset test")
    result = run([tool("vvp"), "-n", output], "vvp run of the reset test")
    for line in result.stdout.splitlines():
        if not FIGURE.match(line.strip()):
            say(f"  {line}")
    return {"unknown_outputs": unknown_outputs(result.stdout)}


def case_results(path):
    """Cases that the closed-loop bench recorded, each with its verdict."""
    try:
        results = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise LogicError(f"the closed-loop bench left no readable results in {path}: {error}") from error
    if not isinstance(results, list) or not results:
        raise LogicError(f"the closed-loop bench recorded no case in {path}")
    errors = [result["case"] for result in results if result.get("error")]
    if errors:
        raise LogicError(f"the closed-loop bench broke in case {', '.join(errors)}")
    return results


def closed_loop(folder, sources=TOP_SOURCES, only=None):
    """Run the cocotb cases around the clock model on the top in Icarus."""
    try:
        from cocotb_tools.runner import get_results, get_runner
    except ImportError as error:
        raise LogicError(f"cocotb is not installed: {error}") from error
    folder = folder.resolve()
    results = folder / "cases.json"
    results.unlink(missing_ok=True)
    build = folder / "cocotb"
    runner = get_runner("icarus")
    say(f"building the closed-loop bench of {len(sources)} modules")
    runner.build(sources=[str(source) for source in sources], hdl_toplevel="spilc_top", build_dir=build,
                 always=True, log_file=folder / "cocotb_build.log")
    say("running the closed-loop cases")

    # Put the cases on sys.path, because the runner passes sys.path to the simulator as PYTHONPATH
    for place in (str(ROOT / "scripts"), str(CLOSED_LOOP)):
        if place not in sys.path:
            sys.path.insert(0, place)

    # Print each case as the simulator records it
    outcome = {}

    def simulate():
        try:
            runner.test(test_module=CLOSED_LOOP_MODULE, hdl_toplevel="spilc_top", build_dir=build,
                        test_dir=folder, results_xml=str(folder / "results.xml"), test_filter=only,
                        extra_env={"LOGIC_RESULTS": str(results), "COCOTB_RANDOM_SEED": "1"},
                        log_file=folder / "cocotb.log")
        except (SystemExit, Exception) as error:  # noqa: BLE001
            outcome["error"] = error

    worker = threading.Thread(target=simulate)
    worker.start()
    shown = 0
    while True:
        worker.join(timeout=2.0)
        try:
            recorded = json.loads(results.read_text())
        except (OSError, ValueError):
            recorded = []
        for case in recorded[shown:]:
            say(f"case {case['case']}: {'pass' if case['passed'] else 'MISS'}, {case['detail']}")
        shown = max(shown, len(recorded))
        if not worker.is_alive():
            break

    # Refuse a run in which a test broke outside its cases
    if "error" in outcome:
        raise LogicError(f"the closed-loop run failed: {outcome['error']}; see {folder / 'cocotb.log'}")
    try:
        tests, broken = get_results(folder / "results.xml")
    except (RuntimeError, OSError, ValueError) as error:
        raise LogicError(f"the closed-loop run left no readable results.xml: {error}") from error
    if broken:
        raise LogicError(f"{broken} of {tests} cocotb tests broke; see {folder / 'cocotb.log'}")
    cases = case_results(results)
    for case in cases[shown:]:
        say(f"case {case['case']}: {'pass' if case['passed'] else 'MISS'}, {case['detail']}")
    return {"failures": sum(not case["passed"] for case in cases), "cases": len(cases)}


def main():
    parser = argparse.ArgumentParser(description="spilc logic bench")
    parser.add_argument("--folder", default=None, help="work folder for runs outside signoff")
    parser.add_argument("--only", default=None, help="run only the closed-loop cases whose test name matches")
    arguments = parser.parse_args()
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        figures.update(reset_test(folder))
        figures.update(closed_loop(folder, only=arguments.only))
    except LogicError as error:
        print(f"logic: failed: {error}", file=sys.stderr)
        sys.exit(1)

    for name, value in figures.items():
        print(f"{name} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"took {usage.ru_utime + usage.ru_stime:.1f} CPU-s in Icarus")


if __name__ == "__main__":
    main()
