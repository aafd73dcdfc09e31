# Buffer output in standby

While en is low, the ring stops with both outputs near the same level, and the buffer's pair, whose tail stays biased from vbn, splits its current evenly. The mirrors then hold the buffer's output node amp between the rails, near the threshold of the restoring inverters, so they draw crossover current and pass an undefined level to the divider's clock.

A run of the standby bench (bench/standby.sp, `signoff sim signoff/vco.toml standby --corner ss_hot`) on a copy of the circuit without the fix put amp at 0.65 V, 60% of the 1.08 V supply.

## Fix

A 1 um NMOS (XMS in circuit/vco_buffer.sp) pulls amp to vss while enb is high. It overrides the pull-up mirror's half of the tail current, and its drain adds about 1 fF to amp. The buffer takes enb from the converter, where it is already made for the ring's cascodes. The same run with the fix put amp at 53 mV, 4.9% of the supply. The own row standby_level holds amp within 10% of vss at every corner.

The bias stays on while en is low, so that enable does not wait for the band current to recharge the DAC and the diodes. The analog supply draws 904 uA in standby in the same run, and 0.90 to 1.44 mA over the five corners (1.13 mA at tt) in the standby bench of the CI run of a67b5a4.
