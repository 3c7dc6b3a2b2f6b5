* First coarse delay cell
.subckt keesh_firstcell in out en vbp vbn vdd vss

* Starve the first stage, as in keesh_cell
xsp a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.3 as=6.96 ad=6.96 ps=48.58 pd=48.58
xsn b vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 as=3.48 ad=3.48 ps=24.58 pd=24.58

* Invert into mid, held high while en is low
* The segment input rises more slowly than a tap, and no tap before it carries the multiplexer's
* pass-gate lag, so a keesh_cell here makes the step from tap 0 to tap 1 about 5 ps long at tt.
* A wider input nfet takes that back on the rising edge that sets the step.
xp1 mid in a vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 as=1.044 ad=1.044 ps=7.78 pd=7.78
xn1 mid in c vss sky130_fd_pr__nfet_01v8_lvt w=2.3 l=0.15 as=0.667 ad=0.667 ps=5.18 pd=5.18 ; 1.7 um in keesh_cell, wider for the segment input's slower edge
xne c en b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58

* Restore polarity
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.812 ad=0.812 ps=6.18 pd=6.18

.ends keesh_firstcell
