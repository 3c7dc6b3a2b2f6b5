# Segment B slower than segment A in the master

## What failed

The first whole-core loop run at tt, 800 MHz (`make loop`, schematic) never saw early high: the
code ran down to 0 and stayed there, although one segment in the segment bench delayed a quarter
period at code 8.8. A two-segment check (receiver, A and B at a fixed code, ideal vctrl of 0.862 V,
a scratch deck not kept in the project) gave at code 0: A 288 ps, B 408 ps, master 696 ps, over the
625 ps of half a period, so the master could not lock at any code.

## Cause

The fine stage delays only the rising edge, and the multiplexer falls about 120 ps slower than it
rises, so a segment stretches the high phase of its output. At code 0 the output of A is high for
815 ps of 1250 ps. B's multiplexer stretches it again, so B's DTC input was low for only 250 ps,
less than the DTC's precharge window (about 350 ps at tt). The window was still open when the input
rose, the precharge device fought the discharge switch through a weak pull-up on its gate, and B's
delay grew by 120 ps.

## Fix

Partly. In keesh_dtc the window was shortened (xzn from 0.6 to 1.1 um), and the pull-ups that end
the precharge and release the plates when the input rises (xgp1, xdp1) were widened, so a rising
input ends the window at once. The same check then gave A 282 ps and B 256 ps at code 0, A 354 ps
and B 317 ps at code 31: the master can lock, but B is now 26 to 37 ps faster than A, because its
ramp starts from a precharge that was cut short. Since the slave equals A, this leaves a systematic
quarter-cycle error of about half that difference (13 to 18 ps) before mismatch.

The shorter window cost the regulated full scale. In the segment bench (`make segment`,
schematic, tt, 27 C) fs_error_pct went from -4.3 % to +16.8 % and carry_step_min_ps from -1.8 to
-18.7 ps, so the replica DTCs of the fine regulation, driven by sharp 50 % edges, no longer match a
segment's DTC, driven by the multiplexer. The cause inside the DTC was not isolated.

In the characterisation run of the loop bench (tt, 800 MHz, codes held for two cycles) the master
is still not monotonic beyond tap 0: 603 ps at code 0, 708 ps at 31, 797 ps at 32, 867 ps at 63,
975 ps at 64 and 979 ps at 95. B's bank takes its code on the fall of its own DTC input, which comes
after the next edge has entered B, so B's first edges after a tap change are not its code's, and its
fine-0 codes are slowest where its precharge is cut shortest.

The loop bench now finds the lock code from the master itself (segment B after the segment under
test in its characterisation run) rather than from twice one segment. A lasting fix needs a
multiplexer whose falling edge is as fast as its rising edge, or a fine stage whose delay does not
depend on its input's low time. The lockpoint bench, which would measure the error, is not built
yet.

In the CI run of commit 8beb238 the loop bench locked at tt, 800 MHz with the master's lock code
predicted at 21.6 and a final mean code of 15.25. At ss, 800 MHz segment B gave no output edge at
all in the characterisation run, and at ff, 800 MHz the master reached half a period at code 31.5.
