Keesh line bench, long form
* The line bench through its sweeps and duty steps (make line-long). The counts are deck
* parameters here, not bench ones, because signoff writes its parameters ahead of the deck's own
* and ngspice keeps the last definition.

.include $ROOT/netlist/keesh_segment.spice
.include $ROOT/netlist/keesh_codepath.spice

.param tref=1.25n
.param settle=20n
.param cycles=130
.param tstop={settle + cycles*tref + 1.3n}

.include $ROOT/benches/line_body.sp
.end
