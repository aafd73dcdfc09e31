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

The circuits are hand-written SPICE on the kit's sg13_lv devices and rppd, one block a file in circuit/. All five blocks are drawn by KLayout Python scripts in layout/ from the kit's PCells and signed off extracted, each on its own and together in the whole VCO: the ring and the converter in rows, the band DAC as a common-centroid unit array with its filter capacitors, and the buffer and the divider each in a compact placement that keeps its fast nodes short. The logic is rtl/vco_cal.sv, co-simulated in ngspice through d_cosim and Icarus, and routed through the kit's stock OpenROAD flow by scripts/logic_flow.py. The benches in bench/ are plain ngspice decks with the chip around the VCO: kit buffers from vddd on every digital input, 20 fF and one sg13g2_inv_1 on fout, a 10 uA reference with 1 Mohm and 1 pF beside it, and vmid through 500 ohm. The real-number model model/vco_model.sv is fitted at each corner by the model bench and runs the logic bench and the long sweeps. en low is a standby that keeps the bias running for a fast enable; pd high turns every current off, and the datasheet gives the sequence to leave it (design note on power-down). The band DAC filters its reference diode's noise with an RC on its unit gate line, switched out while en is low, while hold is high and in power-down.

## Results

Every figure below is from one run of `.ci/run` on a clean clone of commit c7dda8c, which ran `signoff run` on signoff/vco.toml, signoff/vco_ring.toml and signoff/vco_v2i.toml and ended with SIGNOFF PASS on each. In the whole-circuit rows the ring and the converter are extracted (Magic through `signoff extract`, with parallel fingers joined into multi-finger devices, see the design note on the drawn ring), and the DAC, buffer and divider are schematics with junction areas and the estimated wire loads of circuit/vco.sp. The block rows ring_freq and tail_bias are on `signoff`'s own finger-by-finger extraction of each drawn block. The model row compares the real-number model with the whole circuit, the logic rows run the RTL, and the phase noise is an estimate. The limits are the specification's, apart from the own rows trial_settling, band_top_margin, band_high_low_reference, latchup_ties, wide_metal_space, standby_level, standby_fout, pd_current, pd_exit, filter_step, phase_noise_margin and cal_loop_filter. `python3 scripts/results_table.py build/signoff` writes this table from a run.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|---|---|
| Lowest band at 0.2 V control reaches down to (band_low) | at most 500 MHz | 240.8 | 214.3 | 177.2 | 269.5 | 353.4 | band_ends | ring and converter extracted, other blocks schematic |
| Highest band at 1.0 V control reaches up to (band_high) | at least 1000 MHz | 1454 | 1107 | 1162 | 1799 | 1669 | band_ends | ring and converter extracted, other blocks schematic |
| Band k at 1.0 V lies above band k+1 at 0.2 V, every adjacent pair (band_overlap) | at least 0 % | 46.49 | 26.42 | 40.88 | 67.58 | 41.41 | bands | ring and converter extracted, other blocks schematic |
| Divided output duty cycle at both ends of every band (duty) | 45 to 55 % | 50.02 to 51.35 | 49.93 to 51.57 | 49.73 to 51.47 | 50.06 to 51.33 | 50.23 to 51.47 | bands | ring and converter extracted, other blocks schematic |
| Whole circuit with calibration logic, error from 750 MHz at 0.6 V control (cal_tt) | at most 4 % | 1.561 |  |  |  |  | calibration | ring and converter extracted, other blocks schematic |
| After calibration, error from 750 MHz at 0.6 V control (cal_accuracy) | at most 4 % | 1.561 | 1.51 | 1.677 | 0.8952 | 1.067 | calibration | ring and converter extracted, other blocks schematic |
| Ring starts, mid-scale code, 0.6 V control, 40 mismatch samples (mismatch_start) | at least 1 |  | 40 of 40 |  |  |  | mismatch | ring and converter extracted, other blocks schematic |
| Frequency deviation from the run without mismatch, 40 samples (mismatch_freq) | at most 6 % |  | 1.662 |  |  |  | mismatch | ring and converter extracted, other blocks schematic |
| Divided output at full swing after enable (startup) | at most 20 ns | 1.484 | 1.596 | 1.873 | 1.605 | 1.368 | startup | ring and converter extracted, other blocks schematic |
| Supply pushing, code and control held (pushing) | at most 0.6 %/% | 0.258 |  |  |  |  | pushing | ring and converter extracted, other blocks schematic |
| Analog power at 750 MHz (power) | at most 3 mW | 2.692 |  |  |  |  | calibration | ring and converter extracted, other blocks schematic |
| Model frequency against transistors, five codes by three control voltages (model) (model_agreement) | at most 3 % | 0.3681 | 0.2351 | 0.2612 | 0.4923 | 0.343 | model | model against the whole circuit |
| Phase noise at 1 MHz offset, 750 MHz, estimate from the stage's .noise (phase_noise) | at most -85 dBc/Hz | -85.97 |  |  |  |  | noise | estimate from .noise of one stage and of the bias |
| Self-checking logic bench around the model, failed cases (logic_bench) | at most 0 | 0 |  |  |  |  | logic_bench | RTL with the model |
| Reset test in Icarus, outputs unknown after reset (logic_reset) | at most 0 | 0 |  |  |  |  | logic_reset | RTL |
| Routed logic, worst setup slack at the slow and fast corners, 5% derate (logic_setup) | at least 0 ns | 0.1146 |  |  |  |  | logic_flow | routed logic |
| Routed logic, worst hold slack at the slow and fast corners, 5% derate (logic_hold) | at least 0 ns | 0.1241 |  |  |  |  | logic_flow | routed logic |
| Routed logic, violations after detailed routing (logic_route) | at most 0 | 0 |  |  |  |  | logic_flow | routed logic |
| Frequency when a count window opens, 40 ns after a band step (15 to 16, 16 to 8, 16 to 24), from its settled value (trial_settling) | at most 0.5 % | 0.04659 |  | 0.04937 |  |  | dac_step | ring and converter extracted, other blocks schematic |
| Highest band at 1.0 V control, read on the running ring, margin for the blocks still to be drawn (band_top_margin) | at least 1100 MHz |  | 1107 | 1162 |  |  | band_ends | ring and converter extracted, other blocks schematic |
| Highest band at 1.0 V control with the reference current 10% low (9 uA) (band_high_low_reference) | at least 1000 MHz |  | 1070 | 1127 |  |  | band_ends | ring and converter extracted, other blocks schematic |
| N+ areas outside a well farther than 20 um from a substrate tie (LU.b), drawn ring and converter (latchup_ties) | at most 0 | 0 |  |  |  |  | rules | drawn layout |
| Wide-metal spacing violations (M1.e, Mx.e, Mx.f, TM2.bR), drawn ring and converter (wide_metal_space) | at most 0 | 0 |  |  |  |  | rules | drawn layout |
| Buffer output node with en low, share of the supply from vss (standby_level) | at most 10 % | 4.109 | 4.944 | 4.23 | 3.899 | 4.479 | standby | ring and converter extracted, other blocks schematic |
| fout with en low, by operating point, share of the supply from vss (standby_fout) | at most 10 % | 5.544e-06 | 9.361e-06 | 2.532e-07 | 8.487e-06 | 0.0003607 | standby | ring and converter extracted, other blocks schematic |
| Analog supply current in power-down, at the IP's supply pin, by operating point, hold high and low (pd_current) | at most 10 uA | 0.05372 | 0.1263 | 0.0007868 | 0.03143 | 2.184 | power_down | ring and converter extracted, other blocks schematic |
| Frequency when the first count window opens after power-down, pd falling and en rising as the datasheet asks, from its settled value (pd_exit) | at most 0.5 % | 0.1115 |  | 0.3982 |  | 0.03356 | pd_exit | ring and converter extracted, other blocks schematic |
| Change of the band current at code 16 when the reference filter's switch opens, by operating points (filter_step) | at most 0.2 % |  | 0.02096 |  |  | 0.1352 | filter_step | ring and converter extracted, other blocks schematic |
| Phase noise at 1 MHz offset, 750 MHz, estimate with the bias and flicker terms, margin on the stretch row (phase_noise_margin) | at most -85.5 dBc/Hz | -85.97 |  |  |  |  | noise | estimate from .noise of one stage and of the bias |
| Calibration with a 1 nF loop filter, discharged at start, error from 750 MHz at 0.6 V control (cal_loop_filter) | at most 4 % | 1.305 |  |  |  |  | calibration | ring and converter extracted, other blocks schematic |
| Ring output frequency at a forced mirror current of 560 uA, extracted (ring_freq) | 500 to 1330 MHz | 904.7 |  | 795.8 |  | 1040 | ring_block | ring extracted finger by finger |
| Tail bias current through a copy of the vbn diode at 0.6 V control with the band current of code 16 (280 uA), extracted (tail_bias) | 90 to 160 uA | 140.3 |  | 120.9 |  | 157.9 | v2i_block | converter extracted finger by finger |

