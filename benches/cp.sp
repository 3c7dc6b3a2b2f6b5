Keesh charge pump bench
* Each pump gets its four pulses from four pulse gates that share one window, as in the
* regulation, for four updates of four cycles. Code 0 stops 90 ps after the cycle's start edge and
* code 31 one full scale later, c1 stops 65 ps after it and c2 one cell delay later. The charge
* into out over the fourth update, when the removing mirror has settled, is compared with 32
* full scales less 31 cell delays, and each point's error is printed as a full-scale offset.

.param tref=1.25n
.param tw0=2n
.param tz=90p
.param tc=65p

* Supplies and the bias line
vdd vdd 0 {vdd}
xbias vbp vbn vstart vdd 0 keesh_bias
cw_vbp vbp 0 60f
cw_vbn vbn 0 60f

* Gated reference in four updates of four cycles; each pump has its own window buffer
vrg rg_src 0 pwl(0 0 1.850n 0 1.880n {vdd} 2.450n {vdd} 2.480n 0 3.100n 0 3.130n {vdd} 3.700n {vdd} 3.730n 0 4.350n 0 4.380n {vdd} 4.950n {vdd} 4.980n 0 5.600n 0 5.630n {vdd} 6.200n {vdd} 6.230n 0 11.850n 0 11.880n {vdd} 12.450n {vdd} 12.480n 0 13.100n 0 13.130n {vdd} 13.700n {vdd} 13.730n 0 14.350n 0 14.380n {vdd} 14.950n {vdd} 14.980n 0 15.600n 0 15.630n {vdd} 16.200n {vdd} 16.230n 0 21.850n 0 21.880n {vdd} 22.450n {vdd} 22.480n 0 23.100n 0 23.130n {vdd} 23.700n {vdd} 23.730n 0 24.350n 0 24.380n {vdd} 24.950n {vdd} 24.980n 0 25.600n 0 25.630n {vdd} 26.200n {vdd} 26.230n 0 31.850n 0 31.880n {vdd} 32.450n {vdd} 32.480n 0 33.100n 0 33.130n {vdd} 33.700n {vdd} 33.730n 0 34.350n 0 34.380n {vdd} 34.950n {vdd} 34.980n 0 35.600n 0 35.630n {vdd} 36.200n {vdd} 36.230n 0)
rrg rg_src rg_in 200
xrg rg_in refgb vdd 0 keesh_frinv
xrg2 refgb refg vdd 0 keesh_frinv

