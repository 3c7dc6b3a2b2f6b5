* Code register latch
.subckt keesh_codelatch d ck q vdd vss

* Invert d while ck is high
* The same two clocked stages as keesh_rtff, larger, because q drives a 200 um route to the
* three banks. Levels are held by capacitance for up to eight ref cycles, so the pfets that
* are off during the hold are high-Vt.
xp1 mid d vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; raises mid before ck for a 0, high-Vt for the hold
xn1c mid ck mid_x vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; next to mid
xn1d mid_x d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; pulls mid low for a 1

* Drive the route
xp2 q mid vdd vdd sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; rising q into the route, high-Vt for the hold
xn2c q ck q_x vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; falling q into the route
xn2m q_x mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal to xn2c, in series

.ends keesh_codelatch
