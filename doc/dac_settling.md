# Design note: DAC settling after a band step

## Design

Every unit of the band DAC is an NMOS sink of 8 um by 2 um (four fingers, 13.3 uA) whose gate sits on the reference diode's line, iref. Its switch passes the current into the node under the shared cascode, common, which sits at 0.3 to 0.38 V. Beside every unit there is a dummy on the same line, an NMOS of 1.77 um by 6.86 um whose drain is driven by the complement of the unit's bit, from an inverter for each bit inside the DAC. A unit that turns off falls from saturation into deep triode as its drain drops to vss, and draws charge from the gate line through its channel and its gate-drain overlap. At the same moment its dummy's drain rises from vss to vdd and the dummy moves from deep triode into saturation, which gives the charge back. A code step then leaves only a small net kick on iref, whatever the number of units switched.

Every unit and every dummy is its own device line, so each carries its own mismatch draw. The dummies carry no current into isum, so the band currents are unchanged.

## Failure

The calibration search steps from code 16 to 8 or 24 for its second trial, and its count window opens 40 ns after the step. In the calibration run at tt of the CI run of a67b5a4 the output read 2.6% low over the first 4 periods of that window and 0.79% low averaged over the window. The own row trial_settling did not see it, because its bench stepped only from 15 to 16.

## Cause

The reference diode carries 10 uA, so the line's transconductance is about 0.2 mS, and with the gates of the 36 units, the reference diode and the cascode feed and the bench's 1 pF the line held about 6 pF. A kick recovers over about 50 ns. The error integrated over a window is the injected charge over the line's transconductance, so a larger capacitor on the line does not help. In the step from 15 to 16 the 15 units that turn off and the 16 that turn on nearly cancel, while the steps from 16 to 8 and from 16 to 24 switch 8 units' worth net, which moved iref by 4.3 mV at tt 40 ns after the step.

## Fix

