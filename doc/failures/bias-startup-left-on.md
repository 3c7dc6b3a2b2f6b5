# Start-up pull-down left on in the bias core

## What failed

The first operating point of keesh_bias (tt, 27 C, 1.8 V, schematic) had the start-up node at
0.71 V instead of near 0 V, so the start-up nfet kept pulling current from the mirror gate and the
core current was wrong.

## Cause

The core ran at about 1.4 uA, so the gate of the nfet that discharges the start-up node sat at
0.67 V. That nfet (1 um wide, 0.5 um long) could not sink the current of the pull-up pfet.

## Fix

The core current was raised to about 4.4 uA, the discharging nfet was widened to 4 um and the
pull-up pfet was lengthened to 8 um (see "Start-up pull-up too long for the ss models"), so it
sources about a microamp. The start-up node sits below 15 mV at every corner that was run.
