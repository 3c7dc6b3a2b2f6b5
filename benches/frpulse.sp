Keesh pulse gate bench
* Two pulse gates in one window. One takes start and stop edges from edge drivers, the other the
* same edges slowed by 200 ohm and 40 fF, as a starved cell's are. Each prints its output pulse
* width less the 80 ps edge spacing, and their difference is the gate's sensitivity to edge rate.

* Supplies
vdd vdd 0 {vdd}

* Window and edges, sources inverted for the edge drivers
vwin win_src 0 pwl(0 {vdd} 1n {vdd} 1.04n 0 1.6n 0 1.64n {vdd})
vst st_src 0 pwl(0 {vdd} 1.2n {vdd} 1.24n 0 1.8n 0 1.84n {vdd})
vsp sp_src 0 pwl(0 {vdd} 1.28n {vdd} 1.32n 0 1.8n 0 1.84n {vdd})
rwin win_src win_in 200
rst st_src st_in 200
rsp sp_src sp_in 200
xwin win_in win vdd 0 keesh_frinv
xst st_in st vdd 0 keesh_frinv
xsp sp_in sp vdd 0 keesh_frinv
rst_slow st st_slow 200
rsp_slow sp sp_slow 200
cst_slow st_slow 0 40f
csp_slow sp_slow 0 40f

* Gates under test, each into a pump input
xfast win st sp pf vdd 0 keesh_frpulse
xslow win st_slow sp_slow ps vdd 0 keesh_frpulse
xcpf pf 0 cpf vdd 0 keesh_cp
xcps ps 0 cps vdd 0 keesh_cp
vcpf cpf 0 0.85
vcps cps 0 0.85

.csparam vhalf={vdd/2}

.option method=trap klu
.tran 1p 3n 0 5p

.control
run
echo "run done"
meas tran sfast trig v(st) val=$&vhalf rise=1 targ v(sp) val=$&vhalf rise=1
meas tran sslow trig v(st_slow) val=$&vhalf rise=1 targ v(sp_slow) val=$&vhalf rise=1
meas tran wfast trig v(pf) val=$&vhalf rise=1 targ v(pf) val=$&vhalf fall=1
meas tran wslow trig v(ps) val=$&vhalf rise=1 targ v(ps) val=$&vhalf fall=1
let ofast = (wfast - sfast) * 1e12
let oslow = (wslow - sslow) * 1e12
let odiff = oslow - ofast
echo "offset_fast_ps = $&ofast"
echo "offset_slow_ps = $&oslow"
echo "offset_rate_diff_ps = $&odiff"
.endc
.end
