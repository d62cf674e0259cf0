#!/usr/bin/env python3
# Tuning curves from the blocks bench's band runs

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402


def main():
    folders = {corner: Path(path) for corner, path in (argument.split("=", 1) for argument in sys.argv[2:])}
    output = Path(sys.argv[1])

    # Read every band's resonances at each corner
    figure, (tuning, gain) = plt.subplots(2, 1, sharex=True, figsize=(6, 5), dpi=100)
    for corner, folder in folders.items():
        names = [name for name, *_ in blocks.ac_jobs()] + (["pairs"] if (folder / "pairs").is_dir() else [])
        tables, _ = blocks.ac_tables({name: folder / name for name in names})
        bands = list(blocks.BANDS)
        top = [tables[band][0, 0] / 1e9 for band in bands]
        bottom = [tables[band][63, 0] / 1e9 for band in bands]
        tuning.fill_between(bands, bottom, top, alpha=0.4, label=f"{corner}, fine 0 to 63")
        steps = [blocks.ac_steps(tables[band])[0] for band in bands]
        gain.plot(bands, [step.mean() for step in steps], label=f"{corner} mean")
        gain.fill_between(bands, [step.min() for step in steps], [step.max() for step in steps], alpha=0.3)
        print(f"plot_tuning: {corner} read from {folder}")

    # Label the plot
    tuning.axhspan(3.90, 4.10, color="grey", alpha=0.2, label="3.90 to 4.10 GHz")
    tuning.set_ylabel("tank resonance (GHz)")
    tuning.set_title("Tuning by coarse band (.ac, blocks bench)")
    tuning.legend(fontsize=7)
    gain.axhline(90, color="grey", linewidth=0.5)
    gain.axhline(110, color="grey", linewidth=0.5)
    gain.set_ylabel("fine step (ppm)")
    gain.set_xlabel("coarse code")
    gain.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_tuning: wrote {output}")


if __name__ == "__main__":
    main()
