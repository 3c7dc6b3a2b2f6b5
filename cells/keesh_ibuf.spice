* Segment input replica buffer
.subckt keesh_ibuf in out vdd vss

* Present the load of a segment input
* A segment input drives the first stage of keesh_firstcell and the multiplexer's tap 0, with no
* buffer in between: the slot-0 tap nfet behind its select, the slot-0 pass gate and the slot-1
* pass gate.
* This input carries the same gates, junctions and route in the state of an unselected tap, so a
* net that feeds a buffer (refb, the auxiliary buffer, keesh_obuf) is loaded like one that feeds a
* segment.
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 as=1.044 ad=1.044 ps=7.78 pd=7.78 ; the first cell's input pfet
xn1 mid in vss vss sky130_fd_pr__nfet_01v8_lvt w=2.15 l=0.15 as=0.6235 ad=0.6235 ps=4.88 pd=4.88 ; the first cell's 2.3 um input nfet, whose source is not on vss, so a little narrower here
xnt nk in vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.812 ad=0.35 ps=6.18 pd=0.25 ; the multiplexer's slot-0 tap nfet
xns vdd vss nk vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.35 ad=0.406 ps=0.25 pd=3.09 ; its select, open, group node high as when idle
xg0n vdd vss in vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; slot-0 pass gate, open
xg0p vdd vdd in vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xg1n vdd vss in vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; slot-1 pass gate, open
xg1p vdd vdd in vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
cw_in in vss 3f ; the same input route as a segment input

* Restore the polarity
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; drives the next stage of keesh_obuf or a lumped consumer
xn2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; as xp2

.ends
