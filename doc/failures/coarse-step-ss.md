# Coarse step over 82 ps at ss

## What failed

With both stages of keesh_cell starved by the shared pair of starving devices, a chain of cells
driven by keesh_ibuf and loaded on every tap like the replica cell (pulse-gate input and 3 fF,
schematic, 800 MHz, keesh_bias) gave these rising steps:

| Corner | Rising step | Falling step |
|---|---|---|
| ss, -40 C, 1.71 V | 100.9 ps | 85.8 ps |
| ss, 125 C, 1.71 V | 95.4 ps | 85.0 ps |
| tt, 27 C, 1.8 V | 75.1 ps | 67.2 ps |
| ff, -40 C, 1.89 V | 57.8 ps | 53.7 ps |
| ff, 125 C, 1.89 V | 61.7 ps | 55.9 ps |

The step must stay under 82 ps at ss and over 42 ps at ff at every temperature. The rising step was
also 10 to 15 ps longer than the falling one, so every tap's high time shrank by that much per
cell and tap 15 was high for 525 ps of a 625 ps input high phase at tt.

## Cause

The second stage drives the next cell, the multiplexer input and the tap route through the shared
starving pfet, which at ss, -40 C added about 16 ps to the step. The enable device, moved into the
first stage so that a disabled cell holds its output low, put a third device into the rising path.

## Fix

Partly. Only the first stage is starved now, through a pfet of 24 um and an nfet of 12 um at twice
minimum length. The second stage (pfet 5 um, low-Vt nfet 2.8 um) runs from the rails, the first
stage is a little smaller (3.6 and 1.7 um) so the previous tap is lighter, and the enable device
is 8 um. In the same chain the rising step became 83.9 ps at ss, 125 C and 50.5 ps at ff, -40 C.
In the line testbench with the multiplexer the mean step is 82.4 ps at ss, -40 C (replica cell
81.2 ps) and 85.1 ps at ss, 125 C (replica 83.7 ps), so ss, 125 C is 3 ps over the target.

A faster sizing (starving devices 30 and 15 um, first-stage nfet 1.9 um, second stage 5.4 and 3 um)
gave 78.6 ps at ss, 125 C and 47.4 ps at ff, -40 C in the chain, but in the line testbench at ss,
-40 C and 125 C the bank then closed during a code change at tap 9 and the multiplexer output
stuck high (see bank-capture-late), so that sizing was not kept. Less starving means the step
follows the supply more than before; the supply-induced jitter bench has not been run on this cell.
