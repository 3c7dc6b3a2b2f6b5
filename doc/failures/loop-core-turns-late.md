# Whole core turning two updates after the model

## What failed

The loop bench at tt, 800 MHz (schematic, commit ea23790, block runs with the regulation settled
over 24 updates) stopped with no figure: the whole-core run ended one update after its first
reversal, short of the two that code_error and lock_held need. The lock-point run had early flip
above code 58 (master delays 619.0 ps at code 58 and 622.5 ps at code 59 on the last edge of each
code), and both runs started at code 56. The model turned six updates in, at code 61. The core
still read early with code 60 in the segments and first read late at 67.7 ns, so it turned eight
updates in. The same bench at tt on commit 8465369, with the regulation run over 9 updates, made the
same decisions, with early's edges within 0.04 ns of these. At ff, -40 C on commit 3825998 the core had instead turned
after four updates against the model's six (agreement_pct 66.7 %).

At ff, -40 C on commit ea23790 the lock-point run itself failed: early read 1 at codes 87 to 89
and 91, and 0 at 90 and 92 on. The master's first edge after each code change was 1.5 to 3 ps
longer than the third edge of the same code (for example 625.3, 622.6 and 621.8 ps), which is
about one code of the master's 2.5 ps a code there.

## Cause

Two effects, neither mended here:

- The fine stage's code history. The first edge after a code change is late by up to a code at ff
  and ss (design review S2: the DAC node floats below ground after a change from code 31 to 0).
  The lock-point run reads the last edge of each code; the core's detector sees every edge, so
  near the flip its decisions follow the first edge after each step.
- The whole core is not the lock-point deck. In a rerun of the ff core deck of commit 3825998
  (ngspice run by hand with more vectors saved), vctrl went from its starting 0.785 V to 0.742 V
  in 20 ns and back to 0.763 V at 100 ns, moving the master's delay from 622 to 645 ps. The block
  regulation run then ended at -10 % replica error, still moving 1.3 % an update (9 updates after
  the release). With 24 updates it settles (ff -40 C: -1.5 %, vctrl 0.769 V, moving under
  0.3 mV an update), but at tt the core still turned two updates late.

## Fix

The regulation run now lasts 24 updates after the release, and the whole-core run two spare
updates past the model's reversal and its tail, so a core that turns up to two updates late still
gives its power, lock_held and code_error, and model_agreement fails on its own row. The code
history belongs to the fine stage (design review S2). The model's lock code and the whole-core run's
start, which the next rework of the loop bench changes, are left as they are; model_agreement,
lock_typical and power stand in signoff/pending with the figures of the CI run.
