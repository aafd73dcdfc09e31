Design review of the plan
=========================

The plan was read against the specification before any circuit was drawn. The findings R1 to R12 are
estimates from the kit's model and Liberty files, and the plan was changed as the table says. Each finding
names the test or run that covers it. A second reading of the plan added C1 and C2, which were then run on
the circuit. The first whole circuit was then rerun and read (V1 to V7), the changed plan was read once more
(W1 to W5), and the rework of the bias and stage topology was read by one reviewer given only the
specification and the changed plan (N1 to N4). The built specification was then rerun on a clean clone and
with corners, reference currents and wiring that no bench in CI used (X1 to X8), and the plan beyond the
specification was read by hand (B1 to B7). Findings of B that concern parts not built yet are covered by rows
of the pending list, named below, until those parts exist. A reading of the margin work and the bias term
(Y1 to Y7) led to the power-down input, the defined standby state and the reference filter of the band DAC.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The exponent alpha of frequency against current sets the band step and the converter's share.
       Between 0.5 and 0.9, a step sized for one end gives 4.45% at ff_cold (bound 3.9%) or a top band of
       915 MHz at the other.
     - serious
     - alpha is measured on the ring first, and I_lsb is at most 0.033 I0/alpha, with the converter sized
       from alpha at the slowest corner.
     - Stage alpha at tt, ss_cold and ff_cold in the frequency plan; bands prints the step; cal_accuracy at
       ff_cold; band_high at ss_cold.
   * - R2
     - ss_cold, not ss_hot, is the slowest corner, because the load swing is largest when cold. A plan sized at
       ss_hot reaches only 0.88 to 0.98 GHz there, and vbp near 0.46 V puts the converter in triode above
       about 0.8 V of control.
     - serious
     - Frequency budgets are held at both slow corners, and triode compression is counted.
     - band_ends and calibration at ss_cold.
   * - R3
     - The mirror chain alone gives about 2.5% frequency sigma at ss_hot, so half of all 40-sample sets miss
       6%. The kit's 2 nm sigma of L is 1.5% of current at 0.13 um and width does not average it.
     - serious
     - Bias mirrors at L of 0.5 um or more and W L of 15 um2 or more (20 um2 for the vbn diode). One
       exception stands: the PMOS copy into the vbn diode is 4.65 um2, because it carries only 0.26 of
       the diode current and a larger copy at the same L would cost about 0.3 mW (listed as
       mirror_copy_area).
     - A 40-sample DC run of the tail current in the frequency plan (1.38% sigma at ss_hot); mismatch_freq
       (2.02% worst of 40 samples in the CI run).
   * - R4
     - Biased dummy buffer inputs on four stages add 0.48 mW and break the 3 mW limit.
     - serious
     - No dummies; stage 4 alone drives the buffer.
     - power at tt.
   * - R5
     - A clock gate on fout fails its minimum pulse width at 1.33 GHz in the slow Liberty.
     - serious
     - No gate on fout. The divide-by-two flop is held in reset while idle, and gating acts on fout/2.
     - logic_setup and logic_hold after routing at 1.5 GHz fout (0.115 and 0.124 ns), and logic_route, whose
       violations count the flow's pulse-width checks (0.066 ns of slack on the divider flop's clock pin).
   * - R6
     - Pulling vbn to vss while disabled made enable wait for I_b to recharge 1.6 pF, and short tails give
       1.2 %/% of pushing.
     - serious
     - vbp and vbn stay biased while disabled; a series switch above each tail stops the ring; tails at L
       0.5 um.
     - startup at ss_cold, code 0, 0.2 V; pushing at tt.
   * - R7
     - The sixth window counted k+1 only, so with every bit rejected code 0 was never counted and code 1
       could win with a 4.2% error.
     - moderate
     - The counts of the last kept and last rejected trial are stored, and the sixth window counts whichever
       of k and k+1 has none.
     - Logic bench case with f(0) just under 750 MHz; cal_accuracy at ff_cold.
   * - R8
     - At ss_cold and 1.08 V neither minimum-length device of the hold gate conducts at 0.6 V.
     - moderate
     - A long, wide PMOS in the gate, below 2 kohm at ss_cold, and a first wait of 150 ns.
     - calibration at ss_cold. Since C1 the converter's gate sits on vmid during the search, so the gate's
       own select switch is what must pass 0.6 V, and vctrl at the first window is printed for the record.
   * - R9
     - Benches that start vctrl on a discharged 10 pF through 1 kohm read 4.5% low at code 30.
     - moderate
     - The 10 pF stands only in the calibration bench; elsewhere vctrl is driven through 1 kohm from its
       operating point.
     - bands, band_ends and startup write vctrl over their windows.
   * - R10
     - The uncrossed-skew fault can still oscillate in a slower mode and start within a few ns.
     - moderate
     - The fault is aimed at the band top, first band_high and now band_top_margin, the same figure held to
       1.10 GHz at the two slow corners, which its fault run needs alone.
     - The fault skew_uncrossed, caught with band_top_margin at 229.9 MHz at ss_hot in the CI run of 434a1a8.
   * - R11
     - The fold order 0, 4, 1, 3, 2 does not give equal output wire lengths.
     - moderate
     - Claim dropped; wire loads are estimated node by node and extracted output capacitances compared.
     - Extracted vco_ring; the extracted output capacitances are compared in the frequency plan.
   * - R12
     - A bands run that settles a loop capacitor takes 1.7 CPU-minutes, so CI needs 54 minutes on 8 cores.
     - moderate
     - Points start from their operating point and measure 8 periods after 5 ns, in 40 to 45 ns of
       simulated time so that the lowest band still gives 8 periods.
     - The whole sign-off run, with each bench's time recorded.
   * - C1
     - With a 1 nF loop filter on vctrl the 500 ohm vmid source alone gives 0.5 us, so control is 0.19 to
       0.30 V in the first window and the search can end 6% high.
     - serious
     - While hold is high the converter's gate is switched to vmid and away from vctrl, and the precharge
       of vctrl goes through 20 kohm, so that a discharged filter pulls vmid down by 15 mV at most.
     - The own row cal_loop_filter, calibration at tt with 1 nF discharged.
   * - C2
     - The pushing bench stepped vdd alone, while en and the code come from vddd, hiding the tail switches'
       share of pushing.
     - moderate
     - vddd steps together with vdd in the pushing bench, with code and control held.
     - pushing at tt.
   * - V1
     - At ff, 1.32 V, 85 C the lowest band at 0.2 V ran at 579.7 MHz against at most 500 MHz, and
       calibration landed on band 0 with no band below it. 750 MHz needed 265 uA of mirror current there.
     - serious
     - ff_hot is a fifth sign-off corner. The cascodes in place of the tail switches slow the ff corners at
       low current, so 750 MHz needs 374 uA at ff_hot, and I_b is 66.7 uA.
     - band_ends and calibration at ff_hot.
   * - V2
     - The band top missed at ss_hot and ss_cold (907.9 and 913.5 MHz), because vbp fell to 0.12 to
       0.15 V at the band-top current and the DAC and converter left saturation.
     - serious
     - Loads and vbp diode at half the density (L 0.3 um, 6 um fingers), I_lsb and the converter resized.
       The attempts are in the design note on the band top.
     - band_high at ss_hot and ss_cold.
   * - V3
     - Supply pushing was 0.77 %/% at tt, because the tail drains and the DAC and converter drains followed
       vdd.
     - serious
     - Cascodes in place of the tail switches and one shared DAC cascode, gate vcasd from a stack fed by
       the reference (design note on supply pushing).
     - pushing at tt.
   * - V4
     - The DAC gate node settled with a time constant near 50 ns after a code change, so a trial was
       counted up to 5% from its settled frequency.
     - moderate
     - The shared DAC cascode halves the drain step of a switched unit (design note on slow settling after a
       band change).
     - The own row trial_settling, code 15 to 16, at tt and ss_cold.
   * - V5
     - The characterisation scripts read a start file from a folder that no project file made, and kept a
       second corner table.
     - moderate
     - One runner writes its own start file in each run folder and reads the corners from the limits file.
     - ``make plan`` on a clean clone.
   * - V6
     - CI took 120 CPU-minutes with four corners, with the longest run last.
     - moderate
     - The bands runs measure 4 periods in 34 ns at a 20 ps step (checked at ss_cold against 10 ps: within
       0.6%), band_ends measures 4 periods, and the drawn blocks are simulated with their fingers joined,
       which runs 3.6 times faster than finger by finger (design note on the drawn ring). The calibration
       bench is listed first in the configuration.
     - The CPU-minutes of the whole CI run.
   * - V7
     - A discharged 1 nF loop filter reaches only about 6% of vmid by the time hold falls.
     - minor
     - Stated in the datasheet.
     - The own row cal_loop_filter.
   * - W1
     - With five corners the converter must add G(1.0 V, slow) - G(0.6 V, ff_hot) of at least 156 uA,
       saturated at the band-top current.
     - serious
     - The cascodes lowered the corner spread of the current for 750 MHz from 2.1 to 1.65, which narrows
       the span; the converter is 6.8 um by 1 um, and its figures are in the frequency plan.
     - band_high at ss_hot and ss_cold, calibration at ff_hot.
   * - W4
     - One power law of f against I misses by about 2.6% at the span's ends.
     - serious
     - The model's law is a table in log-log through eight ring runs that bracket the span, interpolated
       linearly. The runs sit on the converter and DAC blocks, so that the law maps the model's current,
       fitted on operating points, to the frequency of the ring that those blocks bias.
     - model_agreement at every corner.
   * - W5
     - The planned model fault stops the ring at most points, and a crash is no catch.
     - serious
     - The planted fault band_bus_order crosses the two top band bits at the DAC in the analog top, which
       the block fits do not read. It moved model.f_error_pct from 1.9% to 40.6% at tt in a run on a patched
       copy. The model bench reruns a point that gives too few periods for longer, so a far-off circuit still
       gives its figure. The own row band_order, the band current's rise at every code step at the analog top
       by operating point, now catches the same slip directly and in a fraction of the model bench's time.
     - model_agreement at every corner, and the fault band_bus_order, aimed at band_order (-15.16 LSB at
       ss_cold in the CI run of 434a1a8).
   * - N1
     - At ss, -20 C, code 31 and 1.0 V the converter sized at 5.6 um by 1 um sits in triode under vbp of
       0.34 V, and the top band lands between 880 and 960 MHz.
     - serious
     - I_lsb raised and the converter widened, after the whole circuit gave 922 MHz at ss_hot.
     - band_high at ss_hot and ss_cold.
   * - N2
     - Supply current is a fixed multiple of the vbp diode current, about 5 times it, so 750 MHz at tt
       costs 3.0 to 3.15 mW.
     - serious
     - The calibration run at tt gave 3.05 mW on the schematic and 3.70 mW on the first layout. The bias
       branch and the stage were scaled to three quarters, the ring layout was compacted (design note on the
       drawn ring), and the cascode stack's feed was halved.
     - power at tt.
   * - N3
     - With en already high while the supply and reference come up, the DAC unit gates (about 9 pF) charge
       from 10 uA for 0.25 to 0.4 us before the ring can start.
     - moderate
     - None needed. With the supplies and the reference ramped over 100 ns and en raised as they reach
       their level, fout is within 0.17% of its final value 0.25 us after en at tt, ss_cold and ff_hot. Since
       the DAC's dummies (X4) it is within 0.46% at 0.25 us and 0.02% at 0.5 us. The logic's reset is en,
       so the datasheet asks for en low while the supplies come up, and for 0.5 us more after them.
     - make power-up (doc/power_up.md), outside CI.
   * - N4
     - With en low both ring outputs sit at vdd, so the buffer's output node has no defined level and the
       restoring inverters can draw crowbar current.
     - minor
     - A 1 um NMOS on enb pulls the buffer's output node to vss while en is low (design note on the buffer
       output in standby).
     - The own row standby_level at every corner.
   * - X1
     - A clean-clone CI run failed. Two fault builds started KLayout in the same second, and the kit's PCell
       library writes its preprocessed modules to the temporary folder under fixed names and deletes them, so
       one build lost its devices.
     - serious
     - Every KLayout run of layout/layout.mk, the drawing and the pictures, gets a temporary folder of its own.
     - tests/test_layout_parallel.py draws both blocks with make -j 2, three times over, and compares the
       gate counts. The faults group of the CI run of d90a49f, which caught all four faults.
   * - X2
     - The band top at ss_hot kept 8.3%, and with 20% more ring wiring and iref at 9 uA it fell to 980 MHz.
       The blocks still to be drawn will take more.
     - serious
     - Read on the running ring (X5), the band top is 1107 MHz at ss_hot and 1161 MHz at ss_cold, and
       1071 and 1127 MHz with iref at 9 uA. No circuit change was made, so the margin at ss_hot is 0.7%.
     - The own rows band_top_margin (at least 1.10 GHz at ss_hot and ss_cold) and band_high_low_reference
       (at least 1.0 GHz with iref at 9 uA).
   * - X3
     - The mismatch bench started every sample with en high and 0.3 V forced on ringp, so a sample whose
       offsets would hold the stopped ring still was started anyway.
     - moderate
     - Each sample and its nominal run start from standby on the rising edge of en, and both frequencies
       are read over the same 6 periods from 8 ns after enable.
     - mismatch_start and mismatch_freq (40 of 40 started, worst 1.91% in the CI run of d90a49f).
   * - X4
     - After the search's step from 16 to 8 the output was 2.6% low over the first periods of the count
       window, because the kicks of the switched units on their shared gate line did not cancel.
     - moderate
     - Every unit has a complementary dummy on the gate line whose drain follows the inverse of its bit, so
       the charge of a step cancels (design note on slow settling after a band change). The helper device of
       B2 was not taken.
     - The own row trial_settling on the steps 15 to 16, 16 to 8 and 16 to 24 at tt and ss_cold (0.042% and
       0.082% in the CI run of d90a49f), and scripts/trial_settling.py on that run's calibration waveforms
       (every trial within 0.21%).
   * - X5
     - band_ends measured each end during the bias recovery after enable, up to 3.5% below the running ring.
     - minor
     - Both ends are still enabled from standby, because the ring of the planted fault skew_uncrossed latched
       when started with en high, and are read 80 ns after enable (design note on the frequency after
       enable).
     - band_low and band_high, and the fault skew_uncrossed.
   * - X6
     - The phase-noise estimate left out the bias lines and flicker noise.
     - moderate
     - The bias term is added: the real bias under ``.noise``, flicker included, through the ring's measured
       sensitivities to vbp, vbn and vcas. It is 11 dB above the stage term, and the sum misses the stretch
       row by about 0.5 dB (listed as phase_noise_estimate).
     - phase_noise, which prints the stage term, the bias term and their sum.
   * - X6a
     - Checked whether the stage term itself is right, by a transient with seeded noise sources.
     - checked, sound
     - None.
     - The cross-check was run outside the project.
   * - X7
     - At fs, 1.32 V and -20 C a calibration run drew 3.35 mW, and the specification holds power at tt only.
     - minor
     - The datasheet gives the analog power at 750 MHz at every sign-off corner from the calibration runs,
       and says that the specification's limit is at tt.
     - The calibration runs of the whole CI run, and one calibration run at that crossing.
   * - X8
     - The documents left the reference's 1 Mohm and 1 pF unplaced. From iref to vss, the model read over 3%
       fast (run outside CI).
     - minor
     - Placed across the source, from vdd to iref.
     - model_agreement, run with that placement.
   * - B1
     - A recalibration on a 1 nF filter left at 1.0 V would search with the converter at about 0.9 V.
     - checked, wrong for the circuit
     - None. The converter's gate sits on vmid while hold is high, and hold is an output, so a loop can stop
       its charge pump during a search.
     - cal_loop_filter.
   * - B2
     - A helper device on the unit gate line would lift the iref pin by a gate-source drop and move I_b and the
       units by 5 to 12%, close a loop that needs a stability row, and cost 0.1 to 0.17 mW.
     - serious
     - Not taken. Switching whose charge cancels was used instead (X4), which leaves the DC band currents
       within 0.004% and adds 34 uW at tt.
     - trial_settling, band_ends at every corner.
   * - B3
     - The macro placed five blocks and forgot the quadrature latches, had no configuration of its own, and the
       model fault patched a schematic that no bench simulates once the top is drawn.
     - serious
     - The latch pair is a drawn block, the macro gets a kind analog configuration, and the model fault patches
       the strap script and the schematic together.
     - Not built yet (pending macro_vco and mode_quadrature).
   * - B4
     - Three new leaf configurations, a calibration-length run with iq_en high and quadrature rows at five
       corners add about 23 CPU-minutes, over 180.
     - serious
     - The quadrature rows and the power with iq_en high come from one short manual-band run a corner, and
       one extracted calibration run is timed before the benches switch over.
     - Not built yet (pending mode_quadrature and layout_vco_dac); ci_time records the whole run.
   * - B5
     - The I and Q edges differ by the two buffers' delay difference, and with iq_en low a gated-off buffer
       leaves its output at a level set by leakage, where a transparent latch would oscillate.
     - serious
     - The second buffer drives a copy of the divider's clock input, its output is forced low and the latch
       clocks are gated with iq_en, and the quadrature error gets a short mismatch run.
     - Not built yet (pending mode_quadrature).
   * - B6
     - Releasing manual during what would have been a search leaves no search running.
     - minor
     - The falling edge of manual counts as a recalibration request.
     - Not built yet (pending mode_manual_band).
   * - B7
     - The latch clock at the ss_hot band top is near 2.2 GHz, a 0.23 ns half period.
     - minor
     - TSPC or current-mode latches, tested at the band top.
     - Not built yet (pending mode_quadrature).
   * - Y1
     - Power-down as first planned left the converter's gate on vmid with hold high, so with vbp at vdd the
       converter sank about 150 uA at ff_hot, and an opened reference path left the chip's 10 uA nowhere to go.
     - serious
     - In power-down the converter's path is opened below its device (XM36) and its gate pulled to vss
       (XM37) whatever hold is, the precharge gate is off, enb is forced high, vbp goes to vdd, vbn and vcasd
       to vss, the iref pin is steered to vss and the unit gate line follows it, q is held and the filter
       switch is closed. Building it found a further 245 uA in the ring's start device, which now takes
       start = en nor pd (design note on power-down).
     - pd_current by operating point at every corner, hold high and low; the planted fault pd_converter_on
       (the converter left out of power-down, drawn and extracted) is caught by pd_current.
   * - Y2
     - The precharge path loads vmid through 20 kohm, so a 1 nF filter at 0 V or 1.0 V moves vmid by -15 or
       +10 mV for the whole search, up to 1.5 points of the calibration margin.
     - moderate
     - Not built yet: it concerns the recalibration of the modes.
     - Pending mode_manual_band; cal_loop_filter holds the discharged 1 nF case at tt meanwhile.
   * - Y3
     - A quadrature output from two copies of the buffer would be three to five times the 3 degree budget.
     - serious
     - Not built yet.
     - Pending mode_quadrature.
   * - Y4
     - A band_manual synchronised bit by bit can put code 31 or 0 on the DAC for one reference period.
     - serious
     - Not built yet.
     - Pending mode_manual_band.
   * - Y5
     - While en was low the divider's q was driven by nothing and sat at 0.68 to 1.09 V, so fout was high in
       standby where the model says low.
     - moderate
     - XM10 in the divider holds q low while enb is high.
     - The standby bench reads fout and q by operating point at every corner; own row standby_fout.
   * - Y6
     - The DAC's reference diode gave a third of the bias term, and the stretch row phase_noise read -84.5
       dBc/Hz against -85.
     - serious
     - 50 kohm of rppd between the reference diode and the unit gate line, 23 pF of cap_cmim on the line and a
       switch across the resistor, closed while en is low, while hold is high and in power-down. The
       capacitance is under the 35 to 40 pF asked, for the exit from power-down (Y7).
     - phase_noise and the own row phase_noise_margin at tt; the noise bench fails unless the filter resistor
       makes its 4kTR noise in .noise and shows in the bias run; own row filter_step at ss_hot and ff_hot.
   * - Y7
     - Power-down to calibrated within 3 us against the filter of Y6.
     - moderate
     - The budget is 5 us: en rises 2.5 us after pd falls and done follows 1.27 to 1.50 us later. With 36 pF
       the line took 4.2 us to settle at ss_cold, so the filter has 23 pF.
     - pd_exit at tt, ss_cold and ff_hot; the datasheet's time from pd falling to done.

Not taken: counting over 32 reference periods to halve the count error, because the specification fixes 16
periods and a target count of 60.
