Keesh fine regulation low-start bench
* The regulation bench with the preset holding vctrl at 0 V instead of vstart, then 24 updates.
* The bench body is in finereg_body.sp.

.include $ROOT/netlist/keesh_finereg.spice

.param fref=8e8
.param tref={1/fref}
.param trelease=15n
.param nupd=24
.param tstop={trelease + (8*nupd + 4)*tref}

* Regulation under test, preset to 0 V
xfr ref_aux clk_div load preset vbp vbn 0 vctrl vdd_fr 0 keesh_finereg

.include $ROOT/benches/finereg_body.sp
.end
