VCO in power-down
.include vco_fixture.sp
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vddd=1.2 hold=1

* supplies
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}

* pd high and en low, as the datasheet's sequence has them; hold as the logic leaves it while en is
* low (high), or low
xs fout en vdd vddd 0 vco_fixture code=16 vctl=0.6 ten=1 hold={hold} pd=1

* The operating point solves the leakage levels directly, where a short transient would keep the
* charge of every node that nothing drives.
.control
op
let pd_current_ua = i(v.xs.vipin) * 1e6
let iref_pin_v = v(xs.iref)
let vbp_v = v(xs.xvco.vbp)
let vbn_v = v(xs.xvco.vbn)
let vcas_v = v(xs.xvco.vcas)
let vcasd_v = v(xs.xvco.vcasd)
let unit_gate_v = v(xs.xvco.xdac.unit_gate)
let converter_gate_v = v(xs.xvco.xv2i.gate)
let enb_v = v(xs.xvco.enb)
let q_v = v(xs.xvco.xdivider.q)
let fout_v = v(fout)
print pd_current_ua iref_pin_v vbp_v vbn_v vcas_v vcasd_v unit_gate_v converter_gate_v enb_v q_v fout_v
.endc

.end
