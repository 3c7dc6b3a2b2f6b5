Keesh tap multiplexer bench
* Two multiplexers, each with one tap driven and loaded by line cells, tap 5 selected in one and
* tap 13 in the other. Each output carries a fine-stage input of about 12 fF, a bank clock input
* and 5 fF of wire.

vdd vdd 0 {vdd}
xbias vbp vbn vstart vdd 0 keesh_bias
cw_vbp vbp 0 60f
cw_vbn vbn 0 60f
vin src 0 pulse(0 {vdd} 0 60p 60p 565p 1250p)
rin src in 200
xdrv in a0 vdd 0 keesh_ibuf

* Tap 5 selected
xa1 a0 a1 vdd vbp vbn vdd 0 keesh_cell
xa2 a1 ta vdd vbp vbn vdd 0 keesh_cell
xa3 ta a3 vdd vbp vbn vdd 0 keesh_cell
cw_a1 a1 0 3f
cw_ta ta 0 3f
xm5 0 0 0 0 0 ta 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 0 0 out5 sense5 vdd 0 keesh_tapmux
cw5 out5 0 5f
xfsw5 0 out5 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; fine-stage switch
xfp5 fb5 out5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; fine-stage inverter
xfn5 fb5 out5 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
cf5 out5 0 5f
xbk5 sense5 0 vdd bck5 bckd5 vdd 0 keesh_bankck

* Tap 13 selected
xb1 a0 b1 vdd vbp vbn vdd 0 keesh_cell
xb2 b1 tb vdd vbp vbn vdd 0 keesh_cell
xb3 tb b3 vdd vbp vbn vdd 0 keesh_cell
cw_b1 b1 0 3f
cw_tb tb 0 3f
xm13 0 0 0 0 0 0 0 0 0 0 0 0 0 tb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 out13 sense13 vdd 0 keesh_tapmux
cw13 out13 0 5f
xfsw13 0 out13 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; fine-stage switch
xfp13 fb13 out13 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; fine-stage inverter
xfn13 fb13 out13 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
cf13 out13 0 5f
xbk13 sense13 0 vdd bck13 bckd13 vdd 0 keesh_bankck

.option method=trap klu
.tran 2p 8n 0 10p

.meas tran rise_tap5 trig v(ta) val={vdd/2} rise=5 targ v(out5) val={vdd/2} rise=5
.meas tran fall_tap5 trig v(ta) val={vdd/2} fall=5 targ v(out5) val={vdd/2} fall=5
.meas tran rise_tap13 trig v(tb) val={vdd/2} rise=5 targ v(out13) val={vdd/2} rise=5
.meas tran fall_tap13 trig v(tb) val={vdd/2} fall=5 targ v(out13) val={vdd/2} fall=5
.meas tran tap_spread param='max(abs(rise_tap5 - rise_tap13), abs(fall_tap5 - fall_tap13))'

.control
echo "tapmux: transient"
run
echo "tapmux: done"
.endc
.end
