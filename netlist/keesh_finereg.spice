* Fine regulation
.subckt keesh_finereg ref clk_div load preset vbp vbn vstart vctrl vdd vss

* Reference and update gate
* refg is ref during the four update cycles that clk_div marks and low otherwise, so the
* replicas, the replica cells and the pump pulses all run in update cycles only.
xgate ref clk_div refb refg vdd vss keesh_frgate
xgb refg refgb vdd vss keesh_frinv
cw_refgb refgb vss 5f ; 30 um to the three edge drivers

* Replica DTCs at codes 0 and 31
xd0 refgb i0 vdd vss keesh_frinv
xd31 refgb i31 vdd vss keesh_frinv
cw_i0 i0 vss 10f ; 65 um to the replica input
cw_i31 i31 vss 10f ; 65 um to the replica input
xrep0 i0 o0 vss vss vss vss vss vctrl vdd vss keesh_dtc
xrep31 i31 o31 vdd vdd vdd vdd vdd vctrl vdd vss keesh_dtc
cw_o0 o0 vss 10f ; 65 um to the pulse gate, close to a segment output wire
cw_o31 o31 vss 10f ; 65 um to the pulse gate

* Replica coarse cells
* c1 and c2 each drive a cell and exactly the multiplexer input of a tap: the tap nfet behind
* its open select and the pass gate of the slot above. That pass gate is held on here and feeds
* the pulse gate through two small inverters, so the pulse gate loads neither node.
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
xs1 vdd vss nt1 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.35 ad=0.406 ps=0.25 pd=3.09 ; its select, open
xg1n r1 vdd c1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; pass gate, held on
xg1p r1 vss c1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xt2 nt2 c2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.812 ad=0.35 ps=6.18 pd=0.25
xs2 vdd vss nt2 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 as=0.35 ad=0.406 ps=0.25 pd=3.09
xg2n r2 vdd c2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xg2p r2 vss c2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Buffer the copies for the pulse gates
xb1a r1b r1 vdd vss keesh_inv
xb1b stop1 r1b vdd vss keesh_inv
xb2a r2b r2 vdd vss keesh_inv
xb2b stop2 r2b vdd vss keesh_inv

* Pulses
* All four pulses start together when win rises and each ends at its own stop edge. The pump
* adds 32 units from the start to code 31 and 31 units from the start to c1, and removes 32
* units from the start to code 0 and 31 units from the start to c2, so the net charge is
* 32 full scales less 31 cell delays and every pulse's own offset cancels in its pair.
xwin refg win vdd vss keesh_frwin
cw_win win vss 5f ; 30 um to four gates
xpu1 win o31 up1 up1n vdd vss keesh_frpulse
xpu2 win stop1 up2 up2n vdd vss keesh_frpulse
xpd1 win o0 dn1 dn1n vdd vss keesh_frpulse
xpd2 win stop2 dn2 dn2n vdd vss keesh_frpulse

* Pump and filter
xcp up1 up1n up2 up2n dn1 dn1n dn2 dn2n cpo basef vbn vdd vss keesh_cp
xslf cpo hold vctrl load vstart basef vbn vdd vss keesh_slf
xpre preset vstart hold hold vdd vss keesh_frpreset
cw_vctrl vctrl vss 60f ; 400 um to five DTCs

.ends keesh_finereg
