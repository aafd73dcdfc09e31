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
tran 20p 22n
wrdata waves.txt v(fout_top) v(fout_bottom) v(vdd) v(xtop.vctrl) v(xbottom.vctrl)
.endc
.end
