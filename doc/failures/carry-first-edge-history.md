# First edge after a carry unlike the second

## What failed

The carry bench (schematic, 800 MHz, commit 1ea358f) reads the first edge after a carry up to
1.86 LSB (up) and 2.42 LSB (down) away from the second edge at the same code at ss, 125 C, and
0.62 and 1.19 LSB at tt, 27 C, against the 0.2 LSB of the carry_first_edge row. The line's tap
times do not move between the two edges. At ss, 125 C the multiplexer's path (selected tap to
fine-stage input) of the first edge less that of the second is -6.9 to +6.3 ps, and the fine
stage's own delay -1.2 to +1.4 ps.

## Cause

Three parts, and the cell enables of enable-group-coupling besides. The second edge at a code is
the last before the next capture, and in this bench the select it uses floats above the supply
(bank-select-float), so it runs up to 4 ps fast. With the
selects held at their rails by the latch tried in that note and the group enables (commit
a83c902, both since taken back), the multiplexer's first edge still differed from the second:

| Corner | Step up in a group | Step down in a group | Step across groups | Fine stage |
|---|---|---|---|---|
| ss, 125 C | +0.4 to +2.0 ps | -1.7 to -3.1 ps | +1.9 to +2.9 ps | -1.3 to +1.2 ps |
| tt, 27 C | under 0.1 ps | under 0.2 ps | up to +0.9 ps (down) | -0.3 to +0.6 ps |
| ff, -40 C | under 0.05 ps | under 0.05 ps | under 0.05 ps | -0.5 to +1.2 ps |

What changes at a capture is which tap devices connect to the group node, and the inner nodes of
the tap that was selected and of the one that now is start the next edge from another state than
in steady operation; that part is not isolated. The fine stage's part is its own history at a
change of its fine code, which depends on when its plates take the new code: with the slower latch
in the fine bits' second rank as well (commit 97b17b4) it reached +3.9 ps at ff, -40 C.

## Fix

None yet; see bank-select-float for the latches tried. The multiplexer and the fine stage are
outside this part of the design, and the figures above were passed on with their interface notes.
