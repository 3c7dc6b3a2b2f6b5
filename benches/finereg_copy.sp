Keesh fine regulation replica copy bench
* The regulation's replica fine stages against a segment's, on one vctrl and one clock.

.param tref=1.25n
.param tedge={200p + 4*tref}

* Supply and bias
vdd vdd 0 {vdd}
xbias vbp vbn vstart vdd 0 keesh_bias
cw_vbp vbp 0 60f ; 400 um over the three lines
cw_vbn vbn 0 60f

* Hold vctrl at vstart through an RC
xrvc vstart vctrl 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10
xcvc vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
cw_vctrl vctrl 0 60f ; 400 um to five fine stages

* Pad clock
vsrc src 0 pulse(0 {vdd} 200p 60p 60p {0.5*tref - 60p} {tref})
rsrc src ck 200

* Segments at codes 0 and 31
* Each segment input comes from a biased coarse cell and carries the first cells and the
* multiplexer at tap 0, as in dtc_path.sp. The fine stage drives a next segment's input.
xdrv0 ck seg_in0 vdd vbp vbn vdd 0 keesh_cell
cw_seg_in0 seg_in0 0 3f
xc10 seg_in0 t10 vdd vbp vbn vdd 0 keesh_cell
xc20 t10 t20 0 vbp vbn vdd 0 keesh_cell
cw_t10 t10 0 3f
cw_t20 t20 0 3f
xmux0 seg_in0 t10 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dtc_in0 sense0 vdd 0 keesh_tapmux
xbck0 sense0 0 vdd bck0 bckd0 vdd 0 keesh_bankck
cw_bck0 bck0 0 25f
cw_bckd0 bckd0 0 10f
cw_dtc_in0 dtc_in0 0 5f
xseg0 dtc_in0 seg_out0 0 0 0 0 0 vctrl vdd 0 keesh_dtc
cw_seg_out0 seg_out0 0 10f
xnext0 seg_out0 next0 vdd 0 keesh_ibuf

xdrv31 ck seg_in31 vdd vbp vbn vdd 0 keesh_cell
cw_seg_in31 seg_in31 0 3f
xc131 seg_in31 t131 vdd vbp vbn vdd 0 keesh_cell
xc231 t131 t231 0 vbp vbn vdd 0 keesh_cell
cw_t131 t131 0 3f
cw_t231 t231 0 3f
xmux31 seg_in31 t131 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dtc_in31 sense31 vdd 0 keesh_tapmux
xbck31 sense31 0 vdd bck31 bckd31 vdd 0 keesh_bankck
cw_bck31 bck31 0 25f
cw_bckd31 bckd31 0 10f
cw_dtc_in31 dtc_in31 0 5f
xseg31 dtc_in31 seg_out31 vdd vdd vdd vdd vdd vctrl vdd 0 keesh_dtc
cw_seg_out31 seg_out31 0 10f
xnext31 seg_out31 next31 vdd 0 keesh_ibuf

* Replicas as wired in keesh_finereg
* The update gate is held open, so the replicas fire in every cycle like the segments.
xaux ck ref_aux vdd 0 keesh_ibuf
cw_ref_aux ref_aux 0 20f
xgate ref_aux vdd refb refg vdd 0 keesh_frgate
xgb refg refgb vdd 0 keesh_frinv
cw_refgb refgb 0 5f
xdc refgb ic vdd 0 keesh_frinv
xlead ic c0 vdd vbp vbn vdd 0 keesh_cell
cw_c0 c0 0 3f
xd0 refgb i0 vdd 0 keesh_frinv
xd31 refgb i31 vdd 0 keesh_frinv
cw_i0 i0 0 10f
cw_i31 i31 0 10f
xrep0 i0 o0 0 0 0 0 0 vctrl vdd 0 keesh_dtc
xrep31 i31 o31 vdd vdd vdd vdd vdd vctrl vdd 0 keesh_dtc
cw_o0 o0 0 10f
cw_o31 o31 0 10f
xl0 o0 q0 vdd 0 keesh_ibuf
xl31 o31 q31 vdd 0 keesh_ibuf
cw_q0 q0 0 5f
cw_q31 q31 0 5f
xwin refg win vdd 0 keesh_frwin
cw_win win 0 5f
xpd1 win q0 dn1 dn1n vdd 0 keesh_frpulse
xpu1 win q31 up1 up1n vdd 0 keesh_frpulse

* Start the ramps precharged, as the solver can't settle a floating node
.ic v(xseg0.ramp)={vdd} v(xseg31.ramp)={vdd} v(xrep0.ramp)={vdd} v(xrep31.ramp)={vdd}

.option method=trap klu reltol=2e-3
.tran 2p {tedge + 1.2n} 0 10p

.csparam tedge_v={tedge}
.csparam vhalf={vdd/2}

.control
echo "finereg_copy: transient"
run
echo "finereg_copy: timing the fifth edge through each fine stage"
set td = "$&tedge_v"
meas tran s0_in when v(dtc_in0)=$&vhalf rise=1 td=$td
meas tran s0_out when v(seg_out0)=$&vhalf rise=1 td=$td
meas tran s31_in when v(dtc_in31)=$&vhalf rise=1 td=$td
meas tran s31_out when v(seg_out31)=$&vhalf rise=1 td=$td
meas tran r0_in when v(i0)=$&vhalf rise=1 td=$td
meas tran r0_out when v(o0)=$&vhalf rise=1 td=$td
meas tran r31_in when v(i31)=$&vhalf rise=1 td=$td
meas tran r31_out when v(o31)=$&vhalf rise=1 td=$td
meas tran vctrl_at find v(vctrl) at=s0_in
let seg0 = (s0_out - s0_in) * 1e12
let seg31 = (s31_out - s31_in) * 1e12
let rep0 = (r0_out - r0_in) * 1e12
let rep31 = (r31_out - r31_in) * 1e12
let seg_fs = seg31 - seg0
let rep_fs = rep31 - rep0
let copy_error = (seg_fs / rep_fs - 1) * 100
let copy_error_abs = abs(copy_error)
echo "segment_code0_ps = $&seg0"
echo "segment_code31_ps = $&seg31"
echo "replica_code0_ps = $&rep0"
echo "replica_code31_ps = $&rep31"
echo "segment_fs_ps = $&seg_fs"
echo "replica_fs_ps = $&rep_fs"
echo "copy_error_pct = $&copy_error"
echo "copy_error_abs_pct = $&copy_error_abs"
echo "vctrl_v = $&vctrl_at"
echo "finereg_copy: done"

* Leave before ngspice repeats the transient as a batch run
quit
.endc
.end
