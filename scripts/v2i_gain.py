"""Converter current against control voltage at the four corners."""

import argparse
import pathlib

import spice_run

BENCH = spice_run.REPO / "bench" / "characterise" / "v2i_gain.sp"
MEASURES = ["g_02", "g_06", "g_10", "vbp_10", "vbn_10"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", type=pathlib.Path, required=True)
    parser.add_argument("--idac-ua", type=float, required=True, help="band current beside the converter")
    parser.add_argument("--corners", nargs="+", default=list(spice_run.CORNERS))
    args = parser.parse_args()
    args.run_dir.mkdir(parents=True, exist_ok=True)

    # write one deck a corner
    jobs = []
    for corner in args.corners:
        deck = args.run_dir / f"v2i_gain_{corner}_{args.idac_ua:g}u.sp"
        spice_run.write_deck(deck, BENCH, corner, {"idac": f"{args.idac_ua:g}u"})
        jobs.append((corner, deck))
    print(f"running {len(jobs)} control sweeps with {args.idac_ua:g} uA of band current", flush=True)
    results = spice_run.run_all(jobs, MEASURES)

    # tabulate G
    print("\ncorner   G_0.2V_uA  G_0.6V_uA  G_1.0V_uA  vbp_1.0V  vbn_1.0V")
    for corner in args.corners:
        r = results[corner]
        print(f"{corner:8s} {r['g_02'] * 1e6:9.1f} {r['g_06'] * 1e6:10.1f} {r['g_10'] * 1e6:10.1f}"
              f" {r['vbp_10']:9.3f} {r['vbn_10']:9.3f}")


if __name__ == "__main__":
    main()
