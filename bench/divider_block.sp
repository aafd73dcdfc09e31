Divider block at the highest ring frequency
.include ../circuit/vco_divider.sp
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vddd=1.2 fclk=2.908e9

* supplies, divider enabled
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Venb enb 0 0

* clock through copies of the buffer's restoring inverters XN1, XP1, XN2 and XP2
* The amp node ramps for a quarter period each way, as near a sine as a PULSE gets. The two inverters restore
* the edges, so clk rises and falls as the buffer's last inverter drives it, whatever the ramp on amp.
Vamp amp 0 PULSE(0 {vdd} 0.1n {0.25/fclk} {0.25/fclk} {0.25/fclk} {1/fclk})
XN1 mid amp 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1 mid amp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2 clk mid 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2 clk mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* wire from the buffer, as the VCO's estimate between blocks
Cclk clk 0 3f

* divider on fout's load
XD clk out enb vdd 0 vco_divider
Cload out 0 20f
Xload out_next out vddd 0 sg13g2_inv_1

.option method=gear reltol=1e-4

* output frequency, ratio and levels from the waveforms, in bench/measure.py
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(out) v(vdd)
tran 1p 16n
wrdata waves.txt v(clk) v(out) v(vdd)
.endc

.end
