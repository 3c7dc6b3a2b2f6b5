# Line testbench stalls in the one-tap-a-cycle sweep

## What failed

With the code register and two-rank bank in the line testbench (`signoff sim signoff/keesh.toml
line --corner tt`, 27 C, 1.8 V, 800 MHz, schematic, run line_tt3), the multiplexer output stopped
low at 74.2 ns, during the sweep down one tap a cycle, and the bank clock never rose again. The
post script stopped with "no edge in duty cycle 52".

## Cause

The testbench ties the register's load high, so the register moves on every falling ref edge and
stable is low for part of every cycle. A bank whose capture falls in that part skips the edge,
while the cell enables, which come straight from the register, keep following the code. Once the
bank's own tap is disabled, sense never rises and no capture can restart it. In the core the
register loads once in eight cycles, so a bank skips at most one edge.

## Fix

The line schedule now raises the register's load only in the cycle of each new code, as the
divider's load does in the core, and its sweeps step one tap every two cycles. With the cell
enables of enable-group-coupling a tap's own cell also keeps running while its group is selected.
In the short form of the bench (the two-cycle hold of every tap, tt, 27 C, commit 5213670) every
tap to 15 was taken; the bank still has no way back if its own tap stops.
