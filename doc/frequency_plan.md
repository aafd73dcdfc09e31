# Frequency plan

The ring runs at twice the output frequency, and its frequency follows the mirror current at the vbp diode (isum) as roughly I^alpha. The band DAC and the converter both sink into isum, so the plan is a budget of isum current: a base I_b, 31 steps of I_lsb and the converter's G(vctrl). A third of isum is copied into the vbn diode, and both tails of a stage carry 2.7 times that, so the ring carries 4.5 times isum. This page gives the ring and converter figures at the five sign-off corners and the margins of the plan's inequalities. `make plan` reproduces every table below in build/plan on a clean clone.

## Ring frequency against mirror current

These figures are from `make plan`, which runs `scripts/ring_alpha.py --ring build/merged/vco_ring.spice`: the extracted ring (fingers joined, as in the sign-off, see the design note on the drawn ring) biased by the converter's schematic, with an ideal sink forcing isum into the vbp diode (vctrl at 0 V) and 5 fF on each side of stage 4 for the buffer input. Each point enables the ring at 0.2 ns and measures 8 periods after 20 ns. Output frequency in MHz:

| isum (uA) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 90 | 271 | 250 | 217 | 297 | 364 |
| 150 | 394 | 367 | 328 | 429 | 506 |
| 220 | 523 | 488 | 446 | 565 | 649 |
| 330 | 704 | 654 | 612 | 755 | 845 |
| 480 | 925 | 844 | 811 | 987 | 1076 |
| 680 | 1178 | 1051 | 1030 | 1262 | 1330 |
| 850 | 1360 | 1214 | 1195 | 1470 | 1506 |

The exponent is the log-log slope between the two points around 750 MHz, and the currents are interpolated on the same scale.

| Corner | alpha | I for 500 MHz (uA) | I for 750 MHz (uA) | I for 1.0 GHz (uA) | I for 1.05 GHz (uA) |
|---|---|---|---|---|---|
| tt | 0.73 | 207.0 | 359.8 | 537.3 | 576.3 |
| ss_hot | 0.68 | 227.7 | 403.7 | 628.6 | 679.1 |
| ss_cold | 0.75 | 254.7 | 432.6 | 651.0 | 699.5 |
| ff_cold | 0.72 | 185.7 | 326.9 | 489.0 | 524.0 |
| ff_hot | 0.65 | 147.4 | 274.9 | 428.7 | 462.5 |

The cascodes above the tails slow the ff corners at low current, where vcasd (0.78 V at ff_hot) leaves the tails only 0.2 to 0.3 V. So the current for 750 MHz spreads by 1.57 between ss_cold and ff_hot, against 2.1 on the first circuit, and that is what lets one converter bridge the five corners. At the top of the slow corners vbp stays at 0.25 V or more at 850 uA, because the loads and the vbp diode run at half the density of the first circuit.

## Converter current against control

These figures are from `scripts/v2i_gain.py` in `make plan`, the converter's own drain current with an ideal band current beside it, each at the band current where the figure is used: code 0 for G(0.2 V), mid-band for G(0.6 V) and the band top for G(1.0 V). The converter is 6.8 um by 1 um on a 130 ohm rppd degeneration.

| Corner | G(0.2 V) at 75 uA of band current | G(0.6 V) at 300 uA | G(1.0 V) at 500 uA | vbp at 1.0 V and 500 uA (V) |
|---|---|---|---|---|
| tt | 1.0 | 124.8 | 413.7 | 0.408 |
| ss_hot | 1.1 | 87.0 | 242.3 | 0.283 |
| ss_cold | 0.0 | 94.1 | 331.7 | 0.262 |
| ff_cold | 1.2 | 178.1 | 609.5 | 0.546 |
| ff_hot | 6.9 | 148.6 | 444.6 | 0.580 |

At 1.0 V the converter is in triode at the slow corners, so G(1.0 V) falls with the band current under it (ss_hot: 303.9 uA at 75 uA of band current, 242.3 uA at 500 uA).

## Band current

