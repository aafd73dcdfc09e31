* Converter current against control

.include ../../circuit/vco_v2i.sp
.include ../../circuit/vco_dac.sp

* supply and controls
Vdd vdd 0 {vsupply}
Ven en 0 {vsupply}
Vhold hold 0 0
Vctrl vctrl 0 0.6
Vmid vmid 0 0.6

* band current from the converter's neighbour
Idac vbp 0 {idac}

* cascode bias from the band DAC, its band current led away to a held node
Iref vdd iref 10u
Vaway away 0 0.6
XD 0 0 0 0 0 iref away vcasd enb hold 0 vdd 0 vco_dac

XV vctrl vmid hold en 0 vbp vbn vcas vcasd enb start vdd 0 vco_v2i

.save v(vbp) v(vbn) @n.xv.xm11.nsg13_lv_nmos[ids]
.dc Vctrl 0.2 1.0 0.05

* converter current at three controls
.meas dc g_02 find @n.xv.xm11.nsg13_lv_nmos[ids] at=0.2
.meas dc g_06 find @n.xv.xm11.nsg13_lv_nmos[ids] at=0.6
.meas dc g_10 find @n.xv.xm11.nsg13_lv_nmos[ids] at=1.0
.meas dc vbp_10 find v(vbp) at=1.0
.meas dc vbn_10 find v(vbn) at=1.0

.end
