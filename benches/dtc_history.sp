Keesh fine stage history bench

.param tref=1.25n
.param duty=0.5
.param mode=0
.param idle=0
.param lead=150p
.param ncyc=12
.param nidle=16
.param tstop={200p + (ncyc + idle*(nidle + 4))*tref}

* Supplies
vdd vdd 0 {vdd}
vdtc vdd_dtc 0 {vdd}

* Bias
xbias vbp vbn vstart vdd 0 keesh_bias
cw_vbp vbp 0 60f ; 400 um over the three lines
cw_vbn vbn 0 60f
cw_vstart vstart 0 20f ; 150 um to the DTC

* Input clock
* With idle=1 the clock stops low after cycle ncyc for nidle cycles (20 ns at 800 MHz), as the
* replicas see it between update cycles. The gate opens and closes inside low phases.
vsrcp srcp 0 pulse(0 {vdd} 200p 40p 40p {duty*tref - 40p} {tref})
bsrc src 0 v = v(srcp) * (1 - idle * (time > 200p + (ncyc - 0.02)*tref) * (time < 200p + (ncyc + nidle - 0.02)*tref))

* Multiplexer-like last stage
* A tri-state-sized inverter drives a group node, and a NAND2 stage with 6 um pfets and two
* 7 um low-Vt nfets in series drives the DTC input, as the tap multiplexer does.
xgp group src vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38
xgn group src 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
cw_group group 0 4f
xop0 in group vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xop1 in vdd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xon0 in group mid 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 as=2.03 ad=2.03 ps=14.58 pd=14.58
xon1 mid vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 as=2.03 ad=2.03 ps=14.58 pd=14.58
cw_in in 0 10f ; 60 um from the multiplexer to the fine stage

* Code bits
* d0 to d3 follow cl and d4 follows ch. Mode 0 holds code 0, mode 1 holds 31, mode 2 alternates 0 and
* 31 every cycle and mode 3 holds 16. The source moves 130 ps ahead of the wanted time, so that the
* later bit edge reaches the DTC about lead before the next rising input at ss -40 C (code_lead_ps),
* the latest the bank may move the code.
.param cla={(mode==1)*vdd}
.param clb={((mode==1) + (mode==2))*vdd}
.param cha={((mode==1) + (mode==3))*vdd}
.param chb={((mode==1) + (mode==2) + (mode==3))*vdd}
vcl cl_src 0 pulse({cla} {clb} {200p + tref - lead - 130p} 40p 40p {tref - 40p} {2*tref})
vch ch_src 0 pulse({cha} {chb} {200p + tref - lead - 130p} 40p 40p {tref - 40p} {2*tref})
rcl cl_src cl 1k
rch ch_src ch 1k
xcl cl cl_n vdd 0 keesh_inv
xch ch ch_n vdd 0 keesh_inv

* Retiming-latch-like bit drivers: a high-Vt 2.5 um pull-up and a weak pull-down
xd0p d0 cl_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
xd0n d0 cl_n 0 0 sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 as=0.1305 ad=0.1305 ps=1.48 pd=1.48
xd1p d1 cl_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
xd1n d1 cl_n 0 0 sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 as=0.1305 ad=0.1305 ps=1.48 pd=1.48
xd2p d2 cl_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
xd2n d2 cl_n 0 0 sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 as=0.1305 ad=0.1305 ps=1.48 pd=1.48
xd3p d3 cl_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
xd3n d3 cl_n 0 0 sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 as=0.1305 ad=0.1305 ps=1.48 pd=1.48
xd4p d4 ch_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
xd4n d4 ch_n 0 0 sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 as=0.1305 ad=0.1305 ps=1.48 pd=1.48
cw_d0 d0 0 3f ; 20 um bit routes
cw_d1 d1 0 3f
cw_d2 d2 0 3f
cw_d3 d3 0 3f
cw_d4 d4 0 3f

