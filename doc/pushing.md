# Design note: supply pushing above its limit

## Failure

The pushing bench (code 16, 0.6 V control, vdd and vddd stepped together from 0.95 to 1.05 of 1.2 V at tt) printed 0.77 %/% on the first whole circuit against the specification's 0.6 %/% (`signoff sim signoff/vco.toml pushing --corner tt`, schematic).

## Cause

Two parts add up, found by operating points of both supplies and by a ring run at a forced mirror current (experiment decks under /tmp, not kept):

1. The ring alone, at a fixed 420 uA of mirror current, pushes 0.46 %/%. At the balanced point the tail drains sit at 0.18 V (1.14 V supply) and 0.24 V (1.26 V): the input pairs, 8 um by 0.13 um, take 0.57 V of gate-source voltage, and the output common mode follows vdd. The tails are in moderate inversion at L 0.5 um, where drain-induced threshold shift moves the current exponentially, and their current rises 7% over the 10% step while vbn stays within 0.5 mV.
2. The mirror current rises 4.8% over the step, which gives the remaining 0.32 %/% at alpha 0.67. vbp follows vdd, so every NMOS sinking into it sees its drain voltage rise by the full step: each DAC grain's current rises 4% against its reference, the converter's 3.6%, and the bench's 1 Mohm beside iref adds 1.1% to the reference itself.

## Attempts

Each was run as the whole pushing bench at tt on a copy of the circuits.

| Attempt | Pushing (%/%) | Side effect |
|---|---|---|
| 1. Shared NMOS cascode between the DAC and vbp, gate at vmid | 0.59 | The DAC grains fall to 0.15 V of drain voltage at tt: code 16 fell from 820 to 760 MHz, and at the ss corners, where vbp is near 0.25 V at 750 MHz, the DAC would leave saturation. Not taken. |
| 2. Tails at L 1 um and twice the width (vbn diode likewise) | 0.71 | Tail area four times larger. |
| 3. DAC grains at L 4 um and twice the width | 0.73 | DAC area four times larger. |
| 2 and 3 together | 0.67 | As both. |

None meets the limit, and the best (0.67 %/%) costs four times the tail and DAC area for a tenth of the figure, so the first cut keeps its sizes and the row stays on the pending list with the measured 0.77 %/%.

## Second round of attempts

The tails' drain voltage had to stop following vdd, and the band current had to stop following vbp. Each attempt below was run as the whole pushing bench at tt (`signoff sim signoff/vco.toml pushing --corner tt`, schematic) unless it says otherwise.

| Attempt | Change | Pushing (%/%) | Side effect |
|---|---|---|---|
| 4 | Tail switches turned into cascodes with a gate bias from two stacked NMOS diodes, and the DAC reference copied up three times to speed the unit gates | 0.66 | The ring alone fell from 0.41 to 0.18 %/% at a forced 450 uA, but the PMOS copy of the reference raised the DAC current by 8% over the step. Not taken. |
| 5 | Attempt 4 without the copied-up reference, and one shared NMOS cascode between the DAC units and vbp, gate at the same bias | 0.29 | The band current now rises 2% over the step (was 4%). Taken. |
| 5, final sizes | I_lsb 17.5 uA and converter 9 um by 1 um (design note on the band top) | 0.31 | Code 16 runs at 801 MHz at tt. |

The cascode bias vcasd is about 0.86 V at tt, so the cascodes leave the tails about 0.2 V of drain voltage there. At the slow corners it rises to 0.92 to 0.97 V, near the supply, and the cascodes only pass the current, which keeps the band top (design note on the band top). The bias is fed from the reference current, and the design note on the cascode bias says why.
