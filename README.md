# nappe-skew

nappe-skew is a self-calibrating ring VCO for the synthesizer of a receiver on IHP SG13G2. It covers 0.5 to 1.0 GHz at 50% duty and, after a band search at start-up, lands on 750 MHz at 0.6 V control. The oscillator is a five-stage differential current-mode ring in the negative-skew dual-delay-path scheme: each stage has a second NMOS pair on the shared PMOS loads, driven from the stage two earlier with its polarity crossed, so that it leads the main input by about one stage delay. The ring runs at twice the output frequency and a TSPC divide-by-two gives the 50% output. A plain mirror V-to-I converter and a five-bit binary-weighted current DAC set the tail currents through one PMOS diode, which also biases the load gates. Cascodes above the tails and one shared cascode above the DAC hold their drains still against the supply. SystemVerilog logic holds control at 0.6 V, counts the output over 16 periods of a 100 MHz reference, and searches for the band whose count is nearest 60.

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
```

The circuits are hand-written SPICE on the kit's sg13_lv devices and rppd, one block a file in circuit/. The ring and the converter are drawn by KLayout Python scripts in layout/ from the kit's PCells and signed off extracted. The logic is rtl/vco_cal.sv, co-simulated in ngspice through d_cosim and Icarus. The benches in bench/ are plain ngspice decks with the chip around the VCO: kit buffers from vddd on every digital input, 20 fF and one sg13g2_inv_1 on fout, a 10 uA reference with 1 Mohm and 1 pF beside it, and vmid through 500 ohm.

## Results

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

## Use

You need ngspice 45, Icarus Verilog, KLayout with the kit's PCells, Magic and Netgen, Python 3 with pytest, and `signoff`, the project's sign-off command, which holds every figure to the specification. Its last line is its verdict, and only SIGNOFF PASS is signed off.

Draw the ring and the converter, extract them and merge their fingers (a few seconds):

    make layout extract

Calibrate the whole circuit at the typical corner, which prints the band, the frequency, the error from 750 MHz and the analog power (about 10 minutes of one core):

    make calibrate

Run the project's tests and then the whole sign-off of every configuration in signoff/ (this is what CI runs; it took 30 min 23 s of wall time on 8 cores and 155 CPU-minutes):

    make check

Longer runs that CI leaves out write their results to doc/ or build/:

| Target | What it runs |
|---|---|
| `make plan` | The frequency plan's tables: ring frequency against mirror current on the extracted ring, converter current at three band currents, and 40 mismatch samples of one tail current |
| `make crossings` | band_ends and startup at the crossings of the specified ranges, written to doc/crossings.md |

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.md | Ports, operation and figures |
| doc/frequency_plan.md | Ring frequency against current, band sizing, extracted against schematic |
| doc/design_review.rst | Reviews of the plan and of the rework, and the tests that cover each finding |
| doc/crossings.md | Whole-circuit benches at the crossings of the ranges (generated) |
| doc/band_top.md, doc/pushing.md, doc/dac_settling.md, doc/cascode_bias.md, doc/extraction.md, doc/ring_low_current.md | Design notes: each failure with its cause and fix |
| doc/ring_frequency.png, doc/calibration_tt.png | Ring frequency against current, and a calibration run at tt |
| signoff/pending | Every figure not met and every part not built yet |
