* Small inverter
.subckt keesh_inv in out vdd vss

xp1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; twice xn1 for even edges
xn1 out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; one rtff data input and a short route

.ends
