# Receiver coupling at the outputs

## What failed

A receiver variant had its weak cross-coupled pair (pfet 2 µm, nfet 1 µm) between out and outb
instead of between the first-stage nodes. In the receiver testbench at ss, 1.71 V, −40 C and 800 MHz
(schematic), the rising edge of out came 23.8 ps after the falling edge of outb, against 8.4 ps with
the coupling at the first stage.

## Cause

Each output edge has to overpower the opposite device of the coupling pair. At ss and −40 C the
pfets are relatively weak, so the rising output is slowed more than the falling one and the
imbalance grows.

## Fix

The coupling stays on the first-stage nodes a and b only. The edge-to-edge skew that remains comes
from the rise and fall imbalance of the output stage and is listed with the receiver figures.
