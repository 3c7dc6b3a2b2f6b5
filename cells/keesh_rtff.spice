* Retiming latch
.subckt keesh_rtff d ck q vdd vss

* Invert the bank clock
xcp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; one pfet gate, twice xcn for even edges
xcn ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, with xn1c about the bank clock load of the earlier latch

* Invert d while ck is high
* Both pulls are clocked, so mid keeps its level while the code register changes d between
* pulses, and q, a static inverter of mid, stays at its rail. With an unclocked pull-up here a
* select that the register had dropped floated until the next pulse and the taps coupled it
* 0.2 V above the supply at ss, 125 C, which made the last edge before each capture 4 ps fast.
xp1d mid_p d vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.435 ps=6.58 pd=3.29 ; pair in series, raises mid within the pulse against the keeper
xp1c mid ckb mid_p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.435 ad=0.87 ps=3.29 pd=6.58 ; next to mid
xn1c mid ck mid_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; next to mid, short for the select-on edge
xn1d mid_x d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; pulls mid low within the bank clock pulse

* Drive q
xp2 q mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; select-on edge into the multiplexer's select devices and 3 fF of wire
xn2 q mid vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; select-off edge, holds an idle select at ground

* Keep mid between pulses
xkp mid q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak and long, so a write within the pulse always wins
xkn mid q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends
