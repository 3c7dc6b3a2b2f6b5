* Code register clock gate
.subckt keesh_ckgate ref load gck vdd vss

* invert load
xpi loadb load vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; small, load settles well before the falling ref edge
xni loadb load vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; half the pull-up

* gate the low phase of ref
xpa mid loadb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; series pair into 40 fF, placed at the rail as it stays on through the pulse
xpb gck ref mid vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; series pair, ref device at the output for the quicker rise
xna gck ref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; ends gck on the rising ref edge, ahead of load falling
xnb gck loadb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; holds gck low outside load
.ends
