# Loop bench stuck in its operating point

## What failed

The loop bench at tt, 800 MHz (`make loop`, schematic) stopped at its 30-minute limit inside the
lock-point run, after the block runs had taken 567 s of CPU. The lock-point deck (receiver, A, B,
code register, detector, fine regulation) had used over 18 CPU minutes without writing a point,
and the acquisition run's copy of the same deck went past 35 minutes. Its log ended at "Transient
op started", after gmin stepping and source stepping had both failed on a singular matrix at the
ramp of an idle fine stage (xdtc_load_s.ramp).

## Cause

A fine stage at rest has its precharge off and its ramp held only by the DAC capacitors, so the
ramp has no DC path. The solver could not place it, and ngspice fell back to its transient
operating point, which crawls through a deck of this size. A nodeset on the precharge gate did not
help, because the resting state has that gate off.

## Fix

Every resting fine stage (the idle loads, each segment's own stage and the two replicas) now
starts with `.ic` on its ramp at the supply, which is the state the precharge leaves. gmin
stepping then completes at once. The same lock-point deck run on its own (scratch copy, tt,
800 MHz, 55.4 ns) took 414 s of CPU, of which 99 s went to expanding the kit's subcircuits and
315 s to the transient.
