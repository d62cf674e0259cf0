#!/usr/bin/env python3
"""Figures of the routed logic"""

import argparse
import math
import re
import sys
from pathlib import Path


# Bank lines: six coarse bits and 43 units with an on and an off line each
UNITS = 43
LINE_PORTS = 6 + 2 * UNITS
LINE_NAMES = (["en", "div_rst_n"] + [f"coarse[{bit}]" for bit in range(5, -1, -1)]
              + [f"{sense}_units[{unit}]" for unit in range(UNITS) for sense in ("on", "off")])
LIBERTY_VDD = {"slow": 1.08, "fast": 1.32}

# Threshold of the bank's switches, sg13_lv_nmos of 2.2 um at 100 nA times W/L and
# 50 mV across, from a DC sweep at ss and 125 C and at ff and -40 C
SWITCH_THRESHOLD_V = {"slow": 0.434, "fast": 0.426}

# Liberty's slew runs from 20 to 80 % of the swing
SLEW_SPAN = 0.6

# Port loads of the constraints, pF: each unit's lines, then the rest
UNIT_LOAD_PF = [0.302, 0.258, 0.252, 0.050, 0.095, 0.102, 0.147, 0.154, 0.200, 0.208, 0.026, 0.294, 0.263, 0.243, 0.054, 0.085, 0.106, 0.137, 0.158, 0.190, 0.212, 0.288, 0.269, 0.237, 0.060, 0.079, 0.112, 0.131, 0.137, 0.184, 0.218, 0.034, 0.282, 0.276, 0.231, 0.067, 0.073, 0.119, 0.126, 0.172, 0.179, 0.225, 0.040]
OTHER_PORT_LOAD_PF = 0.05
LOAD_TOLERANCE_FF = 0.5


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


def line_edges(text, where):
    """Arrival and slew of each line's rise and fall, ns, from a timing log."""
    edges = {}
    for line in text.splitlines():
        if re.match(r"^spilc: line \S+ (rise|fall) unread$", line):
            fail(f"{where}: the timing report of {line.split()[2]} could not be read")
        match = re.match(r"^spilc: line (\S+) (rise|fall) arrival (\S+) slew (\S+)$", line)
        if match:
            try:
                arrival, slew = float(match[3]), float(match[4])
            except ValueError:
                fail(f"{where}: '{line}' holds no numbers")
            if not (math.isfinite(arrival) and math.isfinite(slew) and slew > 0):
                fail(f"{where}: '{line}' holds no finite arrival and slew")
            edges[(match[1], match[2])] = (arrival, slew)
    missing = [f"{name} {edge}" for name in LINE_NAMES for edge in ("rise", "fall") if (name, edge) not in edges]
    if missing:
        fail(f"{where}: no arrival for {', '.join(missing[:6])}{' and more' if len(missing) > 6 else ''}")
    return edges


def threshold_time(arrival, slew, edge, fraction):
    """Time at which a linear edge through its 50 % arrival crosses a fraction of the swing."""
    ramp = slew / SLEW_SPAN
    return arrival + (fraction - 0.5) * ramp if edge == "rise" else arrival + (0.5 - fraction) * ramp


def unit_figures(edges, corner):
    """Spread of the unit lines' arrivals, ps, and each unit's gaps between on and off, ps.

    A unit switched in raises its on line and lowers its off line; the gap is the
    time from the off line's crossing of the switch threshold to the on line's,
    positive while both switches are open. A unit switched out gives the gap of
    its off line rising against its on line falling.
    """
    fraction = SWITCH_THRESHOLD_V[corner] / LIBERTY_VDD[corner]
    arrivals = [edges[(f"{sense}_units[{unit}]", edge)][0]
                for unit in range(UNITS) for sense in ("on", "off") for edge in ("rise", "fall")]
    spread = (max(arrivals) - min(arrivals)) * 1e3

    def crossing(sense, unit, edge):
        return threshold_time(*edges[(f"{sense}_units[{unit}]", edge)], edge, fraction)

    gaps = {}
    for unit in range(UNITS):
        gaps[unit] = ((crossing("on", unit, "rise") - crossing("off", unit, "fall")) * 1e3,
                      (crossing("off", unit, "rise") - crossing("on", unit, "fall")) * 1e3)
    return spread, gaps


def spef_loads(path):
    """Wire capacitance of every line's net, fF, from the routed parasitics."""
    text = read(path)
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    if not unit:
        fail(f"{path} has no *C_UNIT line")
    scale = float(unit[1]) * {"FF": 1.0, "PF": 1e3}.get(unit[2].upper(), math.nan)
    if not math.isfinite(scale):
        fail(f"{path}: capacitance unit '{unit[2]}' is not known")
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)$", text, re.MULTILINE))
    loads = {}
    for key, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.MULTILINE):
        name = names.get(key, key).replace("\\", "")
        loads[name] = float(total) * scale
    missing = [name for name in LINE_NAMES if name not in loads]
    if missing:
        fail(f"{path} holds no net of {', '.join(missing[:6])}")
    return {name: loads[name] for name in LINE_NAMES}


def port_load_ff(name):
    match = re.match(r"^(on|off)_units\[(\d+)\]$", name)
    return 1e3 * (UNIT_LOAD_PF[int(match[2])] if match else OTHER_PORT_LOAD_PF)


TABLE_COLUMNS = "line wire_ff port_ff slow_rise_ns slow_fall_ns fast_rise_ns fast_fall_ns"
ARRIVAL_TOLERANCE_NS = 0.002


