Keesh fine regulation bench, long form
* The regulation bench run on to 36 updates, where it has settled at tt 27 C
* (make finereg-long). The count is a deck parameter here, not a bench one, because signoff
* writes its parameters ahead of the deck's own and ngspice keeps the last definition.

.include $ROOT/netlist/keesh_finereg.spice

.param fref=8e8
.param tref={1/fref}
.param trelease=15n
.param nupd=36
.param tstop={trelease + (8*nupd + 4)*tref}

* Regulation under test, on its own supply for the power figure
xfr ref_aux clk_div load preset vbp vbn vstart vctrl vdd_fr 0 keesh_finereg

.include $ROOT/benches/finereg_body.sp
.end
