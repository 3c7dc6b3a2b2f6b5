# Search wait shorter than the loop latency

## What failed

With a search wait of 4 and a lock window of 12 as defaults, the logic bench's latency_5 cases at
ss and ff never locked. Later, with a late climb read taken only when the next decision agreed,
latency_5_ss locked at code 280, where the master is at 3T/2, against a lock code of 36.64.

## Cause

At L = 5 a trial held for 4 cycles reads the decision of the trial before. The search ended a
stride or more above the lock point (144 at ss), tracking walked down for sixteen decisions, and
the loss restarted the same search with the same result. With the second read, the first read at
192 was late (the trial before, 96) and the second early (192 itself, past a full period), and the
climb went on into the codes that read early up to 3T/2.

## Fix

A loss before lock, and a second read of a late climb trial that reads early, each lengthen the
search wait by one cycle, up to 6. The second also starts the search again at code 0. The latency_5
cases then lock at every corner, 1.3 to 1.5 us later than at L = 4 in a cold start at 400 MHz.
