# Late bank capture at the long taps

## What failed

In the carry bench at ss, 125 C, 1.71 V, 800 MHz (schematic, commit 8465369) one edge took a wrong
code and one was unread (tt and ff had no wrong code). On the carry down from code 480 to 479
(tap 15 to tap 14), the first edge through tap 14 took code 448, which is tap 14 with the fine bits
of code 480.

## Cause

The code register loads on the falling ref edge, and at ss, 125 C stable is low from about 360 to
940 ps after that edge. The multiplexer's sense for taps 14 and 15 rises inside that time, so the
capture waited for stable inside the window. On the failing edge stable rose 76 ps after sense,
the pulse started as w3 fell, and the bank clock took about 200 ps to rise. fired could only be set
while sense was high, and sense fell 577 ps after it rose, before rst had risen. fired stayed
clear, and the pulse gate's ck branch held the bank clock high for 1.08 ns, until the next rise of
sense. The second rank opened only after fired and shut with the fall of sense, so it did not open
in that cycle. The selects moved 487 ps after sense rose, and the next edge went through tap 14
with the old fine bits.

## Fix

keesh_bankck and keesh_ckgate were changed as follows:

- The window opens only while a capture is armed. arm follows stable through the low phase of
  sense and falls with stable at once, so a pulse starts only if stable was high when sense rose
  (within about one inverter). A code whose stable comes later is taken on the next edge. stable
  also stays in the pulse gate itself, so a fall of stable just after the rise of sense still
  stops the pulse.
- The pulse gate's hold branch is as wide as its stack, so a start that stable cuts short
  resolves within a gate or two either way.
- fired is set by rst alone and cleared once rst and sense are low and the second rank has opened,
  so a pulse that starts late still ends after its full width.
- The second rank opens at the end of every pulse and stays open until the next rise of sense.
  Its clock is gated by the pulse gate's output, so it shuts as a pulse starts, before the first
  rank's outputs move (ranks_apart_ps in the bank-clock testbench).
- The code register opens about 560 ps after stable falls at ss, 125 C and 390 ps at tt (150 and
  130 ps before), so a pulse that started just before stable fell has ended before the register's
  outputs move. stable is held low by a keeper until the register's copy has settled, since the
  register now opens after the next rise of ref at ss, and so stays low for about 1010 ps at ss in
  a loading cycle.

The steps on the way were run in a scratch deck of the schematic (short schedules through codes
447 to 480, 319 to 352, 287 to 320, 255 to 288 and 31 to 64, with the settled regulation of a
carry run, not committed) and in the carry bench:

| Change | Result |
|---|---|
| fired set by rst, the second rank held open by a latch set by fired through the 15 fF delay and shut by the next rise of sense | the latch shut three gates after sense, about 100 ps after the first rank's pulse had started at ss, 125 C, so both ranks were open together on every capture |
| the same latch set by rst, the second rank's clock gated by the pulse | the ranks no longer overlapped, but the late pulse's fine bits reached the fine stage 185 ps after its plates were released and 90 ps before the next edge, which read code 479 at 1476.5 ps against 1498.1 ps settled (ss, 125 C) |
| arm in place of stable in the pulse gate (commit 3910727) | carry bench: 7 wrong codes and 8 unread edges at ss, 125 C, 6 wrong codes at tt, no short pulse. stable fell 40 ps after a rise of sense and arm followed it 190 ps later, so the pulse ran on, the register's new selects reached the first rank inside it, and the select that should have dropped stayed high for a cycle (its latch's inner node rises through a small high-Vt pfet) |
| arm opening the window, stable back in the pulse gate (commit 6623619) | carry bench: 1 wrong code and 1 short pulse at ss, 3 wrong codes at tt. With the fired latch off sense, sense carries 6.9 um of gate instead of 12.3 um and rises sooner; at tt a pulse then started 25 ps before stable fell, the register opened 130 ps after stable fell, inside the pulse, and a dropped select stayed high for a cycle. At ss a start that stable cut short took 360 ps to resolve |
| register opened about 400 ps later at ss, stable held low until the copy settled (commit 81f112e) | carry bench: no wrong code at ss and tt, 2 short pulses at ss, but an arm that came just before sense opened the window 72 ps late, the selects moved after taps 7 and 8 had fallen on the carry from code 256 down to 255, and that edge ran 10.6 ps long: carry_down_min -3.83 LSB and first_edge_down 4.02 LSB at ss |

With all of these (commit 0c554fa, schematic, 800 MHz) the carry bench reads no wrong code at ss,
125 C, tt, 27 C and ff, -40 C, and 1 short pulse at ss (3 before), 0 at tt and ff. The figures of
commit 8465369, run the same way, are in parentheses:

| Figure | ss, 125 C | tt, 27 C | ff, -40 C |
|---|---|---|---|
| wrong_code_edges | 0 (1) | 0 (0) | 0 (0) |
| short_pulses | 1 (3) | 0 (0) | 0 (0) |
| carry_up_min_lsb | 0.08 (-0.46) | -0.26 (-0.42) | 1.21 (1.39) |
| carry_up_max_lsb | 1.76 (1.54) | 0.79 (0.88) | 2.73 (2.72) |
| carry_down_min_lsb | -0.95 (-0.76) | -0.42 (-0.38) | 1.12 (1.21) |
| carry_down_max_lsb | 1.16 (1.03) | 1.14 (0.87) | 3.33 (3.48) |
| first_edge_max_lsb | 1.40 (1.06) | 1.15 (0.63) | 0.86 (0.72) |
| step_spread_pct | 5.11 (5.82) | 5.76 (4.05) | 7.45 (6.01) |

The short pulse left at ss is on the carry down from code 256 to 255 (tap 8 to 7, across two
groups of the multiplexer): the selects moved just after tap 7 had fallen, and the multiplexer's
output fell 452 ps after tap 7, so the fine-stage input was low for 305.5 ps. The segment bench at
ss, 125 C reads no short pulse (2 before) and the same code-0 delay (213.3 ps against 213.4 ps).

The first edge after a carry now differs more from the second (1.40 LSB at ss against 1.06, 1.15
at tt against 0.63, 0.86 at ff against 0.72), and so does the coarse step spread at tt and ff. Its
cause among the changes above is not isolated.
