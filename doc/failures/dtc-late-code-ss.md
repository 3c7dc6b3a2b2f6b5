# DTC plates not settled for a late code at ss -40 C

## What failed

With the code alternating 0, 31, 0, 31 and each change reaching the DTC 150 ps before the rising input,
benches/dtc_history.sp at ss -40 C (schematic, second-round candidates with a NOR gate and an inverter
on each plate) gave full scales 15 to 19 % below the static value. Code 0 after code 31 came 22 ps
late.

## Cause

A bit going from 1 to 0 raised the NOR output through two pfets in series before the plate inverter
could pull the plate down. For the smallest plates, with a 0.42 um pfet and 0.84 um series pfets, this
took about 135 ps from the bit edge at ss -40 C. At code 0 the ramp crosses the trip only 15 to 40 ps
after the input rises, so part of the step landed after the crossing. The first version of the bench
also drove all five bits from one minimum inverter, which made the bits themselves late.

## Fix

Each plate is now driven by a NAND of the inverted bit and a release line. A late 1-to-0 step pulls
the plate down through two nfets, and the bit itself drives only a small inverter. The bench drives
each bit through its own driver sized like the retiming latch's output and prints the measured lead
(code_lead_ps, 153 ps at ss -40 C). The same bench then gives 0.37 to 0.54 % at ss -40 C (signoff sim,
schematic).
