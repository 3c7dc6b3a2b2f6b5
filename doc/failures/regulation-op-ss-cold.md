# Regulation operating point failed at ss -40 C

## What failed

With the filter's amplifier in place, the regulation run of the segment bench stopped at ss
-40 C before its transient: gmin stepping failed, source stepping left "singular matrix: check
node xdtc_load0.pg", and the bench rejected the run. The regulation bench at the same corner
overflowed in the kit's resistor model (xrv of a load DTC) in its first iteration.

## Cause

The amplifier's output starts unset, and the first Newton step put vctrl, and with it the DTC
gate resistors, far outside their range. The regulation deck also stepped gmin in 20 steps,
which failed where the default dynamic stepping converges.

## Fix

Both decks set vctrl, hold and the integrating node near their levels with a .nodeset, and the
regulation deck keeps ngspice's default gmin stepping.
