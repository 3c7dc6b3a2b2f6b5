# Dropped select floating above the supply until the next bank pulse

## What failed

In the carry bench at ss, 125 C, 1.71 V, 800 MHz (schematic, commit 42326b5), the multiplexer path
of the last edge before each capture was 3.5 to 4.2 ps shorter than that of the edges before it
(151.8 to 152.4 ps against 155.7 to 156.1 ps at taps 8 to 14), and the select of that tap stood at
1.86 to 1.94 V against a 1.71 V supply. The carry steps inherited it: 0.55 to 3.0 LSB up and -1.24
to 2.83 LSB down, and the first edge after each carry differed from the second by up to 1.86 LSB
(up) and 2.42 LSB (down), read from the same run with the carry figures of commit 925e2e8. The
segment bench at the same corner showed the same shift on the last edge of a block.

## Cause

The first stage of keesh_rtff pulled its inner node up whenever d was low, clocked or not. Once
the code register had dropped a select, that node rose, the output pfet turned off and the select
was held only by a weak keeper until the bank's next pulse. The select devices of the
multiplexer coupled each tap edge into it and pumped it 0.2 V above the supply, which made that
tap's pull-down stronger. The register loads between pulses, so there was one such edge for every
code change.

## Fix

None kept. Four latches were tried, each in the bank-clock bench and the carry or segment bench
at ss, 125 C; the last was committed and then taken back:

| Latch | Result |
|---|---|
| Earlier latch with a keeper clocked by the bank clock, 2 um pfets in series | the bank clock's load rose by 42 um of gate and the capture came 38 ps later; the last edge before a capture was 2 ps slow instead of 4 ps fast, and one edge read code 448 |
| Earlier latch with its first-stage pull-up enabled only from the start of a capture (a new bank-clock output) | taken from the sense node, the extra gate kept sense from falling below 0.75 V and the bank stopped; taken through an inverter, the enable came with the pulse on the slow sense ramp and select 10 stayed at 1.5 to 1.8 V after the jump from tap 10 to 15 |
| Inner node and q cross-coupled, a 0 written straight onto q | with a 1.8 um output pfet a 0 stopped at 0.5 V at ss and the bank stalled; with 1.2 um the select-on edge took 359 ps at ss and the first edge after every carry down at taps 8 to 15 was unread |
| Both pulls of the first stage clocked through a local inverter, q a static inverter of the inner node (commits 6cb419d to a83c902, the fine bits on the earlier latch) | the last edge before a capture matched the others within 0.1 ps, and at ss, 125 C the carry steps came to 0.46 to 1.73 LSB up and -0.10 to 1.87 LSB down and the first-edge difference to 0.91 and 1.06 LSB; but the select-off edge took 168 ps at tt (75 before), a step down from tap 12 to 11 left the fine-stage input low for 304 ps, each bank drew 821 uW at tt against 656 uW, and in the segment bench at tt, -40 C gmin and source stepping failed, the operating point fell back to its transient form and vctrl started at 2.8 V instead of 0.84 V, so the fine full scale read -61 % |

The last latch fixed the float but made the master deck's operating point fail where the earlier
latch converges by source stepping (the same deck with only the latch swapped back converged), so
it was taken back (commit 7527069). A static buffer between the bank and the multiplexer's select
devices, or select devices driven from a static inverter inside the multiplexer, would hold the
select firmly without touching the latch; in the bank-clock bench a two-inverter buffer made the
select edges 55 to 80 ps slower at tt.

The operating point failure was the block decks' spice3 gmin stepping, later replaced by ngspice's
dynamic gmin stepping (failure note segment-full-scale-cold). The last latch, with the cell enables
of enable-group-coupling, was tried again on that basis (scratch branch on commit de6b0c4 with the
new fine stage and multiplexer, schematic): every operating point converged, and the carry bench
read -0.21 to 1.05 LSB up and -0.34 to 1.34 down at ss, -0.34 to 0.95 and -0.53 to 0.71 at tt, but at
ff, -40 C it left 14 edges unread and 11 with a wrong code (first-edge difference 0.16 to 0.82 LSB
at the three corners). It was not kept.
