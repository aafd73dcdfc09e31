* vco_v2i

.subckt vco_v2i vctrl vmid hold en pd vbp vbn vcas vcasd enb start vdd vss

* control gates
* enb is high while en is low or pd is high, so power-down stops the ring and closes the DAC's filter switch.
XM22 pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p pd=1.68u as=0.17p ps=1.68u
XM23 pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u
XM1 enb en enstack vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u $ two in series, so twice the inverter's NMOS
XM20 enstack pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u
XM2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u
XM21 enb pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u
XM3 holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p pd=1.68u as=0.17p ps=1.68u
XM4 holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u

* ring start state, start = en nor pd
* The ring's start device pulls one ring node against its diode loads, 245 uA at ff_hot, so it runs in
* standby alone and not in power-down.
XM40 startstack en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u $ two in series, so twice the inverter's PMOS
XM41 start pd startstack vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u
XM42 start en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p pd=1.68u as=0.17p ps=1.68u
XM43 start pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p pd=1.68u as=0.17p ps=1.68u

* gate select, both paths off in power-down
* midon = hold and not pd, ctrlon = not hold and not pd, each a NOR with its complement
XM24 midon holdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p pd=1.68u as=0.17p ps=1.68u
XM25 midon pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p pd=1.68u as=0.17p ps=1.68u
XM26 midstack holdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u $ two in series, so twice the inverter's PMOS
XM27 midon pd midstack vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u
XM28 midonb midon vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p pd=1.68u as=0.17p ps=1.68u
XM29 midonb midon vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u
XM30 ctrlon hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p pd=1.68u as=0.17p ps=1.68u
XM31 ctrlon pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p pd=1.68u as=0.17p ps=1.68u
XM32 ctrlstack hold vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u
XM33 ctrlon pd ctrlstack vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u
XM34 ctrlonb ctrlon vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p pd=1.68u as=0.17p ps=1.68u
XM35 ctrlonb ctrlon vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u

* precharge gate, vctrl to vmid
* The PMOS is made long and wide because neither minimum-length device conducts at 0.6 V at ss_cold and 1.08 V.
* The series resistor keeps a discharged loop filter from pulling vmid down through its 500 ohm source while the converter gate sits on vmid.
XM5 vctrl midon pre vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p pd=8.68u as=1.36p ps=8.68u
XM6 vctrl midonb pre vdd sg13_lv_pmos w=48u l=0.5u ng=8 ad=8.16p pd=50.72u as=10.2p ps=63.4u $ below 2 kohm at 0.6 V, ss_cold
XR2 pre vmid vss rppd w=0.5u l=38u b=0 $ 20 kohm: vmid droops 15 mV into a discharged filter, and 10 pF still settles in 1 us

* converter gate select
* Take the gate from vmid while hold is high, because a large loop filter is still far from 0.6 V in the first count window.
XM7 vctrl ctrlon gate vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u
XM8 vctrl ctrlonb gate vdd sg13_lv_pmos w=6u l=0.5u ng=2 ad=1.02p pd=6.68u as=2.04p ps=13.36u $ L 0.5u passes 0.6 V at ss_cold
XM9 vmid midon gate vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u
XM10 vmid midonb gate vdd sg13_lv_pmos w=6u l=0.5u ng=2 ad=1.02p pd=6.68u as=2.04p ps=13.36u $ L 0.5u passes 0.6 V at ss_cold

* converter device
XM11 vbp gate source vss sg13_lv_nmos w=6.8u l=1u ng=2 ad=1.156p pd=7.48u as=2.312p ps=14.96u $ nearly square law; L 1u for the widest ratio of G(1.0 V, slow) to G(0.6 V, ff_hot)
XR1 source degenerated vss rppd w=2u l=0.85u b=0 $ light degeneration, 155 ohm at ss_hot, so with the switch below it keeps the 177 ohm that 1u gave alone
XM36 degenerated pdb vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p pd=42.72u as=8.5p ps=53.4u $ opens the converter in power-down; 16 to 22 ohm on
XM37 gate pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p pd=1.68u as=0.17p ps=1.68u $ converter gate to vss in power-down, whatever hold is

* load and mirror diode
* The band DAC sinks into this diode too, so vbp is the current-summing node.
XM12 vbp vbp vdd vdd sg13_lv_pmos w=40.5u l=0.3u ng=12 ad=6.885p pd=44.58u as=8.033p ps=52.01u $ WL 12.2 um2, under the 15 um2 of the other mirrors, because it sets the density of the ring loads at its L

* tail bias
* This copy is 5.4 um2, under the 15 um2 of the other bias mirrors, because a larger copy at the diode's L costs its current in vbn bias power.
XM13 vbn vbp vdd vdd sg13_lv_pmos w=13.5u l=0.3u ng=4 ad=2.295p pd=14.86u as=3.443p ps=22.29u $ a third of the diode in its finger, so that both tails of a stage take 0.9 of it
XM14 vbn vbn vss vss sg13_lv_nmos w=30u l=0.5u ng=6 ad=5.1p pd=32.04u as=6.8p ps=42.72u $ WL 15 um2, L of the tails

* ring cascode switch
* The DAC holds vcasd, with its gate capacitor, while en is low, so at enable the ring's vcas line takes its charge at once.
XM16 vcas enb vcasd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p pd=4.68u as=1.36p ps=9.36u $ PMOS, since an NMOS gate at vdd cannot pass 1 V at ss_cold
XM19 vcas enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u $ stops the ring while en is low

* power-down levels
XM38 vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u $ vbp to vdd turns the loads and the vbn copy off
XM39 vbn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u $ vbn to vss turns the tails off

.ends vco_v2i
