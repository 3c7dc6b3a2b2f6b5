* Coarse line bias
.subckt keesh_bias vbp vbn vstart vdd vss

* Set the current with a constant-gm core
xpa na pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; unit mirror, long for output resistance
xpb pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; unit mirror diode
xna na na vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; unit device
xnb pg na nr vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; four units, sets gm to about 1/R
xr nr vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=5.3 ; about 4.4 uA at tt, rising with temperature so the hot cells starve less

* Start the core from zero current
xsa ns vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak pull-up of about a microamp, l=8 because the ss models refuse l=20
xsb ns na vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; turns the kick off once the core runs
xsc pg ns vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; kick, pulls the mirror gate low

* Mirror the core current onto the starving lines
xpn vbn pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58 ; ten core currents
xdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; diode of the starving nfets
xmn1 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; copy of xdn
xmn2 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; second copy, twice the current for the larger vbp load
xdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.32 l=0.3 as=0.6728 ad=0.6728 ps=5.22 pd=5.22 ; diode of the starving pfets, twice the current and width so each cell pfet matches its nfet

* Speed up the first charge of the lines
xkp jn vbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak, keeps the trip point low
xkn jn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; trips at 0.63 to 0.68 V, below the lowest vbn (0.97 V)
xkb vdd jn vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; lifts vbn until the inverter trips
xks vdd jn vstart vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; lifts vstart in the same window
xkd vbp jn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pulls vbp down in the same window

* Decouple each line to its own rail
xcn vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; about 1 pF, the starving gates of 52 cells add about 2.5 pF
xcp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; about 1 pF, the starving gates of 52 cells add about 6.5 pF

* Preset vctrl from a diode that follows the discharge device over corners
xps vstart pg vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=1 as=3.19 ad=3.19 ps=22.58 pd=22.58 ; about 2.75 core currents
xds vstart vstart vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; short diode at a low current, so vstart follows the settled vctrl over corners (0.79 V at tt, 0.85 V at ss -40 C, 0.75 V at ff 125 C)

.ends keesh_bias
