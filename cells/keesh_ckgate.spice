* Code register clock and stable flag
.subckt keesh_ckgate ref load gck stable vdd vss

* Invert load
xpi loadb load vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; small, load settles well before the falling ref edge
xni loadb load vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; half the pull-up

* Gate the low phase of ref
xpa g_m loadb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; series pair
xpb g ref g_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; ref device at the output for the quicker rise
xna g ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; ends the window on the rising ref edge
xnb g loadb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; holds g low outside load

* Delay the register clock behind stable
* The register opens about a bank pulse after stable falls, so a pulse that started just before
* stable fell has ended before the register's outputs move. With two inverters between them the
* register's new selects reached a bank inside such a pulse at tt and ss, and the select that
* should have dropped stayed high for a cycle.
xpg1 gd1 g vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak, with the capacitor sets the delay
xng1 gd1 g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcg1 gd1 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 ; about 22 fF, adds about 400 ps at ss, 125 C and 250 ps at tt
xpg2 gd2 gd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; restores the edge
xng2 gd2 gd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpc1 gckb gd2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; drives the output stage
xnc1 gckb gd2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpc2 gck gckb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; 25 latch clocks and 20 fF of wire
xnc2 gck gckb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; half the pull-up

* Copy the slowest register bit
* A register latch whose output rises on every clock, loaded like a select route. Its mid node
* is raised and its output cleared while gck is low, so it repeats the rising edge of a select
* that turns on, the latest edge of the register.
xrp0 rmid gck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; raises mid while gck is low
xrp1 rmid vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; the latch's own pfet, held off
xrn1c rmid gck rmid_x vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; as in keesh_codelatch
xrn1d rmid_x vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrp2 rq rmid vdd vdd sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xrn2 rq gckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; clears the copy while gck is low
xrn2m vss rmid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; the latch's own nfet gate on mid
cw_rq rq vss 30f ; a select route
xrl1 vdd rq vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; three bank latch inputs
xrl2 vss rq vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 as=1.305 ad=1.305 ps=9.58 pd=9.58

* Flag a settled code
* stable falls with g, before the register opens, and rises once the copy has settled and one
* more inverter has passed. In between a weak keeper holds it, because the register now opens
* after the next rise of ref at ss, when g has already fallen.
xps rqb rq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; margin after the copy's edge
xns rqb rq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpf2 stable rqb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; three banks and 30 fF of wire, the rising edge ends the wait
xnf1 stable g stable_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; series pair, falls with g
xnf2 stable_n rqb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsip stk stable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; keeper inverter
xsin stk stable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xskp stable stk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak keeper
xskn stable stk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak keeper

.ends keesh_ckgate
