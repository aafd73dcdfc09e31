# nappe-skew

nappe-skew is a self-calibrating ring VCO for the synthesizer of a receiver on IHP SG13G2. It covers 0.5 to 1.0 GHz at 50% duty and, after a band search at start-up, lands on 750 MHz at 0.6 V control. The oscillator is a five-stage differential current-mode ring in the negative-skew dual-delay-path scheme: each stage has a second NMOS pair on the shared PMOS loads, driven from the stage two earlier with its polarity crossed, so that it leads the main input by about one stage delay. The ring runs at twice the output frequency and a TSPC divide-by-two gives the 50% output. A plain mirror V-to-I converter and a five-bit binary-weighted current DAC set the tail currents through one PMOS diode, which also biases the load gates. Cascodes above the tails and one shared cascode above the DAC hold their drains still against the supply. Every DAC unit has a complementary dummy on the shared unit gate line, so that the charge a band step kicks onto that line cancels and each search trial has settled when it is counted. SystemVerilog logic holds control at 0.6 V, counts the output over 16 periods of a 100 MHz reference, and searches for the band whose count is nearest 60.

```
            hold                          b[4:0]
 vctrl ──┬──/ ─── vmid        iref          │
         │                      │           │
         └──► vco_v2i ───vbp─── vco_dac ◄───┘
                │ vbp, vbn, vcas   │ vcasd
                ▼                  │
         vco_ring (5 x vco_stage, main from k-1, skew from k-2 crossed)
                │ ringp, ringn
                ▼
         vco_buffer ──► vco_divider ──► fout ──► vco_cal (RTL) ──► b[4:0], hold, done
                                                   ▲ clk_ref 100 MHz, en
 pd ──► every block: power-down, all currents off
```

The circuits are hand-written SPICE on the kit's sg13_lv devices and rppd, one block a file in circuit/. All five blocks are drawn by KLayout Python scripts in layout/ from the kit's PCells and signed off extracted, each on its own and together in the whole VCO: the ring and the converter in rows, the band DAC as a common-centroid unit array with its filter capacitors, and the buffer and the divider each in a compact placement that keeps its fast nodes short. The logic is rtl/vco_cal.sv, co-simulated in ngspice through d_cosim and Icarus, and routed through the kit's stock OpenROAD flow by scripts/logic_flow.py. The benches in bench/ are plain ngspice decks with the chip around the VCO: kit buffers from vddd on every digital input, 20 fF and one sg13g2_inv_1 on fout, a 10 uA reference with 1 Mohm and 1 pF across it, from vdd to the iref pin, and vmid through 500 ohm. The real-number model model/vco_model.sv is fitted at each corner by the model bench and runs the logic bench and the long sweeps. en low is a standby that keeps the bias running for a fast enable; pd high turns every current off, and the datasheet gives the sequence to leave it (design note on power-down). The band DAC filters its reference diode's noise with an RC on its unit gate line, switched out while en is low, while hold is high and in power-down.

## Results

Every figure below is from one run of `.ci/run` on a clean clone of commit 434a1a8, which ran `signoff run` on signoff/vco.toml and on the five block configurations (signoff/vco_ring.toml, signoff/vco_v2i.toml, signoff/vco_dac.toml, signoff/vco_buffer.toml and signoff/vco_divider.toml) and ended with SIGNOFF PASS on each. In the whole-circuit rows all five analog blocks are extracted (Magic through `signoff extract`, with parallel fingers joined into multi-finger devices and tied-off dummies dropped, see the design note on the drawn ring), with the estimated wire loads between blocks of circuit/vco.sp, and the kit's standard cells around the VCO are schematics. The block rows ring_freq, tail_bias, carry_step, clock_duty, clock_swing, division_ratio and out_rail_gap are on `signoff`'s own finger-by-finger extraction of each drawn block. The model row compares the real-number model with the whole circuit, the logic rows run the RTL, and the phase noise is an estimate. The limits are the specification's, apart from the block rows and the own rows trial_settling, band_order, band_top_margin, band_high_low_reference, latchup_ties, wide_metal_space, standby_level, standby_fout, pd_current, pd_exit, filter_step, phase_noise_margin and cal_loop_filter. `python3 scripts/results_table.py build/signoff` writes this table from a run.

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

