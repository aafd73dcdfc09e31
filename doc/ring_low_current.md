# Design note: the ring stopped at the lowest band

## Failure

In the first whole-circuit runs, band_ends at tt (code 0 at 0.2 V control, 25 uA of mirror current) printed no frequency: the ring started and its swing decayed to nothing within 40 ns. The ring characterisation (`scripts/ring_alpha.py`) showed the same at 20 to 55 uA at tt and 30 uA at ss_cold, and a slow, small-swing start at ff_cold.

## Cause

Two faults stood together.

1. The tail switches sat below the tails. While en was low, the tail sources floated up; closing the switches at enable pulled them down, and the tail gate capacitance coupled that edge into vbn, which fell by about 80 mV and took tens of ns to recover. The ring started at a fraction of its current.
2. The stage gain was too low at low current. In weak inversion a stage's gain is about (I_m/2) / (I_t/2 - I_load), where I_m is the main tail current, I_t both tails and I_load the current of the load whose gate is vbp. The vbp loads were 12 um by 0.13 um beside a vbp diode at L 0.6 um; they carried about two thirds of the diode current against half tails of 1.35 diode currents, so the diode-connected loads took half of the current and the gain was near 1.3, below what five stages with the skew paths need.

## Fix

1. The switches are now above the tails (between pair sources and tail drains), so the tail sources stay at vss and only the tail drains move at enable.
2. The vbp loads are now at the diode's L (0.5 um) and finger, a third of its width, so they copy a third of the diode current at every corner, and the copy of the diode current into the vbn diode is 0.26 of it, so the two tails of a stage carry 0.7 of the diode current. The vbp load then carries 95% of a half tail, the diode-connected load the rest, and the weak-inversion gain is near 3.

A first rework copied the diode 1:1 into each load (36 um by 0.5 um). It oscillated at low current but the larger load drains made the ring 35% slower, and 750 MHz at tt needed 2.3 mA of ring current, about 2.8 mW for the ring alone against the 3 mW power limit of the whole circuit. Copying a third of the diode current into loads of the old width keeps the node capacitance of the first cut.

## Evidence

Ring probes of 50 ns at a forced mirror current, amplitude of the differential output from 38 to 50 ns (experiment decks under /tmp, not kept):

| Variant | tt 55 uA | ff_cold 40 uA | ff_cold 55 uA | ss_cold 80 uA |
|---|---|---|---|---|
| old loads, switches moved | starts late, 0.45 V | none | none | |
| 1/3 loads, tails at 0.7 (this design) | 0.83 V | 0.62 V, from about 30 ns | 0.74 V | 1.07 V |

The figures in doc/frequency_plan.md are from the design as it stands.

## Still open

At ff_cold the ring still starts slowly below about 60 uA, and the current needed for the band top at the ss corners pulls vbp down to about 0.15 V, where the band DAC and the converter leave saturation. Both are rows of signoff/pending with their figures.
