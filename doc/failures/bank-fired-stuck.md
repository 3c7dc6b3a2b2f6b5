# Bank clock's fired latch stuck at ss

## What failed

In the segment deck of the carry bench (first 30 cycles, ss, 125 C, 1.71 V, 800 MHz, schematic)
the bank clock fired once while preset was high and never again. fired was set at 0.89 ns and
stayed set, so the bank kept code 0 for every edge and 9 edges of 22 carried a code that was no
longer scheduled. The same cell passed the bankck testbench at ss, where in stays low for 625 ps.

## Cause

fired is cleared through the AOI's pfet on in, which was 0.84 um wide. Its output also drives the
pulse gate's 4 um nfet and 8 um pfet. In the segment the multiplexer's sense is low for only about
320 ps at ss and does not fall below 0.2 V, which was too short for that pfet to lift firedb.

## Fix

The AOI's pfet on in and its nfets on in and ck are 3 um wide. fired now clears in every low phase
of sense in the same deck, and the bank takes each code within two edges of the register.
