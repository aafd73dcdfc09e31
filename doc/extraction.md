# Design note: the drawn ring against its schematic

## Failure

The first extracted ring (`signoff run signoff/vco_ring.toml`, row ring_freq at a forced 560 uA of mirror current) ran at 799.7 MHz at tt against 961.1 MHz for the schematic with its estimated wire loads, 17% slow. In the whole circuit the band top fell to 919.8 MHz at ss_hot, and the calibration run at tt drew 3.70 mW against the 3 mW power limit.

## Cause

Two parts add up.

1. Wiring. Each stage output net carried 19.0 to 24.3 fF in Magic's extraction against the 4 to 11 fF estimated in the schematic. About half was inside the stage (the full-height Metal1 columns over the output drains and the straps over both nets' columns), and the rest was on Metal4 tracks spanning up to four stage pitches.
2. Finger-by-finger simulation. Magic extracts every finger of a PCell as its own transistor, and `signoff` simulates them so. On this kit's PSP model four separate 1.5 um fingers (L 0.13 um) show 7.61 fF of gate capacitance at 1 GHz where the same device written with ng=4 shows 5.82 fF, 31% more, while their DC currents agree to six digits (an AC test deck of four fingers against one ng=4 device at tt, outside the project). The kit models a multi-finger device through ng, and its model file asks the extractor to supply the junction areas of such a device. On the whole circuit, the finger-by-finger netlist gave 1234.9 MHz at the band top at tt, and the same netlist with its fingers joined gave 1402.6 MHz. The finger-by-finger netlist also simulated 3.6 times slower (133 s against 37 s of CPU for band_ends at tt), which does not fit a 2-core CI.

## Fix

1. The ring layout now keeps only 0.8 um of Metal1 on each output drain column around its strap, straps each output only over its own columns, and runs the ring tracks on Metal5 at minimum width. The output nets now carry 13.5 to 18.5 fF (mean 15.4 fF, from 21.0 fF), and ring_freq rose by 7%.
2. The stage was scaled to three quarters of its width, with the vbp diode and vbn diode scaled with it, since device capacitance is most of each node. This brought the finger-by-finger whole circuit from 919.8 to 962.9 MHz at the ss_hot band top.
3. The whole-circuit sign-off (signoff/vco.toml) takes the drawn blocks from Magic's extraction with parallel fingers joined into one multi-finger device each, their junction areas summed node by node, and tied-off dummies dropped (`make extract`, scripts/merge_fingers.py). Every extracted capacitor is kept. Dropping the dummies alone changed no figure of band_ends at tt in its sixth digit. The blocks' own configurations (signoff/vco_ring.toml, signoff/vco_v2i.toml) keep `signoff`'s finger-by-finger extraction, so both forms are signed off.

## Figures

| Run | Ring output nets (fF) | Band top at ss_hot | Power at tt, 750 MHz |
|---|---|---|---|
| Schematic, estimated wire loads | 4 to 11 | 1049.1 MHz | 2.97 mW |
| First layout, finger by finger | 19.0 to 24.3 | 919.8 MHz | 3.70 mW |
| Scaled stage, compact layout, finger by finger | 13.5 to 18.5 | 962.9 MHz | 2.99 mW |
| Scaled stage, compact layout, fingers joined (signed off) | 13.5 to 18.5 | 1087.7 MHz | 2.55 mW |

The whole-circuit figures are from `signoff sim signoff/vco.toml band_ends` and `calibration` at the corners named, before the final CI run; the README gives the figures of that run.

# The band DAC, the buffer and the divider

All five analog blocks are now drawn, and every whole-circuit bench runs on their extractions, fingers joined as for
the ring. The wire loads between blocks (8 fF on vbp and on vbn, 6 fF on en and 3 fF on clk) stay as estimates in
the analog top until the top itself is drawn. Inside the three new blocks the schematics carried junction areas and
no wiring, so every figure below is wiring that the simulations did not have before. Each sums every extracted
capacitor on the net, coupling included, in the block's extraction by `signoff extract`.

