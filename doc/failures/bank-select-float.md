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

Both pulls of the first stage are clocked (the inverted bank clock comes from a small inverter in
each latch), a weak inverter holds the inner node, and q is a static inverter of it, so a select
is at its rail between pulses whatever d does. The fine bits keep the earlier latch, renamed
keesh_finelatch, in both ranks: they reach only the second rank and, after the trip, the fine
stage's plates, and the earlier latch's faster write kept them 26 ps clear of the next edge at
tap 15 at ss, 125 C, against 1 ps with the new latch. Each bank draws 821 uW at tt with tap 2
selected (line bench), against 656 uW with the earlier latch, because the inverted clock of every
select latch toggles on each pulse.

In the carry bench at ss, 125 C (commit a83c902) the last edge before a capture then matched the
others within 0.1 ps, the carry steps came to 0.46 to 1.73 LSB up and -0.10 to 1.87 LSB down, and
the first-edge difference to 0.91 LSB up and 1.06 LSB down; what remains is the first edge after
the capture, see carry-first-edge-history. The cost is a slower select-off edge: 168 ps against
75 ps at tt in the bank-clock bench, while the select-on edge went from 104 to 121 ps. The
select-off edge now delays the multiplexer output's fall after a step down, and at ss, 125 C a
step down from tap 12 to tap 11 left the fine-stage input low for 304 ps, under a quarter period.

Three other latches were tried first, each in the bank-clock bench and the carry or segment bench
at ss, 125 C:

| Latch | Result |
|---|---|
| Earlier latch with a keeper clocked by the bank clock, 2 um pfets in series | the bank clock's load rose by 42 um of gate and the capture came 38 ps later; the last edge before a capture was 2 ps slow instead of 4 ps fast, and one edge read code 448 |
| Earlier latch with its first-stage pull-up enabled only from the start of a capture (a new bank-clock output) | taken from the sense node, the extra gate kept sense from falling below 0.75 V and the bank stopped; taken through an inverter, the enable came with the pulse on the slow sense ramp and select 10 stayed at 1.5 to 1.8 V after the jump from tap 10 to 15 |
| Inner node and q cross-coupled, a 0 written straight onto q | with a 1.8 um output pfet a 0 stopped at 0.5 V at ss and the bank stalled; with 1.2 um the select-on edge took 359 ps at ss and the first edge after every carry down at taps 8 to 15 was unread |
