# Charge pump lost charge in its pfet switches

## What failed

The first pump steered a pfet source and an nfet source with switch pairs driven rail to rail. In a
schematic pump testbench with 60 ps pulses, the adding path delivered about 27 % less charge than
the removing path at ss 125 C, and the ratio error at tt moved from -3 % to -6 % as `out` went from
0.85 V to 1 V.

## Cause

The pfet pair sits about 1 V above ground, so both switches are nearly off while their gates cross
near mid-supply. The source node charges up during each edge, and the loss depends on the corner.
The two paths were not alike, so the errors did not cancel.

## Fix

Both paths now steer an nfet tail (32 and 31 units of the same device) into a pfet diode. The adding
diode is mirrored into `out`, and the removing diode is mirrored twice to pull from `out`. Dummy
diodes keep the tails on between pulses. A half-unit keep-alive current keeps every mirror on, since
without it the mirrors lost up to half of their charge at ss 125 C.
