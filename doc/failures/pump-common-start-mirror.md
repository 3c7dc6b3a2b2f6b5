# Common-start pump lost the removing charge

## What failed

The first common-start pump took its four pulses from one pfet unit row each and sent the two
removing pulses into a diode-connected nfet mirror. In the regulation bench
(benches/finereg.sp, schematic, tt, 800 MHz) vctrl climbed from 0.874 V to 0.948 V over nine
updates and then turned, and the replica full scale ended at 41.4 ps against 63.3 ps wanted
(ratio error -34.6 %). A pump alone with 200 ps pulses, four to an update, showed why:

| Quantity | Figure |
|---|---|
| Adding charge into out at 0.85 V, each update | 16.7 fC |
| Removing charge, first update from idle (w=4 l=1 mirror) | 0.2 fC |
| Removing charge, third update (w=4 l=1 mirror) | 18.3 fC |
| Adding charge with out at 0.3 V and at 1.0 V (w=1 l=0.15 switches) | 18.9 and 15.6 fC |
| Adding charge with out at 0.3 V and at 1.0 V (w=2 l=0.5 switches) | 18.7 and 18.1 fC |

## Cause

The mirror's input sat near 0.05 V between updates, so the first removing pulses only charged
its gates and the charge reached out over several updates. The steered node of each source also
shares charge with its target at every edge, by an amount that depends on the target's voltage.
The adding pulses landed on out (about 0.85 V) and the removing pulses on the mirror input (0.1
to 0.7 V), so the two halves of each pair no longer cancelled. Every pulse includes the time
from the window to code 0 or c1 as well, so the error is scaled up by those delays: with the
longer switches a 0.3 V difference still leaves about 9 % in the settled full scale.

## Fix

The removing pulses now land on md, a node with out's capacitance that an amplifier holds near
a filtered copy of vstart, the level that the filter's hold stays near. The amplifier drives
the mirror's gates, and equal keep-alive currents into md and out keep the mirror conducting
between pulses, so the mirror copies them out of out and they cancel. The switches are w=2 l=0.5. With equal
pulses on both halves, out on 200 fF and 1 Mohm, the net charge settled at 0.016 fC an update
against 36 fC through each half.

The mirror's lag leaves out about 20 mV under hold for most of an update, while md sits at its
reference. The amplifier's pair is therefore unequal, so md settles under the filtered vstart.
With the reference side twice as wide the regulation bench settled at +0.4 % at tt instead of
-2.3 %. It is one and a half times as wide, because the segment's full scale sits about 3 %
above the replica's (see replica-line-offset.md).

Three ways of holding md failed first. Referred to out, the amplifier had no hold on md at all,
because the copy pulls from out the same charge as the input takes from md. Referred to hold,
every step of hold was copied out of out a second time, which added to the loop's own step
and made it ring. Referred to out through a 20 ns filter, with md's capacitor halved, the
regulation bench overshot to -13 % at tt.
