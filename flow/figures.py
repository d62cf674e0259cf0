#!/usr/bin/env python3
"""Figures of the routed logic"""

import argparse
import math
import re
import sys
from pathlib import Path


# Bank lines: six coarse bits and 27 units with an on and an off line each
LINE_PORTS = 6 + 2 * 27


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    path = Path(path)
    if not path.is_file():
        fail(f"{path} is missing")
    return path.read_text(errors="replace")


def number(text, pattern, where, last=False):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        fail(f"no line matching '{pattern}' in {where}")
    if len(found) > 1 and not last:
        fail(f"{len(found)} lines matching '{pattern}' in {where}, where one was expected")
    try:
        value = float(found[-1])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        fail(f"'{found[-1]}' from '{pattern}' in {where} is not a finite number")
    return value


def line_arrivals(text, section, where):
    """Arrival at each line port in one section of a timing log"""
    start = text.find(f"spilc: line arrivals, {section}")
    if start < 0:
        fail(f"no line arrivals, {section}, in {where}")
    end = text.find("spilc: line arrivals", start + 1)
    body = text[start:end if end > start else len(text)]
    found = re.findall(r"^(?:coarse|on_units|off_units)\[\d+\] \(output\)\s+\S+\s+(\S+)\s", body, re.MULTILINE)
    if len(found) != LINE_PORTS:
        fail(f"{len(found)} line arrivals, {section}, in {where}, where {LINE_PORTS} were expected")
    return [float(value) for value in found]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    arguments = parser.parse_args()
    work = Path(arguments.work)

    # Read the slacks of each corner and the times of the lines
    setup, hold, latest, earliest = {}, {}, {}, {}
    for corner in ("slow", "fast"):
        log = work / f"sta_{corner}.log"
        text = read(log)
        setup[corner] = number(text, r"^worst slack max (\S+)$", log)
        hold[corner] = number(text, r"^worst slack min (\S+)$", log)
        latest[corner] = max(line_arrivals(text, "latest", log))
        earliest[corner] = min(line_arrivals(text, "earliest", log))
        print(f"flow: {corner} corner, setup slack {setup[corner]:.3f} ns, hold slack {hold[corner]:.3f} ns",
              file=sys.stderr)

    # Read the routing
    route_log = read(arguments.route_log)
    drc = int(number(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", arguments.route_log,
                     last=True))
    listed = len(re.findall(r"^\s*violation type", read(arguments.drc_report), re.MULTILINE))
    if listed != drc:
        fail(f"the route log counts {drc} violations and its report lists {listed}")

    # Read the layout checks
    checks_log = work / "checks.log"
    checks = read(checks_log)
    cells = int(number(checks, r"^spilc: cells (\d+)$", checks_log))
    unrouted = int(number(checks, r"^spilc: unrouted_nets (\d+)$", checks_log))
    antenna_nets = int(number(checks, r"\[INFO ANT-0002\] Found (\d+) net violations", checks_log))
    antenna_pins = int(number(checks, r"\[INFO ANT-0001\] Found (\d+) pin violations", checks_log))
    lines = int(number(checks, r"^spilc: lines (\d+)$", checks_log))
    unbuffered = int(number(checks, r"^spilc: unbuffered_lines (\d+)$", checks_log))

    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"route_violations = {drc + unrouted}")
    print(f"antenna_violations = {max(antenna_nets, antenna_pins)}")
    print(f"setup_slack_slow_ns = {setup['slow']:.4f}")
    print(f"setup_slack_fast_ns = {setup['fast']:.4f}")
    print(f"hold_slack_slow_ns = {hold['slow']:.4f}")
    print(f"hold_slack_fast_ns = {hold['fast']:.4f}")
    print(f"line_delay_latest_ns = {max(latest.values()):.3f}")
    print(f"line_delay_earliest_ns = {min(earliest.values()):.3f}")
    print(f"cells = {cells}")

    # Refuse a netlist whose analog lines miss their cell
    if lines != LINE_PORTS + 2 or unbuffered:
        fail(f"{unbuffered} of {lines} lines into the analog blocks do not leave through sg13g2_buf_2 alone")


if __name__ == "__main__":
    main()
