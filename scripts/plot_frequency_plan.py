#!/usr/bin/env python3
"""Plot of ring output frequency against mirror current, from the ring table of char_blocks.py"""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from char_blocks import RING_CURRENTS, RING_OUTPUTS  # noqa: E402

OUTPUT = Path(__file__).resolve().parent.parent / "doc" / "ring_frequency.png"


def main():
    # draw one curve a corner on log axes
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner, outputs in RING_OUTPUTS.items():
        axes.loglog(RING_CURRENTS, outputs, marker="o", markersize=3, label=corner)

    # mark the band and the target
    axes.axhspan(500, 1000, color="0.9", zorder=0)
    axes.axhline(750, color="0.5", linewidth=0.8, linestyle="--")
    axes.set_xlabel("mirror current at isum (uA)")
    axes.set_ylabel("fout (MHz)")
    axes.set_title("Ring frequency against mirror current (extracted ring)", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
