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

* Replica coarse cell
* The measured cell (xcell) is driven by a cell and loads a cell, and each of its two nodes also
* carries one pulse-gate input of the same size as a tap multiplexer input, as in a line. The
* cell that drives it is itself driven by a cell, so the edges at c1 and c2 have the same shape
* and the two pulse-gate inputs see the same slope.
xdc refgb ic vdd vss keesh_frinv
xlead ic c0 vdd vbp vbn vdd vss keesh_cell
xdrive c0 c1 vdd vbp vbn vdd vss keesh_cell
cw_c0 c0 vss 3f ; 20 um cell to cell
xcell c1 c2 vdd vbp vbn vdd vss keesh_cell
xload c2 c3 vdd vbp vbn vdd vss keesh_cell
cw_c1 c1 vss 3f ; 20 um tap wire, as in the line
cw_c2 c2 vss 3f ; 20 um tap wire, as in the line

* Pulses, pump and filter
xpup refg o0 o31 up vdd vss keesh_frpulse
xpdn refg c1 c2 dn vdd vss keesh_frpulse
xcp up dn cpo vdd vss keesh_cp
xslf cpo vctrl load vdd vss keesh_slf
xpre preset vstart cpo vctrl vdd vss keesh_frpreset
cw_vctrl vctrl vss 60f ; 400 um to five DTCs

.ends keesh_finereg
