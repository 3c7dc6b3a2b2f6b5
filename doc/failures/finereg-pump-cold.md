# Fine regulation runs away at ss -40 C

## What failed

benches/finereg.sp at ss, -40 C, 800 MHz (schematic, self-timed DTC replicas gated to the update
cycles) did not settle. From vstart (0.873 V) vctrl fell by about 4 mV an update to 0.828 V
after twelve updates, and the replica full scale rose from 127 to 174 ps against a replica cell
delay of 109 ps, where it should settle at 105.6 ps. At the other corners run, the same bench
settled away from 31/32 of a cell:

| Corner | fref | Settled vctrl | Replica full scale | Replica cell | Ratio error |
|---|---|---|---|---|---|
| tt, 27 C | 800 MHz | 0.862 V | 83.1 ps | 83.7 ps | +2.5 % |
| ss, 125 C | 800 MHz | 0.882 V | 106.4 ps | 104.0 ps | +5.6 % |
| ff, -40 C | 800 MHz | 0.835 V | 66.5 ps | 68.7 ps | -0.1 % |
| ff, 125 C | 800 MHz | 0.809 V | 70.2 ps | 69.4 ps | +4.4 % |
| ff, -40 C | 400 MHz | 0.834 V | 66.8 ps | 68.6 ps | +0.5 % |

At ss 125 C vctrl hardly moved from vstart, although the error calls for more current.

## Cause

The replicas fire (both edges arrive inside the window), so the pump is the first
suspect. Each of its mirror diodes is a 32 um by 1 um pfet pair, about 0.6 pF of gate, switched
between a 2.5 uA keep-alive and 160 uA during pulses of about 100 ps, far shorter than the
mirrors' own settling. The charge that reaches the filter then depends on the large-signal
settling of one mirror on the adding side and two on the removing side, which differs with the
corner and temperature.

The pump bench (benches/cp.sp, schematic, tt) confirmed it on this pump: a 120 ps adding pulse
delivered 8.6 to 9.0 fC and a 240 ps pulse 8.0 to 8.5 fC, so the charge did not follow the
pulse width.

## Fix

The pump now steers cascoded sources that stay on between out and a dummy held at out's voltage,
and its keep-alive currents are gone (design review E8). See pump-rail-kick.md and
pump-switch-dead-zone.md for the steps on the way, and pump-drive-overlap.md for what remains.
