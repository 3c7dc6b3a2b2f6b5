# Window closed the pulse gates before the stop edges reached them

## What failed

At ss -40 C, 800 MHz (benches/finereg.sp, schematic) the removing pulse ended at the end of the
window instead of at the stop edge, and the full scale drifted to 67 ps against a 109 ps cell.
The window (refg) was high for only 518 ps, and the cell's stop edge reached the replica output
428 ps after the window opened.

## Cause

The window entered the gate's nand directly, while the start and stop edges reached it through
two or three inverters, about 200 ps at ss -40 C. The gate therefore closed before a stop edge
that had arrived in time.

## Fix

The window passes four inverters before the nand, one more than the stop edge. The replica
outputs fall 230 ps (ff) to 400 ps (ss) after the window closes, so the later close cannot
catch their falling edges.
