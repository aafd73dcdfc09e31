VCO frequency after the largest band step
.include ../circuit/vco.sp
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vddd=1.2

* supplies
Vsupply vdd 0 {vdd}
Vlogic vddd 0 {vddd}

* bias block stand-ins
Iref vdd iref 10u
Rref vdd iref 1meg
Cref vdd iref 1p
Vmid vmid_source 0 0.6
Rmid vmid_source vmid 500
Vctrl vctrl_source 0 0.6
Rctrl vctrl_source vctrl 1k

* code 15 to 16 at tstep through kit buffers
.param tstep=60n
Vlow low_in 0 pwl(0 {vddd} {tstep} {vddd} {tstep+50p} 0)
Vhigh high_in 0 pwl(0 0 {tstep} 0 {tstep+50p} {vddd})
Ven en_in 0 pwl(0 0 0.2n 0 0.25n {vddd})
Vhold hold_in 0 0
Xbuf0 b0 low_in vddd 0 sg13g2_buf_1
Xbuf1 b1 low_in vddd 0 sg13g2_buf_1
Xbuf2 b2 low_in vddd 0 sg13g2_buf_1
Xbuf3 b3 low_in vddd 0 sg13g2_buf_1
Xbuf4 b4 high_in vddd 0 sg13g2_buf_1
Xbufen en en_in vddd 0 sg13g2_buf_2
Xbufhold hold hold_in vddd 0 sg13g2_buf_1

* device under test and its load
Xvco vctrl vmid iref en hold b0 b1 b2 b3 b4 fout vdd 0 vco
Cload fout 0 20f
Xload fout_next fout vddd 0 sg13g2_inv_1

.option method=gear reltol=1e-4
.tran 10p {tstep+340n}

* frequency over 8 periods from the count window's opening, 40 ns after the step, and 320 ns after it
.meas tran t_open trig v(fout) val={vdd/2} rise=1 td={tstep+40n} targ v(fout) val={vdd/2} rise=9 td={tstep+40n}
.meas tran t_settled trig v(fout) val={vdd/2} rise=1 td={tstep+320n} targ v(fout) val={vdd/2} rise=9 td={tstep+320n}
.meas tran t_before trig v(fout) val={vdd/2} rise=1 td={tstep-20n} targ v(fout) val={vdd/2} rise=9 td={tstep-20n}
.meas tran f_before_mhz param='8/t_before/1e6'
.meas tran f_open_mhz param='8/t_open/1e6'
.meas tran f_settled_mhz param='8/t_settled/1e6'
.meas tran settle_error_pct param='100*abs(t_settled/t_open-1)'
.meas tran vcasd_open find v(xvco.vcasd) at={tstep+40n}
.meas tran vcasd_end find v(xvco.vcasd) at={tstep+330n}
.meas tran iref_open find v(iref) at={tstep+40n}
.meas tran iref_end find v(iref) at={tstep+330n}

.end
