# nappe-skew datasheet

nappe-skew is a self-calibrating ring VCO for a receiver's frequency synthesizer on IHP SG13G2. A five-stage differential negative-skew ring runs at twice the output frequency, and a TSPC divide-by-two gives fout at 50% duty. The frequency is set by a 5-bit band code and by the control voltage from your loop filter. When you raise en, the calibration logic holds the converter at 0.6 V, searches the band whose output count over 16 periods of the 100 MHz reference is nearest 60 (750 MHz), and then hands control back to your loop.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | Analog blocks |
| vddd | supply | equal to vdd | Calibration logic and the cells that drive en and the band code |
| en | in | digital, vddd | Enable and the logic's reset; its rising edge starts calibration |
| pd | in | digital, vddd | Power-down: while high, every current of the analog top is off |
| clk_ref | in | 100 MHz, vddd | Calibration reference |
| vctrl | in | 0.2 to 1.0 V | Control from the loop filter |
| vmid | in | 0.6 V | Mid-control reference, used while hold is high |
| iref | in | 10 uA source, 1 Mohm across it | Reference current sourced into the IP |
| fout | out | digital, vdd | Divided output, 0.5 to 1.0 GHz |
| band[4:0], done | out | digital, vddd | Selected band, calibration finished |

Every row of the results, and the model's parameters, were run with a 10 uA source that has 1 Mohm and 1 pF across it, from vdd to the iref pin, so that the pin receives 10 uA plus (vdd - v(iref)) / 1 Mohm. The own row band_high_low_reference sets the same source to 9 uA. The calibration record of the model covers 9 to 11 uA. The IP is not characterised outside 9 to 11 uA.

The analog top is the subcircuit `vco` in circuit/vco.sp (ports vctrl vmid iref en hold pd b0 b1 b2 b3 b4 fout vdd vss), and the logic is the module `vco_cal` in rtl/vco_cal.sv (clk_ref en fout band hold done). You connect band to b[4:0] and hold to hold.

## Operation

The mirror current at the vbp diode is the sum of the band DAC (a base of 66.7 uA and 31 steps of 13.3 uA, copies of iref) and the converter's current, which grows with vctrl above its threshold. The vbp diode biases the ring's loads, and a third of its current, copied into the vbn diode, sets the tails, so the ring's current follows the band code and vctrl together. Above each tail sits a cascode whose gate vcas follows vcasd, about 0.9 V at tt, so the tail current does not follow the supply. The DAC draws its current through one shared cascode with the same gate.

The buffer turns the ring's differential output into the divider's clock through two conversions, each the mirror image of the other, and a latch between their restoring inverters, which switches where the two cross, half a period apart. The clock's duty thus holds 49 to 52% at the ring's highest frequency at tt, ss_cold and ff_hot (block rows clock_duty and clock_swing), and the TSPC divider halves it to fout.

### Calibration

After en rises, the logic runs the steps below and then hands vctrl back to your loop.

| Step | Length | What happens |
|---|---|---|
| Settle | 150 ns | hold is high, the converter's gate sits on vmid, band is 16 |
| Trial, five times | 40 ns wait, 160 ns count, 20 ns read | The trial code is applied, fout/2 is counted over 16 reference periods, and the bit is kept when the count is at most 60 |
| Sixth window | 220 ns, only when needed | Whichever of the final code k and k+1 has no count yet is counted |
| Done | | The code whose count is nearer 60 is kept, hold falls and done rises |

done rises 1.27 us after en, or 1.50 us when the sixth window runs. The first count window opens 190 ns after en. Every DAC unit has a complementary dummy on the shared unit gate line, so the charge that a code step kicks onto that line cancels, and the frequency of a trial is within 0.5% of its settled value when its window opens. The own row trial_settling holds this on the step from 15 to 16, which switches every unit, and on the steps from 16 to 8 and 16 to 24, which switch the most units net (design note on slow settling after a band change).

While hold is high, the converter's gate is switched to vmid and away from vctrl, so the search does not depend on the state of your loop filter. vctrl is precharged towards vmid through a transmission gate and 20 kohm, so a discharged filter of any size pulls vmid down by 15 mV at most. Note that a large filter is therefore not at 0.6 V when done rises. A discharged 1 nF filter reaches only about 6% of vmid by then, so your loop starts near the bottom of the chosen band and must settle vctrl from there (own row cal_loop_filter).

