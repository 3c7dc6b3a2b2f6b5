* Fine regulation pulse window
.subckt keesh_frwin refg win vdd vss

* Window buffer
* The window opens on the gated reference itself, two gates ahead of the replica and cell
* edge drivers, so it is open before the earliest stop edge (code 0 at ff) reaches a gate.
xp1 winb refg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; small load on refg
xn1 winb refg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; half the pull-up
xop win winb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; four gate inputs and their wire
xon win winb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; half the pull-up

.ends keesh_frwin
