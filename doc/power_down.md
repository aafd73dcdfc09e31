# Power-down

pd turns every current of the analog top off, where en low is a fast standby that keeps the bias running. This note gives the power-down state, the design failures found while building it, and the exit.

## The power-down state

With pd high:

- The converter's path is opened below its degeneration resistor (XM36 in circuit/vco_v2i.sp, 16 to 22 ohm on) and its gate is pulled to vss (XM37), whatever hold is. The gate select's two paths, vmid and vctrl, are both off (the NOR gates XM24 to XM35).
- The precharge gate from vctrl to vmid is off, and enb is forced high, so the ring's cascodes, the buffer and the divider stop as in standby.
- vbp is pulled to vdd (XM38), which turns the ring's loads and the vbn copy off, and vbn (XM39) and vcasd (XMPC in circuit/vco_dac.sp) to vss, which turns the tails, the ring's cascodes and the DAC's cascode off.
- The iref pin is steered to vss (XMPD), so the chip's 10 uA has a path, and the unit gate line follows it low through the filter switch, which is closed.
- The divider's q is held low by XM10 in circuit/vco_divider.sp, as in standby, and the ring's start device is off (see below).

The power-down bench (bench/power_down.sp) reads the state by operating point, with en low and hold high, as the logic leaves it while en is low, and with hold low. It reads the current into the IP's vdd pin through a 0 V source, which leaves out the reference current that the bench supply also feeds. In `signoff sim signoff/vco.toml pd_exit power_down standby filter_step -j 4` on the circuit of commit 604f158, with the ring and the converter extracted, it read:

| Corner | Supply current in power-down | iref pin | fout | q |
|---|---|---|---|---|
| tt | 0.054 uA | 7.9 mV | 0 V | 0 V |
| ss_hot | 0.126 uA | 11.1 mV | 0 V | 0 V |
| ss_cold | 0.0007 uA | 9.6 mV | 0 V | 0 V |
| ff_cold | 0.031 uA | 6.4 mV | 0 V | 0 V |
| ff_hot | 2.18 uA | 7.9 mV | 0 V | 0 V |

The CI run of c7dda8c read the same currents within 0.02 uA, 2.18 uA at ff_hot. The currents with hold high and low differ by under 1%. vbp sits at vdd, vbn, vcas, vcasd and the converter's gate lie within 50 uV of vss, and the unit gate line sits on the iref pin, 6 to 11 mV, at every corner. The own row pd_current holds the current at most 10 uA at every corner, the fast hot one included.

## Design failure: the ring's start device in power-down

The first cut of the power-down drew 247 uA at ff_hot by operating point. Splitting the analog top's supply by block put 245 uA in the ring. The ring's start device (XM1 in circuit/vco_ring.sp), whose gate was enb, pulls one ring node low while the ring is stopped, so that the ring always starts from the same state. enb is forced high in power-down, so the device kept pulling that node against its diode-connected load from vdd, whatever the bias.

Fix: the converter makes start = en nor pd (XM40 to XM43 in circuit/vco_v2i.sp), and the ring's start device takes start in place of enb. The device runs in standby alone, where it draws the same current as before. The fix brought the current to 2.18 uA at ff_hot.

## Design failure: the filter's capacitance and the exit

The reference filter of the band DAC first had 36 pF of MIM on the unit gate line. The line starts from 0 V after power-down and the 10 uA reference charges it through the closed filter switch. Transients of the converter and the DAC with pd falling and en low put the line within 0.35 mV of its level (about 0.25% of frequency) at:

| Capacitance | tt | ss_cold | ff_hot |
|---|---|---|---|
| 36 pF (8 capacitors) | 3.21 us | 4.15 us | 2.99 us |
| 27 pF (6) | 2.53 us | 3.25 us | 2.38 us |
| 23 pF (5) | 2.19 us | 2.80 us | 2.07 us |
| 18 pF (4) | 1.85 us | 2.35 us | 1.77 us |

