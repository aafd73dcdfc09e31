* four-finger device, a dummy and a neighbour, written for the merge tests
.subckt cell a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=0.3p pd=2u as=0.7p ps=3u w=1.5u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1.5u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1.5u l=0.13u pre_layout=0
X3 b g a vss sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=1.5u l=0.13u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.5p pd=3u as=280n ps=2m w=1.5u l=0.13u pre_layout=0
X5 a vdd b vss sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1.5u l=0.13u pre_layout=0
X6 a g b vss sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1.5u l=0.5u pre_layout=0
C0 a vss 1.5e-15
.ends cell
