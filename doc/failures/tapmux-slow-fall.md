# Slow falling edge of the tap multiplexer

## What failed

The first keesh_tapmux was four AOI2222 gates and a NAND4 (72 MOSFETs). In a testbench with every
tap driven like a line cell output and the DTC input plus 10 fF of wire as load (800 MHz,
schematic), its rising delay was 106 ps at tt, 27 C, 1.8 V, but its falling delay was 550 ps.

The second cut had a tri-state inverter for each tap into four group nodes and a NAND4 (108
MOSFETs). In the segment testbench with keesh_dtc at tt, 27 C, 1.8 V and 800 MHz (schematic, tap 0,
vctrl 0.865 V), it rose in 137 ps and fell in 486 ps, so the DTC input was low for under 300 ps of
each period and the DTC took 292 ps at code 0 instead of about 95 ps.

## Cause

When the selected tap falls, its group node rises through the tap pfet, and the tap can only take
about 2.8 fF of gate before the line step moves. In the second cut that pfet was 0.64 um and the
group node carried a NAND4 input sized to lift the DTC input (33 fF) plus its wire. The NAND4 then
pulled the DTC input down through four nfets in series.

The DTC precharges its ramp in a window that opens when its input falls and lasts about 350 ps at
tt and 470 ps at ss, 125 C. Its input must stay low for about 400 ps at tt and 550 ps at ss, 125 C,
or the code-0 delay grows (117 ps at 350 ps low at tt, 282 ps at 350 ps low at ss, 125 C, in the
DTC testbench). A multiplexer skewed for the rising edge (tap nfet 1.3 um, NAND4 pfet 8 um) rose in
117 ps but fell in 358 ps at tt, and at ss, 125 C the DTC then missed its precharge.

## Fix

The taps now feed two groups of eight merged by a NAND2, so the DTC input falls through two nfets.
Each tap drives a low-Vt nfet of 1.0 um and a pfet of 1.4 um (the same 2.8 fF of gate), and the
select devices sit next to the rails. In the segment testbench at 800 MHz (schematic, tap 0) the
multiplexer rises in 183 ps and falls in 307 ps at tt, 219 and 359 ps at ss, 125 C, 1.71 V, and 148
and 243 ps at ff, -40 C, 1.89 V. The DTC input stays low for at least 480 ps at tt and 461 ps at
ss, 125 C, and the DTC takes 98 ps at tt and 141 ps at ss, 125 C at code 0. The rising edge is
about 45 ps slower than in the second cut (see segment-code0-delay). The cell has 102 MOSFETs.
