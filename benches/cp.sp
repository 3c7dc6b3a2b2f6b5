Keesh charge pump bench
* Four pumps run six updates of four 800 MHz cycles, each with its four pulses from four pulse
* gates on one window, as in the regulation. The stop edges are fixed: code 0 at 90 ps after the
* cycle's start, code 31 one full scale later, c1 at 65 ps and c2 one cell delay later. Three
* pumps sit at the balance (full scale 31/32 of the cell) for cells of 42, 64 and 82 ps, the
* plan's coarse steps at ff, tt and ss, with out held at 0.6, 0.85 and 1.0 V. A fourth, 20 ps of
* full scale off the balance, gives the charge per picosecond. The sixth update is read, because
* the removing mirror takes about five updates to settle. Full scales and cells beyond the
* coarse-step range, up to 120 ps, are no longer run.

.param tref=1.25n
.param tw0=2n
.param tz=90p
.param tc=65p

* Supplies and the bias line
vdd vdd 0 {vdd}
xbias vbp vbn vstart vdd 0 keesh_bias
cw_vbp vbp 0 60f
cw_vbn vbn 0 60f

* Gated reference, four cycles in every ten nanoseconds
vrg rg_src 0 pwl(0 0 1.85n 0 1.88n {vdd} 2.45n {vdd} 2.48n 0 3.10n 0 3.13n {vdd} 3.70n {vdd} 3.73n 0 4.35n 0 4.38n {vdd} 4.95n {vdd} 4.98n 0 5.60n 0 5.63n {vdd} 6.20n {vdd} 6.23n 0 11.85n 0 11.88n {vdd} 12.45n {vdd} 12.48n 0 13.10n 0 13.13n {vdd} 13.70n {vdd} 13.73n 0 14.35n 0 14.38n {vdd} 14.95n {vdd} 14.98n 0 15.60n 0 15.63n {vdd} 16.20n {vdd} 16.23n 0 21.85n 0 21.88n {vdd} 22.45n {vdd} 22.48n 0 23.10n 0 23.13n {vdd} 23.70n {vdd} 23.73n 0 24.35n 0 24.38n {vdd} 24.95n {vdd} 24.98n 0 25.60n 0 25.63n {vdd} 26.20n {vdd} 26.23n 0 31.85n 0 31.88n {vdd} 32.45n {vdd} 32.48n 0 33.10n 0 33.13n {vdd} 33.70n {vdd} 33.73n 0 34.35n 0 34.38n {vdd} 34.95n {vdd} 34.98n 0 35.60n 0 35.63n {vdd} 36.20n {vdd} 36.23n 0 41.85n 0 41.88n {vdd} 42.45n {vdd} 42.48n 0 43.10n 0 43.13n {vdd} 43.70n {vdd} 43.73n 0 44.35n 0 44.38n {vdd} 44.95n {vdd} 44.98n 0 45.60n 0 45.63n {vdd} 46.20n {vdd} 46.23n 0 51.85n 0 51.88n {vdd} 52.45n {vdd} 52.48n 0 53.10n 0 53.13n {vdd} 53.70n {vdd} 53.73n 0 54.35n 0 54.38n {vdd} 54.95n {vdd} 54.98n 0 55.60n 0 55.63n {vdd} 56.20n {vdd} 56.23n 0)

