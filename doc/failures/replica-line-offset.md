# Segment full scale above the replica's

## What failed

With the regulation settled, the segment bench (schematic, 800 MHz) read fs_error_pct +4.0 % at
tt 27 C while the replicas of the same run read +0.8 % (fine_settled_error_pct). At ff 125 C and
tt 125 C the segment read +4.0 % and +3.3 %.

## Cause

Two offsets between the replicas and the line add up. The replica cell (64.8 ps at tt) is 1.7 %
faster than the line's mean step (65.9 ps), which lowers the figure. The segment's fine stage
at the same vctrl has a full scale about 4.9 % larger than the code-31 replica's, which raises
it. The replicas fire only in the four update cycles, so their gate filters (3 kohm, 0.8 pF)
carry less of the discharge kick than a segment stage that fires in every cycle.

## Fix

Not removed. The pump's mirror drive is trimmed instead (its reference side 1.5 times xaa, not
twice), which moved the segment figure at tt 27 C from +4.0 % to +2.6 %. Counting only the
last windows of an update, once the replicas' gate filters carry the same kick as a segment's,
would remove the cause.

The replicas' full scale was later found to follow their output load, and the replicas now drive
a segment input copy (replica-output-load.md), which removed the offset at its source. The pump's
trim stays at one and a half.
