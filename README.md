# nappe-skew

nappe-skew is a self-calibrating ring VCO for the synthesizer of a receiver on IHP SG13G2. It covers 0.5 to 1.0 GHz at 50% duty and, after a band search at start-up, lands on 750 MHz at 0.6 V control. The oscillator is a five-stage differential current-mode ring in the negative-skew dual-delay-path scheme: each stage has a second NMOS pair on the shared PMOS loads, driven from the stage two earlier with its polarity crossed, so that it leads the main input by about one stage delay. The ring runs at twice the output frequency and a TSPC divide-by-two gives the 50% output. A plain mirror V-to-I converter and a five-bit binary-weighted current DAC set the tail currents through one PMOS diode, which also biases the load gates. SystemVerilog logic holds control at 0.6 V, counts the output over 16 periods of a 100 MHz reference, and searches for the band whose count is nearest 60.

```
            hold                          b[4:0]
 vctrl ──┬──/ ─── vmid        iref          │
         │                      │           │
         └──► vco_v2i ───vbp─── vco_dac ◄───┘
                │ vbp, vbn, enb
                ▼
         vco_ring (5 x vco_stage, main from k-1, skew from k-2 crossed)
                │ ringp, ringn
                ▼
         vco_buffer ──► vco_divider ──► fout ──► vco_cal (RTL) ──► b[4:0], hold, done
                                                   ▲ clk_ref 100 MHz, en
```

The circuits are hand-written SPICE on the kit's sg13_lv devices, rppd and cap_cmim, one block a file in circuit/. The logic is rtl/vco_cal.sv, co-simulated in ngspice through d_cosim and Icarus. The benches in bench/ are plain ngspice decks with the chip around the VCO: kit buffers from vddd on every digital input, 20 fF and one sg13g2_inv_1 on fout, a 10 uA reference with 1 Mohm and 1 pF beside it, and vmid through 500 ohm.

## Results

Every figure is from the schematic (junction areas and estimated wire loads, no layout yet), from one CI run of `signoff run signoff/vco.toml` on a clean clone, and the last column names the bench that printed it. The limits are the specification's, and doc/datasheet.md gives every row.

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

Two rows are not met: the band top at the slow corners and supply pushing. They stand in signoff/pending with their figures, beside the parts not built yet (the layouts of the ring and converter, the real-number model, the phase-noise estimate, the logic flow and the planted faults).

## Use

You need ngspice 45, Icarus Verilog, Python 3 with pytest, and `signoff`, the project's sign-off command, which holds every figure to the specification. Its last line is its verdict, and only SIGNOFF PASS is signed off.

Calibrate the whole circuit at the typical corner, which prints the band, the frequency and the error from 750 MHz:

    make calibrate

Run the project's tests and then the whole sign-off (this is what CI runs):

    make check

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.md | Ports, operation and figures |
| doc/frequency_plan.md | Ring frequency against current, band sizing |
| doc/design_review.rst | Review of the plan and the tests that cover it |
| doc/ring_low_current.md | Design note: the ring stopped at the lowest band |
| doc/pushing.md | Design note: supply pushing above its limit |
| doc/dac_settling.md | Design note: slow settling after a band change |
| doc/ring_frequency.png, doc/calibration_tt.png | Ring frequency against current, and a calibration run at tt |
| signoff/pending | Every figure not met and every part not built yet |
