# Pulse window opened after the stop edges

## What failed

With the four pulses opened by the lead replica cell's output (c0) through a nand gate, the pump
bench (benches/cp.sp, schematic, tt) gave no pulse at all on eight of its ten pumps. The window
rose 180 ps after the cycle's start edge while the stop edges came 65 to 155 ps after it. In the
regulation bench (benches/finereg.sp, schematic, tt, 800 MHz) the window rose about 40 ps after
c1 and 20 ps after the code-0 replica, so the code-0 and c1 pulses were missing and vctrl climbed
away from its settled level.

## Cause

A pulse gate only starts a pulse when its stop input is still low as the window rises. The
window's own delay (the nand gate, the buffer and four gate loads) was longer than the earliest
stop path, which is one cell at ss and shorter at ff.

## Fix

keesh_frwin now buffers the gated reference refg, which is two gates ahead of the replica and
cell edge drivers, so the window opens before any stop edge at every corner. The longer pulses
cost nothing in accuracy, because each pair of pulses shares the same start.