* Stage under test and its load
* vprobe only measures the charge drawn by the DTC input.
vprobe in in_dtc 0
xdtc in_dtc out d0 d1 d2 d3 d4 vstart vdd_dtc 0 keesh_dtc
xnext out next_t0 vdd 0 keesh_ibuf
cw_out out 0 10f

.csparam vhalf={vdd/2}
.csparam vdd_v={vdd}
.csparam tref_v={tref}
.csparam ncyc_v={ncyc}
.csparam nidle_v={nidle}

.option method=trap klu reltol=2e-3
.tran 2p {tstop} 0 10p

.control
* Each static run leaves the mean rising delay over cycles ncyc-4 to ncyc-1, the alternating run
* the means of its short and long edges. Results are kept in string variables, because every
* run starts a new plot.
set tr = "$&tref_v"
set nc = "$&ncyc_v"
set ni = "$&nidle_v"

foreach dp 35 50 70
  let dv = $dp / 100
  alterparam duty = $&dv
  alterparam idle = 0

  alterparam mode = 0
  reset
  echo "dtc_history: code 0 at $dp % duty"
  run
  let s = 0
  let k = $nc - 4
  while k < $nc
    let t1 = 200e-12 + (k - 1) * $tr - 50e-12
    meas tran dd trig v(in) val=$&vhalf rise=1 td=$&t1 targ v(out) val=$&vhalf rise=1 td=$&t1
    let s = s + dd / 4
    let k = k + 1
  end
  let t1 = 200e-12 + ($nc - 3 + dv) * $tr - 50e-12
  meas tran df trig v(in) val=$&vhalf fall=1 td=$&t1 targ v(out) val=$&vhalf fall=1 td=$&t1
  set s0 = "$&s"
  set f0 = "$&df"

  alterparam mode = 1
  reset
  echo "dtc_history: code 31 at $dp % duty"
  run
  let s = 0
  let k = $nc - 4
  while k < $nc
    let t1 = 200e-12 + (k - 1) * $tr - 50e-12
    meas tran dd trig v(in) val=$&vhalf rise=1 td=$&t1 targ v(out) val=$&vhalf rise=1 td=$&t1
    let s = s + dd / 4
    let k = k + 1
  end
  set s31 = "$&s"

  alterparam mode = 2
  reset
  echo "dtc_history: codes 0 and 31 alternating at $dp % duty"
  run
  let mid = ($s0 + $s31) / 2
  let a = 0
  let b = 0
  let k = $nc - 4
  while k < $nc
    let t1 = 200e-12 + (k - 1) * $tr - 50e-12
    meas tran dd trig v(in) val=$&vhalf rise=1 td=$&t1 targ v(out) val=$&vhalf rise=1 td=$&t1
    if dd > mid
      let b = b + dd / 2
    else
      let a = a + dd / 2
    end
    let k = k + 1
  end

  if $dp = 50
    let t1 = 200e-12 + ($nc - 4) * $tr
    meas tran tdr when v(d0)=$&vhalf rise=1 td=$&t1
    meas tran tdf when v(d0)=$&vhalf fall=1 td=$&t1
    meas tran tir when v(in)=$&vhalf rise=1 td=$&tdr
    meas tran tif when v(in)=$&vhalf rise=1 td=$&tdf
    let lead_r = (tir - tdr) * 1e12
    let lead_f = (tif - tdf) * 1e12
    let lead_min = lead_r
    if lead_f < lead_r
      let lead_min = lead_f
    end
    echo "code_lead_ps = $&lead_min"
  end

  let fs_static = ($s31 - $s0) * 1e12
  let fs_alt = (b - a) * 1e12
  let diff = abs(100 * (fs_alt / fs_static - 1))
  let shift0 = abs(a - $s0) * 1e12
  let shift31 = abs(b - $s31) * 1e12
  let d0ps = $s0 * 1e12
  let d31ps = $s31 * 1e12
  let fallps = $f0 * 1e12
  echo "delay0_duty{$dp}_ps = $&d0ps"
  echo "delay31_duty{$dp}_ps = $&d31ps"
  echo "fall_delay_duty{$dp}_ps = $&fallps"
  echo "fs_static_duty{$dp}_ps = $&fs_static"
  echo "fs_alt_duty{$dp}_ps = $&fs_alt"
  echo "fs_diff_duty{$dp}_pct = $&diff"
  set d0_{$dp} = "$s0"
  set d31_{$dp} = "$s31"
  set fs_{$dp} = "$&fs_static"
  set h0_{$dp} = "$&shift0"
  set h31_{$dp} = "$&shift31"
