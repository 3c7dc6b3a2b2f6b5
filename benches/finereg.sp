Keesh fine regulation bench
* Receiver, bias, divider and the fine regulation from a pad clock, with vctrl loaded by the three
* segment fine stages' gate filters. The preset holds vctrl at vstart for the first 15 ns, then the
* loop runs for twelve updates. finereg_post.py turns the per-update replica figures in
* finereg_updates.txt into the settling count. The bench body is in finereg_body.sp.

.include $ROOT/netlist/keesh_finereg.spice

.param fref=8e8
.param tref={1/fref}
.param trelease=15n
.param nupd=12
.param tstop={trelease + (8*nupd + 4)*tref}

* Regulation under test, on its own supply for the power figure
xfr ref_aux clk_div load preset vbp vbn vstart vctrl vdd_fr 0 keesh_finereg

.include $ROOT/benches/finereg_body.sp
.end
