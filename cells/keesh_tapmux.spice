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

* Drive the group nodes
* One tri-state inverter for each tap, with the tap devices at the rails and the select devices
* on the group node, so an unselected tap that toggles never reaches the node. The tap devices
* load the tap about as much as the pulse-gate input loads the replica cell, so the step of an
* unselected tap matches the replica's. Neighbouring taps share the select devices' drains.
xpd0 pk0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38 ; falling tap, as wide as the tap load allows
xps0 g0 sb0 pk0 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.3625 ps=5.58 pd=2.79 ; select, wider than the tap device
xns0 g0 s0 nk0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.29 ps=4.58 pd=2.29 ; select, low-Vt
xnd0 nk0 t0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; rising tap, low-Vt, the critical edge
xpd1 pk1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38
xps1 g0 sb1 pk1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.3625 ps=5.58 pd=2.79
xns1 g0 s1 nk1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.29 ps=4.58 pd=2.29
xnd1 nk1 t1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpd2 pk2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38
xps2 g0 sb2 pk2 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.3625 ps=5.58 pd=2.79
xns2 g0 s2 nk2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.29 ps=4.58 pd=2.29
xnd2 nk2 t2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpd3 pk3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38
xps3 g0 sb3 pk3 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.3625 ps=5.58 pd=2.79
xns3 g0 s3 nk3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.29 ps=4.58 pd=2.29
xnd3 nk3 t3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpd4 pk4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38
xps4 g1 sb4 pk4 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.3625 ps=5.58 pd=2.79
xns4 g1 s4 nk4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.29 ps=4.58 pd=2.29
xnd4 nk4 t4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpd5 pk5 t5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38
xps5 g1 sb5 pk5 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.3625 ps=5.58 pd=2.79
xns5 g1 s5 nk5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.29 ps=4.58 pd=2.29
xnd5 nk5 t5 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpd6 pk6 t6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38
xps6 g1 sb6 pk6 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.3625 ps=5.58 pd=2.79
xns6 g1 s6 nk6 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.29 ps=4.58 pd=2.29
xnd6 nk6 t6 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpd7 pk7 t7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38
xps7 g1 sb7 pk7 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.3625 ps=5.58 pd=2.79
xns7 g1 s7 nk7 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.29 ps=4.58 pd=2.29
xnd7 nk7 t7 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpd8 pk8 t8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38
xps8 g2 sb8 pk8 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.3625 ps=5.58 pd=2.79
xns8 g2 s8 nk8 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.29 ps=4.58 pd=2.29
xnd8 nk8 t8 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpd9 pk9 t9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38
xps9 g2 sb9 pk9 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.3625 ps=5.58 pd=2.79
xns9 g2 s9 nk9 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.29 ps=4.58 pd=2.29
xnd9 nk9 t9 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpd10 pk10 t10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38
xps10 g2 sb10 pk10 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.3625 ps=5.58 pd=2.79
xns10 g2 s10 nk10 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.29 ps=4.58 pd=2.29
xnd10 nk10 t10 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpd11 pk11 t11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38
xps11 g2 sb11 pk11 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.3625 ps=5.58 pd=2.79
xns11 g2 s11 nk11 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.29 ps=4.58 pd=2.29
xnd11 nk11 t11 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpd12 pk12 t12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38
xps12 g3 sb12 pk12 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.3625 ps=5.58 pd=2.79
xns12 g3 s12 nk12 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.29 ps=4.58 pd=2.29
xnd12 nk12 t12 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpd13 pk13 t13 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38
xps13 g3 sb13 pk13 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.3625 ps=5.58 pd=2.79
xns13 g3 s13 nk13 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.29 ps=4.58 pd=2.29
xnd13 nk13 t13 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpd14 pk14 t14 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38
xps14 g3 sb14 pk14 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.3625 ps=5.58 pd=2.79
xns14 g3 s14 nk14 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.29 ps=4.58 pd=2.29
xnd14 nk14 t14 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xpd15 pk15 t15 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38
xps15 g3 sb15 pk15 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.3625 ps=5.58 pd=2.79
xns15 g3 s15 nk15 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.29 ps=4.58 pd=2.29
xnd15 nk15 t15 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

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

* Hold an idle group node high
* High is where the output stage ignores the group. The device is off while the group is
* selected, so it never fights the tap. The bank leaves a group while its tap is high, so the
* device must also pull the node up within the high phase.
xhold0 g0 h0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; restores the group node within a few hundred ps after its group is left with its tap high
xhold1 g1 h1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xhold2 g2 h2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xhold3 g3 h3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58

* Add the group routes
cw_g0 g0 vss 1.5f ; about 10 um across four tap drivers
cw_g1 g1 vss 1.5f
cw_g2 g2 vss 1.5f
cw_g3 g3 vss 1.5f

* Drive the output
* out rises through one pfet when a group node falls. It falls through the group's select and
* data nfets, the select next to out so that an idle group adds only a drain.
xpo0 out g0 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=0.725 ps=10.58 pd=5.29 ; rising output into the fine stage, the bank clock and 5 fF of wire
xng0 out h0 x0 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 as=0.725 ad=0.3625 ps=5.58 pd=2.79 ; group select
xno0 x0 g0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; falling output, low-Vt so out falls early in the slow group-node rise
xpo1 out g1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=0.725 ps=10.58 pd=5.29
xng1 out h1 x1 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 as=0.725 ad=0.3625 ps=5.58 pd=2.79
xno1 x1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
xpo2 out g2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=0.725 ps=10.58 pd=5.29
xng2 out h2 x2 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 as=0.725 ad=0.3625 ps=5.58 pd=2.79
xno2 x2 g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
xpo3 out g3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=0.725 ps=10.58 pd=5.29
xng3 out h3 x3 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 as=0.725 ad=0.3625 ps=5.58 pd=2.79
xno3 x3 g3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58

* Copy out for the bank clock
* sense is a NAND of the group nodes like out, with a small load, so it rises about 60 ps before
* out. The bank takes its capture on this rise, while the old and the new tap of a one-tap step
* are both high. The series nfets load the four group nodes a little unequally, which shows as a
* group-to-group spread of up to about 2.5 ps at ss, 125 C.
xsp0 sense g0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; rising sense, one per group
xsp1 sense g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsp2 sense g2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsp3 sense g3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsn0 sense g0 e1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; four in series, idle group nodes keep three on
xsn1 e1 g1 e2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsn2 e2 g2 e3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsn3 e3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

.ends keesh_tapmux
