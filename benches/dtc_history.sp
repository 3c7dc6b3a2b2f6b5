Keesh fine stage history bench
* One DTC driven by a multiplexer-like output stage, biased from keesh_bias's vstart and loaded
* by the next segment's input and 10 fF. Codes 0 and 31 held, then alternated every cycle, at
* 800 MHz with 50 % and 38 % input duty. The code moves 150 ps after the input falls, as the
* bank moves it.

.param tref=1.25n
.param duty=0.5
.param mode=0
.param tsettle=25n
.param tstop={tsettle + 8*tref}

* Supplies
vdd vdd 0 {vdd}
vdtc vdd_dtc 0 {vdd}

* Bias
xbias vbp vbn vstart vdd 0 keesh_bias
cw_vbp vbp 0 60f ; 400 um over the three lines
cw_vbn vbn 0 60f
cw_vstart vstart 0 20f ; 150 um to the DTC

* Source and a multiplexer-like last stage
* A tri-state-sized inverter drives a group node, and a NAND2 stage with 6 um pfets and two
* 7 um low-Vt nfets in series drives the DTC input, as the tap multiplexer does.
vsrc src 0 pulse(0 {vdd} 200p 40p 40p {duty*tref - 40p} {tref})
xgp group src vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38
xgn group src 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
cw_group group 0 4f
xop0 in group vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xop1 in vdd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xon0 in group mid 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 as=2.03 ad=2.03 ps=14.58 pd=14.58
xon1 mid vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 as=2.03 ad=2.03 ps=14.58 pd=14.58
cw_in in 0 10f ; 60 um from the multiplexer to the fine stage
xbank_in in bank_rise vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbank_in_n bank_rise in 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Code: mode 0 holds 0, mode 1 holds 31, mode 2 alternates 0 and 31
vcode code_src 0 pulse({(mode==1)*vdd} {(mode>=1)*vdd} {200p + duty*tref + 150p} 60p 60p {tref - 60p} {(mode==2)*2*tref + (mode!=2)*1u})
rcode code_src code 1k
xcode1 code code_n vdd 0 keesh_inv
xcode2 code_n code_q vdd 0 keesh_inv

* Stage under test and its load
xdtc in out code_q code_q code_q code_q code_q vstart vdd_dtc 0 keesh_dtc
xnext out next_t0 vdd 0 keesh_ibuf
cw_out out 0 10f

.csparam vhalf={vdd/2}
.csparam first={floor(25n/1.25n) + 1}

.option method=trap klu
.tran 1p {tstop} 0 5p

.control
* duty 50 %
alterparam duty = 0.5
alterparam mode = 0
reset
echo "running code 0, duty 50 %"
run
let s0 = 0
let k = $&first
while k < $&first + 6
  meas tran dd trig v(in) val=$&vhalf rise=$&k targ v(out) val=$&vhalf rise=$&k
  let s0 = s0 + dd / 6
  let k = k + 1
end
meas tran pwr avg i(vdtc) from=25n to=30n
let p0 = -pwr * $&vhalf * 2000
set s0_v = "$&s0"
set p0_v = "$&p0"
alterparam mode = 1
reset
echo "running code 31, duty 50 %"
run
let s31 = 0
let k = $&first
while k < $&first + 6
  meas tran dd trig v(in) val=$&vhalf rise=$&k targ v(out) val=$&vhalf rise=$&k
  let s31 = s31 + dd / 6
  let k = k + 1
end
set s31_v = "$&s31"
alterparam mode = 2
reset
echo "running codes alternating, duty 50 %"
run
let s0 = $s0_v
let s31 = $s31_v
let mid = (s0 + s31) / 2
let a0 = 0
let a31 = 0
let k = $&first
while k < $&first + 6
  meas tran dd trig v(in) val=$&vhalf rise=$&k targ v(out) val=$&vhalf rise=$&k
  if dd > mid
    let a31 = a31 + dd / 3
  else
    let a0 = a0 + dd / 3
  end
  let k = k + 1
end
let fs_static = (s31 - s0) * 1e12
let fs_alt = (a31 - a0) * 1e12
let diff = abs(100 * (fs_alt / fs_static - 1))
let d0ps = s0 * 1e12
let d31ps = s31 * 1e12
echo "delay0_duty50_ps = $&d0ps"
echo "delay31_duty50_ps = $&d31ps"
echo "fs_static_duty50_ps = $&fs_static"
echo "fs_alt_duty50_ps = $&fs_alt"
echo "fs_diff_duty50_pct = $&diff"
echo "power_code0_mw = $p0_v"
set d0_50_v = "$&s0"

* duty 38 %
alterparam duty = 0.38
alterparam mode = 0
reset
echo "running code 0, duty 38 %"
run
let s0 = 0
let k = $&first
while k < $&first + 6
  meas tran dd trig v(in) val=$&vhalf rise=$&k targ v(out) val=$&vhalf rise=$&k
  let s0 = s0 + dd / 6
  let k = k + 1
end
meas tran pwr avg i(vdtc) from=25n to=30n
let p0 = -pwr * $&vhalf * 2000
set s0_v = "$&s0"
set p0_v = "$&p0"
alterparam mode = 1
reset
echo "running code 31, duty 38 %"
run
let s31 = 0
let k = $&first
while k < $&first + 6
  meas tran dd trig v(in) val=$&vhalf rise=$&k targ v(out) val=$&vhalf rise=$&k
  let s31 = s31 + dd / 6
  let k = k + 1
end
set s31_v = "$&s31"
alterparam mode = 2
reset
echo "running codes alternating, duty 38 %"
run
let s0 = $s0_v
let s31 = $s31_v
let mid = (s0 + s31) / 2
let a0 = 0
let a31 = 0
let k = $&first
while k < $&first + 6
  meas tran dd trig v(in) val=$&vhalf rise=$&k targ v(out) val=$&vhalf rise=$&k
  if dd > mid
    let a31 = a31 + dd / 3
  else
    let a0 = a0 + dd / 3
  end
  let k = k + 1
end
let fs_static = (s31 - s0) * 1e12
let fs_alt = (a31 - a0) * 1e12
let diff = abs(100 * (fs_alt / fs_static - 1))
let d0ps = s0 * 1e12
let d31ps = s31 * 1e12
echo "delay0_duty38_ps = $&d0ps"
echo "delay31_duty38_ps = $&d31ps"
echo "fs_static_duty38_ps = $&fs_static"
echo "fs_alt_duty38_ps = $&fs_alt"
echo "fs_diff_duty38_pct = $&diff"
let d0_50 = $d0_50_v
let dd0 = abs(s0 - d0_50) * 1e12
echo "delay0_duty_shift_ps = $&dd0"
.endc
.end
