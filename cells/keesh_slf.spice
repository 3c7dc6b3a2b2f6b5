* Sampled loop filter
.subckt keesh_slf in out phi vdd vss

* Share switch
* Low-Vt halves on both sides, so at least one conducts strongly at every vctrl from 0.5 to
* 1.2 V, ss at -40 C included.
xip phib phi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; drives the pfet half of the switch
xin phib phi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; half the pull-up
xsn in phi out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; low-Vt nfet half
xsp in phib out vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; low-Vt pfet half, minimum length of that device

* Capacitors
xci in vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; integrating, about 0.2 pF
xch out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; hold, about 0.2 pF, plus the discharge gates on vctrl

.ends keesh_slf
