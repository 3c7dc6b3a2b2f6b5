# Fine-stage output reset gated by hold moved the rising delay with the duty

## What failed

To let the output's reset device grow without fighting the set at code 0, the reset was put in
series with a device gated by hold, which is low at the trip and high until the precharge has
ended (commit 718011b). In the segment bench (schematic) on commit 00e5b9e, the rising delay at 38
% input duty moved 4.6 ps against 50 % at ss -40 C, 4.5 ps at ss 27 C and 4.8 ps at ss 125 C,
against 3.9, 3.1 and 3.0 ps on commit af335ac. Timed from the fine stage's input, the stage alone
moved 2.0 ps at ss 125 C, against 0.3 ps on af335ac.

## Cause

In a scratch copy of the code-0 path bench at ss 125 C (not kept in the project), the stage's delay
at code 0 moved 1.2 ps between a 50 and a 38 % pad duty with the gated reset, and under 0.1 ps
without it. The difference was all in the time from the trip to the output, so the output started
its rise from a state that depended on how long the input had been low. With the gate, the output
is left to the weak keeper once hold falls, about 260 ps after the input's fall, instead of to the
reset device for the whole low phase.

## Fix

The gate was taken out again (commit c424de3): the reset is one 2.5 um nfet on the input copy,
which the input copy's 1 um pull-down turns off early in the input's rise. The same scratch run
then moves 0.05 ps between the two duties.
