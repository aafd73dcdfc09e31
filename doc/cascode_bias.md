# Design note: the cascode bias with no current

## Failure

In the first version of the cascode bias, the band_ends bench at ss_cold printed no frequency for the lowest band (code 0 at 0.2 V): fout stayed at the supply for the whole run (`signoff sim signoff/vco.toml band_ends --corner ss_cold`, schematic). The same instance alone in a deck started normally.

## Cause

The stack of two NMOS diodes that sets vcasd was fed by a PMOS copy of the vbp diode, and vcasd gates the shared DAC cascode. With vcasd low, the DAC passes no current, vbp sits near vdd, the feed carries nothing and vcasd stays low. That state is stable. The operating point of the two-instance deck failed to converge (gmin and source stepping both failed), and the transient operating point that ngspice falls back to left the low-code instance in it: vcasd 0.27 V, vbp 0.81 V, vbn 0.15 V, vcas 9 mV.

## Fix

The stack is now fed by a PMOS mirror of an NMOS copy of the 10 uA reference at twice its size (20 uA), so its current does not depend on vbp or the DAC. The stack and its 1 pF gate capacitor sit in the DAC block, which owns the reference. With this feed, band_ends started at every corner (3.6 ns at most at ss_cold in the startup bench).
