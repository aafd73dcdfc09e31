* Ring output buffer
.subckt vco_buffer inp inn out vbn enb vdd vss

* tail
XMT tail vbn vss vss sg13_lv_nmos w=30u l=0.5u ng=6 ad=5.1p pd=32.04u as=6.8p ps=42.72u $ as the vbn diode; at half of it one of 40 mismatch samples at ss_hot left amp short of the inverter threshold

* input pair on diode loads
XMA da inp tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2u keeps the input near 3 fF
XMB db inn tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMA
XLA da da vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ low gain, so the Miller part of the input capacitance stays small
XLB db db vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XLA

* mirrors to a rail-to-rail node
XPA dc da vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1:1 copy of the da branch
XND dc dc vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ diode for the pull-down copy
XNO amp dc vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1:1 pull-down, equal to the pull-up so amp is not pushed to one rail
XPO amp db vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1:1 pull-up

* standby level
* Pull amp low while en is low, because the stopped ring gives the pair equal inputs and amp would
* otherwise sit near the inverters' threshold and draw crossover current through them.
XMS amp enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ overrides XPO's half of the tail current within a tenth of the supply

* restoring inverters
XN1 mid amp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1u needed for full swing on mid at 2.2 GHz, ss_hot
XP1 mid amp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the divider clock, about 8 fF
XP2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends vco_buffer
