# Design note: the output buffer and its drawing

The buffer turns the ring's differential output into the rail-to-rail clock of the divider. An NMOS input pair on
PMOS diode loads gives da and db. Two conversions, each the mirror image of the other, turn them into amp and ampb:
amp is pulled up by a copy of db and down through an NMOS mirror of da, and ampb is the same circuit with da and db
exchanged. Two restoring inverters drive mid and midb, a weak cross-coupled latch between them switches both where
they cross, and a clock driver on mid gives out. While en is low, XMS holds amp low and XMSB holds ampb high, with
en made from enb by the local inverter XNE and XPE.

| Port | Direction | Use |
|---|---|---|
| inp, inn | in | ring output, differential |
| out | out | divider clock |
| vbn | in | tail bias, shared with the ring |
| enb | in | high for standby |
| vdd, vss | supply | |

## The first drawing and its failure

The first drawing put the earlier buffer, one conversion and no latch, on the row generator in four rows. In the
whole VCO the divider then got no clock at the band top: at ss_hot the band_ends bench read one fout edge in 80 ns,
and at ss_cold none, so f_high could not be read. On its own bench that drawing gave no output edge at ss_cold and a
duty of 61.3% at tt.

Two causes added up. The earlier circuit's pull-down path to amp had one mirror more than its pull-up path, so its
duty was already 55.7% at tt and 60% at ss_cold on the schematic. The row generator then routes every pin of a net
on its own Metal3 lane to a Metal4 track across the block, with its rows several micrometres apart, which put 6.6 to
8.7 fF of wiring on each internal node. At ss_cold, extracted, amp was above half the supply for 63% of the time and
fell only to 0.20 V, so mid never rose above 0.72 V and out stayed high, as that drawing's own note recorded.

The circuit was fixed on main by the mirror-image conversion and the latch (49.9%, 51.25% and 49.16% at tt, ss_cold
and ff_hot on the schematic). The wiring is fixed by the present drawing, which is compact in the way the
divider's is (the divider's design note, Fix) and uses neither the row generator nor Metal3 and Metal4 for signals.

## The present drawing

The buffer is drawn in two tiers that share one well tie. Each tier has a PMOS row over an NMOS row with a channel
of Metal1 tracks between them. A stack or a pair of devices on one net is one island of shared diffusion, gates run
in poly to their net's track, and every diffusion column reaches its track on a short Metal2 strap.

- The lower tier holds the input pair in the middle, XMA XMB XMB XMA round their two tail columns, with a dummy of
  the same size at each end. The dummies stand on diffusions of their own with every terminal on vss, so LVS and
  the finger merge drop them and the schematic needs no device for them. The loads XLA XLB XLB XLA stand directly
  over the pair, so da and db are straight straps from the pair's drains to the loads' drains.
- The two conversions stand left and right of the pair as mirror images, each PMOS over its NMOS column for column,
  so dc, amp, dcb and ampb are straight straps too. Each conversion's nets share a track with their mirror image's.
  XMS, beside amp in the NMOS row, and XMSB, beside ampb in the PMOS row, take the same slot on their sides.
- The tail XMT stands under the pair, below the lower tier's substrate bar, and joins the pair's sources on Metal2.
  enb runs on Metal3 under the NMOS row, so the channel over the pair holds only the input tracks and da and db.
- inp and inn take the two lowest tracks with the same length. inp takes the lower one, because inn's gates come up
  past it, and a free track keeps both inputs from da. en keeps da from db, whose opposite swings would otherwise
  couple twice over.
- amp and ampb rise on Metal2 across both PMOS rows into the upper tier, which is drawn mirrored. There each
  restoring inverter stands just clear of its riser, the latch's two halves stand inside them and the clock driver
  stands in the middle, beside out's track. mid and midb are mirror images but for the driver's gate.

![Layout of the output buffer](vco_buffer_layout.png)

The wiring of each net adds up every extracted capacitor on it. The first drawing's column is of the earlier
circuit, which had no ampb, dcb or midb.

| Figure | First drawing | Present drawing |
|---|---|---|
| Size | 14.7 x 23.4 um (344 um2) | 12.3 x 22.0 um (272 um2) |
| Wiring on inp, inn | 0.98, 0.76 fF | 0.71, 0.72 fF |
| Wiring on da, db | 7.25, 8.11 fF | 3.94, 2.98 fF |
| Wiring on dc, dcb | 6.84 fF | 1.23, 1.64 fF |
| Wiring on amp, ampb | 8.66 fF | 2.21, 2.31 fF |
| Wiring on mid, midb | 6.64 fF | 2.32, 2.05 fF |
| Wiring on out | 3.72 fF | 0.81 fF |
| Wiring, all nets | 38.3 fF | 25.6 fF |

