# Detector hysteresis from the set-reset latch

## What failed

With a NAND set-reset latch driven straight from the sense nodes sb and rb, the flip point of a
rising d depended on the previous decision. In the detector testbench at tt, 27 C (schematic), it
moved by about 5 ps (a scan in 5 ps steps) between a previous 0 and a previous 1. Putting the sb and rb gates at the bottom
of the NAND stacks brought this to 0.6 ps, and to 2.4 ps when the x1 and x2 precharge devices were
also removed.

## Cause

The NAND device that a sense node drives sees a gate load that depends on the stored state, and the
output that is about to change couples back into its own sense node. The side that has to flip the
latch is therefore the slower one. Without x1 and x2 precharge, the side that discharged last cycle
also starts lower.

## Fix

Two small inverters (si, ri) now isolate sb and rb, and they drive a NOR set-reset latch. The x1 and
x2 precharge devices stay. The hysteresis at ss, 125 C is 0.18 ps for a rising d and 0.26 ps for a
falling d.
