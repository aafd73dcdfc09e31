* Ring frequency against mirror current

.include ../../circuit/vco_v2i.sp
.include ../../circuit/vco_dac.sp
.include ../../circuit/vco_ring.sp

* supply and controls
Vdd vdd 0 {vsupply}
Vddring vddring 0 {vsupply}
Ven en 0 PWL(0 0 0.2n 0 0.25n {vsupply})
Vhold hold 0 0
Vctrl vctrl 0 0
Vmid vmid 0 0.6

* forced mirror current
* Hold vctrl at 0 V so the converter device is off and the ideal sink alone sets the vbp diode current.
Iforce vbp 0 {iforce}

* converter and ring
* cascode bias from the band DAC, its band current led away to a held node
Iref vdd iref 10u
Vaway away 0 0.6
XD 0 0 0 0 0 iref away vcasd enb hold 0 vdd 0 vco_dac

XV vctrl vmid hold en 0 vbp vbn vcas vcasd enb start vdd 0 vco_v2i
XR outp outn vbp vbn vcas start vddring 0 vco_ring

* buffer input load and probe
CLP outp 0 5f
CLN outn 0 5f
Ediff diff 0 outp outn 1

.option method=gear reltol=1e-4
.tran 1p 45n

* period over 8 cycles after 20 ns, past the slow start of the lowest currents
.meas tran tcycles trig v(diff) val=0 rise=1 td=20n targ v(diff) val=0 rise=9 td=20n
.meas tran fring param='8/tcycles'
.meas tran vout_max max v(outp) from=20n to=45n
.meas tran vout_min min v(outp) from=20n to=45n
.meas tran iring avg i(vddring) from=20n to=45n
.meas tran ibias avg i(vdd) from=20n to=45n
.meas tran vbp_avg avg v(vbp) from=20n to=45n
.meas tran vbn_avg avg v(vbn) from=20n to=45n
.meas tran vtail_min min v(xr.x4.tailm) from=20n to=45n
.meas tran vtail_avg avg v(xr.x4.tailm) from=20n to=45n
.meas tran vswitch_max max v(xr.x4.swm) from=20n to=45n

.end
