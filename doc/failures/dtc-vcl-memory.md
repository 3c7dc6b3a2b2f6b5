# DTC full scale remembered the last discharges through vcl

## What failed

In benches/dtc_history.sp at tt (schematic, a second-round candidate with the first round's local
vctrl filter of 9 kohm and a 12 um by 12 um MIM), the first code-31 edge after a 20 ns idle gap came
1.2 ps earlier than in steady running, and the full scale after the gap was 1.1 % off
(fs_diff_idle_pct 1.15). At ss -40 C the same run gave 1.4 %.

## Cause

Each discharge kicks vcl through the gate of the discharge device: tail rises by about 0.4 V when the
input switch opens and falls back at the cut, and the gate-drain overlap and the channel charge move
with it. The kick decays with the 2.7 ns time constant of the filter, so part of it is still on vcl
when the ramp is cut. In steady running vcl therefore sits a few millivolts low, by an amount that
follows the length of the recent discharges, while after an idle gap it starts from vctrl.

## Fix

The filter is now 3 kohm and a 20 um by 20 um MIM, the same time constant with a kick about three times
smaller. benches/dtc_history.sp (signoff sim, schematic) now gives 0.21 to 0.38 % after the idle gap
at tt and at ss and ff at -40 and 125 C. The kick is not gone, and it also leaves 0.3 to 0.65 % between
static and alternating codes. Note that vctrl now carries about 0.84 pF behind 3 kohm in each DTC,
against 0.3 pF behind 9 kohm before.
