* Bank clock pulse
.subckt keesh_bankck in hold stable ck ckd vdd vss

* Open the capture window
* w3 falls about 100 ps (tt) after in rises. A capture starts only inside this window, so a bank
* that waits for stable still moves its selects while the old and the new tap are both high.
xpw1 w1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; small, a light load on sense
xnw1 w1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpw2 w2 w1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long, sets the window
xnw2 w2 w1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; re-arms the window at once when in falls
xpw3 w3 w2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnw3 w3 w2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Fire once for each rise of in
* fired is set by the bank clock two small inverters after it rises (rst) and cleared when in
* falls, so a started pulse always runs its full width and a second one can't start in the same
* high phase. Without the inverters the pulse ended before the bank clock reached 1.4 V at ss,
* 125 C, and a select was left at mid-rail.
xpf1 firedb in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; clears fired within a short low phase of in, against the pulse gate's load
xpf2 firedb rst fb_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpf3 fb_m fired vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnf1 firedb in fb_n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xnf2 fb_n rst vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; ends the pulse
xnf3 fb_n fired vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeps fired set
xpfi fired firedb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnfi fired firedb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Start the pulse, or hold it
* ckb = not(firedb and ((in and w3 and stable) or ck)). The ck branch holds the pulse once it
* has started, so stable or the window falling can't cut it short and leave a latch between
* the rails.
xni ckb in n_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; in last, next to the output
xnw n_a w3 n_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; four in series, so wide
xns n_b stable n_c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnk ckb ck n_c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; holds the pulse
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
xpr2 rst r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnr2 rst r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Drive the fine bits' second rank after the pulse
* The fine stage's plates follow the fine bits until its ramp trips, so the second rank opens
* when the pulse has ended, about 200 ps (tt) after the tap's rise and after the trip, and
* closes when in falls. The first rank is closed all that time.
xpd1 d1 firedb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; small delay stage
xnd1 d1 firedb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpd2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnd2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; as strong as the pfet, the closing edge
xcd d2 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 ; about 15 fF, holds the second rank shut until well after the trip
xpd3 ckd d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; five latch clocks and 15 fF of wire
xnd3 ckd d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; half the pull-up

.ends keesh_bankck
