#!/usr/bin/env python3
# Lock transient plot of a settling run

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    record = json.loads(Path(sys.argv[1]).read_text())
    output = Path(sys.argv[2])
    cycles = range(len(record["phase_error_ps"]))

    # Draw phase error and fine code against reference cycles
    figure, (phase, code) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    phase.plot(cycles, record["phase_error_ps"], marker=".")
    phase.axhline(0, color="grey", linewidth=0.5)
    phase.set_ylabel("div - ref (ps)")
    phase.set_title(f"Transistor settling at {record['corner']}, coarse {record['band']} (schematic)")
    code.step(range(len(record["fine"])), record["fine"], where="post", label="fine")
    code.plot(range(len(record["integral"])), record["integral"], label="integral")
    if "locked" in record and 1 in record["locked"]:
        first = record["locked"].index(1)
        for axes in (phase, code):
            axes.axvline(first, color="green", linewidth=0.8, linestyle="--")
        phase.annotate(f"lock flag at cycle {first}", (first, 0), textcoords="offset points", xytext=(4, 8),
                       fontsize=8, color="green")
    code.set_xlabel("reference cycle")
    code.set_ylabel("code")
    code.legend()
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_settle: wrote {output}")


if __name__ == "__main__":
    main()
