# No lock beside a rail with the two-run rule

## What failed

In the first testbench run with the two-run lock rule (make logic-test, Icarus 13.0), the lock
points between 509 and 510 and between 2 and 3 never locked at L = 3.

## Cause

The cycle of such a lock point turns at the rail on one side. A run that ended at a rail did not
fit, so the run before every other reversal never fitted. Near 511 the clipped runs are also only
4 updates long, under the gap of 5.

## Fix

A turn at a rail still never asserts lock, but the run it ends now counts as the first of the two.
Lock points from 2 to 508 lock at L = 3. The lock point between 509 and 510 locks with a gap of 4,
which the testbench checks. A segment within the specification's delay limits at codes 0 and 511
puts every lock point at least 12 codes from either rail (at a step of 82 ps a tap), so neither
case can arise there.
