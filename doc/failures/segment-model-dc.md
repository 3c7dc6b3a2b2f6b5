# Behavioural segment has no DC solution

## What failed

The first run of the behavioural loop (behavioural/loop_beh.sp, 800 MHz) stopped in the operating
point with a singular matrix at the falling-edge ramp of segment B. Gmin stepping and source stepping
both failed, and ngspice reached a start only through its transient operating point, with that ramp
node at 10 kV.

## Cause

Each ramp in keesh_segment_beh is a 1 pF capacitor charged by a 1 mA B-source current. The reset
conductance is switched off in the input state that charges the ramp, so at DC the node has a fixed
current and no conductance.

## Fix

The deck starts the transient with `uic`, so every ramp starts at 0 V and no operating point is
solved. Any other deck that uses the segment model must do the same. The loop then runs with no
warning and locks at update 15.
