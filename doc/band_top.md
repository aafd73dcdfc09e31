# Design note: the band top at the slow corners

## Failure

On the first whole circuit the highest band at 1.0 V control reached only 907.9 MHz at ss_hot and 913.5 MHz at ss_cold against the specification's 1000 MHz (band_ends in the CI run of the first circuit, schematic). With ff_hot added as a fifth corner, the lowest band at 0.2 V ran at 579.7 MHz there against at most 500 MHz.

## Cause

The biased loads and the vbp diode (12 um and 36 um by 0.5 um) ran at about 25 uA/um at the band-top current, so vbp fell to 0.12 V at ss_cold and 0.08 V at ss_hot with 900 uA of mirror current (ring alone at a forced current, `scripts/ring_alpha.py`). The DAC units and the converter under vbp left saturation, and the whole circuit reached only about 800 uA there. At ff_hot the base current of the DAC grew from its nominal 120 uA to 153 uA through the units' drain-induced shift and the bench's 1 Mohm beside the reference.

## Attempts

Every figure is from the schematic. Ring figures are from `scripts/ring_alpha.py` at a forced mirror current; whole-circuit figures are from `signoff sim signoff/vco.toml band_ends` at the corner named.

| Attempt | Change | Result |
|---|---|---|
| 1 | Loads 24 um by 0.3 um and vbp diode 72 um by 0.3 um, keeping the third | Ring alone at ss_cold, 900 uA: vbp 0.34 V (from 0.12 V), 1011 MHz (from 1026 MHz). The tails stayed in triode at 0.09 V. Taken. |
| 1b | Wider diode-connected loads (18 um) on top of attempt 1 | At ff_hot and 120 uA the ring fell into a small-swing mode at 817 MHz. Not taken. |
| 1c | Wider main pair (12 um) on top of attempt 1 | 8% slower at every current. Not taken. |
| 2 | Attempt 1 with the cascodes of the design note on supply pushing, I_b 90 uA, I_lsb 15 uA, converter 5.6 um by 1 um | Whole circuit: 922 MHz at ss_hot and 947 MHz at ss_cold (top current 806 uA at ss_hot); lowest band 377 MHz at ff_hot. Not enough. |
| 3 | I_lsb 17.5 uA (31 steps give 542 uA), converter 9 um by 1 um | Whole circuit: 1030.2 MHz at ss_hot, 1071.6 MHz at ss_cold, lowest band 391.0 MHz at ff_hot. Taken. |

The cascodes take the tails out of the ff corners' fast low-current region, so the ring's current for 750 MHz at ff_hot rose from 265 uA to 374 uA and the corner spread of that current fell from 2.1 to 1.65. That made room for a larger converter without losing the two bands below the calibrated one at ff_hot. The frequency plan gives the tables.
