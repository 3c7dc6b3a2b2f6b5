* Fine regulation preset switches
.subckt keesh_frpreset preset vstart a b vdd vss
xip presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; drives the two pfet halves
xin presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; half the pull-up
xan vstart preset a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; holds a, the filter's hold in the regulation
xap vstart presetb a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; twice xan, vstart sits near mid-supply
xbn vstart preset b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; holds b, tied to a in the regulation for twice the drive
xbp vstart presetb b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; twice xbn
.ends keesh_frpreset