### Enable, standby and power-up

While en is low, vcas is pulled to vss and the ring stops, while vbp, vbn and vcasd stay biased, so that enable does not wait for the bias. A weak device holds one ring node low so that the ring always starts from the same state, the buffer's output node is pulled to vss (own row standby_level), and the divider's q is held low, so fout is low (own row standby_fout). The standby bench reads these nodes by operating point. The logic is held in reset (band 16, hold high, done low). The band DAC's reference filter switch is closed, so the unit gate line follows the reference diode.

At enable, the vcas line takes its charge from the 1 pF on vcasd, which dips by about 8.5%. The output reaches full swing within 4 ns at every corner, and the frequency starts about 3% low and settles within 0.1% in 80 to 160 ns, before the first count window opens (design note on the frequency after enable).

en is the logic's reset, so you must hold en low while vdd, vddd and iref come up. The DAC's unit gate line then charges from 0 V through the closed filter switch, as after power-down, so raise en 2.5 us after the supplies and the reference are valid. The runs of the power-up record (`make power-up`) predate the reference filter, when the line had 14 pF of gate alone and settled within 0.5 us; with the filter's 23 pF the wait after power-down below, which starts from the same discharged line, is the one to use. A supply ramp with the filter was not run.

### Power-down

While pd is high, every current of the analog top is off: the converter's path is opened and its gate pulled to vss whatever hold is, vbp goes to vdd, vbn and vcasd to vss, the iref pin is steered to vss so that your 10 uA has a path, and enb is forced high inside the IP, so the ring, the buffer and the divider stop as in standby, with fout low. The ring's start device is off, and the DAC's filter switch is closed. The supply current at the IP's vdd pin is at most 10 uA at every corner (own row pd_current, by operating point, with hold high and low); iref's 10 uA flows to vss through the iref pin and is not counted in it.

To leave power-down:

1. Keep en low and pull pd low.
2. Wait 2.5 us. The reference charges the DAC's unit gate line and its 23 pF of filter capacitance through the closed switch.
3. Raise en. The logic searches with hold high, so the filter switch stays closed until done rises, and opens then.

The frequency when the first count window opens is within 0.5% of its settled value at tt, ss_cold and ff_hot (own row pd_exit), and done rises 3.77 us after pd falls, or 4.00 us when the sixth window runs, within the 5 us budget at every corner, since the logic's timing is set by the reference (design note on power-down). Pull en low with pd or before it: the power-down bench reads the state with en low, and a state with en high and pd high was not run.

## Real-number model

model/vco_model.sv is a real-number SystemVerilog model of the analog top with the ports vctrl and vmid (real), hold, en, pd, band[4:0] and fout. It computes the mirror current and the frequency as

    I = I_b + (bit currents of the set bits) + G(control, I_b + bit currents)
    ln f = piecewise linear in ln I through eight fitted points

where the control is vmid while hold is high and vctrl otherwise, and G is a table over control voltage (0 to 1.2 V in 0.05 V steps) and band current (five rows). fout toggles at f while en is high, and each half period takes the inputs at its start. fout is low while en is low or pd is high, and unknown while pd or a band bit is unknown. The model does not show the time the bias takes after power-down.

The parameters of each corner come from the model bench (bench/model.py), which fits them on the transistors at that corner. It fits I_b and the bit currents by least squares to the DAC's current at twelve codes, G from sweeps of the converter beside the DAC through the vbp diode's law, and the law from eight ring runs on the converter and DAC blocks at settings that bracket the span and are not among the compared points. It then compares the model in Icarus with the whole VCO at codes 0, 8, 16, 24 and 31 by 0.2, 0.6 and 1.0 V. `make model-parameters` gathers the five corners into model/parameters.txt, the table that the logic bench and the sweeps read.

