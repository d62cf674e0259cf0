#!/usr/bin/env python3
# Phase noise by source from the model's record

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SOURCES = ["reference", "reference path", "detector", "oscillator", "quantisation"]
BINS_PER_DECADE = 20


def smoothed(offsets, dbc):
    """Mean power in log-spaced bins, so that the plot stays readable and small."""
    edges = np.logspace(np.log10(offsets[0]), np.log10(offsets[-1]), int(np.log10(offsets[-1] / offsets[0]) * BINS_PER_DECADE) + 1)
    index = np.digitize(offsets, edges)
    power = 10 ** (np.asarray(dbc) / 10)
    kept = [k for k in range(1, edges.size + 1) if np.any(index == k)]
    return (np.array([np.exp(np.mean(np.log(offsets[index == k]))) for k in kept]),
            np.array([10 * np.log10(np.mean(power[index == k])) for k in kept]))


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_phase_noise.py phase_noise.json out.png")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    print(f"plot: reading {source}", flush=True)
    record = json.loads(source.read_text())
    missing = [name for name in ["offsets", "total", "sources", "figures", "corner", "pin_edge_ps"] if name not in record]
    missing += [name for name in SOURCES if name not in record.get("sources", {})]
    if missing:
        raise SystemExit(f"plot: {source} has no {', '.join(missing)}")
    offsets = np.asarray(record["offsets"])

    # Draw each source and the stepped loop's total
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for name in SOURCES:
        axes.semilogx(*smoothed(offsets, record["sources"][name]), label=f"{name} (linearised)", linewidth=1.2)
    axes.semilogx(*smoothed(offsets, record["total"]), color="black", linewidth=0.8, label="stepped loop, total")

    # Label the estimate
    figures = record["figures"]
    edge = record["pin_edge_ps"]
    axes.set_title(f"Output phase noise at 4 GHz, {record['corner']}, {edge / 1000:g} ns reference pin edge, "
                   f"model estimate\n{figures['jitter_rms_ps']:.3f} ps rms from 10 kHz to 62.5 MHz, "
                   f"bandwidth {figures[f'model_bandwidth_pin{edge}_mhz']:.1f} MHz", fontsize=9)
    axes.set_xlabel("Offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_xlim(1e4, 62.5e6)
    axes.set_ylim(-170, -70)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot: wrote {target} ({target.stat().st_size // 1024} kB)", flush=True)


if __name__ == "__main__":
    main()
