Keesh sampled loop filter bench
* Three filters with vctrl near 0.6, 0.85 and 1.1 V. Each integrating node starts 50 mV above its
* hold, and load closes the share switch for one 800 MHz period through the divider's load
* driver size. The residual left between the two nodes is printed as a fraction of the step.

.param tshare=1.25n

* Supplies
vdd vdd 0 {vdd}

* Share pulse through a gate like the divider's load output
vphi phi_src 0 pwl(0 0 1n 0 1.06n {vdd} {1n + tshare} {vdd} {1.06n + tshare} 0)
rphi phi_src phi_in 1k
xphi1 phi_in phib vdd 0 keesh_inv
xphi2 phib phi vdd 0 keesh_inv
cw_phi phi 0 10f

* Filters, vctrl loaded by the wire to five DTCs
xslf1 in1 out1 phi vdd 0 keesh_slf
xslf2 in2 out2 phi vdd 0 keesh_slf
xslf3 in3 out3 phi vdd 0 keesh_slf
cw_out1 out1 0 60f
cw_out2 out2 0 60f
cw_out3 out3 0 60f
.ic v(in1)=0.65 v(out1)=0.6 v(in2)=0.9 v(out2)=0.85 v(in3)=1.15 v(out3)=1.1

.option method=trap
.tran 1p 4n uic

.control
run
echo "run done"
let r1 = (v(in1) - v(out1)) / 0.05 * 100
let r2 = (v(in2) - v(out2)) / 0.05 * 100
let r3 = (v(in3) - v(out3)) / 0.05 * 100
meas tran residual_pct_06 find r1 at=3.5n
meas tran residual_pct_085 find r2 at=3.5n
meas tran residual_pct_11 find r3 at=3.5n
.endc
.end
