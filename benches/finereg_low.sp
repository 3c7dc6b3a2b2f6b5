Keesh fine regulation low-start bench
* The regulation bench with the filter starting at 0 V instead of vstart, then 24 updates.
* vstart is the filter's and the pump's reference, so the preset stays off and the filter
* nodes start from an initial condition instead. The bench body is in finereg_body.sp.

.include $ROOT/netlist/keesh_finereg.spice

.param fref=8e8
.param tref={1/fref}
.param trelease=15n
.param nupd=24
.param tstop={trelease + (8*nupd + 4)*tref}

* Regulation under test, preset off, filter at 0 V
xfr ref_aux clk_div load preset_off vbp vbn vstart vctrl vdd_fr 0 keesh_finereg
vpreset_off preset_off 0 0
.ic v(xfr.cpo)=0 v(xfr.hold)=0 v(vctrl)=0

.include $ROOT/benches/finereg_body.sp
.end