The five planted faults were caught in the same run: skew_uncrossed (every skew pair wired uncrossed) by band_high at 229.3 MHz at ss_hot (229.3 to 469.5 MHz over the corners), band_bus_order (the two top band bits crossed at the DAC in the analog top) by model_agreement at 34.2% to 44.5%, guard_ring_ties (the ring's substrate mesh drawn without ties) by latchup_ties with 89 violations, keep_above_60 (a trial bit kept at a count of 61) by logic_bench with 403 failed checks, and pd_converter_on (the converter left out of power-down) by pd_current at up to 189.9 uA. signoff/pending lists what is still open, each with its reason.

## Use

You need ngspice 45, Icarus Verilog, KLayout with the kit's PCells, Magic and Netgen, OpenROAD-flow-scripts with FLOW_HOME pointing at its flow folder, Python 3 with pytest and matplotlib, and `signoff`, the project's sign-off command, which holds every figure to the specification. Its last line is its verdict, and only SIGNOFF PASS is signed off.

Draw the five blocks, extract them and merge their fingers (a few seconds):

    make layout extract

Calibrate the whole circuit at the typical corner with the bench's 10 pF loop filter, which prints the band, the frequency, the error from 750 MHz and the analog power (one run, about 10 minutes of one core). The target replaces the rows' own cases with that one, so the 1 nF run of cal_loop_filter is left to `make check`, and the row lines it prints are all of the 10 pF run:

    make calibrate

Run the logic bench around the model and the reset test, or route the logic through the stock OpenROAD flow and print its slack (about 2 CPU-minutes):

    make logic-test
    make logic-flow

Run the project's tests and then the whole sign-off of every configuration in signoff/ (this is what CI runs; it took 46 min 39 s of wall time on 8 cores and 220 CPU-minutes, over the 180 that the chip machine allows, as signoff/pending says):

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
