# Low-swing pump rails moved with every switch edge

## What failed

A pump with saturated steering switches driven between low-swing rails (hn, lp) did not hold its
rails. In the pump bench (benches/cp.sp, schematic, tt), lp rose from 0.46 V to 0.67 V over
a few pulses, the adding tail's drain sat 0.27 V below vdd with about 0.6 V of overdrive (in
triode), and the delivered current changed by 7 % from out = 0.6 V to out = 1.1 V.

## Cause

Each switch edge moves one switch gate's charge (12 to 26 fC for the pfet switches) into the
on rail. A rail biased by a diode and a resistor of 10 to 30 uA cannot take that back within an
update, and the steered node follows the rail. SKY130's standard pfet also needs about 1.15 V
of source-gate voltage for 5 uA per um at 0.5 um length, so the tail and the switch did not fit
under 1.71 V with out near 1 V.

## Fix

The steered sources now have cascodes (low-Vt pfet tail and cascode on the adding side), and the
switches swing rail to rail, so no rail carries switching charge. The dummy node is held at out by
a unity-gain amplifier, so the small steered node changes little when the current moves.
