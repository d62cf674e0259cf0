# Code drivers and fine bank instance for the model's benches

import re

import measure

# Fine bank units: (group's coarse bit or None, control), unit k at index k. Each group
# holds binary units for fine bits 0 to 2 and seven 8-code units for bits 3 to 5, driven
# as a thermometer code; the base, coarse bit 4 and coarse bit 5 groups end with a prop unit.
GROUP_UNITS = ([f"fine{bit}" for bit in range(3)] + [f"therm{level}" for level in range(7)])
FINE_UNITS = ([(None, control) for control in GROUP_UNITS] + [(None, "prop")]
              + [(3, control) for control in GROUP_UNITS]
              + [(4, control) for control in GROUP_UNITS] + [(4, "prop")]
              + [(5, control) for control in GROUP_UNITS] + [(5, "prop")])


def unit_live(coarse, fine, prop):
    """Live state of every fine bank unit, as the logic gates them."""
    controls = {f"fine{bit}": (fine >> bit) & 1 for bit in range(3)} | {"prop": prop}
    controls |= {f"therm{level}": int(fine >> 3 > level) for level in range(7)}
    return [bool(controls[control]) and (group is None or bool((coarse >> group) & 1))
            for group, control in FINE_UNITS]


def port_levels(coarse, fine, prop):
    """Logic level of every code port name either fine bank interface can use."""
    levels = {f"c{bit}": (coarse >> bit) & 1 for bit in range(6)}
    levels |= {f"f{bit}": (fine >> bit) & 1 for bit in range(6)} | {"prop": prop}
    for k, live in enumerate(unit_live(coarse, fine, prop)):
        levels[f"on{k}"] = int(live)
        levels[f"off{k}"] = int(not live)
    return levels


def fine_bank_ports(cells):
    match = re.search(r"^\.subckt\s+fine_bank\s+(.*?)\n(?!\+)", cells, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise measure.MeasureError("the cells hold no fine_bank subcircuit")
    ports = match.group(1).replace("\n+", " ").split()
    if ports[:2] != ["ta", "tb"] or ports[-2:] != ["vdd", "vss"]:
        raise measure.MeasureError(f"fine_bank ports {ports} do not start with ta tb and end with vdd vss")
    return ports


def codes_deck(cells, coarse, fine, prop):
    """SPICE lines that drive the coarse bits through 1 kohm and place the fine bank on ta and tb."""
    if not (0 <= coarse <= 63 and 0 <= fine <= 63 and prop in (0, 1)):
        raise measure.MeasureError(f"codes out of range: coarse {coarse}, fine {fine}, prop {prop}")
    levels = port_levels(coarse, fine, prop)
    ports = fine_bank_ports(cells)
    controls = [port for port in ports[2:-2]]
    unknown = [port for port in controls if port not in levels]
    if unknown:
        raise measure.MeasureError(f"fine_bank ports {unknown} have no code level")
    lines = ["* code drivers through 1 kohm"]
    for name in [f"c{bit}" for bit in range(6)] + [port for port in controls if not port.startswith("c")]:
        lines.append(f"V{name} {name}drive 0 {{vdd*{levels[name]}}}")
        lines.append(f"R{name} {name}drive {name} 1k")
    lines.append("* fine bank")
    lines.append("Xfine ta tb " + " ".join(controls) + " vdd 0 fine_bank")
    return "\n".join(lines) + "\n"
