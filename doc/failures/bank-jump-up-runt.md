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

## Seen again

In the segment bench of the CI run of commit ff60c3e (schematic, 800 MHz) the jump from tap 0 to
tap 5 gave a 173 ps low pulse at the segment output at tt, -40 C: the code register enabled cells
2 to 6 while the input was high and the bank took the code about 150 ps later in the same cycle,
so tap 5's first high phase was a 250 ps start-up pulse. At ff the jump down from tap 15 to tap 2
(13 taps, about half a period) gave a 109 ps low pulse at -40 C and 28 ps at the fine-stage input
at 27 C: the bank switched 340 ps after tap 15 rose, when tap 2 had already fallen. The logic's
search climbs three taps at a time at its default stride, but a restart from code 0 after loss of
lock is a jump down of many taps. Still no fix.

## Seen again with the group enables, since taken back

In the segment bench at ff, -40 C (schematic, commit 7527069) the jump down from tap 15 to tap 2
left the fine-stage input low for 77 ps; at ss, 125 C and at tt, 27 C and -40 C the same schedule
gave no short pulse. With the cell enables now set by group, the register also disables cells 5
to 16 while tap 15 is still selected, and the last tap-15 edge before the capture came 3.4 ps late
as their enables fell. Still no fix: the capture would have to wait for the new tap's own level,
or the bank would have to walk one tap a pulse.

## Seen again on the jump from code 511 to 80

In the segment bench (schematic, 800 MHz) the jump down from tap 15 to tap 2 that leads into the
duty codes loses one edge at every corner. On commit 8465369 at ss, 125 C the capture waited for
stable, the selects moved after tap 15 had fallen while tap 2 was high, and the fine-stage input
made a 52 ps low and a 193 ps high pulse (short_pulses 2, one unread edge). On commit 0c554fa, where
a capture is armed only while sense is low, the bank takes code 80 one edge later, while tap 15
and tap 2 are both high, so the two edges merge into one long high phase: no short pulse, one
unread edge. At ff, -40 C tap 2's next edge rises only 25 ps before tap 15 falls, so there is no
time at which both are high. The selects moved while tap 15 was high and tap 2 low, and the
fine-stage input was low for 97 ps (short_pulses 1). On a jump down of less than half a period of
delay only a narrow band of capture times keeps both the last old pulse and the first low phase
over a quarter period, and a longer jump always merges two edges. Still no fix: the bank would
have to walk one tap a pulse, which is not built.
