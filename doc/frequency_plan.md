# Frequency plan

The ring runs at twice the output frequency, and its frequency follows the mirror current at isum as f ~ I^alpha. The band DAC and the converter (vco_v2i) both sink into isum, so the plan is a budget of isum current: a base I_b, 31 steps of I_lsb and the converter's G(vctrl). This page gives the measured ring and converter figures at the specification's four corners and the sizes chosen from them. Every figure is from the schematic (junction areas and estimated wire loads included), not from a layout.

## Ring frequency against mirror current

You get these figures from `python3 scripts/ring_alpha.py --run-dir DIR`. The script runs bench/characterise/ring_alpha.sp once a point, with an ideal sink forcing the isum current into the converter's own diode (vctrl at 0 V, so the converter device is off) and 5 fF on each side of stage 4 for the buffer input. Each point enables the ring at 0.2 ns, waits 5 ns and measures 8 periods. One 25 ns transient takes 17 to 22 s of CPU on one thread.

| I at isum (uA) | tt (MHz out) | ss_hot (MHz out) | ss_cold (MHz out) | ff_cold (MHz out) |
|---|---|---|---|---|
| 40 | 401 | 352 | 335 | 550 |
| 55 | 473 | 399 | 375 | 624 |
| 75 | 575 | 473 | 411 | 700 |
| 100 | 692 | 587 | 469 | 813 |
| 140 | 889 | 767 | 594 | 1001 |
| 200 | 1167 | 1024 | 802 | 1284 |
| 280 | 1515 | 1345 | 1074 | 1641 |

The exponent is the log-log slope between the two points around 750 MHz out, and the currents are interpolated on the same scale.

| Corner | alpha | I for 750 MHz (uA) | I for 1.05 GHz (uA) |
|---|---|---|---|
| tt | 0.74 | 111 | 174 |
| ss_hot | 0.79 | 136 | 206 |
| ss_cold | 0.84 | 185 | 273 |
| ff_cold | 0.52 | 86 (I0) | 150 |

Note that ss_cold needs 2.2 times the ff_cold current for 750 MHz. Part of that spread is the tail headroom at ss_cold, where the main tail's drain dips to 0.08 V at the input crossing (0.16 to 0.17 V on average) and the tails leave saturation. The sizes below follow from this spread, and the plan's rules cannot all be met with it (see the last section).

## Converter current against control

You get these figures from `python3 scripts/v2i_gain.py --run-dir DIR --idac-ua 89`, which sweeps vctrl on bench/characterise/v2i_gain.sp with 89 uA of band current (code 16) beside the converter and reads the converter device's own drain current. The converter device is 1.4 um by 0.5 um on a light rppd degeneration, so it is nearly square-law.

| Corner | G(0.2 V) (uA) | G(0.6 V) (uA) | G(1.0 V) (uA) | vbp at 1.0 V (V) |
|---|---|---|---|---|
| tt | 0.1 | 39.5 | 163.2 | 0.519 |
| ss_hot | 0.1 | 27.0 | 109.9 | 0.396 |
| ss_cold | 0.0 | 25.4 | 140.3 | 0.367 |
| ff_cold | 0.2 | 57.5 | 224.4 | 0.656 |

At ss_cold with code 31 (149 uA of band current, `--idac-ua 149 --corners ss_cold`), G(1.0 V) falls to 135.3 uA and vbp to 0.334 V, because the converter device enters triode.

## Band current

The chosen values are I_b = 25 uA and I_lsb = 4.8 uA of isum current.

I_b is set by the bottom of the range. At ff_cold the ring reaches 950 MHz (475 MHz out) at about 30 uA, and G(0.2 V) is below 1 uA there, so 25 uA leaves code 0 at 0.2 V near 445 MHz out. The ring still oscillates at full swing at 40 uA at ss_cold, and the startup bench must confirm code 0 at 25 uA there.

I_lsb is set by the band step. The step at 0.6 V near 750 MHz is alpha x I_lsb / I, and tt is the worst corner because its current at 750 MHz is low for its exponent. The upper bound on I_lsb comes from f(31, 0.6 V) above 790 MHz at ss_cold, which needs about 197 uA in all, so 25 + 31 x 4.8 + 25.4 = 199 uA is just enough.

| Corner | alpha | I at 750 MHz (uA) | Band step at 0.6 V |
|---|---|---|---|
| tt | 0.74 | 111 | 3.19% |
| ss_hot | 0.79 | 136 | 2.78% |
| ss_cold | 0.84 | 185 | 2.18% |
| ff_cold | 0.52 | 86 | 2.92% |

## Coverage checks

| Check | Requirement | Estimate from the tables |
|---|---|---|
| G(1.0 V, ss_cold) at code 31 | at least 273 - 25 - 149 = 99 uA | 135 uA, met |
| G(0.6 V, ff_cold) | below I0 - I_b = 61 uA | 57.5 uA, met |
| f(31, 0.6 V) at ss_cold | above 790 MHz | about 800 MHz (199 uA), met with no margin |
| f(31, 0.6 V) at ff_cold | below 1.33 GHz | about 1.42 GHz (231 uA), not met |
| Band step at 0.6 V | below 3.3% | 3.19% worst (tt), met |

The ff_cold limit and the ss_cold floor conflict at code 31. The first asks I_b + 31 I_lsb + G(0.6 V, ff_cold) below about 210 uA, and the second asks I_b + 31 I_lsb + G(0.6 V, ss_cold) above 197 uA, so G at 0.6 V could differ by only 13 uA between the two corners. No converter gives that, because the threshold spread alone moves G(0.6 V) by more. The ring's own corner spread must shrink first (tail headroom at ss_cold), and then the converter and the band current are sized again with these scripts.

## Mismatch of the tail current

You get this figure from `python3 scripts/tail_mismatch.py --run-dir DIR --idac-ua 101.8`, which runs bench/characterise/tail_mismatch.sp at ss_hot with 101.8 uA of band current (code 16) and vctrl at 0.6 V. Each sample loads mos_ss_mismatch, res_wcs_mismatch and cap_wcs_mismatch and draws with `.option seed=N` for N from 1 to 40, one ngspice run a seed. The script stops when the current does not change between seeds.

| Run | Main tail current |
|---|---|
| Nominal | 184.7 uA |
| 40 samples, mean | 184.8 uA |
| 40 samples, sigma/mean | 1.65% |
| 40 samples, range | 179.5 to 190.8 uA |

The figure contains every device in the chain (converter device, PMOS copy, vbn diode and this one tail) and is above the 0.8% allowed from one mirror. The share of each device has not been separated yet.
