# Frequency plan

The ring runs at twice the output frequency, and its frequency follows the mirror current at isum as f ~ I^alpha. The band DAC and the converter (vco_v2i) both sink into isum, which is the vbp node, so the plan is a budget of isum current: a base I_b, 31 steps of I_lsb and the converter's G(vctrl). This page gives the measured ring and converter figures at the specification's four corners and the sizes chosen from them. Every figure is from the schematic (junction areas and estimated wire loads included), not from a layout, and every table names the command that made it. The figures are of the stage as it now stands: biased loads at a third of the vbp diode and both tails at 0.7 of the diode current (see the design note on the ring at the lowest band, doc/ring_low_current.md).

## Ring frequency against mirror current

These figures are from `python3 scripts/ring_alpha.py --run-dir DIR --workers 5 --currents 100 140 200 280 400 560 800 1100`. The script runs bench/characterise/ring_alpha.sp once a point, with an ideal sink forcing the isum current into the converter's own diode (vctrl at 0 V, so the converter device is off) and 5 fF on each side of stage 4 for the buffer input. Each point enables the ring at 0.2 ns, waits 20 ns, past the slow start of the lowest currents, and measures 8 periods. One 45 ns transient takes 52 to 57 s of CPU on one thread.

| I at isum (uA) | tt (MHz out) | ss_hot (MHz out) | ss_cold (MHz out) | ff_cold (MHz out) |
|---|---|---|---|---|
| 100 | 274 | 242 | 202 | 318 |
| 140 | 349 | 309 | 265 | 400 |
| 200 | 449 | 400 | 350 | 512 |
| 280 | 568 | 506 | 454 | 644 |
| 400 | 725 | 646 | 593 | 818 |
| 560 | 909 | 805 | 756 | 1021 |
| 800 | 1146 | 991 | 957 | 1285 |
| 1100 | 1396 | 1162 | 1146 | 1572 |

| I at isum (uA) | ring current tt (uA) | vbp tt (V) | vbp ss_hot (V) | vbp ss_cold (V) | vbp ff_cold (V) |
|---|---|---|---|---|---|
| 100 | 487 | 0.659 | 0.511 | 0.482 | 0.817 |
| 140 | 643 | 0.622 | 0.470 | 0.448 | 0.783 |
| 200 | 862 | 0.576 | 0.419 | 0.406 | 0.742 |
| 280 | 1139 | 0.526 | 0.364 | 0.359 | 0.696 |
| 400 | 1532 | 0.463 | 0.294 | 0.301 | 0.639 |
| 560 | 2030 | 0.392 | 0.216 | 0.236 | 0.575 |
| 800 | 2739 | 0.302 | 0.116 | 0.153 | 0.493 |
| 1100 | 3569 | 0.205 | 0.010 | 0.064 | 0.404 |

The plot doc/ring_frequency.png is drawn from the first table by `python3 scripts/plot_frequency_plan.py`. The exponent is the log-log slope between the two points around 750 MHz out, and the currents are interpolated on the same scale.

| Corner | alpha | I for 750 MHz (uA) | I for 1.05 GHz (uA) |
|---|---|---|---|
| tt | 0.67 | 421 | 699 |
| ss_hot | 0.65 | 502 | 898 |
| ss_cold | 0.72 | 554 | 943 |
| ff_cold | 0.67 | 352 (I0) | 585 |

The corner spread at 750 MHz is 1.57 (ss_cold against ff_cold), down from 2.2 in the first cut, because the tails now run at a lower share of the current and keep more headroom. The second table shows the limit of this topology at the slow corners: the vbp diode needs most of the supply at the currents of the band top, and at 800 uA vbp is 0.12 to 0.15 V at ss_hot and ss_cold, too low for the converter and DAC devices that sink into it.

## Converter current against control