da carries 1 fF more than db, because it has two drain columns in the pair and the loads, one beside each end
dummy, where db has one shared column in the middle.

## A failure on the way

An earlier arrangement of the upper tier put the clock driver between amp's riser and its inverter, so amp's track
ran beside out's. It read 54.2% at ss_cold against 51.25% on the schematic. Runs of its extracted netlist at
ss_cold with single capacitors removed showed why. Without the 0.39 fF between amp and out the duty was 51.6%,
without all of amp's wiring 46.6% and without all of ampb's 57.7%. amp's timing sets the duty most, and out,
which follows amp through two inversions, had pulled its edges. With the driver moved between the latch halves,
amp and ampb have nothing beside their tracks in the upper tier, and the duty came back to 51.9%.

## Results

The buffer signs off on its own at tt, ss_cold and ff_hot, extracted, with DRC clean, LVS matched and no
substrate-tie or wide-metal violations. Each corner runs its block bench in 10 to 13 s.

| Corner | Ring frequency | Duty, schematic | Duty, drawn | Low level (V) | High level (V) | Swing error |
|---|---|---|---|---|---|---|
| tt | 2908 MHz | 49.9% | 50.05% | -0.018 | 1.229 | 0% |
| ss_cold | 2324 MHz | 51.25% | 51.88% | -0.026 | 1.118 | 0% |
| ff_hot | 3598 MHz | 49.16% | 49.17% | -0.011 | 1.338 | 0% |

With the drawn buffer in the whole VCO (ring, converter, band DAC, divider and buffer extracted, the standard cells
as schematics), the divider is clocked at the band top at every corner run. The band ends move by 0.7 MHz at
most from those with the schematic buffer, fout's duty by 0.2 points at most, and the standby levels not at all.

| Run | Corner | Figure | Schematic buffer | Drawn buffer |
|---|---|---|---|---|
| band_ends | ss_hot | f_high, f_low | 1107.8 MHz, 214.4 MHz | 1107.2 MHz, 214.1 MHz |
| band_ends | ss_hot | duty | 50.2 to 52.0% | 50.3 to 52.1% |
| band_ends, 9 uA reference | ss_hot | f_high, f_low | 1071.2 MHz, 199.2 MHz | 1070.6 MHz, 198.9 MHz |
| band_ends | ss_cold | f_high, f_low | 1162.8 MHz, 177.3 MHz | 1162.1 MHz, 177.1 MHz |
| band_ends | ss_cold | duty | 50.1 to 51.6% | 50.1 to 51.8% |
| band_ends, 9 uA reference | ss_cold | f_high, f_low | 1128.6 MHz, 163.8 MHz | 1128.1 MHz, 163.5 MHz |
| bands at code 30 | ss_hot | band top, overlap | 1093.5 MHz, 26.4% | 1092.9 MHz, 26.4% |
| bands at code 30 | ss_hot | duty | 51.4 to 51.9% | 51.5 to 52.0% |
| standby, en low | tt | amp, share of the supply | 2.31% | 2.31% |
| standby, en low | tt | fout, share of the supply | 0.0000055% | 0.0000055% |
| standby, en low | tt | supply current | 1137 uA | 1137 uA |

The band top at ss_hot stays 7.2 MHz, 0.65%, above the 1100 MHz of the band_top_margin row, against 7.8 MHz with
the schematic buffer, so the drawn input pair with its 0.7 fF of wiring on each input costs 0.6 MHz of that margin.

## Commands

You can redraw and check the buffer with these commands, from the project's root:

```
make build/gds/vco_buffer.gds
python3 layout/rules.py build/gds/vco_buffer.gds
signoff run signoff/vco_buffer.toml
```

The block bench's figures are in build/signoff/vco_buffer/spec/buffer_block/CORNER/post.log, and one corner runs
alone with `signoff sim signoff/vco_buffer.toml buffer_block --corner ss_cold`, or on the schematic with
`--schematic`. A net's wiring figure adds up the capacitors on it in the extracted netlist, amp's for example with:

```
make build/merged/vco_buffer.spice
awk '/^Cw/ && ($2 == "amp" || $3 == "amp") {sum += $4} END {print sum * 1e15 " fF"}' build/merged/vco_buffer.spice
```

The whole-VCO runs were made with the [[cell]] entry for vco_buffer that the VCO's sign-off configuration now
holds, like those of the other four drawn blocks. The schematic buffer's column is from the same commands without
that entry.

```
make extract
signoff sim signoff/vco.toml band_ends --corner ss_hot --out build/scratch/be_sshot
signoff sim signoff/vco.toml band_ends --corner ss_cold --out build/scratch/be_sscold
signoff sim signoff/vco.toml bands --corner ss_hot --at code=30 --out build/scratch/b30
signoff sim signoff/vco.toml standby --corner tt --out build/scratch/sb
```
