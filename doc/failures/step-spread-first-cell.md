# Coarse step spread read from the line alone

## What failed

The segment bench at ss, 125 C, 1.71 V, 800 MHz (schematic, commit 42326b5) printed a coarse step
spread of 6.3 % (5.3 ps, 2.0 LSB). The line's own steps, timed on one edge with every cell
running, were 84.6 to 84.9 ps except the first, 90.0 ps.

## Cause

The first cell is driven by the segment input. In segment A that is ref, which the receiver drives
with three segment inputs and 15 fF of wire on it, so its edge is slower than a tap's and the
first cell takes 5.4 ps longer. The multiplexer's tap-0 devices see the same slow edge, and the
path from tap 0 to the fine-stage input was 5.1 ps longer than from tap 1 (carry bench, same run),
so the delay to the fine stage steps by 85.0 ps from tap 0 to tap 1, like every other step. The
figure added to the line's offsets a multiplexer correction interpolated between taps 0, 5, 10
and 15, which kept the first cell's 5.4 ps and spread the tap-0 path over five steps.

The multiplexer's paths also differ from group to group, by up to 2.5 ps at ss, 125 C (the sense
gate loads its four group nodes unequally), and the edges next to a code change carried the
effects of bank-select-float and enable-group-coupling.

## Fix

The step spread is now taken from selected taps: each tap's delay to the fine-stage input is the
line's offset plus that tap's multiplexer path, measured at the taps the schedule holds (0, 2, 5,
10 and 15) on the first edge that follows an edge of the same code, and used for the other taps
of the same group. Tap 2 was added to the schedule for the first group, because tap 0 is driven by
the segment input. The line's own spread is still printed (line_step_spread_pct, 5.0 to 8.4 %).
The segment bench read (schematic; commit 1ea358f, the design of commit 42326b5, except where the
commit 7527069 with the group enables of enable-group-coupling is named):

| Corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| ss | 2.12 % | 2.08 % (7527069) | 1.24 % |
| tt | 0.85 % (7527069) | 0.51 % | 1.43 % (7527069) |
| ff | 1.66 % | 1.41 % (7527069) | 1.43 % (7527069) |

At ss the first cell's longer step is not quite cancelled by the tap-0 path: at -40 C the first
cell took 6.7 ps more than the others and the tap-0 path 5.9 ps more than tap 2's, so the step
from tap 0 to tap 1 was 0.8 ps over the mean, and the first group's path was 0.9 ps longer than
the second's, which shortened the step from tap 3 to tap 4 by as much (2.12 %). Matching the two
at every corner needs the first cell's input edge to be a tap's edge (a buffer ahead of the
segment, about one cell delay on the code-0 path) or a first cell sized against the receiver's
edge, which would leave segment B, driven by a fine stage, unmatched; neither was tried. Segment B
was not run with its taps probed.

## Later: the figure moved to the carry bench

With the multiplexer whose group pull-up is gated from the tap before the selected one, the
selected slot's pass gate slows that tap by about 4 ps at ss, and every later tap with it. The
line's offsets are timed on an edge at code 480, where only taps 14 and 15 carry that lag, so the
segment bench's figure put about 4 ps into the step from tap 13 to tap 14: it read 6.7 to 8.6 % at
ss and tt (commit de6b0c4 with the static bank latch, schematic), where the carry bench, which times
every tap with that tap selected, read 3.3 % (ss), 4.5 % (tt) and 5.0 % (ff). The row now holds
the carry bench's figure (carry.step_spread_pct), and the segment bench no longer prints a spread.

## Later: a first cell sized against the receiver's edge

With the pass-gate pull-up of the multiplexer, the first group's steps grew again (4.81 % in the
line bench at tt on commit 8465369). The first cell is now keesh_firstcell, with a wider input
nfet, and tap 1 carries the pass-gate lag of the later taps; see the failure note "Coarse steps of
the first group long". Segment B's first cell, driven by segment A's fine stage, was not timed.
