#!/usr/bin/env python3
"""Plot of a calibration run: band code, output frequency and control against time"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", type=Path, help="waves.txt of the calibration bench")
    parser.add_argument("--title", default="Calibration at tt (schematic)")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "calibration_tt.png")
    args = parser.parse_args()

    # read the run
    print(f"reading {args.waves}", flush=True)
    waves = measure.read_waves(args.waves)
    time = waves["time"]
    logic = measure.level_of(waves, "v(vddd)")
    code_times = time[::200]
    codes = [measure.band_code(waves, t, logic) for t in code_times]

    # take the frequency of each fout period, averaged over 8
    edges = measure.crossings(time, measure.column(waves, "v(fout)"), measure.level_of(waves, "v(vdd)"), "rise")
    centres = [(edges[k] + edges[k + 8]) / 2 for k in range(len(edges) - 8)]
    frequencies = [8 / (edges[k + 8] - edges[k]) / 1e6 for k in range(len(edges) - 8)]

    # draw code, frequency and control on a shared time axis
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(5.5, 5), dpi=100, sharex=True)
    top.step([t * 1e6 for t in code_times], codes, where="post")
    top.set_ylabel("band")
    middle.plot([t * 1e6 for t in centres], frequencies, linewidth=0.6)
    middle.axhline(750, color="0.5", linewidth=0.8, linestyle="--")
    middle.set_ylabel("fout (MHz)")
    bottom.plot([t * 1e6 for t in time[::50]], measure.column(waves, "v(vctrl)")[::50], label="vctrl")
    bottom.plot([t * 1e6 for t in time[::50]], measure.column(waves, "v(done)")[::50], label="done")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=8)
    top.set_title(args.title, fontsize=9)
    for axes in (top, middle, bottom):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
