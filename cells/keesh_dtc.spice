* Fine delay stage
.subckt keesh_dtc in out d0 d1 d2 d3 d4 vctrl vdd vss

* Precharge window
* The window opens about 100 ps after in falls and closes about 250 ps after it at tt. Segment
* B's DTC input is low for only about 230 ps at code 0 at 800 MHz, because each segment stretches
* the high phase of its output, so its window is cut short by the next rising edge.
xap inb in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; in drives only this inverter and the discharge switch
xan inb in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; half the pull-up
xzp z inb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; resets the timing node within the high phase
xzn z inb vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 as=0.319 ad=0.319 ps=2.78 pd=2.78 ; sets the window length, about 150 ps at tt
xcz z vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; timing capacitor
xep e z vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; high trip point, so z is caught early
xen e z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak on purpose for the high trip point
xzf z e f1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; collapses z once it trips, a sharp window end
xzg f1 inb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; keeps the feedback off while in is high
xgp1 pg inb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; ends the precharge at once if in rises inside the window
xgp2 pg z vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; ends the precharge quickly
xgn1 pg inb g1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; opens the precharge one gate after in falls
xgn2 g1 z vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; same as xgn1
xdp1 pgd inb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; releases the plates at once if in rises inside the window
xdp2 pgd z vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; slower than xgp2, so the plates fall after the precharge device is off
xdn1 pgd inb h1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; raises the plates early in the window
xdn2 h1 z vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; same as xdn1

* Ramp
xrv vctrl vcl vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.5 ; about 10 kohm, keeps other stages' kicks off vcl
xcv vcl vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; local hold for the discharge gate
xpre ramp pg vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 as=10.44 ad=10.44 ps=72.58 pd=72.58 ; precharges the ramp well inside the window
xsw ramp in tail vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 as=4.06 ad=4.06 ps=28.58 pd=28.58 ; starts the ramp straight from in, no buffer in the delay path
xcs tail vcl vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.3 as=13.92 ad=13.92 ps=96.58 pd=96.58 ; discharge device, wide so vctrl settles near 0.8 to 0.9 V at every corner
xbl tail vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bleed, so code 0 still fires within half a period at 800 MHz with vctrl at 0

* Bottom-plate drivers
* Every plate is at vdd when the precharge ends and takes its code level afterwards, so a code
* that arrives late in the low phase still moves the floating ramp by the right amount.
xk0p k0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; inverts d0, minimum
xk0n k0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xb0w b0 pgd vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08 ; raises 1 unit in the window
xb0p b0 k0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; holds a selected plate, same impedance as the two nfets below
xb0n b0 pgd s0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; isolates the plate from s0 in the window
xb0s s0 k0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; pulls an unselected plate low
xk1p k1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; inverts d1, minimum
xk1n k1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xb1w b1 pgd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; raises 2 units in the window
xb1p b1 k1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; holds a selected plate, same impedance as the two nfets below
xb1n b1 pgd s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; isolates the plate from s1 in the window
xb1s s1 k1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pulls an unselected plate low
xk2p k2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; inverts d2, sized for its plate drivers
xk2n k2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
xb2w b2 pgd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; raises 4 units in the window
xb2p b2 k2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; holds a selected plate, same impedance as the two nfets below
xb2n b2 pgd s2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; isolates the plate from s2 in the window
xb2s s2 k2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; pulls an unselected plate low
xk3p k3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; inverts d3, sized for its plate drivers
xk3n k3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; half the pull-up
xb3w b3 pgd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; raises 8 units in the window
xb3p b3 k3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; holds a selected plate, same impedance as the two nfets below
xb3n b3 pgd s3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; isolates the plate from s3 in the window
xb3s s3 k3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; pulls an unselected plate low
xk4p k4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; inverts d4, sized for its plate drivers
xk4n k4 d4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; half the pull-up
xb4w b4 pgd vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; raises 16 units in the window
xb4p b4 k4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; holds a selected plate, same impedance as the two nfets below
xb4n b4 pgd s4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; isolates the plate from s4 in the window
xb4s s4 k4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; pulls an unselected plate low

* Capacitor array
xc0_1 ramp b0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; unit of bit 0, about 2.6 fF
xc1_1 ramp b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; unit of bit 1, about 2.6 fF
xc1_2 ramp b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2_1 ramp b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; unit of bit 2, about 2.6 fF
xc2_2 ramp b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2_3 ramp b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2_4 ramp b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_1 ramp b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; unit of bit 3, about 2.6 fF
xc3_2 ramp b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_3 ramp b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_4 ramp b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_5 ramp b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_6 ramp b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_7 ramp b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_8 ramp b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_1 ramp b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; unit of bit 4, about 2.6 fF
xc4_2 ramp b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_3 ramp b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_4 ramp b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_5 ramp b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_6 ramp b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_7 ramp b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_8 ramp b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_9 ramp b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_10 ramp b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_11 ramp b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_12 ramp b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_13 ramp b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_14 ramp b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_15 ramp b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_16 ramp b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcfix ramp vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; sets code 0 near 1.1 V at tt, above the output trip point

* Comparator and output
xop out ramp vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 as=2.436 ad=2.436 ps=17.38 pd=17.38 ; drives the next segment input (about 12 fF) and 10 fF of wire
xon out ramp vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 as=0.812 ad=0.812 ps=5.96 pd=5.96 ; a third of xop, trip point near 0.87 V at tt

.ends keesh_dtc