* Pumps, out on the filter's integrating capacitance and held near 0.85 V through 100 kohm, which
* is also the pump's reference level
* full scale 40 ps, cell 64 ps
vz1 z1_src 0 pulse({vdd} 0 {tw0 + tz} 30p 30p {tref/2 - 30p} {tref})
rz1 z1_src z1_in 200
xz1 z1_in z1 vdd 0 keesh_frinv
vf1 f1_src 0 pulse({vdd} 0 {tw0 + tz + 40p} 30p 30p {tref/2 - 30p} {tref})
rf1 f1_src f1_in 200
xf1 f1_in f1 vdd 0 keesh_frinv
va1 a1_src 0 pulse({vdd} 0 {tw0 + tc} 30p 30p {tref/2 - 30p} {tref})
ra1 a1_src a1_in 200
xa1 a1_in a1 vdd 0 keesh_frinv
vb1 b1_src 0 pulse({vdd} 0 {tw0 + tc + 64p} 30p 30p {tref/2 - 30p} {tref})
rb1 b1_src b1_in 200
xb1 b1_in b1 vdd 0 keesh_frinv
xwin1 refg win1 vdd 0 keesh_frwin
cw_win1 win1 0 5f
xgf1 win1 f1 u1_1 u1n_1 vdd 0 keesh_frpulse
xga1 win1 a1 u2_1 u2n_1 vdd 0 keesh_frpulse
xgz1 win1 z1 d1_1 d1n_1 vdd 0 keesh_frpulse
xgb1 win1 b1 d2_1 d2n_1 vdd 0 keesh_frpulse
xcp1 u1_1 u1n_1 u2_1 u2n_1 d1_1 d1n_1 d2_1 d2n_1 out1 h1 vbn vdd 0 keesh_cp
co1 out1 0 200f
rh1 out1 h1 100k
vh1 h1 0 0.85
* full scale 60 ps, cell 64 ps
vz2 z2_src 0 pulse({vdd} 0 {tw0 + tz} 30p 30p {tref/2 - 30p} {tref})
rz2 z2_src z2_in 200
xz2 z2_in z2 vdd 0 keesh_frinv
vf2 f2_src 0 pulse({vdd} 0 {tw0 + tz + 60p} 30p 30p {tref/2 - 30p} {tref})
rf2 f2_src f2_in 200
xf2 f2_in f2 vdd 0 keesh_frinv
va2 a2_src 0 pulse({vdd} 0 {tw0 + tc} 30p 30p {tref/2 - 30p} {tref})
ra2 a2_src a2_in 200
xa2 a2_in a2 vdd 0 keesh_frinv
vb2 b2_src 0 pulse({vdd} 0 {tw0 + tc + 64p} 30p 30p {tref/2 - 30p} {tref})
rb2 b2_src b2_in 200
xb2 b2_in b2 vdd 0 keesh_frinv
xwin2 refg win2 vdd 0 keesh_frwin
cw_win2 win2 0 5f
xgf2 win2 f2 u1_2 u1n_2 vdd 0 keesh_frpulse
xga2 win2 a2 u2_2 u2n_2 vdd 0 keesh_frpulse
xgz2 win2 z2 d1_2 d1n_2 vdd 0 keesh_frpulse
xgb2 win2 b2 d2_2 d2n_2 vdd 0 keesh_frpulse
xcp2 u1_2 u1n_2 u2_2 u2n_2 d1_2 d1n_2 d2_2 d2n_2 out2 h2 vbn vdd 0 keesh_cp
co2 out2 0 200f
rh2 out2 h2 100k
vh2 h2 0 0.85
* full scale 80 ps, cell 64 ps
vz3 z3_src 0 pulse({vdd} 0 {tw0 + tz} 30p 30p {tref/2 - 30p} {tref})
rz3 z3_src z3_in 200
xz3 z3_in z3 vdd 0 keesh_frinv
vf3 f3_src 0 pulse({vdd} 0 {tw0 + tz + 80p} 30p 30p {tref/2 - 30p} {tref})
rf3 f3_src f3_in 200
xf3 f3_in f3 vdd 0 keesh_frinv
va3 a3_src 0 pulse({vdd} 0 {tw0 + tc} 30p 30p {tref/2 - 30p} {tref})
ra3 a3_src a3_in 200
xa3 a3_in a3 vdd 0 keesh_frinv
vb3 b3_src 0 pulse({vdd} 0 {tw0 + tc + 64p} 30p 30p {tref/2 - 30p} {tref})
rb3 b3_src b3_in 200
xb3 b3_in b3 vdd 0 keesh_frinv
xwin3 refg win3 vdd 0 keesh_frwin
cw_win3 win3 0 5f
xgf3 win3 f3 u1_3 u1n_3 vdd 0 keesh_frpulse
xga3 win3 a3 u2_3 u2n_3 vdd 0 keesh_frpulse
xgz3 win3 z3 d1_3 d1n_3 vdd 0 keesh_frpulse
xgb3 win3 b3 d2_3 d2n_3 vdd 0 keesh_frpulse
xcp3 u1_3 u1n_3 u2_3 u2n_3 d1_3 d1n_3 d2_3 d2n_3 out3 h3 vbn vdd 0 keesh_cp
co3 out3 0 200f
rh3 out3 h3 100k
vh3 h3 0 0.85
* full scale 100 ps, cell 64 ps
vz4 z4_src 0 pulse({vdd} 0 {tw0 + tz} 30p 30p {tref/2 - 30p} {tref})
rz4 z4_src z4_in 200
xz4 z4_in z4 vdd 0 keesh_frinv
vf4 f4_src 0 pulse({vdd} 0 {tw0 + tz + 100p} 30p 30p {tref/2 - 30p} {tref})
rf4 f4_src f4_in 200
xf4 f4_in f4 vdd 0 keesh_frinv
va4 a4_src 0 pulse({vdd} 0 {tw0 + tc} 30p 30p {tref/2 - 30p} {tref})
ra4 a4_src a4_in 200
xa4 a4_in a4 vdd 0 keesh_frinv
vb4 b4_src 0 pulse({vdd} 0 {tw0 + tc + 64p} 30p 30p {tref/2 - 30p} {tref})
rb4 b4_src b4_in 200
xb4 b4_in b4 vdd 0 keesh_frinv
xwin4 refg win4 vdd 0 keesh_frwin
cw_win4 win4 0 5f
xgf4 win4 f4 u1_4 u1n_4 vdd 0 keesh_frpulse
xga4 win4 a4 u2_4 u2n_4 vdd 0 keesh_frpulse
xgz4 win4 z4 d1_4 d1n_4 vdd 0 keesh_frpulse
xgb4 win4 b4 d2_4 d2n_4 vdd 0 keesh_frpulse
xcp4 u1_4 u1n_4 u2_4 u2n_4 d1_4 d1n_4 d2_4 d2n_4 out4 h4 vbn vdd 0 keesh_cp
co4 out4 0 200f
rh4 out4 h4 100k
vh4 h4 0 0.85
* full scale 120 ps, cell 64 ps
vz5 z5_src 0 pulse({vdd} 0 {tw0 + tz} 30p 30p {tref/2 - 30p} {tref})
rz5 z5_src z5_in 200
xz5 z5_in z5 vdd 0 keesh_frinv
vf5 f5_src 0 pulse({vdd} 0 {tw0 + tz + 120p} 30p 30p {tref/2 - 30p} {tref})
rf5 f5_src f5_in 200
xf5 f5_in f5 vdd 0 keesh_frinv
va5 a5_src 0 pulse({vdd} 0 {tw0 + tc} 30p 30p {tref/2 - 30p} {tref})
ra5 a5_src a5_in 200
xa5 a5_in a5 vdd 0 keesh_frinv
vb5 b5_src 0 pulse({vdd} 0 {tw0 + tc + 64p} 30p 30p {tref/2 - 30p} {tref})
rb5 b5_src b5_in 200
xb5 b5_in b5 vdd 0 keesh_frinv
xwin5 refg win5 vdd 0 keesh_frwin
cw_win5 win5 0 5f
xgf5 win5 f5 u1_5 u1n_5 vdd 0 keesh_frpulse
xga5 win5 a5 u2_5 u2n_5 vdd 0 keesh_frpulse
xgz5 win5 z5 d1_5 d1n_5 vdd 0 keesh_frpulse
xgb5 win5 b5 d2_5 d2n_5 vdd 0 keesh_frpulse
xcp5 u1_5 u1n_5 u2_5 u2n_5 d1_5 d1n_5 d2_5 d2n_5 out5 h5 vbn vdd 0 keesh_cp
co5 out5 0 200f
rh5 out5 h5 100k
vh5 h5 0 0.85
* full scale 62 ps, cell 40 ps
vz6 z6_src 0 pulse({vdd} 0 {tw0 + tz} 30p 30p {tref/2 - 30p} {tref})
rz6 z6_src z6_in 200
xz6 z6_in z6 vdd 0 keesh_frinv
vf6 f6_src 0 pulse({vdd} 0 {tw0 + tz + 62p} 30p 30p {tref/2 - 30p} {tref})
rf6 f6_src f6_in 200
xf6 f6_in f6 vdd 0 keesh_frinv
va6 a6_src 0 pulse({vdd} 0 {tw0 + tc} 30p 30p {tref/2 - 30p} {tref})
ra6 a6_src a6_in 200
xa6 a6_in a6 vdd 0 keesh_frinv
vb6 b6_src 0 pulse({vdd} 0 {tw0 + tc + 40p} 30p 30p {tref/2 - 30p} {tref})
rb6 b6_src b6_in 200
xb6 b6_in b6 vdd 0 keesh_frinv
xwin6 refg win6 vdd 0 keesh_frwin
cw_win6 win6 0 5f
xgf6 win6 f6 u1_6 u1n_6 vdd 0 keesh_frpulse
xga6 win6 a6 u2_6 u2n_6 vdd 0 keesh_frpulse
xgz6 win6 z6 d1_6 d1n_6 vdd 0 keesh_frpulse
xgb6 win6 b6 d2_6 d2n_6 vdd 0 keesh_frpulse
xcp6 u1_6 u1n_6 u2_6 u2n_6 d1_6 d1n_6 d2_6 d2n_6 out6 h6 vbn vdd 0 keesh_cp
co6 out6 0 200f
rh6 out6 h6 100k
vh6 h6 0 0.85
* full scale 62 ps, cell 80 ps
vz7 z7_src 0 pulse({vdd} 0 {tw0 + tz} 30p 30p {tref/2 - 30p} {tref})
rz7 z7_src z7_in 200
xz7 z7_in z7 vdd 0 keesh_frinv
vf7 f7_src 0 pulse({vdd} 0 {tw0 + tz + 62p} 30p 30p {tref/2 - 30p} {tref})
rf7 f7_src f7_in 200
xf7 f7_in f7 vdd 0 keesh_frinv
va7 a7_src 0 pulse({vdd} 0 {tw0 + tc} 30p 30p {tref/2 - 30p} {tref})
ra7 a7_src a7_in 200
xa7 a7_in a7 vdd 0 keesh_frinv
vb7 b7_src 0 pulse({vdd} 0 {tw0 + tc + 80p} 30p 30p {tref/2 - 30p} {tref})
rb7 b7_src b7_in 200
xb7 b7_in b7 vdd 0 keesh_frinv
xwin7 refg win7 vdd 0 keesh_frwin
cw_win7 win7 0 5f
xgf7 win7 f7 u1_7 u1n_7 vdd 0 keesh_frpulse
xga7 win7 a7 u2_7 u2n_7 vdd 0 keesh_frpulse
xgz7 win7 z7 d1_7 d1n_7 vdd 0 keesh_frpulse
xgb7 win7 b7 d2_7 d2n_7 vdd 0 keesh_frpulse
xcp7 u1_7 u1n_7 u2_7 u2n_7 d1_7 d1n_7 d2_7 d2n_7 out7 h7 vbn vdd 0 keesh_cp
co7 out7 0 200f
rh7 out7 h7 100k
vh7 h7 0 0.85
* full scale 62 ps, cell 120 ps
vz8 z8_src 0 pulse({vdd} 0 {tw0 + tz} 30p 30p {tref/2 - 30p} {tref})
rz8 z8_src z8_in 200
xz8 z8_in z8 vdd 0 keesh_frinv
vf8 f8_src 0 pulse({vdd} 0 {tw0 + tz + 62p} 30p 30p {tref/2 - 30p} {tref})
rf8 f8_src f8_in 200
xf8 f8_in f8 vdd 0 keesh_frinv
va8 a8_src 0 pulse({vdd} 0 {tw0 + tc} 30p 30p {tref/2 - 30p} {tref})
ra8 a8_src a8_in 200
xa8 a8_in a8 vdd 0 keesh_frinv
vb8 b8_src 0 pulse({vdd} 0 {tw0 + tc + 120p} 30p 30p {tref/2 - 30p} {tref})
rb8 b8_src b8_in 200
xb8 b8_in b8 vdd 0 keesh_frinv
xwin8 refg win8 vdd 0 keesh_frwin
cw_win8 win8 0 5f
xgf8 win8 f8 u1_8 u1n_8 vdd 0 keesh_frpulse
xga8 win8 a8 u2_8 u2n_8 vdd 0 keesh_frpulse
xgz8 win8 z8 d1_8 d1n_8 vdd 0 keesh_frpulse
xgb8 win8 b8 d2_8 d2n_8 vdd 0 keesh_frpulse
xcp8 u1_8 u1n_8 u2_8 u2n_8 d1_8 d1n_8 d2_8 d2n_8 out8 h8 vbn vdd 0 keesh_cp
co8 out8 0 200f
rh8 out8 h8 100k
vh8 h8 0 0.85

