Keesh segment bench
* Receiver, bias, divider and fine regulation drive one segment into a next-segment load. After the
* regulation settles the code sweeps up through every tap at fine codes 0 and 31 and back down,
* one code a reference cycle, so every carry is crossed in both directions. segment_post.py forms
* the figures from segment.dat.

.include $ROOT/netlist/keesh_segment.spice
.include $ROOT/netlist/keesh_finereg.spice

.param tref=1.25n
.param settle=80n
.param tap_hi=15
.param tstop={settle + (4*tap_hi + 6)*tref}

* Supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* Pad receiver outputs, 60 ps edges through 200 ohm
vckp ckp_src 0 pulse(0 {vdd} 0 60p 60p {tref/2 - 60p} {tref})
vckn ckn_src 0 pulse({vdd} 0 0 60p 60p {tref/2 - 60p} {tref})
rckp ckp_src ck_p 200
rckn ckn_src ck_n 200
xrx ck_p ck_n seg_in refb vdd 0 keesh_rx

* Receiver loads as in the core
* seg_in is ref. It feeds this segment, a stand-in for the slave's input and the auxiliary buffer,
* and refb feeds the detector's buffer and two dummy inputs.
cw_ref seg_in 0 15f ; 100 um to three inputs
cw_refb refb 0 15f
xslave_in seg_in slave_t0 vdd 0 keesh_ibuf
xaux seg_in ref_aux vdd 0 keesh_ibuf
cw_ref_aux ref_aux 0 20f ; 150 um to the divider and the regulation
xdet_in refb det_d vdd 0 keesh_obuf
xdummy1 refb dummy1 vdd 0 keesh_ibuf
xdummy2 refb dummy2 vdd 0 keesh_ibuf

* Bias, divider and fine regulation
xbias vbp vbn vstart vdd 0 keesh_bias
cw_vbp vbp 0 60f ; 400 um over the three lines
cw_vbn vbn 0 60f
xdiv ref_aux clk_div load vdd 0 keesh_div8
cw_clk_div clk_div 0 10f
cw_load load 0 10f
xfr ref_aux clk_div load preset vbp vbn vstart vctrl vdd 0 keesh_finereg

* Release the preset after 3 ns; until then the bank follows the decoder
vpreset_n preset_n_src 0 pwl(0 0 3n 0 3.06n {vdd})
rpreset_n preset_n_src preset_n 1k
xpreset preset_n preset vdrv 0 keesh_inv

* Segment under test and the next segment's input
xseg seg_in seg_out
+ sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 fd0 fd1 fd2 fd3 fd4
+ e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16
+ preset vctrl vbp vbn vdd 0 keesh_segment
xnext seg_out next_t0 vdd 0 keesh_ibuf
cw_seg_out seg_out 0 10f

* Code schedule, stepped by the segment output once the regulation has settled
vrun run 0 pwl(0 0 {settle} 0 {settle + 60p} {vdd})
vtap_lo3 tap_lo3 0 0
vtap_lo2 tap_lo2 0 0
vtap_lo1 tap_lo1 0 0
vtap_lo0 tap_lo0 0 0
vtap_hi3 tap_hi3 0 {vdd*(floor(tap_hi/8) - 2*floor(tap_hi/16))}
vtap_hi2 tap_hi2 0 {vdd*(floor(tap_hi/4) - 2*floor(tap_hi/8))}
vtap_hi1 tap_hi1 0 {vdd*(floor(tap_hi/2) - 2*floor(tap_hi/4))}
vtap_hi0 tap_hi0 0 {vdd*(tap_hi - 2*floor(tap_hi/2))}
asched_in [seg_out run tap_lo3 tap_lo2 tap_lo1 tap_lo0 tap_hi3 tap_hi2 tap_hi1 tap_hi0]
+ [sched_clk sched_run lo3 lo2 lo1 lo0 hi3 hi2 hi1 hi0] sched_in
.model sched_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
asched [sched_clk sched_run lo3 lo2 lo1 lo0 hi3 hi2 hi1 hi0]
+ [code8 code7 code6 code5 code4 code3 code2 code1 code0] sched
.model sched d_cosim(simulation="$ROOT/build/bench/segment_sched.so" delay=40p)
asched_out [code8 code7 code6 code5 code4 code3 code2 code1 code0]
+ [c8_src c7_src c6_src c5_src c4_src c3_src c2_src c1_src c0_src] sched_out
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

* Code bits through inverters: the decoder takes the code inverted, as the code register holds it
xcode0 c0 cn0 vdrv 0 keesh_inv
xcode1 c1 cn1 vdrv 0 keesh_inv
xcode2 c2 cn2 vdrv 0 keesh_inv
xcode3 c3 cn3 vdrv 0 keesh_inv
xcode4 c4 cn4 vdrv 0 keesh_inv
xcode5 c5 cn5 vdrv 0 keesh_inv
xcode6 c6 cn6 vdrv 0 keesh_inv
xcode7 c7 cn7 vdrv 0 keesh_inv
xcode8 c8 cn8 vdrv 0 keesh_inv
xdec cn0 cn1 cn2 cn3 cn4 cn5 cn6 cn7 cn8
+ sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 fd0 fd1 fd2 fd3 fd4
+ e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 vdd 0 keesh_dec

.csparam tref_value={tref}
.csparam settle_value={settle}
.csparam vdd_value={vdd}

.option method=trap klu
.tran 2p {tstop} 0 10p

.control
run
set wr_singlescale
set wr_vecnames
wrdata segment.dat v(seg_in) v(seg_out) v(xseg.dtc_in) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8)
echo "tref $&tref_value" > segment.par
echo "vdd $&vdd_value" >> segment.par
echo "settle $&settle_value" >> segment.par
.endc
.end
