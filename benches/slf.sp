Keesh sampled loop filter bench
* Six filters share one load pulse, which closes the share switch for one 800 MHz period through
* the divider's load driver size. In three, hold starts at 0.80, 0.85 and 0.90 V and the
* integrating node 50 mV above it. Each of the other three starts both nodes at the level the
* first would share to, so its residual is the switch's charge injection alone. The difference,
* as a fraction of the step, is what the share left behind. vctrl's distance from the filtered
* vstart plus twice hold's distance from it is printed as well.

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
xslf4 in4 hold4 out4 phi vstart basef4 vbn vdd 0 keesh_slf
xslf5 in5 hold5 out5 phi vstart basef5 vbn vdd 0 keesh_slf
xslf6 in6 hold6 out6 phi vstart basef6 vbn vdd 0 keesh_slf
cw_out1 out1 0 60f
cw_out2 out2 0 60f
cw_out3 out3 0 60f
cw_out4 out4 0 60f
cw_out5 out5 0 60f
cw_out6 out6 0 60f
rl1 out1 l1 600
rl2 out2 l2 600
rl3 out3 l3 600
rl4 out4 l4 600
rl5 out5 l5 600
rl6 out6 l6 600
cl1 l1 0 4p
cl2 l2 0 4p
cl3 l3 0 4p
cl4 l4 0 4p
cl5 l5 0 4p
cl6 l6 0 4p
.ic v(in1)=0.85 v(hold1)=0.8 v(in2)=0.9 v(hold2)=0.85 v(in3)=0.95 v(hold3)=0.9
.ic v(in4)=0.833 v(hold4)=0.833 v(in5)=0.883 v(hold5)=0.883 v(in6)=0.933 v(hold6)=0.933

.option method=trap
.tran 2p 30n

.control
run
echo "run done"
let d1 = v(in1) - v(hold1)
let d2 = v(in2) - v(hold2)
let d3 = v(in3) - v(hold3)
let d4 = v(in4) - v(hold4)
let d5 = v(in5) - v(hold5)
let d6 = v(in6) - v(hold6)
let f1 = (v(out1) - v(basef1) - 2 * (v(hold1) - v(basef1))) * 1000
let f2 = (v(out2) - v(basef2) - 2 * (v(hold2) - v(basef2))) * 1000
let f3 = (v(out3) - v(basef3) - 2 * (v(hold3) - v(basef3))) * 1000

* Read each node pair after the switch has opened
meas tran step_080 find d1 at=3.5n
meas tran step_085 find d2 at=3.5n
meas tran step_090 find d3 at=3.5n
meas tran level_080 find d4 at=3.5n
meas tran level_085 find d5 at=3.5n
meas tran level_090 find d6 at=3.5n
meas tran amp_error_mv_080 find f1 at=29n
meas tran amp_error_mv_085 find f2 at=29n
meas tran amp_error_mv_090 find f3 at=29n

* Split each residual into what the share left and what the switch injected
let r1 = (step_080 - level_080) / 0.05 * 100
let r2 = (step_085 - level_085) / 0.05 * 100
let r3 = (step_090 - level_090) / 0.05 * 100
let j1 = level_080 * 1000
let j2 = level_085 * 1000
let j3 = level_090 * 1000
echo "residual_pct_080 = $&r1"
echo "residual_pct_085 = $&r2"
echo "residual_pct_090 = $&r3"
echo "injection_mv_080 = $&j1"
echo "injection_mv_085 = $&j2"
echo "injection_mv_090 = $&j3"

* Print the largest residual as a magnitude
let worst = abs(r1)
if abs(r2) > worst
  let worst = abs(r2)
end
if abs(r3) > worst
  let worst = abs(r3)
end
echo "residual_max_pct = $&worst"
quit
.endc
.end
