* vco_ring

.include vco_stage.sp

.subckt vco_ring outp outn vbp vbn vcas enb vdd vss

* stages, main from k-1, skew from k-2 crossed
X0 outp outn n3n n3p n0p n0n vbp vbn vcas vdd vss vco_stage
X1 n0p n0n outn outp n1p n1n vbp vbn vcas vdd vss vco_stage
X2 n1p n1n n0n n0p n2p n2n vbp vbn vcas vdd vss vco_stage
X3 n2p n2n n1n n1p n3p n3n vbp vbn vcas vdd vss vco_stage
X4 n3p n3n n2n n2p outp outn vbp vbn vcas vdd vss vco_stage

* start state
XM1 n0p enb vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u $ weak, unbalances the stopped ring by tens of mV
XM2 n0n vss vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u $ off, matches the junction load

.ends vco_ring
