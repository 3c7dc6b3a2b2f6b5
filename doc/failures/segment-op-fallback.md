# Segment runs started from the wrong vctrl

## What failed

After the bank latches got keepers, the segment bench at ss, -40 C, 1.71 V (schematic, run
seg_ss_m40) printed fs_error_pct 329 %, delay_min_ps 369 and dtc_delay_ps 223, and the carry bench
at tt (run carry_tt_d) measured a fine full scale of 185 ps against a coarse step of 67 ps. The
same carry bench at tt a few changes earlier (run carry_tt_c) had measured 66 ps.

## Cause

In those runs gmin stepping and source stepping both failed, and ngspice found the operating point
in its transient form, which ignores the .ic lines. vctrl started at 0.14 V instead of the settled
0.876 V (tt), so the fine stages ran far too slowly for the whole run.

## Fix

The master deck sets the code register and every bank latch (q, mid and the keeper node) to the
first scheduled code with a .nodeset. At tt the operating point then converges at the first try.
At ss, 125 C it still falls back to the transient form, so the deck also holds vctrl and xfr.cpo
at their settled values through switches that open 0.3 ns into the run.
