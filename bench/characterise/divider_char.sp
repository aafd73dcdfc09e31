* Divider characterisation
.include ../../circuit/vco_divider.sp

.param tramp=1n
.param tedge={min(50p, 0.15/freq)}
.param tsettle={max(5n, 8/freq)}
.param twindow={16/freq}

* supplies, divider powered up from zero
Vdd vdd 0 PWL(0 0 {tramp} {vsupply})
Vddd vddd 0 {vsupply}
Vload vload 0 {vsupply}

* clock through a kit inverter
Vclk clkin 0 PULSE(0 {vsupply} 0.2n {tedge} {tedge} {0.5/freq-tedge} {1/freq})
Xdrive clk clkin vddd 0 sg13g2_inv_2

* divider on its bench load
Xdut clk out 0 vdd 0 vco_divider
Cload out 0 20f
Xload next out vload 0 sg13g2_inv_1

.option method=gear reltol=1e-4
.tran 2p {tsettle+twindow+4/freq} 0 {max(2p, 0.002/freq)}

* edge times and supply current
.meas tran out_rise_first WHEN v(out)={vsupply/2} RISE=1 TD={tsettle}
.meas tran out_rise_last WHEN v(out)={vsupply/2} RISE=9 TD={tsettle}
.meas tran out_fall_first WHEN v(out)={vsupply/2} FALL=1 TD={tsettle}
.meas tran clk_rise_first WHEN v(clk)={vsupply/2} RISE=1 TD={tsettle}
.meas tran clk_rise_ninth WHEN v(clk)={vsupply/2} RISE=9 TD={tsettle}
.meas tran supply_current AVG i(Vdd) FROM={tsettle} TO={tsettle+twindow}
.meas tran out_min MIN v(out) FROM={tsettle} TO={tsettle+twindow}
.meas tran out_max MAX v(out) FROM={tsettle} TO={tsettle+twindow}