| Block | Net | Wiring | Note |
|---|---|---|---|
| DAC | unit_gate | 368.1 fF | against 23 pF of MIM on the same line; 9.1 fF of it to the bit lines nb0 to nb4 |
| DAC | isum (vbp) | 6.6 fF | adds to vbp's 8 fF estimate |
| DAC | common | 63.9 fF | the cascode's source, at the switches' shared drain |
| DAC | vcasd | 30.4 fF | beside about 1 pF of MOS capacitance |
| DAC | iref | 42.9 fF | the reference pin |
| DAC | b0 to b4 | 53.0 to 84.4 fF | band bits from the logic, on their units' switches and their inverter |
| Buffer | inp, inn | 0.71, 0.72 fF | the ring's load |
| Buffer | da, db | 3.94, 2.98 fF | |
| Buffer | amp, ampb | 2.21, 2.31 fF | |
| Buffer | mid, midb | 2.32, 2.05 fF | |
| Buffer | out (clk) | 0.81 fF | adds to clk's 3 fF estimate |
| Divider | clk | 1.57 fF | adds to clk's 3 fF estimate |
| Divider | q, x, y, qb | 1.97, 1.33, 2.09, 1.18 fF | |

The DAC's merged extraction holds 104 transistors, the five filter capacitors and XRF in eight segments, against the
schematic's 130 transistors. Its 36 units stay one device each on their own drain nets, each bit's 1.77 by 6.86 um
dummies on the unit gate line are joined into one device a bit, and the 37 tied-off dummy units of the array's edge
are dropped. The buffer's and the divider's first drawings, on the converter's row generator, put 6 to 9 fF on each
internal node and stopped the whole VCO from dividing at the slow corners' band top. Both were redrawn compactly
(design notes on the output buffer and on the divider's speed).

The first drawing of the DAC ran the complement bit lines nb0 to nb4 beside the unit gate line, 33 fF of coupling
in all, and trial_settling rose from 0.05% to 0.40%. Their tracks are now kept apart, and what remains comes from
the complementary dummies themselves (design note on slow settling after a band change, In the drawn DAC).

## What moved

The table compares the CI run of 434a1a8, with all five blocks extracted, against the CI run of c7dda8c, where
the DAC, the buffer and the divider were schematics. Every row of the specification and every own row is met at
every corner in both. Rows that moved by more than 2% at some corner:

| Row | Corner | c7dda8c | 434a1a8 | Why |
|---|---|---|---|---|
| cal_accuracy | ss_hot | 1.51% (band 18) | 0.73% (band 17) | the search kept the neighbouring band |
| cal_accuracy | ff_cold, ff_hot | 0.90%, 1.07% | 0.83%, 1.13% | same bands, fout moved by 0.1% |
| cal_tt, cal_accuracy | tt | 1.561% | 1.529% | same band, fout moved by 0.03% |
| cal_loop_filter | tt | 1.305% | 1.352% | the bench's loop stand-in now settles through 10 ohm, and the run ends 108 ns after done |
| power | tt | 2.69 mW | 2.77 mW | the buffer's second conversion and latch |
| startup | every corner | 1.07 to 1.87 ns | 1.36 to 2.41 ns | the redesigned buffer and the drawn blocks; not separated by a run |
| trial_settling | tt, ss_cold | 0.047%, 0.049% | 0.109%, 0.059% | the drawn DAC; with every bit line's coupling to the unit gate line deleted, the step from 16 to 8 at tt still read 0.112%, and the rest was not separated by a run |
| mismatch_freq | ss_hot | 1.66% worst, 0.88% rms | 2.66% worst, 0.98% rms | the extracted netlists hold other devices in another order, so each seed draws other values for each device |
| model_agreement | ss_cold, ff_cold | 0.261%, 0.492% | 0.255%, 0.480% | 0.01 points |
| standby_level | every corner | 3.9 to 4.9% | 2.2 to 2.8% | the buffer's pull-up copy XPO is half as wide as before, against the same XMS |
| standby_fout | ss_cold | 2.53e-7% | 2.44e-7% | a leakage level |
| pd_current | every corner | 0.0008 to 2.18 uA | 0.0009 to 2.61 uA | leakage of the redesigned buffer and the drawn blocks; not separated by a run |
| pd_exit | tt, ss_cold, ff_hot | 0.112%, 0.398%, 0.034% | 0.105%, 0.456%, 0.093% | the drawn blocks; not separated by a run |
| filter_step | ff_hot | 0.135% | 0.139% | the drawn DAC; not separated by a run |

The band ends, the band overlap, fout's duty, pushing, the phase-noise estimate and the logic rows moved by less
than 2% at every corner. The figures are from spec/values.csv of each run's build/signoff/vco folder.
