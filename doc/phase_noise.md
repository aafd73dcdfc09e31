# Phase-noise estimate

The phase noise of the VCO is estimated as the power sum of two terms. The stage term is the white noise of one ring stage at its balanced point, put through the impulse sensitivity function (ISF) expression for oscillator phase noise. The bias term is the noise of the shared bias lines (vbp, vbn and vcas), which moves every stage's delay together and so modulates the ring's frequency. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure on this page is an estimate from `.noise`, and the specification's phase-noise row (a stretch row, at most -85 dBc/Hz at 1 MHz offset from 750 MHz, tt only) is judged on the sum.

## Expression

### Stage term

The single-sideband phase noise of a ring of N stages, each with a white noise current of density i_n^2/Hz across its output, at an offset df from the carrier is

    L(df) = N * isf_rms^2 * (i_n^2/Hz) / (2 * q_max^2 * (2 pi df)^2)

from A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in Electrical Oscillators", IEEE Journal of Solid-State Circuits, vol. 33, no. 2, 1998. The ISF of a ring node is the triangular one of A. Hajimiri, S. Limotyrakis and T. H. Lee, "Jitter and Phase Noise in Ring Oscillators", IEEE Journal of Solid-State Circuits, vol. 34, no. 6, 1999. Each edge of the waveform adds a triangle as wide as the edge and 1/f' high, where f' is the edge's steepest slope of the waveform normalized to its peak-to-peak swing, against phase:

    isf_rms^2 = (f'_rise^-3 + f'_fall^-3) / (3 pi)

With equal edges this is the paper's 2 pi^2 / (3 eta^3 N^3) with eta = pi f' / N. The bench takes f' from the simulated ring in place of the paper's eta, because this ring's waveform is close to a sinusoid (eta 0.41 at tt). The paper's usual eta of 0.75 would read about 8 dB lower.

Everything is differential. The noise current is the stage's differential output noise divided by its differential output impedance, and q_max is the differential output capacitance times the peak-to-peak differential swing. The ring runs at twice the output frequency, so the figure at the divided output is the ring's minus 20 log 2 (6.02 dB), for a noiseless divider.

### Bias term

A noise current of one-sided density S_i(fm) at the mirror, with the ring's frequency following the mirror current as K = df/dI, gives the one-sided frequency noise S_f(fm) = K^2 S_i(fm) in Hz^2/Hz. For narrow-band frequency modulation the one-sided phase noise is S_f / fm^2, and the single-sideband phase noise is half of it:

    L(fm) = K^2 * S_i(fm) / (2 fm^2)

These are the definitions of S_phi(f) and L(f) in IEEE Std 1139-2008, "IEEE Standard Definitions of Physical Quantities for Fundamental Frequency and Time Metrology, Random Instabilities". ngspice's `.noise` densities are one-sided, so no other factor of 2 enters. The divided output runs at half the ring's frequency and sees half its frequency deviation, so its frequency noise is a quarter of the ring's, and the bias term also loses 6.02 dB at the divider.

The noise is referred to the mirror current (isum, the current into the vbp diode), which sets every tail through the vbn copy and the vbn diode. The noise of the vbn branch moves the tails but not the loads, so it does not move the ring as an isum change of the same tail current would. In the run below, an isum step moved the ring 69% through vbn and 31% through vbp, so a single df/dI would read the vbn branch's noise 3.3 dB high. The bench therefore takes the ring's frequency as a linear function of the three bias lines,

    f = f0 + K_vbp dvbp + K_vbn dvbn + K_vcas dvcas

and puts that sum, as a noiseless behavioural source, under `.noise` of the real bias. Every source thus enters with its own weight on each line, including the sources that move more than one line. S_i is then the output referred to a test current at the vbp diode, that is the isum noise that would move the ring as much as all the bias noise together, and K is df/dI of the mirror current from the ring transients.

