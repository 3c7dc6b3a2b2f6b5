# DTC ramp drained into the switch node at high codes

## What failed

A second-round candidate put the cut device above the input switch and ended the precharge on the
ramp level alone, so that the plates could take their code inside the high phase at any duty. In
benches/dtc_history.sp at tt (schematic) the code-31 delay moved by 1.04 ps between 35 % and 65 %
input duty, and the full scale with alternating codes was 1.6 % off at 35 % duty.

## Cause

The cut was re-armed while the ramp floated, connecting it to the node above the input switch. For
codes above about 10 the ramp waits above vdd - Vt, so the nfet cut was only barely on and the node
kept charging from the ramp for hundreds of picoseconds. The start level then depended on how long
the ramp had waited before the next rising input, which is set by the duty.

## Fix

The input switch is back at the top of the stack, and the precharge lasts until the input is low and
the ramp is high, so the ramp never floats while a switch below it is half on. The same bench gives a
rising-delay shift between 35 % and 65 % duty of at most 0.07 ps at tt and 0.17 ps at ss -40 C.
