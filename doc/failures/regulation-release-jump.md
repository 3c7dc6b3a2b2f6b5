# Hold jumped at the preset release

## What failed

In the segment bench's regulation run (schematic, tt, 27 C, 800 MHz) the first share after the
preset was released lifted hold from 0.777 V to 0.833 V, and vctrl followed. The replica full
scale went from +13.7 % to -17.3 % in five updates and was still at -13.6 % after nine, so the
segment run started far from its settled point (fine_settled_error_pct -14.4 %).

## Cause

The preset held both the integrating node and hold at vstart. In normal operation the share
samples the integrating node at the end of the update windows, when the adding charge has
arrived and most of the mirrored removing charge has not, so hold settles about 50 mV above the
integrating node's mean. Under the preset both nodes were forced to the same level, and the
first free share moved hold by the whole difference at once.

## Fix

The preset now holds only hold (both switch pairs of keesh_frpreset on hold). The integrating
node keeps its own level and shares with the held hold in every update, so the release finds
the filter in its normal state. The same run then went from +10.6 % to +0.7 % in nine updates
without overshoot.
