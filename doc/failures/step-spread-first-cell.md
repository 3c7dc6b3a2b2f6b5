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
the segment input. The line's own spread is still printed (line_step_spread_pct). With the fixes
of the two notes above the segment bench (commit a83c902) read 1.29 % at ss, 125 C, 0.53 % at tt,
27 C and 1.49 % at ff, -40 C, and the line bench 0.57 % at tt; the line's own spread stays at 5.3
to 6.3 %. The other six pairs of corner and temperature were not run on that commit. Segment B,
whose input is A's fine-stage output, was not run with its taps probed.
