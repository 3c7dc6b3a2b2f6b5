# Regulation moved 0.5 mV an update

## What failed

In the regulation bench (benches/finereg.sp, schematic, tt, 800 MHz) the steered pump's loop
moved vctrl by about 0.5 mV an update, from 0.863 V to 0.857 V in twelve updates, while the full
scale stayed 12.6 % short. The segment bench gives the loop nine updates from vstart, so its
full scale stayed near the start value at every corner. With the common-start pump and a unity
follower the loop gain was about 0.07 an update.

## Cause

The filter's hold capacitor (0.2 pF) shared every step with vctrl's 4 pF of DTC gate filters,
so each share moved vctrl by about a twentieth of the pump's step. A unity follower removes
that load, but the common-start pump moves about five times its net charge through out in
every update, so the integrating capacitor cannot be made small enough for a fast loop without
out swinging beyond the switches' range.

## Fix

The filter drives vctrl through an amplifier with a gain of two around a filtered vstart, set
by a resistor divider with a capacitor across each resistor for the amplifier's stability. Its
tail is four bias currents, because with one it slewed vctrl by only 6 to 10 mV an update into
the DTC gate filters. vstart was retuned for the 65 ps cell at the same time (diode w=1
l=0.15, 0.79 V at tt, 0.85 V at ss -40 C, 0.75 V at ff 125 C), so the loop starts close to its
settled point.

A gain of four was tried first. In the regulation bench at ss -40 C the loop then overshot from
+4.8 % at the release to -14 % after seven updates and came back by about 0.5 % an update;
with a gain of two it went from +7.2 % to -6.8 % and stayed there.
