#!/usr/bin/env python3
# Benches side by side through signoff

import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/spilc.toml"
POLL_S = 5
QUIET_S = 300

ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
MEASURED = re.compile(r"^(\S+)(?: (\S+))? \((.*?)\) at ([^\s,]+)(?:, ([^;]*))?")


def say(text):
    print(f"benches: {text}", flush=True)


def clock(seconds):
    return f"{int(seconds) // 60} min {int(seconds) % 60:02d} s"


class Bench:
    def __init__(self, name, corner, folder, signoff):
        self.name = name
        self.log = folder / f"{name}.log"
        self.progress = ROOT / "build" / "signoff" / f"spilc.sim.{name}" / "spec" / name / corner / "command.log"
        self.command = [signoff, "sim", CONFIG, name, "--corner", corner]
        self.started = time.time()
        self.heard = self.started
        self.inode = None
        self.offset = 0
        self.status = None
        self.cpu_s = 0.0
        self.wall_s = 0.0

    def start(self, environment):
        say(f"{self.name}: {' '.join(self.command)} (signoff's output in {self.log.relative_to(ROOT)})")
        with open(self.log, "w") as stream:
            self.process = subprocess.Popen(self.command, cwd=ROOT, env=environment, stdout=stream,
                                            stderr=subprocess.STDOUT)

    def follow(self):
        """Print the bench's own progress lines from the log that signoff writes for the run."""
        try:
            state = self.progress.stat()
        except FileNotFoundError:
            return

        # Skip a log left by an earlier run, which signoff removes when it starts
        if state.st_mtime < self.started:
            return
        if state.st_ino != self.inode or state.st_size < self.offset:
            self.inode, self.offset = state.st_ino, 0
        with open(self.progress, "rb") as stream:
            stream.seek(self.offset)
            text = stream.read()
        whole = text[:text.rfind(b"\n") + 1]
        self.offset += len(whole)
        for line in whole.decode(errors="replace").splitlines():
            for prefix in ("bench: ", f"{self.name}: "):
                if line.startswith(prefix):
                    say(f"{self.name}: {line[len(prefix):]}")
                    self.heard = time.time()

    def poll(self):
        """Reap the signoff process when it has ended, with the CPU time of it and its children."""
        pid, status, usage = os.wait4(self.process.pid, os.WNOHANG)
        if pid == 0:
            if time.time() - self.heard > QUIET_S:
                say(f"{self.name}: still running after {clock(time.time() - self.started)}")
                self.heard = time.time()
            return False
        self.process.returncode = self.status = os.waitstatus_to_exitcode(status)
        self.cpu_s = usage.ru_utime + usage.ru_stime
        self.wall_s = time.time() - self.started
        self.follow()
        say(f"{self.name}: signoff ended with exit {self.status} after {clock(self.wall_s)}, "
            f"{self.cpu_s:.0f} CPU-s")
        return True


def stretch_rows():
    """Names of the stretch rows in the configuration and the limits file that it includes."""
    names = set()
    for path in (ROOT / CONFIG, ROOT / "signoff" / "spilc.limits.toml"):
        with open(path, "rb") as stream:
            names |= {row["name"] for row in tomllib.load(stream).get("spec", []) if row.get("stretch")}
    return names


def rows(log_text, bench, stretch=()):
    """The rows that signoff printed, as bench, row, value, limit and verdict."""
    found = []
    for line in log_text.splitlines():
        match = ROW.match(line)
        if not match:
            continue
        name, verdict, detail = match.groups()
        measured = MEASURED.match(detail)
        if measured:
            value, unit, limit, _, statistic = measured.groups()
            value = " ".join(part for part in (value, unit) if part)
            value += f" ({statistic})" if statistic else ""
        else:
            value, limit = "none", ""
        if name in stretch:
            verdict += " (stretch)"
        found.append([bench, name, value, limit, verdict])
    return found


def table(lines, corner):
    heading = ["Bench", "Row", f"Value at {corner}", "Limit", "Verdict (signoff)"]
    widths = [max(len(str(line[column])) for line in [heading] + lines) for column in range(len(heading))]

    def layout(cells):
        return "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)) + " |"

    return "\n".join([layout(heading), "|" + "|".join("-" * (width + 2) for width in widths) + "|"]
                     + [layout(line) for line in lines])


def main():
    parser = argparse.ArgumentParser(description="run benches side by side with signoff sim and list their rows")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--folder", default="build/benches")
    parser.add_argument("--signoff", default="signoff")
    arguments = parser.parse_args()

    # Drop the benches' own overrides, so that the runs take the committed defaults
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SPILC_")}
    for key in sorted(set(os.environ) - set(environment)):
        say(f"{key}={os.environ[key]} is set, and the benches run without it")

    # Start every bench at once, one signoff each
    folder = ROOT / arguments.folder
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    benches = [Bench(name, arguments.corner, folder, arguments.signoff) for name in arguments.benches]
    for bench in benches:
        bench.start(environment)

    # Follow their progress until all have ended
    running = list(benches)
    while running:
        time.sleep(POLL_S)
        for bench in list(running):
            bench.follow()
            if bench.poll():
                running.remove(bench)

    # Print signoff's notes, then its rows in one table
    found = []
    for bench in benches:
        text = bench.log.read_text(errors="replace")
        for line in text.splitlines():
            if not line.startswith((f"{bench.name} {arguments.corner}: ", "row ")):
                say(f"{bench.name}: signoff: {line}")
        bench_rows = rows(text, bench.name, stretch_rows())
        if not bench_rows:
            say(f"{bench.name}: signoff printed no row")
            bench.status = bench.status or 1
        found += bench_rows
    print()
    print(table(found, arguments.corner))
    print()
    for bench in benches:
        say(f"{bench.name} at {arguments.corner}: exit {bench.status}, {clock(bench.wall_s)} of wall time, "
            f"{bench.cpu_s / 60:.1f} CPU-min")
    unmet = [f"{line[0]} {line[1]} {line[4]}" for line in found if not line[4].startswith("met")]
    say(f"{len(found) - len(unmet)} of {len(found)} rows met as signoff printed them"
        + (f", and not met: {', '.join(unmet)}" if unmet else ""))
    say(f"all benches took {clock(time.time() - started)} of wall time, "
        f"{sum(bench.cpu_s for bench in benches) / 60:.1f} CPU-min; logs in {arguments.folder}")
    sys.exit(exit_status([bench.status for bench in benches], found))


def exit_status(statuses, found):
    """1 when a signoff run failed or signoff printed a binding row as not met; stretch rows gate nothing."""
    binding_unmet = [line for line in found if not line[4].startswith("met") and not line[4].endswith("(stretch)")]
    return 0 if all(status == 0 for status in statuses) and not binding_unmet else 1


if __name__ == "__main__":
    main()
