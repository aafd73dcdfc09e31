Band current step when the reference filter's switch opens
.include ../circuit/vco_v2i.sp
.include ../circuit/vco_dac.sp
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 vddd=1.2

* supplies and the chip's reference
vsupply vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 1meg
vmid vmid_source 0 0.6
rmid vmid_source vmid 500
vctrl vctrl_source 0 0.6
rctrl vctrl_source vctrl 1k

* code 16 and en high; hold high closes the switch, hold low opens it
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 {vddd}
ven en 0 {vddd}
vpd pd 0 0
vhold hold 0 {vddd}

* the converter and its mirror diode, which set vbp, and the band DAC, whose band current the
* 0 V source reads
xv2i vctrl vmid hold en pd vbp vbn vcas vcasd enb start vdd 0 vco_v2i
vband vbp isum 0
xdac b0 b1 b2 b3 b4 iref isum vcasd enb hold pd vdd 0 vco_dac

* The operating points include the unit gates' leakage, which is what the open switch's resistor
* carries, so they give the step without a transient long enough for the filter's 2 us.
.control
op
let band_closed_ua = i(vband) * 1e6
alter vhold dc = 0
op
let band_open_ua = i(vband) * 1e6
let filter_drop_uv = (v(iref) - v(xdac.unit_gate)) * 1e6
let band_closed_ua = op1.band_closed_ua
let step_pct = 100 * abs(band_open_ua / band_closed_ua - 1)
print band_closed_ua band_open_ua filter_drop_uv step_pct
.endc

.end
