# nappe-skew datasheet

nappe-skew is a self-calibrating ring VCO for a receiver's frequency synthesizer on IHP SG13G2. A five-stage differential negative-skew ring runs at twice the output frequency, and a TSPC divide-by-two gives fout at 50% duty. The frequency is set by a 5-bit band code and by the control voltage from your loop filter. When you raise en, the calibration logic holds the converter at 0.6 V, searches the band whose output count over 16 periods of the 100 MHz reference is nearest 60 (750 MHz), and then hands control back to your loop.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | Analog blocks |
| vddd | supply | equal to vdd | Calibration logic and the cells that drive en and the band code |
| en | in | digital, vddd | Enable; its rising edge starts calibration |
| clk_ref | in | 100 MHz, vddd | Calibration reference |
| vctrl | in | 0.2 to 1.0 V | Control from the loop filter |
| vmid | in | 0.6 V | Mid-control reference, used while hold is high |
| iref | in | 10 uA | Reference current sourced into the IP |
| fout | out | digital, vdd | Divided output, 0.5 to 1.0 GHz |
| band[4:0], done | out | digital, vddd | Selected band, calibration finished |

The analog top is the subcircuit `vco` in circuit/vco.sp (ports vctrl vmid iref en hold b0 b1 b2 b3 b4 fout vdd vss), and the logic is the module `vco_cal` in rtl/vco_cal.sv (clk_ref en fout band hold done). You connect band to b[4:0] and hold to hold.

## Operation

The mirror current at the vbp diode is the sum of the band DAC (66.7 uA of base and 31 steps of 13.3 uA) and the converter's current, which grows nearly with the square of vctrl above its threshold. The vbp diode biases the ring's loads, and a third of its current, copied into the vbn diode, sets the tails, so the ring's current follows the band code and vctrl together. Above each tail sits a cascode whose gate vcas follows vcasd, about 0.86 V at tt, so the tail current does not follow the supply. The DAC draws its current through one shared cascode with the same gate.

While en is low, vcas is pulled to vss and the ring stops, while vbp, vbn and vcasd stay biased, and a weak device holds one ring node low so that the ring always starts from the same state. At enable, the vcas line takes its charge from the 1 pF on vcasd, and the output reaches full swing within 5 ns at every corner. The logic is held in reset (band 16, hold high, done low).

After en rises, the logic waits 150 ns and then runs five successive-approximation trials from the top bit down. Each trial sets the code, waits 40 ns and counts rising edges of fout/2 over 16 reference periods, and a bit is kept when the count is at most 60. A sixth window counts whichever of the final code k and k+1 has no count yet, and the code whose count is nearer 60 wins. hold then falls and done rises, 1.27 us after en, or 1.50 us when the sixth window runs. The frequency of a trial is within 0.5% of its settled value when its count window opens (own row trial_settling).

While hold is high, the converter's gate is switched to vmid and away from vctrl, so the search does not depend on the state of your loop filter. vctrl is precharged towards vmid through a transmission gate and 20 kohm, so a discharged filter of any size pulls vmid down by 15 mV at most. Note that a large filter is therefore not at 0.6 V when done rises: a discharged 1 nF filter reaches only about 6% of vmid by then, so the loop starts near the bottom of the chosen band and must settle vctrl from there.

You must raise en at least 1 us after vdd and iref are valid, because the DAC's unit gates (about 9 pF) charge from the 10 uA reference. Start-up with en already high during power-up has not been simulated.

## Figures

