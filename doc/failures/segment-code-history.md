# Segment delay depends on the previous code

## What failed

In the segment testbench at 800 MHz (schematic), with the code stepped once a cycle between tap 5
fine 31 and tap 6 fine 0, every output edge came from the code in the bank, but not at that code's
delay. At ff, -40 C, 1.89 V the edges at tap 5 fine 31 came 7 ps early and those at tap 6 fine 0
came 4 ps late, against the same codes held for several cycles. With the code taken on the DTC
input fall at tt, 27 C, 1.8 V, the errors were 8 and 4 ps.

## Cause

At tt the shift splits between the multiplexer, from the tap to the DTC input (about 6 ps), the
line up to the selected tap (about 1.5 ps) and the DTC itself (about 1 ps). The DTC alone, driven
by an inverter pair, shows the same sign when its code steps from 0 to 31 (2.5 ps short on the
first edge at tt). The mechanism inside the multiplexer was not isolated. Its delay is measured
into the DTC input, whose load may itself depend on the previous ramp.

## Fix

Not fixed. Each edge is still within a few ps of its own code, but not within the 2 ps wanted.
