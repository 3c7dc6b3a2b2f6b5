* Retiming latch
.subckt keesh_rtff d ck q vdd vss

* Invert d while ck is high
* Both stages pull down only while ck is high, so a data edge while ck is low never
* reaches q. Levels are held by capacitance, so the pfets that are off during the hold
* are high-Vt (a standard pfet leaks a node away within nanoseconds at ff 125 C). The code
* register holds its level for 20 ns at 400 MHz. A bench that starts from the operating
* point must set q and mid with .ic.
xp1 mid d vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.2 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 ; high-Vt and long, holds a low mid
xn1c mid ck mid_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; next to mid, short for the select-on edge
xn1d mid_x d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; pulls mid low within the bank clock pulse

* Invert again into q
xp2 q mid vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 ; select-on edge, high-Vt for the hold
xn2c q ck q_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; pulls q low within the bank clock pulse
xn2m q_x mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; wider than xn2c, keeps q_x low

* Keep q at the rails
* The first stage follows d while ck is low, so a new code at d leaves q floating until the next
* pulse. The select gates then couple to the taps and drifted 0.1 V past the rails at ss, 125 C,
* which moved the multiplexer delay by 8 ps. A weak keeper holds q, and the latch's own
* devices overpower it.
xkip qk q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, senses q
xkin qk q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xkfp q qk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak and long, so a write within the bank pulse always wins
xkfn q qk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak and long, well under xp2

.ends
