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

None yet. Either the testbench steps the code no faster than the divider's load, or the bank needs
a way back when its tap stops, such as enables taken from the bank rather than the register.
