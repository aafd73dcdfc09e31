* Ring output buffer
.subckt vco_buffer inp inn out vbn enb vdd vss

* tail
XMT tail vbn vss vss sg13_lv_nmos w=30u l=0.5u ng=6 ad=5.1p pd=32.04u as=6.8p ps=42.72u $ as the vbn diode; at half of it one of 40 mismatch samples at ss_hot left amp short of the inverter threshold

* input pair on diode loads
XMA da inp tail vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.34p ad=0.68p ps=2.68u pd=5.36u $ 2u keeps the input near 3 fF
XMB db inn tail vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.34p ad=0.68p ps=2.68u pd=5.36u
XLA da da vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=1.36p ps=4.68u pd=9.36u $ low gain, so the Miller part of the input capacitance stays small
XLB db db vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=1.36p ps=4.68u pd=9.36u

* two mirror-image conversions to rail-to-rail nodes
* amp is pulled up by a copy of db and down through a second mirror of da, so its pull-down lags and its
* duty runs from 53 to 60% on its own. ampb is the same circuit with da and db exchanged, so it is amp half a
* period later, and the latch below switches mid and midb where they cross, exactly half a period apart.
XPA dc da vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half the load's width, to keep the added supply current near 110 uA at 2.9 GHz
XND dc dc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNO amp dc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPO amp db vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPAB dcb db vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNDB dcb dcb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNOB ampb dcb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPOB ampb da vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* restoring inverters and their latch
XN1 mid amp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1u needed for full swing on mid at 2.2 GHz, ss_hot
XP1 mid amp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN1B midb ampb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1B midb ampb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNX1 midb mid vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ 0.7 of the inverters, strong enough to set the edges, weak enough to be overturned at ss_cold
XPX1 midb mid vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
XNX2 mid midb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XPX2 mid midb vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u

* clock driver
XN2 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the divider clock, about 8 fF
XP2 out mid vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 1.5u, not 2u, so its rising edge does not lead: duty 49 to 51% at the three corners

* standby levels
* Pull amp low and ampb high while en is low, because the stopped ring gives the pair equal inputs and both
* would otherwise sit near the inverters' threshold. Each pull overrides its mirror's half of the tail current.
XMS amp enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNE en enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPE en enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSB ampb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends vco_buffer
