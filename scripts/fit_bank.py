#!/usr/bin/env python3
# Binary trims of the fine bank's units

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bank_sizes  # noqa: E402
import blocks  # noqa: E402
import spicerun  # noqa: E402
from spicerun import say  # noqa: E402

BANK = spicerun.ROOT / "spice" / "fine_bank.sp"
CORNERS = ("typ", "slow", "fast")
REFERENCE_BANDS = [band for band in blocks.BANDS if band == blocks.reference_band(band)]
GROUPS = ("base", 3, 4, 5)
# Units of each group's binary bits, in bit order
UNITS = {"base": [0, 1, 2, 3, 4, 5], 3: [7, 8, 9, 10, 11, 12], 4: [13, 14, 15, 16, 17, 18],
         5: [20, 21, 22, 23, 24, 25]}
# Prop units: the base group's holds a quarter code of its own group and half of coarse bit 3's
# quarter code; coarse bits 4 and 5 have one each, and coarse bit 3's is too small to draw
PROP_UNITS = {6: {"base": 1 / 4, 3: 1 / 8}, 19: {4: 1 / 4}, 26: {5: 1 / 4}}
# Each prop unit is trimmed to this share of its target. The prop step follows the fine step
# from band to band (23 to 27.6 ppm in the blocks runs at full share), and 1.5 % less centres
# that spread in the 22.5 to 27.5 ppm window at slow and fast.
PROP_CENTRE = 0.985
TRIM = re.compile(r"^(XU(\d+) .* dc=\{\(.*\)\*)([0-9.]+)(\} cx=.*)$")


def group_weights(f_ac_by_band):
    """Each group's capacitance weight of every fine bit, by least squares over the reference bands.

    A bit's weight in a band, times the band's tank capacitance (1/f^2), is the sum of the
    capacitance that the bit switches in each live group, so eight bands give four groups.
    """
    f_reference = f_ac_by_band[REFERENCE_BANDS[0]]["zero"]
    rows, columns = [], []
    for band in REFERENCE_BANDS:
        f_ac = f_ac_by_band[band]
        scale = (f_reference / f_ac["zero"]) ** 2
        weights = blocks.state_weights(f_ac)
        rows.append([1.0] + [float((band >> bit) & 1) for bit in (3, 4, 5)])
        columns.append([weights[f"bit{bit}"] * scale for bit in blocks.FINE_BITS])
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(columns), rcond=None)
    return {group: solution[index] for index, group in enumerate(GROUPS)}


def corrections(weights):
    """Factor on each unit's trim that makes its group's bits binary at the group's own mean code."""
    factors = {}
    for group, bits in weights.items():
        per_code = bits.sum() / 63.0
        for bit, weight in enumerate(bits):
            factors[UNITS[group][bit]] = per_code * 2 ** bit / weight
    return factors


def prop_weights(f_ac_by_band):
    """The capacitance weight of each prop unit, by least squares over the reference bands.

    The prop state switches unit 6 in every band and units 19 and 26 where coarse bits 4 and 5
    are set.
    """
    f_reference = f_ac_by_band[REFERENCE_BANDS[0]]["zero"]
    rows, values = [], []
    for band in REFERENCE_BANDS:
        f_ac = f_ac_by_band[band]
        rows.append([1.0, float((band >> 4) & 1), float((band >> 5) & 1)])
        values.append(blocks.state_weights(f_ac)["prop"] * (f_reference / f_ac["zero"]) ** 2)
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
    return dict(zip(PROP_UNITS, solution))


def prop_corrections(weights, props):
    """Factor on each prop unit's trim that brings it to its share of its groups' mean code."""
    factors = {}
    for unit, shares in PROP_UNITS.items():
        target = PROP_CENTRE * sum(share * weights[group].sum() / 63.0 for group, share in shares.items())
        factors[unit] = target / props[unit]
    return factors


def corner_factors(corner, folder, bank=None):
    setup = spicerun.Setup(corner, folder / corner)
    if bank:
        setup.cells = spicerun.with_cell(setup.cells, "fine_bank", Path(bank).read_text())
        setup.bank_flat = spicerun.bank_is_flat(setup.cells)
    jobs = [(f"band{band:02d}", "band_ac.sp", {"coarse": band, "bands": 1, "every_state": band})
            for band in REFERENCE_BANDS]
    runs = spicerun.simulate_many(setup, jobs)
    f_ac = {band: blocks.resonances(runs[f"band{band:02d}"][1], band) for band in REFERENCE_BANDS}
    weights = group_weights(f_ac)
    for group, bits in weights.items():
        per_code = bits.sum() / 63.0
        say(f"{corner}: group {group} bits over their binary share "
            f"{np.round(bits / (per_code * 2.0 ** np.arange(6)), 4).tolist()}")
    props = prop_weights(f_ac)
    factors = prop_corrections(weights, props)
    say(f"{corner}: prop units over their share {[round(1 / factors[unit], 4) for unit in PROP_UNITS]}")
    return corrections(weights) | factors


def write_trims(text, factors):
    lines = []
    for line in text.splitlines():
        match = TRIM.match(line)
        if match and int(match.group(2)) in factors:
            trim = float(match.group(3)) * factors[int(match.group(2))]
            line = f"{match.group(1)}{trim:.5f}{match.group(4)}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="fit the fine bank's binary trims by .ac at three corners")
    parser.add_argument("--folder", default=str(spicerun.ROOT / "build" / "fit_bank"))
    parser.add_argument("--write", action="store_true",
                        help="write the mean factors, and the unit sizes solved for them, into spice/fine_bank.sp")
    parser.add_argument("--bank", default=None,
                        help="fit with this netlist of the bank, such as build/extracted/fine_bank.spice, in place "
                             "of the schematic; the trims are still written into the schematic")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    per_corner = {corner: corner_factors(corner, folder, arguments.bank) for corner in CORNERS}
    mean = {unit: float(np.exp(np.mean([np.log(per_corner[corner][unit]) for corner in CORNERS])))
            for unit in per_corner[CORNERS[0]]}
    for unit in sorted(mean):
        spread = [per_corner[corner][unit] / mean[unit] - 1.0 for corner in CORNERS]
        say(f"unit {unit}: factor {mean[unit]:.5f}, corners off it by "
            f"{', '.join(f'{value * 100:+.2f} %' for value in spread)}")
    if arguments.write:
        BANK.write_text(bank_sizes.write_sizes(write_trims(BANK.read_text(), mean)))
        say(f"trims and unit sizes written into {BANK}")


if __name__ == "__main__":
    main()
