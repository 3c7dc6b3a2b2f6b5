# Runt at the multiplexer output on a jump of several taps up

## What failed

In the segment bench at tt, 27 C, 1.8 V, 800 MHz (schematic, run seg_tt_f) the multiplexer output
fell for 34.5 ps in the first cycle of the jump from code 0 to code 160 (tap 0 to tap 5), and the
bench counted one short pulse. The same bench at ss, -40 C (run seg_ss_m40_c) left the edges of the
jumps from tap 5 to tap 10 and from tap 15 to tap 2 unread.

## Cause

The bank moves its selects about 350 ps (tt) after the selected tap rises. A tap five steps
further up rises 5 x 67 = 335 ps after the old one and was still low when it was selected, so the
output followed it down until it rose. A one-tap step is safe because the new tap rises within
the multiplexer delay.

## Fix

None yet. A jump of more than about four taps up needs its capture after the new tap has risen,
for example from the new tap's own group node, or in the low phase where both taps are low.
