Keesh pulse gate bench
* Two pulse gates open on one window. One takes its stop edge from an edge driver, the other the
* same edge slowed by 200 ohm and 40 fF, as a starved cell's is. Each prints its output pulse
* width less the 200 ps from the window to the stop, and the magnitude of their difference is the
* gate's sensitivity to edge rate.

* Supplies
vdd vdd 0 {vdd}

* Window and edges, sources inverted for the edge drivers
vwin win_src 0 pwl(0 {vdd} 1n {vdd} 1.04n 0 1.6n 0 1.64n {vdd})
vsp sp_src 0 pwl(0 {vdd} 1.24n {vdd} 1.28n 0 1.8n 0 1.84n {vdd})
rwin win_src win_in 200
rsp sp_src sp_in 200
xwin win_in win vdd 0 keesh_frinv
xsp sp_in sp vdd 0 keesh_frinv
rsp_slow sp sp_slow 200
csp_slow sp_slow 0 40f
cw_win win 0 5f

* Gates under test, each loaded like a pump input
xfast win sp pf pfn vdd 0 keesh_frpulse
xslow win sp_slow ps psn vdd 0 keesh_frpulse
cpf pf 0 2f
cpfn pfn 0 2f
cps ps 0 2f
cpsn psn 0 2f

.csparam vhalf={vdd/2}

.option method=trap klu
.tran 1p 3n 0 5p

.control
run
echo "run done"
meas tran sfast trig v(win) val=$&vhalf rise=1 targ v(sp) val=$&vhalf rise=1
meas tran sslow trig v(win) val=$&vhalf rise=1 targ v(sp_slow) val=$&vhalf rise=1
meas tran wfast trig v(pfn) val=$&vhalf fall=1 targ v(pfn) val=$&vhalf rise=1
meas tran wslow trig v(psn) val=$&vhalf fall=1 targ v(psn) val=$&vhalf rise=1
let ofast = (wfast - sfast) * 1e12
let oslow = (wslow - sslow) * 1e12
let odiff = abs(oslow - ofast)
echo "offset_fast_ps = $&ofast"
echo "offset_slow_ps = $&oslow"
echo "offset_rate_diff_ps = $&odiff"
quit
.endc
.end
