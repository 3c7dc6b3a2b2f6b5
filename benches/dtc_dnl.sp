Keesh fine stage DNL bench

.param tref=1.25n
.param lead=150p
.param nsettle=20
.param tstop={200p + (nsettle + 64 + 1)*tref}

* Supplies
vdd vdd 0 {vdd}
vdtc vdd_dtc 0 {vdd}

* Bias
xbias vbp vbn vstart vdd 0 keesh_bias
cw_vbp vbp 0 60f ; 400 um over the three lines
cw_vbn vbn 0 60f
cw_vstart vstart 0 20f ; 150 um to the DTC

* Input clock at 50 % duty through a multiplexer-like last stage
vsrc src 0 pulse(0 {vdd} 200p 40p 40p {0.5*tref - 40p} {tref})
xgp group src vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38
xgn group src 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
cw_group group 0 4f
xop0 in group vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xop1 in vdd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xon0 in group mid 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 as=2.03 ad=2.03 ps=14.58 pd=14.58
xon1 mid vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 as=2.03 ad=2.03 ps=14.58 pd=14.58
cw_in in 0 10f ; 60 um from the multiplexer to the fine stage

* Code bits
* The code counts up from 0 to 31 after nsettle cycles at code 0, one step every two cycles. Bit k
* toggles every 2^(k+1) cycles, and each change reaches the DTC about lead before a rising input at
* ss -40 C.
.param tc={200p + nsettle*tref - lead - 130p}
vb0 b0_src 0 pulse(0 {vdd} {tc + 2*tref} 40p 40p {2*tref - 40p} {4*tref})
vb1 b1_src 0 pulse(0 {vdd} {tc + 4*tref} 40p 40p {4*tref - 40p} {8*tref})
vb2 b2_src 0 pulse(0 {vdd} {tc + 8*tref} 40p 40p {8*tref - 40p} {16*tref})
vb3 b3_src 0 pulse(0 {vdd} {tc + 16*tref} 40p 40p {16*tref - 40p} {32*tref})
vb4 b4_src 0 pulse(0 {vdd} {tc + 32*tref} 40p 40p {32*tref - 40p} {64*tref})
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k
rb3 b3_src b3 1k
rb4 b4_src b4 1k
xb0a b0 b0_n vdd 0 keesh_inv
xb1a b1 b1_n vdd 0 keesh_inv
xb2a b2 b2_n vdd 0 keesh_inv
xb3a b3 b3_n vdd 0 keesh_inv
xb4a b4 b4_n vdd 0 keesh_inv

* Retiming-latch-like bit drivers: a high-Vt 2.5 um pull-up and a weak pull-down
xd0p d0 b0_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
xd0n d0 b0_n 0 0 sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 as=0.1305 ad=0.1305 ps=1.48 pd=1.48
xd1p d1 b1_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
xd1n d1 b1_n 0 0 sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 as=0.1305 ad=0.1305 ps=1.48 pd=1.48
xd2p d2 b2_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
xd2n d2 b2_n 0 0 sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 as=0.1305 ad=0.1305 ps=1.48 pd=1.48
xd3p d3 b3_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
xd3n d3 b3_n 0 0 sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 as=0.1305 ad=0.1305 ps=1.48 pd=1.48
xd4p d4 b4_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
xd4n d4 b4_n 0 0 sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 as=0.1305 ad=0.1305 ps=1.48 pd=1.48
cw_d0 d0 0 3f ; 20 um bit routes
cw_d1 d1 0 3f
cw_d2 d2 0 3f
cw_d3 d3 0 3f
cw_d4 d4 0 3f

* Stage under test and its load
xdtc in out d0 d1 d2 d3 d4 vstart vdd_dtc 0 keesh_dtc
xnext out next_t0 vdd 0 keesh_ibuf
cw_out out 0 10f

.csparam vhalf={vdd/2}
.csparam tref_v={tref}
.csparam nsettle_v={nsettle}

.option method=trap klu
.tran 1p {tstop} 0 5p

.control
echo "running codes 0 to 31, two cycles each"
run
set tr = "$&tref_v"
set ns = "$&nsettle_v"

* Take the second edge of each code
let dl = vector(32)
let c = 0
while c < 32
  let t1 = 200e-12 + ($ns + 2 * c + 1) * $tr - 50e-12
  meas tran dd trig v(in) val=$&vhalf rise=1 td=$&t1 targ v(out) val=$&vhalf rise=1 td=$&t1
  let dl[c] = dd
  let c = c + 1
end

* Differential and integral nonlinearity against the end-point step
let lsb = (dl[31] - dl[0]) / 31
let dnl_max = 0
let inl_max = 0
let c = 0
while c < 31
  let dnl = (dl[c + 1] - dl[c]) / lsb - 1
  let d_ps = dl[c] * 1e12
  echo "code $&c delay $&d_ps ps, dnl $&dnl"
  if abs(dnl) > dnl_max
    let dnl_max = abs(dnl)
  end
  let inl = (dl[c] - dl[0]) / lsb - c
  if abs(inl) > inl_max
    let inl_max = abs(inl)
  end
  let c = c + 1
end
let fs = (dl[31] - dl[0]) * 1e12
let lsb_ps = lsb * 1e12
let d0ps = dl[0] * 1e12
echo "dnl_lsb = $&dnl_max"
echo "inl_lsb = $&inl_max"
echo "fs_ps = $&fs"
echo "lsb_ps = $&lsb_ps"
echo "delay0_ps = $&d0ps"
.endc
.end
