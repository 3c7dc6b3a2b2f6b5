# DTC code-0 delay still above its budget at ss

## What failed

benches/dtc_history.sp (signoff sim, schematic, vctrl from vstart) gives a code-0 delay of 148 ps at
ss -40 C and 153 ps at ss 125 C, against 110 ps budgeted at ss. At tt it is 124 ps, at ff 99 to 117 ps.
The full scale at vstart is 80 ps at ss -40 C and 78 ps at ss 125 C, close to the coarse step the
regulation aims at there, so the regulated delay will be about the same.

## Cause

After the input edge the ramp needs about 25 ps at ss -40 C to fall the 0.15 V from its code-0 start
level to the trip, and the comparator, the latch and the output inverter then take about 30, 40 and
40 ps. The comparator output rises only as fast as the ramp overdrives it, about 9 mV/ps at that full
scale, and each later stage sees a slow input edge. An inverter with a fanout of four takes 70 to
95 ps at ss -40 C here, so three stages and the pedestal cannot fit in 110 ps.

## Fix

Not fixed. Resetting the latch straight from the input, taking the plate and precharge logic off the
latch node, a 4 um low-Vt set device and an 8 um output pfet took the candidate of this round from
151 ps to 142 ps at ss -40 C with vctrl from vstart (full scale about 80 ps, scratch DTC bench). The
first-round stage, at a vctrl that gives the same full scale in the same bench, takes 141 ps, so at
equal full scale this round gained nothing: the standard-Vt input switch (see dtc-idle-leak-hot) costs
about 8 ps. A smaller pedestal (more coupling units) was faster but broke the DNL at code 0 (see
dtc-code0-pedestal). Reaching 110 ps needs a comparator whose gain does not rely on the ramp slope,
or one stage fewer between the ramp and the output.
