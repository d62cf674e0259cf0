#!/usr/bin/env python3
# Extracted fine bank for the transient benches

import argparse
import collections
import re
import sys
from pathlib import Path

# Couplings below this are lumped to ground: 10 aF moves a plate of some 20 fF by less
# than a microvolt a line edge, and every coupling kept between two nets is a fill-in of
# the transient's LU factorisation.
COUPLING_FLOOR = 10e-18


def reduce(text, floor=COUPLING_FLOOR):
    """Magic's netlist without its floating resistor bodies, small couplings lumped to ground.

    Magic leaves the body of every rhigh a node of its own, tied to nothing but a 1e15 ohm
    resistor and a few capacitors. The kit's rhigh model already holds the body's capacitance
    to the substrate, so the node and its capacitors are dropped. Capacitors between the same
    two nets are summed.
    """
    floating = set(re.findall(r"^Rfloat\d+ (\S+) 0 ", text, re.M))
    # Drop nothing but the bodies: one floating node for each rhigh, none of them a port
    resistors = len(re.findall(r"^X\S+ \S+ \S+ \S+ rhigh ", text, re.M))
    ports = set(re.search(r"^\.subckt \S+ (.*)$", text, re.M)[1].split()) if ".subckt" in text else set()
    if len(floating) != resistors or floating & ports:
        raise SystemExit(f"reduce_bank.py: {len(floating)} floating nodes for {resistors} rhigh bodies"
                         f"{' and the ports ' + ' '.join(sorted(floating & ports)) if floating & ports else ''}: "
                         "a floating wire, not a resistor body, would be dropped")
    capacitors, kept, dropped, lumped = collections.defaultdict(float), [], 0, 0
    for line in text.splitlines():
        if line.startswith("Rfloat"):
            continue
        if line.startswith("Cw"):
            _, a, b, value = line.split()[:4]
            farads = float(value)
            if a in floating or b in floating:
                dropped += 1
            elif farads < floor and "vss" not in (a, b):
                capacitors[tuple(sorted((a, "vss")))] += farads
                capacitors[tuple(sorted((b, "vss")))] += farads
                lumped += 1
            else:
                capacitors[tuple(sorted((a, b)))] += farads
            continue
        if line.startswith(".ends"):
            kept += [f"Cw{n} {a} {b} {farads:.6g}" for n, ((a, b), farads) in enumerate(sorted(capacitors.items()))]
        kept.append(line)
    if not capacitors or not any(line.startswith(".subckt") for line in kept):
        raise SystemExit("reduce_bank.py: the netlist holds no subcircuit with wiring capacitance")
    print(f"reduce_bank.py: dropped {len(floating)} floating bodies and their {dropped} capacitors, lumped "
          f"{lumped} couplings under {floor * 1e18:.0f} aF to ground, kept {len(capacitors)} capacitors", file=sys.stderr)
    head = "* fine_bank, reduced by scripts/reduce_bank.py from Magic's extraction\n"
    return head + "\n".join(line for line in kept if not line.startswith("* fine_bank, extracted by")) + "\n"


def main():
    parser = argparse.ArgumentParser(description="reduce the fine bank's extracted netlist for the transient benches")
    parser.add_argument("extracted", help="signoff extract's netlist, build/extracted/fine_bank.spice")
    parser.add_argument("reduced", help="the netlist to write")
    arguments = parser.parse_args()
    Path(arguments.reduced).write_text(reduce(Path(arguments.extracted).read_text()))


if __name__ == "__main__":
    main()
