Keesh tap multiplexer bench
* Two multiplexers fed from receiver-like edges on one tap each, tap 0 and tap 13, into a
* fine-stage input of about 15 fF, a bank clock input and 10 fF of wire.

vdd vdd 0 {vdd}
xbias vbp vbn vstart vdd 0 keesh_bias
vin src 0 pulse(0 {vdd} 0 60p 60p 565p 1250p)
rin src in 200
xdrv in tap vdd 0 keesh_ibuf
cw_tap tap 0 3f

* Tap 0 selected
xm0 tap 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 out0 vdd 0 keesh_tapmux
cw0 out0 0 10f
xfp0 fb0 out0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; dummy fine-stage input
xfn0 fb0 out0 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xbk0 out0 0 bck0 vbp vbn vdd 0 keesh_bankck

* Tap 13 selected
xm13 0 0 0 0 0 0 0 0 0 0 0 0 0 tap 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 out13 vdd 0 keesh_tapmux
cw13 out13 0 10f
xfp13 fb13 out13 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; dummy fine-stage input
xfn13 fb13 out13 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xbk13 out13 0 bck13 vbp vbn vdd 0 keesh_bankck

.option method=trap klu
.tran 2p 8n 0 10p

.meas tran rise_tap0 trig v(tap) val={vdd/2} rise=5 targ v(out0) val={vdd/2} rise=5
.meas tran fall_tap0 trig v(tap) val={vdd/2} fall=5 targ v(out0) val={vdd/2} fall=5
.meas tran rise_tap13 trig v(tap) val={vdd/2} rise=5 targ v(out13) val={vdd/2} rise=5
.meas tran fall_tap13 trig v(tap) val={vdd/2} fall=5 targ v(out13) val={vdd/2} fall=5
.meas tran edge_diff param='abs(rise_tap0 - fall_tap0)'
.meas tran tap_spread param='max(abs(rise_tap0 - rise_tap13), abs(fall_tap0 - fall_tap13))'

.control
echo "tapmux: transient"
run
echo "tapmux: done"
.endc
.end
