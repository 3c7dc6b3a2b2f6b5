Keesh fine stage discharge bias range bench

.param tref=1.25n
.param code=0
.param ncyc=12
.param tstop={200p + ncyc*tref}

* Supplies
vdd vdd 0 {vdd}

* Input clock at 50 % duty
vsrc src 0 pulse(0 {vdd} 200p 40p 40p {0.5*tref - 40p} {tref})

* Discharge bias for three copies
* Copy a sees about 0.6 V and copy b about 1.1 V at 1.8 V, each from a divider of high-ohmic
* poly resistors across the supply. Copy c has vctrl tied to ground, as a regulation that starts
* from zero would leave it.
xra1 vdd va 0 sky130_fd_pr__res_xhigh_po w=0.35 l=8
xra2 va 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=4
xrb1 vdd vb 0 sky130_fd_pr__res_xhigh_po w=0.35 l=2.8
xrb2 vb 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=4.4
cw_va va 0 20f
cw_vb vb 0 20f

* Code bits, held for the whole run
.param dv={(code==31)*vdd}
vcode code_src 0 {dv}
rcode code_src code 1k
xcode1 code code_n vdd 0 keesh_inv
xcode2 code_n dq vdd 0 keesh_inv

* Three copies, each with its own multiplexer-like driver and next-segment load
xga group_a src vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38
xgna group_a src 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpa in_a group_a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xna in_a group_a 0 0 sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58
cw_in_a in_a 0 10f
xdtc_a in_a out_a dq dq dq dq dq va vdd 0 keesh_dtc
xnext_a out_a next_a vdd 0 keesh_ibuf
cw_out_a out_a 0 10f

xgb group_b src vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38
xgnb group_b src 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpb in_b group_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xnb in_b group_b 0 0 sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58
cw_in_b in_b 0 10f
xdtc_b in_b out_b dq dq dq dq dq vb vdd 0 keesh_dtc
xnext_b out_b next_b vdd 0 keesh_ibuf
cw_out_b out_b 0 10f

xgc group_c src vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38
xgnc group_c src 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpc in_c group_c vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xnc in_c group_c 0 0 sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58
cw_in_c in_c 0 10f
xdtc_c in_c out_c dq dq dq dq dq 0 vdd 0 keesh_dtc
xnext_c out_c next_c vdd 0 keesh_ibuf
cw_out_c out_c 0 10f

.csparam vhalf={vdd/2}
.csparam tref_v={tref}
.csparam ncyc_v={ncyc}

.option method=trap klu
.tran 1p {tstop} 0 5p

.control
set tr = "$&tref_v"
set nc = "$&ncyc_v"
let t1 = 200e-12 + ($nc - 2) * $tr - 50e-12
set t1s = "$&t1"

alterparam code = 0
reset
echo "running code 0 on the three copies"
run
meas tran va0 find v(va) at=$t1s
meas tran vb0 find v(vb) at=$t1s
meas tran da0 trig v(in_a) val=$&vhalf rise=1 td=$t1s targ v(out_a) val=$&vhalf rise=1 td=$t1s
meas tran db0 trig v(in_b) val=$&vhalf rise=1 td=$t1s targ v(out_b) val=$&vhalf rise=1 td=$t1s
set va_s = "$&va0"
set vb_s = "$&vb0"
set da0_s = "$&da0"
set db0_s = "$&db0"

alterparam code = 31
reset
echo "running code 31 on the three copies"
run
meas tran da31 trig v(in_a) val=$&vhalf rise=1 td=$t1s targ v(out_a) val=$&vhalf rise=1 td=$t1s
meas tran db31 trig v(in_b) val=$&vhalf rise=1 td=$t1s targ v(out_b) val=$&vhalf rise=1 td=$t1s
meas tran dc31 trig v(in_c) val=$&vhalf rise=1 td=$t1s targ v(out_c) val=$&vhalf rise=1 td=$t1s
let fs_a = (da31 - $da0_s) * 1e12
let fs_b = (db31 - $db0_s) * 1e12
let d_c = dc31 * 1e12
let half = $tr / 2 * 1e12
let margin_c = half - d_c
echo "vctrl_low_v = $va_s"
echo "vctrl_high_v = $vb_s"
echo "fs_vctrl_low_ps = $&fs_a"
echo "fs_vctrl_high_ps = $&fs_b"
echo "delay31_vctrl0_ps = $&d_c"
echo "half_period_margin_vctrl0_ps = $&margin_c"
.endc
.end
