VCO adjacent bands
.include vco_fixture.sp
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vddd=1.2 code=15

* supplies
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}

* top of band code and bottom of band code+1
xtop fout_top en_top vdd vddd 0 vco_fixture code={code} vctl=1.0 running=1
xbottom fout_bottom en_bottom vdd vddd 0 vco_fixture code={code+1} vctl=0.2 running=1
.ic v(xtop.xvco.ringp)=0.3 v(xbottom.xvco.ringp)=0.3

.control
set wr_singlescale
set wr_vecnames
save v(fout_top) v(fout_bottom) v(vdd) v(xtop.vctrl) v(xbottom.vctrl)

* stop once both outputs have risen three times after 5.2 ns
* The two periods read from 5.2 ns need no more, and a high band is through them long before 22 ns. The run
* pauses every nanosecond from 7 ns to count the rising edges so far.
stop when time > 7n
tran 20p 22n
let level = v(vdd)[0] / 2
let checks = 0
while checks < 16
  let count = length(time)
  let late = time[0,count-2] gt 5.2n
  let top_high = v(fout_top) gt level
  let bottom_high = v(fout_bottom) gt level
  let top_rises = top_high[1,count-1] * (1 - top_high[0,count-2]) * late
  let bottom_rises = bottom_high[1,count-1] * (1 - bottom_high[0,count-2]) * late
  let now = time[count-1]
  if mean(top_rises) * length(top_rises) >= 3 & mean(bottom_rises) * length(bottom_rises) >= 3
    break
  end
  if now > 21.9n
    break
  end
  let next = now + 1n
  delete all
  stop when time > $&next
  resume
  let checks = checks + 1
end
wrdata waves.txt v(fout_top) v(fout_bottom) v(vdd) v(xtop.vctrl) v(xbottom.vctrl)
.endc
.end
