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
         "fine_step": "fine_step"}


def main():
    parser = argparse.ArgumentParser(description="spilc benches")
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--corner", default=None, help="corner for runs outside signoff")
    parser.add_argument("--folder", default=None, help="work folder for runs outside signoff")
    arguments = parser.parse_args()
    setup = spicerun.Setup(arguments.corner, arguments.folder)
    spicerun.say(f"{arguments.mode} at {setup.corner} in {setup.folder}")
    module = importlib.import_module(MODES[arguments.mode])
    try:
        getattr(module, arguments.mode)(setup)
    except measure.MeasureError as error:
        print(f"bench: {arguments.mode} failed: {error}", file=sys.stderr)
        sys.exit(1)
    spicerun.say(f"{arguments.mode} took {spicerun.cpu_seconds():.1f} CPU-s in ngspice")


if __name__ == "__main__":
    main()