end

* Rising delay against input duty, against 50 %, the larger of the two codes
let sh0 = abs($d0_35 - $d0_50) * 1e12
if abs($d0_70 - $d0_50) * 1e12 > sh0
  let sh0 = abs($d0_70 - $d0_50) * 1e12
end
let sh31 = abs($d31_35 - $d31_50) * 1e12
if abs($d31_70 - $d31_50) * 1e12 > sh31
  let sh31 = abs($d31_70 - $d31_50) * 1e12
end
let shift = sh0
if sh31 > shift
  let shift = sh31
end
echo "delay0_duty_shift_ps = $&sh0"
echo "delay31_duty_shift_ps = $&sh31"
echo "duty_shift_ps = $&shift"

* Rising delay with the other code on the edge before, the largest over the three duties
let hist = $h0_35
if $h0_50 > hist
  let hist = $h0_50
end
if $h0_70 > hist
  let hist = $h0_70
end
if $h31_35 > hist
  let hist = $h31_35
end
if $h31_50 > hist
  let hist = $h31_50
end
if $h31_70 > hist
  let hist = $h31_70
end
echo "history_shift_ps = $&hist"

* First edges after the clock has stopped for nidle cycles
alterparam duty = 0.5
alterparam idle = 1
let tfirst = 200e-12 + ($nc + $ni) * $tr - 50e-12
set tf = "$&tfirst"
alterparam mode = 0
reset
echo "dtc_history: code 0 after an idle gap"
run
meas tran i0 trig v(in) val=$&vhalf rise=1 td=$tf targ v(out) val=$&vhalf rise=1 td=$tf
set i0s = "$&i0"
alterparam mode = 1
reset
echo "dtc_history: code 31 after an idle gap"
run
meas tran i31 trig v(in) val=$&vhalf rise=1 td=$tf targ v(out) val=$&vhalf rise=1 td=$tf
let fs_idle = (i31 - $i0s) * 1e12
let idle_diff = abs(100 * (fs_idle / $fs_50 - 1))
let idle_shift0 = abs($i0s - $d0_50) * 1e12
let idle_shift31 = abs(i31 - $d31_50) * 1e12
echo "fs_idle_ps = $&fs_idle"
echo "fs_diff_idle_pct = $&idle_diff"
echo "delay0_idle_shift_ps = $&idle_shift0"
echo "delay31_idle_shift_ps = $&idle_shift31"

* Power of the fine stage alone at codes 0 and 31, and its input charge
alterparam idle = 0
foreach cd 0 31
  if $cd = 0
    alterparam mode = 0
  end
  if $cd = 31
    alterparam mode = 1
  end
  reset
  echo "dtc_history: code $cd for the power"
  run
  let t1 = 200e-12 + ($nc - 5) * $tr
  let t2 = 200e-12 + ($nc - 1) * $tr
  meas tran iavg avg i(vdtc) from=$&t1 to=$&t2
  let pmw = -iavg * $&vdd_v * 1000
  echo "power_code{$cd}_mw = $&pmw"
  if $cd = 0
    let t1 = 200e-12 + ($nc - 2) * $tr - 100e-12
    let t2 = t1 + 300e-12
    meas tran qin integ i(vprobe) from=$&t1 to=$&t2
    let cin = qin / $&vdd_v * 1e15
    echo "input_cap_ff = $&cin"
  end
end
.endc
.end
