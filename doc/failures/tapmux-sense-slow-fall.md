# Bank clock input stayed high through a short low phase

## What failed

In the scratch multiplexer deck of tapmux-group-node-settle (five line cells, one keesh_tapmux
with the fine stage's input and a keesh_bankck on sense, schematic, ss 125 C, 1.71 V, 800 MHz),
sense fell 531 ps after the selected tap with today's multiplexer. At 70 % input duty it was
still at 1.49 V when the tap rose again. With the new group pull-up and the same sense it fell in
about 250 ps but was still at 0.56 V at the next rise, the bank clock's fired node had not
cleared (0.31 V against 1.69 V at 50 %), and the multiplexer's rising delay moved 1.2 ps more at
70 % duty than with sense settled.

## Cause

sense was a NAND of the four group nodes with four 0.84 um nfets in series, and it drives the
bank clock's input, about 12 um of gate. The series stack could not pull it down within the low
phase.

## Fix

sense is built like out: one 1 um pfet a group and, in each group, a 1 um select nfet in series
with a 1 um data nfet. In the same deck it rises 205 ps after the tap (172 ps before) and falls
241 ps after it (531 ps before), and at 70 % duty it is at 0.20 V when the tap rises again.
