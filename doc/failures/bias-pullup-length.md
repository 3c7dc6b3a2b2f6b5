# Start-up pull-up too long for the ss models

## What failed

In the fine regulation testbench at ss, 125 C (keesh_bias with the regulation, schematic), ngspice
stopped at the model parameter check on the start-up pull-up of keesh_bias, a pfet_01v8 of
w = 0.42 um and l = 20 um.

## Cause

The kit's pfet_01v8 models have no bin for a length of 20 um at that corner.

## Fix

The pull-up is now 8 um long. It sources about a microamp, which the start-up switch-off nfet still
overrides once the core runs (the start-up node sat at 6 to 14 mV in an operating-point run at tt,
ss 125 C and ff -40 C with the new length).
