# Frequency after enable

While en is low, the cascode gates of the ring's tails (vcas) are pulled to vss, and vcasd keeps its level on its 1 pF. At enable the vcas line takes its charge from that capacitor, so vcasd dips by about 8.5% and then recovers through its diode stack, which the 10 uA reference feeds. The DAC's shared cascode and the ring's tail cascodes both sit on this line, so the frequency starts about 3% low and settles with it.

| Corner | f at 5 ns | f at 40 ns | f at 80 ns | vcasd dip | Within 0.1% from |
|---|---|---|---|---|---|
| tt | -3.53% | -0.51% | -0.07% | 8.8% | 80 ns |
| ss_cold | -2.00% | -0.08% | +0.02% | 8.5% | 40 ns |
| ff_hot | -2.79% | -0.58% | -0.07% | 8.8% | 80 ns |

The table is from `make power-up` (doc/power_up.md), at code 16 and 0.6 V, each window against the frequency 280 ns after enable.

## What failed

The whole-circuit benches started each point with en rising at 0.2 ns and measured a few periods after 5 ns, inside this recovery. The model bench then found the transistors up to 1.9% below the model at tt, mostly at the points where the converter carries most of the current. Its law runs, on the converter and DAC blocks, were in the same state, but the dip moves the DAC's current and the converter's by different shares.

## Fix

The frequency benches bands, pushing and mismatch and the model bench's runs now start with en high, so the operating point has the bias running, and an initial condition on ringp starts the ring. The model bench then found the transistors within 0.47% of the model at every corner. A point started this way runs 0.3% above the frequency 280 ns after enable at tt and code 16 (863.3 against 860.9 MHz), because vcasd starts from the balanced ring's operating point and falls by a few mV once the ring runs.

The startup bench still enables from standby, because it measures the start itself, and the calibration bench enables from standby as the chip does. The band_ends bench also keeps the enable start. With the skew pairs wired uncrossed (the planted fault skew_uncrossed), the operating point with en high did not converge, and ngspice's transient operating point had run for more than 7 minutes of one core when it was stopped. The band ends must give their figures for any ring, and read from enable they are up to 3.5% below the running ring, which is on the safe side for the band top and leaves the lowest band far under its limit. The search waits 150 ns before its first trial, and the first count window opens 190 ns after enable, when the frequency is within 0.1% at every corner in the table. The circuit was not changed.
