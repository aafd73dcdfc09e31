* Tail current in mismatch

.include ../../circuit/vco_v2i.sp
.include ../../circuit/vco_dac.sp
.include ../../circuit/vco_stage.sp

* supply and controls
Vdd vdd 0 {vsupply}
Ven en 0 {vsupply}
Vhold hold 0 0
Vctrl vctrl 0 0.6
Vmid vmid 0 0.6

* band current at code 16
Idac vbp 0 {idac}

* stage inputs at the ring's mid level
Vinp inp 0 {vsupply - 0.25}
Vinn inn 0 {vsupply - 0.25}

* cascode bias from the band DAC, its band current led away to a held node
Iref vdd iref 10u
Vaway away 0 0.6
XD 0 0 0 0 0 iref away vcasd enb hold 0 vdd 0 vco_dac

XV vctrl vmid hold en 0 vbp vbn vcas vcasd enb start vdd 0 vco_v2i
XS inp inn inn inp outp outn vbp vbn vcas vdd 0 vco_stage

.save v(vbn) v(vbp) @n.xs.xm9.nsg13_lv_nmos[ids] @n.xv.xm11.nsg13_lv_nmos[ids]
.dc Vctrl 0.55 0.65 0.05

.meas dc itail find @n.xs.xm9.nsg13_lv_nmos[ids] at=0.6
.meas dc iconv find @n.xv.xm11.nsg13_lv_nmos[ids] at=0.6
.meas dc vbn_op find v(vbn) at=0.6

.end
