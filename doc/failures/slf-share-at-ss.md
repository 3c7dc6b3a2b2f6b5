# Loop filter switch did not share at ss and cold

## What failed

With the steered pump in the regulation bench (benches/finereg.sp, schematic, tt, 800 MHz), the
integrating node still sat 21 mV above vctrl when the share ended (0.918 V against 0.897 V).
At ss -40 C the standard-Vt switch is worse: near 0.9 V the nfet half has less than its
threshold of gate drive and the pfet half about 0.1 V of overdrive.

## Cause

A transmission gate of standard-Vt devices conducts poorly near mid-supply, and vctrl settles
between 0.8 and 0.95 V. At the slow corner and -40 C both halves lose more of their drive.

## Fix

Both halves of the share switch are now low-Vt devices.
