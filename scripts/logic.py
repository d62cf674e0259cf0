#!/usr/bin/env python3
# spilc logic bench

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rtl"
TOP_SOURCES = [ROOT / "rtl" / f"{name}.sv"
               for name in ("early_capture", "bb_filter", "lock_detect", "band_search", "spilc_seq",
                            "spilc_regs", "spilc_top")]
RESET_BENCH = CASES / "tb_spilc_reset.sv"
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


def main():
    parser = argparse.ArgumentParser(description="spilc logic bench")
    parser.add_argument("--folder", default=None, help="work folder for runs outside signoff")
    arguments = parser.parse_args()
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        figures.update(reset_test(folder))
    except LogicError as error:
        print(f"logic: failed: {error}", file=sys.stderr)
        sys.exit(1)

    for name, value in figures.items():
        print(f"{name} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"took {usage.ru_utime + usage.ru_stime:.1f} CPU-s in Icarus")


if __name__ == "__main__":
    main()
