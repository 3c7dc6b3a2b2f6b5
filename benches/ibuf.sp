Keesh input buffer bench
* One receiver drives a keesh_ibuf and the other drives a segment input (the first cell and a
* multiplexer with tap 15 selected, so its tap 0 is unselected), so the two receiver delays show
* how well the replica load matches.

vdd vdd 0 {vdd}
xbias vbp vbn vstart vdd 0 keesh_bias
vckp ckp_src 0 pulse(0 {vdd} 0 60p 60p 565p 1250p)
vckn ckn_src 0 pulse({vdd} 0 0 60p 60p 565p 1250p)
rckp ckp_src ck_p 200
rckn ckn_src ck_n 200

* Receiver into the replica
xrx1 ck_p ck_n rep rep_b vdd 0 keesh_rx
xrep rep rep_out vdd 0 keesh_ibuf
xrepb rep_b repb_out vdd 0 keesh_ibuf

* Receiver into a segment input
xrx2 ck_p ck_n seg seg_b vdd 0 keesh_rx
xsegb seg_b segb_out vdd 0 keesh_ibuf
cw_seg seg 0 3f
xc1 seg t1 vdd vbp vbn vdd 0 keesh_firstcell
xc2 t1 t2 vdd vbp vbn vdd 0 keesh_cell
xmux seg t1 t2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd seg_out seg_sense vdd 0 keesh_tapmux
cw_t1 t1 0 3f

.option method=trap klu
.tran 2p 8n 0 10p

.meas tran rx_rise_replica trig v(ck_p) val={vdd/2} rise=5 targ v(rep) val={vdd/2} rise=5
.meas tran rx_rise_segment trig v(ck_p) val={vdd/2} rise=5 targ v(seg) val={vdd/2} rise=5
.meas tran rx_fall_replica trig v(ck_p) val={vdd/2} fall=5 targ v(rep) val={vdd/2} fall=5
.meas tran rx_fall_segment trig v(ck_p) val={vdd/2} fall=5 targ v(seg) val={vdd/2} fall=5
.meas tran load_mismatch param='max(abs(rx_rise_replica - rx_rise_segment), abs(rx_fall_replica - rx_fall_segment))'

.control
echo "ibuf: transient"
run
echo "ibuf: done"
quit
.endc
.end
