* Keesh line bench body, included by line.sp and line_long.sp

* Supplies
* The line, the multiplexer and the bank each have their own source, so their power is measured
* apart. All three are at vdd.
vdd vdd 0 {vdd}
vdd_line vdd_line 0 {vdd}
vdd_mux vdd_mux 0 {vdd}
vdd_bank vdd_bank 0 {vdd}
vdrv vdrv 0 {vdd}

* Pad clock, 60 ps edges through 200 ohm
* The duty is 50 % except in cycles 68 to 73 and 118 to 123 (38 %) and 74 to 79 and 124 to 129 (62 %)
* after settle, counted from the cycle that starts at settle.
bckp ckp_src 0 v = {vdd} * max(0, min(1, min(ph(time)/60p, (duty(cyc(time))*tref - ph(time))/60p + 1)))
bckn ckn_src 0 v = {vdd} - v(ckp_src)
.func cyc(t) {floor(t/tref + 1e-6) - settle/tref}
.func ph(t) {t - tref*floor(t/tref + 1e-6)}
.func duty(c) {(c >= 68 && c <= 73) || (c >= 118 && c <= 123) ? 0.38 : ((c >= 74 && c <= 79) || (c >= 124 && c <= 129) ? 0.62 : 0.5)}
rckp ckp_src ck_p 200
rckn ckn_src ck_n 200
xrx ck_p ck_n line_in refb vdd 0 keesh_rx

* Receiver loads as in the core
* line_in is ref: it feeds this line, a stand-in for the other segment input and the auxiliary
* buffer, which also drives the replica cell. refb feeds the detector's buffer and two dummies.
cw_ref line_in 0 15f ; 100 um to three inputs
cw_refb refb 0 15f
xother_in line_in other_t0 vdd 0 keesh_ibuf
xaux line_in ref_aux vdd 0 keesh_ibuf
cw_ref_aux ref_aux 0 20f
xdet_in refb det_d vdd 0 keesh_obuf
xdummy1 refb dummy1 vdd 0 keesh_ibuf
xdummy2 refb dummy2 vdd 0 keesh_ibuf

* Bias
xbias vbp vbn vstart vdd 0 keesh_bias
cw_vbp vbp 0 60f ; 400 um over the three lines
cw_vbn vbn 0 60f

* Release the preset after 0.6 ns; until then the bank follows the code register
vpreset_n preset_n_src 0 pwl(0 0 0.6n 0 0.66n {vdd})
rpreset_n preset_n_src preset_n 1k
xpreset preset_n preset vdrv 0 keesh_inv

* Coarse line, as in keesh_coarse
xc1 line_in t1 vdd_line vbp vbn vdd_line 0 keesh_firstcell
xc2 t1 t2 e2 vbp vbn vdd_line 0 keesh_cell
xc3 t2 t3 e3 vbp vbn vdd_line 0 keesh_cell
xc4 t3 t4 e4 vbp vbn vdd_line 0 keesh_cell
xc5 t4 t5 e5 vbp vbn vdd_line 0 keesh_cell
xc6 t5 t6 e6 vbp vbn vdd_line 0 keesh_cell
xc7 t6 t7 e7 vbp vbn vdd_line 0 keesh_cell
xc8 t7 t8 e8 vbp vbn vdd_line 0 keesh_cell
xc9 t8 t9 e9 vbp vbn vdd_line 0 keesh_cell
xc10 t9 t10 e10 vbp vbn vdd_line 0 keesh_cell
xc11 t10 t11 e11 vbp vbn vdd_line 0 keesh_cell
xc12 t11 t12 e12 vbp vbn vdd_line 0 keesh_cell
xc13 t12 t13 e13 vbp vbn vdd_line 0 keesh_cell
xc14 t13 t14 e14 vbp vbn vdd_line 0 keesh_cell
xc15 t14 t15 e15 vbp vbn vdd_line 0 keesh_cell
xc16 t15 t16 e16 vbp vbn vdd_line 0 keesh_cell
cw_in line_in 0 3f
cw_t1 t1 0 3f
cw_t2 t2 0 3f
cw_t3 t3 0 3f
cw_t4 t4 0 3f
cw_t5 t5 0 3f
cw_t6 t6 0 3f
cw_t7 t7 0 3f
cw_t8 t8 0 3f
cw_t9 t9 0 3f
cw_t10 t10 0 3f
cw_t11 t11 0 3f
cw_t12 t12 0 3f
cw_t13 t13 0 3f
cw_t14 t14 0 3f
cw_t15 t15 0 3f
cw_t16 t16 0 1f

* Multiplexer into a fine-stage input
* The fine stage's input is its discharge switch and a small inverter, about 12 fF in all.
xmux line_in t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 mux_out sense vdd_mux 0 keesh_tapmux
cw_mux_out mux_out 0 5f ; 30 um to the fine stage
xfsw 0 mux_out 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; fine-stage discharge switch
xfp fine_b mux_out vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; fine-stage input inverter
xfn fine_b mux_out 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
cfine mux_out 0 5f ; the rest of the fine-stage input, its wiring and the switch's overlap

