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

While en is low, vbp and vbn stay biased and a series switch above each tail stops the ring, and a weak device holds one ring node low so that the ring always starts from the same state. The logic is held in reset (band 16, hold high, done low).

After en rises, the logic waits 150 ns and then runs five successive-approximation trials from the top bit down. Each trial sets the code, waits 40 ns and counts rising edges of fout/2 over 16 reference periods, and a bit is kept when the count is at most 60. A sixth window counts whichever of the final code k and k+1 has no count yet, and the code whose count is nearer 60 wins. hold then falls and done rises, 1.27 us after en, or 1.50 us when the sixth window runs.

While hold is high, the converter's gate is switched to vmid and away from vctrl, so the search does not depend on the state of your loop filter. vctrl is precharged towards vmid through a transmission gate and 20 kohm, so a discharged filter of any size pulls vmid down by 15 mV at most. Note that a large filter is therefore not at 0.6 V when done rises, and your loop must settle it from there.

The band step at 0.6 V near 750 MHz is 1.9 to 2.9% depending on the corner (see the frequency plan), so the calibrated frequency lies within half a step plus one count of 750 MHz.

## Figures

Every figure below is from the schematic, with junction areas and estimated wire loads, not from a layout, and each names the bench of `signoff run signoff/vco.toml` that made it. The limits are the specification's.

The figures are from one run of `signoff run signoff/vco.toml` in CI on a clean clone (SIGNOFF OPEN, with the two unmet rows on the pending list). The calibration runs co-simulate rtl/vco_cal.sv through d_cosim and Icarus, with a discharged 10 pF on vctrl unless the row says otherwise.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Lowest band at 0.2 V (band_low) | at most 500 MHz | 352.2 | 298.1 | 246.7 | 431.4 | band_ends |
| Highest band at 1.0 V (band_high) | at least 1000 MHz | 1205.5 | 907.9, not met | 913.5, not met | 1541.5 | band_ends |
| Band overlap, worst of codes 0 to 30 (band_overlap) | at least 0% | 21.0 | 9.1 | 17.5 | 30.8 | bands |
| Duty at both band ends, codes 0 to 30 (duty) | 45 to 55% | 49.9 to 50.8 | 49.7 to 50.8 | 49.6 to 50.7 | 50.0 to 50.9 | bands |
| Calibration error at 0.6 V (cal_tt, cal_accuracy) | at most 4% | 0.58 (band 12) | 0.89 (band 22) | 0.10 (band 26) | 1.09 (band 5) | calibration |
| Calibration error with a 1 nF loop filter (own row cal_loop_filter) | at most 4% | 1.94 (band 13) | | | | calibration |
| Analog power at 750 MHz (power) | at most 3 mW | 2.79 | | | | calibration |
| Start-up to full swing (startup) | at most 20 ns | 1.66 | 2.47 | 2.67 | 1.10 | startup |
| Supply pushing (pushing) | at most 0.6 %/% | 0.77, not met | | | | pushing |
| Ring starts, 40 mismatch samples (mismatch_start) | every sample | | 40 of 40 | | | mismatch |
| Frequency deviation, 40 mismatch samples (mismatch_freq) | at most 6% | | 2.02 worst | | | mismatch |

| Further figure at 750 MHz, tt | Value | Bench |
|---|---|---|
| Calibration time, en to done | 1.27 us | calibration |
| Output after calibration | 745.7 MHz | calibration |
| Analog power at ff_cold (no limit at this corner) | 3.01 mW | calibration |
| Mismatch, nominal frequency at ss_hot, code 16, 0.6 V | 674.6 MHz | mismatch |
| Mismatch, mean deviation over 40 samples | 0.62% | mismatch |

The conditions of each corner are those of the specification: tt at 1.2 V and 27 C, ss_hot at 1.08 V and 85 C, ss_cold at 1.08 V and -20 C, and ff_cold at 1.32 V and -20 C, with vddd equal to vdd.

## Known limits of this version

- The band top reaches only about 910 MHz at ss_hot and ss_cold, because the vbp diode takes most of the supply at the current that 1 GHz needs (see the frequency plan).
- Supply pushing at tt is 0.77 %/% against the specification's 0.6 %/% (see the design note on supply pushing).
- The ring and converter are not drawn yet, and the real-number model, the phase-noise estimate and the logic flow are not built. signoff/pending lists every open item.
