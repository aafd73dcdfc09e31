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
