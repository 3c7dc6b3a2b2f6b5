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
* Keep the receiver: with the pad clock straight into the auxiliary buffer the regulation settled
* 2.2 % higher at tt 27 C (36 updates).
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

cw_vstart vstart 0 20f ; 150 um from the bias

* Segment fine stages on vctrl
* The three segments' fine stages idle with their inputs low, where each loads vctrl only through
* its gate filter: 3 kohm into 0.8 pF and the discharge device's gate, sized as in keesh_dtc. Three
* idle keesh_dtc instances gave the same figures to four digits for 40 % more CPU.
xrv_a vctrl vcl_a 0 sky130_fd_pr__res_xhigh_po w=0.35 l=0.5
xcv_a vcl_a 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcs_a 0 vcl_a 0 0 sky130_fd_pr__nfet_01v8 w=15.5 l=0.3 as=4.495 ad=4.495 ps=31.58 pd=31.58
xrv_b vctrl vcl_b 0 sky130_fd_pr__res_xhigh_po w=0.35 l=0.5
xcv_b vcl_b 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcs_b 0 vcl_b 0 0 sky130_fd_pr__nfet_01v8 w=15.5 l=0.3 as=4.495 ad=4.495 ps=31.58 pd=31.58
xrv_s vctrl vcl_s 0 sky130_fd_pr__res_xhigh_po w=0.35 l=0.5
xcv_s vcl_s 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcs_s 0 vcl_s 0 0 sky130_fd_pr__nfet_01v8 w=15.5 l=0.3 as=4.495 ad=4.495 ps=31.58 pd=31.58

.csparam tref_v={tref}
.csparam trel_v={trelease}
.csparam nupd_v={nupd}
.csparam vhalf={vdd/2}
.csparam vdd_v={vdd}
.csparam tstop_v={tstop}

* Start the filter near its level and step gmin, because the operating point's first plain
* iteration overflowed in the kit's resistor model at ss -40 C
.nodeset v(vctrl)=0.85 v(xfr.hold)=0.82 v(xfr.cpo)=0.82
.option method=trap klu reltol=2e-3 gminsteps=20
.tran 2p {tstop} 0 10p

.control
run
echo "run done, measuring the updates"
meas tran vstart_at_release find v(vstart) at=$&trel_v
echo "vstart_v = $&vstart_at_release"

* Per update: the replica edges in the update's last window
* Each update is read in a window of its own, so an edge that a low start leaves out is reported
* as missing (nan) instead of shifting the count.
let trel_ns = $&trel_v * 1e9
echo "release $&trel_ns" > finereg_updates.txt
echo "vstart $&vstart_at_release" >> finereg_updates.txt
meas tran tw when v(xfr.refg)=$&vhalf rise=4
let k = 1
let kmax = floor(($&tstop_v - tw - $&tref_v) / (8 * $&tref_v)) + 1
while k <= kmax
  let td = tw + (k - 1) * 8 * $&tref_v - 0.05 * $&tref_v
  let te = td + 0.95 * $&tref_v
  let t0 = -1
  let t31 = -1
  let tc1 = -1
  let tc2 = -1
  meas tran t0 when v(xfr.o0)=$&vhalf rise=1 from=$&td to=$&te
  meas tran t31 when v(xfr.o31)=$&vhalf rise=1 from=$&td to=$&te
  meas tran tc1 when v(xfr.c1)=$&vhalf rise=1 from=$&td to=$&te
  meas tran tc2 when v(xfr.c2)=$&vhalf rise=1 from=$&td to=$&te
  meas tran vc find v(vctrl) at=$&td
  let tdns = td * 1e9
  if (t0 > 0) & (t31 > 0) & (tc1 > 0) & (tc2 > 0)
    let fs = (t31 - t0) * 1e12
    let cd = (tc2 - tc1) * 1e12
    echo "update $&k $&tdns $&fs $&cd $&vc" >> finereg_updates.txt
  else
    echo "update $&k $&tdns nan nan $&vc" >> finereg_updates.txt
  end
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

* Leave before ngspice repeats the transient as a batch run
quit
.endc
