* Fine regulation edge driver
.subckt keesh_frinv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; edge close to the tap multiplexer output into one stage and 10 fF
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; half the pull-up
.ends keesh_frinv
