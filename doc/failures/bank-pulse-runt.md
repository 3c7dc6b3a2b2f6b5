# Bank pulse ending before the bank clock reached the rail

## What failed

In the carry bench at ss, 125 C, 1.71 V, 800 MHz (schematic, run carry_ss_c), the step from
tap 15 to tap 14 left select 15 between 0.7 and 0.9 V for 800 ps while select 14 was high. The
bench counted one short pulse and two unread edges. The bank clock of that capture peaked at
1.38 V.

## Cause

The fired latch was set by the bank clock itself, so the pulse ended as soon as the clock passed
the AOI's threshold. With 21 latches and 25 fF of wire the clock had not reached the rail, and
the clocked nfets of keesh_rtff were too weak to finish pulling the select down.

## Fix

fired is set through two small inverters (rst). In the bankck testbench the pulse now lasts 232 ps
(tt), 308 ps (ss) and 177 ps (ff), against 146, 190 and 108 ps before.
