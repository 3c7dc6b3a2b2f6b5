Keesh line bench
* Receiver, bias, one coarse line with its multiplexer, bank and code path, and a replica cell as
* the fine regulation has it. The code holds each tap for two cycles, sweeps down and up one tap
* every two cycles, and rests at taps 0 and 15 while the input duty steps from 50 % to 38 % and 62 %.
* line_post.py forms the figures from line.dat. This form stops after the two-cycle hold of every
* tap; line_long.sp runs the whole schedule.

.include $ROOT/netlist/keesh_segment.spice
.include $ROOT/netlist/keesh_codepath.spice

.param tref=1.25n
.param settle=1.25n
.param cycles=32
.param tstop={settle + cycles*tref + 1.3n}

.include $ROOT/benches/line_body.sp
.end
