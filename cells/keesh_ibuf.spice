* Segment input replica buffer
.subckt keesh_ibuf in out vdd vss

* Present the load of a segment input
* A segment input drives the first stage of keesh_cell and the tap-0 devices of keesh_tapmux,
* with no buffer in between. This input carries the same gates and route, so a net that feeds a
* buffer (refb, the auxiliary buffer, keesh_obuf) is loaded like one that feeds a segment.
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 as=1.044 ad=1.044 ps=7.78 pd=7.78 ; the first cell's input pfet
xn1 mid in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.15 as=0.493 ad=0.493 ps=3.98 pd=3.98 ; the first cell's input nfet
xpt tap in vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38 ; the multiplexer's tap-0 pfet
xnt tap in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; the multiplexer's tap-0 nfet
cw_in in vss 3f ; the same input route as a segment input

* Restore the polarity
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; drives the next stage of keesh_obuf or a lumped consumer
xn2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; as xp2

.ends