To use the model, load a corner with the plusargs `+vco_parameters=model/parameters.txt +vco_corner=tt`, or call `load(path, corner)` from your testbench. The model has no supply, temperature or iref input, because each corner fixes them. To model another reference, scale i_base and i_bit by the current into the iref pin over the current that this source delivers. For a source of the same kind set to iref, that is close to iref / 10 uA, as `make calibration-record` does. The model does not show the DAC's settling after a band step or the frequency's settling after enable.

## Calibration logic

rtl/vco_cal.sv is synthesisable SystemVerilog with 51 flip-flops. The logic bench (tests/logic/tb_vco_cal.sv) runs it with the model over 280 cases, among them the fitted parameters of every corner, parameters scattered around them, 750 MHz exactly on a band and between two, trials that count exactly 60 and 61, unreachable frequencies, a dead or stuck fout and en dropped in every phase. The reset test (tests/logic/tb_reset.sv) fails on any unknown output after reset.

scripts/logic_flow.py runs the kit's stock OpenROAD flow on vco_cal with flow/vco_cal/config.mk and constraint.sdc. clk_ref is constrained at 100 MHz and fout at 1.5 GHz, above the highest output at code 31 and 0.6 V of the five corners (1353.6 MHz at ff_hot in the model bench of the CI run of 434a1a8), with fout/2 derived on a buffer after the divider flop, the reference and VCO domains asynchronous, and a 5% derate. It is timed after detailed routing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, each in its own session. The routed block holds 299 cells besides fill, in a core of 100.3 um by 102.1 um at 49% utilisation.

## Results

