Band DAC block, isum current at the codes around the major carry
.include ../circuit/vco_dac.sp
.param vdd=1.2
.param code=0
.param vsum=0.55

* supply and controls
* Hold is high, so the filter switch is closed as during the band search, where the carry is taken.
Vdd vdd 0 {vdd}
Venb enb 0 0
Vhold hold 0 {vdd}
Vpd pd 0 0

* code bits
Vb0 b0 0 {vdd * (code - 2 * floor(code / 2))}
Vb1 b1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vb2 b2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vb3 b3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vb4 b4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}

* reference as the converter's bench feeds it
Iref vdd iref 10u
Rref vdd iref 1meg
Cref iref 0 1p

* band current into a held isum
* 0.55 V is vbp in the whole VCO at code 16 and 0.6 V control at tt, by operating point. The cascode keeps the
* units' drains near 0.3 V, so the level moves the band current by little.
Vsum isum 0 {vsum}

XD b0 b1 b2 b3 b4 iref isum vcasd enb hold pd vdd 0 vco_dac

.control
op
let i_code0_ua = -i(vsum) * 1e6
print i_code0_ua
alterparam code=15
reset
op
let i_code15_ua = -i(vsum) * 1e6
print i_code15_ua
alterparam code=16
reset
op
let i_code16_ua = -i(vsum) * 1e6
print i_code16_ua
alterparam code=31
reset
op
let i_code31_ua = -i(vsum) * 1e6
print i_code31_ua
.endc

.end
