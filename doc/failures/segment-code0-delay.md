# Segment delay at code 0 over the limit

## What failed

In the segment testbench at 800 MHz (schematic, keesh_bias, keesh_dtc with vctrl set for a fine
full scale of 31/32 of a step, output loaded by keesh_ibuf and 10 fF, tap 0 and fine 0), the delay
from the segment input to its output (50 % rising to 50 % rising) was:

| Corner | vctrl (V) | ibuf rise | multiplexer rise | DTC rise | Segment delay |
|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 0.865 | 61 ps | 183 ps | 98 ps | 342 ps |
| ss, 125 C, 1.71 V | 0.84 | 76 ps | 219 ps | 141 ps | 436 ps |
| ss, -40 C, 1.71 V | 0.87 | 75 ps | 189 ps | 188 ps | 452 ps |
| ff, -40 C, 1.89 V | 0.86 | 50 ps | 148 ps | 77 ps | 274 ps |

The specification's limit is 280 ps at every corner and temperature, and the loop needs well under
a quarter period (312 ps at 800 MHz).

## Cause

Four inverting stages lie between the segment input and the DTC input: two in keesh_ibuf, which
must stay non-inverting because keesh_obuf starts with it, and two in keesh_tapmux. The
multiplexer drives 33 fF of DTC input plus 10 fF of wire from a tap that can take about 2.8 fF. Over
the multiplexers tried (two or four groups, two or four stages, low-Vt nfets, tap devices split
between 0.9/1.5 and 1.3/1.0 um), the rising and falling delays at tt added up to at least 430 ps.
The DTC needs its input low for about 400 ps at tt and 550 ps at ss, 125 C to precharge its ramp,
so the multiplexer cannot give up its falling edge for a faster rising one. The DTC alone takes 95
ps at tt, 113 ps at ss, 125 C and about 150 ps at ss, -40 C at code 0 with a full input low time.

## Fix

Partly. The input buffer was taken out of the segment: the segment input now drives the first cell
and tap 0 of the multiplexer directly, and keesh_ibuf became a replica of that input load with a
restoring inverter, used where a net must be loaded like a segment input (the dummies on refb, the
auxiliary buffer, the first stage of keesh_obuf). The receiver's output stage was made three times
wider for the heavier segment inputs (ref rises in 62 ps at tt), and the DTC output inverter was
widened to P 8.4 um and N 2.8 um for the next segment's input. The bank now takes its code on the
fall of the DTC input (see retiming-latency).

In the segment bench (`make segment`, schematic, tt, 27 C, 1.8 V, 800 MHz) the code-0 delay was
then 290 ps: 190 ps from the segment input to the DTC input and 100 ps through the DTC. After the
DTC's window was shortened (see master-b-slow) the same bench gives 285 ps. This is below a quarter
period at 800 MHz at tt, so the loop can lock there, but still over the 280 ps limit.
At ss it stays over a quarter period, so the loop cannot lock at 800 MHz at ss. The row stays
pending with the figures of the last CI run.