Every figure below is from one run of `.ci/run` on a clean clone of commit 434a1a8, which ran `signoff run` on signoff/vco.toml and on the five block configurations (signoff/vco_ring.toml, signoff/vco_v2i.toml, signoff/vco_dac.toml, signoff/vco_buffer.toml and signoff/vco_divider.toml). The Netlist column says what each figure was measured on. In the whole-circuit rows all five analog blocks are extracted (Magic through `signoff extract`, with parallel fingers joined into multi-finger devices and tied-off dummies dropped, see the design note on the drawn ring), with the estimated wire loads between blocks of circuit/vco.sp, and the kit's standard cells around the VCO are schematics. The block rows ring_freq, tail_bias, carry_step, clock_duty, clock_swing, division_ratio and out_rail_gap are on `signoff`'s own finger-by-finger extraction of each drawn block. The limits are the specification's, apart from the block rows and the own rows trial_settling, band_order, band_top_margin, band_high_low_reference, latchup_ties, wide_metal_space, standby_level, standby_fout, pd_current, pd_exit, filter_step, phase_noise_margin and cal_loop_filter. The table is written by `scripts/results_table.py` from the run's build/signoff folder.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|---|---|
| Lowest band at 0.2 V control reaches down to (band_low) | at most 500 MHz | 240.5 | 214.1 | 177 | 269.1 | 353.1 | band_ends | all five blocks extracted, fingers joined |
| Highest band at 1.0 V control reaches up to (band_high) | at least 1000 MHz | 1454 | 1107 | 1162 | 1800 | 1669 | band_ends | all five blocks extracted, fingers joined |
| Band k at 1.0 V lies above band k+1 at 0.2 V, every adjacent pair (band_overlap) | at least 0 % | 46.71 | 26.41 | 40.83 | 67.74 | 41.27 | bands | all five blocks extracted, fingers joined |
| Divided output duty cycle at both ends of every band (duty) | 45 to 55 % | 50.25 to 51.85 | 50.24 to 52.04 | 50.09 to 51.73 | 50.27 to 51.77 | 50.4 to 52.06 | bands | all five blocks extracted, fingers joined |
| Whole circuit with calibration logic, error from 750 MHz at 0.6 V control (cal_tt) | at most 4 % | 1.529 |  |  |  |  | calibration | all five blocks extracted, fingers joined |
| After calibration, error from 750 MHz at 0.6 V control (cal_accuracy) | at most 4 % | 1.529 | 0.732 | 1.654 | 0.8271 | 1.133 | calibration | all five blocks extracted, fingers joined |
| Ring starts, mid-scale code, 0.6 V control, 40 mismatch samples (mismatch_start) | at least 1 |  | 40 of 40 |  |  |  | mismatch | all five blocks extracted, fingers joined |
| Frequency deviation from the run without mismatch, 40 samples (mismatch_freq) | at most 6 % |  | 2.658 |  |  |  | mismatch | all five blocks extracted, fingers joined |
| Divided output at full swing after enable (startup) | at most 20 ns | 2.411 | 2.203 | 2.163 | 1.785 | 1.881 | startup | all five blocks extracted, fingers joined |
| Supply pushing, code and control held (pushing) | at most 0.6 %/% | 0.2585 |  |  |  |  | pushing | all five blocks extracted, fingers joined |
| Analog power at 750 MHz (power) | at most 3 mW | 2.77 |  |  |  |  | calibration | all five blocks extracted, fingers joined |
| Model frequency against transistors, five codes by three control voltages (model) (model_agreement) | at most 3 % | 0.3737 | 0.2378 | 0.2545 | 0.4797 | 0.3458 | model | model against the whole circuit |
| Phase noise at 1 MHz offset, 750 MHz, estimate from the stage's .noise (phase_noise) | at most -85 dBc/Hz | -85.96 |  |  |  |  | noise | estimate from .noise of one stage and of the bias |
| Self-checking logic bench around the model, failed cases (logic_bench) | at most 0 | 0 |  |  |  |  | logic_bench | RTL with the model |
| Reset test in Icarus, outputs unknown after reset (logic_reset) | at most 0 | 0 |  |  |  |  | logic_reset | RTL |
| Routed logic, worst setup slack at the slow and fast corners, 5% derate (logic_setup) | at least 0 ns | 0.1146 |  |  |  |  | logic_flow | routed logic |
| Routed logic, worst hold slack at the slow and fast corners, 5% derate (logic_hold) | at least 0 ns | 0.1241 |  |  |  |  | logic_flow | routed logic |
| Routed logic, violations after detailed routing (logic_route) | at most 0 | 0 |  |  |  |  | logic_flow | routed logic |
| Frequency when a count window opens, 40 ns after a band step (15 to 16, 16 to 8, 16 to 24), from its settled value (trial_settling) | at most 0.5 % | 0.109 |  | 0.05857 |  |  | dac_step | all five blocks extracted, fingers joined |
| Smallest rise of the IP's supply current from one band code to the next, over the mean rise, en low, by operating point (band_order) | at least 0.5 LSB | 0.9423 | 0.9083 | 0.916 | 0.9522 | 0.9503 | dac_order | all five blocks extracted, fingers joined |
| Highest band at 1.0 V control, read on the running ring, margin for the loads still to come on the ring (band_top_margin) | at least 1100 MHz |  | 1107 | 1162 |  |  | band_ends | all five blocks extracted, fingers joined |
| Highest band at 1.0 V control with the reference current 10% low (9 uA) (band_high_low_reference) | at least 1000 MHz |  | 1071 | 1128 |  |  | band_ends | all five blocks extracted, fingers joined |
| N+ areas outside a well farther than 20 um from a substrate tie (LU.b), every drawn block (latchup_ties) | at most 0 | 0 |  |  |  |  | rules | drawn layout |
| Wide-metal spacing violations (M1.e, Mx.e, Mx.f, TM2.bR), every drawn block (wide_metal_space) | at most 0 | 0 |  |  |  |  | rules | drawn layout |
| Buffer output node with en low, share of the supply from vss (standby_level) | at most 10 % | 2.312 | 2.763 | 2.329 | 2.222 | 2.584 | standby | all five blocks extracted, fingers joined |
| fout with en low, by operating point, share of the supply from vss (standby_fout) | at most 10 % | 5.487e-06 | 9.334e-06 | 2.44e-07 | 8.35e-06 | 0.0003603 | standby | all five blocks extracted, fingers joined |
| Analog supply current in power-down, at the IP's supply pin, by operating point, hold high and low (pd_current) | at most 10 uA | 0.06454 | 0.1418 | 0.0008855 | 0.03965 | 2.609 | power_down | all five blocks extracted, fingers joined |
| Frequency when the first count window opens after power-down, pd falling and en rising as the datasheet asks, from its settled value (pd_exit) | at most 0.5 % | 0.1054 |  | 0.4557 |  | 0.09347 | pd_exit | all five blocks extracted, fingers joined |
| Change of the band current at code 16 when the reference filter's switch opens, by operating points (filter_step) | at most 0.2 % |  | 0.02108 |  |  | 0.1392 | filter_step | all five blocks extracted, fingers joined |
| Phase noise at 1 MHz offset, 750 MHz, estimate with the bias and flicker terms, margin on the stretch row (phase_noise_margin) | at most -85.5 dBc/Hz | -85.96 |  |  |  |  | noise | estimate from .noise of one stage and of the bias |
| Calibration with a 1 nF loop filter, discharged at start, error from 750 MHz at 0.6 V control (cal_loop_filter) | at most 4 % | 1.352 |  |  |  |  | calibration | all five blocks extracted, fingers joined |
| Ring output frequency at a forced mirror current of 560 uA, extracted (ring_freq) | 500 to 1330 MHz | 904.7 |  | 795.8 |  | 1040 | ring_block | ring extracted finger by finger |
| Tail bias current through a copy of the vbn diode at 0.6 V control with the band current of code 16 (280 uA), extracted (tail_bias) | 90 to 160 uA | 140.3 |  | 120.9 |  | 157.9 | v2i_block | converter extracted finger by finger |
| Isum step from code 15 to 16 over the mean step from 0 to 31, isum held at 0.55 V, worst of 10 mismatch samples, extracted (carry_step) | at least 0.5 LSB | 0.9072 |  | 0.8868 |  | 0.9233 | dac_block | DAC extracted finger by finger |
| Buffer output duty at half the supply at the ring's highest frequency, ring-shaped inputs, into the divider's clock input, extracted (clock_duty) | 45 to 55 % | 50.05 |  | 51.88 |  | 49.17 | buffer_block | buffer extracted finger by finger |
| Buffer output at the same point, the larger of its low level and its shortfall from vdd, share of the supply (clock_swing) | at most 10 % | 0 |  | 0 |  | 0 | buffer_block | buffer extracted finger by finger |
| Clock frequency over output frequency at twice the band top, into fout's load, extracted (division_ratio) | 1.99 to 2.01 | 2 |  | 2 |  | 2 | divider_block | divider extracted finger by finger |
| Output level reached in every period, the worse of low above vss and high below vdd, at twice the band top, extracted (out_rail_gap) | at most 10 % | 0 |  | 0 |  | 0 | divider_block | divider extracted finger by finger |

