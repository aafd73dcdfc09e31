* Ring wiring case
.subckt vco_ring outp outn vbp vbn vcas enb vdd vss
Cw0 n0p n0n 2f
Cw1 n0p vss 10f
Cw2 n0n vss 8e-15
Cw3 n0p n1p 4f
Cw4 n1p n1n 1.5f
Cw5 n1p vdd 6f
Cw6 n1n vss 12f
Cw7 n2p n2n 2.5f
Cw8 n2p vss 11f
Cw9 n2n vss
+ 0.011p
Cw10 n3p n3n 3f
Cw11 n3p vss 14f
Cw12 n3n vdd 14f
Cw13 outp outn 1f
Cw14 outp vss 9f
Cw15 outn vss 13f
XM1 n0p enb vss vss sg13_lv_nmos w=1u l=0.5u
.ends vco_ring
.subckt vco_v2i a b
Cx n1n vss 100f
.ends vco_v2i
