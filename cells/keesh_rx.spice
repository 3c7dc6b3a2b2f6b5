* Clock receiver
* inp and inn: complementary full-swing CMOS clocks, 0 V to vdd; this is not a low-swing receiver
.subckt keesh_rx inp inn out outb vdd vss

* invert each input
xpa a inp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; fanout of about three into the output stage and the coupling pair
xna a inp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; half the pull-up
xpb b inn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; mirror of the true side
xnb b inn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; mirror of the true side

* couple the two sides
xpka b a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.30 pd=7.30 ; about half the input stage, pulls a late edge toward its partner
xnka b a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; half the pull-up
xpkb a b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.30 pd=7.30 ; mirror of the true side
xnkb a b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; mirror of the true side

* drive ref and refb
xpo out a vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; three segment inputs (about 12 fF each) and 15 fF of wire, for a rise near 60 ps at tt
xno out a vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; half the pull-up
xpob outb b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; mirror of the true side
xnob outb b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; mirror of the true side
.ends
