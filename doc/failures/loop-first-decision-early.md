# First decisions taken before the detector had run

## What failed

In `make loop-400` on commit f460b0d at ss, the whole core's first two steps went down (code 110
to 109 and 108) although the run started three codes below the flip of early, and the divider
count failed. Early was high at every reference edge from the first tracking update on.

## Cause

The logic's early synchroniser is two flops clocked by the logic's clock, so its first two
decisions after the boot are the early levels sampled at the last two boot edges, at 4.0 and
4.5 ns. At 400 MHz that is under two reference periods into the run, before the detector's first
decision, and early still held the low level of the operating point. At 800 MHz the same edges
come 3.2 and 3.6 periods in, and early was already valid. The divider's first period after its
start from the operating point was also short (5 reference cycles), and the count began at the
handover.

## Fix

The boot edges start 2.4 reference periods into the run (3 ns at 800 MHz, as before, and 6 ns at
400 MHz), the logic's clock is armed after clk_div's first fall after the handover, and the
divider is counted from the first tracking update. The 800 MHz core deck is unchanged by the
first of these. `make loop-400` on commit 6d6a737 ran the whole core at 400 MHz at tt, ss and ff
with it: every first step went up one code, the divider counted 8 at every update, and each run
turned six updates in, as the model did.
