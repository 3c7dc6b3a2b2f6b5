* Replica clock gate
.subckt keesh_frgate ref clk_div refb refg vdd vss

* Reference inverter
xrp refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; drives three edge drivers and the latch
xrn refb ref vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; half the pull-up

* Enable latch
* The latch is open while ref is low, so clk_div, which changes just after a rising ref edge,
* reaches the gate only in the low phase and never cuts a pulse.
xlp1 l1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; clocked pull-up
xlp2 enb clk_div l1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; data pull-up
xln2 enb clk_div l2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; data pull-down
xln1 l2 refb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; clocked pull-down

* Gated reference
xgp1 g1 refb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; two in series, twice the width
xgp2 refg enb g1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; same as xgp1
xgn1 refg refb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; closes both pulse gates on the falling ref edge
xgn2 refg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; holds refg low outside the update

.ends keesh_frgate
