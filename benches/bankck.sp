Keesh bank clock bench
* The bank clocks from the multiplexer's sense, with 21 first-rank latches (selects and fine bits),
* five second-rank latches and their wires. Preset holds the bank open for the first 0.5 ns.
* stable falls just before the fourth edge and rises 120 ps after it, so the fourth edge must not
* capture and the fifth must. The input stops low after 6.9 ns, and the bank must then stay
* closed. The second rank stays open from each pulse to the next rise of the input and must shut
* before the first rank's outputs move.

vdd vdd 0 {vdd}

* Sense: five rising edges, then held low
vin src 0 pwl(0 0 1.25n 0 1.31n {vdd} 1.875n {vdd} 1.935n 0 2.5n 0 2.56n {vdd} 3.125n {vdd}
+ 3.185n 0 3.75n 0 3.81n {vdd} 4.375n {vdd} 4.435n 0 5n 0 5.06n {vdd} 5.625n {vdd} 5.685n 0
+ 6.25n 0 6.31n {vdd} 6.875n {vdd} 6.935n 0)
rin src in 200
vhold hold 0 pwl(0 {vdd} 0.5n {vdd} 0.56n 0)
vstable stable_src 0 pwl(0 {vdd} 4.9n {vdd} 4.96n 0 5.12n 0 5.18n {vdd})
rstable stable_src stable 200
xbck in hold stable ck ckd vdd 0 keesh_bankck
cw_ck ck 0 25f
cw_ckd ckd 0 10f

* Latch 0 takes a 1 at the third pulse and a 0 at the fifth, into a select line's load
vd0 d0 0 pwl(0 0 2.9n 0 2.96n {vdd} 4.1n {vdd} 4.16n 0)
xr0 d0 ck q0 vdd 0 keesh_rtff
cw_q0 q0 0 3f
xq0p q0b q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; the multiplexer's select inverter
xq0n q0b q0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xq0s 0 q0 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; the multiplexer's select nfet
xr1 0 ck q1 vdd 0 keesh_rtff
xr2 vdd ck q2 vdd 0 keesh_rtff
xr3 0 ck q3 vdd 0 keesh_rtff
xr4 vdd ck q4 vdd 0 keesh_rtff
xr5 0 ck q5 vdd 0 keesh_rtff
xr6 vdd ck q6 vdd 0 keesh_rtff
xr7 0 ck q7 vdd 0 keesh_rtff
xr8 vdd ck q8 vdd 0 keesh_rtff
xr9 0 ck q9 vdd 0 keesh_rtff
xr10 vdd ck q10 vdd 0 keesh_rtff
xr11 0 ck q11 vdd 0 keesh_rtff
xr12 vdd ck q12 vdd 0 keesh_rtff
xr13 0 ck q13 vdd 0 keesh_rtff
xr14 vdd ck q14 vdd 0 keesh_rtff
xr15 0 ck q15 vdd 0 keesh_rtff
xr16 vdd ck q16 vdd 0 keesh_rtff
xr17 0 ck q17 vdd 0 keesh_rtff
xr18 vdd ck q18 vdd 0 keesh_rtff
xr19 0 ck q19 vdd 0 keesh_rtff
xr20 vdd ck q20 vdd 0 keesh_rtff

* Second rank on the later clock, its input moving inside the third pulse like a first-rank output
vf0 f0 0 pwl(0 0 3.92n 0 3.98n {vdd})
xf0 f0 ckd p0 vdd 0 keesh_rtff
cw_p0 p0 0 3f
xf1 0 ckd p1 vdd 0 keesh_rtff
xf2 vdd ckd p2 vdd 0 keesh_rtff
xf3 0 ckd p3 vdd 0 keesh_rtff
xf4 vdd ckd p4 vdd 0 keesh_rtff

.option method=trap klu
.tran 5p 12n 0 20p

.meas tran capture_delay trig v(in) val={vdd/2} rise=3 targ v(ck) val={vdd/2} rise=1 td=3.6n
.meas tran pulse_width trig v(ck) val={vdd/2} rise=1 td=3.6n targ v(ck) val={vdd/2} fall=1 td=3.6n
.meas tran fine_clock_delay trig v(ck) val={vdd/2} rise=1 td=3.6n targ v(ckd) val={vdd/2} rise=1 td=3.6n
.meas tran fine_pulse_width trig v(ckd) val={vdd/2} rise=1 td=3.6n targ v(ckd) val={vdd/2} fall=1 td=4.5n
.meas tran select_on_delay trig v(ck) val={vdd/2} rise=1 td=3.6n targ v(q0) val={vdd/2} rise=1 td=3.6n
.meas tran select_off_delay trig v(ck) val={vdd/2} rise=1 td=4.8n targ v(q0) val={vdd/2} fall=1 td=4.8n
.meas tran fine_on_delay trig v(in) val={vdd/2} rise=3 targ v(p0) val={vdd/2} rise=1 td=3.6n
.meas tran skipped_ck_max max v(ck) from=5n to=6.2n
.meas tran wait_delay trig v(in) val={vdd/2} rise=5 targ v(ck) val={vdd/2} rise=1 td=6.2n
.meas tran closed_ck_max max v(ck) from=7.7n to=12n
.meas tran fine_shut_delay trig v(in) val={vdd/2} rise=3 targ v(ckd) val={vdd/2} fall=1 td=3.6n

* Leave a margin for the slower select edge inside the pulse
* A pulse that ends before the latch has written leaves a select between the rails.
.meas tran pulse_spare_ps param='(pulse_width - max(select_on_delay, select_off_delay))*1e12'
.meas tran capture_delay_ps param='capture_delay*1e12'

* Shut the second rank before the first rank's outputs move
.meas tran ranks_apart_ps param='(capture_delay + select_on_delay - fine_shut_delay)*1e12'

.control
echo "bankck: transient"
run
echo "bankck: done"
quit
.endc
.end
