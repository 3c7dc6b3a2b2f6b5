# Coarse steps of the first group long

## What failed

The steps from tap 0 to tap 1 and from tap 1 to tap 2 were longer than the others, so the step
spread missed its 2 % in the line bench and the carry bench. The line bench (benches/line.sp,
schematic, 800 MHz, commit 8465369, the circuits of commit 3825998) read:

| Corner | Tap 0 to 1 | Tap 1 to 2 | Other steps | Spread |
|---|---|---|---|---|
| tt 27 C | 68.08 ps | 69.22 ps | 66.01 to 66.41 ps | 4.81 % |
| ss 125 C | 86.90 ps | 86.94 ps | 84.86 to 85.43 ps | 2.43 % |
| ff -40 C | 52.61 ps | 54.85 ps | 50.61 to 51.83 ps | 8.22 % |

The carry bench on commit 3825998 read 4.05 % at tt, 5.82 % at ss and 6.01 % at ff.

## Cause

The line bench times each tap's rise with that tap selected (arrival) apart from the multiplexer's
path from the tap to its output. These effects add up in the first group (figures at tt, ss and ff
from the runs above):

| Effect | tt | ss | ff |
|---|---|---|---|
| First cell's rising delay over a later cell's, tap 15 selected | 3.6 ps | 5.2 ps | 1.7 ps |
| Lag of the tap before the selected one, from charging x | 4.3 ps | 3.8 ps | 4.2 ps |
| Lag of the selected tap, 2.8 um select | 2.2 ps | 2.9 ps | 1.5 ps |
| Lag of tap 1 selected, 2.3 um select | 1.3 ps | 1.2 ps | 0.9 ps |
| Path from tap 0 over the path from taps 2 to 15 | 5.4 ps | 8.8 ps | 2.8 ps |
| Path from tap 1 over the path from taps 2 to 15 | 2.2 ps | 4.1 ps | 1.4 ps |

While slot k (k of 2 or more) is selected, tap k-1 charges the group pull-up's gate through its pass
gate, so every tap from 2 on carries that lag. Slot 1's pass gate hangs on the segment input, which
the receiver drives, so tap 1 carried no lag of its own and the narrower select of slot 1 made up
only about a third of it: the step from tap 1 to tap 2 was 3.0 ps long at tt. The step from tap 0 to
tap 1 holds the first cell's slower input edge, less the tap-0 path's own delay (the same slow edge
and the slot-0 pull-up, which its own tap turns off), and came out 1.9 ps long at tt. With tap 1
mended, it is 4.9 ps long at tt, 3.4 ps at ss and 4.7 ps at ff.

## Fix

Partly. While slot 1 is selected, tap 1 now charges a copy of x0 (the pull-up's gate, the hold
device and the three pass gates that are off on x0), so tap 1 lags as the tap before a selected slot
does at every corner, and the selects of slots 0 and 1 are back to 2.8 um. The first cell is
keesh_firstcell, whose input nfet is 2.3 um instead of 1.7 um, so it is faster by the step from tap
0 to tap 1 at tt. keesh_ibuf carries the wider select and a 2.15 um input nfet, which matches a
segment input within 0.03 ps at tt (ibuf bench, commit 012131c; 0.09 ps on commit 8465369).

