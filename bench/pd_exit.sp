VCO frequency at the first count window after power-down
.include vco_fixture.sp
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vddd=1.2

* The datasheet's sequence: pd falls at tpd with en low, and en rises twait later. The logic holds
* hold high while en is low and through the search, and starts it at code 16; the first count
* window opens 200 ns after en rises (the calibration logic's reset release, settle and wait).
.param tpd=20n twait=2.5u window=200n
.param ten={tpd + twait}
.param exit=1

* exit=1: out of power-down; exit=0: the settled reference, en high from the start, ring started
* by an initial condition
xs fout en vdd vddd 0 vco_fixture code=16 vctl=0.6 hold=1 pd={exit} tpd={tpd} ten={exit ? ten : 1}
+ running={1 - exit}

vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
.ic v(xs.xvco.ringp)=0.3

* A step grid for the running ring
* With steps up to 1 ns, a ring started at en stayed balanced at ff_hot, a numerical damping of its
* start, and steps up to 100 ps read the first window 1.1% off the 50 ps and 20 ps runs, which agreed
* within 0.03%. The wait before en needs no short steps, so this source's corners hold the step to
* 50 ps only from 1 ns before en rises, and from the start of the settled run, so that the two
* frequencies are read on the same grid.
vgrid grid 0 pulse(0 1 {exit ? ten - 1n : 0} 50p 50p 50p 200p)
rgrid grid 0 1k

.option method=gear reltol=1e-4
.csparam half={vdd/2}
.csparam open={ten + window}
.csparam stop_exit={ten + window + 15n}
.control
save v(fout) v(xs.xvco.xdac.unit_gate)
tran 50p $&stop_exit 0 1n
meas tran exit_ns trig v(fout) val=$&half rise=1 td=$&open targ v(fout) val=$&half rise=9 td=$&open
meas tran gate_at_open find v(xs.xvco.xdac.unit_gate) at=$&open
alterparam exit=0
reset
tran 50p 45n 0 1n
meas tran settled_ns trig v(fout) val=$&half rise=1 td=30n targ v(fout) val=$&half rise=9 td=30n
meas tran gate_settled find v(xs.xvco.xdac.unit_gate) at=30n
let f_exit_mhz = 8e3 / (tran1.exit_ns * 1e9)
let f_settled_mhz = 8e3 / (settled_ns * 1e9)
let error_pct = 100 * abs(f_exit_mhz / f_settled_mhz - 1)
let gate_error_mv = 1e3 * (tran1.gate_at_open - gate_settled)
print f_exit_mhz f_settled_mhz error_pct gate_error_mv
.endc

.end
