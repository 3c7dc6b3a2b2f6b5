# Code step reaches the multiplexer after the next tap edge

## What failed

In the segment assembly at tt, 27 C, 1.8 V and 800 MHz (schematic, DTC stand-in), the code was
stepped between tap 5 at fine 31 and tap 6 at fine 0. Every code was taken at the DTC output fall
and no pulse was shorter than a quarter period, but the first multiplexer output edge after each
step was mistimed: 134 ps late after a step down (279 ps after tap 5 instead of 145 ps) and up to
39 ps early after a step up.

The same happens with the present cells and keesh_dtc. In the segment testbench (schematic, 800
MHz, code stepped once a cycle between tap 5 fine 31 and tap 6 fine 0, output loaded by keesh_ibuf
and 10 fF), the new select reached the multiplexer X after the old tap fell:

| Corner | X (ps) | T/2 - s - 40 ps | Worst edge against its code |
|---|---|---|---|
| tt, 27 C, 1.8 V | 605 to 631 | 501 | about 70 ps |
| ss, 125 C, 1.71 V | 792 to 812 | 483 | 70 ps |
| ff, -40 C, 1.89 V | 471 to 501 | 512 | 7 ps |

## Cause

The select changes after the multiplexer fall, the DTC fall, the bank clock and the latch. At tt
these take 221 to 238 ps, 164 to 186 ps, 129 ps and about 90 ps. The neighbouring tap rises again
T/2 - s after the selected tap falls, less the high-time stretch of the input buffer (about 20 ps),
so after a step down the new tap is already high when it is selected and the multiplexer output
rises at that moment.

## Fix

Only partly. keesh_bankck is now an inverter, one AOI21 and a 20 um driver, and the latch's
select-on devices are larger, so the DTC output fall reaches the select in 213 ps at tt and 281 ps
at ss, 125 C (bank testbench, 21 latches and 30 fF of clock wire), against 280 and 358 ps before.
This meets the limit only at ff, -40 C. Taking the code on the fall of the DTC input instead of its
output removes the DTC fall from the path. In the same testbench that gives X of 457 to 477 ps at tt
(every edge within 8 ps of its code), but still 588 to 626 ps at ss, 125 C. The capture point is
left at the DTC output.

Later, with the input buffer removed from the segment (see segment-code0-delay), the segment bench
at tt showed the failure plainly. With the code stepped once a cycle, the first edge after each
coarse step down came one coarse step late (63 after 64 measured 568 ps against 474 ps on the way
up) and fs_error_pct read +50 %. The bank clock input was moved to the DTC input (keesh_segment,
xbck). In the same bench (`make segment`, schematic, tt, 27 C, 1.8 V) every first edge is now within
about 10 ps of its code on the way up and down, except across the group boundary between taps 7 and
8 (up to 36 ps), fs_error_pct reads -4.3 % and no pulse is shorter than a quarter period. In the CI run
of commit 8beb238 the same bench counted no short pulse at tt and ff but 8 at ss, -40 C, where the
path is still too slow at 800 MHz.

