#!/usr/bin/env python3
# spilc bench driver

import argparse
import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402

MODES = {"blocks": "blocks", "loop": "loop", "detector": "detector", "settle": "loop", "balance": "loop",
         "cost": "loop", "kick": "blocks", "kick_loop": "loop", "reference": "reference",
         "fine_step": "fine_step", "quiet": "loop", "carries": "blocks"}
# Modes that run in a band given by --coarse
BAND_MODES = ("quiet",)


def parse(argv=None):
    parser = argparse.ArgumentParser(description="spilc benches")
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--corner", default=None, help="corner for runs outside signoff")
    parser.add_argument("--folder", default=None, help="work folder for runs outside signoff")
    parser.add_argument("--coarse", type=int, choices=range(64), metavar="0..63", default=None,
                        help=f"coarse band of the {', '.join(BAND_MODES)} mode, which needs it")
    arguments = parser.parse_args(argv)
    if arguments.mode in BAND_MODES and arguments.coarse is None:
        parser.error(f"{arguments.mode} needs --coarse")
    if arguments.mode not in BAND_MODES and arguments.coarse is not None:
        parser.error(f"{arguments.mode} chooses its own band and takes no --coarse")
    return arguments


def main():
    arguments = parse()
    setup = spicerun.Setup(arguments.corner, arguments.folder)
    band = "" if arguments.coarse is None else f" at coarse {arguments.coarse}"
    spicerun.say(f"{arguments.mode} at {setup.corner}{band} in {setup.folder}")
    module = importlib.import_module(MODES[arguments.mode])
    bench = getattr(module, arguments.mode)
    try:
        if arguments.mode in BAND_MODES:
            bench(setup, arguments.coarse)
        else:
            bench(setup)
    except measure.MeasureError as error:
        print(f"bench: {arguments.mode} failed: {error}", file=sys.stderr)
        sys.exit(1)
    spicerun.say(f"{arguments.mode} took {spicerun.cpu_seconds():.1f} CPU-s in ngspice")


if __name__ == "__main__":
    main()
