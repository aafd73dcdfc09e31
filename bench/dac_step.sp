VCO frequency after a band step
.include ../circuit/vco.sp
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vddd=1.2

* step under test
* Case 1 steps 15 to 16, which switches every unit, and cases 2 and 3 are the search's second trials,
* 16 to 8 and 16 to 24, which switch 8 units' worth net. Any other case gives no stop time, so the run fails.
.param case=1
.param code_from={case == 1 ? 15 : 16}
.param code_to={case == 1 ? 16 : (case == 2 ? 8 : (case == 3 ? 24 : -1))}

* step and settled window
* Take the settled frequency 120 ns after the step, not 320 ns, to halve the run. The unit-gate line settles
* with a time constant of 55 to 60 ns, so this reads the error up to half low, by at most 0.04 points with
* the dummies in place. A DAC without them would need the 320 ns again.
.param tstep=20n settle=120n
.param tstop={code_to < 0 ? -1 : tstep+settle+20n}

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

* split both codes into bits
.param from0={floor(code_from/1)-2*floor(code_from/2)} to0={floor(code_to/1)-2*floor(code_to/2)}
.param from1={floor(code_from/2)-2*floor(code_from/4)} to1={floor(code_to/2)-2*floor(code_to/4)}
.param from2={floor(code_from/4)-2*floor(code_from/8)} to2={floor(code_to/4)-2*floor(code_to/8)}
.param from3={floor(code_from/8)-2*floor(code_from/16)} to3={floor(code_to/8)-2*floor(code_to/16)}
.param from4={floor(code_from/16)-2*floor(code_from/32)} to4={floor(code_to/16)-2*floor(code_to/32)}

* code step at tstep through kit buffers
Vb0 b0_in 0 pwl(0 {from0*vddd} {tstep} {from0*vddd} {tstep+50p} {to0*vddd})
Vb1 b1_in 0 pwl(0 {from1*vddd} {tstep} {from1*vddd} {tstep+50p} {to1*vddd})
Vb2 b2_in 0 pwl(0 {from2*vddd} {tstep} {from2*vddd} {tstep+50p} {to2*vddd})
Vb3 b3_in 0 pwl(0 {from3*vddd} {tstep} {from3*vddd} {tstep+50p} {to3*vddd})
Vb4 b4_in 0 pwl(0 {from4*vddd} {tstep} {from4*vddd} {tstep+50p} {to4*vddd})
Ven en_in 0 {vddd}
Vhold hold_in 0 0
Vpd pd_in 0 0
Xbuf0 b0 b0_in vddd 0 sg13g2_buf_1
Xbuf1 b1 b1_in vddd 0 sg13g2_buf_1
Xbuf2 b2 b2_in vddd 0 sg13g2_buf_1
Xbuf3 b3 b3_in vddd 0 sg13g2_buf_1
Xbuf4 b4 b4_in vddd 0 sg13g2_buf_1
Xbufen en en_in vddd 0 sg13g2_buf_2
Xbufhold hold hold_in vddd 0 sg13g2_buf_1
Xbufpd pd pd_in vddd 0 sg13g2_buf_1

* device under test and its load
Xvco vctrl vmid iref en hold pd b0 b1 b2 b3 b4 fout vdd 0 vco
Cload fout 0 20f
Xload fout_next fout vddd 0 sg13g2_inv_1

* running start
* Start with en high and kick the ring from its operating point, because at enable the cascode line dips and
* recovers over about 80 ns, which would still move the window after an early step.
.ic v(xvco.ringp)=0.3

.option method=gear reltol=1e-4
.save v(fout) v(iref) v(xvco.vcasd)
.tran 10p {tstop}

* frequency over 8 periods from the count window's opening, 40 ns after the step, and at settle after it
.meas tran t_open trig v(fout) val={vdd/2} rise=1 td={tstep+40n} targ v(fout) val={vdd/2} rise=9 td={tstep+40n}
.meas tran t_first trig v(fout) val={vdd/2} rise=1 td={tstep+40n} targ v(fout) val={vdd/2} rise=5 td={tstep+40n}
.meas tran t_settled trig v(fout) val={vdd/2} rise=1 td={tstep+settle} targ v(fout) val={vdd/2} rise=9 td={tstep+settle}
.meas tran t_before trig v(fout) val={vdd/2} rise=1 td={tstep-15n} targ v(fout) val={vdd/2} rise=9 td={tstep-15n}
.meas tran f_before_mhz param='8/t_before/1e6'
.meas tran f_open_mhz param='8/t_open/1e6'
.meas tran f_first_mhz param='4/t_first/1e6'
.meas tran f_settled_mhz param='8/t_settled/1e6'
.meas tran settle_error_pct param='100*abs(t_settled/t_open-1)'
.meas tran first_error_pct param='100*abs(t_settled*0.5/t_first-1)'
.meas tran vcasd_open find v(xvco.vcasd) at={tstep+40n}
.meas tran vcasd_end find v(xvco.vcasd) at={tstep+settle+10n}
.meas tran iref_open find v(iref) at={tstep+40n}
.meas tran iref_end find v(iref) at={tstep+settle+10n}

.end
