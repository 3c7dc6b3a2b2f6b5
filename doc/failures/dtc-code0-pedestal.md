# DTC DNL at code 0 with more coupling units

## What failed

To bring the code-0 start level closer to the trip, the coupling from the DAC node to the ramp was
raised from eight to twelve units. benches/dtc_dnl.sp at ss -40 C (schematic, scratch candidate) then
gave a DNL of 1.38 LSB at the step from code 0 to code 1, against 0.15 LSB with ten units.

## Cause

At ss -40 C the supply is lowest and the MIM capacitance highest relative to the junctions on the
ramp, so the DAC swing is largest and the code-0 start level fell to within about 10 mV of the trip.
Code 0 then crossed while the ramp was still in its first, faster drop after the input edge, before
the discharge current had settled.

## Fix

The array keeps eight coupling units. The code-0 start level is then about 0.15 V above the trip at
ss -40 C, and benches/dtc_dnl.sp gives 0.09 LSB at tt and 0.12 LSB at ss -40 C (signoff sim, schematic).
