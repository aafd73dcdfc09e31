# Design note: slow settling after a band change

## Failure

The calibration run at tt (bench calibration of the CI run of `signoff run signoff/vco.toml`, schematic) lands on band 12 at 745.7 MHz, but its plot (doc/calibration_tt.png, drawn by `python3 scripts/plot_calibration.py` from that run's waves.txt) shows that the output frequency takes about 200 ns to settle after each code change. After the step from code 16 to 8 the output falls to 630 MHz and recovers to 665 MHz only at the end of the count window, and the first trial after enable settles from 910 to 820 MHz. Each count window starts 40 ns after the change, so a trial is counted while its frequency still moves by up to 5%.

## Cause

The gate node of the DAC units (iref) has a high impedance and a large capacitance. The reference diode carries only the 10 uA of iref, so its transconductance is about 0.2 mS, and the 39 units of 9 um by 2 um and the bench's 1 pF put about 6 pF on the node, a time constant near 30 to 60 ns. When a unit is switched, its drain jumps by about 0.4 V between vss and vbp, and its gate-drain overlap kicks the shared gate, which then recovers with that time constant. A run of the bench fixture at tt with bit 3 switched on at 100 ns (code 16 to 24, experiment deck under /tmp, not kept) shows it: iref steps up by 10 mV and recovers with a time constant near 50 ns, and the output reads 998 MHz 10 ns after the step, 964 MHz at 80 ns and 954 MHz at 180 ns. At the start of calibration the logic's outputs move from 0 to code 16, which gives the same kick.

## Fix

The shared DAC cascode of the design note on supply pushing holds the switched side of every unit at the common node, about 0.3 to 0.38 V, instead of at vbp (0.5 to 0.9 V). A unit's drain now moves by less than half as much when it is switched, and the kicks of the units that turn off and on in one step cancel more closely. A copied-up reference that tripled the transconductance on the unit gates was tried first and dropped, because its PMOS mirror doubled the supply pushing of the band current.

The own row trial_settling holds it: the bench bench/dac_step.sp steps the code from 15 to 16 (every bit changes) and compares the frequency over 8 periods from 40 ns after the step, when a count window opens, with the frequency 320 ns after it. On the schematic (`signoff sim signoff/vco.toml dac_step --corner tt,ss_cold`), the error is 0.39% at tt and 0.34% at ss_cold, against 0.5%.

## Remaining

The step from 15 to 16 switches every unit, and the kicks of the 15 units that turn off and the 16 that turn on cancel, so the row does not see the largest net kick. The search's second trial steps from 16 to 8 or 24, which turns 8 units' worth off or on at once. In the calibration run at tt of the CI run of a67b5a4, the output after the step from 16 to 8 read 674.1 MHz over the first 4 periods of trial 8's count window and 692.0 MHz over the 8 periods before the next step, and the frequency averaged over the window was 686.6 MHz, 0.79% below. The later steps read +0.35% (to 12), -0.19% (to 10) and +0.10% (to 11). A count is 1.67% of 750 MHz, so such a bias only moves a decision when a trial lies within 0.8% of the 60-count boundary, and it adds at most that much to the half step and one count that bound the calibration error. The run's own result (band 11, 1.29% from 750 MHz) was not affected. This is listed in the pending list as trial_settling_net_step.
