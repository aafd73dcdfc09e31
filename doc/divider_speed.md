# Design note: the drawn divider divides by three at ss_cold

## Failure

The divider, drawn on the row generator and simulated extracted in its block bench, divides by three at ss_cold
when clocked at twice the band top (2324 MHz). Its schematic divides by two there, and the drawn divider divides
by two at tt (2908 MHz) and ff_hot (3598 MHz).

| Corner | Clock (MHz) | Ratio, schematic | Ratio, extracted | Duty, schematic | Duty, extracted |
|---|---|---|---|---|---|
| tt | 2908 | 2.000 | 2.000 | 51.3% | 61.6% |
| ss_cold | 2324 | 2.000 | 2.999 | 50.6% | divides by three |
| ff_hot | 3598 | 2.000 | 2.000 | 51.9% | 57.7% |

Swept at ss_cold, the extracted divider divides by two up to a clock of 2.0 GHz and by three from 2.1 GHz; its
schematic divides by two up to 3.2 GHz.

## Cause

q carries too much wiring for its weak falling path. The extraction gives q 8.0 fF of wiring (2.0 fF to vss,
1.5 fF to qb, 1.2 fF to vdd and about 1.0 fF each to x and y), where the schematic has none. The row
generator routes each of q's seven pins (three drains, four gates) on its own Metal3 lane to a Metal4 track across
the block, and the inner NMOS and PMOS rows are some 7 um apart, so no order of the groups in the rows brought the
wiring under 8 fF (the eight arrangements tried gave 8.0 to 12.0 fF).

q falls through XM8 and XM9, which were made weak (0.6 um) to slow the one-stage falling path to the two-stage
rising one. With the wiring, q falls only to about 0.3 V in the 215 ps of the clock's high phase at ss_cold. The
input stage then raises x only to about 0.4 V, y is not discharged, and q finishes falling in the next high phase,
one clock late. The same slow fall stretches the output's high time, which is why the duty reads 58 to 62%.

On an earlier arrangement with 9.0 fF on q, a run with q's wiring capacitors halved divided by two at ss_cold,
and runs without the wiring of y or of qb still divided by three, so q's wiring is what fails it.

## Fix proposed

You can fix this by design. Widen XM8 and XM9 from 0.6 um to 1.0 um each, with junction areas to match, and their
comment then says that they are sized for the drawn load on q. The block bench, with the divider redrawn and
extracted at that width, printed:

| Corner | Ratio | Duty |
|---|---|---|
| tt | 2.000 | 48.0% |
| ss_cold | 2.000 | 42.4% |
| ff_hot | 2.000 | 48.9% |

At 1.2 um the ratio holds as well and the duty falls to 45.7%, 40.1% and 46.7%. At 0.8 um, tried on the extracted
netlist, the divider still divides by three at ss_cold. The 1.0 um width has little margin at ss_cold, and its
42% duty there is under the 45% that the whole circuit asks at the band ends, so the lasting fix also cuts q's
wiring. That wants a layout that runs q on Metal1 and Metal2 between its stage neighbours instead of a lane for
every pin, which the row generator does not draw today.

The schematic is left as it was, because its sizes are the design's to change.
