# DTC discharge path could not carry the full-scale current

## What failed

The first draft of the self-timed fine stage put the binary array of 1 um MIM units straight on
the ramp. A full scale of 31/32 of a coarse step then needs 31 units times vdd per full scale:
about 2.2 mA at ss (3.2 fF units, 79 ps) and 2.9 mA at ff (2.0 fF units, 41 ps). A DC sweep of
the discharge stack (input switch 8 um, cut switch 8 or 16 um, discharge device 24 to 32 um at
0.3 um, ramp held at 0.87 and 1.05 V; scratch decks, not kept in the project) gave at most
1.5 mA at ss 125 C, with 0.7 V across the input switch.

## Cause

The charge of one step is fixed by the smallest MIM unit (1 um, capm.1) and by vdd. The input
switch sits at the top of the stack with its source well above ground, so it saturates, and a
switch wide enough for 3 mA would load the input with about 30 fF against the 15 fF allowed.

## Fix

The array now sits on its own DAC node and reaches the ramp through eight units, which divides
each step by about five. The discharge current is 0.7 to 1 mA, the input switch is a 4 um
low-Vt device, and vctrl settles near 0.86 V at tt (finereg bench, tt).
