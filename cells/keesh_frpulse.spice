* Fine regulation pulse gate
.subckt keesh_frpulse en start stop pulse vdd vss

* Input buffers
* Start and stop pass through the same two inverters with the same loads, so the replica DTC's
* and the replica cell's different edge rates leave the gate's offset unchanged.
xsp sb start vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; same as a tap multiplexer input, the replica cell's tap load
xsn sb start vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; half the pull-up
xbp s2 sb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; restores the start polarity
xbn s2 sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; half the pull-up
xtp tb stop vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; same as xsp
xtn tb stop vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; same as xsn
xcp t2 tb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; same as xbp
xcn t2 tb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as xbn


* Window buffer
* The window passes four inverters, one more than the stop edge, so it closes the gate after a
* stop edge that reached the gate's input within the window. With the window taken straight
* from the input, the gate's own delay, about 200 ps at ss -40 C, cut the pulses short. The
* replica outputs fall 300 ps or more after the window, so the later close is safe.
xep eb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; same as xsp
xen eb en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; same as xsn
xfp e2 eb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; same as xbp
xfn e2 eb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same as xbn
xgp e3 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; third
xgn e3 e2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; half the pull-up
xhp e4 e3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; fourth
xhn e4 e3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; half the pull-up
xkp e5 e4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; complement of e4, clocks the stale-stop latch
xkn e5 e4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; half the pull-up

* Stale stop
* A stop that is already high when the window opens is a late edge of the last window (code 31
* at a very low vctrl trips after its window at ss -40 C) and is ignored, so the pulse runs to
* the window's end and raises vctrl. A clocked inverter, open while the gate's own window (e4) is
* low, leaves fresh high only when the stop was low as that window opened. Clocked by the
* window's input instead, it reopened while the gate was still open and fired a second pulse at
* every window's end.
xlp1 l1 e4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; clock, open while e4 is low; two in series must lift fresh well within the low phase at ss -40 C
xlp2 fresh t2 l1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; data, the buffered stop, so the replica outputs keep their load
xln2 fresh t2 l2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; data
xln1 l2 e5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; clock
xsl1 vdd s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; load only, matches the latch's data input on t2
xsl2 vss s2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; load only
xdp1 t3 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.65 l=0.15 as=0.4785 ad=0.4785 ps=3.88 pd=3.88 ; t3 is the nand of t2 and fresh, loads t2 as the gate loads s2
xdp2 t3 fresh vdd vdd sky130_fd_pr__pfet_01v8 w=1.65 l=0.15 as=0.4785 ad=0.4785 ps=3.88 pd=3.88 ; holds t3 high for a stale stop
xdn1 t3 t2 t4 vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 as=0.986 ad=0.986 ps=7.38 pd=7.38 ; series pull-down, next to the output
xdn2 t4 fresh vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 as=0.986 ad=0.986 ps=7.38 pd=7.38 ; series pull-down

* Gate
xp1 pb e4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; parallel pull-up of the nand
xp2 pb s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; parallel pull-up of the nand
xp3 pb t3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; ends the pulse
xn1 pb e4 q1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; three in series, three times the width
xn2 q1 t3 q2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; same as xn1
xn3 q2 s2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; starts the pulse, next to ground
xop pulse pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; drives the pump's complement inverter and pass gate
xon pulse pb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; half the pull-up

.ends keesh_frpulse
