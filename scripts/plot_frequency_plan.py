#!/usr/bin/env python3
"""Plot of ring output frequency against mirror current"""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# scripts/ring_alpha.py --currents 100 140 200 280 400 560 800 1100, schematic
CURRENTS_UA = (100, 140, 200, 280, 400, 560, 800, 1100)
OUTPUT_MHZ = {
    "tt": (274, 349, 449, 568, 725, 909, 1146, 1396),
    "ss_hot": (242, 309, 400, 506, 646, 805, 991, 1162),
    "ss_cold": (202, 265, 350, 454, 593, 756, 957, 1146),
    "ff_cold": (318, 400, 512, 644, 818, 1021, 1285, 1572),
}
OUTPUT = Path(__file__).resolve().parent.parent / "doc" / "ring_frequency.png"


def main():
    # draw one curve a corner on log axes
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner, outputs in OUTPUT_MHZ.items():
        axes.loglog(CURRENTS_UA, outputs, marker="o", markersize=3, label=corner)

    # mark the band and the target
    axes.axhspan(500, 1000, color="0.9", zorder=0)
    axes.axhline(750, color="0.5", linewidth=0.8, linestyle="--")
    axes.set_xlabel("mirror current at isum (uA)")
    axes.set_ylabel("fout (MHz)")
    axes.set_title("Ring frequency against mirror current (schematic)", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
