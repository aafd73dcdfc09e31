* vco_stage

.subckt vco_stage inp inn skp skn outp outn vbp vbn en vdd vss

* main pair
XM1 outp inp swm vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p pd=9.36u as=2.04p ps=14.04u $ wide for tail headroom at ss_hot
XM2 outn inn swm vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p pd=9.36u as=2.04p ps=14.04u

* secondary pair
XM3 outp skp sws vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p pd=4.68u as=1.36p ps=9.36u $ half the main pair, as its tail
XM4 outn skn sws vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p pd=4.68u as=1.36p ps=9.36u

* symmetric loads
* The biased loads are a third of the vbp diode at its L, so each carries a third of the diode current at every corner.
* With both tails at 0.7 of the diode current, the biased load carries 95% of the half tail current and the diode load
* the rest, so the stage keeps a gain near 3 in weak inversion and the ring runs down to the lowest band.
XM5 outp outp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.04p pd=14.04u as=2.72p ps=18.72u $ short, for a low swing at the band top
XM6 outp vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 ad=2.04p pd=12.68u as=4.08p ps=25.36u $ one third of the vbp diode, same L and finger
XM7 outn outn vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.04p pd=14.04u as=2.72p ps=18.72u $ as XM5
XM8 outn vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 ad=2.04p pd=12.68u as=4.08p ps=25.36u $ as XM6

* tail switches
* Put the switches above the tails, so that the tail drains, not their sources, move at enable. A switch below the tail let the source float up while disabled, and closing it pulled vbn down by 80 mV through the tail gates.
XM11 swm en tailm vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72p pd=18.72u as=3.4p ps=23.4u $ wide for a drop below 50 mV
XM12 sws en tails vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p pd=9.36u as=2.04p ps=14.04u

* tails
* Keep the tails at the vbn diode's L, because a shorter tail moves its ratio to the diode by a factor of two between ss_hot and ss_cold.
XM9 tailm vbn vss vss sg13_lv_nmos w=72u l=0.5u ng=12 ad=12.24p pd=76.08u as=14.28p ps=88.76u $ 1.8 times the vbn diode
XM10 tails vbn vss vss sg13_lv_nmos w=36u l=0.5u ng=6 ad=6.12p pd=38.04u as=8.16p ps=50.72u $ secondary at half the main tail

.ends vco_stage
