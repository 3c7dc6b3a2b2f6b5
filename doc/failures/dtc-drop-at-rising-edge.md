# DTC code applied at the rising edge was too slow

## What failed

The first DTC dropped the unselected bottom plates and opened the discharge path from a buffered
copy of `in`. In the schematic transient at tt, 800 MHz, code 0 took about 190 ps from `in` to `out`,
against 110 ps allowed at ss 125 C.

## Cause

The plate drivers, the precharge device and the discharge switch load `in` with about 40 fF, so two
inverters sit in front of the ramp. The precharge device also had to be off before the plates fell,
and from one buffered node it turned off last, which made the start voltage depend on the code.

## Fix

The code is now applied in the low phase. A window after the falling edge of `in` precharges the ramp
with every plate at vdd, and the plates take their code level when the window closes. The rising edge
of `in` only turns on the discharge switch. Code 0 now takes 100 ps at tt and 107 ps at ss 125 C
with an inverter-pair drive (schematic, DTC testbench at the settled vctrl). It still takes 147 ps
at ss -40 C, over the 110 ps budget.
