# Pulse gates stretched the cell pulse more than the full-scale pulse

## What failed

In the regulation bench (benches/finereg.sp, schematic, tt, 800 MHz) the adding pulse was the
full scale plus 61.4 ps and the removing pulse the cell delay plus 66.5 ps. With the steered pump
this 5 ps difference alone moved the ratio by about 6 %. The old pump's mirror settling had
hidden it.

## Cause

The start and stop inputs of keesh_frpulse went through different numbers of inverters with
different loads, so the gate's offset depended on the input edge rate. The replica DTC outputs
and the replica cell outputs have different edges, and c1 was driven by a cell whose own input
came from an edge driver, so even c1 and c2 differed.

## Fix

Start and stop now pass two identical inverters with identical loads before the gate, and the
replica cell's driver is itself driven by a cell (xlead), so c1 and c2 have the same shape. The
difference fell to about 1 ps in the same run.
