# Design note: slow settling after a band change

## Failure

The calibration run at tt (bench calibration of the CI run of `signoff run signoff/vco.toml`, schematic) lands on band 12 at 745.7 MHz, but its plot (doc/calibration_tt.png, drawn by `python3 scripts/plot_calibration.py` from that run's waves.txt) shows that the output frequency takes about 200 ns to settle after each code change. After the step from code 16 to 8 the output falls to 630 MHz and recovers to 665 MHz only at the end of the count window, and the first trial after enable settles from 910 to 820 MHz. Each count window starts 40 ns after the change, so a trial is counted while its frequency still moves by up to 5%.

## Cause

The gate node of the DAC units (iref) has a high impedance and a large capacitance. The reference diode carries only the 10 uA of iref, so its transconductance is about 0.2 mS, and the 39 units of 9 um by 2 um and the bench's 1 pF put about 6 pF on the node, a time constant near 30 to 60 ns. When a unit is switched, its drain jumps by about 0.4 V between vss and vbp, and its gate-drain overlap kicks the shared gate, which then recovers with that time constant. A run of the bench fixture at tt with bit 3 switched on at 100 ns (code 16 to 24, experiment deck under /tmp, not kept) shows it: iref steps up by 10 mV and recovers with a time constant near 50 ns, and the output reads 998 MHz 10 ns after the step, 964 MHz at 80 ns and 954 MHz at 180 ns. At the start of calibration the logic's outputs move from 0 to code 16, which gives the same kick.

## Status

Not fixed in this version. The calibration still lands within 1.1% of 750 MHz at the four corners and within 1.9% with a 1 nF loop filter at tt, because the trials nearest the target move by a smaller code step and settle closer. The fix must keep each unit's drain still while it is switched, without steering the unused current to vdd, which would add up to 0.56 mW against the 3 mW power limit. Two ways are open: a unity-gain buffer that drives the unit gates from the reference diode, or a cascode between each unit and its switch with a weak keep-alive current, so that the unit drain stays at a fixed voltage. The item stands in signoff/pending as dac_reference_settling.