Every figure below is from one run of `.ci/run` on a clean clone of commit 08ba5cc, which ran `signoff run` on signoff/vco.toml, signoff/vco_ring.toml and signoff/vco_v2i.toml. In the whole-circuit rows the ring and the converter are extracted (Magic through `signoff extract`, with parallel fingers joined into multi-finger devices, see the design note on the drawn ring), and the DAC, buffer and divider are schematics with junction areas and the estimated wire loads of circuit/vco.sp, so `signoff` prints these rows as met on the schematic. The block rows ring_freq and tail_bias are on `signoff`'s own finger-by-finger extraction of each drawn block, at its three corners. The limits are the specification's, apart from the own rows named so.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| Lowest band at 0.2 V (band_low) | at most 500 MHz | 237.0 | 212.3 | 175.9 | 265.8 | 350.6 | band_ends |
| Highest band at 1.0 V (band_high) | at least 1000 MHz | 1396.3 | 1084.1 | 1141.8 | 1707.5 | 1584.3 | band_ends |
| Band overlap, worst of codes 0 to 30 (band_overlap) | at least 0% | 47.4 | 27.9 | 42.3 | 66.1 | 39.5 | bands |
| Duty at both band ends, codes 0 to 30 (duty) | 45 to 55% | 49.84 to 50.92 | 49.84 to 51.17 | 49.76 to 51.02 | 50.06 to 50.98 | 50.05 to 51.13 | bands |
| Calibration error at 0.6 V (cal_tt, cal_accuracy) | at most 4% | 1.60 | 1.53 | 0.56 | 1.04 | 1.06 | calibration |
| Calibration error, 1 nF loop filter (own row cal_loop_filter) | at most 4% | 1.26 |  |  |  |  | calibration |
| Analog power at 750 MHz (power) | at most 3 mW | 2.65 |  |  |  |  | calibration |
| Start-up to full swing (startup) | at most 20 ns | 2.26 | 3.29 | 3.48 | 2.60 | 1.82 | startup |
| Supply pushing (pushing) | at most 0.6 %/% | 0.207 |  |  |  |  | pushing |
| Ring starts, 40 mismatch samples (mismatch_start) | every sample |  | 40 of 40 |  |  |  | mismatch |
| Frequency deviation, 40 mismatch samples (mismatch_freq) | at most 6% |  | 1.74 |  |  |  | mismatch |
| Trial settled when its window opens (own row trial_settling) | at most 0.5% | 0.33 |  | 0.29 |  |  | dac_step |
| LU.b violations, drawn blocks (own row latchup_ties) | 0 | 0 |  |  |  |  | rules |
| Wide-metal spacing violations, drawn blocks (own row wide_metal_space) | 0 | 0 |  |  |  |  | rules |
| Ring at 560 uA, block sign-off (ring_freq, vco_ring) | 500 to 1330 MHz | 905.0 |  | 795.9 |  | 1040.1 | ring_block |
| Tail bias at code 16, block sign-off (tail_bias, vco_v2i) | 90 to 160 uA | 140.2 |  | 120.8 |  | 157.8 | v2i_block |

Every row of the specification that has a bench is met at every corner. The faults skew_uncrossed (the skew pair of every stage wired uncrossed, aimed at band_high) and guard_ring_ties (the ring's substrate mesh drawn without ties, aimed at latchup_ties) are both caught. signoff/pending lists what is still open: the real-number model and its agreement row, the five logic rows, the phase-noise estimate (a stretch row), the two planted faults that go with the model and the logic, and the items found in this work, each with its reason.

| Further figure | Value | Run |
|---|---|---|
| Calibration time, en to done | 1.27 us, or 1.50 us with the sixth window | calibration |
| Area of the drawn ring (vco_ring) | 2721 um2 | vco_ring sign-off |
| Area of the drawn converter (vco_v2i) | 1022 um2 | vco_v2i sign-off |

## Known limits of this version

- The band step at 0.6 V near 750 MHz is 3.40% at ff_hot, over the 3.3% that the frequency plan budgets; the calibration error there stays within half a step plus one count, 3.37%.
- Band 31 at 0.6 V runs at about 1.33 GHz at ff_hot, the clock limit of the logic's divide-by-two flop. The search reaches the top bands only at the slow corners.
- While en is low, both ring outputs sit at vdd and the buffer's output node has no defined level, so its inverters can draw crossover current in standby.
- Start-up with en already high while vdd and iref come up has not been simulated.
- The real-number model, the phase-noise estimate and the logic's OpenROAD flow are not built yet. signoff/pending lists every open item.
