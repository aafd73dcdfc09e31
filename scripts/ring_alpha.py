"""Sweep ring frequency against forced mirror current and fit alpha."""

import argparse
import math
import pathlib

import spice_run

BENCH = spice_run.REPO / "bench" / "characterise" / "ring_alpha.sp"
MEASURES = ["fring", "iring", "ibias", "vout_max", "vout_min", "vbp_avg", "vbn_avg", "vtail_min", "vtail_avg", "vswitch_max"]
CURRENTS_UA = [90, 150, 220, 330, 480, 680, 850]
OUTPUTS_MHZ = [500, 750, 1000, 1050]
TARGET_RING_HZ = 1.5e9


def alpha_near(points, target):
    """Return the log-log slope of f against I between the two points around target."""
    points = sorted(points)
    for (i1, f1), (i2, f2) in zip(points, points[1:]):
        if f1 <= target <= f2:
            return math.log(f2 / f1) / math.log(i2 / i1)
    raise SystemExit(f"error: {target / 1e6:.0f} MHz not bracketed by the sweep")


def current_for(points, target):
    """Interpolate the current for a ring frequency on a log-log scale."""
    points = sorted(points)
    for (i1, f1), (i2, f2) in zip(points, points[1:]):
        if f1 <= target <= f2:
            slope = math.log(f2 / f1) / math.log(i2 / i1)
            return i1 * (target / f1) ** (1 / slope)
    return float("nan")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", type=pathlib.Path, required=True)
    parser.add_argument("--corners", nargs="+", default=list(spice_run.CORNERS))
    parser.add_argument("--currents", nargs="+", type=float, default=CURRENTS_UA)
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--ring", type=pathlib.Path, help="ring netlist in place of the schematic, such as the extracted one")
    args = parser.parse_args()
    args.run_dir.mkdir(parents=True, exist_ok=True)

    # take the extracted ring where one is given
    bench = BENCH
    if args.ring:
        if not args.ring.is_file():
            raise SystemExit(f"error: no ring netlist {args.ring}")
        text = BENCH.read_text()
        schematic = ".include ../../circuit/vco_ring.sp"
        if schematic not in text:
            raise SystemExit(f"error: {BENCH.name} does not include the ring schematic")
        body = text.replace(schematic, f".include {args.ring.resolve()}").replace("../../circuit/", f"{spice_run.REPO}/circuit/")
        body = body.replace("xr.x4.", "xr.x4_")
        bench = args.run_dir.resolve() / "ring_alpha_extracted.sp"
        bench.write_text(body)

    # write one deck a point
    jobs = []
    for corner in args.corners:
        for current in args.currents:
            deck = args.run_dir / f"ring_alpha_{corner}_{current:g}u.sp"
            spice_run.write_deck(deck, bench, corner, {"iforce": f"{current:g}u"})
            jobs.append(((corner, current), deck))
    print(f"running {len(jobs)} ring transients", flush=True)
    results = spice_run.run_all(jobs, MEASURES, args.workers)

    # tabulate f against I
    print("\ncorner   I_uA  f_ring_MHz  f_out_MHz  I_ring_uA  vout_min  vbp  vbn  vtail_min  cpu_s")
    for corner in args.corners:
        for current in args.currents:
            r = results[(corner, current)]
            print(f"{corner:8s} {current:5g} {r['fring'] / 1e6:10.0f} {r['fring'] / 2e6:10.0f}"
                  f" {-r['iring'] * 1e6:10.0f} {r['vout_min']:9.3f} {r['vbp_avg']:.3f} {r['vbn_avg']:.3f}"
                  f" {r['vtail_min']:9.3f} {r['cpu_s']:6.1f}")

    # fit alpha at 750 MHz out and interpolate the plan's currents
    print("\ncorner   alpha " + " ".join(f"I_{output}MHz_uA" for output in OUTPUTS_MHZ))
    for corner in args.corners:
        points = [(current, results[(corner, current)]["fring"]) for current in args.currents]
        alpha = alpha_near(points, TARGET_RING_HZ)
        print(f"{corner:8s} {alpha:5.2f} " + " ".join(f"{current_for(points, 2e6 * output):13.1f}" for output in OUTPUTS_MHZ))


if __name__ == "__main__":
    main()
