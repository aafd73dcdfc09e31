* VCO bench fixture
.include ../circuit/vco.sp

* One VCO with the chip around it: reference current iref, mid-control source, control
* through 1 kohm, kit buffers from vddd on every digital input and the next stage on fout.
* en rises at ten through a 50 ps edge; code, vctl and hold are held. With pd=1, pd is high
* until tpd and falls there through a 50 ps edge. The IP's supply pin is fed through the 0 V
* source vipin, so its current leaves out the reference current that the bench supply also feeds.
* With running=1, en is high from the start, and the deck starts the ring with an initial
* condition on ringp. Most frequency benches use this, because at enable the cascode line takes
* its charge from the 1 pF on vcasd, which dips 8.5% and recovers over about 80 ns, so a ring
* enabled 5 ns before its window read 3.5% slow at code 16 and 0.6 V at tt.
.subckt vco_fixture fout en vdd vddd vss code=16 vctl=0.6 ten=0.2n running=0 iref=10u hold=0 pd=0 tpd=1

* split the band code into bits
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

* bias block stand-ins
iref vdd iref {iref}
rref vdd iref 1meg
cref vdd iref 1p
vmid vmid_source vss 0.6
rmid vmid_source vmid 500
vctrl vctrl_source vss {vctl}
rctrl vctrl_source vctrl 1k

* digital inputs through kit buffers
vb0 b0_in vss {bit0*vddd}
vb1 b1_in vss {bit1*vddd}
vb2 b2_in vss {bit2*vddd}
vb3 b3_in vss {bit3*vddd}
vb4 b4_in vss {bit4*vddd}
ven en_in vss pwl(0 {running*vddd} {ten} {running*vddd} {ten+50p} {vddd})
vhold hold_in vss {hold*vddd}
vpd pd_in vss pwl(0 {pd*vddd} {tpd} {pd*vddd} {tpd+50p} 0)
xbuf0 b0 b0_in vddd vss sg13g2_buf_1
xbuf1 b1 b1_in vddd vss sg13g2_buf_1
xbuf2 b2 b2_in vddd vss sg13g2_buf_1
xbuf3 b3 b3_in vddd vss sg13g2_buf_1
xbuf4 b4 b4_in vddd vss sg13g2_buf_1
xbufen en en_in vddd vss sg13g2_buf_2
xbufhold hold hold_in vddd vss sg13g2_buf_1
xbufpd pd pd_in vddd vss sg13g2_buf_1

* device under test
vipin vdd vdd_ip 0
xvco vctrl vmid iref en hold pd b0 b1 b2 b3 b4 fout vdd_ip vss vco

* next stage on fout
cload fout vss 20f
xload fout_next fout vddd vss sg13g2_inv_1

.ends vco_fixture
