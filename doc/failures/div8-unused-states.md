# Divider stuck in the unused ring states

## What failed

The first divider was a plain twisted ring of four TSPC flops. In the divider start-up testbench at
ss, 1.71 V, 125 C and 800 MHz (schematic), started from the ring states 0000, 1111, 0011 and 1100
and from the DC operating point, it never reached the count. clk_div repeated the pattern 10100101
over every eight ck cycles, and load went high in two or three of every eight cycles.

## Cause

A twisted ring of four flops has sixteen states, eight in the counting loop and eight in a second
loop, and nothing moves it from the second loop to the first. The operating point with ck low lands
in the second loop.

## Fix

Stage 2 samples a1 OR load (two more devices in its input stage). The OR is inactive in the counting
loop, because a1 is already high whenever load is. From the same four states and from the operating
point, the count is reached within eight ck cycles at ss 125 C and at ff −40 C.
