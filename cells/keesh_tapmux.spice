* Tap multiplexer
.subckt keesh_tapmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 out sense vdd vss

* Invert the selects
xip0 sb0 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; static, small
xin0 sb0 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; static, minimum
xip1 sb1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xin1 sb1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xip2 sb2 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xin2 sb2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xip3 sb3 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xin3 sb3 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xip4 sb4 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xin4 sb4 s4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xip5 sb5 s5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xin5 sb5 s5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xip6 sb6 s6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xin6 sb6 s6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xip7 sb7 s7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xin7 sb7 s7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xip8 sb8 s8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xin8 sb8 s8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xip9 sb9 s9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xin9 sb9 s9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xip10 sb10 s10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xin10 sb10 s10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xip11 sb11 s11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xin11 sb11 s11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xip12 sb12 s12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xin12 sb12 s12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xip13 sb13 s13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xin13 sb13 s13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xip14 sb14 s14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xin14 sb14 s14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xip15 sb15 s15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xin15 sb15 s15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Pull the group nodes down
* Each tap drives one low-Vt nfet, with its select nfet on the group node so that an
* unselected tap that toggles never reaches the node.
xns0 g0 s0 nk0 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.35 ad=0.406 ps=0.25 pd=3.09 ; select, low-Vt, neighbours share the drain on the group node
xnd0 nk0 t0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.812 ad=0.35 ps=6.18 pd=0.25 ; tap, low-Vt, the rising edge that sets the code-0 delay
xns1 g0 s1 nk1 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.35 ad=0.406 ps=0.25 pd=3.09
xnd1 nk1 t1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.812 ad=0.35 ps=6.18 pd=0.25
xns2 g0 s2 nk2 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.35 ad=0.406 ps=0.25 pd=3.09
xnd2 nk2 t2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.812 ad=0.35 ps=6.18 pd=0.25
xns3 g0 s3 nk3 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.35 ad=0.406 ps=0.25 pd=3.09
xnd3 nk3 t3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.812 ad=0.35 ps=6.18 pd=0.25
xns4 g1 s4 nk4 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.35 ad=0.406 ps=0.25 pd=3.09
xnd4 nk4 t4 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.812 ad=0.35 ps=6.18 pd=0.25
xns5 g1 s5 nk5 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.35 ad=0.406 ps=0.25 pd=3.09
xnd5 nk5 t5 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.812 ad=0.35 ps=6.18 pd=0.25
xns6 g1 s6 nk6 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.35 ad=0.406 ps=0.25 pd=3.09
xnd6 nk6 t6 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.812 ad=0.35 ps=6.18 pd=0.25
xns7 g1 s7 nk7 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.35 ad=0.406 ps=0.25 pd=3.09
xnd7 nk7 t7 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.812 ad=0.35 ps=6.18 pd=0.25
xns8 g2 s8 nk8 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.35 ad=0.406 ps=0.25 pd=3.09
xnd8 nk8 t8 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.812 ad=0.35 ps=6.18 pd=0.25
xns9 g2 s9 nk9 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.35 ad=0.406 ps=0.25 pd=3.09
xnd9 nk9 t9 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.812 ad=0.35 ps=6.18 pd=0.25
xns10 g2 s10 nk10 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.35 ad=0.406 ps=0.25 pd=3.09
xnd10 nk10 t10 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.812 ad=0.35 ps=6.18 pd=0.25
xns11 g2 s11 nk11 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.35 ad=0.406 ps=0.25 pd=3.09
xnd11 nk11 t11 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.812 ad=0.35 ps=6.18 pd=0.25
xns12 g3 s12 nk12 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.35 ad=0.406 ps=0.25 pd=3.09
xnd12 nk12 t12 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.812 ad=0.35 ps=6.18 pd=0.25
xns13 g3 s13 nk13 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.35 ad=0.406 ps=0.25 pd=3.09
xnd13 nk13 t13 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.812 ad=0.35 ps=6.18 pd=0.25
xns14 g3 s14 nk14 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.35 ad=0.406 ps=0.25 pd=3.09
xnd14 nk14 t14 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.812 ad=0.35 ps=6.18 pd=0.25
xns15 g3 s15 nk15 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.35 ad=0.406 ps=0.25 pd=3.09
xnd15 nk15 t15 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.812 ad=0.35 ps=6.18 pd=0.25

