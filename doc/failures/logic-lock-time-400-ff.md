# Lock time over 2 us at 400 MHz, ff

## What failed

The logic bench (make logic-bench, synthetic figures) with the logic's first reset values locked
cold_start_400_ff in 2.04 us, over the 2 us of the specification. tt and ss took 1.94 and 1.82 us.

## Cause

After the bias wait (34 edges of 20 ns) the search ran twelve trials of the 5-cycle search wait
(code 0, the climb to 480, one bisection and five fine bits), 60 edges or 1.2 us, before tracking
started. The plan's budget for the search is 0.72 us.

## Fix

The search wait is 4, which still covers the transistor loop's latency of about 4. The trial at
code 0 is read on the first edge after the release, because the code has been 0 through the whole
bias wait. The fine search stops at c[1], because tracking settles the last code in at most one
update. The worst search of the bench's cases is then 42 edges, and the bench gives 1.70, 1.62 and
1.70 us at tt, ss and ff, with the lock rule of logic-noisy-walk-lock.md, which costs one run more.
