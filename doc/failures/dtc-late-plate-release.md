# DTC plates released after the next rising edge

## What failed

In the early self-timed drafts (scratch DTC bench with a multiplexer-like driver, 800 MHz,
50 % duty, ideal vctrl, not kept in the project) the plates took their code only after the next
rising input. At tt the ramp started from 1.80 V at code 0 instead of about 1.2 V, went down to
-0.47 V, and code 0 took 253 ps. At ss -40 C the ramp-high detector (weak 4 um long nfet) never
pulled its output low, so the precharge device stayed on into the next discharge.

## Cause

The end of the precharge ran through six gates after the input fell: a 1 um pfet gated by the
input reset the latch node, which carried the output driver and the cut switch, and the
precharge latch, its driver and the plate release followed. At ss -40 C each of these took 40 to
60 ps. The detector's output also drove two 4 um gates through a 4 um long nfet.

## Fix

The input now feeds a small inverter pair. The precharge latch is cleared by an nfet stack of
the inverted input and the buffered ramp-high detector, and drives the precharge devices through
one wide inverter, so the precharge ends three gates after the input falls. The output latch is
reset by a 4 um pfet from the buffered input, and the cut switch has its own driver. In the
scratch bench the plates now settle about 380 ps after the input falls at ss -40 C, inside the
low phase at 50 % duty. At 65 % duty, 800 MHz, this left about 60 ps.

In the second round the precharge latch is cleared by a 2 um inverter of the input and the plates are
released through a NAND and one driver. At ss -40 C and 65 % duty, with the code alternating, the
precharge ends 156 ps and the plates are released 254 ps after the input falls, 147 ps before the
next rising input (scratch run of benches/dtc_history.sp with waveforms). The bench itself gives
0.37 % between static and alternating codes and a rising-delay shift of 0.17 ps between 35 and 65 %
duty at that corner (signoff sim, schematic).
