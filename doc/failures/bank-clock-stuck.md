# Bank clock stopped by a quiet tap

## What failed

In the first run of the line testbench (`signoff sim signoff/keesh.toml line --corner tt --at
temp=27`, schematic, 800 MHz, code stepped one tap a cycle from tap 12 down to tap 0), the
multiplexer output stopped high from the cycle after the step from tap 12 to tap 11 and never
toggled again, even at tap 0. The step from tap 11 to tap 12 a few cycles earlier had already
given one edge between the delays of the two taps.

## Cause

The bank is clocked only by the fall of its own multiplexer output. The cell enables follow the
code at once, while the bank takes the code at its own capture. When the bank holds a select on a
tap whose cell is already quiet (a capture in the middle of a code change, or any jump down of
more than one tap), the quiet tap is held high, the multiplexer output stays high, and no further
bank clock comes. In that run the bank clock also came about 520 ps after the multiplexer fall,
because the first delay stage of keesh_bankck carried a 20 fF capacitor, so the capture fell on
the code change at tap 12.

## Fix

keesh_bankck now has a watchdog. A node charged by two long pfets is emptied by every bank pulse.
If no pulse comes for about 30 to 75 ns it holds the bank open, so the bank takes the decoder's
select, the multiplexer output toggles again and the watchdog drops. The capture delay stage lost
its capacitor: the bank clock now rises about 265 ps after its input falls at tt (bankck
testbench). The watchdog never fires in normal operation: its node stays below 0.02 V at every
corner in the same testbench.

Later the watchdog was removed. A disabled keesh_cell now holds its output low, and the bank takes
its code on the rising edge of its multiplexer (see bank-capture-late), with the decoder's enables
falling slowly so that the selected tap keeps running until the bank has moved. No node of
keesh_bankck depends on a timeout any more.
