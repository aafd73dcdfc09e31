* DAC characterisation
.include ../../circuit/vco_dac.sp

.param visum=0.6 vcasd=0.86 bit0=0 bit1=0 bit2=0 bit3=0 bit4=0

* supplies
Vdd vdd 0 {vsupply}
Vddd vddd 0 {vsupply}

* reference from the bias block, with its output impedance
Iref vdd iref 10u
Rref vdd iref 1meg
Cref vdd iref 1p

* bits from kit buffers
Vb0 in0 0 {bit0*vsupply}
Vb1 in1 0 {bit1*vsupply}
Vb2 in2 0 {bit2*vsupply}
Vb3 in3 0 {bit3*vsupply}
Vb4 in4 0 {bit4*vsupply}
Xbuf0 b0 in0 vddd 0 sg13g2_buf_1
Xbuf1 b1 in1 vddd 0 sg13g2_buf_1
Xbuf2 b2 in2 vddd 0 sg13g2_buf_1
Xbuf3 b3 in3 vddd 0 sg13g2_buf_1
Xbuf4 b4 in4 vddd 0 sg13g2_buf_1

* DAC into a held mirror voltage
Xdut b0 b1 b2 b3 b4 iref isum vcasd 0 0 0 vdd 0 vco_dac
Vcasd vcasd 0 {vcasd}
Visum isum 0 {visum}

* step every code at each isum voltage
.control
foreach level 0.45 0.6 0.8
  let code = 0
  while code < 32
    let bit0 = code - 2*floor(code/2)
    let bit1 = floor(code/2) - 2*floor(code/4)
    let bit2 = floor(code/4) - 2*floor(code/8)
    let bit3 = floor(code/8) - 2*floor(code/16)
    let bit4 = floor(code/16)
    alterparam visum = $level
    alterparam bit0 = $&bit0
    alterparam bit1 = $&bit1
    alterparam bit2 = $&bit2
    alterparam bit3 = $&bit3
    alterparam bit4 = $&bit4
    reset
    op
    let current = -i(Visum)
    echo "dac_current $level $&code $&current"
    destroy all
    let code = code + 1
  end
end
.endc
