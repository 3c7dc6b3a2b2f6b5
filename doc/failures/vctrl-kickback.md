# Discharge gate kicked by every ramp

## What failed

In the first closed-loop run at tt, a separate DTC pair on the same `vctrl` showed a full scale of
105 ps while the replicas settled at 89 ps, and `vctrl` carried about 70 mV of ripple (schematic,
fine-regulation testbench, 800 MHz).

## Cause

When the discharge switch closes, the tail node rises and couples into the gate of the discharge
device. Each DTC moved the shared `vctrl` at its own time, so every DTC saw a different voltage
during its ramp. The replicas also ran only during updates, so their history differed from the
other DTCs.

## Fix

Each DTC has its own 10 kohm and local capacitor on the gate of its discharge device, so its own
kick is the same in every DTC and the kicks of the others reach it filtered. The replicas run on
every ref cycle and only the pulses are gated, and each replica has an edge driver like the tap
multiplexer output. A separate DTC now matches the replicas to about 0.6 %.
