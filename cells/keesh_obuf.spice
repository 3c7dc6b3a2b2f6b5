* Clock output buffer
.subckt keesh_obuf in out vdd vss

* Present the segment input load
xin in mid vdd vss keesh_ibuf

* Taper up to the load
xp1 midb mid vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; 2.5 times xn1, pfets are the weaker side
xn1 midb mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; about a t0 load on the ibuf
xp2 out midb vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 as=5.22 ad=5.22 ps=36.58 pd=36.58 ; 2.5 times xn2 for even edges
xn2 out midb vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 as=2.03 ad=2.03 ps=14.58 pd=14.58 ; 16 sampler clock pins and 150 fF of wire

.ends
