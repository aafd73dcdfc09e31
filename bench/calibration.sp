VCO calibration with the logic
.include ../circuit/vco.sp
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vddd=1.2 cloop=10p tstop=1.4u

* run length
* done rises 1.27 us after en whatever the corner and filter, since the search's waits and count windows are
* counts of clk_ref. The run ends 108 ns after done with the frequency read over its last eight periods.

* supplies
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}

* bias block stand-ins
iref vdd iref 10u
rref vdd iref 1meg
cref vdd iref 1p
vmid vmid_source 0 0.6
rmid vmid_source vmid 500

* loop filter stand-in, discharged at start
cloop vctrl 0 {cloop}
.ic v(vctrl)=0

* loop stand-in after done
* The loop holds vctrl at 0.6 V once calibration ends, so the final frequency is read at 0.6 V control whatever
* the filter size. Its 10 ohm settles a 1 nF filter within 10 ns, well before the last eight periods of the run.
vloop loop_source 0 0.6
rloop loop_source loop_out 10
sloop loop_out vctrl done 0 loop_switch
.model loop_switch sw vt={vddd/2} vh=0.05 ron=1 roff=1e12

* reference clock and enable through kit buffers
vclk clk_source 0 pulse(0 {vddd} 2n 50p 50p 4.95n 10n)
xclk clk_ref clk_source vddd 0 sg13g2_buf_1
ven en_source 0 pwl(0 0 20n 0 20.05n {vddd})
xen en en_source vddd 0 sg13g2_buf_2

* calibration logic
* Bridges take one threshold, since Verilog counts 0-x-1 as two rising edges.
.model cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/vco_cal.vvp"] delay=50p
acal [clk_ref_d en_d fout_d] [b4_d b3_d b2_d b1_d b0_d hold_d done_d] cal
.model to_digital adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p
ainputs [clk_ref en fout] [clk_ref_d en_d fout_d] to_digital
.model to_analog dac_bridge out_low=0 out_high={vddd} t_rise=50p t_fall=50p
aoutputs [b4_d b3_d b2_d b1_d b0_d hold_d done_d] [b4_logic b3_logic b2_logic b1_logic b0_logic hold_logic done] to_analog

* logic output cells
xbuf0 b0 b0_logic vddd 0 sg13g2_buf_1
xbuf1 b1 b1_logic vddd 0 sg13g2_buf_1
xbuf2 b2 b2_logic vddd 0 sg13g2_buf_1
xbuf3 b3 b3_logic vddd 0 sg13g2_buf_1
xbuf4 b4 b4_logic vddd 0 sg13g2_buf_1
xbufhold hold hold_logic vddd 0 sg13g2_buf_1

* power-down held low
vpd pd_in 0 0
xbufpd pd pd_in vddd 0 sg13g2_buf_1

* device under test
xvco vctrl vmid iref en hold pd b0 b1 b2 b3 b4 fout vdd 0 vco

* next stage on fout
cload fout 0 20f
xload fout_next fout vddd 0 sg13g2_inv_1

.csparam tstop={tstop}
.control
set wr_singlescale
set wr_vecnames
save v(fout) v(vctrl) v(en) v(done) v(hold) v(b0) v(b1) v(b2) v(b3) v(b4) v(vdd) v(vddd) i(vsupply)
tran 10p $&tstop
wrdata waves.txt v(fout) v(vctrl) v(en) v(done) v(hold) v(b0) v(b1) v(b2) v(b3) v(b4) v(vdd) v(vddd) i(vsupply)
.endc
.end
