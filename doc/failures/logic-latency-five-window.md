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

None in the logic. The window is a register, rtl/README.md gives the spacing of the reversals
against L and asks for a window of 10 at L = 5, and the testbench runs L = 5 with a window of 10 and
checks that a window of 9 never locks there. The loop model must take L from the measured loop and
set the window to more than 2L - 1.
