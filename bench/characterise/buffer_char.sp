* Buffer characterisation
.include ../../circuit/vco_buffer.sp
.include ../../circuit/vco_divider.sp

.param tsettle={max(3n, 8/freq)}
.param twindow={16/freq}
.param common={vsupply-swing/2}

* supplies
Vdd vdd 0 {vsupply}
Vdiv vdiv 0 {vsupply}
Vload vload 0 {vsupply}
Vac vac 0 {vsupply}

* vbn from a copy of the converter's diode at the ring's isum current
Ibias 0 vbn {ibias}
XMD vbn vbn 0 0 sg13_lv_nmos w=40u l=0.5u ng=8 ad=6.8p pd=42.72u as=8.5p ps=53.4u

* ring output, each side falling from vdd by swing
Vsrcp srcp 0 SIN({common} {swing/2} {freq} 0 0 0)
Vsrcn srcn 0 SIN({common} {swing/2} {freq} 0 0 180)
Rsrcp srcp inp 2k
Rsrcn srcn inn 2k

* buffer into divider and its bench load
Xdut inp inn clk vbn 0 vdd 0 vco_buffer
Xdivider clk divout 0 vdiv 0 vco_divider
Cload divout 0 20f
Xload next divout vload 0 sg13g2_inv_1

* copy at the balanced point for input capacitance
Vacp acp 0 DC {common} AC 1
Vacn acn 0 DC {common}
Xac acp acn acout vbn 0 vac 0 vco_buffer
Cac acout 0 8f

.option method=gear reltol=1e-4
.save v(clk) v(divout) i(Vdd) i(Vacp)
.tran 1p {tsettle+twindow+4/freq}

* edge times at both rails
.meas tran high_first WHEN v(clk)={0.9*vsupply} RISE=1 TD={tsettle}
.meas tran high_last WHEN v(clk)={0.9*vsupply} RISE=17 TD={tsettle}
.meas tran low_first WHEN v(clk)={0.1*vsupply} FALL=1 TD={tsettle}
.meas tran low_last WHEN v(clk)={0.1*vsupply} FALL=17 TD={tsettle}
.meas tran divided_first WHEN v(divout)={vsupply/2} RISE=1 TD={tsettle}
.meas tran divided_last WHEN v(divout)={vsupply/2} RISE=9 TD={tsettle}
.meas tran supply_current AVG i(Vdd) FROM={tsettle} TO={tsettle+twindow}

* input capacitance from the admittance
.control
ac lin 1 1.5g 1.5g
let input_capacitance = abs(imag(i(Vacp)))/(2*pi*1.5e9)
echo "input_capacitance = $&input_capacitance"
.endc
