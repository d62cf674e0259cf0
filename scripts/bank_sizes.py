#!/usr/bin/env python3
# Fine bank unit sizes

import argparse
import math
import re
from pathlib import Path

BANK = Path(__file__).resolve().parents[1] / "spice" / "fine_bank.sp"
GRID = 0.005  # um

# Sizes in fF, um and ohm
OMEGA = 2.51327e-5  # 4 GHz in rad per ohm fF
WC = 1.14  # smallest MIM width
LA = 1.15  # Ca is 1.14 x 1.15 um, which clears the 1.3 um2 MIM area rule
CA = 1.5 * WC * LA + 0.08 * (WC + LA)  # cmim: 1.5 fF/um2 and 40 aF/um of perimeter
CMU = 1.35  # bias resistor end (0.43 fF) and switch offset (0.92 fF, fitted at typ)
CJSW = 1.14  # switch off capacitance per um of width, gate overlap included, junctions at 0 V
EPSR = 0.001  # share of the step lost to switch resistance

# Wiring of the drawn plates, a least-squares fit over the 54 plates of the extracted bank
# (signoff extract of the layout drawn by layout/fine_bank.py, within 0.09 fF and 0.014 fF).
# To ground, with the other plates and lines as ground and twice the coupling across the
# switch to its partner plate, which moves the other way: the via stack, the switch's
# drain strap under the lines' vss plane and TopMetal1 over the vss column.
WIRE0 = 4.64
WIRE_W = 0.291  # per um of switch width
WIRE_L = 0.071  # per um of the plate's Ca or Cb length
# To the tank: TopMetal1's 0.25 um overhang, beyond the 1.14 um MIM, over the bottom
# plate's Metal5, in parallel with the plate's Ca or Cb
TANK0 = 0.161
TANK_L = 0.0481  # per um of length


def snap(value):
    return round(value / GRID) * GRID


def half_on_resistance(width):
    """Half the switch's on resistance at typ, a fit over 0.4 to 3 um."""
    return (731.0 / (width - 0.0147) - 37.0) / 2.0


def width_for(cb, dc, ca):
    """Switch width, on the grid, whose resistance loses the share EPSR of the step dc with plates cb and ca."""
    half = math.sqrt(EPSR * dc / (OMEGA ** 2 * (cb ** 3 - ca ** 3)))
    return max(0.15, math.floor((0.0147 + 731.0 / (2.0 * half + 37.0)) / GRID + 0.5) * GRID)


def root(k, cp):
    """cb with cb^2/(cb+cp) = k."""
    return (k + math.sqrt(k * k + 4.0 * k * cp)) / 2.0


def closed_less_floating(c, r, cp):
    """A capacitor's share through half the switch's resistance when closed, less its share floating on cp."""
    return c / (1.0 + (OMEGA * r * c) ** 2) - c * cp / (c + cp)


def lost(c, r):
    """What the switch resistance takes from a closed capacitor c."""
    return c - c / (1.0 + (OMEGA * r * c) ** 2)


def plate_load(cx, width, length):
    """A plate's load to ground: the resistor end, the switch, its cmim cx and the drawn wiring."""
    return CMU + CJSW * width + cx + WIRE0 + WIRE_W * width + WIRE_L * length


def tank_coupling(length):
    return TANK0 + TANK_L * length


def switch_and_cb(dc, cx, lb):
    """Switch width and Cb (with its tank coupling) for a unit of step dc, with Cb's length taken as lb."""
    ca = CA + tank_coupling(LA)

    def cb_for(k_extra, resistance, cb, width):
        cpa, cpb = plate_load(cx, width, LA), plate_load(cx, width, lb)
        return root(dc + closed_less_floating(ca, resistance, cpa) + k_extra + lost(cb, resistance), cpb)

    cpa, cpb = plate_load(cx, 0.4, LA), plate_load(cx, 0.4, lb)
    cb0 = root(dc + ca * ca / (ca + cpa), cpb)
    w0 = width_for(cb0, dc, ca)
    r0 = half_on_resistance(w0)
    b1 = cb_for(0.0, r0, cb0, w0)
    b2 = cb_for(0.0, r0, b1, w0)
    wsw = width_for(b2, dc, ca)
    ron = half_on_resistance(wsw)
    cb1 = cb_for(0.0, ron, b2, wsw)
    return wsw, cb_for(0.0, ron, cb1, wsw)


def solve(dc, cx):
    """(lb, ax, wsw) in um for a unit of step dc and plate load cx, both in fF per side.

    A unit swaps a pair of Ca across the tank for a pair of Cb. The live state adds Cb
    and the floating Ca, the dead state Ca and the floating Cb, so the step dc is met
    when cb^2/(cb+cpb) = K, K being dc plus the closed Ca less the floating Ca, where cpa
    and cpb are the floating plates' loads. A floating switch puts half its on resistance
    in series with each side. Its width is set so that every unit loses the same share
    EPSR of its step to that resistance, which is folded in by two passes. The sizes lie
    on the 5 nm grid that the layout draws.
    """
    lb = LA
    for _ in range(4):  # the Cb plate's wiring grows with its length
        wsw, cb = switch_and_cb(dc, cx, lb)
        lb = (cb - 0.08 * WC - TANK0) / (1.5 * WC + 0.08 + TANK_L)
    ax = (math.sqrt(0.0256 + 6.0 * cx) - 0.16) / 3.0  # square plate load of cx
    return snap(lb), snap(ax), wsw


# The netlist's own arithmetic, for each unit's dc

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[tgkmunpfa])?(?!\w)", re.I)
UNIT_LINE = re.compile(r"^(XU(\d+) .* fine_unit dc=(\{[^}]*\}) cx=(\S+))( lb=\S+ ax=\S+ wsw=\S+)?(.*)$")


def evaluate(expression, scope):
    """A parameter expression of the bank's top level: numbers with SPICE scales, names and + - * /."""
    text = expression.strip().replace("{", "(").replace("}", ")")
    text = NUMBER.sub(lambda m: repr(float(m[1] + (m[2] or "")) * SCALE.get((m[3] or "").lower(), 1)), text)
    return eval(text, {"__builtins__": {}}, scope)


def top_parameters(text):
    scope = {}
    head = text.split(".subckt fine_unit", 1)[0]
    for line in head.splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line.split(";")[0]):
                scope[name] = evaluate(value, scope)
    return scope


def unit_steps(text):
    """{unit: (dc, cx)} in fF, as the netlist sets them."""
    scope, steps = top_parameters(text), {}
    for line in text.splitlines():
        if match := UNIT_LINE.match(line):
            steps[int(match[2])] = (evaluate(match[3], scope) * 1e15, float(match[4]))
    return steps


def write_sizes(text):
    """The netlist with each unit's lb, ax and wsw solved from its dc and cx."""
    steps, lines = unit_steps(text), []
    for line in text.splitlines():
        if match := UNIT_LINE.match(line):
            lb, ax, wsw = solve(*steps[int(match[2])])
            line = f"{match[1]} lb={lb:.3f} ax={ax:.3f} wsw={wsw:.3f}{match[6]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="solve the fine bank's unit sizes and write them into its netlist")
    parser.add_argument("--check", action="store_true", help="fail if the netlist's sizes differ from the solve")
    arguments = parser.parse_args()
    text = BANK.read_text()
    written = write_sizes(text)
    if arguments.check:
        raise SystemExit(0 if written == text else f"{BANK}: the unit sizes differ from their solve")
    BANK.write_text(written)


if __name__ == "__main__":
    main()
