Keesh sampled loop filter bench
* Three filters with the hold node near 0.80, 0.85 and 0.90 V. Each integrating node starts 50 mV
* above its hold, and load closes the share switch for one 800 MHz period through the divider's
* load driver size. The residual left between the two nodes is printed as a fraction of the step,
* and vctrl's distance from the filtered vstart plus twice hold's distance from it.

.param tshare=1.25n

* Supplies and the bias line
vdd vdd 0 {vdd}
xbias vbp vbn vstart vdd 0 keesh_bias
cw_vbn vbn 0 60f

* Share pulse through a gate like the divider's load output
vphi phi_src 0 pwl(0 0 1n 0 1.06n {vdd} {1n + tshare} {vdd} {1.06n + tshare} 0)
rphi phi_src phi_in 1k
xphi1 phi_in phib vdd 0 keesh_inv
xphi2 phib phi vdd 0 keesh_inv
cw_phi phi 0 10f

* Filters, vctrl loaded by the wire and the five DTCs' gate filters
xslf1 in1 hold1 out1 phi vstart basef1 vbn vdd 0 keesh_slf
xslf2 in2 hold2 out2 phi vstart basef2 vbn vdd 0 keesh_slf
xslf3 in3 hold3 out3 phi vstart basef3 vbn vdd 0 keesh_slf
cw_out1 out1 0 60f
cw_out2 out2 0 60f
cw_out3 out3 0 60f
rl1 out1 l1 600
rl2 out2 l2 600
rl3 out3 l3 600
cl1 l1 0 4p
cl2 l2 0 4p
cl3 l3 0 4p
.ic v(in1)=0.85 v(hold1)=0.8 v(in2)=0.9 v(hold2)=0.85 v(in3)=0.95 v(hold3)=0.9

.option method=trap
.tran 2p 30n

.control
run
echo "run done"
let r1 = (v(in1) - v(hold1)) / 0.05 * 100
let r2 = (v(in2) - v(hold2)) / 0.05 * 100
let r3 = (v(in3) - v(hold3)) / 0.05 * 100
let f1 = (v(out1) - v(basef1) - 2 * (v(hold1) - v(basef1))) * 1000
let f2 = (v(out2) - v(basef2) - 2 * (v(hold2) - v(basef2))) * 1000
let f3 = (v(out3) - v(basef3) - 2 * (v(hold3) - v(basef3))) * 1000
meas tran residual_pct_080 find r1 at=3.5n
meas tran residual_pct_085 find r2 at=3.5n
meas tran residual_pct_090 find r3 at=3.5n
meas tran amp_error_mv_080 find f1 at=29n
meas tran amp_error_mv_085 find f2 at=29n
meas tran amp_error_mv_090 find f3 at=29n
.endc
.end
