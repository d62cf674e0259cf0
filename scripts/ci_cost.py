#!/usr/bin/env python3
# spilc CI cost against the reference deck

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
REFERENCE_FIGURES = ("reference_cpu_s", "reference_cpu_s_per_ns")
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# A bench's last line, such as "bench: loop took 3742 CPU-s in ngspice" or
# "logic: took 51.1 CPU-s in Icarus"
TOOK_LINE = re.compile(r"^\w+:(?: \w+)? took (\S+) CPU-s in \w+$")
SAMPLE_SUFFIX = re.compile(r"_sample_\d+$")


class Unreadable(Exception):
    pass


def positive_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise Unreadable(f"{what} is '{text}', not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise Unreadable(f"{what} is {text}, not a positive time")
    return value


def reference_figures(text):
    """The reference deck's CPU-s and CPU-s a ns from its run's log, each printed exactly once."""
    found = {name: [] for name in REFERENCE_FIGURES}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in found:
            found[match.group(1)].append(match.group(2))
    for name, values in found.items():
        if len(values) != 1:
            raise Unreadable(f"the reference log prints {name} {len(values)} times, not once")
    return {name: positive_number(values[0], name) for name, values in found.items()}


def took_seconds(text):
    """CPU-s of the one took line in a bench's log, or None when it has none or several."""
    values = [match.group(1) for line in text.splitlines() if (match := TOOK_LINE.match(line.strip()))]
    if len(values) != 1:
        return None
    try:
        return positive_number(values[0], "the took line")
    except Unreadable:
        return None


def bench_names(config):
    """Name of the configuration's build folder, and each bench's name with whether it takes corners."""
    data = tomllib.loads(config.read_text())
    return data.get("name", config.stem), {bench["name"]: "no_corners" not in bench for bench in data.get("bench", [])}


def bench_costs(spec_folder, benches):
    """For each bench (name: whether it takes corners), each corner's summed CPU-s, runs and runs unread.

    Signoff runs a command bench in spec/BENCH/CORNER and spec/BENCH/CORNER_sample_N,
    and the bench's log there is command.log."""
    costs = {}
    for bench in benches:
        corners = {}
        for folder in sorted(path for path in (spec_folder / bench).glob("*") if path.is_dir()):
            corner = SAMPLE_SUFFIX.sub("", folder.name) if benches[bench] else "with no corner"
            log = folder / "command.log"
            seconds = took_seconds(log.read_text(errors="replace")) if log.is_file() else None
            total, runs, unread = corners.get(corner, (0.0, 0, 0))
            corners[corner] = (total + (seconds or 0.0), runs + 1, unread + (seconds is None))
        costs[bench] = corners
    return costs


def cost_lines(reference_s, costs, folder):
    lines = []
    for bench, corners in costs.items():
        if not corners:
            lines.append(f"ci:     {bench}: no run found in {folder / bench}, so its CPU time is not known")
        for corner, (total, runs, unread) in corners.items():
            where = f"{bench} {corner}" + (f", {runs} runs" if runs > 1 else "")
            if unread:
                lines.append(f"ci:     {where}: CPU time not found, {unread} of {runs} logs have no took line")
            else:
                lines.append(f"ci:     {where}: {total:.0f} CPU-s, {total / reference_s:.1f} reference decks")
    return lines


def reference_line(figures):
    return (f"ci: reference deck {figures['reference_cpu_s']:.1f} CPU-s "
            f"({figures['reference_cpu_s_per_ns']:.3f} CPU-s a ns)")


def main():
    parser = argparse.ArgumentParser(description="CPU time of CI against the reference deck")
    parser.add_argument("mode", choices=["reference", "costs"])
    parser.add_argument("reference_log", type=Path, help="log of scripts/bench.py reference")
    parser.add_argument("configs", nargs="*", type=Path, help="signoff configurations whose benches to list")
    parser.add_argument("--total-cpu", default=None, help="CPU-s of every process of CI")
    arguments = parser.parse_intermixed_args()

    # Read the reference deck's time
    try:
        if not arguments.reference_log.is_file():
            raise Unreadable(f"{arguments.reference_log} is missing")
        figures = reference_figures(arguments.reference_log.read_text(errors="replace"))
        total = None if arguments.total_cpu is None else positive_number(arguments.total_cpu, "CI's CPU time")
    except Unreadable as error:
        print(f"ci: CPU time cannot be read against the reference deck: {error}", file=sys.stderr)
        sys.exit(1)
    if arguments.mode == "reference":
        print(reference_line(figures))
        return

    # List each bench's time at each corner
    reference_s = figures["reference_cpu_s"]
    print(f"ci: CPU time of each bench at each corner, as its took lines give it, against the reference "
          f"deck's {reference_s:.1f} CPU-s")
    for config in arguments.configs:
        name, benches = bench_names(config)
        folder = ROOT / "build/signoff" / name / "spec"
        print(f"ci:   {config}")
        for line in cost_lines(reference_s, bench_costs(folder, benches), folder.relative_to(ROOT)):
            print(line)
    if total is not None:
        print(f"ci: CPU time of CI {total:.0f} CPU-s, {total / reference_s:.0f} reference decks")


if __name__ == "__main__":
    main()
