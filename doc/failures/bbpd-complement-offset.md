# Detector offset from a local complement of d

## What failed

The first detector fed its sense amplifier with d and a complement made inside the cell. In the
detector testbench at tt, 27 C (schematic), q flipped with d 20 ps after ck for a rising d and
39 ps after ck for a falling d. Deriving both phases from d through inverters moved the figures to
+3.9 ps and −20.7 ps, still 25 ps apart. Close to the flip point the latch could stop half way, with
rb held near 0.85 V, after the complement input turned off during evaluation.

## Cause

The two inputs never switched together. Near the clock edge they were both off for a moment on one
d edge and both on for a moment on the other, which moves the decision by a different amount for
each edge. A full-swing input that turns off during evaluation also removes the discharge path of
the side that was ahead.

## Fix

The sense amplifier now compares d with ck on two equal input devices, and d carries dummy gates so
both pins load alike. Two aligned rising edges then balance. In the same testbench the rising-d
offset lies between -0.6 and 0 ps at tt, at ss 125 C and -40 C, and at ff -40 C. A falling d is
still judged late, by 27 to 55 ps, because it is compared with a rising ck and the result depends on
how fast the latch settles.
