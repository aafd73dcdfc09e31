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

## Next step

The tails need drain voltage that does not follow vdd. The plan is to turn each tail switch into a cascode: its gate goes to a bias that tracks a replica of the switch and tail (on while en is high, pulled to vss while it is low) instead of to en itself, which also removes the effect of vddd on the switch drop. The converter and DAC need the same at vbp, which first needs more headroom at the slow corners; both wait for the load rework named in the frequency plan.
