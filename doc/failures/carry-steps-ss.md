# Carry steps and a short low phase at ss

## What failed

With the two-rank bank every edge of the carry bench carries a scheduled code at tt and at ss,
125 C, but the carry steps at ss are still out of their 0 to 2 LSB rows. In the carry bench at
ss, 125 C, 1.71 V, 800 MHz (schematic, run carry_ss_f) the steps up measured 4.8 to 7.0 LSB and the
steps down 2.8 to 7.6 LSB. The multiplexer output was low for 303 ps, under a quarter period, on
the first edge after the step from tap 1 to tap 0, and the five edges at code 31 measured between
379.2 and 385.8 ps.

## Cause

At tap 0 the fine full scale was 71.5 ps against a coarse step of about 85 ps, so every carry
steps by about 5 LSB. Whether the regulation settles short at this corner or the line's step
differs from the replica cell's was not isolated. The multiplexer's output falls about 160 ps
later than it rises (tapmux testbench, tt), so its low phase is short, and a step to an earlier
tap shortens it by one coarse step more. The spread of the edges at one code follows the previous
code, as in segment-code-history.

## Fix

None yet.
