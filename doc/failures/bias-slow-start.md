# Slow start of the starving bias lines

## What failed

In the bias start-up testbench (keesh_bias with the starving gates of 52 cells, vdd switched on at
1.8 V with every capacitor discharged, tt, 27 C, schematic), vbp took 416 ns to come within 1 % of
its final gate-source voltage. The sequencer waits 0.32 us by default.

## Cause

vbp carries about 6 pF of starving pfet gates as well as its own decoupling capacitor. It starts
near vdd and was pulled down by a single copy of the bias current (45 uA). Close to its final value
the diode-connected pfet works at a large overdrive, so its low transconductance sets a time
constant of about 50 ns.

## Fix

An inverter that trips at 0.63 to 0.68 V watches vbn. While vbn is below the trip point, source
followers lift vbn and vstart and an nfet pulls vbp down. The vbp branch now carries twice the
bias current through a diode of twice the width, and each MIM capacitor was reduced to about 1 pF,
because the cells' own starving gates already decouple both lines to their rails. The worst start-up
in that testbench is now 159 ns (ss, 125 C).
