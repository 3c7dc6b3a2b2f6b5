Keesh fine regulation bench
* Receiver, bias, divider and the fine regulation from a pad clock. The preset holds vctrl at
* vstart for the first 15 ns, then the loop runs for twelve updates. finereg_post.py turns the
* per-update replica figures in finereg_updates.txt into the settling count.

.include $ROOT/netlist/keesh_finereg.spice

.param fref=8e8
.param tref={1/fref}
.param trelease=15n
.param nupd=12
.param tstop={trelease + (8*nupd + 4)*tref}

* Supplies
vdd vdd 0 {vdd}
vfr vdd_fr 0 {vdd}
vdrv vdrv 0 {vdd}

* Pad clock, 60 ps edges through 200 ohm
vckp ckp_src 0 pulse(0 {vdd} 0 60p 60p {tref/2 - 60p} {tref})
vckn ckn_src 0 pulse({vdd} 0 0 60p 60p {tref/2 - 60p} {tref})
rckp ckp_src ck_p 200
rckn ckn_src ck_n 200
xrx ck_p ck_n ref refb vdd 0 keesh_rx

* Receiver loads as in the core
cw_ref ref 0 15f ; 100 um to three inputs
cw_refb refb 0 15f
xseg_a ref seg_a vdd 0 keesh_ibuf
xseg_s ref seg_s vdd 0 keesh_ibuf
xaux ref ref_aux vdd 0 keesh_ibuf
cw_ref_aux ref_aux 0 20f ; 150 um to the divider and the regulation
xdet_in refb det_d vdd 0 keesh_obuf
xdummy1 refb dummy1 vdd 0 keesh_ibuf
xdummy2 refb dummy2 vdd 0 keesh_ibuf

* Bias and divider
xbias vbp vbn vstart vdd 0 keesh_bias
cw_vbp vbp 0 60f ; 400 um over the three lines
cw_vbn vbn 0 60f
xdiv ref_aux clk_div load vdd 0 keesh_div8
cw_clk_div clk_div 0 10f
cw_load load 0 10f

* Preset from the logic, released at trelease
vpreset_n preset_n_src 0 pwl(0 0 {trelease} 0 {trelease + 60p} {vdd})
rpreset_n preset_n_src preset_n 1k
xpreset preset_n preset vdrv 0 keesh_inv

* Regulation under test, on its own supply for the power figure
xfr ref_aux clk_div load preset vbp vbn vstart vctrl vdd_fr 0 keesh_finereg

.csparam tref_v={tref}
.csparam trel_v={trelease}
.csparam nupd_v={nupd}
.csparam vhalf={vdd/2}
.csparam vdd_v={vdd}
.csparam tstop_v={tstop}

.option method=trap klu reltol=2e-3
.tran 2p {tstop} 0 10p

.control
run
echo "run done, measuring the updates"
meas tran vstart_at_release find v(vstart) at=$&trel_v
echo "vstart_v = $&vstart_at_release"

* Per update: the last replica edges of each update window
let trel_ns = $&trel_v * 1e9
echo "release $&trel_ns" > finereg_updates.txt
let k = 1
let kmax = floor($&tstop_v / (8 * $&tref_v))
while k <= kmax
  let e = 4 * k
  meas tran t0 when v(xfr.o0)=$&vhalf rise=$&e
  meas tran t31 when v(xfr.o31)=$&vhalf rise=$&e
  meas tran tc1 when v(xfr.c1)=$&vhalf rise=$&e
  meas tran tc2 when v(xfr.c2)=$&vhalf rise=$&e
  meas tran vc find v(vctrl) at=$&t0
  let fs = (t31 - t0) * 1e12
  let cd = (tc2 - tc1) * 1e12
  let t0ns = t0 * 1e9
  echo "update $&k $&t0ns $&fs $&cd $&vc" >> finereg_updates.txt
  let k = k + 1
end

* Power over the last four updates
let tp0 = $&tstop_v - 32 * $&tref_v
meas tran ifr avg i(vfr) from=$&tp0 to=$&tstop_v
meas tran iall avg i(vdd) from=$&tp0 to=$&tstop_v
let pfr = -ifr * $&vdd_v * 1000
let pall = -(ifr + iall) * $&vdd_v * 1000
echo "power_mw = $&pfr"
echo "bench_power_mw = $&pall"
.endc
.end