The dummy is sized from its unit in scripts/gen_dac.py. Its width times its 1.2 V drain swing matches the unit's 8 um times the 0.35 V that the unit's drain falls (2.33 um), and at that width its length matches the unit's gate area (6.86 um). The width is then trimmed to 0.76 of the matched value, because the unit's drain sits near the edge of saturation and gives up less channel charge than the dummy does at the full supply. The trim was fitted with a DAC-only deck (the converter and the DAC with the bench's reference and no ring, not kept) on the iref deviation 40 ns after each of the three steps at tt and ss_cold. A dummy draws 1.4 uA while its bit is low.

What remains after the trim comes from common itself. At tt it rises by 29 mV in the step to 8 and falls by 23 mV in the step to 24, as the cascode's gate-source voltage follows the band current, and the drains of the units that stay on move with it. This kick opposes the switched units' own, as the dummies' does, but it is about twice as large in the step to 24, where 29 units stay on, as in the step to 8, where 13 do. No dummy size cancels both, and the trim leaves at most 0.19 mV on iref in the DAC-only deck, against 4.3 mV before.

Steering every unit between common and a dump node under a second cascode would also cancel the kick, but it keeps every unit conducting, which costs up to 0.4 mW at tt against the 0.25 mW left under the analog power limit. A helper amplifier on iref would lift the pin by a gate-source drop and close a loop that needs its own stability row. Neither was built.

## Bench

The bench dac_step selects the step with one parameter, case, and the own row trial_settling runs all three at tt and ss_cold.

| case | Step | Units switched |
|---|---|---|
| 1 | 15 to 16 | 15 off, 16 on |
| 2 | 16 to 8 | 16 off, 8 on |
| 3 | 16 to 24 | 8 on |

The ring starts running from its operating point with en high, so the step comes 20 ns after the start. The figure settle_error_pct compares the frequency over 8 periods from the window's opening with the frequency over 8 periods 120 ns after the step. f_first_mhz and first_error_pct give the first 4 periods of the window. A case other than 1, 2 or 3 stops the run with an error.

The settled window at 120 ns reads the error low, because what is left of the kick still decays, with a time constant of about 55 to 60 ns as estimated from the two windows below. Runs with the settled window at 320 ns (`--at settle=320n`) bound this at a tenth of the margin on this design. A DAC without the dummies would need the 320 ns window again. The earlier DAC read 1.94% on this bench in case 2 at tt, against 2.39% on the earlier bench with its window at 320 ns.

| Case and corner | settle_error_pct, 120 ns (%) | settle_error_pct, 320 ns (%) | Difference | Tenth of the margin |
|---|---|---|---|---|
| 1, ss_cold | 0.045 | 0.061 | 0.016 | 0.045 |
| 2, ss_cold | 0.007 | 0.008 | 0.001 | 0.049 |
| 3, ss_cold | 0.082 | 0.112 | 0.029 | 0.042 |
| 2, tt | 0.042 | 0.078 | 0.036 | 0.046 |

## Results

Every run below is `signoff sim signoff/vco.toml dac_step --corner CORNER --at case=N` on the schematic DAC with the ring and converter extracted. The before column is the earlier DAC and the earlier bench (enable at 0.2 ns, step at 60 ns, settled window 320 ns after it), so both columns rest on a settled window that has finished settling.

| Case | Corner | Before (%) | After (%) | CPU after (s) |
|---|---|---|---|---|
| 1, 15 to 16 | tt | 0.329 | 0.015 | 81 |
| 2, 16 to 8 | tt | 2.39 | 0.042 | 78 |
| 3, 16 to 24 | tt | 2.85 | 0.022 | 88 |
| 1, 15 to 16 | ss_cold | 0.287 | 0.045 | 68 |
| 2, 16 to 8 | ss_cold | 1.92 | 0.007 | 63 |
| 3, 16 to 24 | ss_cold | 2.17 | 0.082 | 71 |

The limit is 0.5%. The six runs took 449 CPU-seconds in all (user and system time of each `signoff sim` command), against 928 for the same six on the earlier bench and DAC.

The first 4 periods of the window after the step from 16 to 8 read as follows.

| Corner | Before, first 4 periods (MHz) | Before, settled (MHz) | After, first 4 periods (MHz) | After, settled (MHz) |
|---|---|---|---|---|
| tt | 674.9 (2.5% low) | 692.3 | 691.8 (0.04% low) | 692.1 |
| ss_cold | 521.7 (2.1% low) | 532.8 | 532.8 (0.01% high) | 532.8 |

## With the reference filter

The band DAC's unit gate line now carries the reference filter: 50 kohm between the reference diode and the line, 23 pF of MIM on it, and a switch across the resistor that is closed while hold is high (design note on the phase-noise estimate). During the search the switch is closed, and the line is held by the reference diode alone, with a time constant of C/gm near 0.3 us, against 55 to 60 ns before. A kick that a step leaves on the line is now divided by about 37 pF in place of 14 pF, but it decays over microseconds, so a window 120 ns after the step is no longer settled, and the bench would have read the error low by most of its size.

The bench was changed in two ways:

- hold is high, as through the search, so the filter switch is closed and the converter's gate sits on vmid (both at 0.6 V in the bench, as before).
- The settled frequency comes from a second run of the same deck at the target code, started with en high from its operating point and read over 8 periods from 30 ns, on the same 10 ps steps. The first run stops after the window's 8 periods, so the two runs together simulate 140 ns, against the earlier 160 ns.

`signoff sim signoff/vco.toml dac_step` on the circuit of commit d6fcb47, with this bench, the ring and the converter extracted:

| Case | Corner | Window opening (MHz) | Settled (MHz) | settle_error_pct (%) |
|---|---|---|---|---|
| 1, 15 to 16 | tt | 861.87 | 862.14 | 0.032 |
| 2, 16 to 8 | tt | 692.85 | 693.19 | 0.048 |
| 3, 16 to 24 | tt | 1013.6 | 1013.9 | 0.024 |
| 1, 15 to 16 | ss_cold | 684.11 | 684.08 | 0.005 |
| 2, 16 to 8 | ss_cold | 533.11 | 533.10 | 0.002 |
| 3, 16 to 24 | ss_cold | 816.02 | 816.44 | 0.051 |

The first run of case 2 at ss_cold stopped at 45 ns, before its 9th rising edge at 533 MHz, and gave no value; both runs were lengthened by 10 ns and that case was run again. The unit gate line (iref) sat within 0.07 mV of its operating point when each window opened. In the CI run of c7dda8c, with the 1 Tohm node shunts of the design note on power-down, trial_settling read at most 0.047% at tt and 0.049% at ss_cold, and the worst trial of the six calibration runs read by scripts/trial_settling.py was 0.13% (16 to 8 at ff_cold).

## DC band current and power

An operating-point deck of the converter and the DAC (0.6 V control, hold low, the bench's reference, the inputs through kit buffers, taken at the end of a 200 ns transient) gives the current into isum and the current the DAC draws from vdd, before and after the dummies.

| Corner | Code | isum before (uA) | isum after (uA) | Change | DAC supply before (uA) | DAC supply after (uA) |
|---|---|---|---|---|---|---|
| tt | 0 | 73.141 | 73.140 | -0.002% | 23.42 | 67.04 |
| tt | 11 | 229.18 | 229.17 | -0.003% | 23.42 | 51.54 |
| tt | 16 | 298.86 | 298.85 | -0.003% | 23.42 | 44.56 |
| tt | 31 | 504.41 | 504.39 | -0.004% | 23.42 | 23.42 |
| ss_hot | 0 | 70.901 | 70.900 | -0.001% | 20.47 | 62.68 |
| ss_hot | 16 | 289.92 | 289.91 | -0.001% | 20.47 | 40.94 |
| ss_hot | 31 | 486.67 | 486.66 | -0.002% | 20.47 | 20.47 |

At code 11, near where calibration lands at tt, the dummies add 28.1 uA, 34 uW at 1.2 V. The inverter of bit 4 drops 44 mV at tt while it feeds its 16 dummies, which the trim includes.

## In the whole run

In the CI run of d90a49f, trial_settling read 0.042% at tt and 0.082% at ss_cold, the worst of the three cases at each corner. `python3 scripts/trial_settling.py` on that run's six calibration waveforms compares the first 4 periods of every count window after a band step with the window's last 8 periods. Every trial of every run is within 0.21%, and the worst is the step from 16 to 8 (-0.20% at tt, ff_cold and ff_hot), against -2.6% before the dummies. The first trial is counted at code 16 from reset, 190 ns after en, and is held by the settling after enable instead (design note on the frequency after enable). The same run drew 2.69 mW at tt on band 10.

`make power-up` on the DAC with dummies shows the one cost of their gate area. With en raised as the supplies come up, the unit gate line charges from iref, and fout is 0.33 to 0.46% low 0.25 us after en, against up to 0.17% high before, and within 0.02% from 0.5 us (doc/power_up.md).

## Remaining

- The residual from the move of common sets the figure's floor at about 0.1% at ss_cold. Holding common stiller would need a wider shared cascode.
- The dummies add 376 um2 of gate area to the iref line, which the DAC's layout must place beside the units.

## In the drawn DAC

### Failure

With the DAC drawn and extracted, trial_settling read 0.39% at tt and 0.40% at ss_cold, against 0.05% on the schematic DAC. The extraction coupled the complement lines to the unit gate line by 14.8 fF (nb3), 8.8 fF (nb2), 8.4 fF (nb4) and 1.0 fF (nb1). A band step swings these lines rail to rail, and the kick on unit_gate had not settled when the count window opened 40 ns later.

### Cause

The rows under the unit array gave each net a Metal4 track near the middle of its pins, one track pitch (0.7 um) from the next. The complement tracks took the places on either side of unit_gate's track and ran beside it for up to 100 um. The dummies' drain straps also crossed every one of their own 6.86 um gates on Metal2.

### Fix

layout/rows.py takes an optional map of nets to keep apart. Their Metal4 tracks stand six track pitches (4.2 um) apart and their Metal3 lanes six lane pitches (3.6 um) apart, so the quiet tracks of other nets fall between them. A group whose drain strap is kept apart from its gate net has the strap beyond the diffusion on the rail side, clear of the gates. The band DAC asks this for unit_gate against b0 to b4 and nb0 to nb4. The converter passes no map and draws the same GDS as before (XOR empty on every layer).

What remains on the complement lines comes from inside the dummies. It grows with their number, about 0.27 fF a dummy, from 0.36 fF on nb0 (one dummy) to 4.4 fF on nb4 (sixteen), and no route reaches it. Each b line now takes its place beside unit_gate's track at 4.2 um with no track between them, which is why b4 rose from 1.5 to 1.9 fF.

Coupling to unit_gate in build/extracted/vco_dac.spice after `make extract`:

| Net | Before (fF) | After (fF) |
|---|---|---|
| nb0 | 0.604 | 0.363 |
| nb1 | 1.043 | 0.775 |
| nb2 | 8.757 | 1.258 |
| nb3 | 14.763 | 2.373 |
| nb4 | 8.354 | 4.373 |
| b0 | 0.098 | 0.184 |
| b1 | 0.082 | 0.342 |
| b2 | 0.112 | 0.103 |
| b3 | 0.185 | 0.179 |
| b4 | 1.498 | 1.873 |

### Results

The Before column is from the CI run of fbf9190, the first with all five blocks extracted. The After column is from `signoff sim signoff/vco.toml dac_step --corner CORNER` with the fixed drawing, after `make extract`:

| Case | Corner | Before (%) | After (%) |
|---|---|---|---|
| 1, 15 to 16 | tt | 0.39 | 0.066 |
| 2, 16 to 8 | tt | 0.26 | 0.109 |
| 3, 16 to 24 | tt | 0.26 | 0.007 |
| 1, 15 to 16 | ss_cold | 0.40 | 0.059 |
| 2, 16 to 8 | ss_cold | 0.21 | 0.059 |
| 3, 16 to 24 | ss_cold | 0.28 | 0.021 |

The step from 16 to 8 at tt is not set by the bit lines. With every b and nb coupling to unit_gate deleted from the merged netlist, that case read 0.112%. `signoff sim signoff/vco.toml filter_step --corner ff_hot` read a step of 0.139% (limit 0.2%), and `signoff run signoff/vco_dac.toml` passes, with carry_step at least 0.887 LSB.
