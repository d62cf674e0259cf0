#!/usr/bin/env python3
# Phase-domain model at one corner, outside the blocks bench

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402
from blocks import BANDS, BANDS_PER_RUN, resonances  # noqa: E402
from model import band_gains_from_resonances, figures  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="spilc phase-domain model at one corner")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args()
    setup = spicerun.Setup(arguments.corner, arguments.folder or f"build/model/{arguments.corner}")
    spicerun.say(f"model at {setup.corner} in {setup.folder}")

    # Sweep every band in .ac, uncalibrated by transients
    try:
        spicerun.say(f"tank .ac in {len(BANDS)} bands")
        jobs = [(f"bands{first:02d}", "band_ac.sp", {"coarse": first, "bands": BANDS_PER_RUN})
                for first in BANDS[::BANDS_PER_RUN]]
        runs = spicerun.simulate_many(setup, jobs)
        f_ac = {band: resonances(runs[f"bands{band - band % BANDS_PER_RUN:02d}"][1], band) for band in BANDS}
        spicerun.say(f"band table took {spicerun.cpu_seconds():.0f} CPU-s in ngspice")
        figures(setup, band_gains_from_resonances(f_ac, [1.0] * len(BANDS)))
    except measure.MeasureError as error:
        print(f"bench: model failed: {error}", file=sys.stderr)
        sys.exit(1)
    spicerun.say(f"model took {spicerun.cpu_seconds():.0f} CPU-s in ngspice")


if __name__ == "__main__":
    main()
