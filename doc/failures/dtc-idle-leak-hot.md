# DTC ramp leaked during an idle gap at ff 125 C

## What failed

In benches/dtc_history.sp at ff 125 C (schematic, second-round candidate with a low-Vt input switch),
the first code-31 edge after a 20 ns idle gap came 1.19 ps early, and the full scale after the gap
was 2.56 % off its steady value (fs_diff_idle_pct). Code 0 moved by only 0.16 ps.

## Cause

Two leaks drain the floating ramp while it waits at code 31. The precharge device injects charge as it
turns off and leaves the ramp about 0.17 V above vdd at ff 125 C, so its drain junction and its reverse
channel conduct a little. The low-Vt input switch, with about 2 V across it, leaks some tens of nA at
ff 125 C. At code 0 the ramp waits near 1.3 V and both leaks are much smaller, so the full scale
changes with the length of the gap.

## Fix

The input switch is a standard-Vt device, the precharge device is high-Vt, and a 3 um high-Vt dummy
on the hold line takes back part of the injected charge. A low-Vt switch with the dummy still gave
0.99 % (scratch run of the same bench at ff 125 C). With the standard-Vt switch the bench gives 0.38 %
at ff 125 C (signoff sim, schematic). The standard-Vt switch costs about 8 ps of code-0 delay at
ss -40 C.
