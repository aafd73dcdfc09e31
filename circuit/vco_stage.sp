* vco_stage

.subckt vco_stage inp inn skp skn outp outn vbp vbn vcas vdd vss

* main pair
XM1 outp inp swm vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.02p pd=7.36u as=1.53p ps=11.04u $ narrow, because device capacitance sets most of the node load
XM2 outn inn swm vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.02p pd=7.36u as=1.53p ps=11.04u

* secondary pair
XM3 outp skp sws vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p pd=3.68u as=1.02p ps=7.36u $ half the main pair, as its tail
XM4 outn skn sws vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p pd=3.68u as=1.02p ps=7.36u

* symmetric loads
* The biased loads are four ninths of the vbp diode at its L, so each carries that share of the diode current at every
* corner. With both tails at 0.9 of the diode current, the biased load carries nearly all of the half tail current at balance
* and the diode load the rest, so the stage keeps its gain in weak inversion and the ring runs down to the lowest band.
* Their density sets vbp, and so the headroom of the DAC and converter under it at the band top of the slow corners.
XM5 outp outp vdd vdd sg13_lv_pmos w=9u l=0.13u ng=6 ad=1.53p pd=11.04u as=2.04p ps=14.72u $ short, for a low swing at the band top
XM6 outp vbp vdd vdd sg13_lv_pmos w=18u l=0.3u ng=3 ad=4.08p pd=25.36u as=4.08p ps=25.36u $ four ninths of the vbp diode at its L; vbp 0.34 V at the slow band top
XM7 outn outn vdd vdd sg13_lv_pmos w=9u l=0.13u ng=6 ad=1.53p pd=11.04u as=2.04p ps=14.72u $ as XM5
XM8 outn vbp vdd vdd sg13_lv_pmos w=18u l=0.3u ng=3 ad=4.08p pd=25.36u as=4.08p ps=25.36u $ as XM6

* tail cascodes
* The cascodes also stop the ring, because vcas is pulled to vss while en is low. They sit above the tails, so the
* tail sources stay at vss and only the tail drains move at enable. Their gate holds the tail drains still against
* vdd, which would otherwise raise the tail current by drain-induced threshold shift.
XM11 swm vcas tailm vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.04p pd=14.04u as=2.72p ps=18.72u $ wide, so it takes little of the headroom at the slow band top
XM12 sws vcas tails vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.36p pd=9.36u as=1.36p ps=9.36u $ half of XM11, as its tail

* tails
* Keep the tails at the vbn diode's L, because a shorter tail moves its ratio to the diode by a factor of two between ss_hot and ss_cold.
XM9 tailm vbn vss vss sg13_lv_nmos w=54u l=0.5u ng=12 ad=9.18p pd=58.08u as=10.71p ps=67.76u $ 1.8 times the vbn diode
XM10 tails vbn vss vss sg13_lv_nmos w=27u l=0.5u ng=6 ad=4.59p pd=29.04u as=6.12p ps=38.72u $ secondary at half the main tail

.ends vco_stage
