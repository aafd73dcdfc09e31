VCO standby with en held low
.include vco_fixture.sp
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vddd=1.2

* supplies
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}

* mid-scale code at 0.6 V, en never raised, hold high as the logic leaves it while en is low
xs fout en vdd vddd 0 vco_fixture code=16 vctl=0.6 ten=1 hold=1

* The operating point gives the level of every node that only leakage drives (the divider's q,
* the buffer's output node), where a short transient would keep their starting charge.
* standby_ua is the IP's supply pin alone, without the reference current.
.control
op
let amp_pct = 100 * v(xs.xvco.xbuffer.amp) / v(vdd)
let fout_pct = 100 * v(fout) / v(vdd)
let q_v = v(xs.xvco.xdivider.q)
let clk_v = v(xs.xvco.clk)
let standby_ua = i(v.xs.vipin) * 1e6
print amp_pct fout_pct q_v clk_v standby_ua
.endc

.end