Every binding row is met at every corner where it is judged, and `signoff` ended with SIGNOFF PASS on each configuration. The stretch row phase_noise, which gates nothing, is met by 0.97 dB. The five planted faults were caught in the same run:

| Fault | Slip | Caught by |
|---|---|---|
| skew_uncrossed | Every stage's skew pair wired uncrossed | band_top_margin, 229.9 MHz at ss_hot and 253.2 MHz at ss_cold |
| band_bus_order | The two top band bits crossed at the DAC in the analog top | band_order, -15.16 to -14.91 LSB over the corners |
| guard_ring_ties | The ring's substrate mesh drawn without ties | latchup_ties, 89 violations |
| keep_above_60 | A trial bit kept at a count of 61 | logic_bench, 403 failed checks |
| pd_converter_on | The converter left out of power-down, its gate on vmid with hold high, drawn and extracted | pd_current, up to 189.9 uA (ff_cold, hold high) |

| Further figure | Value | Run |
|---|---|---|
| Calibrated bands at tt, ss_hot, ss_cold, ff_cold and ff_hot | 10, 17, 19, 4, 3 | calibration |
| Worst trial of the search, first 4 periods of its count window against its last 8, every calibration run | 0.18% (16 to 8 at ff_cold) | calibration, read by scripts/trial_settling.py |
| Calibration time, en to done | 1.27 us, or 1.50 us with the sixth window | calibration |
| Analog supply current with en low, at the IP's supply pin | 1.14 mA at tt, 0.91 to 1.45 mA over the corners | standby |
| Analog supply current with pd high | 0.06 uA at tt, 2.61 uA at ff_hot | power_down |
| Highest output at code 31 and 0.6 V | 1353.6 MHz at ff_hot | model |
| Area of the drawn ring (vco_ring) | 2721 um2 | vco_ring sign-off |
| Area of the drawn converter (vco_v2i) | 1381 um2 | vco_v2i sign-off |
| Area of the drawn band DAC (vco_dac), its 23 pF of filter capacitors included | 34734 um2 | vco_dac sign-off |
| Area of the drawn buffer (vco_buffer) | 272 um2 | vco_buffer sign-off |
| Area of the drawn divider (vco_divider) | 107 um2 | vco_divider sign-off |
| Routed logic | 299 cells besides fill, core 100.3 um by 102.1 um | logic_flow |

