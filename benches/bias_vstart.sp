Keesh bias vstart bench
* keesh_bias with its line loads, supply ramped in 1 us; vstart read after 2 us.

* Supply ramp
vdd vdd 0 pwl(0 0 1u {vdd})

* Bias and its loads
xbias vbp vbn vstart vdd 0 keesh_bias
cw_vbp vbp 0 60f ; 400 um over the three lines
cw_vbn vbn 0 60f
cw_vstart vstart 0 20f ; 150 um to the regulation

.option method=trap
.tran 1n 2u

.control
run
echo "run done"
meas tran vstart_v find v(vstart) at=2u
meas tran vbn_v find v(vbn) at=2u
.endc
.end
