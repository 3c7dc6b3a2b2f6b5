* Self-timed fine delay stage
.subckt keesh_dtc in out d0 d1 d2 d3 d4 vctrl vdd vss

* Discharge path
* The input switch sits at the top of the stack, so the floating ramp sees only an off device
* while it waits, and the nodes below it are reset to ground every cycle.
xsw ramp in mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; driven by in with no buffer; low-Vt for headroom at the trip; sets most of the input load
xcut mid cutg tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; opened by the latch at the trip, so no current flows after it
xcs tail vcl vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; discharge device, about 0.7 to 1 mA at a vctrl near 1 V at every corner
xbl tail vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; bleed, so code 0 still fires at a low vctrl and a low start can recover
xrv vctrl vcl vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.5 ; about 9 kohm, keeps the other stages' kicks off vcl
xcv vcl vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; local hold; a large cap keeps the ramp's own kick on vcl small

* Input copies
xibp inb in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; small, keeps the input load near 13 fF
xibn inb in vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08 ; half the pull-up
xirp inr inb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; drives the latch reset
xirn inr inb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; half the pull-up

* Comparator
* Low-Vt devices on both sides keep the trip point between 0.80 and 0.90 V over corners and
* temperature (DC sweep of this stage alone).
xc1p c1 ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; long low-Vt pfet, minimum length of that device
xc1n c1 ramp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; half the pfet, trip near 0.87 V at tt

* Output latch
* x falls at the trip and rises one inverter pair after in falls.
xln1 x c1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; sets the latch, the only device between c1 and x
xln2 x xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak keeper while the ramp recovers
xlp1 x inr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; resets the latch once in is low
xlp2 x c1 p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; keeps x high while armed
xlp3 p1 xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; same as xlp2
xxbp xb x vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; latch complement, drives the cut and the keepers
xxbn xb x vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08 ; half the pull-up
xcgp cutg xb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; cut gate driver
xcgn cutg xb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; half the pull-up
xop out x vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; next segment input and 10 fF of wire
xon out x vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; fall edge, not timing critical

* Ramp-high detector
xrdp rd ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; trips near 1.0 to 1.4 V, well above the comparator
xrdn rd ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak, sets the high trip point
xrhp rh rd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; restores the level
xrhn rh rd vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08 ; half the pull-up

* Precharge latch
* pk is set by the trip and cleared when in is low and the ramp is high. The precharge must
* outlast the fall of in, because the gate charge of xsw would otherwise land on the floating
* ramp (about 80 mV) and make the start voltage depend on the input duty.
xks pk x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; starts the precharge at the trip
xkr1 pk inb kr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; ends it once in is low
xkr2 kr rh vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; and the ramp is high
xkhp pk pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak keeper
xkhn pk pg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak keeper
xpgp pg pk vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; drives both precharge devices
xpgn pg pk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; half the pull-up
xpop pgo pg vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; first stage of the plate release delay
xpon pgo pg vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; half the pull-up
xpdp pgd pgo vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; plate driver gates, about 60 fF
xpdn pgd pgo vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; half the pull-up
xpre ramp pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; recharges the ramp within the high phase
xpred dac pg vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; resets the DAC node with every plate high; wide because the plates push it past vdd

* Capacitor array
* The binary array sits on the DAC node and reaches the ramp through eight units, which
* divides each step by about five. The discharge current then stays near 1 mA, and the input
* switch stays small. Every capacitor is the same 1 um unit, so the ratio holds across corners.
xcs_1 ramp dac sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; coupling units
xcs_2 ramp dac sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcs_3 ramp dac sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcs_4 ramp dac sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcs_5 ramp dac sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcs_6 ramp dac sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcs_7 ramp dac sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcs_8 ramp dac sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc0_1 dac b0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; bit 0
xc1_1 dac b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; bit 1
xc1_2 dac b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2_1 dac b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; bit 2
xc2_2 dac b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2_3 dac b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2_4 dac b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_1 dac b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; bit 3
xc3_2 dac b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_3 dac b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_4 dac b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_5 dac b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_6 dac b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_7 dac b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_8 dac b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_1 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; bit 4
xc4_2 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_3 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_4 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_5 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_6 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_7 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_8 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_9 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_10 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_11 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_12 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_13 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_14 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_15 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_16 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* Plate drivers
* Every plate is held at vdd from the trip until the precharge has ended, then follows its code
* bit. A code that arrives late in the low phase still moves the floating ramp by the right amount.
xk0p k0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; inverts d0
xk0n k0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xb0w b0 pgd vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; raises the plate during the precharge
xb0p b0 k0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; holds a selected plate
xb0n b0 pgd s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; isolates the plate during the precharge
xb0s s0 k0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; pulls an unselected plate low
xk1p k1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; inverts d1
xk1n k1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xb1w b1 pgd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; raises the plate during the precharge
xb1p b1 k1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; holds a selected plate
xb1n b1 pgd s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; isolates the plate during the precharge
xb1s s1 k1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; pulls an unselected plate low
xk2p k2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; inverts d2
xk2n k2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xb2w b2 pgd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; raises the plate during the precharge
xb2p b2 k2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; holds a selected plate
xb2n b2 pgd s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; isolates the plate during the precharge
xb2s s2 k2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; pulls an unselected plate low
xk3p k3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; inverts d3
xk3n k3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xb3w b3 pgd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; raises the plate during the precharge
xb3p b3 k3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; holds a selected plate
xb3n b3 pgd s3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3 ; isolates the plate during the precharge
xb3s s3 k3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3 ; pulls an unselected plate low
xk4p k4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; inverts d4
xk4n k4 d4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xb4w b4 pgd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; raises the plate during the precharge
xb4p b4 k4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; holds a selected plate
xb4n b4 pgd s4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.9488 ad=1.9488 ps=14.02 pd=14.02 ; isolates the plate during the precharge
xb4s s4 k4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.9488 ad=1.9488 ps=14.02 pd=14.02 ; pulls an unselected plate low

.ends keesh_dtc
