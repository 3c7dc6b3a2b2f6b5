* Ratioed charge pump
.subckt keesh_cp up dn out vdd vss

* Cascode gates
xrpc pcas vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=40 ; about 5 uA at tt
xdpc pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak diode, pcas about 1.1 V below vdd
xrnc vdd ncas vss sky130_fd_pr__res_xhigh_po w=0.35 l=40 ; about 5 uA at tt
xdnc ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak diode, ncas about 1.2 V

* Nfet reference, four units
* Each reference unit sits under a cascode like its tail's, so the units and the tails see the
* same drain voltage and the 32 : 31 ratio rests on the unit counts.
xrr vdd nr vss sky130_fd_pr__res_xhigh_po w=0.35 l=7.5 ; about 20 uA at tt
xnc nr ncas nd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; cascode, 4/31 of xtrc
xnu nd nr vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32 ; four nfet units

* Pfet reference, four units fed by four nfet units
xpn pn nr vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32 ; four nfet units
xpnc pr ncas pn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same cascode as xnc
xppc pr pcas ps vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; cascode, 4/32 of xtac
xpu ps pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32 ; four pfet units, low-Vt for headroom

* Adding source, 32 pfet units
xta ta1 pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=32 as=9.28 ad=9.28 ps=82.56 pd=82.56 ; 32 fingers of the pfet unit
xtac ta pcas ta1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 as=6.96 ad=6.96 ps=48.58 pd=48.58 ; low-Vt cascode, keeps the steered node small

* Removing source, 31 nfet units
xtr tr1 nr vss vss sky130_fd_pr__nfet_01v8 w=62 l=1 nf=31 as=8.99 ad=8.99 ps=80.98 pd=80.98 ; 31 fingers of the nfet unit
xtrc tr ncas tr1 vss sky130_fd_pr__nfet_01v8_lvt w=7.75 l=0.3 as=2.2475 ad=2.2475 ps=16.08 pd=16.08 ; low-Vt cascode, keeps the steered node small

* Steering switches
* Rail-to-rail switches leave the steered node at out or at the dummy, so the dummy is held at
* out's voltage and the node changes little when the current moves.
xsao out gao ta vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; to out
xsad dm gad ta vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; to the dummy
xsro out rq tr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; from out
xsrd dm rqb tr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; from the dummy

* Switch drive
* Both pairs are driven through the same circuit, so whatever it does to a pulse's width it does
* to both. A complement from an inverter and a true copy through a pass gate feed two
* cross-coupled nand gates, whose outputs q and qb turn the idle switch off one gate after the
* other is on, on the pulse's rise and on its fall alike, so the steered node never floats. The
* pfet pair takes q and qb through two equal inverters, and the nfet pair's q and qb carry two
* equal inverters as load.

* Removing drive
xr1 rb dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; complement
xr2 rb dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; half the pull-up
xr3 dn vdd rt vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pass gate, true copy with about the delay of the complement inverter
xr4 dn vss rt vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; pass gate
xr5 rq rb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; q is the nand of the complement and qb, rises as the pulse starts
xr6 rq rqb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; feedback
xr7 rq rb rn1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; series pull-down
xr8 rn1 rqb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; series pull-down
xr9 rqb rt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; qb is the nand of the true copy and q, rises as the pulse ends
xr10 rqb rq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; feedback
xr11 rqb rt rn2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; series pull-down
xr12 rn2 rq vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; series pull-down

* Adding drive
xa1 ab up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa2 ab up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xa3 up vdd at vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xa4 up vss at vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa5 aq ab vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa6 aq aqb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa7 aq ab an1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa8 an1 aqb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa9 aqb at vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa10 aqb aq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa11 aqb at an2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa12 an2 aq vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa13 gao aq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; low while adding, turns the adding switch on
xa14 gao aq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; half the pull-up
xa15 gad aqb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; same as xa13, turns the dummy switch off while adding
xa16 gad aqb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; half the pull-up
xr13 rql rq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; same as xa13, load only
xr14 rql rq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; half the pull-up
xr15 rqbl rqb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; same as xa15, load only
xr16 rqbl rqb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; half the pull-up

* Dummy
* One more nfet unit balances the 32 adding units against the 31 removing ones, and a
* unity-gain amplifier holds dm at out.
xbu dm1 nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; one nfet unit
xbuc dm ncas dm1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; its cascode
xfa fa out ft vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; low-Vt input pair, follows out down to about 0.5 V
xfb dm dm ft vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; input pair, output fed back
xfc fa fa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; mirror diode
xfd dm fa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; mirror output
xft ft nr vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 as=4.64 ad=4.64 ps=36.64 pd=36.64 ; eight units, 40 uA
xcd dm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; about 0.5 pF, takes the pulses while the follower catches up

.ends keesh_cp
