* Keesh core
.subckt keesh_core ck_p ck_n cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 vctrl_preset early clk_div ck90 vdd vss

* Receiver and its matched loads
* ref feeds A, S and the auxiliary buffer; refb feeds the detector's buffer and two dummy inputs.
xrx ck_p ck_n ref refb vdd vss keesh_rx
cw_ref ref vss 15f ; 100 um to three inputs
cw_refb refb vss 15f ; the same route on refb
xaux ref ref_aux vdd vss keesh_ibuf
cw_ref_aux ref_aux vss 20f ; 150 um to the divider, code register and regulation
xdummy1 refb dummy1 vdd vss keesh_ibuf
xdummy2 refb dummy2 vdd vss keesh_ibuf

* Master and slave
xa ref a sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 fd0 fd1 fd2 fd3 fd4 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 preset stable vctrl vbp vbn vdd vss keesh_segment
cw_a a vss 10f ; A's output to B's input
xb a mout sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 fd0 fd1 fd2 fd3 fd4 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 preset stable vctrl vbp vbn vdd vss keesh_segment
cw_mout mout vss 10f
xs ref s sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 fd0 fd1 fd2 fd3 fd4 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 preset stable vctrl vbp vbn vdd vss keesh_segment
cw_s s vss 10f

* Output buffers and the sampler load
xob_m mout mck vdd vss keesh_obuf
xob_s s ck90 vdd vss keesh_obuf
xob_d refb dd vdd vss keesh_obuf
cw_mck mck vss 5f
cw_dd dd vss 5f
xsampler ck90 vdd vss keesh_sampler_load

* Detector
* early is the flop's inverted output: 1 while the master is under half a period.
xpd dd mck q early vdd vss keesh_bbpd
cw_early early vss 5f

* Divider and code register
* The decoder also forms the cell enables e2 to e16, shared by the three lines.
xdiv ref_aux clk_div load vdd vss keesh_div8
cw_clk_div clk_div vss 10f ; to the logic and the regulation
cw_load load vss 10f
xcode cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 ref_aux load sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 fd0 fd1 fd2 fd3 fd4 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 stable vdd vss keesh_codepath

* Bias and fine regulation
xbias vbp vbn vstart vdd vss keesh_bias
cw_vbp vbp vss 60f ; 400 um over the three lines
cw_vbn vbn vss 60f
xpreset1 vctrl_preset preset_b vdd vss keesh_inv
xpreset2 preset_b preset vdd vss keesh_inv
xfr ref_aux clk_div load preset vbp vbn vstart vctrl vdd vss keesh_finereg

.ends keesh_core
