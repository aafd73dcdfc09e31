VCO band ends
.include vco_fixture.sp
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vddd=1.2

* supplies
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}

* lowest band at 0.2 V and highest band at 1.0 V, each enabled from standby
* These two keep the enable start, because an operating point with en high did not converge for a ring
* wired wrong, and the band ends must give their figures for any ring. They read up to 3.5% below the
* running ring, on the safe side for the band top.
xlow fout_low en_low vdd vddd 0 vco_fixture code=0 vctl=0.2
xhigh fout_high en_high vdd vddd 0 vco_fixture code=31 vctl=1.0

.control
set wr_singlescale
set wr_vecnames
save v(fout_low) v(fout_high) v(vdd) v(xlow.vctrl) v(xhigh.vctrl)
tran 10p 40n
wrdata waves.txt v(fout_low) v(fout_high) v(vdd) v(xlow.vctrl) v(xhigh.vctrl)
.endc
.end
