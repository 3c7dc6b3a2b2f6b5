* Bank clock pulse
.subckt keesh_bankck in hold none ck ckd vdd vss

* Set the pulse width
* w3 follows in inverted, three small inverters later, so the pulse is high from the rise of in
* for about 100 ps at tt. The same three inverters re-arm the gate, so sense may be low for as
* little as about 150 ps at ss, cold.
xpw1 w1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; small, a light load on sense
xnw1 w1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpw2 w2 w1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnw2 w2 w1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpw3 w3 w2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; re-arms the gate below
xnw3 w3 w2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; ends the pulse through the gate's series nfet

* Gate the pulse, or hold the bank open
* ckb = not((in and w3) or hold or none). While hold is high the bank is transparent and takes the
* decoder's output, so it starts from one select whatever its power-up state. none holds it open
* the same way when a capture has left it with no select.
xpg1 ckb_up in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; parallel pull-up of the and
xpg2 ckb_up w3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; ends the pulse
xph ckb_hn hold ckb_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; in series with the pulse end, so wider
xpn ckb none ckb_hn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; as xph
xng1 ckb in ckb_mid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; starts the pulse, next to the output
xng2 ckb_mid w3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal to xng1, in series
xnh ckb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; static, holds ckb low during preset
xnn ckb none vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; holds ckb low with no select

* Drive the selects' latches
xpd ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; 20 latch clocks and 30 fF of wire, rising edge opens the bank
xnd ck ckb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; closing edge

* Drive the fine bits' latches later
* The fine stage's plates follow the fine bits until its ramp trips, so the bits must not move
* during the ramp that starts with this rising edge. A copy of the pulse about 150 ps later
* moves them after the trip and still half a period before the next rising edge.
xpd1 d1 ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; small, so the pulse keeps its width
xnd1 d1 ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpd2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; as strong as the nfet, so the copy keeps the width of the pulse
xnd2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xcd d2 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; about 25 fF, sets the delay with the small inverter
xpd3 ckd d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; five latch clocks and 15 fF of wire
xnd3 ckd d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; half the pull-up

.ends keesh_bankck
