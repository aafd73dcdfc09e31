"""Spread of one main tail current over fixed-seed mismatch samples."""

import argparse
import pathlib
import statistics

import spice_run

BENCH = spice_run.REPO / "bench" / "characterise" / "tail_mismatch.sp"
MEASURES = ["itail", "iconv", "vbn_op"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", type=pathlib.Path, required=True)
    parser.add_argument("--idac-ua", type=float, required=True, help="band current at code 16")
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--samples", type=int, default=40)
    args = parser.parse_args()
    args.run_dir.mkdir(parents=True, exist_ok=True)
    params = {"idac": f"{args.idac_ua:g}u"}

    # write the nominal deck and one deck a seed
    jobs = []
    nominal = args.run_dir / f"tail_{args.corner}_nominal.sp"
    spice_run.write_deck(nominal, BENCH, args.corner, params)
    jobs.append(("nominal", nominal))
    for seed in range(1, args.samples + 1):
        deck = args.run_dir / f"tail_{args.corner}_seed{seed}.sp"
        spice_run.write_deck(deck, BENCH, args.corner, params, mismatch=True, seed=seed)
        jobs.append((seed, deck))
    print(f"running {len(jobs)} operating points at {args.corner}", flush=True)
    results = spice_run.run_all(jobs, MEASURES)

    # summarise the samples
    currents = [results[seed]["itail"] for seed in range(1, args.samples + 1)]
    if len(set(f"{c:.6e}" for c in currents)) < len(currents) // 2:
        raise SystemExit("error: tail current does not change between seeds")
    mean = statistics.mean(currents)
    sigma = statistics.stdev(currents)
    print(f"nominal itail {results['nominal']['itail'] * 1e6:.2f} uA, iconv {results['nominal']['iconv'] * 1e6:.2f} uA")
    print(f"samples {len(currents)}, mean {mean * 1e6:.2f} uA, sigma {sigma * 1e6:.3f} uA,"
          f" sigma/mean {100 * sigma / mean:.2f} %")
    print(f"range {min(currents) * 1e6:.2f} to {max(currents) * 1e6:.2f} uA")


if __name__ == "__main__":
    main()