* Zero point at 0.6 and 1.0 V
vz9 z9_src 0 pulse({vdd} 0 {tw0 + tz} 30p 30p {tref/2 - 30p} {tref})
rz9 z9_src z9_in 200
xz9 z9_in z9 vdd 0 keesh_frinv
vf9 f9_src 0 pulse({vdd} 0 {tw0 + tz + 62p} 30p 30p {tref/2 - 30p} {tref})
rf9 f9_src f9_in 200
xf9 f9_in f9 vdd 0 keesh_frinv
va9 a9_src 0 pulse({vdd} 0 {tw0 + tc} 30p 30p {tref/2 - 30p} {tref})
ra9 a9_src a9_in 200
xa9 a9_in a9 vdd 0 keesh_frinv
vb9 b9_src 0 pulse({vdd} 0 {tw0 + tc + 64p} 30p 30p {tref/2 - 30p} {tref})
rb9 b9_src b9_in 200
xb9 b9_in b9 vdd 0 keesh_frinv
xwin9 refg win9 vdd 0 keesh_frwin
cw_win9 win9 0 5f
xgf9 win9 f9 u1_9 u1n_9 vdd 0 keesh_frpulse
xga9 win9 a9 u2_9 u2n_9 vdd 0 keesh_frpulse
xgz9 win9 z9 d1_9 d1n_9 vdd 0 keesh_frpulse
xgb9 win9 b9 d2_9 d2n_9 vdd 0 keesh_frpulse
xcp9 u1_9 u1n_9 u2_9 u2n_9 d1_9 d1n_9 d2_9 d2n_9 out9 h9 vbn vdd 0 keesh_cp
co9 out9 0 200f
rh9 out9 h9 100k
vh9 h9 0 0.6
vz10 z10_src 0 pulse({vdd} 0 {tw0 + tz} 30p 30p {tref/2 - 30p} {tref})
rz10 z10_src z10_in 200
xz10 z10_in z10 vdd 0 keesh_frinv
vf10 f10_src 0 pulse({vdd} 0 {tw0 + tz + 62p} 30p 30p {tref/2 - 30p} {tref})
rf10 f10_src f10_in 200
xf10 f10_in f10 vdd 0 keesh_frinv
va10 a10_src 0 pulse({vdd} 0 {tw0 + tc} 30p 30p {tref/2 - 30p} {tref})
ra10 a10_src a10_in 200
xa10 a10_in a10 vdd 0 keesh_frinv
vb10 b10_src 0 pulse({vdd} 0 {tw0 + tc + 64p} 30p 30p {tref/2 - 30p} {tref})
rb10 b10_src b10_in 200
xb10 b10_in b10 vdd 0 keesh_frinv
xwin10 refg win10 vdd 0 keesh_frwin
cw_win10 win10 0 5f
xgf10 win10 f10 u1_10 u1n_10 vdd 0 keesh_frpulse
xga10 win10 a10 u2_10 u2n_10 vdd 0 keesh_frpulse
xgz10 win10 z10 d1_10 d1n_10 vdd 0 keesh_frpulse
xgb10 win10 b10 d2_10 d2n_10 vdd 0 keesh_frpulse
xcp10 u1_10 u1n_10 u2_10 u2n_10 d1_10 d1n_10 d2_10 d2n_10 out10 h10 vbn vdd 0 keesh_cp
co10 out10 0 200f
rh10 out10 h10 100k
vh10 h10 0 1.0