### Analog power over the corners

The specification limits the analog power at 750 MHz to 3 mW at tt alone. The table gives it at every corner, from the calibration runs of the same CI run, each on the band it chose with vctrl at 0.6 V. It is the mean supply current of vdd over the last 8 periods of fout, times vdd, and leaves out the logic on vddd. The last line is a calibration run at a crossing that the sign-off corners leave out, `signoff sim` of the calibration bench on commit 07113f0, whose circuit and calibration bench are those of d90a49f, before the power-down and the reference filter, with a scratch configuration of that one corner (build/scratch/power/vco_fs.toml, written from signoff/vco.toml with the corner table of scripts/crossings.py).

| Corner | Band | fout (MHz) | Analog power (mW) |
|---|---|---|---|
| tt | 10 | 738.5 | 2.77 |
| ss_hot | 17 | 744.5 | 2.56 |
| ss_cold | 19 | 737.6 | 2.57 |
| ff_cold | 4 | 743.8 | 3.04 |
| ff_hot | 3 | 758.5 | 2.82 |
| fs, 1.32 V, -20 C | 11 | 745.8 | 3.37 |

At ff_cold, at the crossing fs and at the highest supply the power exceeds 3 mW, because the standby part of the bias and the ring's swing grow with the supply. The specification does not limit power there. The buffer's second conversion and its latch take about 0.08 mW of each figure (2.77 mW at tt against 2.69 mW with the earlier buffer in the CI run of c7dda8c); the fs line predates them.

## Longer records

These are make targets outside CI. Their pages say which run made each figure.

| Target | Page | Contents |
|---|---|---|
| `make model-curves` | doc/model_curves.md, doc/model_curves.png | Every band's frequency against control at every corner, from the model |
| `make calibration-record` | doc/calibration_record.md | The logic on the model at every corner, iref 9 to 11 uA and clk_ref 99 to 101 MHz |
| `make power-up` | doc/power_up.md | Frequency after enable from standby, and with en raised as the supplies come up |
| `make crossings` | doc/crossings.md | band_ends and startup at the crossings of the specified ranges |
| `make plan` | build/plan | The frequency plan's tables |

## Known limits of this version

- The band step at 0.6 V near 750 MHz is 3.40% at ff_hot, over the 3.3% that the frequency plan budgets. The calibration error there stays within half a step plus one count, 3.37%.
- The band top at ss_hot keeps only 0.65% above the own row band_top_margin (1107.2 MHz against 1.10 GHz), with all five blocks drawn. The quadrature divider and the macro's wiring will add load to the ring and will need more current at the band top.
- The frequency at the first count window after power-down reads 0.46% from its settled value at ss_cold, against the own row pd_exit's 0.5%.
- Phase noise is an estimate from `.noise`, the power sum of one stage's white noise through the ring's ISF and of the bias lines' noise, flicker included, through the ring's measured sensitivities. With the band DAC's reference filter the sum meets the stretch row at tt with about 0.5 dB beyond the own row phase_noise_margin; the bias term still dominates, 71% of it flicker of the converter's mirrors, which only longer loads and tails would lower (design note on the phase-noise estimate). At ff_hot, where no row judges it, the estimate read -84.5 dBc/Hz in a run with 36 pF on the line, before it was cut to 23 pF.
- After power-up or power-down, the unit gate line charges from 0 V, so en must rise 2.5 us after the supplies and iref are valid or after pd falls. The runs of the power-up record (`make power-up`) predate the filter.
- signoff/pending lists every open item with its reason.
