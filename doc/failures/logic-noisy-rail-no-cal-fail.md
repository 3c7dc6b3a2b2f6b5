# No cal_fail at the end of a noisy run at 511

## What failed

With the two-run lock rule in place, the logic bench's noisy_rail_511 case ended its 8 us run with
cal_fail low and the code at 0 at every corner, and failed with 39 of 100 other noise seeds.

## Cause

One wrong decision in six made most searches end in tracking below the lock point instead of at
511. A search that ended in tracking deasserted cal_fail, and a loss of lock at the rail restarted
the search without counting as a failure, so the sequence could circle through searches, walks and
restarts until the run ended.

## Fix

Only lock, restart and reset deassert cal_fail, so one failure before lock leaves it asserted and
the next failure stops the sequencer. A loss with the code at the rail that the decisions push
against fails the search. A late read in the climb is taken only when the next decision is late
too, so one wrong decision can't end the climb. With 400 other seeds the case then failed with 14,
in 13 because no search had failed by the end of the run.
