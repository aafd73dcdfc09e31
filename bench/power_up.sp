VCO power-up with en raised as the supplies become valid
.include ../circuit/vco.sp
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vddd=1.2 tvalid=100n

* supplies and reference ramp up together
* The reference current rises with the supply, as from a bias block on the same rail.
vsupply vdd 0 pwl(0 0 {tvalid} {vdd})
vlogic vddd 0 pwl(0 0 {tvalid} {vddd})
iref vdd iref pwl(0 0 {tvalid} 10u)
rref vdd iref 1meg
cref vdd iref 1p
vmid vmid_source 0 pwl(0 0 {tvalid} 0.6)
rmid vmid_source vmid 500
vctrl vctrl_source 0 pwl(0 0 {tvalid} 0.6)
rctrl vctrl_source vctrl 1k

* mid-scale code, en rising as the supplies reach their level
vb b_in 0 pwl(0 0 {tvalid} {vddd})
ven en_in 0 pwl(0 0 {tvalid} 0 {tvalid+50p} {vddd})
vhold hold_in 0 0
vpd pd_in 0 0
xbuf0 b0 0 vddd 0 sg13g2_buf_1
xbuf1 b1 0 vddd 0 sg13g2_buf_1
xbuf2 b2 0 vddd 0 sg13g2_buf_1
xbuf3 b3 0 vddd 0 sg13g2_buf_1
xbuf4 b4 b_in vddd 0 sg13g2_buf_1
xbufen en en_in vddd 0 sg13g2_buf_2
xbufhold hold hold_in vddd 0 sg13g2_buf_1
xbufpd pd pd_in vddd 0 sg13g2_buf_1
xvco vctrl vmid iref en hold pd b0 b1 b2 b3 b4 fout vdd 0 vco

* next stage on fout
cload fout 0 20f
xload fout_next fout vddd 0 sg13g2_inv_1

.control
set wr_singlescale
set wr_vecnames
save v(fout) v(vdd) v(en)
tran 20p 1.12u
wrdata waves.txt v(fout) v(vdd) v(en)
.endc
.end
