# Frequency after enable

While en is low, the cascode gates of the ring's tails (vcas) are pulled to vss, and vcasd keeps its level on its 1 pF. At enable the vcas line takes its charge from that capacitor, so vcasd dips by about 8.5% and then recovers through its diode stack, which the 10 uA reference feeds. The DAC's shared cascode and the ring's tail cascodes both sit on this line, so the frequency starts about 3% low and settles with it.

| Corner | f at 5 ns | f at 40 ns | f at 80 ns | vcasd dip | Within 0.1% from |
|---|---|---|---|---|---|
| tt | -3.35% | -0.55% | -0.03% | 8.8% | 80 ns |
| ss_cold | -1.89% | -0.10% | +0.01% | 8.5% | 80 ns |
| ff_hot | -2.78% | -0.58% | -0.13% | 8.8% | 160 ns |

The table is from `make power-up` (doc/power_up.md) on the DAC with complementary dummies, at code 16 and 0.6 V, each window against the frequency 280 ns after enable.

## How the whole-circuit benches start

| Bench | Start | Frequency or time read |
|---|---|---|
| bands, pushing, model | en high, ring started by 0.3 V on ringp | from 5 ns |
| band_ends | standby, en at 0.2 ns | one period from 80 ns after en |
| mismatch | standby, en at 0.2 ns | full swing after en, then six periods from 8 ns after en |
| startup | standby, en at 0.2 ns | time to full swing |
| calibration | standby, en at 20 ns | count windows from 190 ns after en, then the last periods |
| enable_settling, power_up | standby, or en raised as the supplies come up | windows from 5 ns to 1 us after en |

A bench starts the ring running where it measures a settled frequency and the ring's start is not in question. It starts from standby where the start itself is measured, where the ring must be free not to start, or where a ring wired wrong must still give a figure.

## Benches that start running

bands, pushing and the model bench's runs start with en high, so the operating point has the bias running, and an initial condition on ringp starts the ring. They were changed to this start when the model bench, reading inside the recovery, found the transistors up to 1.9% below the model at tt, mostly at the points where the converter carries most of the current, because the dip moves the DAC's current and the converter's by different shares. Started running, the transistors are within 0.47% of the model at every corner. A point started this way runs 0.3% above the frequency 280 ns after enable at tt and code 16 (863.3 against 860.9 MHz), because vcasd starts from the balanced ring's operating point and falls by a few mV once the ring runs.

## Band ends

band_ends enables both ends from standby and reads each over one period from 80 ns after en, and its run lasts 95 ns. It used to read four periods from 5 ns after en, during the recovery, and so read both ends low. The lowest band read 0.8% to 1.7% low, which flattered band_low, and the band top read 1.7% to 5.4% low.

| Corner | band_low, from 5 ns (MHz) | band_low, from 80 ns (MHz) | band_high, from 5 ns (MHz) | band_high, from 80 ns (MHz) |
|---|---|---|---|---|
| tt | 237 | 240.9 | 1395 | 1453.3 |
| ss_hot | 212.3 | 214.4 | 1083 | 1107.3 |
| ss_cold | 175.9 | 177.4 | 1142 | 1161.0 |
| ff_cold | 265.7 | 269.7 | 1708 | 1796.9 |
| ff_hot | 350.5 | 353.7 | 1585 | 1669.8 |

The figures from 5 ns are those of the CI run of a67b5a4, and those from 80 ns are from `signoff sim signoff/vco.toml band_ends` on the same circuit, on which the earlier bench still gives the CI run's figures at tt and ss_cold. With iref at 9 uA, band_high reads 1071.0 MHz at ss_hot and 1126.9 MHz at ss_cold, and one period of the lowest band at ss_cold (163.8 MHz) still fits in the run.

Both ends keep the enable start for the planted fault skew_uncrossed, in which every skew pair is wired uncrossed. Started with en high and 0.3 V on ringp, that ring latched at ss_hot, and neither end gave a figure. An earlier version of the bench found that its operating point with en high did not converge. From standby it runs in a slower mode, and band_high reads 229 MHz at ss_hot and 229 to 469 MHz over the five corners. The run's 95 ns leave room for one period of that ring and of the lowest band at ss_cold (5.6 ns a period), and the faulty ring's lowest band, at about 50 MHz at ss_hot, gives no figure.

Runs to 110 ns at ss_cold and to 180 ns at ff_hot compared the window at 80 ns with later ones. At ss_cold both ends are within 0.01% of the windows at 90 and 100 ns. At ff_hot, where the recovery is slowest, the lowest band reads 0.11% and the band top 0.17% below four periods from 160 ns, where band_low is 146 MHz under its limit and band_high 670 MHz over it. One period reads within 0.02% of four from the same time at both corners.

A run takes 66 to 76 s of CPU over the five corners, against 33 to 34 s for the earlier 40 ns run at tt and ss_cold. A maximum step of 20 ps in place of 10 ps would about halve that, but it read the band top about 0.6% low at ss_cold. A 5 ps step read the band top 0.13% above the 10 ps step at ss_hot (1108.8 against 1107.3 MHz), so the bench's step errs on the safe side for band_high.

## Mismatch

The mismatch bench enables each sample and its run without mismatch from standby, with no initial condition, so a sample whose offsets hold the stopped ring still does not start. started is 1 when fout reaches full swing after en within the 20 ns run. Both runs are read over six periods from the first rising edge 8 ns after en. The window is tied to en rather than to each run's own start, because the frequency still climbs by about 0.1% a ns there, so a window that followed a later start would read that sample fast. The window opens at about four times the nominal start (2.1 ns), and six periods fit in the run down to 590 MHz, 17% below the nominal run. A sample that reaches full swing only after the window opens gets no deviation, so mismatch_freq fails for it.

On the 40 fixed seeds at ss_hot, every sample started, between 1.93 and 3.00 ns after en, and the worst deviation was 1.89% from the nominal 713.5 MHz. A sample costs 13 s of CPU, as much as with the running start (29.5 against 29.2 s for two samples run alike).

## Calibration

The calibration bench enables from standby as the chip does. The search waits 150 ns before its first trial, and the first count window opens 190 ns after enable, when the frequency is within 0.1% at every corner in the first table.

The circuit was not changed for any of these benches.
