* Ratioed charge pump
.subckt keesh_cp up dn out vdd vss

* Reference
xr vdd nr vss sky130_fd_pr__res_xhigh_po w=0.35 l=25 ; about 170 kohm, 5 uA unit current at tt
xnr nr nr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; unit diode, long for matching

* Adding tail, 32 units
xtu tu nr vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=32 as=4.64 ad=4.64 ps=50.56 pd=50.56 ; 32 fingers of the unit

* Removing tail, 31 units
xtd td nr vss vss sky130_fd_pr__nfet_01v8 w=15.5 l=1 nf=31 as=4.495 ad=4.495 ps=48.98 pd=48.98 ; 31 fingers of the unit

* Switch drivers
xiup upb up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same inverter on both paths
xiun upb up vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; half the pull-up
xidp dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; same inverter on both paths
xidn dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; half the pull-up

* Steering pairs
* Both paths steer an nfet tail into a pfet diode, so the edges of up and dn see the same
* switches and nodes and their switching errors cancel in the 32 : 31 balance.
xsu mu up tu vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; tail to the adding mirror
xsud du upb tu vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; tail to its dummy, keeps the source on
xsd md dn td vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; tail to the removing mirror
xsdd dd dnb td vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; tail to its dummy, keeps the source on

* Mirrors
xmu mu mu vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 as=9.28 ad=9.28 ps=64.58 pd=64.58 ; long for matching, about 1.4 V across it at the full tail current (tt)
xmuo out mu vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 as=9.28 ad=9.28 ps=64.58 pd=64.58 ; adds to out
xdu du du vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 as=9.28 ad=9.28 ps=64.58 pd=64.58 ; dummy, same voltage as xmu
xmd md md vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 as=9.28 ad=9.28 ps=64.58 pd=64.58 ; same as xmu
xmdo nq md vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 as=9.28 ad=9.28 ps=64.58 pd=64.58 ; feeds the nfet mirror
xdd dd dd vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 as=9.28 ad=9.28 ps=64.58 pd=64.58 ; dummy, same voltage as xmd
xnq nq nq vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; about 1.1 V at the full tail current (tt), long for matching
xnqo out nq vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; removes from out

* Keep-alive
* Half a unit keeps every diode conducting between pulses. Without it the mirrors turn off and lose
* charge at ss 125 C. The two half units that reach out do not cancel exactly (about 0.2 uA net at
* tt in the schematic pump bench), and the loop settles with that offset included.
xku mu nr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; about half a unit
xkud du nr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; same on the dummy
xkd md nr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; same as xku
xkdd dd nr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; same on the dummy

.ends keesh_cp