With 36 pF, a run of the first version of the exit bench on the schematic, with a wait of 3 us from pd falling to en rising, read the frequency at the first count window 1.71% below its settled value at ss_cold, and a wait long enough for 0.5% would have put done after about 5.3 us, over the 5 us budget. Fix: five capacitors, 23 pF, with the resistor kept at 50 kohm for the step when the switch opens (own row filter_step). The filter's corner rises from 88 to 140 kHz. The noise bench at tt read -85.97 dBc/Hz with 23 pF (design note on the phase-noise estimate), against -86.03 with 36 pF.

## Leaving power-down

The sequence the datasheet gives:

1. Hold en low and pull pd low.
2. Wait 2.5 us, while the reference charges the unit gate line through the closed filter switch and the bias starts.
3. Raise en. The logic runs its search with hold high, so the filter switch stays closed until done rises.

The power-down exit bench (bench/pd_exit.sp) runs this sequence from the operating point in power-down, with pd falling at 20 ns and en rising 2.5 us later, and reads the frequency over 8 periods of fout from the moment the first count window opens, 200 ns after en, at code 16 with hold high. It compares that with the frequency of the same circuit started with en high from its operating point, which is the settled value. In the CI run of c7dda8c, with the ring and the converter extracted, it read:

| Corner | At the first window | Settled | Error | Unit gate line |
|---|---|---|---|---|
| tt | 862.22 MHz | 863.18 MHz | 0.112% | 0.06 mV low |
| ss_cold | 681.48 MHz | 684.20 MHz | 0.398% | 0.52 mV low |
| ff_hot | 1064.05 MHz | 1064.41 MHz | 0.034% | 0.04 mV low |

`signoff sim signoff/vco.toml pd_exit` on commit d6fcb47, before the 1 Tohm node shunts of the last section, read 0.116%, 0.383% and 0.032%.

The search's code 16 lies above 750 MHz at tt and ff_hot and below it at ss_cold, as in the calibration runs. The own row pd_exit holds the error at most 0.5% at tt, ss_cold and ff_hot.

The time from pd falling to done is the wait plus the search: done rises 1.27 us after en, or 1.50 us when the sixth window runs, so done comes 3.77 to 4.00 us after pd falls, within the 5 us budget, at every corner. The logic's timing is in reference periods and does not depend on the corner.

## Design failure in the bench: a ring started with long steps

The wait before en needs no short steps, since the ring is stopped, and the first version of the exit bench let the simulator take steps up to 1 ns for the whole run. At ff_hot the ring then stayed balanced after en rose: its two outputs sat at 0.9946 V each and no count window saw an edge. The same deck with the wait cut to 0.3 us started the ring with steps up to 20, 50 or 100 ps, and not with steps up to 1 ns, so the stop is the integration's damping of the ring's start, not the circuit. The first window then read 11.582, 11.585 and 11.450 ns for 8 periods with steps up to 20, 50 and 100 ps. Steps of at most 50 ps for the whole run gave errors within 0.03 points of those with a step corner every 20 ps, but took over 5 minutes of CPU a corner, most of it in the 2.5 us wait. Fix: a pulse source on a node of its own puts a step corner every 50 ps from 1 ns before en rises in the exit run, and from the start in the settled run, so both frequencies are read on the same grid, while the wait takes steps up to 1 ns.

## Design failure in the benches: the operating point at ss_cold

With the power-down pull-down (XMPD) and the filter on the reference node, the whole VCO's operating point at ss_cold converged only through ngspice's transient fallback in the dac_step runs and in some model bench points, and in the model bench of the band_bus_order fault, at code 0 and 0.6 V, not at all ("trouble with node xpoint.iref"), so that fault was not caught in the CI run of fcd6d5a. The same deck converged by gmin stepping without XMPD, with a nodeset of 0.3 or 0.4 V on iref (not 0.5 V), or with 1 Tohm from every node to ground. Fix: the sign-off's simulation options give every node 1 Tohm to ground (rshunt), at most 1 pA, against the unit gate line's 0.24 to 2.8 nA. With it, the deck converged by gmin stepping, the model bench at ss_cold and dac_step at ss_cold case 2 needed no fallback, and trial_settling there read 0.0029% against 0.0023% without it.
