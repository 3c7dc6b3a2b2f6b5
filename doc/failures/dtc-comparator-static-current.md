# DTC comparator draws current while the ramp waits at code 0

## What failed

benches/dtc_history.sp at ss -40 C gave 0.85 mW for the DTC alone at code 0, 800 MHz (its own
supply, power_code0_mw), against about 0.4 mW budgeted at tt.

## Cause

At code 0 the ramp floats between 1.0 and 1.15 V for most of the period, just above the
comparator's trip point (about 0.87 V). The low-Vt first stage, which holds its trip point within
0.1 V over corners, then conducts through both devices for the whole wait.

## Fix

Not fixed. A header on the first stage switched by the inverted input would remove the static
current, but the inverted input arrives 15 to 20 ps after the rising edge, close to the time
the ramp needs to reach the trip at code 0. This was not simulated.
