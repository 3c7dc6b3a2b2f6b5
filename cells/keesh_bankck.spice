* Bank clock pulse
.subckt keesh_bankck in hold ck vbp vbn vdd vss

* Invert the multiplexer output
xp0 x1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; small, keeps the multiplexer load low
xn0 x1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum

* Delay the fall by about a coarse step
* Two inverters starved from the line's own bias, so the capture moves with the coarse step, and
* the new tap of a step up has fallen before the bank opens, whatever the corner.
xsp1 a1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; starving pfet, twice minimum length
xp1 x2 x1 a1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; small, drives only the next stage
xn1 x2 x1 b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xsn1 b1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; starving nfet, twice minimum length
xsp2 a2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; as xsp1, for the larger stage
xp2 x3 x2 a2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; drives the pulse gate and the width chain
xn2 x3 x2 b2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; half xp2
xsn2 b2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; as xsn1, for the larger stage

* Set the pulse width
xpw1 w1 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; three inverters at twice minimum length, about 150 ps at tt
xnw1 w1 x3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpw2 w2 w1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnw2 w2 w1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpw3 w3 w2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnw3 w3 w2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Open the bank if its clock stops
* A select that reaches a quiet tap (a jump down of the code, or a capture in the middle of a code
* change) stops the multiplexer output and with it the bank clock. The watchdog node charges
* slowly and every bank pulse empties it, so after about 10 ns without a pulse the bank is held
* open, takes the decoder's select and the clock comes back.
xpz1 z1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak, always on, two in series at the longest length the models take
xpz2 z vss z1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as xpz1
xnz z ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; empties z within a bank pulse
xcz z vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; watchdog capacitor, about 35 fF
xpzb zb z vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xnzb zb z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xpst stuck zb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; small
xnst stuck zb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum

* Gate the pulse, or hold the bank open
* ckb = not((x3 and w3) or hold or stuck). While hold is high the bank is transparent and takes
* the decoder's output, so it starts from one select whatever its power-up state.
xpg1 ckb_up x3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; parallel pull-up of the and
xpg2 ckb_up w3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; ends the pulse
xph ckb_hs hold ckb_up vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; in series with the pulse end, so wider
xps ckb stuck ckb_hs vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; as xph
xng1 ckb x3 ckb_mid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; starts the pulse, next to the output
xng2 ckb_mid w3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; equal to xng1, in series
xnh ckb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; static, holds ckb low during preset
xns ckb stuck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; holds ckb low while the watchdog has fired

* Drive the bank
xpd ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; 21 latch clocks and 30 fF of wire, rising edge opens the bank
xnd ck ckb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; closing edge, not timing critical

.ends keesh_bankck
