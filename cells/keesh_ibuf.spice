* Segment input replica buffer
.subckt keesh_ibuf in out vdd vss

* Present the load of a segment input
* A segment input drives the first stage of keesh_cell and tap 0 of keesh_tapmux, with no buffer
* in between. This buffer's input carries the same gates and route, so a net that feeds a buffer
* (refb, the auxiliary buffer, keesh_obuf) is loaded like one that feeds a segment.
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 as=0.812 ad=0.812 ps=6.18 pd=6.18 ; the first cell's input pfet
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; the first cell's input nfet
xnt vss in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; dummy of the multiplexer's tap nfet
xpt vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38 ; dummy of the multiplexer's tap pfet
cw_in in vss 3f ; the same input route as a segment input

* Restore the polarity
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; drives the next stage of keesh_obuf or a lumped consumer
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; half the pfet for even edges

.ends
