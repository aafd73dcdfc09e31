Buffer block at the ring's highest frequency
.include ../circuit/vco_buffer.sp
.include ../circuit/vco_divider.sp
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 fring=2.908e9 ring_low=0.542 ring_high=1.168 vbn=0.442

* Every source takes the corner's parameters in place, because a parameter derived from them here would keep
* the values of this line.

* supply, bias and enable
Vdd vdd 0 {vdd}
Vbn vbn 0 {vbn}
Venb enb 0 0

* ring outputs
* One period of the ring's output at band 31 and 1.0 V control, from the whole VCO at tt, in 32 steps,
* scaled to the corner's levels; the other side is the same half a period later.
Vinp inp 0 PWL(
+ {0/32/fring} {(ring_high+ring_low+0.173*(ring_high-ring_low))/2} {1/32/fring} {(ring_high+ring_low+0.356*(ring_high-ring_low))/2} {2/32/fring} {(ring_high+ring_low+0.516*(ring_high-ring_low))/2} {3/32/fring} {(ring_high+ring_low+0.651*(ring_high-ring_low))/2} {4/32/fring} {(ring_high+ring_low+0.761*(ring_high-ring_low))/2} {5/32/fring} {(ring_high+ring_low+0.847*(ring_high-ring_low))/2}
+ {6/32/fring} {(ring_high+ring_low+0.914*(ring_high-ring_low))/2} {7/32/fring} {(ring_high+ring_low+0.964*(ring_high-ring_low))/2} {8/32/fring} {(ring_high+ring_low+0.995*(ring_high-ring_low))/2} {9/32/fring} {(ring_high+ring_low+1.000*(ring_high-ring_low))/2} {10/32/fring} {(ring_high+ring_low+0.973*(ring_high-ring_low))/2} {11/32/fring} {(ring_high+ring_low+0.911*(ring_high-ring_low))/2}
+ {12/32/fring} {(ring_high+ring_low+0.805*(ring_high-ring_low))/2} {13/32/fring} {(ring_high+ring_low+0.650*(ring_high-ring_low))/2} {14/32/fring} {(ring_high+ring_low+0.447*(ring_high-ring_low))/2} {15/32/fring} {(ring_high+ring_low+0.206*(ring_high-ring_low))/2} {16/32/fring} {(ring_high+ring_low-0.052*(ring_high-ring_low))/2} {17/32/fring} {(ring_high+ring_low-0.305*(ring_high-ring_low))/2}
+ {18/32/fring} {(ring_high+ring_low-0.530*(ring_high-ring_low))/2} {19/32/fring} {(ring_high+ring_low-0.712*(ring_high-ring_low))/2} {20/32/fring} {(ring_high+ring_low-0.843*(ring_high-ring_low))/2} {21/32/fring} {(ring_high+ring_low-0.929*(ring_high-ring_low))/2} {22/32/fring} {(ring_high+ring_low-0.979*(ring_high-ring_low))/2} {23/32/fring} {(ring_high+ring_low-1.000*(ring_high-ring_low))/2}
+ {24/32/fring} {(ring_high+ring_low-0.992*(ring_high-ring_low))/2} {25/32/fring} {(ring_high+ring_low-0.953*(ring_high-ring_low))/2} {26/32/fring} {(ring_high+ring_low-0.880*(ring_high-ring_low))/2} {27/32/fring} {(ring_high+ring_low-0.772*(ring_high-ring_low))/2} {28/32/fring} {(ring_high+ring_low-0.627*(ring_high-ring_low))/2} {29/32/fring} {(ring_high+ring_low-0.446*(ring_high-ring_low))/2}
+ {30/32/fring} {(ring_high+ring_low-0.241*(ring_high-ring_low))/2} {31/32/fring} {(ring_high+ring_low-0.030*(ring_high-ring_low))/2} {32/32/fring} {(ring_high+ring_low+0.173*(ring_high-ring_low))/2}
+ ) r=0
Vinn inn 0 PWL(
+ {0/32/fring} {(ring_high+ring_low+0.173*(ring_high-ring_low))/2} {1/32/fring} {(ring_high+ring_low+0.356*(ring_high-ring_low))/2} {2/32/fring} {(ring_high+ring_low+0.516*(ring_high-ring_low))/2} {3/32/fring} {(ring_high+ring_low+0.651*(ring_high-ring_low))/2} {4/32/fring} {(ring_high+ring_low+0.761*(ring_high-ring_low))/2} {5/32/fring} {(ring_high+ring_low+0.847*(ring_high-ring_low))/2}
+ {6/32/fring} {(ring_high+ring_low+0.914*(ring_high-ring_low))/2} {7/32/fring} {(ring_high+ring_low+0.964*(ring_high-ring_low))/2} {8/32/fring} {(ring_high+ring_low+0.995*(ring_high-ring_low))/2} {9/32/fring} {(ring_high+ring_low+1.000*(ring_high-ring_low))/2} {10/32/fring} {(ring_high+ring_low+0.973*(ring_high-ring_low))/2} {11/32/fring} {(ring_high+ring_low+0.911*(ring_high-ring_low))/2}
+ {12/32/fring} {(ring_high+ring_low+0.805*(ring_high-ring_low))/2} {13/32/fring} {(ring_high+ring_low+0.650*(ring_high-ring_low))/2} {14/32/fring} {(ring_high+ring_low+0.447*(ring_high-ring_low))/2} {15/32/fring} {(ring_high+ring_low+0.206*(ring_high-ring_low))/2} {16/32/fring} {(ring_high+ring_low-0.052*(ring_high-ring_low))/2} {17/32/fring} {(ring_high+ring_low-0.305*(ring_high-ring_low))/2}
+ {18/32/fring} {(ring_high+ring_low-0.530*(ring_high-ring_low))/2} {19/32/fring} {(ring_high+ring_low-0.712*(ring_high-ring_low))/2} {20/32/fring} {(ring_high+ring_low-0.843*(ring_high-ring_low))/2} {21/32/fring} {(ring_high+ring_low-0.929*(ring_high-ring_low))/2} {22/32/fring} {(ring_high+ring_low-0.979*(ring_high-ring_low))/2} {23/32/fring} {(ring_high+ring_low-1.000*(ring_high-ring_low))/2}
+ {24/32/fring} {(ring_high+ring_low-0.992*(ring_high-ring_low))/2} {25/32/fring} {(ring_high+ring_low-0.953*(ring_high-ring_low))/2} {26/32/fring} {(ring_high+ring_low-0.880*(ring_high-ring_low))/2} {27/32/fring} {(ring_high+ring_low-0.772*(ring_high-ring_low))/2} {28/32/fring} {(ring_high+ring_low-0.627*(ring_high-ring_low))/2} {29/32/fring} {(ring_high+ring_low-0.446*(ring_high-ring_low))/2}
+ {30/32/fring} {(ring_high+ring_low-0.241*(ring_high-ring_low))/2} {31/32/fring} {(ring_high+ring_low-0.030*(ring_high-ring_low))/2} {32/32/fring} {(ring_high+ring_low+0.173*(ring_high-ring_low))/2}
+ ) r=0 td={0.5/fring}

* buffer into the divider's clock input and the clk wire estimate of the analog top
Xdut inp inn clk vbn enb vdd 0 vco_buffer
Cclk clk 0 3f
Xdivider clk fout enb vdd 0 vco_divider
Cfout fout 0 20f

.option method=gear reltol=1e-4
.save v(clk) v(vdd)
.tran 1p {3n+24/fring}

.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(clk) v(vdd)
.endc
.end
