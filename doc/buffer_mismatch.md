# Design note: a mismatch sample with no output

## Failure

In the first CI run of the reworked circuit, mismatch sample 14 of 40 at ss_hot (code 16, 0.6 V control) printed started = 0, so mismatch_start failed and mismatch_freq had no figure for that sample (`signoff run signoff/vco.toml`, bench mismatch, drawn blocks extracted).

## Cause

The ring oscillated in that sample (its outputs swung from 0.47 to 1.06 V), but the buffer's output node amp swung only between 0.35 and 1.08 V, so the restoring inverters stopped toggling after 7 ns and the divider saw no clock. amp is the meeting point of a 1:1 PMOS and NMOS mirror of minimum length, so its level follows their mismatch. In the nominal run it swung from 0.15 to 1.02 V. The buffer's tail, half the vbn diode, had lost current to the rework: the stage scaled to three quarters needs less mirror current for the same frequency, and the buffer tail follows the mirror current.

## Fix

The buffer tail is now as wide as the vbn diode (30 um by 0.5 um), twice its former current. The same sample then swung amp from 0.04 to 1.08 V and gave 16 rising edges of fout in 25 ns (the sample's deck rerun with the changed buffer). The cost is about 0.1 mW at 750 MHz.
