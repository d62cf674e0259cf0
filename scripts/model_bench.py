#!/usr/bin/env python3
# Phase-domain model at one corner, outside the blocks bench

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402
from blocks import resonances  # noqa: E402
from model import figures, loop  # noqa: E402
from model.estimate import band_gains_from_resonances  # noqa: E402

NEAR_BANDS = 8


def band_table(setup):
    """Every band's table from .ac at both ends and at eight bands around the target.

    Bands not simulated take 1/f^2 from a straight line through the simulated
    ones and the fine weights of the nearest simulated band, which is enough for
    the search to pass them in the right direction.
    """
    spicerun.say("tank .ac at coarse 0 and 63")
    runs = spicerun.simulate_many(setup, [(f"ends{band:02d}", "band_ac.sp", {"coarse": band, "bands": 1})
                                          for band in (0, 63)])
    f_ac = {band: resonances(runs[f"ends{band:02d}"][1], band) for band in (0, 63)}
    slope = (f_ac[63]["zero"] ** -2 - f_ac[0]["zero"] ** -2) / 63
    first = int(np.clip(round((loop.F_TARGET ** -2 - f_ac[0]["zero"] ** -2) / slope) - NEAR_BANDS // 2, 1,
                        63 - NEAR_BANDS))
    spicerun.say(f"tank .ac at coarse {first} to {first + NEAR_BANDS - 1}")
    _, printed = spicerun.simulate(setup, "near", "band_ac.sp", {"coarse": first, "bands": NEAR_BANDS})
    f_ac |= {band: resonances(printed, band) for band in range(first, first + NEAR_BANDS)}

    # Fill the bands between
    simulated = np.array(sorted(f_ac))
    inverse_square = np.polyfit(simulated, [f_ac[band]["zero"] ** -2 for band in simulated], 1)
    table = {}
    for band in range(64):
        if band in f_ac:
            table[band] = f_ac[band]
            continue
        nearest = f_ac[int(simulated[np.argmin(np.abs(simulated - band))])]
        zero = np.polyval(inverse_square, band) ** -0.5
        table[band] = {state: value * zero / nearest["zero"] for state, value in nearest.items()}
    return table


def main():
    parser = argparse.ArgumentParser(description="spilc phase-domain model at one corner")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args()
    setup = spicerun.Setup(arguments.corner, arguments.folder or f"build/model/{arguments.corner}")
    spicerun.say(f"model at {setup.corner} in {setup.folder}")
    try:
        table = band_table(setup)
        spicerun.say(f"band table took {spicerun.cpu_seconds():.0f} CPU-s in ngspice")
        figures(setup, band_gains_from_resonances(table, [1.0] * 64))
    except measure.MeasureError as error:
        print(f"bench: model failed: {error}", file=sys.stderr)
        sys.exit(1)
    spicerun.say(f"model took {spicerun.cpu_seconds():.0f} CPU-s in ngspice")


if __name__ == "__main__":
    main()
