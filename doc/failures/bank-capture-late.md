# Bank capture after the new tap rises at ss, cold

## What failed

The bank first took its code on the falling multiplexer output, when the old and the new tap of a
one-tap step are both low. In the line testbench at ss, -40 C, 1.71 V, 800 MHz (`signoff sim
signoff/keesh.toml line --corner ss --at temp=-40`, schematic) the first edge after most one-tap
steps came from the wrong tap (sweep_code_error_ps 199, short_pulses 11), while tt was right
within 6 ps. After a step down the new tap rises again 538 ps after the old tap falls (a 620 ps
low phase less one step), but the select changed about 650 ps after the old tap's fall: about
385 ps for the multiplexer's fall (see tapmux-fall-tap-load), 170 ps for the bank clock and 100 ps
for the latch.

Three ways of taking the capture from an earlier node failed in the same testbench:

| Capture taken from | Result |
|---|---|
| NAND of the group nodes, low trip | 26 ps ahead of out at ss, -40 C |
| group node through a ratioed pull-down | at ss, -40 C the weak pull-up re-armed sense only to 0.96 V, the bank clock stopped and the output stuck low; at tt it tripped only 13 ps ahead of out |
| group node through a skewed inverter | 443 ps after the tap's fall at ss, -40 C, the chain to the select 810 ps |

## Cause

The group node rises through the tap's small pfet (about 300 ps to mid-swing at ss, -40 C), and
every detector on it either adds load or needs a weak device that re-arms too slowly. Nine to ten
gates lie between the tap and the select.

## Fix

The bank now takes the selects on the rising edge: the multiplexer's sense (a lightly loaded copy
of out) starts the bank clock about 60 ps after the selected tap rises, while the old and the new
tap are both high, and the select changes about 250 ps after the tap's rise at ss, -40 C. The fine
bits are taken on a copy of the pulse about 200 ps later, after the fine stage's ramp has tripped.
Because a disabled cell holds its tap low, a tap disabled before its bank moves would stop its
own bank clock, so the decoder's enable lines now fall slowly (nanoseconds) and rise at once; the
old tap keeps running until every bank has moved.

Further failures came from captures that fell in the middle of a code change, because the code
register loads on the falling ref edge while each bank captures at a time set by its own tap:

| Bank state after the capture | Seen in | Result |
|---|---|---|
| new group select latched, old one not dropped, no select in the old group | tt (group selects retimed in the bank) | old group node floated low, out and sense stuck high, no further bank clock |
| two selects in neighbouring groups | ss, -40 C (decoder selects made slow to fall) | sense low for only 150 to 175 ps, too short to re-arm the bank clock's pulse, bank stalled for four cycles |
| no select | tt (decoder selects made slow to rise) | every group node held high, out and sense stuck, no further bank clock |

The group selects are now decoded from the latched selects inside keesh_tapmux, so they always
agree. The decoder's selects fall fast and rise slowly, which leaves a gap with no select rather
than an overlap with two. keesh_tapmux raises none while no group is selected, and none holds the
bank open until a select arrives. A capture in the gap then costs one edge (a late or missing edge
and at most one short pulse in the line testbench), not the loop.

With a faster keesh_cell (see coarse-step-ss) the line testbench at ss, -40 C and 125 C stopped at
tap 9: a capture during the step from tap 9 to tap 8 left the bank with no select for a moment and
then with a group node low and out high, so the output never fell again. The latch keeps whatever
level it has reached when its pulse ends, so a capture during a slowly rising select can leave a
select between the rails. A regenerating latch, or code changes kept out of the capture window,
would remove this; neither is built.
