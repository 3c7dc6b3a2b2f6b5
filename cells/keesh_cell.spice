* Coarse delay cell
.subckt keesh_cell in out vbp vbn vdd vss

* Invert through the first starved stage
xsp1 a1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.3 as=6.38 ad=6.38 ps=44.58 pd=44.58 ; carries the same starved current as xsn1
xp1 mid in a1 vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 as=0.812 ad=0.812 ps=6.18 pd=6.18 ; about twice xn1
xn1 mid in b1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; a little over half of xp1, so rise and fall delays match across corners
xsn1 b1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; about five times xn1, so the starving costs little speed

* Restore polarity through the second starved stage
xsp2 a2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.3 as=8.12 ad=8.12 ps=56.58 pd=56.58 ; carries the same starved current as xsn2
xp2 out mid a2 vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 as=1.044 ad=1.044 ps=7.78 pd=7.78 ; twice xn2 for equal edges
xn2 out mid b2 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18 ; drives the next cell, a tap input and the tap wire
xsn2 b2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; about five times xn2, so the starving costs little speed

.ends keesh_cell
