* Coarse delay cell
.subckt keesh_cell in out en vbp vbn vdd vss

* Share one starving pair between the two stages
* Each edge passes the first stage through one starving device and the second stage through
* the other, so the two stages never draw on the same device at once. Sharing saves a pair of
* the widest devices in the cell.
xsp a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.3 as=6.96 ad=6.96 ps=48.58 pd=48.58 ; twice minimum length, wide so starving adds little to the step
xsn b vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; twice minimum length, wide so starving adds little to the step

* Invert into mid
* The first stage always runs, enabled or not, so a tap is loaded alike either way.
xp1 mid in a vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; falling tap edge, about twice xn1
xn1 mid in b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; low-Vt for speed at ss and cold

* Restore polarity, held high while en is low
* With en low the output can still rise but never fall, so it settles high within one input
* cycle and stays there. It is refreshed every cycle, so no hold device is needed.
xp2 out mid a vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; rising tap edge, next cell, tap input and wire
xn2 out mid c vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; low-Vt, same as xn1
xne c en b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; static enable, twice xn2 so it costs little speed

.ends keesh_cell
