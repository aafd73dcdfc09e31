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

* mid-scale code at 0.6 V, en never raised
xs fout en vdd vddd 0 vco_fixture code=16 vctl=0.6 ten=1

.tran 50p 20n

* buffer output node as a share of the supply, and the analog supply current
.meas tran amp_v avg v(xs.xvco.xbuffer.amp) from=10n to=20n
.meas tran supply_v avg v(vdd) from=10n to=20n
.meas tran amp_pct param='100*amp_v/supply_v'
.meas tran supply_a avg i(vsupply) from=10n to=20n
.meas tran standby_ua param='-supply_a*1e6'

.end
