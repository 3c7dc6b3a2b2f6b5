# Fine-stage DAC node below ground after a run of code 31

## What failed

The DAC node of the fine stage was held only by an nfet floor (vdd - Vt while hold was high), so
its level depended on the codes before. After a run of code 31 it sat at the floor, and the first
step to code 0 took it below ground. In a scratch copy of benches/dtc_history.sp (its input driver
and bit drivers, code 31 on six edges then code 0, 50 % duty, the code 150 ps ahead of the rising
input, ss, 125 C, schematic, commit ea23790) the node fell to -0.61 V and the first code-0 edge was
106.74 ps against 103.93 ps on the next one (+2.81 ps). On the following edges the node crept up
(-0.45, -0.32, -0.22 and -0.14 V at the rising input), because the floor refilled each cycle the
charge that the source junction had let through.

The rows fine_history_shift and fine_duty_shift of benches/dtc_history.sp (signoff sim, schematic,
commit ea23790) read:

| Corner | history_shift_ps | duty_shift_ps |
|---|---|---|
| tt, 27 C | 0.36 | 0.19 |
| ss, 125 C | 3.16 | 1.93 |

## Cause

Three effects add up in the history figure at ss, and only the first is the DAC node's.

1. The DAC node's charge through the floor and the junction, as above.
2. The plates settle late. The bench moves the code 150 ps before the rising input, and its bit
   drivers pull a bit down through a 0.45 um nfet, like the retiming latch. At ss, 125 C the bit
   crosses mid-supply 165 ps before the input, and the smallest plates reach ground only about
   20 ps after it. Bit 4 goes about 0.12 V below ground as the lower plates fall after it and
   recovers over some 100 ps, so code 0 after code 31 trips early and code 31 after code 0 late.
3. The precharge has not finished when it ends. At 35 % duty the input falls only about 240 ps
   after a code-31 trip at ss, 125 C. Sixty picoseconds before the precharge ends the ramp is then
   still 35 mV and d 55 mV below vdd, so the ramp's waiting level depends on the trip time of the
   edge before, and so on the code and the duty. This also sets the code-31 part of
   duty_shift_ps at ss, 125 C (196.7 ps at 35 % against 199.0 ps at 50 %).

The trip reference settles with a time constant of about 9 ns (46 kohm and 200 fF) and drifts by
about 1 mV an edge over the first dozen edges. The bench's static delays, taken on edges 8 to 11,
therefore still move by 0.1 to 0.3 ps an edge at code 31.

## Fix

xdc is now a 0.42 um high-Vt pfet from vdd gated by release, on while the plates are held. The node
stays between the rails. In the same scratch deck the first code-0 edge less the next one, and
the node's lowest level, were:

| Corner | Before (commit ea23790) | After (commit 4e37220) |
|---|---|---|
| ss, 125 C | +2.81 ps, -0.61 V | +0.37 ps, 0.32 V |
| ss, -40 C | +3.55 ps, -0.49 V | +1.07 ps, 0.30 V |
| tt, 27 C | +0.40 ps, -0.59 V | -0.03 ps, 0.34 V |
| ff, -40 C | +0.10 ps, -0.48 V | +0.05 ps, 0.38 V |

What is left at ss, -40 C is the late plates of cause 2. The plate inverters' pull-ups are twice as wide, so a slow falling bit reaches its
plate earlier (history_shift_ps at ss, 125 C 2.52 ps with the pfet alone, 2.37 ps with both).
On commit 4e37220 benches/dtc_history.sp (signoff sim, schematic) gives:

| Corner | history_shift_ps | duty_shift_ps |
|---|---|---|
| tt, 27 C | 0.67 | 0.40 |
| ff, -40 C | 0.52 | 0.29 |
| ss, -40 C | 1.22 | 1.69 |
| ss, 125 C | 2.37 | 2.32 |

Both rows run at tt and are met there. They still miss 1 ps at ss. Causes 2 and 3 are not mended.
At ss, -40 C the duty figure is the code-0 delay at 70 % input duty (105.28 ps against 103.59 ps at
50 %). This is the late plate release of dtc-late-plate-release, which is not mended either.
dtc_path on the same commit gives 98.2 ps for the fine stage at tt (98.7 ps before) and
104.6 ps at ss, 125 C (105.3 ps before).

The segment and carry benches (signoff sim, schematic, 800 MHz) read, before (commit ea23790) and
after (commit 4e37220):

| Bench, corner | fs_error_pct | delay_min_ps | duty_shift_ps | first_edge_max_lsb |
|---|---|---|---|---|
| segment, ss, 125 C | 4.32 / 4.06 | 213.83 / 213.78 | 0.94 / 0.96 | |
| segment, ss, -40 C | 4.22 / 3.95 | 211.65 / 211.56 | 1.16 / 1.21 | |
| carry, ss, 125 C | | | | 1.06 / 1.10 |

The carry bench's first-edge figure does not move, so at ss, 125 C it is set by terms outside the
fine stage (carry-first-edge-history).

Other changes were tried on commit ea23790 with signoff sim of benches/dtc_history.sp, schematic,
and not kept. The code-0 figures are the delay at 50 % duty at ss, 125 C against 104.17 ps before
any change.

| Change | ss, 125 C history / duty | Other figures |
|---|---|---|
| 0.42 um high-Vt pfet gated by pg | 3.31 / 2.25 ps | node drifted from 1.82 to 1.74 V over ten edges |
| 2 um high-Vt pfet gated by pg | 2.73 / 2.39 ps | tt 0.62 / 0.52 ps |
| 4 um pfet gated by pg | 1.54 / 2.68 ps | tt 1.06 / 0.82 ps |
| 8 um pfet gated by pg | 1.70 / 3.19 ps | tt 0.89 / 0.70 ps, code 0 +2.9 ps |
| 4 um pfet gated by pg, wider plate-inverter pull-ups | 1.30 / 2.68 ps | tt 1.08 / 0.82 ps, ss -40 C 1.36 / 2.09 ps |
| the same with four times the pull-up | 1.72 / 2.68 ps | |
| 1 um low-Vt nfet floor gated by pk, wider plate-inverter pull-ups | 3.60 / 2.29 ps | tt 0.29 / 0.25 ps, node still at -0.42 V after code 31 |
| pfet from vdd precharging d, gated by pg | 1.04 / 1.23 ps | code 0 +13 ps |
| the same in series with a pfet gated by rd or inb | 1.95 / 1.29 and 1.35 / 6.31 ps | code 0 +15 and +13 ps |
| ramp-high detector on d instead of the ramp | 2.69 / 2.08 ps | code 0 +7.8 ps |
| ramp-high detector's nfet 1 um long | 2.46 / 3.81 ps | code 0 +3.0 ps |
| weaker rh pull-up (0.42 / 0.5 um) | 3.62 / 2.31 ps | no change: the precharge ends on the input's fall |
| xpre 20 um | 0.61 / 1.48 ps | code 0 +17 ps |
| xpre 20 um and eight coupling units | 0.67 / 1.81 ps | code 0 +11 ps; ss -40 C 1.09 / 2.87 ps |
| plate inverters and plate devices all twice as wide | 5.69 / 2.39 ps | |
| on commit 4e37220, plate pull-down pairs twice as wide | 3.72 / 2.38 ps | ss -40 C 1.83 / 1.30 ps |

A faster precharge is what clears cause 3, but every device added to the ramp or to d so far has
cost the code-0 path 3 to 17 ps, because those nodes' capacitance takes swing from the DAC.