The line bench read (schematic, 800 MHz; tt on commit 012131c, ss and ff on the same circuits with
keesh_ibuf's input nfet at 2.3 um):

| Corner | Tap 0 to 1 | Tap 1 to 2 | Other steps | Spread | Code-0 multiplexer path |
|---|---|---|---|---|---|
| tt 27 C | 66.82 ps | 66.41 ps | 66.00 to 66.54 ps | 1.23 % | 89.15 ps (89.99 before) |
| ss 125 C | 83.03 ps | 85.53 ps | 84.92 to 85.28 ps | 2.94 % | 119.45 ps (120.67 before) |
| ff -40 C | 52.53 ps | 51.66 ps | 51.04 to 51.86 ps | 2.89 % | 66.93 ps (67.19 before) |

The carry bench on commit 012131c read 2.35 % at tt, 2.93 % at ss and 5.93 % at ff. The first cell's
speed-up does not track the corners: the 0.6 um of nfet took 6.2 ps at tt, 8.1 ps at ss and 4.3 ps
at ff off the step from tap 0 to tap 1, where 4.9, 3.4 and 4.7 ps were needed, so the step is 2.0 ps
short at ss and 1.1 ps long at ff in the line bench.

The carry bench adds effects that the line bench does not have. The fine stage's own delay at a
fixed fine code moves over the first taps of the run (on commit 012131c at ff, fine code 31, it
falls from 144.35 ps at tap 0 to 138.70 ps at tap 4, and at fine code 0 it is 93.87 ps at tap 1
against 91.08 ps at tap 0), so the first steps differ by up to 2.5 ps at ff from the fine stage
alone. At ss the multiplexer's path in the carry bench also moves by 1.2 ps between groups 0 and 1
and by 1.6 ps between taps 9 and 10, where the line bench shows under 0.1 ps. Taken on the delays
from the input to the fine-stage input alone, the carry bench's steps spread by 1.95 % at tt, 2.57 %
at ss and 4.15 % at ff.

The short first step at ss moves the carry down from code 32 to 31 from +0.34 to -1.07 LSB (carry
bench ss 125 C, commit 8465369 against 012131c, schematic), which is now the carry bench's
carry_down_min_lsb at ss (-0.76 LSB before). On the segment bench the code-0 delay read 212.61 ps at
ss 125 C (213.40 ps before) and the duty shift 0.89 ps (0.86 ps); at ss -40 C the duty shift read
1.40 ps (1.13 ps), where the fine stage's own shift at 66 % duty is -1.21 ps (-1.15 ps) and the rest
is the 50 % reference edge, whose multiplexer path sits 0.27 ps above the edges before it (0.12 ps
before).

These were tried in scratch copies of the line deck (schematic, 800 MHz, on the circuits of commit
8465369 and the changes named; steps from tap 0 to 1 and 1 to 2, mean of the others about 66.2 ps at
tt, 85.2 ps at ss and 51.4 ps at ff):

| Attempt | tt | ss | ff |
|---|---|---|---|
| Copy of the pull-up's gate alone on tap 1 (2.5 um), select 2.8 um | 70.92, 67.29 | 88.57, 86.49 | |
| The same, copy 3.5 um / 4.5 um | 71.47, 66.74 / 71.93, 66.28 | | |
| Full copy of x0 on tap 1 | 71.81, 66.41 | | 56.28, 51.55 |
| Full copy, first cell's input nfet 2.6 um | 63.66, 66.82 | | |
| Full copy, first cell's input nfet 2.3 um | 65.67, 66.60 | 81.08, 85.59 | 51.94, 51.49 |
| Full copy, first cell's input pfet 2.4 um | 69.31, 66.10 | 85.98, 85.46 | 54.46, 51.60 |
| Full copy, slot-0 pass gate 0.42 um | 69.89, 66.03 | 84.54, 85.09 | 55.16, 51.39 |
| Full copy, slot-0 select 2.8 um, slot-0 pass gate 2 um | | 92.82, 85.88 | |
| Kept circuit, tap-0 nfet 4 um | | 94.19, 85.35 | 58.56, 51.69 |

The narrower slot-0 pass gate slows the code-0 path by 2.0 ps at tt and 4.7 ps at ss. The wider
tap-0 nfet makes the code-0 path 10.9 ps faster at ss and 6.0 ps faster at ff, but moves the step
from tap 0 to tap 1 by about as much, in nearly the same ratio over the corners as the first cell's
nfet, so the two do not cancel each other at every corner. Segment B's first cell is driven by
segment A's fine stage, not by the receiver, and was not timed; the carry and line benches run
segment A only. Meeting 2 % at ss and ff needs a correction of the first step that is smaller at ss
than at tt and ff, which none of these gives, and a carry bench whose fine stage holds its delay
over the run.
