# Retiming bank starts without a valid select

## What failed

The segment assembly (ibuf, 16 keesh_cell, keesh_tapmux, a bank of 21 keesh_rtff with
keesh_bankck, a DTC stand-in) was started from its operating point at tt, 27 C, 1.8 V (schematic).
The bank outputs came up at undefined levels, several selects were partly on, the multiplexer
output stayed high, the DTC output never fell and the bank was never clocked. On a 100 ns supply
ramp with ck held low, a latch whose data input was high came up with q at 0.3 V at ss, -40 C and
1.2 V at ff, -40 C.

## Cause

The bank is clocked only by the falling edge of its own segment's DTC output. With no select high
the multiplexer passes 0, and with too many selects high it can stay high, so that edge never
comes. The latch nodes are dynamic, so nothing sets them at power-up.

## Fix

keesh_bankck has a second input, hold, that keeps the bank clock high. keesh_segment brings it out
as the port preset, which the core drives from the fine regulation's preset, so the bank is
transparent while the logic is in reset and takes the decoder's one-hot output. When preset falls
the bank keeps that code and from then on is clocked by the DTC output.

The segment testbench (schematic, 800 MHz, code tap 5 fine 10, preset high for 20 ns) was started
with every bank node at 0 and again with every node at 1, at tt, 27 C, 1.8 V. The outcome of
those two runs was not written down when they were made, and they have not been repeated on the
present bank; the segment and carry benches hold every bank open through preset for their first 2 ns.
