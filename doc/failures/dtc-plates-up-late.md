# Fine-stage plates not settled for the next edge

## What failed

Two failures of the common-gate fine stage came from its plates moving too late.

In benches/dtc_dnl.sp at ss -40 C (scratch candidate, schematic, vctrl 0.86 V), the largest DNL was
0.68 LSB, at the step from code 15 to code 16, when hold was raised by the precharge alone.

In the segment bench at ss -40 C on commit f2953a6 (schematic), the fine full-scale error was
-18.6 % and 17 short pulses were counted: the segment output was low for only 303 to 310 ps at
code 0, against a quarter period of 312.5 ps. The same commit gave -2.2 % at ss 125 C and +0.9 %
at tt 27 C.

## Cause

The plates must be at vdd when the precharge ends, and must have taken their code before the next
rising input. Raised by the precharge alone, b4 (16 units) was still about 60 mV low when the
precharge ended, so its charge differed between codes below and above 16.

The release came five gates after the input fell (the input copy, the precharge latch, pg, hold and
release): 348 ps at ss -40 C from the input's fall to the release, in a scratch copy of the code-0
path bench. Today's multiplexer leaves the fine-stage input low for only about 350 ps at ss -40 C,
so at code 0 the plates were still falling when the next edge arrived. The segment's code-0 delay
then grew and its full scale shrank against the replicas', which have clean edges. The output
falls two gates after the input and the multiplexer's fall is slow, so the output was high for 75
% of the period.

## Fix

hold is raised at the trip through outb, the plate pull-ups are twice as wide, and hold falls on pg
alone (pg rises only once the input is low), with the clear, pg and release devices widened. The
release then comes 269 ps after the input's fall at ss -40 C and 257 ps at ss 125 C, and the DNL
bench gives 0.25 LSB at ss -40 C and 0.29 LSB at ss 125 C (scratch runs of the cell of commit
af335ac). A faster falling edge of the multiplexer widens the margin further.
