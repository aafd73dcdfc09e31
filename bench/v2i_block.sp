Converter block, tail bias through a copy of the vbn diode
.include ../circuit/vco_v2i.sp
.include ../circuit/vco_dac.sp
.param vdd=1.2

* supply and controls
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vhold hold 0 0
Vctrl ctrl_source 0 0.6
Rctrl ctrl_source vctrl 1k
Vmid mid_source 0 0.6
Rmid mid_source vmid 500

* band current from the DAC
Iband vbp 0 280u

* cascode bias from the band DAC, its band current led to a held node
Iref vdd iref 10u
Rref vdd iref 1meg
Cref iref 0 1p
Vaway away 0 0.6
XD 0 0 0 0 0 iref away vcasd enb hold 0 vdd 0 vco_dac

XV vctrl vmid hold en 0 vbp vbn vcas vcasd enb start vdd 0 vco_v2i

* tail copy of the vbn diode, drain held at 0.4 V
Vtail tail 0 0.4
XMT tail vbn 0 0 sg13_lv_nmos w=30u l=0.5u ng=6 ad=5.1p pd=32.04u as=6.8p ps=42.72u

.control
op
let i_tail_ua = -i(vtail) * 1e6
let vbp = v(vbp)
let vbn = v(vbn)
print i_tail_ua vbp vbn
.endc

.end
