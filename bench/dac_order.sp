VCO band order at the analog top
.include vco_fixture.sp
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vddd=1.2 code=0

* supplies
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}

* standby at 0.6 V control
* With en low the ring is stopped, and the IP's supply current is the bias: the band and converter currents
* through the vbp diode and the mirrors' copies of them, so it rises with the band current.
xs fout en vdd vddd 0 vco_fixture code={code} vctl=0.6

.control
let code = 0
while code < 32
  alterparam code = $&code
  reset
  op
  let supply = i(v.xs.vipin)
  echo "dac_order code $&code supply $&supply"
  let code = code + 1
end
.endc
.end
