# Fine regulation runs away at ss -40 C

## What failed

benches/finereg.sp at ss, -40 C, 800 MHz (schematic, self-timed DTC replicas gated to the update
cycles) did not settle. From vstart (0.873 V) vctrl fell by about 4 mV an update to 0.828 V
after twelve updates, and the replica full scale rose from 127 to 174 ps against a replica cell
delay of 109 ps, where it should settle at 105.6 ps. At tt the same bench held vctrl at
0.8615 V with a full scale of 83 ps against 84 ps, a ratio error near +2 %.

## Cause

Not isolated. The replicas fire (both edges arrive inside the window), so the pump is the first
suspect. Each of its mirror diodes is a 32 um by 1 um pfet pair, about 0.6 pF of gate, switched
between a 2.5 uA keep-alive and 160 uA during pulses of about 100 ps, far shorter than the
mirrors' own settling. The charge that reaches the filter then depends on the large-signal
settling of one mirror on the adding side and two on the removing side, which differs with the
corner and temperature.

## Fix

Not fixed. The pump needs output switching with sources that stay on (dummy paths held at the
output's voltage), so that the charge is set by the tail current and the pulse width alone, and
the same change removes the keep-alive charge (design review E8).