The DAC is written by `scripts/gen_dac.py` (I_b 66.7 uA, I_lsb 13.3 uA, every unit one device of 3.33 uA fingers), and every unit draws through one shared cascode. Its currents in the whole bias (converter and DAC schematics with the bench's reference, 1 Mohm beside it, operating points at code 0 and code 31) are:

| Corner | isum at code 0, 0.2 V (uA) | I_lsb (uA) | isum at code 0, 0.6 V (uA) | isum at code 31, 1.0 V (uA) |
|---|---|---|---|---|
| tt | 74.3 | 13.9 | 200.1 | 915.7 |
| ss_hot | 72.1 | 13.5 | 160.3 | 726.1 |
| ss_cold | 69.5 | 13.2 | 165.7 | 804.6 |
| ff_cold | 76.2 | 14.2 | 254.8 | 1121.6 |
| ff_hot | 82.9 | 14.4 | 226.2 | 964.1 |

## Margins of the plan

| Inequality | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Band step at 0.6 V near 750 MHz, alpha I_lsb / I(750 MHz), below 3.3% | 2.83% | 2.27% | 2.29% | 3.12% | 3.40%, over |
| isum at code 31, 1.0 V against I for 1.05 GHz | | 726 against 679 uA | 805 against 700 uA | | |
| isum at code 0, 0.2 V against I for 475 MHz | | | | | 83 against 135 uA |
| Code that gives 750 MHz at 0.6 V, (I(750) - isum at code 0, 0.6 V) / I_lsb | 11.5 | 18.1 | 20.2 | 5.1 | 3.4 |
| isum at code 31, 0.6 V against I for 1.33 GHz out | 631 against 820 uA | | | 694 against 737 uA | 678 against 680 uA, at the limit |

The W1 inequality of the plan, G(1.0 V, slow) - G(0.6 V, ff_hot) against I(1.05 GHz, slow) - I(750 MHz, ff_hot) - 29 I_lsb, holds with 88 uA against 13 uA at ss_hot (G(1.0 V) at the band top from the operating points, 236 uA) and 178 uA against 34 uA at ss_cold.

Two margins are thin. The band step at ff_hot is 3.40% against the plan's 3.3%, so the calibration bound there is half a step plus one count, 3.37%, still under the specification's 4%. Code 31 at 0.6 V at ff_hot runs at 1350.6 MHz in the model bench, above the 1.33 GHz that the plan set as the logic's clock limit. The routed logic meets timing with fout at 1.5 GHz (logic_flow), so that is the limit that holds, and the search only reaches code 31 at a slow corner.

The band top is held with margin for the blocks still to be drawn. Read on the running ring, 80 ns after enable, band_ends gives 1107 MHz at ss_hot and 1161 MHz at ss_cold against the own row band_top_margin (1.10 GHz), and 1071 and 1127 MHz with iref 10% low against band_high_low_reference (1.0 GHz), in the CI run of d90a49f. At ss_hot that margin is 0.7%, so the next load on the ring must come with more current at the band top, which the band step at ff_hot leaves little room to take from I_lsb.

Note that the ring tables on this page were measured with en raised 0.2 ns into each run. At enable the cascode line takes its charge from the 1 pF on vcasd, and the frequency settles over about 80 ns (design note on the frequency after enable), so these tables read up to about 3% below the running ring. The whole-circuit benches and the model bench start with the bias already running, and their figures supersede these for absolute frequency.

## Extracted against schematic

The ring and the converter are signed off extracted. The estimated wire loads of the schematic ring were removed when the ring was drawn, so the schematic figures below are without wiring.

| Ring output net | n0p | n0n | n1p | n1n | n2p | n2n | n3p | n3n | outp | outn |
|---|---|---|---|---|---|---|---|---|---|---|
| Schematic estimate (fF) | 11 | 11 | 5.5 | 5.5 | 7 | 7 | 9 | 9 | 4 | 4 |
| Extracted, `signoff extract` (fF) | 19.3 | 18.6 | 15.4 | 15.2 | 17.5 | 15.4 | 16.5 | 14.9 | 15.1 | 14.3 |

| Row | Corner | Schematic | Extracted |
|---|---|---|---|
| ring_freq, ring at 560 uA (MHz) | tt | 1224.9 | 905.0 |
| | ss_cold | 1088.0 | 795.9 |
| | ff_hot | 1375.3 | 1040.1 |
| tail_bias, converter at code 16 (uA) | tt | 140.2 | 140.2 |
| | ss_cold | 120.8 | 120.8 |
| | ff_hot | 157.8 | 157.8 |

An early run of `make crossings` on the schematic ring without wire loads read 858.9 MHz at the band top at sf, 1.08 V and -20 C, and its cause was not found then. On the circuit of f7d9b4d the same crossing on every schematic (`signoff sim` of band_ends and startup with `--schematic`, on the crossing's corner alone) reads 1598.3 MHz at the band top and 267.9 MHz at the bottom, and the output reaches full swing 2.0 to 2.4 ns after enable, so the slow mode did not recur. That early circuit is not kept, so the cause is still not known.

The ring figures are from `signoff run signoff/vco_ring.toml` (extracted, finger by finger) and `signoff sim signoff/vco_ring.toml ring_block --schematic`; the converter's from `signoff run signoff/vco_v2i.toml`, whose operating point does not see wiring. The ring loses 26% to the layout: the output nets carry 14 to 19 fF of wiring, and the finger-by-finger simulation adds about a third to the gate capacitance of each device (design note on the drawn ring). The whole-circuit rows of the README are on the extracted blocks with fingers joined.

## Mismatch of the tail current

`scripts/tail_mismatch.py` in `make plan` runs one main tail of the stage schematic at ss_hot with 280 uA of band current (code 16) and vctrl at 0.6 V, over 40 fixed seeds of the kit's mismatch sections. The main tail current is 180.7 uA nominal, and its sigma over the samples is 1.72% of the mean (175.7 to 188.7 uA). It contains every device in the chain, including the vbp diode and the vbn diode, which sit below the plan's 15 um2 and 20 um2 (listed as mirror_copy_area). mismatch_freq holds the frequency.

## Time steps

The bands bench measures 2 periods in 22 ns at a 20 ps step, with the bias already running (design note on the frequency after enable). Against 4 periods on the waveforms of the CI run of 08ba5cc, each corner's worst overlap moved by 0.33 percentage points at most. At ss_cold, codes 0, 15 and 30, on the schematic before the layout, a 20 ps step read within 0.55% of a 10 ps step in the same window (top of band 30: 1075.9 against 1081.8 MHz), against a smallest overlap margin of 46%. Every other bench keeps 10 ps.