* Pass the tap before the selected one to the group's pull-up
* x follows the tap one step ahead of the selected tap, so the pull-up is off before the
* selected tap rises and on before it falls. Slot 0 has no tap before it and takes its own,
* through a wider gate since the segment input drives it.
xgn0 x0 s0 t0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; own tap, wider
xgp0 x0 sb0 t0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgn1 x0 s1 t0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, the load the tap before the selected one carries
xgp1 x0 sb1 t0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgn2 x0 s2 t1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgp2 x0 sb2 t1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgn3 x0 s3 t2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgp3 x0 sb3 t2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgn4 x1 s4 t3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgp4 x1 sb4 t3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgn5 x1 s5 t4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgp5 x1 sb5 t4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgn6 x1 s6 t5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgp6 x1 sb6 t5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgn7 x1 s7 t6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgp7 x1 sb7 t6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgn8 x2 s8 t7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgp8 x2 sb8 t7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgn9 x2 s9 t8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgp9 x2 sb9 t8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgn10 x2 s10 t9 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgp10 x2 sb10 t9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgn11 x2 s11 t10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgp11 x2 sb11 t10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgn12 x3 s12 t11 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgp12 x3 sb12 t11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgn13 x3 s13 t12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgp13 x3 sb13 t12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgn14 x3 s14 t13 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgp14 x3 sb14 t13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgn15 x3 s15 t14 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgp15 x3 sb15 t14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgn16 x16 vss t15 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; off, gives t15 the junctions of the other taps
xgp16 x16 vdd t15 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Load tap 1 like the tap before a selected slot
* While slot k (k of 2 or more) is selected, tap k-1 charges x through its pass gate and lags
* by about 4 ps, which every later tap carries too. Slot 1's pass gate hangs on the segment input,
* whose receiver barely slows, so while slot 1 is selected tap 1 charges a copy of x instead: the
* pull-up's gate, the hold device and the three pass gates that are off on x. Taps 1 and 2 then
* carry the same lag, whichever is selected.
xcn1 xc1 s1 t1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as the pass gates on x
xcp1 xc1 sb1 t1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcg1 vdd xc1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; the pull-up's gate
xch1 xc1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; holds the copy high while slot 1 is idle, as xxh0 holds x0
xco0n xc1 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; slot 0's pass gate, off
xco0p xc1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xco1n xc1 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; two more pass gates, off
xco1p xc1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xco2n xc1 vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xco2p xc1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
cw_xc1 xc1 vss 1f ; as cw_x0

