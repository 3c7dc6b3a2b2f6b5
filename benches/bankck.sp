Keesh bank clock bench
* The bank clock from a falling multiplexer output, with 21 latch clocks and the bank wire, and
* its watchdog: the input stops after 5 ns, and the watchdog must open the bank on its own.

vdd vdd 0 {vdd}
xbias vbp vbn vstart vdd 0 keesh_bias
cw_vbp vbp 0 60f
cw_vbn vbn 0 60f

* Multiplexer output: four cycles, then held high
vin src 0 pwl(0 0 1.25n 0 1.31n {vdd} 1.875n {vdd} 1.935n 0 2.5n 0 2.56n {vdd} 3.125n {vdd}
+ 3.185n 0 3.75n 0 3.81n {vdd} 4.375n {vdd} 4.435n 0 5n 0 5.06n {vdd})
rin src in 200
vhold hold 0 pwl(0 {vdd} 0.5n {vdd} 0.56n 0)
xbck in hold ck vbp vbn vdd 0 keesh_bankck
cw_ck ck 0 30f
xr0 vdd ck q0 vdd 0 keesh_rtff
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

.option method=trap klu
.tran 5p 100n 0 20p

.meas tran capture_delay trig v(in) val={vdd/2} fall=2 targ v(ck) val={vdd/2} rise=1 td=3.1n
.meas tran pulse_width trig v(ck) val={vdd/2} rise=1 td=3.1n targ v(ck) val={vdd/2} fall=1 td=3.1n
.meas tran watchdog_delay trig v(in) val={vdd/2} rise=4 targ v(ck) val={vdd/2} rise=1 td=5.5n

.control
echo "bankck: transient"
run
echo "bankck: done"
.endc
.end