These figures are from `python3 scripts/v2i_gain.py --run-dir DIR --idac-ua 360`, which sweeps vctrl on bench/characterise/v2i_gain.sp with 360 uA of band current (code 16) beside the converter and reads the converter device's own drain current. The converter device is 2.8 um by 0.5 um on a 130 ohm rppd degeneration, so it is nearly square-law.

| Corner | G(0.2 V) (uA) | G(0.6 V) (uA) | G(1.0 V) (uA) | vbp at 1.0 V (V) |
|---|---|---|---|---|
| tt | 0.3 | 79.8 | 291.2 | 0.357 |
| ss_hot | 0.3 | 53.3 | 163.8 | 0.232 |
| ss_cold | 0.0 | 52.7 | 225.1 | 0.227 |
| ff_cold | 0.3 | 116.6 | 434.3 | 0.494 |

## Band current

The chosen values are I_b = 120 uA and I_lsb = 15 uA of isum current (`python3 scripts/gen_dac.py`, which writes circuit/vco_dac.sp with every unit of 15 uA as one device of three identical 5 uA fingers, and the base as eight such units).

I_b is set by the bottom of the range: at ff_cold, 120 uA gives about 360 MHz out, below the 475 MHz of the plan, and G(0.2 V) is below 1 uA at every corner.

I_lsb is set by the band step. The step at 0.6 V near 750 MHz is alpha x I_lsb / I, computed from the tables above; ff_cold is the worst corner because its current at 750 MHz is the lowest.

| Corner | alpha | I at 750 MHz (uA) | Band step at 0.6 V | Code near 750 MHz at 0.6 V |
|---|---|---|---|---|
| tt | 0.67 | 421 | 2.39% | 14 to 15 |
| ss_hot | 0.65 | 502 | 1.94% | 22 |
| ss_cold | 0.72 | 554 | 1.95% | 25 |
| ff_cold | 0.67 | 352 | 2.86% | 7 |

## Coverage checks

| Check | Requirement | Estimate from the tables |
|---|---|---|
| Band step at 0.6 V | below 3.3% | 2.86% worst (ff_cold), met |
| f(0, 0.2 V) at ff_cold | below 475 MHz | about 360 MHz (120 uA), met |
| G(0.6 V, ff_cold) | below I0 - I_b = 232 uA | 117 uA, met |
| f(31, 0.6 V) at ff_cold | below 1.33 GHz | about 1.18 GHz (702 uA), met |
| f(31, 0.6 V) at ss_cold | above 790 MHz | about 840 MHz (638 uA) if the DAC stays in saturation at vbp near 0.2 V; the band_ends and calibration runs decide |
| f(31, 1.0 V) at ss_cold | above 1.05 GHz | needs 943 uA, and vbp would fall to about 0.1 V: not met |

The band top at the slow corners is out of reach for this first cut: the vbp diode takes most of the supply at the current that 1 GHz needs. Widening the vbp diode and its load copies lowers vbp's drop but adds load drain capacitance; a lower-swing load (a replica-biased load, or loads whose gate is not the current-summing node) is the next step, and band_high at ss_hot and ss_cold stays on the pending list until then.

## Mismatch of the tail current

This figure is from `python3 scripts/tail_mismatch.py --run-dir DIR --idac-ua 450`, which runs bench/characterise/tail_mismatch.sp at ss_hot with 450 uA of band current (code 22, the code near 750 MHz there) and vctrl at 0.6 V. Each sample loads mos_ss_mismatch, res_wcs_mismatch and cap_wcs_mismatch and draws with `.option seed=N` for N from 1 to 40, one ngspice run a seed. The script stops when the current does not change between seeds.

| Run | Main tail current |
|---|---|
| Nominal | 213.9 uA |
| 40 samples, mean | 214.0 uA |
| 40 samples, sigma/mean | 1.38% |
| 40 samples, range | 208.0 to 220.4 uA |

The figure contains every device in the chain (converter device, DAC units, PMOS copy at 9.3 um, vbn diode and this one tail) and is above the 0.8% allowed from one mirror. The share of each device has not been separated yet.