* Decode the group selects
* h is high while one of the group's four selects is high, so it always agrees with them.
xhp00 h0 sb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; static, minimum
xhp01 h0 sb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xhp02 h0 sb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xhp03 h0 sb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xhn00 h0 sb0 h0_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; four in series, wider
xhn01 h0_1 sb1 h0_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xhn02 h0_2 sb2 h0_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xhn03 h0_3 sb3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xhp10 h1 sb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xhp11 h1 sb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xhp12 h1 sb6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xhp13 h1 sb7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xhn10 h1 sb4 h1_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xhn11 h1_1 sb5 h1_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xhn12 h1_2 sb6 h1_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xhn13 h1_3 sb7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xhp20 h2 sb8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xhp21 h2 sb9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xhp22 h2 sb10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xhp23 h2 sb11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xhn20 h2 sb8 h2_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xhn21 h2_1 sb9 h2_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xhn22 h2_2 sb10 h2_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xhn23 h2_3 sb11 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xhp30 h3 sb12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xhp31 h3 sb13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xhp32 h3 sb14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xhp33 h3 sb15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xhn30 h3 sb12 h3_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xhn31 h3_1 sb13 h3_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xhn32 h3_2 sb14 h3_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xhn33 h3_3 sb15 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* Pull the group nodes up
* The pull-up is on through the whole low phase of the selected tap, so the group node is
* settled before the next rise at any input duty. An idle group holds x and its node high.
xpg0 g0 x0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; group node up within the low phase at 70 % duty, ss
xxh0 x0 h0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; static, minimum
xhold0 g0 h0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; restores a group left with its tap high within the high phase
xpg1 g1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
xxh1 x1 h1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xhold1 g1 h1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpg2 g2 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
xxh2 x2 h2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xhold2 g2 h2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpg3 g3 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
xxh3 x3 h3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xhold3 g3 h3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Add the group, pass-gate and group-select routes
cw_g0 g0 vss 1.5f ; about 10 um across four slots
cw_g1 g1 vss 1.5f
cw_g2 g2 vss 1.5f
cw_g3 g3 vss 1.5f
cw_x0 x0 vss 1f ; about 6 um from four pass gates
cw_x1 x1 vss 1f
cw_x2 x2 vss 1f
cw_x3 x3 vss 1f
cw_h0 h0 vss 1f ; about 6 um to the hold, pass-gate pull-up, output and sense selects
cw_h1 h1 vss 1f
cw_h2 h2 vss 1f
cw_h3 h3 vss 1f

* Drive the output
* out rises through one pfet when a group node falls. It falls through the group's select and
* data nfets, the select next to out so that an idle group adds only a drain.
xpo0 out g0 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=0.725 ps=10.58 pd=5.29 ; rising output into the fine stage's 6 um input and 10 fF of wire
xng0 out h0 y0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.25 ad=0.29 ps=0.25 pd=2.29 ; group select
xno0 y0 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 as=0.725 ad=0.3125 ps=5.58 pd=0.25 ; falling output, low-Vt so out settles within the low phase
xpo1 out g1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=0.725 ps=10.58 pd=5.29
xng1 out h1 y1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.25 ad=0.29 ps=0.25 pd=2.29
xno1 y1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 as=0.725 ad=0.3125 ps=5.58 pd=0.25
xpo2 out g2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=0.725 ps=10.58 pd=5.29
xng2 out h2 y2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.25 ad=0.29 ps=0.25 pd=2.29
xno2 y2 g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 as=0.725 ad=0.3125 ps=5.58 pd=0.25
xpo3 out g3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=0.725 ps=10.58 pd=5.29
xng3 out h3 y3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.25 ad=0.29 ps=0.25 pd=2.29
xno3 y3 g3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 as=0.725 ad=0.3125 ps=5.58 pd=0.25

* Copy out for the bank clock
* sense is built like out with smaller devices and rises with it. The bank takes its capture
* on this rise, while the old and the new tap of a one-tap step are both high, and re-arms
* when it falls, so sense must settle low within the shortest low phase too.
xsp0 sense g0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; rising sense, one per group
xsh0 sense h0 e0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.125 ad=0.29 ps=0.25 pd=2.58 ; group select, as in out
xsn0 e0 g0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.125 ps=2.58 pd=0.25
xsp1 sense g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsh1 sense h1 e1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.125 ad=0.29 ps=0.25 pd=2.58
xsn1 e1 g1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.125 ps=2.58 pd=0.25
xsp2 sense g2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsh2 sense h2 e2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.125 ad=0.29 ps=0.25 pd=2.58
xsn2 e2 g2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.125 ps=2.58 pd=0.25
xsp3 sense g3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsh3 sense h3 e3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.125 ad=0.29 ps=0.25 pd=2.58
xsn3 e3 g3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.125 ps=2.58 pd=0.25

.ends keesh_tapmux
