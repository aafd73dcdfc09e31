Design review of the plan
=========================

The plan was read against the specification before any circuit was drawn. The findings R1 to R12 are
estimates from the kit's model and Liberty files, and the plan was changed as the table says. Each finding
names the test or run that covers it. A second reading of the plan added C1 and C2, which were then run on
the circuit.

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
     - logic_setup and logic_hold with the flow's pulse-width checks (pending).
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
     - The fault is aimed at band_high.
     - The planted fault (pending).
   * - R11
     - The fold order 0, 4, 1, 3, 2 does not give equal output wire lengths.
     - moderate
     - Claim dropped; wire loads are estimated node by node and extracted output capacitances compared.
     - Extracted vco_ring (pending).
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

Not taken: counting over 32 reference periods to halve the count error, because the specification fixes 16
periods and a target count of 60.