* Bank
xbck sense preset stable bck bckd vdd_bank 0 keesh_bankck
cw_bck bck 0 25f
cw_bckd bckd 0 10f
xr0 sd0 bck s0 vdd_bank 0 keesh_rtff
xr1 sd1 bck s1 vdd_bank 0 keesh_rtff
xr2 sd2 bck s2 vdd_bank 0 keesh_rtff
xr3 sd3 bck s3 vdd_bank 0 keesh_rtff
xr4 sd4 bck s4 vdd_bank 0 keesh_rtff
xr5 sd5 bck s5 vdd_bank 0 keesh_rtff
xr6 sd6 bck s6 vdd_bank 0 keesh_rtff
xr7 sd7 bck s7 vdd_bank 0 keesh_rtff
xr8 sd8 bck s8 vdd_bank 0 keesh_rtff
xr9 sd9 bck s9 vdd_bank 0 keesh_rtff
xr10 sd10 bck s10 vdd_bank 0 keesh_rtff
xr11 sd11 bck s11 vdd_bank 0 keesh_rtff
xr12 sd12 bck s12 vdd_bank 0 keesh_rtff
xr13 sd13 bck s13 vdd_bank 0 keesh_rtff
xr14 sd14 bck s14 vdd_bank 0 keesh_rtff
xr15 sd15 bck s15 vdd_bank 0 keesh_rtff
xr16 fd0 bck f0 vdd_bank 0 keesh_rtff
xr17 fd1 bck f1 vdd_bank 0 keesh_rtff
xr18 fd2 bck f2 vdd_bank 0 keesh_rtff
xr19 fd3 bck f3 vdd_bank 0 keesh_rtff
xr20 fd4 bck f4 vdd_bank 0 keesh_rtff
xr21 f0 bckd d0 vdd_bank 0 keesh_rtff
xr22 f1 bckd d1 vdd_bank 0 keesh_rtff
xr23 f2 bckd d2 vdd_bank 0 keesh_rtff
xr24 f3 bckd d3 vdd_bank 0 keesh_rtff
xr25 f4 bckd d4 vdd_bank 0 keesh_rtff
cw_s0 s0 0 3f
cw_s1 s1 0 3f
cw_s2 s2 0 3f
cw_s3 s3 0 3f
cw_s4 s4 0 3f
cw_s5 s5 0 3f
cw_s6 s6 0 3f
cw_s7 s7 0 3f
cw_s8 s8 0 3f
cw_s9 s9 0 3f
cw_s10 s10 0 3f
cw_s11 s11 0 3f
cw_s12 s12 0 3f
cw_s13 s13 0 3f
cw_s14 s14 0 3f
cw_s15 s15 0 3f
cw_d0 d0 0 3f
cw_d1 d1 0 3f
cw_d2 d2 0 3f
cw_d3 d3 0 3f
cw_d4 d4 0 3f

* Replica cell as in the fine regulation
xrdc ref_aux rep_in vdd 0 keesh_frinv
xrdrive rep_in rep_c1 vdd vbp vbn vdd 0 keesh_cell
xrcell rep_c1 rep_c2 vdd vbp vbn vdd 0 keesh_cell
xrload rep_c2 rep_c3 vdd vbp vbn vdd 0 keesh_cell
cw_rep_c1 rep_c1 0 3f
cw_rep_c2 rep_c2 0 3f
xrpulse1 vdd rep_c1 rep_p1 rep_p1n vdd 0 keesh_frpulse
xrpulse2 vdd rep_c2 rep_p2 rep_p2n vdd 0 keesh_frpulse

* Code schedule, stepped on the rising pad clock
vrun run 0 pwl(0 0 {settle - 0.3*tref} 0 {settle - 0.3*tref + 60p} {vdd})
asched_in [ckp_src run] [sched_clk sched_run] sched_in
.model sched_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
asched [sched_clk sched_run] [load code8 code7 code6 code5 code4 code3 code2 code1 code0] sched
.model sched d_cosim(simulation="$ROOT/build/bench/line_sched.so" delay=100p)
asched_out [load code8 code7 code6 code5 code4 code3 code2 code1 code0]
+ [load_src c8_src c7_src c6_src c5_src c4_src c3_src c2_src c1_src c0_src] sched_out
.model sched_out dac_bridge out_low=0 out_high={vdd} t_rise=60p t_fall=60p
rc0 c0_src c0 1k
rc1 c1_src c1 1k
rc2 c2_src c2 1k
rc3 c3_src c3 1k
rc4 c4_src c4 1k
rc5 c5_src c5 1k
rc6 c6_src c6 1k
rc7 c7_src c7 1k
rc8 c8_src c8 1k
rload load_src code_load 1k

* Code register and decoder, loading once for each new code
xcode c0 c1 c2 c3 c4 c5 c6 c7 c8 ref_aux code_load
+ sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 fd0 fd1 fd2 fd3 fd4
+ e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 stable vdrv 0 keesh_codepath

.csparam tref_value={tref}
.csparam cycles_value={cycles}
.csparam settle_value={settle}
.csparam vdd_value={vdd}

.option method=trap klu reltol=2e-3
.tran 2p {tstop} 0 10p

.control
echo "line: transient"
run
echo "line: writing line.dat"
set wr_singlescale
set wr_vecnames
wrdata line.dat v(line_in) v(mux_out) v(sense) v(vbp) v(vbn) v(d0) v(xmux.g0) v(xmux.g1) v(xmux.g2) v(xmux.g3) v(s7) v(s8) v(stable) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(rep_c1) v(rep_c2) v(c5) v(c6) v(c7) v(c8) v(bck) i(vdd_line) i(vdd_mux) i(vdd_bank)
echo "tref $&tref_value" > line.par
echo "vdd $&vdd_value" >> line.par
echo "settle $&settle_value" >> line.par
echo "cycles $&cycles_value" >> line.par
quit
.endc
