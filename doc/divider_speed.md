# Design note: the divider's speed and its drawing

The divider is a true single-phase clock stage with q fed back as data, clocked by the buffer at up to twice the
band top, 3.6 GHz at ff_hot. Its output feeds fout, whose duty the whole VCO holds to 45 to 55%. This note gives why
its first drawing failed and how the present one is drawn.

## Failure of the first drawing

The divider was first drawn on the row generator, the four-row layout of the converter. Simulated extracted in its
block bench at twice the band top, that drawing divided by three at ss_cold (2324 MHz clock). Its schematic divides
by two there, and the same drawing divided by two at tt (2908 MHz) and ff_hot (3598 MHz), with the output's duty
stretched to 58 to 62%.

| Corner | Clock (MHz) | Ratio, schematic | Ratio, first drawing | Duty, schematic | Duty, first drawing |
|---|---|---|---|---|---|
| tt | 2908 | 2.000 | 2.000 | 51.3% | 61.6% |
| ss_cold | 2324 | 2.000 | 2.999 | 50.6% | divides by three |
| ff_hot | 3598 | 2.000 | 2.000 | 51.9% | 57.7% |

Swept at ss_cold, the first drawing divided by two up to a clock of 2.0 GHz and by three from 2.1 GHz. The schematic
divides by two up to 3.2 GHz.

## Cause

q carried too much wiring for its weak falling path. The row generator routes each pin of a net on its own Metal3
lane to a Metal4 track across the block, and its inner NMOS and PMOS rows stand some 7 um apart. q has seven pins
(three drains, four gates), so the extraction gave it 8.0 fF of wiring where the schematic has none. No order of
the groups in the rows brought it under 8 fF.

q falls through XM8 and XM9, which are narrow (0.6 um) to slow the one-stage falling path to the two-stage rising
one. With 8 fF on it, q fell only to about 0.3 V in the 215 ps of the clock's high phase at ss_cold. The input stage
then raised x only to about 0.4 V, y was not discharged, and q finished falling in the next high phase, one clock
late. A run of the first drawing with q's wiring capacitors halved divided by two, and runs without the wiring of y
or of qb still divided by three.

Widening XM8 and XM9 to 1.0 um made the first drawing divide by two at every corner, but its duty fell to 42.4% at
ss_cold, which fails the whole VCO's duty row (45 to 55% on fout). So the sizes stay as drawn in the schematic and
the fix is in the layout.

## Fix

The divider is now drawn on its own placement (the divider's layout script), one PMOS row over one NMOS row with a
routing channel of four Metal1 tracks between them. The stages run from left to right as precharge, input, output,
the standby pull XM10 and the two inverters. Each stack is one island of shared diffusion, so n1, n2 and n3 are
single shared columns with no wiring. A gate shared by a PMOS and an NMOS device is one poly line across the
channel. Every other gate runs in poly to its net's track, and every drain column reaches its track on a short
Metal2 strap. Only the ports go further, each labelled on its track or rail.

| Figure | First drawing | Compact drawing |
|---|---|---|
| Area | 15.8 x 22.8 um (359 um2) | 9.2 x 11.6 um (107 um2) |
| Wiring on q | 7.98 fF | 1.97 fF |
| Wiring on x | 3.32 fF | 1.33 fF |
| Wiring on y | 6.68 fF | 2.09 fF |
| Wiring on qb | 8.74 fF | 1.18 fF |
| Wiring on clk | 5.59 fF | 1.57 fF |
| Wiring, all nets | 29.0 fF | 8.35 fF |

Each net's figure adds up every extracted capacitor on it. The order of the stages matters for the duty. An earlier
arrangement of the same scheme, with the input stage first, gave about the same totals (2.23 fF on q, 1.38 fF on x)
but had q and x on longer tracks beside clk, 0.36 fF and 0.34 fF of coupling to clk against 0.13 fF and 0.22 fF
now. It divided by two with a duty of 53.7%, 54.5% and 53.5% at tt, ss_cold and ff_hot. At ss_cold its duty came
back to 51.3% with q's wiring dropped, to 50.5% with x's dropped and to 50.1% with all wiring dropped, so putting
the input stage between the precharge stack and the output stage was kept.

## Results

The divider signs off on its own at every corner, extracted, with DRC clean, LVS matched and no substrate-tie or
wide-metal violations.

| Corner | Clock (MHz) | Ratio | Duty, schematic | Duty, drawn | Low level (V) | High level (V) |
|---|---|---|---|---|---|---|
| tt | 2908 | 2.000 | 51.3% | 52.0% | -0.025 | 1.228 |
| ss_cold | 2324 | 2.000 | 50.6% | 51.6% | -0.034 | 1.119 |
| ff_hot | 3598 | 2.000 | 51.9% | 52.3% | -0.022 | 1.342 |

With the drawn divider in the whole VCO (ring, converter, band DAC and divider extracted, the buffer and the
standard cells as schematics), fout's duty stays well inside the 45 to 55% row, about 0.3 to 0.7 points above
its value with the schematic divider. The band ends and the band top do not move, since the divider only loads the
buffer.

| Run | Corner | Figure | Schematic divider | Drawn divider |
|---|---|---|---|---|
| bands at code 30 | ss_hot | duty | 50.8 to 51.6% | 51.5 to 52.2% |
| bands at code 30 | ss_hot | band top, overlap | 1091.8 MHz, 26.4% | 1091.8 MHz, 26.4% |
| band_ends | ss_cold | duty | 49.8 to 51.6% | 50.1 to 52.2% |
| band_ends | ss_cold | f_high, f_low | 1160.9 MHz, 177.0 MHz | 1160.9 MHz, 177.0 MHz |
| band_ends, 9 uA reference | ss_cold | f_high, f_low | 1126.9 MHz, 163.5 MHz | 1126.9 MHz, 163.5 MHz |
| standby, en low | tt | fout, share of the supply | 0.0000055% | 0.0000055% |

## Commands

You can redraw and check the divider with these commands, from the project's root:

```
make build/gds/vco_divider.gds
python3 layout/rules.py build/gds/vco_divider.gds
signoff run signoff/vco_divider.toml
```

The block bench's figures, duty included, are in build/signoff/vco_divider/spec/divider_block/CORNER/post.log.
A net's wiring figure adds up the capacitors on it in the extracted netlist, q's for example with:

```
make build/merged/vco_divider.spice
awk '/^Cw/ && ($2 == "q" || $3 == "q") {sum += $4} END {print sum * 1e15 " fF"}' build/merged/vco_divider.spice
```

The whole-VCO runs were made with a [[cell]] entry for vco_divider in the VCO's sign-off configuration, like those of
the ring and the converter, which is left for integration:

```
make build/merged/vco_ring.spice build/merged/vco_v2i.spice build/merged/vco_divider.spice
signoff sim signoff/vco.toml bands --corner ss_hot --at code=30 --out build/scratch/bands30
signoff sim signoff/vco.toml band_ends --corner ss_cold --out build/scratch/be
signoff sim signoff/vco.toml standby --corner tt
```
