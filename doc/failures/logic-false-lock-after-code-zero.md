# False lock after one wrong read of code 0

## What failed

With the two-run lock rule in place, the logic bench's noisy_rail_0 case at ss locked at code 182
with 43 of 200 other noise seeds (9 at tt and 2 at ff), and its pass rule asks for no lock.

## Cause

The case adds 250 ps to every delay, so the master is past half a period at code 0 and passes a
full period at code 60. Between codes 60 and 182 it reads early, and at 182 it is at 3T/2. When the
single decision read at code 0 was one of the wrong ones, the climb went on, found the codes above
60 early and locked at 3T/2.

## Fix

The code is 0 through the whole bias wait, so the trial at code 0 after a bias wait is judged by a
vote of the decisions in the wait, an up/down count that saturates at ±7. Over 400 seeds the case
then never locked at any corner.
