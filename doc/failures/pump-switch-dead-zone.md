# Both steering switches off at the crossover

## What failed

With rail-to-rail steering switches driven by a complement (inverter) and a true copy (pass
gate), the removing path delivered about 15 to 21 ps less charge per pulse than its input width
(pump bench benches/cp.sp, schematic, tt, out at 0.6, 0.85 and 1.1 V). The steered node tr dipped
from 0.6 V to 0.37 V at each edge.

## Cause

The two gates cross near mid-supply, where neither nfet switch conducts with its source near
0.6 V. While both are off the tail discharges the steered node. At the turn-on edge the charge
comes back from out, but at the turn-off edge it comes back from the dummy, so out loses it.

## Fix

Cross-coupled gates now drive each pair, so the idle switch turns off only after the other is on,
on both edges of the pulse.
