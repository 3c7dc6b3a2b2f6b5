Keesh charge pump bench
* Three pumps with out held at 0.6, 0.85 and 1.1 V by probe sources. The bias settles for 60 ns.
* Then, one a nanosecond, each pump gets adding and removing pulses about 150 and 300 ps wide, as the pulse gates give them from an
* inverter like the pulse gate's output, and the charge through each probe is integrated over
* each pulse. The slope against the pulse width at the pump input is the current and the
* intercept the pump's own time offset. Two 2 ns pulses at the end give the steady currents.

* Supplies
vdd vdd 0 {vdd}

* Pulses, one output inverter of the pulse gate for each pump input, sources inverted
vup up_src 0 pwl(0 {vdd} 60.100n {vdd} 60.140n 0 60.210n 0 60.250n {vdd} 61.100n {vdd} 61.140n 0 61.210n 0 61.250n {vdd} 63.100n {vdd} 63.140n 0 63.360n 0 63.400n {vdd} 65.100n {vdd} 65.140n 0 67.100n 0 67.140n {vdd})
rup up_src up_in 200
vdn dn_src 0 pwl(0 {vdd} 62.100n {vdd} 62.140n 0 62.210n 0 62.250n {vdd} 64.100n {vdd} 64.140n 0 64.360n 0 64.400n {vdd} 68.100n {vdd} 68.140n 0 70.100n 0 70.140n {vdd})
rdn dn_src dn_in 200
xdup1 up_in up1 vdd 0 keesh_frpulse_out
xdup2 up_in up2 vdd 0 keesh_frpulse_out
xdup3 up_in up3 vdd 0 keesh_frpulse_out
xddn1 dn_in dn1 vdd 0 keesh_frpulse_out
xddn2 dn_in dn2 vdd 0 keesh_frpulse_out
xddn3 dn_in dn3 vdd 0 keesh_frpulse_out

* Pumps under test
vo1 out1 0 0.6
vo2 out2 0 0.85
vo3 out3 0 1.1
xcp1 up1 dn1 out1 vdd 0 keesh_cp
xcp2 up2 dn2 out2 vdd 0 keesh_cp
xcp3 up3 dn3 out3 vdd 0 keesh_cp

* Output stage of keesh_frpulse
.subckt keesh_frpulse_out pb pulse vdd vss
xop pulse pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xon pulse pb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends keesh_frpulse_out

.csparam vhalf={vdd/2}

.option method=trap klu
.tran 1p 71n 0 5p

.control
run
echo "run done, integrating the out charge"

* out at 0.6 V
meas tran wa1 trig v(up1) val=$&vhalf rise=2 targ v(up1) val=$&vhalf fall=2
meas tran wa2 trig v(up1) val=$&vhalf rise=3 targ v(up1) val=$&vhalf fall=3
meas tran wr1 trig v(dn1) val=$&vhalf rise=1 targ v(dn1) val=$&vhalf fall=1
meas tran wr2 trig v(dn1) val=$&vhalf rise=2 targ v(dn1) val=$&vhalf fall=2
let iout = i(vo1)
meas tran qidle integ iout from=59n to=60n
meas tran qa1e integ iout from=59.9n to=60.9n
meas tran qa1 integ iout from=60.9n to=61.9n
meas tran qr1 integ iout from=61.9n to=62.9n
meas tran qa2 integ iout from=62.9n to=63.9n
meas tran qr2 integ iout from=63.9n to=64.9n
meas tran vdm find v(xcp1.dm) at=59.9n
let ia = (qa2 - qa1) / (wa2 - wa1)
let ir = (qr1 - qr2) / (wr2 - wr1)
let oa = (qa1 - qidle) / ia - wa1
let orm = -(qr1 - qidle) / ir - wr1
let tup = (ir * (84p + orm) / ia) - oa
let v_i_add = ia * 1e6
let v_i_rem = ir * 1e6
let v_off_add = oa * 1e12
let v_off_rem = orm * 1e12
let v_ratio = (ia / ir * 31 / 32 - 1) * 100
let v_loop = (32 / 31 * tup / 84p - 1) * 100
let v_first = (qa1e - qa1) * 1e15
let v_idle = qidle / 1n * 1e9
let v_q_add = (qa1 - qidle) * 1e15
let v_q_rem = -(qr1 - qidle) * 1e15
echo "out 0.6 V: dummy at $&vdm V, idle current $&v_idle nA"
echo "q_add_fc_1 = $&v_q_add"
echo "q_rem_fc_1 = $&v_q_rem"
echo "i_add_ua_1 = $&v_i_add"
echo "i_rem_ua_1 = $&v_i_rem"
echo "offset_add_ps_1 = $&v_off_add"
echo "offset_rem_ps_1 = $&v_off_rem"
echo "current_ratio_err_pct_1 = $&v_ratio"
echo "loop_ratio_err_pct_1 = $&v_loop"
echo "repeat_diff_fc_1 = $&v_first"
meas tran iadd avg i(vo1) from=65.6n to=66.9n
meas tran irem avg i(vo1) from=68.6n to=69.9n
let v_dc = (-iadd / irem * 31 / 32 - 1) * 100
let v_iadd = iadd * 1e6
let v_irem = -irem * 1e6
echo "i_add_dc_ua_1 = $&v_iadd"
echo "i_rem_dc_ua_1 = $&v_irem"
echo "dc_ratio_err_pct_1 = $&v_dc"