* Pumps, out on the filter's integrating capacitance and held through 100 kohm at the pump's
* reference level. Each pump's window has its own buffers, loaded like the regulation's refg by
* an edge driver and the window cell, because ten windows on one buffer opened 70 ps late, halved
* the c1 pulse and moved the balance by about 3 ps of full scale.
* off the balance by 20 ps of full scale, cell 64 ps, out at 0.85 V
rrg_cal rg_src rg_cal 200
xrg_cal rg_cal refgb_cal vdd 0 keesh_frinv
xrgb_cal refgb_cal refg_cal vdd 0 keesh_frinv
xrgl_cal refg_cal refgl_cal vdd 0 keesh_frinv
xwin_cal refg_cal win_cal vdd 0 keesh_frwin
cw_win_cal win_cal 0 5f
vz_cal z_cal_src 0 pulse({vdd} 0 {tw0 + tz} 30p 30p {tref/2 - 30p} {tref})
rz_cal z_cal_src z_cal_in 200
xz_cal z_cal_in z_cal vdd 0 keesh_frinv
vf_cal f_cal_src 0 pulse({vdd} 0 {tw0 + tz + 82p} 30p 30p {tref/2 - 30p} {tref})
rf_cal f_cal_src f_cal_in 200
xf_cal f_cal_in f_cal vdd 0 keesh_frinv
va_cal a_cal_src 0 pulse({vdd} 0 {tw0 + tc} 30p 30p {tref/2 - 30p} {tref})
ra_cal a_cal_src a_cal_in 200
xa_cal a_cal_in a_cal vdd 0 keesh_frinv
vb_cal b_cal_src 0 pulse({vdd} 0 {tw0 + tc + 64p} 30p 30p {tref/2 - 30p} {tref})
rb_cal b_cal_src b_cal_in 200
xb_cal b_cal_in b_cal vdd 0 keesh_frinv
xgf_cal win_cal f_cal u1_cal u1n_cal vdd 0 keesh_frpulse
xga_cal win_cal a_cal u2_cal u2n_cal vdd 0 keesh_frpulse
xgz_cal win_cal z_cal d1_cal d1n_cal vdd 0 keesh_frpulse
xgb_cal win_cal b_cal d2_cal d2n_cal vdd 0 keesh_frpulse
xcp_cal u1_cal u1n_cal u2_cal u2n_cal d1_cal d1n_cal d2_cal d2n_cal out_cal h_cal vbn vdd 0 keesh_cp
co_cal out_cal 0 200f
rh_cal out_cal h_cal 100k
vh_cal h_cal 0 0.85
* balance, cell 64 ps, out at 0.85 V
rrg_64 rg_src rg_64 200
xrg_64 rg_64 refgb_64 vdd 0 keesh_frinv
xrgb_64 refgb_64 refg_64 vdd 0 keesh_frinv
xrgl_64 refg_64 refgl_64 vdd 0 keesh_frinv
xwin_64 refg_64 win_64 vdd 0 keesh_frwin
cw_win_64 win_64 0 5f
vz_64 z_64_src 0 pulse({vdd} 0 {tw0 + tz} 30p 30p {tref/2 - 30p} {tref})
rz_64 z_64_src z_64_in 200
xz_64 z_64_in z_64 vdd 0 keesh_frinv
vf_64 f_64_src 0 pulse({vdd} 0 {tw0 + tz + 62p} 30p 30p {tref/2 - 30p} {tref})
rf_64 f_64_src f_64_in 200
xf_64 f_64_in f_64 vdd 0 keesh_frinv
va_64 a_64_src 0 pulse({vdd} 0 {tw0 + tc} 30p 30p {tref/2 - 30p} {tref})
ra_64 a_64_src a_64_in 200
xa_64 a_64_in a_64 vdd 0 keesh_frinv
vb_64 b_64_src 0 pulse({vdd} 0 {tw0 + tc + 64p} 30p 30p {tref/2 - 30p} {tref})
rb_64 b_64_src b_64_in 200
xb_64 b_64_in b_64 vdd 0 keesh_frinv
xgf_64 win_64 f_64 u1_64 u1n_64 vdd 0 keesh_frpulse
xga_64 win_64 a_64 u2_64 u2n_64 vdd 0 keesh_frpulse
xgz_64 win_64 z_64 d1_64 d1n_64 vdd 0 keesh_frpulse
xgb_64 win_64 b_64 d2_64 d2n_64 vdd 0 keesh_frpulse
xcp_64 u1_64 u1n_64 u2_64 u2n_64 d1_64 d1n_64 d2_64 d2n_64 out_64 h_64 vbn vdd 0 keesh_cp
co_64 out_64 0 200f
rh_64 out_64 h_64 100k
vh_64 h_64 0 0.85
* balance, cell 42 ps, out at 0.6 V
rrg_42 rg_src rg_42 200
xrg_42 rg_42 refgb_42 vdd 0 keesh_frinv
xrgb_42 refgb_42 refg_42 vdd 0 keesh_frinv
xrgl_42 refg_42 refgl_42 vdd 0 keesh_frinv
xwin_42 refg_42 win_42 vdd 0 keesh_frwin
cw_win_42 win_42 0 5f
vz_42 z_42_src 0 pulse({vdd} 0 {tw0 + tz} 30p 30p {tref/2 - 30p} {tref})
rz_42 z_42_src z_42_in 200
xz_42 z_42_in z_42 vdd 0 keesh_frinv
vf_42 f_42_src 0 pulse({vdd} 0 {tw0 + tz + 40.6875p} 30p 30p {tref/2 - 30p} {tref})
rf_42 f_42_src f_42_in 200
xf_42 f_42_in f_42 vdd 0 keesh_frinv
va_42 a_42_src 0 pulse({vdd} 0 {tw0 + tc} 30p 30p {tref/2 - 30p} {tref})
ra_42 a_42_src a_42_in 200
xa_42 a_42_in a_42 vdd 0 keesh_frinv
vb_42 b_42_src 0 pulse({vdd} 0 {tw0 + tc + 42p} 30p 30p {tref/2 - 30p} {tref})
rb_42 b_42_src b_42_in 200
xb_42 b_42_in b_42 vdd 0 keesh_frinv
xgf_42 win_42 f_42 u1_42 u1n_42 vdd 0 keesh_frpulse
xga_42 win_42 a_42 u2_42 u2n_42 vdd 0 keesh_frpulse
xgz_42 win_42 z_42 d1_42 d1n_42 vdd 0 keesh_frpulse
xgb_42 win_42 b_42 d2_42 d2n_42 vdd 0 keesh_frpulse
xcp_42 u1_42 u1n_42 u2_42 u2n_42 d1_42 d1n_42 d2_42 d2n_42 out_42 h_42 vbn vdd 0 keesh_cp
co_42 out_42 0 200f
rh_42 out_42 h_42 100k
vh_42 h_42 0 0.6
* balance, cell 82 ps, out at 1.0 V
rrg_82 rg_src rg_82 200
xrg_82 rg_82 refgb_82 vdd 0 keesh_frinv
xrgb_82 refgb_82 refg_82 vdd 0 keesh_frinv
xrgl_82 refg_82 refgl_82 vdd 0 keesh_frinv
xwin_82 refg_82 win_82 vdd 0 keesh_frwin
cw_win_82 win_82 0 5f
vz_82 z_82_src 0 pulse({vdd} 0 {tw0 + tz} 30p 30p {tref/2 - 30p} {tref})
rz_82 z_82_src z_82_in 200
xz_82 z_82_in z_82 vdd 0 keesh_frinv
vf_82 f_82_src 0 pulse({vdd} 0 {tw0 + tz + 79.4375p} 30p 30p {tref/2 - 30p} {tref})
rf_82 f_82_src f_82_in 200
xf_82 f_82_in f_82 vdd 0 keesh_frinv
va_82 a_82_src 0 pulse({vdd} 0 {tw0 + tc} 30p 30p {tref/2 - 30p} {tref})
ra_82 a_82_src a_82_in 200
xa_82 a_82_in a_82 vdd 0 keesh_frinv
vb_82 b_82_src 0 pulse({vdd} 0 {tw0 + tc + 82p} 30p 30p {tref/2 - 30p} {tref})
rb_82 b_82_src b_82_in 200
xb_82 b_82_in b_82 vdd 0 keesh_frinv
xgf_82 win_82 f_82 u1_82 u1n_82 vdd 0 keesh_frpulse
xga_82 win_82 a_82 u2_82 u2n_82 vdd 0 keesh_frpulse
xgz_82 win_82 z_82 d1_82 d1n_82 vdd 0 keesh_frpulse
xgb_82 win_82 b_82 d2_82 d2n_82 vdd 0 keesh_frpulse
xcp_82 u1_82 u1n_82 u2_82 u2n_82 d1_82 d1n_82 d2_82 d2n_82 out_82 h_82 vbn vdd 0 keesh_cp
co_82 out_82 0 200f
rh_82 out_82 h_82 100k
vh_82 h_82 0 1.0

