# Leaf decks printing failed measurements and wrong loads

## What failed

At tt, 27 C (schematic, commit 42326b5) the cell deck printed step_enable_shift as failed and the
decoder deck printed every selects, selected and enables figure as failed, though the log showed
each value once before. The cell deck's cell_power read 1.97 mW for two four-cell chains, and the
line bench's replica step read 55.2 ps against a line step of 65.9 ps. The line bench also held
its multiplexer output at tap 10 from the two-cycle hold of tap 11 on (line-sweep-stall).

## Cause

In batch mode ngspice evaluates the .meas lines again after a .control block that runs the
transient, and numparam cannot substitute a param measurement a second time ("insertnumber:
fails"), so the last value printed was "failed". keesh_frpulse's ports are win, stop, p and pn;
both decks gave the pulse gate a tap as its output (p) and, in the cell deck, ground as another
output, so a pulse gate fought the tap it was meant to load. The line bench tied the code
register's load high, so the register reloaded on every falling edge and stable was low when the
bank's capture came for every tap past 10.

## Fix

The control blocks end with quit. Every tap of the cell deck and the replica taps of the line bench
drive the stop input of one pulse gate, as in the fine regulation. The line schedule raises load
in the cycle of each new code, as the divider does, and its sweeps step one tap every two cycles.
At tt (commit 7527069) the cell deck then reads a rising step of 64.9 ps and 1.09 mW, and the
line bench steps of 65.8 to 66.2 ps through tap 15 and a replica step of 65.1 ps.
