# First edge after a carry unlike the second

## What failed

With every select held at its rail (bank-select-float) and the cell enables of
enable-group-coupling, the carry bench (schematic, 800 MHz, commit a83c902) still read the first
edge after a carry up to 0.91 LSB (up) and 1.06 LSB (down) away from the second edge at the same
code at ss, 125 C, 0.09 and 0.52 LSB at tt, 27 C, and 0.32 and 0.70 LSB at ff, -40 C, against the
0.2 LSB of the carry_first_edge row. The line's tap times did not move between the two edges.

Split into the multiplexer (selected tap to fine-stage input) and the fine stage (fine-stage input
to segment output), first edge less second:

| Corner | Step up in a group | Step down in a group | Step across groups | Fine stage |
|---|---|---|---|---|
| ss, 125 C | +0.4 to +2.0 ps | -1.7 to -3.1 ps | +1.9 to +2.9 ps | -1.3 to +1.2 ps |
| tt, 27 C | under 0.1 ps | under 0.2 ps | up to +0.9 ps (down) | -0.3 to +0.6 ps |
| ff, -40 C | under 0.05 ps | under 0.05 ps | under 0.05 ps | -0.5 to +1.2 ps |

With the new latch in the second rank too (commit 97b17b4), the fine stage's part at ff, -40 C
reached +3.9 ps, because its plates then took the fine bits later.

## Cause

Not isolated. The selects and the cell enables are static through both edges. In the
multiplexer, what changes at a capture is which tap devices connect to the group node, and the
inner nodes of the tap that was selected and of the one that now is start the next edge from
another state than in steady operation; with the latch of bank-select-float the two selects also
overlap longer after a step down. The fine stage's part is its own history at a change of its
fine code, which depends on when its plates take the new code.

## Fix

None yet. The multiplexer and the fine stage are outside this part of the design; the figures
above were passed on with their interface notes.
