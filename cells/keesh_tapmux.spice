* Tap multiplexer
.subckt keesh_tapmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 out vdd vss

* Invert the selects
xpsel0 sb0 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; static, only its settling after a capture counts
xnsel0 sb0 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; half the pfet
xpsel1 sb1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; static, only its settling after a capture counts
xnsel1 sb1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; half the pfet
xpsel2 sb2 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; static, only its settling after a capture counts
xnsel2 sb2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; half the pfet
xpsel3 sb3 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; static, only its settling after a capture counts
xnsel3 sb3 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; half the pfet
xpsel4 sb4 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; static, only its settling after a capture counts
xnsel4 sb4 s4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; half the pfet
xpsel5 sb5 s5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; static, only its settling after a capture counts
xnsel5 sb5 s5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; half the pfet
xpsel6 sb6 s6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; static, only its settling after a capture counts
xnsel6 sb6 s6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; half the pfet
xpsel7 sb7 s7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; static, only its settling after a capture counts
xnsel7 sb7 s7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; half the pfet
xpsel8 sb8 s8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; static, only its settling after a capture counts
xnsel8 sb8 s8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; half the pfet
xpsel9 sb9 s9 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; static, only its settling after a capture counts
xnsel9 sb9 s9 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; half the pfet
xpsel10 sb10 s10 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; static, only its settling after a capture counts
xnsel10 sb10 s10 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; half the pfet
xpsel11 sb11 s11 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; static, only its settling after a capture counts
xnsel11 sb11 s11 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; half the pfet
xpsel12 sb12 s12 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; static, only its settling after a capture counts
xnsel12 sb12 s12 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; half the pfet
xpsel13 sb13 s13 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; static, only its settling after a capture counts
xnsel13 sb13 s13 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; half the pfet
xpsel14 sb14 s14 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; static, only its settling after a capture counts
xnsel14 sb14 s14 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; half the pfet
xpsel15 sb15 s15 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; static, only its settling after a capture counts
xnsel15 sb15 s15 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; half the pfet

* Drive group 0 from taps 0 to 7
* Each tap reaches its group node through a tri-state inverter with the tap devices next
* to the node, so the static select devices keep the tap devices' sources at the rails.
* Each tap sees about 2.8 fF of gate, the load the line step was measured with.
xnt0 group0 t0 down0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; low-Vt, rising tap edge
xns0 down0 s0 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; wide, its gate is static while selected
xpt0 group0 t0 up0 vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38 ; falling tap edge, sets the DTC's low time
xps0 up0 sb0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; wide, its gate is static while selected
xnt1 group0 t1 down1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; low-Vt, rising tap edge
xns1 down1 s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; wide, its gate is static while selected
xpt1 group0 t1 up1 vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38 ; falling tap edge, sets the DTC's low time
xps1 up1 sb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; wide, its gate is static while selected
xnt2 group0 t2 down2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; low-Vt, rising tap edge
xns2 down2 s2 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; wide, its gate is static while selected
xpt2 group0 t2 up2 vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38 ; falling tap edge, sets the DTC's low time
xps2 up2 sb2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; wide, its gate is static while selected
xnt3 group0 t3 down3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; low-Vt, rising tap edge
xns3 down3 s3 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; wide, its gate is static while selected
xpt3 group0 t3 up3 vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38 ; falling tap edge, sets the DTC's low time
xps3 up3 sb3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; wide, its gate is static while selected
xnt4 group0 t4 down4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; low-Vt, rising tap edge
xns4 down4 s4 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; wide, its gate is static while selected
xpt4 group0 t4 up4 vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38 ; falling tap edge, sets the DTC's low time
xps4 up4 sb4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; wide, its gate is static while selected
xnt5 group0 t5 down5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; low-Vt, rising tap edge
xns5 down5 s5 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; wide, its gate is static while selected
xpt5 group0 t5 up5 vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38 ; falling tap edge, sets the DTC's low time
xps5 up5 sb5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; wide, its gate is static while selected
xnt6 group0 t6 down6 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; low-Vt, rising tap edge
xns6 down6 s6 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; wide, its gate is static while selected
xpt6 group0 t6 up6 vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38 ; falling tap edge, sets the DTC's low time
xps6 up6 sb6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; wide, its gate is static while selected
xnt7 group0 t7 down7 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; low-Vt, rising tap edge
xns7 down7 s7 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; wide, its gate is static while selected
xpt7 group0 t7 up7 vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38 ; falling tap edge, sets the DTC's low time
xps7 up7 sb7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; wide, its gate is static while selected
xpw0 group0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak, holds an idle group high

