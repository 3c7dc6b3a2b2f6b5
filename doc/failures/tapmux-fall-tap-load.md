# Multiplexer fall limited by the tap load

## What failed

The two-stage keesh_tapmux (a tri-state inverter for each tap onto four group nodes, and an
output stage in which each group node drives one pfet onto out and one nfet through its group
select) was sized in a scratch testbench: two or six 16-cell lines, each with one multiplexer that
selects tap 3, 8 or another tap, a fine-stage input of 12 fF, a bank clock input and 5 fF of wire
on the output, and the replica cell of the fine regulation beside them (schematic, 800 MHz,
keesh_bias). The falling delay missed its 220 ps target at ss, -40 C, 1.71 V for every sizing:

| Tap pfet / low-Vt tap nfet | Output stage | Rise | Fall | Step against replica |
|---|---|---|---|---|
| 1.0 / 1.68 um | pfet 5, nfets 2 / 2 um | 126 ps | 538 ps | 0 % |
| 1.4 / 1.3 um | pfet 5, nfets 2.5 / 2.5 um | 158 ps | 459 ps | |
| 2.0 / 1.68 um | pfet 5, nfets 2 / 2 um | 149 ps | 365 ps | +3.3 % |
| 2.0 / 3.0 um | pfet 6, nfets 2 / 2 um | 118 ps | 437 ps | +7.6 % |
| 1.6 / 1.68 um, shared drains | pfet 5, nfets 2.5 / 2.5 um | 137 ps | 353 ps | +2.1 % |
| 1.4 / 1.68 um, shared drains | pfet 5, nfets 6 / 6 um | 162 ps | 382 ps | +1.6 % |

A NAND4 output stage (series nfets gated by the four group nodes) gave rises from 111 ps at group 0
to 153 ps at group 3, because a rise at a lower group charges the stack's inner nodes.

## Cause

The step of an unselected tap must match the replica cell, whose node carries one pulse-gate
input (1.68 and 0.84 um, about 2.7 fF). About 1.3 fF more on the tap moved the step by 3.3 to
4.4 %, so the two tap devices share about 3 fF of gate. The low-Vt nfet, which sets the rise, takes
most of it, and the falling tap raises a group node of about 17 fF (four select drains, the output
stage gates, the wire) through a 1.4 um pfet, which at ss, -40 C has little overdrive. Making the
output stage's nfets larger to lower its trip adds gate to the group node and slows the fall further.

## Fix

Partly. The tap devices are a 1.4 um pfet and a 1.68 um low-Vt nfet, neighbouring select devices
share their drains on the group node, and out's pull-down has its group select next to out. The
fall stays near 400 ps at ss, -40 C and 280 ps at tt, so the bank now takes its code on the rising
edge (see bank-capture-late), and the idle-group devices were widened so that a group left with
its tap high recovers within the high phase. The rise, the step match and the tap-to-tap spread
meet their targets; the fall does not.
