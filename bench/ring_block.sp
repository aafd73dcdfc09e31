Ring block at a forced mirror current
.include ../circuit/vco_v2i.sp
.include ../circuit/vco_dac.sp
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2

* supply and controls
Vdd vdd 0 {vdd}
Ven en 0 PWL(0 0 0.2n 0 0.25n {vdd})
Vhold hold 0 0
Vctrl vctrl 0 0
Vmid vmid 0 0.6

* forced mirror current
* Hold vctrl at 0 V so the converter device is off and the ideal sink alone sets the vbp diode current.
Iforce vbp 0 560u

* cascode bias from the band DAC, its band current led away to a held node
Iref vdd iref 10u
Vaway away 0 0.6
XD 0 0 0 0 0 iref away vcasd enb hold 0 vdd 0 vco_dac

* converter and ring
XV vctrl vmid hold en 0 vbp vbn vcas vcasd enb start vdd 0 vco_v2i
XR outp outn vbp vbn vcas start vdd 0 vco_ring

* buffer input load and probe
CLP outp 0 5f
CLN outn 0 5f
Ediff diff 0 outp outn 1

.option method=gear reltol=1e-4
.tran 5p 20n

* ring period over 8 cycles after 10 ns, output at half the ring frequency
* Trigger at 100 mV of differential swing, so that a ring that has not started gives no figure.
.meas tran tcycles trig v(diff) val=0.1 rise=1 td=10n targ v(diff) val=0.1 rise=9 td=10n
.meas tran f_out_mhz param='4/tcycles/1e6'

.end
