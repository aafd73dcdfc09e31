VCO supply pushing
.include vco_fixture.sp
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vddd=1.2

* supplies 5% low and 5% high; vddd moves with vdd, as on the chip
vsupply_low vdd_low 0 {0.95*vdd}
vlogic_low vddd_low 0 {0.95*vddd}
vsupply_high vdd_high 0 {1.05*vdd}
vlogic_high vddd_high 0 {1.05*vddd}

* mid-scale code at 0.6 V on both
xlow fout_low en_low vdd_low vddd_low 0 vco_fixture code=16 vctl=0.6 running=1
xhigh fout_high en_high vdd_high vddd_high 0 vco_fixture code=16 vctl=0.6 running=1
.ic v(xlow.xvco.ringp)=0.3 v(xhigh.xvco.ringp)=0.3

.control
set wr_singlescale
set wr_vecnames
save v(fout_low) v(fout_high) v(vdd_low) v(vdd_high)
tran 10p 25n
wrdata waves.txt v(fout_low) v(fout_high) v(vdd_low) v(vdd_high)
.endc
.end