The flicker corner is the offset at which the flicker part of the bias term (the flicker sources of the kit's MOS and the 1/f sources of its rppd) equals the rest. It is also where the bias term's 1/f^3 slope meets its 1/f^2 slope.

## How the bench works

bench/noise.py is a command bench of signoff/vco.toml, run at tt only. It prints every figure below as a "name = number" line.

1. A `.noise` run of the kit's rppd resistor (0.5 um by 38 um, as in the converter) at 1 uA is compared with 4kTR at the corner's temperature, and a second one of the band DAC's filter resistor, whose width and length the bench reads from the DAC in the netlist it is given. The bench stops if either differs by more than 3%, because a resistor model that is silent in `.noise` would make the circuit read quieter than it is.
2. The mirror current at the vbp diode is forced by an ideal sink, with vctrl at 0 V, as in the frequency plan. A transient of the extracted ring, with its buffer and divider, is run from 360 uA with en high from the start and the ring started by an initial condition, so that the bias is already running (design note on the frequency after enable), and the current is corrected until the ring runs within 0.5% of 1.5 GHz. A band code at 0.6 V would land up to half a band step from 750 MHz, so it is not used here. The frequency, the differential swing and the edge slopes of stage 1 come from 6 periods after 5 ns.
3. One schematic stage (circuit/vco_stage.sp) is biased at the same current through the extracted converter and the DAC. Its four inputs are held at the balanced level, which a replica stage with its inputs on its own outputs sets. The next stage's main inputs and the skew inputs of the stage after it, crossed, load its outputs, with the mean extracted wiring of a ring output. The wiring is read from the extracted ring: the capacitance between the two nets of a pair stays between them, and the rest of each net is lumped to ground. A differential test current source gives the output noise, the noise current and the output impedance from 10 MHz to 10 GHz. The noise is taken at the ring frequency, where it is white.
4. Two more transients of the ring at the final current, one with 1% of the mirror current added into the vbn diode and one with 1 uA added into the vcasd stack, and a search run at a current within 6% of the final one (or one more run 3% below it), give the ring's frequency and the mean of each bias line over the window. The three sensitivities K_vbp, K_vbn and K_vcas are solved from the three changes, and K from the two currents.
5. The real bias is then built as in the whole-circuit benches: the extracted converter and the DAC schematic, a 10 uA reference with 1 Mohm and 1 pF beside it, vmid through 500 ohm, and vctrl from a source through 1 kohm, with hold low and en high, so the DAC's filter switch is open, as after a search. The code bits come from ideal sources, not from kit buffers. Five stages at their balanced level load the bias lines, with the 8 fF wire estimates of the analog top on vbp and vbn. A dc sweep of the code at 0.6 V picks the band whose vbp is nearest the stage run's vbp, as the calibration picks the band nearest 750 MHz, and a sweep of vctrl from 0.2 to 1.0 V then sets vbp to within 0.2 mV of it. The `.noise` run of the frequency sum goes from 100 Hz to 100 MHz, with every device's sources written out. The bench fails if the filter resistor's noise is missing from the run or zero at 1 MHz.
6. The bench fails if the stage's noise or the bias noise is zero or not a number anywhere in the sweep, if any ngspice run reports an error or runs on KLU (which gives wrong `.noise` results), or if a result file is missing or garbled. The bias run also fails if its device contributions do not add up to its output noise within 1%, if the kit's MOS flicker sources read zero, if the flicker part does not fall by 0.5 to 1.5 decades a decade at the bottom of the sweep, if a sensitivity run moved the ring by less than 0.1%, if the runs do not separate the three lines, or if the bias run's small-signal df/dI differs from K by more than 5%.

## The reference filter

The band DAC's unit gate line does not move with a band step, since the units are switched at their drains, so its noise can be filtered where vbp and vbn, which carry the tuning path, cannot. 50 kohm of rppd (XRF, 0.5 um by 98 um) lies between the reference diode and the line, against 23 pF of cap_cmim on the line, a corner near 140 kHz. A switch across the resistor is closed while en is low, while hold is high and in power-down, so the line charges and follows the search at once, and it opens when done rises. The resistor is sized for the line's dc current, the thin-oxide gate current of the units and dummies, 2.8 nA at ff_hot: the own row filter_step holds the band current's step when the switch opens at most 0.2%, by operating points at 85 C (0.135% at ff_hot and 0.021% at ss_hot in the CI run of c7dda8c). The capacitance is held to 23 pF, under the 35 to 40 pF that the plan asked, because the line charges from 0 V after power-down and 36 pF left no room for the search in the 5 us budget at ss_cold (design note on power-down).

## Results at tt

These figures are from the bench noise in the CI run of c7dda8c (`signoff run signoff/vco.toml` on a clean clone), which gave the same figures as `signoff sim signoff/vco.toml noise --corner tt` on the circuit of commit 604f158, with the ring and the converter extracted and the DAC, buffer and divider schematics; the column before the filter is the bench noise in the CI run of d90a49f. The stage under `.noise` is the schematic with extracted wiring. The ring transients and the stage's `.noise` run do not involve the filter, and they gave the same figures as before it.

| Figure | Printed as | Before the filter | With the filter |
|---|---|---|---|
| rppd noise from 4kTR, converter's resistor (19437 ohm) | rppd_noise_error_pct | +0.001% | +0.001% |
| rppd noise from 4kTR, filter resistor (49906 ohm) | rppd_filter_noise_error_pct | | +0.001% |
| Wiring of a ring output net, to other nets | wire_cap_ff | 14.1 fF | 14.1 fF |
| Wiring between the two nets of a pair | wire_pair_cap_ff | 2.1 fF | 2.1 fF |
| Mirror current | isum_ua | 350.1 uA | 350.1 uA |
| Ring frequency | ring_mhz | 1500.2 MHz | 1500.2 MHz |
| Output frequency | out_mhz | 750.1 MHz | 750.1 MHz |
| Differential swing, peak to peak | swing_diff_mv | 1122 mV | 1122 mV |
| Steepest slope, rising and falling edges | slope_rise_v_per_ns, slope_fall_v_per_ns | 6.85 and 6.87 V/ns | 6.85 and 6.87 V/ns |
| Differential output noise at 1.5 GHz | stage_noise_nv_rthz | 16.4 nV/rtHz | 16.4 nV/rtHz |
| Differential noise current | stage_noise_current_pa_rthz | 4.91 pA/rtHz | 4.91 pA/rtHz |
| Differential output capacitance at 1.5 GHz | stage_cap_diff_ff | 29.1 fF | 29.1 fF |
| Stage term at 1 MHz from 1.5 GHz | pn_ring_1mhz_dbc | -89.5 dBc/Hz | -89.5 dBc/Hz |
| Ring frequency against mirror current (K) | df_di_mhz_per_ua | 3.095 MHz/uA | 3.095 MHz/uA |
| Ring frequency against vbp, vbn and vcas | df_dvbp_mhz_per_mv, df_dvbn_mhz_per_mv, df_dvcas_mhz_per_mv | -2.542, 11.43 and 0.627 MHz/mV | -2.542, 11.43 and 0.627 MHz/mV |
| Band code and control voltage at the 750 MHz current | bias_code, bias_vctrl_v | 11 and 0.593 V | 11 and 0.592 V |
| Bias noise referred to the mirror at 1 MHz | bias_noise_current_pa_rthz | 52.3 pA/rtHz | 43.4 pA/rtHz |
| Flicker share of the bias term at 1 MHz | bias_flicker_share_pct | 54.4% | 71.0% |
| Filter resistor's share of the bias term at 1 MHz | filter_noise_share_pct | | 2.4% |
| Flicker corner of the bias term | flicker_corner_hz | 1.25 MHz | 2.74 MHz |
| Stage term at 1 MHz from 750 MHz | pn_stage_1mhz_dbc | -95.6 dBc/Hz | -95.6 dBc/Hz |
| Bias term at 1 MHz from 750 MHz | pn_bias_1mhz_dbc | -84.9 dBc/Hz | -86.5 dBc/Hz |
| Phase noise at 1 MHz from 750 MHz, sum of both terms | pn_1mhz_dbc | -84.5 dBc/Hz | -86.0 dBc/Hz |

The rms ISF is 0.882 (eta 0.41), and q_max is 32.7 fC. The filter takes the bias term down 1.6 dB, and the sum now meets the stretch row phase_noise (at most -85 dBc/Hz) by 1.0 dB and the own row phase_noise_margin (at most -85.5) by 0.47 dB. The bias term is still 9.1 dB above the stage term, and with its flicker corner at 2.7 MHz it rises toward 30 dB a decade below 1 MHz.

The bench's log names every source above 1% of the bias term at 1 MHz. In the extracted converter the devices are renumbered; they are named here by their schematic names, which a run of the same bench with the converter's schematic and 36 pF on the line (commit 6d49b9f) gave in the same order and within 1 point.

| Device | Before the filter | With the filter | Mostly |
|---|---|---|---|
| DAC reference diode (XMR) | 33.9% | 1.9% | channel white noise |
| DAC filter resistor (XRF) | | 2.4% | thermal noise |
| vbn copy in the converter (XM13) | 26.6% | 38.7% | flicker |
| vbp diode (XM12) | 17.7% | 25.7% | flicker |
| vbn diode (XM14) | 9.5% | 13.8% | flicker |
| vcasd stack and its feed (XMPB, XMPA, XMF, XMK2, XMK1) | 7.5% in the run before the dummies | 11.3% (3.5, 3.2, 1.7, 1.6 and 1.3%) | flicker and white |
| Converter's gate select PMOS (XM8) | under 1.5% | 1.7% | |
| Converter device (XM11) | under 1.5% | 1.3% | |

The reference diode carries 10 uA, and at code 11 the DAC copies it about 21 times into the mirror (16 units of a nominal 13.3 uA), so its noise reached the mirror about 27 dB up in power; the filter takes it and its own resistor to 4.3% together. With 36 pF on the line in place of 23 pF, that run read -86.03 dBc/Hz (reference diode 1.6%, resistor 1.2%), so the smaller capacitor costs about 0.06 dB. At ff_hot, where the row is not judged, the same configuration read -84.54 dBc/Hz with 36 pF (-84.04 on commit 6b0de4d, before the filter), with the vbn copy at 49%.

## Flicker of the mirrors, and what longer loads and tails would cost

71% of the bias term at 1 MHz is now flicker, nearly all of it in the three mirror devices of the converter: the vbn copy (XM13), the vbp diode (XM12) and the vbn diode (XM14), 78% of the bias term together. A device's flicker falls with its gate area, but widening at a fixed length does not lower it here, because the current density and the mirror ratios must stay, and the vbp and vbn diodes share their lengths with the ring's loads (0.3 um) and tails (0.5 um), whose load share and tail ratio follow them across corners. Doubling the length means doubling the loads, the tails and the diodes in width and length together.

This was estimated without a new ring. A `.ac` run of one ring load at ss_hot (85 C, the load's gate at 0.35 V, its drain at 0.6 V) read 12.2 fF at its drain for today's 18 um by 0.3 um and 24.6 fF for 36 um by 0.6 um, so each ring output node gains about 12.4 fF. The stage's differential output capacitance of 29.1 fF (above, at tt) is about 58 fF to ground on each node, so the node's capacitance grows by about 21%. At a fixed current and swing the ring's frequency falls as 1/C, by about 18%: the band top at ss_hot, 1107 MHz in the CI run of d90a49f, would fall to about 915 MHz, below the specification's 1000 MHz and the own row band_top_margin's 1100 MHz, or the ring would need about 21% more current at the band top, some 0.5 mW at tt. The tails' larger drains sit on the cascodes' sources and load the ring far less. In return, the flicker of the three devices falls by 6 dB (a quarter, for four times the area), which would take the bias term from -86.5 to about -89.8 dBc/Hz and the sum to about -89 dBc/Hz. This trade, with a rerun of the frequency plan, is left to a new ring; mirror_copy_area in the pending list is the related item.

## What the estimate leaves out

- Flicker noise of each stage's own devices. A tail's own noise moves its own stage alone, independently of the other four, and the pair's and loads' flicker enter only through the ISF's dc part, which a differential stage keeps small. Neither was simulated.
- The noise of the reference itself and of the control loop. The 10 uA reference is an ideal source beside 1 Mohm, and vctrl is held through 1 kohm, so only those resistors and the DAC's reference diode make noise at the two inputs. The loop filter's and the charge pump's noise depend on the loop around the VCO and are not part of this block. The code bits come from ideal sources.
- Tail noise near twice the ring frequency. It is common mode at the balanced point, so it enters only through the switching of the pairs, which a small-signal run does not model.
- Cyclostationary noise. The stage's noise is taken at the balanced point, which is where a node's ISF peaks, and held for the whole period. The bias term takes the ring's sensitivities from the mean of each line over a period.
- The buffer and the divider. The 6 dB of the divider assumes a noiseless divider, and neither block's own jitter is added.
- The other corners. The rows are at tt only; the bench was run once at ff_hot, with the figures above.
