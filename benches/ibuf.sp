Keesh input buffer bench
* One receiver drives a keesh_ibuf and the other drives a segment input (the first cell and the
* multiplexer's tap-0 devices), so the two receiver delays show how well the replica load matches.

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
xc1 seg t1 vdd vbp vbn vdd 0 keesh_cell
xc2 t1 t2 vdd vbp vbn vdd 0 keesh_cell
xpt seg_pk seg vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38 ; the multiplexer's tap-0 pfet, unselected
xnt seg_nk seg 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; the multiplexer's tap-0 nfet, unselected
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
.endc
.end
