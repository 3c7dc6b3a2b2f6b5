Keesh coarse cell bench
* Four cells from the bias, each tap loaded by a pulse-gate input and tap wire as the replica
* cell is, once with the fourth cell enabled and once with it disabled. The step of the third
* cell shows whether the enable changes a tap's load, and a disabled cell's output must stay low.

vdd vdd 0 {vdd}
xbias vbp vbn vstart vdd 0 keesh_bias
cw_vbp vbp 0 60f
cw_vbn vbn 0 60f

* Input from the receiver's edge
vin src 0 pulse(0 {vdd} 0 60p 60p 565p 1250p)
rin src in 200
xdrv in a0 vdd 0 keesh_ibuf

* Enabled fourth cell
xa1 a0 a1 vdd vbp vbn vdd 0 keesh_cell
xa2 a1 a2 vdd vbp vbn vdd 0 keesh_cell
xa3 a2 a3 vdd vbp vbn vdd 0 keesh_cell
xa4 a3 a4 vdd vbp vbn vdd 0 keesh_cell
xpa1 vdd a1 pa1 pa1n vdd 0 keesh_frpulse
xpa2 vdd a2 pa2 pa2n vdd 0 keesh_frpulse
xpa3 vdd a3 pa3 pa3n vdd 0 keesh_frpulse
cwa1 a1 0 3f
cwa2 a2 0 3f
cwa3 a3 0 3f

* Disabled fourth cell
xb1 a0 b1 vdd vbp vbn vdd 0 keesh_cell
xb2 b1 b2 vdd vbp vbn vdd 0 keesh_cell
xb3 b2 b3 vdd vbp vbn vdd 0 keesh_cell
xb4 b3 b4 0 vbp vbn vdd 0 keesh_cell
xpb1 vdd b1 pb1 pb1n vdd 0 keesh_frpulse
xpb2 vdd b2 pb2 pb2n vdd 0 keesh_frpulse
xpb3 vdd b3 pb3 pb3n vdd 0 keesh_frpulse
cwb1 b1 0 3f
cwb2 b2 0 3f
cwb3 b3 0 3f

.option method=trap klu
.tran 2p 25n 0 10p

.meas tran step_rise trig v(a2) val={vdd/2} rise=18 targ v(a3) val={vdd/2} rise=18
.meas tran step_fall trig v(a2) val={vdd/2} fall=18 targ v(a3) val={vdd/2} fall=18
.meas tran step_quiet_next trig v(b2) val={vdd/2} rise=18 targ v(b3) val={vdd/2} rise=18
.meas tran step_rise_ps param='step_rise*1e12'
.meas tran step_fall_ps param='step_fall*1e12'
.meas tran step_enable_shift_ps param='abs(step_quiet_next - step_rise)*1e12'
.meas tran quiet_out_max max v(b4) from=20n to=25n
.meas tran cell_current avg i(vdd) from=20n to=25n
.meas tran cell_power_uw param='-cell_current*vdd*1e6'

.control
echo "cell: transient"
run
echo "cell: done"
quit
.endc
.end
