# Code-0 path with two stages after the ramp

## What failed

The budget for a segment's delay at code 0 is 250 ps at ss at -40, 27 and 125 C, with a wire
estimate on every node, and the fine stage's share should be at most 115 ps. The three-stage fine
stage (comparator, latch node, output inverter) missed it. With a wire estimate on each of its
internal nodes (commit d594dad), the segment bench (schematic) gave 323.7 ps at ss 125 C
(multiplexer 159.6 ps, fine stage 165.8 ps) and 256.3 ps at tt 27 C (119.2 and 137.0 ps).

## Cause

Three gates after the ramp cost about 110 ps at ss, and the stage's 12.4 um of input gate slowed
the multiplexer's output stage.

## Fix

The fine stage was rebuilt with two stages after the ramp. A common-gate pfet at the top of the
discharge stack carries the whole discharge current while the ramp is above the trip; once the
ramp falls to the trip it can no longer carry it, and the stack pulls its drain d to ground. d
drives the output pfet directly, and the output is a latch node with a weak keeper that drives the
next segment. The trip reference is generated in the cell from a supply tap less the gate-source
voltage of a small copy of the comparator. The input carries 6.2 um of gate. Each attempt below
was run on the segment bench (schematic); the figures are the
code-0 delay with the multiplexer's and the fine stage's shares, and the fine full-scale error.

| Attempt | Commit | Change | Result |
|---|---|---|---|
| 1 | f2953a6 | common-gate stage, plates raised with the precharge, release five gates after the input's fall | ss 125 C 248.8 ps (148.2, 102.1), -2.2 %; tt 27 C 204.4 ps (110.1, 94.0), +0.9 %; ss -40 C 244.8 ps (134.1, 110.6) but -18.6 % and 17 short pulses (dtc-plates-up-late) |
| 2 | af335ac | plates raised at the trip and twice as fast, release three gates after the precharge latch clears | ss -40 C 234.0 ps (134.6, 99.8), -2.3 %, 17 short pulses; ss 27 C 238.1 ps, -1.4 %; ss 125 C 246.0 ps, -1.7 % |
| 3 | 1694b18 | output reset 2.5 um, input copy pull-down 1 um | ss -40 C 236.7 ps (134.9, 102.2), -2.4 %, 7 short pulses; tt 27 C 206.1 ps (110.3, 95.4), +1.4 % |
| 4 | 718011b, 00e5b9e | output reset gated by hold, vstart re-centred | no short pulse at ss, but the rising delay moved 4.5 to 4.8 ps with the input duty (dtc-reset-gated-by-hold); with vstart re-centred, 295.3 ps at ss -40 C (vstart-recentre-op) |
| 5 | fdd358c | attempt 3's fine stage with the previous vstart | ss 27 C 240.7 ps (140.2, 101.4), -1.4 %; ss 125 C 249.2 ps (148.2, 102.6), -1.5 %; ss -40 C as attempt 3 |

The netlists of fdd358c and 1694b18 are the same, so attempt 3's ss -40 C and tt 27 C runs stand
for the present design. The same design gave 201.7 ps at tt -40 C (-0.6 %), 214.7 ps at tt 125 C
(+3.4 %), 174.4 ps at ff -40 C (-1.4 %, maximum delay 991.0 ps), 180.7 ps at ff 27 C (+1.8 %) and
190.3 ps at ff 125 C (+4.6 %), on commit fdd358c or its successor ca05ec9, which changes only a
bench, so the row segment_delay_min is met at every corner and temperature.

The budget is met at ss at every temperature, by 0.8 ps at 125 C, and the fine stage takes 101 to
103 ps there. Two figures are still off:

- At ss -40 C the segment output is low for only 303 to 312 ps at code 0, so 7 short pulses are
  counted. The fine stage's rise is now about 65 ps earlier, while its fall (two gates after its
  input, 160 ps at ss -40 C in the code-0 path bench) is as before, and the multiplexer's falling
  output is slow. The output is high for 74.7 % of the period.
- At tt 125 C and ff 125 C the fine full-scale error is +3.4 and +4.6 %, over the 3 % budget and
  inside the 10 % row (the stage before gave +5.8 % at ff 125 C in CI). The replicas' own ratio
  error at the end of the regulation run is -6.1 and -11.9 % there, so the replicas' full scale
  comes out shorter than the segment's. Part of it is the regulation not settling from vstart,
  which starts about 50 mV above the settled vctrl at ff 125 C (vstart-recentre-op); part may be
  the replicas' clean input edges against the multiplexer's slower ones, since the code-0 trip
  comes while the switch is still turning on. Neither is isolated.

In the code-0 path bench (schematic) the path takes 204.9 ps at tt 27 C (fine stage 99.3 ps) and
249.0 ps at ss 125 C (tap to group node 69.8 ps, group node to multiplexer output 72.7 ps, input
to trip 42.2 ps, trip to output 64.2 ps), with vctrl at vstart.

Scratch decks (not kept in the project) had shown two things on the way. With eight coupling
units the code-0 start level sat at the trip, because the common-gate window is only about 0.45 V
at ss, so the array has seven. A 6 um output pfet left the output's rise at ss -40 C to a slowly
falling d, since the pfet's threshold is highest there; 11 um was the fastest.
