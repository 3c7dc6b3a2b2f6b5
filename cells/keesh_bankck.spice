* Bank clock pulse
.subckt keesh_bankck in hold ck vdd vss

* Invert the DTC input
xp0 rise in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; wide, trips early on the falling DTC input
xn0 rise in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, keeps the load on the DTC input small

* Delay the end of the pulse
xpd late rise vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; twice xnd
xnd late rise vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 ; sets the pulse with the gate below

* Gate the pulse, or hold the bank open
* ckb = not((rise and late) or hold). While hold is high the bank is transparent and takes the
* decoder's one-hot output, so it starts from one select whatever its power-up state.
xpg1 ckb_up rise vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; only resets ckb while in is high
xpg2 ckb_up late vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; ends the pulse
xph ckb hold ckb_up vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; in series with the pulse end, so wider
xng1 ckb rise ckb_mid vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; low-Vt, starts the pulse, next to the output
xng2 ckb_mid late vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; equal to xng1, in series
xnh ckb hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; static, holds ckb low during preset

* Drive the bank
xp2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; 21 latch clocks and 30 fF of wire, rising edge opens the bank
xn2 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; closing edge, not timing critical

.ends
