vco_cal co-simulation smoke test

* Calibration logic
.model cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/vco_cal.vvp"] delay=50p
acal [clk_ref_d en_d fout_d] [b4_d b3_d b2_d b1_d b0_d hold_d done_d] cal

* Reference clock and enable
* Give the bridges one threshold. Between in_low and in_high a bridge outputs
* an unknown state, and Verilog counts 0-x-1 as two rising edges.
vclk clk_ref 0 pulse(0 1.2 2n 50p 50p 4.95n 10n)
ven en 0 pulse(0 1.2 20n 50p 50p 10u 20u)
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=50p fall_delay=50p
ainputs [clk_ref en] [clk_ref_d en_d] to_digital

* Return the outputs to analog
.model to_analog dac_bridge out_low=0 out_high=1.2 t_rise=50p t_fall=50p
aoutputs [b4_d b3_d b2_d b1_d b0_d hold_d done_d] [b4 b3 b2 b1 b0 hold done] to_analog

* Stand in for the VCO
* fout rises 20 MHz a code from 486 MHz, so code 13 gives 746 MHz (count 59 or 60)
* and code 14 gives 766 MHz (count 61 or 62): band 13 is expected.
bcode code 0 v = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4)) / 1.2
.model stand_in d_osc cntl_array=[0 31] freq_array=[486e6 1106e6] duty_cycle=0.5
+ rise_delay=50p fall_delay=50p
afout code fout_d stand_in

.control
set num_threads=1
tran 20p 1.7u
meas tran done_time when v(done)=0.6 rise=1
meas tran band find v(code) at=1.69u
meas tran done_level find v(done) at=1.69u
meas tran hold_level find v(hold) at=1.69u
let done_flag = done_level / 1.2
let hold_flag = hold_level / 1.2
echo "band = $&band"
echo "done = $&done_flag"
echo "hold = $&hold_flag"
echo "done_time = $&done_time"
.endc

.end
