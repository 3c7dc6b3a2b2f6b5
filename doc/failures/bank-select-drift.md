# Bank select drifting between captures

## What failed

With the two-rank bank in the segment deck of the carry bench (first 30 cycles, ss, 125 C, 1.71 V,
800 MHz, schematic), a held select reached 1.81 V on a 1.71 V supply and an unselected one 0.23 V
between captures. Edges at code 31 then measured between 382 and 391 ps.

## Cause

keesh_rtff holds q by capacitance. When the code register moves, d changes while the bank clock
is low, the first stage follows it, and q is left floating until the bank takes the code one or
two edges later. The select gates of the multiplexer then couple q to the taps.

## Fix

keesh_rtff has a keeper on q: a minimum inverter and a feedback pair of 0.42/1.5 um, weak enough
that the latch's own devices overpower it within the bank pulse. The keeper adds four MOSFETs to
each of the 26 latches of a bank.
