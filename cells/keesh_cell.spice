* Coarse delay cell
.subckt keesh_cell in out en vbp vbn vdd vss

* Starve the first stage
* Only the first stage is starved. It drives nothing but the second stage, so starving it sets the
* bias dependence of the step, while the second stage drives the tap at full strength and keeps
* the step under 82 ps at ss (both stages starved gave 95 to 100 ps there).
xsp a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.3 as=6.96 ad=6.96 ps=48.58 pd=48.58 ; twice minimum length, wide so starving adds little to the step
xsn b vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; twice minimum length, wide so starving adds little to the step

* Invert into mid, held high while en is low
* With en low mid can rise but never fall, so the output falls within one input cycle and stays
* low. A cell beyond the selected tap plus one then never holds a tap high.
xp1 mid in a vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 as=1.044 ad=1.044 ps=7.78 pd=7.78 ; falling tap edge, small to keep the previous tap light
xn1 mid in c vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.15 as=0.493 ad=0.493 ps=3.98 pd=3.98 ; low-Vt for speed at ss and cold
xne c en b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; static enable, in the rising path, so wide

* Restore polarity
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; rising tap edge into the next cell, the multiplexer and the tap route
xn2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.812 ad=0.812 ps=6.18 pd=6.18 ; low-Vt, sized so the falling step matches the rising step

.ends keesh_cell