* Keep the 5 ps step limit. With 20 ps the balance charge moved by 0.26 fC an update, about
* 3 ps of full scale, while 2 ps or reltol=1e-4 moved it by under 0.01 fC.
.option method=trap klu reltol=2e-3
.tran 2p 62n 0 5p

.control
run
echo "run done, integrating the charge of the sixth update"
let t1 = 51.5n
let t2 = 61.5n

* Sum the charge into out over the update, the hold resistor's included
meas tran a_cal find v(out_cal) at=$&t1
meas tran b_cal find v(out_cal) at=$&t2
meas tran r_cal integ v(out_cal) from=$&t1 to=$&t2
let q_cal = (200f * (b_cal - a_cal) + (r_cal - 0.85 * (t2 - t1)) / 100k) * 1e15
echo "charge_fc_cal = $&q_cal"
meas tran a_64 find v(out_64) at=$&t1
meas tran b_64 find v(out_64) at=$&t2
meas tran r_64 integ v(out_64) from=$&t1 to=$&t2
let q_64 = (200f * (b_64 - a_64) + (r_64 - 0.85 * (t2 - t1)) / 100k) * 1e15
echo "charge_fc_64 = $&q_64"
meas tran a_42 find v(out_42) at=$&t1
meas tran b_42 find v(out_42) at=$&t2
meas tran r_42 integ v(out_42) from=$&t1 to=$&t2
let q_42 = (200f * (b_42 - a_42) + (r_42 - 0.6 * (t2 - t1)) / 100k) * 1e15
echo "charge_fc_42 = $&q_42"
meas tran a_82 find v(out_82) at=$&t1
meas tran b_82 find v(out_82) at=$&t2
meas tran r_82 integ v(out_82) from=$&t1 to=$&t2
let q_82 = (200f * (b_82 - a_82) + (r_82 - 1.0 * (t2 - t1)) / 100k) * 1e15
echo "charge_fc_82 = $&q_82"

* Scale by the charge a picosecond of full scale moves (four windows of 32 units)
let unit = (q_cal - q_64) / (4 * (32 * 82 - 31 * 64))
let iu = unit * 1000
echo "unit_current_ua = $&iu"
let e_42 = -q_42 / (128 * unit) / (42 * 31 / 32) * 100
echo "fs_error_pct_42 = $&e_42"
let e_64 = -q_64 / (128 * unit) / (64 * 31 / 32) * 100
echo "fs_error_pct_64 = $&e_64"
let e_82 = -q_82 / (128 * unit) / (82 * 31 / 32) * 100
echo "fs_error_pct_82 = $&e_82"

* Print the largest as a magnitude
let worst = abs(e_42)
if abs(e_64) > worst
  let worst = abs(e_64)
end
if abs(e_82) > worst
  let worst = abs(e_82)
end
echo "fs_error_max_pct = $&worst"
quit
.endc
.end