.option method=trap klu reltol=2e-3
.tran 2p 42n 0 5p

.control
run
echo "run done, integrating the charge of the fourth update"
let t1 = 31.5n
let t2 = 41.5n
meas tran vpb find v(xcp1.pb) at=t1
meas tran iu avg i(vdd) from=1n to=1.8n
meas tran a1 find v(out1) at=$&t1
meas tran b1 find v(out1) at=$&t2
meas tran r1 integ v(out1) from=$&t1 to=$&t2
let q1 = 200f * (b1 - a1) + (r1 - 0.85 * (t2 - t1)) / 100k
meas tran a2 find v(out2) at=$&t1
meas tran b2 find v(out2) at=$&t2
meas tran r2 integ v(out2) from=$&t1 to=$&t2
let q2 = 200f * (b2 - a2) + (r2 - 0.85 * (t2 - t1)) / 100k
meas tran a3 find v(out3) at=$&t1
meas tran b3 find v(out3) at=$&t2
meas tran r3 integ v(out3) from=$&t1 to=$&t2
let q3 = 200f * (b3 - a3) + (r3 - 0.85 * (t2 - t1)) / 100k
meas tran a4 find v(out4) at=$&t1
meas tran b4 find v(out4) at=$&t2
meas tran r4 integ v(out4) from=$&t1 to=$&t2
let q4 = 200f * (b4 - a4) + (r4 - 0.85 * (t2 - t1)) / 100k
meas tran a5 find v(out5) at=$&t1
meas tran b5 find v(out5) at=$&t2
meas tran r5 integ v(out5) from=$&t1 to=$&t2
let q5 = 200f * (b5 - a5) + (r5 - 0.85 * (t2 - t1)) / 100k
meas tran a6 find v(out6) at=$&t1
meas tran b6 find v(out6) at=$&t2
meas tran r6 integ v(out6) from=$&t1 to=$&t2
let q6 = 200f * (b6 - a6) + (r6 - 0.85 * (t2 - t1)) / 100k
meas tran a7 find v(out7) at=$&t1
meas tran b7 find v(out7) at=$&t2
meas tran r7 integ v(out7) from=$&t1 to=$&t2
let q7 = 200f * (b7 - a7) + (r7 - 0.85 * (t2 - t1)) / 100k
meas tran a8 find v(out8) at=$&t1
meas tran b8 find v(out8) at=$&t2
meas tran r8 integ v(out8) from=$&t1 to=$&t2
let q8 = 200f * (b8 - a8) + (r8 - 0.85 * (t2 - t1)) / 100k
meas tran a9 find v(out9) at=$&t1
meas tran b9 find v(out9) at=$&t2
meas tran r9 integ v(out9) from=$&t1 to=$&t2
let q9 = 200f * (b9 - a9) + (r9 - 0.6 * (t2 - t1)) / 100k
meas tran a10 find v(out10) at=$&t1
meas tran b10 find v(out10) at=$&t2
meas tran r10 integ v(out10) from=$&t1 to=$&t2
let q10 = 200f * (b10 - a10) + (r10 - 1.0 * (t2 - t1)) / 100k
let x1 = 4 * (32 * 40 - 31 * 64)
let y1 = q1 * 1e15
echo "point_1 = $&x1 $&y1"
let x2 = 4 * (32 * 60 - 31 * 64)
let y2 = q2 * 1e15
echo "point_2 = $&x2 $&y2"
let x3 = 4 * (32 * 80 - 31 * 64)
let y3 = q3 * 1e15
echo "point_3 = $&x3 $&y3"
let x4 = 4 * (32 * 100 - 31 * 64)
let y4 = q4 * 1e15
echo "point_4 = $&x4 $&y4"
let x5 = 4 * (32 * 120 - 31 * 64)
let y5 = q5 * 1e15
echo "point_5 = $&x5 $&y5"
let x6 = 4 * (32 * 62 - 31 * 40)
let y6 = q6 * 1e15
echo "point_6 = $&x6 $&y6"
let x7 = 4 * (32 * 62 - 31 * 80)
let y7 = q7 * 1e15
echo "point_7 = $&x7 $&y7"
let x8 = 4 * (32 * 62 - 31 * 120)
let y8 = q8 * 1e15
echo "point_8 = $&x8 $&y8"
let y9 = q9 * 1e15
echo "zero_fc_9 = $&y9"
let y10 = q10 * 1e15
echo "zero_fc_10 = $&y10"
* charge per unit-picosecond from the two ends of the full-scale sweep, then each point's
* error as a full-scale offset in ps
let slope = (y5 - y1) / (x5 - x1)
let e1 = (y1 / slope - x1) / 128
let e2 = (y2 / slope - x2) / 128
let e3 = (y3 / slope - x3) / 128
let e4 = (y4 / slope - x4) / 128
let e5 = (y5 / slope - x5) / 128
let e6 = (y6 / slope - x6) / 128
let e7 = (y7 / slope - x7) / 128
let e8 = (y8 / slope - x8) / 128
let e9 = y9 / slope / 128
let e10 = y10 / slope / 128
let iu = slope * 1000
echo "unit_current_ua = $&iu"
echo "fs_offset_ps = $&e1 $&e2 $&e3 $&e4 $&e5 $&e6 $&e7 $&e8"
echo "zero_offset_ps_06 = $&e9"
echo "zero_offset_ps_10 = $&e10"
.endc
.end
