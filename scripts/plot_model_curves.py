#!/usr/bin/env python3
"""Plot of the model's frequency against control for every band"""

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "build" / "model_curves" / "curves.csv"
OUTPUT = ROOT / "doc" / "model_curves.png"
CODES = 32


def read_table(path):
    """{corner: {code: [(control, MHz)]}} from the curves table of model_sweeps.py."""
    curves = {}
    with Path(path).open(newline="") as handle:
        rows = csv.DictReader(handle)
        if rows.fieldnames != ["corner", "code", "control_v", "frequency_mhz"]:
            raise ValueError(f"{path} has the columns {rows.fieldnames}")
        for row in rows:
            control, frequency = float(row["control_v"]), float(row["frequency_mhz"])
            if not (math.isfinite(frequency) and frequency > 0):
                raise ValueError(f"{path}: frequency {row['frequency_mhz']} at {row}")
            curves.setdefault(row["corner"], {}).setdefault(int(row["code"]), []).append((control, frequency))
    if not curves:
        raise ValueError(f"{path} holds no curves")
    for corner, bands in curves.items():
        if sorted(bands) != list(range(CODES)):
            raise ValueError(f"{path}: {corner} lacks bands")
    return curves


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)
    try:
        curves = read_table(arguments.table)
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_model_curves: {error}", file=sys.stderr)
        return 1

    # Draw one panel a corner, one line a band
    figure, panels = plt.subplots(1, len(curves), figsize=(12, 3), dpi=80, sharey=True, layout="constrained")
    colours = plt.get_cmap("viridis")
    for axes, (corner, bands) in zip(panels, curves.items()):
        for code, points in sorted(bands.items()):
            points.sort()
            axes.plot([control for control, _ in points], [frequency for _, frequency in points],
                      color=colours(code / (CODES - 1)), linewidth=0.7)

        # Mark the specified range and the target
        axes.add_patch(Rectangle((0.2, 500), 0.8, 500, color="0.9", zorder=0))
        axes.axhline(750, color="0.4", linewidth=0.6, linestyle="--")
        axes.axvline(0.6, color="0.4", linewidth=0.6, linestyle=":")
        axes.set_title(corner, fontsize=9)
        axes.set_xlabel("vctrl (V)", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("fout (MHz), model", fontsize=8)

    # Add a colour scale for the code
    scale = plt.cm.ScalarMappable(cmap=colours, norm=plt.Normalize(0, CODES - 1))
    bar = figure.colorbar(scale, ax=panels, fraction=0.02, pad=0.01)
    bar.set_label("band code", fontsize=8)
    bar.ax.tick_params(labelsize=7)
    figure.savefig(arguments.output, pil_kwargs={"optimize": True})
    print(f"plot_model_curves: wrote {arguments.output} ({arguments.output.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