The five planted faults were caught in the same run: skew_uncrossed (every skew pair wired uncrossed) by band_top_margin at 229.9 MHz at ss_hot (253.2 MHz at ss_cold), band_bus_order (the two top band bits crossed at the DAC in the analog top) by band_order at -15.16 to -14.91 LSB over the corners, guard_ring_ties (the ring's substrate mesh drawn without ties) by latchup_ties with 89 violations, keep_above_60 (a trial bit kept at a count of 61) by logic_bench with 403 failed checks, and pd_converter_on (the converter left out of power-down) by pd_current at up to 190.0 uA. signoff/pending lists what is still open, each with its reason.

## Use

You need ngspice 45, Icarus Verilog, KLayout with the kit's PCells, Magic and Netgen, OpenROAD-flow-scripts with FLOW_HOME pointing at its flow folder, Python 3 with pytest and matplotlib, and `signoff`, the project's sign-off command, which holds every figure to the specification. Its last line is its verdict, and only SIGNOFF PASS is signed off.

Draw the five blocks, extract them and merge their fingers (a few seconds):

    make layout extract

Calibrate the whole circuit at the typical corner with the bench's 10 pF loop filter, which prints the band, the frequency, the error from 750 MHz and the analog power (one run, about 11 minutes of one core). The target replaces the rows' own cases with that one, so the 1 nF run of cal_loop_filter is left to `make check`, and the row lines it prints are all of the 10 pF run:

    make calibrate

Run the logic bench around the model and the reset test, or route the logic through the stock OpenROAD flow and print its slack (about 2 CPU-minutes):

    make logic-test
    make logic-flow

Run the project's tests and then the whole sign-off of every configuration in signoff/ (this is what CI runs; on a clean clone of 720bd0c it took 184 CPU-minutes and 38 min 10 s of wall time on 8 cores, over the 180 that the chip machine allows, which the pending row ci_time explains):

    make check

Longer runs that CI leaves out write their results to doc/ or build/:

| Target | What it runs |
|---|---|
| `make plan` | The frequency plan's tables: ring frequency against mirror current on the extracted ring, converter current at three band currents, and 40 mismatch samples of one tail current |
| `make crossings` | band_ends and startup at the crossings of the specified ranges, written to doc/crossings.md |
| `make model-parameters` | The model bench at every corner, gathered into model/parameters.txt for the logic bench and the sweeps |
| `make model-curves` | Every band's frequency against control at every corner from the model, written to doc/model_curves.md and doc/model_curves.png |
| `make calibration-record` | The logic on the model at every corner, iref 9 to 11 uA and clk_ref 99 to 101 MHz, written to doc/calibration_record.md |
| `make power-up` | The frequency after enable from standby, and with en raised as the supplies come up, written to doc/power_up.md (its last run predates the band DAC's reference filter) |
| `python3 scripts/trial_settling.py WAVES...` | The settling of every search trial in calibration runs (for example build/signoff/vco/spec/calibration/*/waves.txt after `make check`) |

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.md | Ports, operation, the model, the logic and figures |
| doc/frequency_plan.md | Ring frequency against current, band sizing, extracted against schematic |
| doc/design_review.rst | Reviews of the plan and of the rework, and the tests that cover each finding |
| doc/crossings.md | Whole-circuit benches at the crossings of the ranges (generated) |
| doc/model_curves.md, doc/calibration_record.md, doc/power_up.md | Model curves, calibration record and power-up runs (generated) |
| doc/phase_noise.md | The phase-noise estimate and what it leaves out |
| doc/band_top.md, doc/pushing.md, doc/dac_settling.md, doc/cascode_bias.md, doc/extraction.md, doc/ring_low_current.md, doc/buffer_mismatch.md, doc/standby_level.md, doc/enable_settling.md, doc/power_down.md, doc/vco_buffer.md, doc/divider_speed.md | Design notes: each failure with its cause and fix |
| doc/ring_frequency.png, doc/calibration_tt.png, doc/model_curves.png, doc/vco_ring_layout.png, doc/vco_v2i_layout.png, doc/vco_dac_layout.png, doc/vco_buffer_layout.png, doc/vco_divider_layout.png | Ring frequency against current, a calibration run at tt, the model's curves, and the five drawn blocks |
| signoff/pending | Every figure not met and every part not built yet |
