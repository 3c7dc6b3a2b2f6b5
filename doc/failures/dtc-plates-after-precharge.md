# DTC plates still moving when the precharge ended

## What failed

With the plates at their code level during the precharge window, stepping the code every cycle gave
a DNL of 3 to 4 LSB at tt (schematic transient, code changed 225 ps after the falling edge of `in`).
The step into code 0 from code 31 was the worst.

## Cause

A code that arrives late in the low phase moves the plates while the precharge device is already
turning off, so part of the step never reaches the ramp. A pull-down node shared by all plates also
pulled a newly deselected plate low by charge sharing.

## Fix

Every plate is held at vdd until the precharge device is off, and takes its code level afterwards,
so the floating ramp moves by the full step whenever the code arrives. Each plate has its own
pull-down pair, with the gate on `pgd` next to the plate. At the settled vctrl the same run now
gives a DNL of 0.15 LSB at tt, 0.11 at ss 125 C, 0.41 at ss -40 C, 0.66 at ff -40 C and 0.09 at
ff 125 C. The ff -40 C figure is still over the 0.5 LSB limit.

In the second round each plate is driven by a NAND of its inverted bit and a release line, and
benches/dtc_dnl.sp (all 32 codes, each held two cycles, vctrl from vstart, signoff sim, schematic)
gives 0.09 LSB at tt and 0.12 LSB at ss -40 C. That bench was not run at ff.
