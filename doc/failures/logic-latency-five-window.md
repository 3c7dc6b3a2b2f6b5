# No lock at a loop latency of five updates

## What failed

In the same first run, the case that searches and then tracks with a loop latency of 5 (a code
step first seen in the decisions five edges later) never asserted lock with the default lock
window of 8. The code cycled between 196 and 205 around a lock point between 200 and 201.

## Cause

With the acquisition threshold of 1 a code step is followed by L - 1 more steps in the same
direction before the decisions turn, so the code cycles over 2L codes and the reversals lie
2L - 1 updates apart. That is 5 at L = 3, 7 at L = 4 and 9 at L = 5, and a window of 8 only takes
the first two.

## Fix

The lock window's default is now 12, which takes runs of 2L - 1 updates up to L = 6, and the
logic bench's latency_5 cases pass at tt, ss and ff with the reset values (make logic-bench). The
testbench still checks that a window of 9 never locks at L = 5. At L = 5 the default search wait of
4 is also short, which the note logic-short-search-wait.md covers.
