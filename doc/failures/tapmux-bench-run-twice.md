# Multiplexer and input-buffer benches printed no spread

## What failed

benches/tapmux.sp printed tap_spread = none at every corner on commit 42326b5 (signoff sim, tt,
ss 125 C and ss -40 C, schematic), and signoff read a figure named s from the same log. ibuf.sp
printed load_mismatch = none the same way.

## Cause

ngspice in batch mode runs a deck's .control block, whose run simulates the circuit, and then
simulates the circuit again for the batch run. On the second pass each .meas with param= had
already been replaced by its value and failed with "insertnumber: fails", and signoff took the
last value printed. Each deck also cost twice its CPU.

## Fix

Both decks end their .control block with quit after the last echo, so the circuit runs once: at
tt the tapmux deck prints tap_spread = 0.061 ps and takes 7 s, the ibuf deck load_mismatch =
0.092 ps (commit debcd7d).