def write_loads(path, loads, edges):
    """The table of each line's routed wire and port load, fF, and its arrivals at each Liberty corner, ns."""
    lines = ["# Generated by bash flow/run.sh --write-loads (flow/figures.py) from the routed logic's parasitics "
             "and timing", f"# {TABLE_COLUMNS}"]
    for name in LINE_NAMES:
        arrivals = [edges[corner][(name, edge)][0] for corner in ("slow", "fast") for edge in ("rise", "fall")]
        lines.append(f"{name} {loads[name]:.2f} {port_load_ff(name):.1f} " + " ".join(f"{value:.4f}" for value in arrivals))
    Path(path).write_text("\n".join(lines) + "\n")


def read_loads(path):
    """Each line's wire and port load, fF, and arrivals, ns, from a table that the flow wrote."""
    text = read(path)
    if not text.startswith("# Generated by bash flow/run.sh"):
        fail(f"{path} does not say that the flow generated it")
    if f"# {TABLE_COLUMNS}" not in text.splitlines():
        fail(f"{path} does not hold the columns {TABLE_COLUMNS}")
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
            fail(f"{path} line {number} is not a line with its loads and arrivals")
        table[parts[0]] = values
    missing = [name for name in LINE_NAMES if name not in table]
    if missing:
        fail(f"{path} has no load of {', '.join(missing[:6])}")
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--spef", required=True)
    parser.add_argument("--loads", required=True, help="committed table of the lines' routed loads")
    parser.add_argument("--write-loads", action="store_true", help="write the table from this run")
    arguments = parser.parse_args()
    work = Path(arguments.work)

    # Read the slacks of each corner and the times of the lines
    setup, hold, latest, earliest, spread, gaps, edges = {}, {}, {}, {}, {}, {}, {}
    for corner in ("slow", "fast"):
        log = work / f"sta_{corner}.log"
        text = read(log)
        setup[corner] = number(text, r"^worst slack max (\S+)$", log)
        hold[corner] = number(text, r"^worst slack min (\S+)$", log)
        latest[corner] = max(line_arrivals(text, "latest", log))
        earliest[corner] = min(line_arrivals(text, "earliest", log))
        print(f"flow: {corner} corner, setup slack {setup[corner]:.3f} ns, hold slack {hold[corner]:.3f} ns",
              file=sys.stderr)
        edges[corner] = line_edges(text, log)
        spread[corner], gaps[corner] = unit_figures(edges[corner], corner)
        worst = max(gaps[corner], key=lambda unit: max(map(abs, gaps[corner][unit])))
        print(f"flow: {corner} corner, unit lines spread over {spread[corner]:.1f} ps; the widest gap between "
              f"a unit's on and off lines at {SWITCH_THRESHOLD_V[corner]} V is unit {worst}'s, "
              f"{gaps[corner][worst][0]:+.1f} ps switched in and {gaps[corner][worst][1]:+.1f} ps switched out",
              file=sys.stderr)
        for unit, (gap_in, gap_out) in gaps[corner].items():
            print(f"flow: {corner} unit {unit} gap in {gap_in:+.1f} ps, out {gap_out:+.1f} ps", file=sys.stderr)

    # Compare the routed loads and arrivals with the committed table
    loads = spef_loads(arguments.spef)
    if arguments.write_loads:
        write_loads(arguments.loads, loads, edges)
        print(f"flow: wrote the routed loads of {len(loads)} lines to {arguments.loads}", file=sys.stderr)
    table = read_loads(arguments.loads)
    moved = [f"{name} {table[name][0]:.2f} to {loads[name]:.2f} fF" for name in LINE_NAMES
             if abs(table[name][0] - loads[name]) > LOAD_TOLERANCE_FF or abs(table[name][1] - port_load_ff(name)) > 0.05]
    moved += [f"{name} {corner} {edge} {table[name][index]:.4f} to {edges[corner][(name, edge)][0]:.4f} ns"
              for name in LINE_NAMES
              for index, (corner, edge) in enumerate([(c, e) for c in ("slow", "fast") for e in ("rise", "fall")], 2)
              if abs(table[name][index] - edges[corner][(name, edge)][0]) > ARRIVAL_TOLERANCE_NS]
    if moved:
        fail(f"{len(moved)} routed loads or arrivals differ from {arguments.loads} by more than {LOAD_TOLERANCE_FF} fF "
             f"or {ARRIVAL_TOLERANCE_NS * 1e3:.0f} ps ({', '.join(moved[:4])}); run bash flow/run.sh --write-loads "
             f"and commit the table")
    wires = [loads[name] for name in LINE_NAMES]
    print(f"flow: routed line wires {min(wires):.1f} to {max(wires):.1f} fF, as {arguments.loads} holds",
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
    for corner in ("slow", "fast"):
        print(f"line_spread_{corner}_ps = {spread[corner]:.1f}")
        print(f"line_gap_{corner}_ps = {max(max(map(abs, pair)) for pair in gaps[corner].values()):.1f}")
    print(f"line_wire_max_ff = {max(wires):.2f}")
    print(f"cells = {cells}")

    # Refuse a netlist whose analog lines miss their cell
    if lines != LINE_PORTS + 2 or unbuffered:
        fail(f"{unbuffered} of {lines} lines into the analog blocks do not leave a flip-flop through their "
             f"line cell alone")


if __name__ == "__main__":
    main()
