# Keep-alive source gave a seventh of its current

## What failed

A keep-alive source drawn as six fingers of the pump's 1 um by 2 um pfet unit (w=6 nf=6)
delivered 0.65 uA where six units of the 32-finger source give 4.3 uA (operating point, tt, the
pump's own bias). A four-finger version (w=4 nf=4) stopped the simulator with "Vsat at current
temperature is not positive".

## Cause

The kit's pfet_01v8 model picks its bin from the device's drawn size, and the bins for two,
four and six fingers of 1 um do not match the one for eight and more. With the gate at the
pump's unit bias, a finger carries 0.72 uA in devices of 8 to 32 fingers, 0.86 uA at one or two
fingers, 0.11 uA at six fingers, and four fingers does not simulate.

## Fix

Every current that must match the unit is drawn with eight or more fingers. The keep-alive
sources are eight fingers at twice the length, and their match to each other is what counts.
