* Bank clock pulse
.subckt keesh_bankck in hold stable ck ckd vdd vss

* Open the capture window
* w3 falls about 100 ps (tt) after in rises. A capture starts only inside this window, so the
* selects move while the old and the new tap of a one-tap step are both high.
xpw1 w1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=2.84 pd=2.84 ; the only load on sense besides the pulse gate, w1 also drives the clear of fired
xnw1 w1 in vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 ; half the pull-up
xpw2 w2 w1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long, sets the window
xnw2 w2 w1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; re-arms the window at once when in falls
xpw3 w3 w2 w3_m vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=2.84 pd=2.84 ; w3 = not(w2 or armb), pfet pair in series
xpa3 w3_m armb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; wide, so a late arm opens the window within about 20 ps
xnw3 w3 w2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xna3 w3 armb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; shuts the window while the capture is not armed

* Fire once for each rise of in
* fired is set by the bank clock two small inverters after it rises (rst) and held until rst is
* low, in is low and the second rank has opened (clrb low), so a started pulse always runs its
* full width, a second one can't start in the same high phase, and the second rank opens after
* every pulse. rst sets fired on its own, so a pulse that starts late still ends: with fired set
* only while in was high, a pulse whose in fell before rst rose held the first rank open for a
* whole cycle at ss, 125 C and the second rank missed the new fine bits. Without the inverters
* the pulse ended before the bank clock reached 1.4 V at ss, 125 C, and a select was left at
* mid-rail.
xpf2 firedb rst fb_m vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; two in series clear fired within a short low phase of in, against the pulse gate's load
xpf1 fb_m clrb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
xpf3 fb_m fired vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; keeps firedb high between pulses
xnf2 firedb rst vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; ends the pulse
xnf1 firedb clrb fb_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; only holds fired
xnf3 fb_n fired vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; keeps fired set
xpfi fired firedb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnfi fired firedb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Let fired clear once in is low and the second rank is open
xcp1 clrb w1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; small, 6 um of gate
xcp2 clrb ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xcn1 clrb w1 cl_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; nfet pair in series, the falling edge clears fired
xcn2 cl_n ckd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58

* Arm a capture while in is low
* arm follows stable only while in is low (w1 high) and falls with stable, and the window opens
* only while arm is high, so a pulse starts only if stable was already high when in rose. A
* capture that waited for stable inside the window started up to 390 ps after in at ss, 125 C,
* too late for the fine bits to settle before the next edge, and its selects moved after the taps
* had fallen. Such a code is now taken on the next edge. stable stays in the pulse gate itself,
* so that a fall of stable just after the rise of in still stops the pulse before the register
* moves: with arm in its place, the register's new selects reached the first rank inside a pulse
* and the select that should have dropped stayed high for a cycle.
xab armb w1 ab_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; nfet pair in series, sets arm within the low phase of in
xas ab_n stable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xac armb stable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; clears arm as stable falls
xakp armb arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak keeper
xakn armb arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak keeper
xaip arm armb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; keeper inverter
xain arm armb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Start the pulse, or hold it
* ckb = not(firedb and ((in and w3 and stable) or ck)). The ck branch holds the pulse once it
* has started, so stable or the window falling can't cut it short and leave a latch between
* the rails.
xni ckb in n_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; in last, next to the output
xnw n_a w3 n_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; four in series, so wide
xns n_b stable n_c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnk ckb ck n_c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; holds the pulse, as wide as the stack so a start that stable cuts short resolves within a gate or two
xnf n_c firedb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpf ckb firedb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; ends the pulse, with the fired loop it sets the width
xpi v in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; restores ckb when no pulse has started
xpw v w3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xps v stable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpk ckb ck v vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Drive the first rank, or hold the bank open
* While hold is high the bank is transparent and takes the register's output, so it starts from
* one select whatever its power-up state.
xih holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; static
xinh holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpd ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; 21 latch clocks and 25 fF of wire, rising edge opens the bank
xpdh ck holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; static, holds the bank open during preset
xnd ck ckb ck_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; closing edge, nfet pair in series
xndh ck_n holdb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58

* Delay the pulse's end
xpr1 r1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; small delay stage
xnr1 r1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpr2 rst r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; 8 um of gate in the fired latch
xnr2 rst r1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; half the pull-up

* Hold the second rank open from the pulse to the next rise of in
* The fine stage's plates follow the fine bits until its ramp trips and are held from the trip
* until the fall of in, so the second rank opens when the pulse has ended, after the trip, and
* stays open through the low phase of in. shut is cleared by rst, the pulse's own delayed copy,
* and set by the next rise of in (w1 falls) once fired has cleared, and a weak keeper from open
* holds it in between. The
* second rank used to shut with the fall of in, and a capture that came late at ss, 125 C then
* left the old fine bits on the first edge of the new tap.
xso shut rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; opens the second rank, wins over the pair below until fired is set
xsw shut w1 shut_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; pfet pair in series, shuts it at the rise of in
xsd shut_m fired vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xskp shut open vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak keeper
xskn shut open vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak keeper
xop open shut vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small
xon open shut vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; half the pull-up

* Drive the second rank, shut during every pulse
* ckd = open and ckb, so the second rank shuts one gate after a pulse starts, before the first
* rank's outputs move, even when shut rises late, and opens only as the pulse ends.
xgp1 ckdb open vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgp2 ckdb ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; shuts the second rank as the pulse starts, a light load on ckb
xgn1 ckdb open g_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; nfet pair in series
xgn2 g_n ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpc ckd ckdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; five latch clocks, 15 fF of wire and the clear gate
xnc ckd ckdb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; the closing edge

.ends keesh_bankck
