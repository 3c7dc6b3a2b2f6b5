# Replica fine stages lighter loaded than a segment's

## What failed

The segment bench (schematic, 800 MHz, commit 8465369) printed fs_error_pct +1.46 %, +5.02 % and
+7.67 % at tt -40, 27 and 125 C, against the plan's 3 %. The regulation runs of the same benches
ended at replica ratio errors of -4.39 %, -3.97 % and -8.57 % (fine_settled_error_pct), so the
segments read 6 to 16 % above the replicas that set them, partly because the regulation was still
moving.

A rerun of the tt 125 C segment deck with the replica edges saved split the error at the same
vctrl and time. The segment's full scale was about 4.5 % above the code-31 and code-0 replicas' (75.3
against 71.9 ps), and the regulation's replica cell was 0.4 % longer than the segment's mean step
(69.3 against 69.0 ps). The replica cell sat 0.4 % above the mean step at -40 and 27 C too. The
rest came from the regulation itself, which was still moving when the segment run started (see
below).

Scratch decks with fixed vctrl at tt 125 C, every fine stage firing in every cycle:

| Fine stage input | Output load | Full scale |
|---|---|---|
| replica driver (keesh_frinv), 10 fF | pulse gate and 10 fF (the old replica) | 69.6 ps |
| replica driver, 10 fF | segment input copy (keesh_ibuf) and 10 fF | 73.5 ps |
| tap multiplexer at tap 0, 5 fF | segment input copy and 10 fF (a segment) | 74.6 ps |
| tap multiplexer at tap 0, 5 fF | pulse gate and 10 fF | 71.0 ps |

Firing only in the four update cycles, as the replicas do, moved the full scale by 0.5 % in the
same decks.

## Cause

The replicas' outputs drove only the pulse gate's 2.5 um input, while a segment's fine stage
drives the next segment's input (the first cell and the multiplexer's tap 0, about 9 um of gate).
The output load moves the full scale, not only the delay, so the regulation matched the wrong
stage to the replica cell. The replica driver's edge was not the cause: with the new load, two
drivers on a 5 fF route left the segment 1.6 % under the replicas (segment deck rerun at tt
125 C), while the old single driver on its 10 fF route left it 0.13 % over them in the same rerun
(code 0 and code 31 each within 0.2 ps at the same vctrl). How far the old load put the replicas
off depends on how they fire: every cycle in the copy bench it was 22 %, while in the
regulation's update windows the new load moved the replicas' error at the release by +1.8 %
(tt 27 C) and +4.4 % (tt 125 C).

## Fix

Each replica output now drives a keesh_ibuf, as a segment's output drives the next segment, and
the pulse gate takes its stop from the keesh_ibuf's output, so both pulses of a pair carry the same
added delay. The replica copy bench (benches/finereg_copy.sp, row finereg_replica_copy) runs a
segment's fine stage and the replica pair on one vctrl:

| Corner | Before (scratch) | After |
|---|---|---|
| tt 27 C | +21.9 % | -0.20 % |
| tt -40 C | | -0.08 % |
| tt 125 C | | +0.08 % |
| ss 125 C | | +0.01 % |
| ff -40 C | | +0.01 % |

The segment bench at tt with the segment input copy on the replicas but two drivers on a 5 fF
input route (an intermediate step) gave -0.10 % at 125 C and +1.09 % at 27 C.

The segment bench's regulation still starts its segment run unsettled. Its regulation run has two
preset updates and nine free ones, ending at -3.9 % (tt 27 C) and -7.7 % (tt 125 C) while still
moving, and the segment run restarts the divider with the filter nodes of the last time point,
so the first shares of the segment run move vctrl by up to 28 mV (tt 125 C). The regulation
bench run on to 36 updates at tt 27 C (schematic, scratch copies of benches/finereg.sp) settled at
-1.26 % with the old replica wiring and at -2.03 % with the new one, after about 18 to 25
updates. With the replica cell 0.4 % over the mean step and the copy at -0.2 %, a segment at tt 27 C
would settle near -2.6 %. The segment bench's figures below therefore come mostly from the
regulation still moving through the segment run: in the rerun at tt 125 C the replicas' error
rose to +4.7 % and fell to -4.0 % over its seven updates.

Segment bench after the fix (schematic, commit 046cd50), against the sign-off run of commit 3825998
(the same circuits as 8465369, whose tt runs here gave the same figures):

| Corner | -40 C before | -40 C after | 27 C before | 27 C after | 125 C before | 125 C after |
|---|---|---|---|---|---|---|
| ss | +2.45 % | +1.50 % | +1.22 % | +0.56 % | +2.93 % | +1.16 % |
| tt | +1.46 % | +0.98 % | +5.02 % | +2.62 % | +7.67 % | +2.79 % |
| ff | -0.29 % | -1.70 % | +3.81 % | +1.10 % | +6.09 % | +1.38 % |

The regulation runs of these benches still end unsettled at ff and hot, because vstart sits far
from the settled vctrl there: the replicas' error at the release was -16 % (ff -40 C), -19 %
(ff 27 C), -35 % (ff 125 C) and -11 % (tt 125 C), and still -6 % (tt 125 C) to -14 % (ff 125 C)
after the nine free updates. At ss it started +6 to +12 % and ended -3 to -4 %.
