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
* c1 and c2 each drive a cell and one input the size of a tap multiplexer input, as the taps
* of a line do.
xdc refgb ic vdd vss keesh_frinv
xlead ic c0 vdd vbp vbn vdd vss keesh_cell
xdrive c0 c1 vdd vbp vbn vdd vss keesh_cell
xcell c1 c2 vdd vbp vbn vdd vss keesh_cell
xload c2 c3 vdd vbp vbn vdd vss keesh_cell
cw_c0 c0 vss 3f ; 20 um cell to cell
cw_c1 c1 vss 3f ; 20 um tap wire, as in the line
cw_c2 c2 vss 3f ; 20 um tap wire, as in the line

* Pulses
* All four pulses start together when win rises and each ends at its own stop edge. The pump
* adds 32 units from the start to code 31 and 31 units from the start to c1, and removes 32
* units from the start to code 0 and 31 units from the start to c2, so the net charge is
* 32 full scales less 31 cell delays and every pulse's own offset cancels in its pair.
xwin refg win vdd vss keesh_frwin
cw_win win vss 5f ; 30 um to four gates
xpu1 win o31 up1 up1n vdd vss keesh_frpulse
xpu2 win c1 up2 up2n vdd vss keesh_frpulse
xpd1 win o0 dn1 dn1n vdd vss keesh_frpulse
xpd2 win c2 dn2 dn2n vdd vss keesh_frpulse

* Pump and filter
xcp up1 up1n up2 up2n dn1 dn1n dn2 dn2n cpo basef vbn vdd vss keesh_cp
xslf cpo hold vctrl load vstart basef vbn vdd vss keesh_slf
xpre preset vstart hold hold vdd vss keesh_frpreset
cw_vctrl vctrl vss 60f ; 400 um to five DTCs

.ends keesh_finereg
