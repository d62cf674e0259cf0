#!/usr/bin/env python3
# Trims of the fine bank's units

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bank_sizes  # noqa: E402
import spicerun  # noqa: E402
from spicerun import say  # noqa: E402

BANK = spicerun.ROOT / "spice" / "fine_bank.sp"
DECK = "unit_ac.sp"
CORNERS = ("typ", "slow", "fast")
UNITS = 43

# Each tracking group's units: bits 0 to 2, then its seven thermometer units of 8 codes
GROUPS = {"base": 0, 3: 11, 4: 21, 5: 32}
BINARY = {group: [first, first + 1, first + 2] for group, first in GROUPS.items()}
THERMOMETER = {group: list(range(first + 3, first + 10)) for group, first in GROUPS.items()}
# Prop units: the base group's holds a quarter code of its own group and half of coarse bit 3's
# quarter code; coarse bits 4 and 5 have one each, and coarse bit 3's is too small to draw
PROP_UNITS = {10: {"base": 1 / 4, 3: 1 / 8}, 31: {4: 1 / 4}, 42: {5: 1 / 4}}
# Each prop unit is trimmed to this share of its target. The prop step follows the fine step
# from band to band (23 to 27.6 ppm in the blocks runs at full share), and 1.5 % less centres
# that spread in the 22.5 to 27.5 ppm window at slow and fast.
PROP_CENTRE = 0.985
# The design's code step of each group, differential, as the schematic's step parameters give it
STEP_PARAMETER = {"base": "step0", 3: "step3", 4: "step4", 5: "step5"}
TRIM = re.compile(r"^(XU(\d+) .* dc=\{\(.*\)\*)([0-9.]+)(\} cx=.*)$")


def unit_weights(printed):
    """Each unit's capacitance over the dead bank, fF differential, as unit_ac.sp printed it."""
    names = [f"unit_cap_ff_{unit}" for unit in range(UNITS)]
    missing = [name for name in names if name not in printed]
    if missing:
        raise SystemExit(f"fit_bank.py: {DECK} printed no {', '.join(missing[:3])}")
    return np.array([printed[name] for name in names])


def per_code(weights, group):
    """A group's mean capacitance a code: every unit of its 63 codes over 63."""
    return (weights[BINARY[group]].sum() + weights[THERMOMETER[group]].sum()) / 63.0


def corrections(weights):
    """Factor on each unit's trim that brings it to its share of its group's mean code.

    The seven thermometer units of a group are one cell, so they take one factor, from their
    mean. Each prop unit is brought to PROP_CENTRE of its share of its groups' mean codes.
    """
    factors = {}
    for group in GROUPS:
        code = per_code(weights, group)
        for bit, unit in enumerate(BINARY[group]):
            factors[unit] = code * 2 ** bit / weights[unit]
        mean = weights[THERMOMETER[group]].mean()
        factors |= {unit: code * 8 / mean for unit in THERMOMETER[group]}
    for unit, shares in PROP_UNITS.items():
        target = PROP_CENTRE * sum(share * per_code(weights, group) for group, share in shares.items())
        factors[unit] = target / weights[unit]
    return factors


def design_codes(text):
    """Each group's design step a code, fF differential: half the schematic's step per side."""
    scope = bank_sizes.top_parameters(text)
    return {group: scope[name] * 1e15 / 2.0 for group, name in STEP_PARAMETER.items()}


def level_factors(weights, text):
    """Factor on every unit of a group that brings its mean code to the design step."""
    codes = design_codes(text)
    factors = {}
    for group in GROUPS:
        scale = codes[group] / per_code(weights, group)
        factors |= {unit: scale for unit in BINARY[group] + THERMOMETER[group]}
    for unit, shares in PROP_UNITS.items():
        target = sum(share * codes[group] for group, share in shares.items())
        actual = sum(share * per_code(weights, group) for group, share in shares.items())
        factors[unit] = target / actual
    return factors


def corner_weights(corner, folder, bank=None):
    setup = spicerun.Setup(corner, folder / corner)
    if bank:
        setup.cells = spicerun.with_cell(setup.cells, "fine_bank", Path(bank).read_text())
    _, printed = spicerun.simulate(setup, "units", DECK, {})
    weights = unit_weights(printed)
    for group in GROUPS:
        code = per_code(weights, group)
        spread = weights[THERMOMETER[group]] / weights[THERMOMETER[group]].mean() - 1.0
        say(f"{corner}: group {group} {code * 1000:.2f} aF a code; bits over their share "
            f"{np.round(weights[BINARY[group]] / (code * 2.0 ** np.arange(3)), 4).tolist()}, "
            f"thermometer units {weights[THERMOMETER[group]].mean() / (8 * code):.4f} of theirs, "
            f"spread {spread.min() * 100:+.2f} to {spread.max() * 100:+.2f} %")
    return weights


