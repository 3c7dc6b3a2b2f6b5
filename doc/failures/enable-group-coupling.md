# Selected tap's path moved by the taps that the register started

## What failed

In the segment bench at ss, 125 C, 1.71 V, 800 MHz (schematic, working tree after commit 42326b5
with the latch of bank-select-float fixed), the multiplexer path of the last tap-5 edge before the
jump to tap 10 was 2.9 ps longer than the edges before it, and that of the last tap-0 edge before
the jump to tap 5 0.9 ps longer. The last tap-10 edge before the jump to tap 15 did not move.

## Cause

Cells 1 to tap+1 ran, and the cell enables come straight from the code register, which loads a
cycle before the bank takes the code. A jump up therefore started the taps above the selected one
while it was still selected. An unselected tap that toggles couples into its group node through
the select devices' shared drains, so the selected path moved whenever a tap of the same group of
four started or stopped: tap 7 for the jump from tap 5, taps 2 and 3 for the jump from tap 0, and
none for the jump from tap 10, where tap 11 already ran.

## Fix

None kept. Cells were run to the end of the selected tap's group and one cell beyond (cells 2 to 4
always, 5 to 8 from tap 4, 9 to 12 from tap 8, 13 to 16 from tap 12; commits c422b95 to deccd20),
so every tap of the selected group toggles whatever the tap and the register only starts or stops
taps of other groups, whose nodes are idle. In the segment bench at ss, 125 C (commit a83c902,
with the selects also held at their rails) the last edges before the jumps from tap 2 to tap 5 and
from tap 5 to tap 10 then moved by under 0.02 ps, the line's power at tt with tap 2 selected was
349.5 uW against 349.3 uW, and at tt, -40 C the segment bench had no short pulse where the CI run
of ff60c3e had two. But with the earlier bank latch, gmin and source stepping failed in the
segment bench at ss, -40 C (commit 7527069) and the transient operating point had not finished
after 20 minutes; with the enables of the first code added to the nodeset (commit deccd20) source
stepping still failed in the bench, though it completed in a copy of the deck cut to 0.2 ns. The
enables were taken back (commit 1ea358f). The effect belongs with the multiplexer's coupling into
its group nodes as much as with the enables, and was passed on with its interface notes.
