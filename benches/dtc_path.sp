Keesh code-0 path bench

.param tref=1.25n
.param tedge={200p + 4*tref}

* Supply the path and bias its cells
vdd vdd 0 {vdd}
xbias vbp vbn vstart vdd 0 keesh_bias
cw_vbp vbp 0 60f ; 400 um over the three lines
cw_vbn vbn 0 60f

* Hold vctrl at vstart through an RC
* vstart is the regulation's preset. Here it sits 20 mV (tt 27 C) to 33 mV (ss 125 C) below the
* fine stage's settled vctrl, which slows code 0 by about 4 ps at ss 125 C.
xrvc vstart vctrl 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10
xcvc vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
cw_vctrl vctrl 0 60f ; 400 um to five fine stages

* Drive the segment input from a biased coarse cell
vsrc src 0 pulse(0 {vdd} 200p 60p 60p {0.5*tref - 60p} {tref})
rsrc src drv_in 200
xdrv drv_in seg_in vdd vbp vbn vdd 0 keesh_cell

* Load the segment input with the first cell and the multiplexer at tap 0
cw_seg_in seg_in 0 3f ; input route to the first cell and tap 0
xc1 seg_in t1 vdd vbp vbn vdd 0 keesh_cell
xc2 t1 t2 0 vbp vbn vdd 0 keesh_cell
cw_t1 t1 0 3f
cw_t2 t2 0 3f
xmux seg_in t1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dtc_in sense vdd 0 keesh_tapmux
xbck sense 0 vdd bck bckd vdd 0 keesh_bankck
cw_bck bck 0 25f ; 160 um along the first rank
cw_bckd bckd 0 10f

* Run the fine stage at code 0 into a next segment's input
cw_dtc_in dtc_in 0 5f ; 30 um from the multiplexer to the fine stage
xdtc dtc_in out 0 0 0 0 0 vctrl vdd 0 keesh_dtc
cw_out out 0 10f
xnext out next_t0 vdd 0 keesh_ibuf

* Start the ramp precharged, as the solver can't settle a floating node
.ic v(xdtc.ramp)={vdd}

.option method=trap klu reltol=2e-3
.tran 2p {tedge + 1.2n} 0 10p

.csparam tedge_v={tedge}
.csparam vhalf={vdd/2}

.control
echo "dtc_path: transient"
run
echo "dtc_path: timing the fifth edge through each stage"
set td = "$&tedge_v"
meas tran t_seg when v(seg_in)=$&vhalf rise=1 td=$td
meas tran t_group when v(xmux.g0)=$&vhalf fall=1 td=$td
meas tran t_in when v(dtc_in)=$&vhalf rise=1 td=$td
meas tran t_trip when v(xdtc.d)=$&vhalf fall=1 td=$td
meas tran t_out when v(out)=$&vhalf rise=1 td=$td
meas tran ramp_trip find v(xdtc.ramp) at=t_trip
meas tran vctrl_at find v(vctrl) at=t_in
let tap_group = (t_group - t_seg) * 1e12
let group_mux = (t_in - t_group) * 1e12
let mux = (t_in - t_seg) * 1e12
let in_trip = (t_trip - t_in) * 1e12
let trip_out = (t_out - t_trip) * 1e12
let fine = (t_out - t_in) * 1e12
let total = (t_out - t_seg) * 1e12
echo "tap_group_ps = $&tap_group"
echo "group_mux_ps = $&group_mux"
echo "mux_ps = $&mux"
echo "in_trip_ps = $&in_trip"
echo "trip_out_ps = $&trip_out"
echo "fine_ps = $&fine"
echo "total_ps = $&total"
echo "trip_v = $&ramp_trip"
echo "vctrl_v = $&vctrl_at"
echo "dtc_path: done"
.endc
.end