* Drive group 1 from taps 8 to 15
xnt8 group1 t8 down8 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; low-Vt, rising tap edge
xns8 down8 s8 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; wide, its gate is static while selected
xpt8 group1 t8 up8 vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38 ; falling tap edge, sets the DTC's low time
xps8 up8 sb8 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; wide, its gate is static while selected
xnt9 group1 t9 down9 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; low-Vt, rising tap edge
xns9 down9 s9 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; wide, its gate is static while selected
xpt9 group1 t9 up9 vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38 ; falling tap edge, sets the DTC's low time
xps9 up9 sb9 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; wide, its gate is static while selected
xnt10 group1 t10 down10 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; low-Vt, rising tap edge
xns10 down10 s10 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; wide, its gate is static while selected
xpt10 group1 t10 up10 vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38 ; falling tap edge, sets the DTC's low time
xps10 up10 sb10 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; wide, its gate is static while selected
xnt11 group1 t11 down11 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; low-Vt, rising tap edge
xns11 down11 s11 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; wide, its gate is static while selected
xpt11 group1 t11 up11 vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38 ; falling tap edge, sets the DTC's low time
xps11 up11 sb11 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; wide, its gate is static while selected
xnt12 group1 t12 down12 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; low-Vt, rising tap edge
xns12 down12 s12 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; wide, its gate is static while selected
xpt12 group1 t12 up12 vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38 ; falling tap edge, sets the DTC's low time
xps12 up12 sb12 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; wide, its gate is static while selected
xnt13 group1 t13 down13 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; low-Vt, rising tap edge
xns13 down13 s13 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; wide, its gate is static while selected
xpt13 group1 t13 up13 vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38 ; falling tap edge, sets the DTC's low time
xps13 up13 sb13 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; wide, its gate is static while selected
xnt14 group1 t14 down14 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; low-Vt, rising tap edge
xns14 down14 s14 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; wide, its gate is static while selected
xpt14 group1 t14 up14 vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38 ; falling tap edge, sets the DTC's low time
xps14 up14 sb14 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; wide, its gate is static while selected
xnt15 group1 t15 down15 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; low-Vt, rising tap edge
xns15 down15 s15 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; wide, its gate is static while selected
xpt15 group1 t15 up15 vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38 ; falling tap edge, sets the DTC's low time
xps15 up15 sb15 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; wide, its gate is static while selected
xpw1 group1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak, holds an idle group high

* Add the group routes
cw_group0 group0 vss 4f ; about 25 um across eight tap inputs
cw_group1 group1 vss 4f ; about 25 um across eight tap inputs

* Merge the two groups into the DTC input
* Two groups keep the pull-down to two nfets in series. Four groups of four made the falling
* edge too slow for the DTC, which needs most of the half period low to precharge its ramp.
xpo0 out group0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; lifts the DTC input (33 fF) and 10 fF of wire
xpo1 out group1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; lifts the DTC input (33 fF) and 10 fF of wire
xno0 out group0 out_mid vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 as=2.03 ad=2.03 ps=14.58 pd=14.58 ; low-Vt, two in series, the idle one fully on
xno1 out_mid group1 vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 as=2.03 ad=2.03 ps=14.58 pd=14.58 ; low-Vt, two in series, the idle one fully on

.ends
