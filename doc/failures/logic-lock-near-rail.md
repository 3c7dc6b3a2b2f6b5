# Lock on the approach to a noisy rail

## What failed

In the first run of the reworked logic testbench (tests/rtl/keesh_logic_tb.sv, Icarus 13.0), the
noisy-rail case loaded code 505 with early 1 except one decision in six, and code 6 with early 0
except one decision in six or nine. Lock was asserted at update 7 near 511 and at updates 10 and 11
near 0, and it held at the rail for the rest of the case. Steps at the rail were already no
updates.

## Cause

On the way to the rail a wrong decision makes a reversal, and a few updates later the code reaches
the rail and turns there on the next wrong decision. Near 0 the turns were at code 3 and at code 0,
three updates apart, which met the reversal gap of 3 and the lock window of 8. After the gear shift
the tracking threshold of 5 keeps the code at the rail, and one wrong decision in six or nine keeps
the run in one direction under sixteen, so lock is never lost.

## Fix

A turn at code 0 or 511 never asserts lock (rtl/keesh_logic.sv, gained). The testbench's checker
applies the same rule, and the noisy-rail cases now start two and six codes from each rail with one
wrong decision in six and in nine, and run from reset as well. None of them locks. Lock points at
509 and 2, whose limit cycles touch the rails, still lock at their other turn.
