# Segment full scale doubled at ss -40 C with the faster multiplexer

## What failed

In the segment bench at ss -40 C, 800 MHz (schematic, commit dcf1b8e) the regulation settled
within 0.1 % of its replica cell, but the segment's fine stage took 447.4 ps at code 31 against
286.5 ps at code 0, a full scale of 161 ps against a mean coarse step of 83.5 ps (fs_error_pct
+98.8). The rising delay then moved 3.2 ps at 38 % duty. On commit 42326b5 the same bench read
-1.3 % at nearly the same vctrl (0.880 V against 0.874 V).

| Commit | Fine stage at code 0 | Fine stage at code 31 | Input high |
|---|---|---|---|
| 42326b5 | 151 ps | about 235 ps | about 870 ps |
| dcf1b8e | 169 ps | about 340 ps | about 720 ps |

At ss 125 C the same commit read +4.2 % and at ss 27 C +3.5 %.

## Cause

Not isolated. Only the multiplexer changed in the segment: its output now rises about 30 ps
sooner and falls about 190 ps sooner, so today's fine stage, whose precharge and plate release are
timed from its own input edges, sees a shorter high phase and a longer low phase than it was
tuned for. The regulation's replicas are driven from the reference, not through a multiplexer, so
they do not show it.

## Fix

None in this round. The fine stage is being rebuilt with a 6 um input and a precharge that ends on
the ramp's level; the segment bench at ss -40 C has to be run again with it.
