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
.param code_to={case == 1 ? 16 : (case == 2 ? 8 : (case == 3 ? 24 : -1))}

* step and settled value
* The unit gate line now carries the reference filter's 23 pF, so a kick from a step settles over the
* diode's C/gm, some 0.3 us with the filter switch closed, and a window 120 ns after the step, as this
* bench once read, would itself be unsettled. The settled frequency therefore comes from a second run at
* the target code from its operating point (static=1), read on the same steps.
.param static=0
.param code_from={static ? code_to : (case == 1 ? 15 : 16)}
.param tstep=20n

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
Vhold hold_in 0 {vddd}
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
* hold is high, as through the search, so the converter's gate sits on vmid and the filter switch is closed
.csparam half={vdd/2}
.csparam open={tstep+40n}
.csparam before={tstep-15n}
.csparam stop={code_to < 0 ? -1 : tstep+65n}
.control
save v(fout) v(iref) v(xvco.vcasd)
* the step, and the frequency over 8 periods from the count window's opening, 40 ns after it
tran 10p $&stop
meas tran t_open trig v(fout) val=$&half rise=1 td=$&open targ v(fout) val=$&half rise=9 td=$&open
meas tran t_first trig v(fout) val=$&half rise=1 td=$&open targ v(fout) val=$&half rise=5 td=$&open
meas tran t_before trig v(fout) val=$&half rise=1 td=$&before targ v(fout) val=$&half rise=9 td=$&before
meas tran vcasd_open find v(xvco.vcasd) at=$&open
meas tran iref_open find v(iref) at=$&open
* the settled frequency at the target code
alterparam static=1
reset
tran 10p 55n
meas tran t_settled trig v(fout) val=$&half rise=1 td=30n targ v(fout) val=$&half rise=9 td=30n
meas tran vcasd_end find v(xvco.vcasd) at=30n
meas tran iref_end find v(iref) at=30n
let f_before_mhz = 8 / tran1.t_before / 1e6
let f_open_mhz = 8 / tran1.t_open / 1e6
let f_first_mhz = 4 / tran1.t_first / 1e6
let f_settled_mhz = 8 / t_settled / 1e6
let settle_error_pct = 100 * abs(t_settled / tran1.t_open - 1)
let first_error_pct = 100 * abs(t_settled * 0.5 / tran1.t_first - 1)
print f_before_mhz f_open_mhz f_first_mhz f_settled_mhz settle_error_pct first_error_pct
.endc

.end
