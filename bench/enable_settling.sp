VCO frequency after enable from standby
.include vco_fixture.sp
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vddd=1.2

* supplies
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}

* mid-scale code at 0.6 V, enabled from standby at 0.2 ns
xs fout en vdd vddd 0 vco_fixture code=16 vctl=0.6

.control
set wr_singlescale
set wr_vecnames
save v(fout) v(vdd) v(en) v(xs.xvco.vcasd)
tran 20p 300n
wrdata waves.txt v(fout) v(vdd) v(en) v(xs.xvco.vcasd)
.endc
.end
