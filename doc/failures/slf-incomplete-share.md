# Loop filter share did not complete in one period

## What failed

The regulation rang for about ten updates after the preset was released, and the integrating node
swung between 0.54 V and 1 V while `vctrl` stayed near 0.87 V (schematic, fine-regulation
testbench, tt, 800 MHz).

## Cause

The share switch was about 4 kohm, so the integrating and hold capacitors equalized to only about
80 % in one period. The remainder stayed on the integrating capacitor and acted as a second
integrator in the loop.

## Fix

The switch is four times wider. The loop now settles to within 2 mV in about eight updates.
