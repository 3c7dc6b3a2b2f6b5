# Bank clock too slow behind a capture request latch

## What failed

The first version of the two-rank bank clock turned the capture request (sense, the window and
stable) into a set pulse, held it in a set-reset latch and drove the bank clock from that latch.
In the segment deck of the carry bench (first 12 ns, tt, 27 C, 1.8 V, 800 MHz, schematic) the
bank clock rose 390 ps after sense and stayed high for 355 ps. At code 0 it fell 40 ps after the
selected tap had fallen, so the selects moved while the old tap was low. The capture window was
465 ps long, because the bench loaded the code register on every falling ref edge and the window
had to reach past the 475 ps in which stable was low.

## Cause

Six gates lay between sense and the bank clock, and the pulse ended through two pfets in series
into a node with the bank driver's 15 um of gate on it. The long window followed from loading the
register every cycle, which the core never does.

## Fix

keesh_bankck is now one compound gate and a driver: ckb = not(firedb and ((in and w3 and stable) or
ck)). A fired latch, set by the bank clock and cleared when in falls, ends the pulse and allows one
pulse for each rise of in. Preset holds the bank open through the driver (a NAND with holdb), so
the pulse end has a single pfet. The window is about 100 ps (tt). The master deck now loads the
register once for each scheduled code, as the divider's load does in the core, and a bank whose
capture falls while stable is low takes the code on the next edge.

In the bankck testbench the capture delay is 130 ps (tt), 168 ps (ss) and 96 ps (ff), and the
pulse lasts 146, 190 and 108 ps.
