* Fine regulation
.subckt keesh_finereg ref clk_div load preset vbp vbn vstart vctrl vdd vss

* Reference and update gate
* refg is ref during the four update cycles that clk_div marks and low otherwise, so the
* replicas, the replica cells and the pump pulses all run in update cycles only.
xgate ref clk_div refb refg vdd vss keesh_frgate
xgb refg refgb vdd vss keesh_frinv
cw_refgb refgb vss 5f ; 30 um to the three edge drivers

* Replica DTCs at codes 0 and 31
* Each replica output drives a segment input copy, as a segment's fine stage drives the next
* segment, and the copy's output stops the pulse gate. The output load moves the full scale: with
* the pulse gate alone on the output, the replicas' full scale came out 5 % under a segment's at
* the same vctrl (tt 125 C).
xd0 refgb i0 vdd vss keesh_frinv
xd31 refgb i31 vdd vss keesh_frinv
cw_i0 i0 vss 10f ; 65 um to the replica input
cw_i31 i31 vss 10f ; 65 um to the replica input
xrep0 i0 o0 vss vss vss vss vss vctrl vdd vss keesh_dtc
xrep31 i31 o31 vdd vdd vdd vdd vdd vctrl vdd vss keesh_dtc
cw_o0 o0 vss 10f ; as a segment output into the next segment
cw_o31 o31 vss 10f
xl0 o0 q0 vdd vss keesh_ibuf
xl31 o31 q31 vdd vss keesh_ibuf
cw_q0 q0 vss 5f ; 35 um to the pulse gate
cw_q31 q31 vss 5f

* Replica coarse cells
* c1 and c2 each drive a cell and exactly the multiplexer input of a tap: the tap nfet and its
* select, and the pass gate of the slot above, open. Here the select is held on, so the tap nfet
* pulls r down as the node rises, as in a selected slot, and an inverter turns that into the
* pulse gate's stop. The pull-up of r follows c0, which is low before either node rises.
xdc refgb ic vdd vss keesh_frinv
xlead ic c0 vdd vbp vbn vdd vss keesh_cell
xdrive c0 c1 vdd vbp vbn vdd vss keesh_cell
xcell c1 c2 vdd vbp vbn vdd vss keesh_cell
xload c2 c3 vdd vbp vbn vdd vss keesh_cell
cw_c0 c0 vss 3f ; 20 um cell to cell
cw_c1 c1 vss 3f ; 20 um tap wire, as in the line
cw_c2 c2 vss 3f ; 20 um tap wire, as in the line

* Multiplexer inputs of c1 and c2
xt1 nt1 c1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.812 ad=0.35 ps=6.18 pd=0.25 ; tap nfet, as keesh_tapmux
xs1 r1 vdd nt1 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.35 ad=0.406 ps=0.25 pd=3.09 ; its select, held on
xg1n x1 vss c1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; pass gate of the slot above, open
xg1p x1 vdd c1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xt2 nt2 c2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.812 ad=0.35 ps=6.18 pd=0.25
xs2 r2 vdd nt2 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.35 ad=0.406 ps=0.25 pd=3.09
xg2n x2 vss c2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xg2p x2 vdd c2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
cw_x1 x1 vss 1f ; pass-gate route, as in keesh_tapmux
cw_x2 x2 vss 1f

* Turn the pulled-down nodes into stops
xu1 r1 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; off a cell before c1 rises, two before c2
xu2 r2 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xi1p stop1 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; a keesh_inv here left the regulation 36 % short at ss -40 C
xi1n stop1 r1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xi2p stop2 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xi2n stop2 r2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Pulses
* All four pulses start together when win rises and each ends at its own stop edge. The pump
* adds 32 units from the start to code 31 and 31 units from the start to c1, and removes 32
* units from the start to code 0 and 31 units from the start to c2, so the net charge is
* 32 full scales less 31 cell delays and every pulse's own offset cancels in its pair.
xwin refg win vdd vss keesh_frwin
cw_win win vss 5f ; 30 um to four gates
xpu1 win q31 up1 up1n vdd vss keesh_frpulse
xpu2 win stop1 up2 up2n vdd vss keesh_frpulse
xpd1 win q0 dn1 dn1n vdd vss keesh_frpulse
xpd2 win stop2 dn2 dn2n vdd vss keesh_frpulse

* Pump and filter
xcp up1 up1n up2 up2n dn1 dn1n dn2 dn2n cpo basef vbn vdd vss keesh_cp
xslf cpo hold vctrl load vstart basef vbn vdd vss keesh_slf
xpre preset vstart hold hold vdd vss keesh_frpreset
cw_vctrl vctrl vss 60f ; 400 um to five DTCs

.ends keesh_finereg
