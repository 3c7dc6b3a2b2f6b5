# Multiplexer group node did not settle within a short low phase

## What failed

In the segment bench on commit 42326b5 (schematic, ss 125 C) the multiplexer rose in 159 ps and
fell in 346 ps, so segment A's output was high 66 % of the period, and at 66 % input duty B's
rising delay moved 5.15 ps. A scratch deck on the same commit showed why (five line cells driven
from keesh_ibuf, one keesh_tapmux with the fine stage's new input and 5 fF as load, a bank clock
on sense, 800 MHz, schematic, not committed): at 70 % input duty the group node had only reached
1.29 V of 1.71 V and the output 0.76 V when the next rise came, so the rising delay fell by
31.5 ps at ss 125 C (16.4 ps at 66 %). Each group node was pulled up through the tap pfet and
its select in series and carried 25 fF.

The attempts, all in that scratch deck at ss 125 C, 1.71 V (rise and fall are tap 2 to the
output, the shift is the rise at 66 % duty against 50 %, and the steps are the delays between
selecting taps 0 to 4, from the pad):

| Attempt | Rise | Fall | Shift at 66 % | Steps (ps) |
|---|---|---|---|---|
| Today's tri-state slots | 150.6 | 349.2 | -16.42 | 85.3, 84.9, 85.0, 83.4 |
| Tri-state, tap pfet 4 um, select 5 um, tap nfet 2.8 um | 140.4 | 242.4 | -2.32 | 94.3, 93.1, 93.3, 91.3 |
| One pfet a group, gated from the tap before the selected one through a pass gate | 115.9 | 140.3 | -0.15 | 86.3, 94.8, 86.4, 84.6 |
| As above, the pass gate fed from a buffer on each tap | 129.9 | 267.9 | -1.34 | |
| Pull-up gated from the group node and cut by a delayed copy of it | 159.2 | 376.6 | +38 | |
| Pull-up gated from the inner node of the slot below, pulled up by a small pfet | 127.5 | 230.4 | -0.71 | 87.0, 84.4, 84.3, 83.5 |

The pull-up gated from the tap before was fast and settled, but that tap charges the pull-up's
gate (about 5 fF) only while the slot above it is selected. Tap 0 is the segment input, driven by
the receiver, and barely slows, so the step from tap 1 to tap 2 came out 8.4 ps long at ss 125 C
(7.3 ps at tt, 6.7 ps at ff -40 C). Buffering the tap before its pass gate took one whole coarse
step (75 to 140 ps at ss), so the pull-up was still on when the selected tap rose. The
self-timed pull-up needed the tri-state slot to lift the group node to its detector's trip (about
0.8 V) first, which took 250 ps at ss. The inner-node pull-up drew 0.24 mA at ss through the
slot below's tap nfet while that tap was high.

## Cause

A tap pfet in series with its select can't lift a group node of about 20 fF within the 375 ps low
phase at 70 % duty at ss 125 C, where pfets are weakest, unless it is as wide as the tap nfet and
more, and every tap then carries it. A single pull-up a group is wide enough, but its gate must
turn off before the selected tap rises, and only the tap before the selected one does so early
enough.

## Fix

keesh_tapmux uses the pull-up gated from the tap before the selected one (slot 0 takes its own
tap) with a 2.5 um pfet and 0.42 um pass gates, which keep that tap's lag near 4 ps at ss 125 C.
Slots 0 and 1, whose tap before is the segment input, have narrower selects (2.5 and 2.3 um
against 2.8) so that they lag by the same amount. In the scratch deck the multiplexer rises in
110.6 ps (tap 0: 119.5) and falls in 176 ps at ss 125 C, its rise moves 0.43 ps at 66 % and
0.74 ps at 70 % duty, and the steps are 85.0, 85.2, 85.3 and 83.1 ps (today's 85.3, 84.9, 85.0 and
83.4). The select-width match tracks the lag only roughly: the step from tap 1 to tap 2 is 1.1 ps
long at tt (67.3 against 66.2 ps) and 1.6 ps at ff -40 C (53.0 against 51.4 ps).

The segment bench on commit dcf1b8e (schematic, 800 MHz, today's fine stage, which still has the
12 um input) gave:

| Corner | Code-0 delay | Multiplexer | Fine stage | Shift at 38 % | Shift at 66 % | Short pulses |
|---|---|---|---|---|---|---|
| ss -40 C | 286.5 ps | 117.8 ps | 168.9 ps | 3.22 ps | 2.45 ps | 0 |
| ss 27 C | 272.6 ps | 119.0 ps | 153.6 ps | 0.93 ps | 0.34 ps | 0 |
| ss 125 C | 277.8 ps | 122.8 ps | 156.9 ps | 0.59 ps | 0.65 ps | 0 |
| tt 27 C | 223.3 ps | 92.0 ps | 131.3 ps | 0.49 ps | 0.50 ps | 0 |

At ss -40 C today's fine stage takes twice its regulated full scale behind the new multiplexer
(segment-full-scale-cold), and the shifts there come from it: the multiplexer alone moves 0.06 ps
at 38 % and 0.24 ps at 66 % in the scratch deck at that corner.
