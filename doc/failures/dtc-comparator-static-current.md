# DTC comparator draws current while the ramp waits at code 0

## What failed

benches/dtc_history.sp at ss -40 C gave 0.85 mW for the DTC alone at code 0, 800 MHz (its own
supply, power_code0_mw), against about 0.4 mW budgeted at tt.

## Cause

At code 0 the ramp floats between 1.0 and 1.15 V for most of the period, just above the
comparator's trip point (about 0.87 V). The low-Vt first stage, which holds its trip point within
0.1 V over corners, then conducts through both devices for the whole wait.

This cause was wrong. In the second round the supply of the first-round DTC was split by group in a
scratch run at tt, code 0, 800 MHz: the comparator drew 33 uA of 537 uA. The plate drivers and the DAC
reset drew 158 uA, most of it charge that the rising plates pushed back through the DAC reset device,
and the precharge drivers 165 uA.

## Fix

A header on the first stage switched by the inverted input was tried in the second round and gave a
code-0 delay of 242 ps at ss -40 C, so it was left out. The DAC reset device was removed and the
drivers resized instead; the power that remains is in dtc-power-budget.
