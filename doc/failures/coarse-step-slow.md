# Coarse step above its target

## What failed

The first keesh_cell (second stage nfet 2.4 um, starving devices three times the switches) gave a
coarse step of 107 ps at tt, 27 C, 1.8 V and 133 ps at ss, 125 C, 1.71 V. The run was the 16-cell
line testbench at 800 MHz with keesh_bias, a tap-multiplexer input on every tap and 3 fF of tap
wire (schematic). The targets are about 58 ps at tt and at most 82 ps at ss, 125 C.

## Cause

The kit's devices are too slow for two stacked inverters under this load. With the starving gates
tied to the rails (vbn at vdd, vbp at 0), the present cell still needs 74 ps at tt and 94 to 96 ps
at ss (-40 and 125 C) in the same testbench. A cell 1.5 times as wide in every device, with
keesh_bias, gives 77 ps at tt and 94 ps at ss, 125 C for 1.48 mW per line at tt. The pfet at
l = 0.3 um carries about a quarter of the nfet current per um, so the starving pfets must be wide.

## Fix

The starving devices were widened to about five times the switches and the first stage was sized
close to the second, so starving now adds only 6 to 13 % to the unstarved step. The step is 71 to
106 ps over every corner and temperature in that testbench, at 1.09 mW per line at tt. This does
not meet the targets of about 58 ps at tt and at most 82 ps at ss, 125 C. Meeting them needs a
change of the loop's numbers (step, search stride, fine full scale) rather than of the cell.
