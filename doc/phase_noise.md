# Phase-noise estimate

The phase noise of the VCO is estimated from the white noise of one ring stage at its balanced point, put through the impulse sensitivity function (ISF) expression for oscillator phase noise. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure on this page is an estimate from `.noise`, and the specification's phase-noise row (a stretch row, at most -85 dBc/Hz at 1 MHz offset from 750 MHz, tt only) is judged on it.

## Expression

The single-sideband phase noise of a ring of N stages, each with a white noise current of density i_n^2/Hz across its output, at an offset df from the carrier is

    L(df) = N * isf_rms^2 * (i_n^2/Hz) / (2 * q_max^2 * (2 pi df)^2)

from A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in Electrical Oscillators", IEEE Journal of Solid-State Circuits, vol. 33, no. 2, 1998. The ISF of a ring node is the triangular one of A. Hajimiri, S. Limotyrakis and T. H. Lee, "Jitter and Phase Noise in Ring Oscillators", IEEE Journal of Solid-State Circuits, vol. 34, no. 6, 1999. Each edge of the waveform adds a triangle as wide as the edge and 1/f' high, where f' is the edge's steepest slope of the waveform normalized to its peak-to-peak swing, against phase:

    isf_rms^2 = (f'_rise^-3 + f'_fall^-3) / (3 pi)

With equal edges this is the paper's 2 pi^2 / (3 eta^3 N^3) with eta = pi f' / N. The bench takes f' from the simulated ring in place of the paper's eta, because this ring's waveform is close to a sinusoid (eta 0.41 at tt). The paper's usual eta of 0.75 would read about 8 dB lower.

Everything is differential. The noise current is the stage's differential output noise divided by its differential output impedance, and q_max is the differential output capacitance times the peak-to-peak differential swing. The ring runs at twice the output frequency, so the figure at the divided output is the ring's minus 20 log 2 (6.02 dB), for a noiseless divider.

## How the bench works

bench/noise.py is a command bench of signoff/vco.toml, run at tt only. It prints every figure below as a "name = number" line.

1. A `.noise` run of the kit's rppd resistor (0.5 um by 38 um, as in the converter) at 1 uA is compared with 4kTR at the corner's temperature. The bench stops if the two differ by more than 3%, because a resistor model that is silent in `.noise` would make the circuit read quieter than it is.
2. The mirror current at the vbp diode is forced by an ideal sink, with vctrl at 0 V, as in the frequency plan. A transient of the extracted ring, with its buffer and divider, is run from 360 uA with en high from the start and the ring started by an initial condition, so that the bias is already running (design note on the frequency after enable), and the current is corrected until the ring runs within 0.5% of 1.5 GHz. A band code at 0.6 V would land up to half a band step from 750 MHz, so it is not used here. The frequency, the differential swing and the edge slopes of stage 1 come from 6 periods after 5 ns.
3. One schematic stage (circuit/vco_stage.sp) is biased at the same current through the extracted converter and the DAC. Its four inputs are held at the balanced level, which a replica stage with its inputs on its own outputs sets. The next stage's main inputs and the skew inputs of the stage after it, crossed, load its outputs, with the mean extracted wiring of a ring output. The wiring is read from the extracted ring: the capacitance between the two nets of a pair stays between them, and the rest of each net is lumped to ground. A differential test current source gives the output noise, the noise current and the output impedance from 10 MHz to 10 GHz. The noise is taken at the ring frequency, where it is white.
4. The bench fails if the stage's noise is zero or not a number anywhere in the sweep, if any ngspice run reports an error or runs on KLU (which gives wrong `.noise` results), or if a result file is missing or garbled.

## Results at tt

These figures are from the bench noise in the CI run of a67b5a4 (`signoff run signoff/vco.toml`). The ring and the converter are extracted, the DAC, buffer and divider are schematics, and the stage under `.noise` is the schematic with extracted wiring. The run took 42 s, with two ring transients (360 uA gave 1530.8 MHz, 350.1 uA gave 1500.2 MHz) and one `.noise` run.

| Figure | Printed as | Value |
|---|---|---|
| rppd noise from 4kTR (19437 ohm) | rppd_noise_error_pct | +0.001% |
| Wiring of a ring output net, to other nets | wire_cap_ff | 14.1 fF |
| Wiring between the two nets of a pair | wire_pair_cap_ff | 2.1 fF |
| Mirror current | isum_ua | 350.1 uA |
| Ring frequency | ring_mhz | 1500.2 MHz |
| Output frequency | out_mhz | 750.1 MHz |
| Differential swing, peak to peak | swing_diff_mv | 1122 mV |
| Steepest slope, rising and falling edges | slope_rise_v_per_ns, slope_fall_v_per_ns | 6.85 and 6.87 V/ns |
| Differential output noise at 1.5 GHz | stage_noise_nv_rthz | 16.4 nV/rtHz |
| Differential noise current | stage_noise_current_pa_rthz | 4.91 pA/rtHz |
| Differential output capacitance at 1.5 GHz | stage_cap_diff_ff | 29.1 fF |
| Ring phase noise at 1 MHz from 1.5 GHz | pn_ring_1mhz_dbc | -89.5 dBc/Hz |
| Phase noise at 1 MHz from 750 MHz | pn_1mhz_dbc | -95.6 dBc/Hz |

The rms ISF is 0.881 (eta 0.41), and q_max is 32.7 fC. The estimate meets the stretch row with 10.6 dB to spare. Note that what it leaves out, listed below, may take part of that margin.

## What the estimate leaves out

- Flicker noise. Only the white noise at the ring frequency enters the expression, so there is no 1/f^3 region. The differential stage's ISF has little dc part, but the tails' flicker noise moves the stage delay, and that frequency modulation is not seen by a `.noise` run at the balanced point. Whether the 1/f^3 corner lies above 1 MHz was not simulated.
- Bias noise. vbp, vbn and vcas are shared by all five stages, so the noise of the converter, the DAC, the reference and the control line moves every stage's delay together. At the balanced point it is common mode and cancels in the differential noise, and the forced mirror current of the bench is noiseless. The control line's noise depends on the loop around the VCO and is not part of this block.
- Tail noise near twice the ring frequency. It is common mode at the balanced point, so it enters only through the switching of the pairs, which a small-signal run does not model.
- Cyclostationary noise. The noise is taken at the balanced point, which is where a node's ISF peaks, and held for the whole period.
- The buffer and the divider. The 6 dB of the divider assumes a noiseless divider, and neither block's own jitter is added.
- The other corners. The row is at tt only, and the bench was run only there.