* out at 0.85 V
meas tran wa1 trig v(up2) val=$&vhalf rise=2 targ v(up2) val=$&vhalf fall=2
meas tran wa2 trig v(up2) val=$&vhalf rise=3 targ v(up2) val=$&vhalf fall=3
meas tran wr1 trig v(dn2) val=$&vhalf rise=1 targ v(dn2) val=$&vhalf fall=1
meas tran wr2 trig v(dn2) val=$&vhalf rise=2 targ v(dn2) val=$&vhalf fall=2
let iout = i(vo2)
meas tran qidle integ iout from=59n to=60n
meas tran qa1e integ iout from=59.9n to=60.9n
meas tran qa1 integ iout from=60.9n to=61.9n
meas tran qr1 integ iout from=61.9n to=62.9n
meas tran qa2 integ iout from=62.9n to=63.9n
meas tran qr2 integ iout from=63.9n to=64.9n
meas tran vdm find v(xcp2.dm) at=59.9n
let ia = (qa2 - qa1) / (wa2 - wa1)
let ir = (qr1 - qr2) / (wr2 - wr1)
let oa = (qa1 - qidle) / ia - wa1
let orm = -(qr1 - qidle) / ir - wr1
let tup = (ir * (84p + orm) / ia) - oa
let v_i_add = ia * 1e6
let v_i_rem = ir * 1e6
let v_off_add = oa * 1e12
let v_off_rem = orm * 1e12
let v_ratio = (ia / ir * 31 / 32 - 1) * 100
let v_loop = (32 / 31 * tup / 84p - 1) * 100
let v_first = (qa1e - qa1) * 1e15
let v_idle = qidle / 1n * 1e9
let v_q_add = (qa1 - qidle) * 1e15
let v_q_rem = -(qr1 - qidle) * 1e15
echo "out 0.85 V: dummy at $&vdm V, idle current $&v_idle nA"
echo "q_add_fc_2 = $&v_q_add"
echo "q_rem_fc_2 = $&v_q_rem"
echo "i_add_ua_2 = $&v_i_add"
echo "i_rem_ua_2 = $&v_i_rem"
echo "offset_add_ps_2 = $&v_off_add"
echo "offset_rem_ps_2 = $&v_off_rem"
echo "current_ratio_err_pct_2 = $&v_ratio"
echo "loop_ratio_err_pct_2 = $&v_loop"
echo "repeat_diff_fc_2 = $&v_first"
meas tran iadd avg i(vo2) from=65.6n to=66.9n
meas tran irem avg i(vo2) from=68.6n to=69.9n
let v_dc = (-iadd / irem * 31 / 32 - 1) * 100
let v_iadd = iadd * 1e6
let v_irem = -irem * 1e6
echo "i_add_dc_ua_2 = $&v_iadd"
echo "i_rem_dc_ua_2 = $&v_irem"
echo "dc_ratio_err_pct_2 = $&v_dc"

* out at 1.1 V
meas tran wa1 trig v(up3) val=$&vhalf rise=2 targ v(up3) val=$&vhalf fall=2
meas tran wa2 trig v(up3) val=$&vhalf rise=3 targ v(up3) val=$&vhalf fall=3
meas tran wr1 trig v(dn3) val=$&vhalf rise=1 targ v(dn3) val=$&vhalf fall=1
meas tran wr2 trig v(dn3) val=$&vhalf rise=2 targ v(dn3) val=$&vhalf fall=2
let iout = i(vo3)
meas tran qidle integ iout from=59n to=60n
meas tran qa1e integ iout from=59.9n to=60.9n
meas tran qa1 integ iout from=60.9n to=61.9n
meas tran qr1 integ iout from=61.9n to=62.9n
meas tran qa2 integ iout from=62.9n to=63.9n
meas tran qr2 integ iout from=63.9n to=64.9n
meas tran vdm find v(xcp3.dm) at=59.9n
let ia = (qa2 - qa1) / (wa2 - wa1)
let ir = (qr1 - qr2) / (wr2 - wr1)
let oa = (qa1 - qidle) / ia - wa1
let orm = -(qr1 - qidle) / ir - wr1
let tup = (ir * (84p + orm) / ia) - oa
let v_i_add = ia * 1e6
let v_i_rem = ir * 1e6
let v_off_add = oa * 1e12
let v_off_rem = orm * 1e12
let v_ratio = (ia / ir * 31 / 32 - 1) * 100
let v_loop = (32 / 31 * tup / 84p - 1) * 100
let v_first = (qa1e - qa1) * 1e15
let v_idle = qidle / 1n * 1e9
let v_q_add = (qa1 - qidle) * 1e15
let v_q_rem = -(qr1 - qidle) * 1e15
echo "out 1.1 V: dummy at $&vdm V, idle current $&v_idle nA"
echo "q_add_fc_3 = $&v_q_add"
echo "q_rem_fc_3 = $&v_q_rem"
echo "i_add_ua_3 = $&v_i_add"
echo "i_rem_ua_3 = $&v_i_rem"
echo "offset_add_ps_3 = $&v_off_add"
echo "offset_rem_ps_3 = $&v_off_rem"
echo "current_ratio_err_pct_3 = $&v_ratio"
echo "loop_ratio_err_pct_3 = $&v_loop"
echo "repeat_diff_fc_3 = $&v_first"
meas tran iadd avg i(vo3) from=65.6n to=66.9n
meas tran irem avg i(vo3) from=68.6n to=69.9n
let v_dc = (-iadd / irem * 31 / 32 - 1) * 100
let v_iadd = iadd * 1e6
let v_irem = -irem * 1e6
echo "i_add_dc_ua_3 = $&v_iadd"
echo "i_rem_dc_ua_3 = $&v_irem"
echo "dc_ratio_err_pct_3 = $&v_dc"
.endc
.end
