VCO band ends
.include vco_fixture.sp
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vddd=1.2 iref=10u

* supplies
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}

* lowest band at 0.2 V and highest band at 1.0 V, each enabled from standby
* Both keep the enable start, because a ring with its skew pairs wired uncrossed latched when started with
* en high, and the band ends must give their figures for any ring. Each end is read 80 ns after enable,
* once the bias has recovered, and 95 ns leaves room for one period of the lowest band at ss_cold.
xlow fout_low en_low vdd vddd 0 vco_fixture code=0 vctl=0.2 iref={iref}
xhigh fout_high en_high vdd vddd 0 vco_fixture code=31 vctl=1.0 iref={iref}

.control
set wr_singlescale
set wr_vecnames
save v(fout_low) v(fout_high) v(vdd) v(xlow.vctrl) v(xhigh.vctrl)

* stop once both outputs have risen twice after the window opens at 80.2 ns
* The one period read needs no more. The run pauses every nanosecond from 83 ns to count the edges so far.
stop when time > 83n
tran 10p 95n
let level = v(vdd)[0] / 2
let checks = 0
while checks < 13
  let count = length(time)
  let late = time[0,count-2] gt 80.2n
  let low_high = v(fout_low) gt level
  let high_high = v(fout_high) gt level
  let low_rises = low_high[1,count-1] * (1 - low_high[0,count-2]) * late
  let high_rises = high_high[1,count-1] * (1 - high_high[0,count-2]) * late
  let now = time[count-1]
  if mean(low_rises) * length(low_rises) >= 2 & mean(high_rises) * length(high_rises) >= 2
    break
  end
  if now > 94.9n
    break
  end
  let next = now + 1n
  delete all
  stop when time > $&next
  resume
  let checks = checks + 1
end
wrdata waves.txt v(fout_low) v(fout_high) v(vdd) v(xlow.vctrl) v(xhigh.vctrl)
.endc
.end