def write_trims(text, factors):
    lines = []
    for line in text.splitlines():
        match = TRIM.match(line)
        if match and int(match.group(2)) in factors:
            trim = float(match.group(3)) * factors[int(match.group(2))]
            line = f"{match.group(1)}{trim:.5f}{match.group(4)}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def mean_factors(per_corner):
    """The geometric mean of each unit's factor over the corners."""
    return {unit: float(np.exp(np.mean([np.log(factors[unit]) for factors in per_corner.values()])))
            for unit in next(iter(per_corner.values()))}


def live_units(band, fine, prop=0):
    """The units live at a code, as the logic decodes it."""
    live = []
    for group, first in GROUPS.items():
        if group != "base" and not (band >> group) & 1:
            continue
        live += [first + bit for bit in range(3) if (fine >> bit) & 1]
        live += THERMOMETER[group][:fine >> 3]
    return live + [unit for unit, shares in PROP_UNITS.items()
                   if prop and all(group == "base" or (band >> group) & 1 for group in shares if group != 3)]


def band_steps(weights, f_zero, f_full, band):
    """Every one-code step and the prop step of a band in ppm of frequency.

    The units' weights add (two live neighbours differ from the sum of each alone by under
    0.5 aF), and the band's tank capacitance follows from its resonances at fine 0 and 63.
    """
    added = lambda live: weights[live].sum() if live else 0.0
    tank = added(live_units(band, 63)) / ((f_zero / f_full) ** 2 - 1.0)
    frequency = [f_zero * (tank / (tank + added(live_units(band, code)))) ** 0.5 for code in range(64)]
    steps = np.array([(frequency[code] - frequency[code + 1]) / frequency[code] * 1e6 for code in range(63)])
    prop = (1.0 - (tank / (tank + added(live_units(band, 0, 1)))) ** 0.5) * 1e6
    return steps, prop


def corner_steps(corner, folder, bank=None):
    """Every band's steps at a corner: the units by .ac alone, each band's tank from two resonances."""
    weights = corner_weights(corner, folder, bank)
    setup = spicerun.Setup(corner, folder / corner)
    if bank:
        setup.cells = spicerun.with_cell(setup.cells, "fine_bank", Path(bank).read_text())
    jobs = [(f"band{band:02d}_{fine:02d}", "tank_ac.sp", {"coarse": band, "fine": fine, "prop": 0})
            for band in range(64) for fine in (0, 63)]
    runs = spicerun.simulate_many(setup, jobs)
    result = {}
    for band in range(64):
        f_zero, f_full = (runs[f"band{band:02d}_{fine:02d}"][1]["f_ac_ghz"] for fine in (0, 63))
        result[band] = band_steps(weights, f_zero, f_full, band)
    carries = [code for code in range(63) if code % 8 == 7]
    least = min(result, key=lambda band: result[band][0].min())
    most = max(result, key=lambda band: result[band][0].max())
    carry = min(result, key=lambda band: result[band][0][carries].min())
    props = [prop for _, prop in result.values()]
    say(f"{corner}: one-code steps {result[least][0].min():.2f} ppm (band {least}, code "
        f"{int(result[least][0].argmin())}) to {result[most][0].max():.2f} ppm (band {most}, code "
        f"{int(result[most][0].argmax())}); carries 7 to 8 and up {result[carry][0][carries].min():.2f} ppm at least "
        f"(band {carry}), {max(result[band][0][carries].max() for band in result):.2f} at most; prop "
        f"{min(props):.2f} to {max(props):.2f} ppm")
    return result


def main():
    parser = argparse.ArgumentParser(description="fit the fine bank's trims by .ac of its units at three corners")
    parser.add_argument("--folder", default=str(spicerun.ROOT / "build" / "fit_bank"))
    parser.add_argument("--write", action="store_true",
                        help="write the mean factors, and the unit sizes solved for them, into spice/fine_bank.sp")
    parser.add_argument("--bank", default=None,
                        help="fit with this netlist of the bank, such as build/extracted/fine_bank_reduced.spice, "
                             "in place of the schematic; the trims are still written into the schematic")
    parser.add_argument("--steps", action="store_true",
                        help="print every band's one-code and prop steps at each corner instead of fitting")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    text = BANK.read_text()
    if arguments.steps:
        for corner in CORNERS:
            corner_steps(corner, folder, arguments.bank)
        return

    # Weigh every unit at each corner
    weights = {corner: corner_weights(corner, folder, arguments.bank) for corner in CORNERS}

    # Make each group binary at every corner, and its mean code the design step at typ
    per_corner = {corner: corrections(weights[corner]) for corner in CORNERS}
    mean = mean_factors(per_corner)
    level = level_factors(weights["typ"], text)
    for unit in sorted(mean):
        spread = [per_corner[corner][unit] / mean[unit] - 1.0 for corner in CORNERS]
        say(f"unit {unit}: factor {mean[unit] * level[unit]:.5f} (level {level[unit]:.5f}), corners off it by "
            f"{', '.join(f'{value * 100:+.2f} %' for value in spread)}")
    if arguments.write:
        factors = {unit: mean[unit] * level[unit] for unit in mean}
        BANK.write_text(bank_sizes.write_sizes(write_trims(text, factors)))
        say(f"trims and unit sizes written into {BANK}")


if __name__ == "__main__":
    main()
