Keesh tap multiplexer bench
* Two multiplexers, tap 6 selected in one and tap 11 in the other (different groups and slots), each fed by line cells that
* drive the selected tap, the tap before it and the cell after it. Each output carries the fine
* stage's input (a 4 um low-Vt switch gate and a 1.6/0.6 um inverter) and 5 fF of wire, and its
* sense output the bank clock. The input is high half the period for five cycles, then 70 % for
* four.

vdd vdd 0 {vdd}
xbias vbp vbn vstart vdd 0 keesh_bias
cw_vbp vbp 0 60f
cw_vbn vbn 0 60f
vin src 0 pwl(0 0 0.2n 0 0.26n {vdd} 0.825n {vdd} 0.885n 0 1.45n 0 1.51n {vdd} 2.075n {vdd}
+ 2.135n 0 2.7n 0 2.76n {vdd} 3.325n {vdd} 3.385n 0 3.95n 0 4.01n {vdd} 4.575n {vdd} 4.635n 0
+ 5.2n 0 5.26n {vdd} 5.825n {vdd} 5.885n 0 6.45n 0 6.51n {vdd} 7.325n {vdd} 7.385n 0 7.7n 0
+ 7.76n {vdd} 8.575n {vdd} 8.635n 0 8.95n 0 9.01n {vdd} 9.825n {vdd} 9.885n 0 10.2n 0 10.26n {vdd}
+ 11.075n {vdd} 11.135n 0 11.45n 0 11.51n {vdd})
rin src in 200
xdrv in a0 vdd 0 keesh_ibuf

* Tap 6 selected
xa1 a0 pa vdd vbp vbn vdd 0 keesh_cell
xa2 pa ta vdd vbp vbn vdd 0 keesh_cell
xa3 ta na vdd vbp vbn vdd 0 keesh_cell
xa4 na a4 0 vbp vbn vdd 0 keesh_cell
cw_pa pa 0 3f
cw_ta ta 0 3f
cw_na na 0 3f
xm6 0 0 0 0 0 pa ta na 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 0 out6 sense6 vdd 0 keesh_tapmux
cw6 out6 0 5f
xsw6 0 out6 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; fine-stage switch
xfp6 fb6 out6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78 ; fine-stage input copy
xfn6 fb6 out6 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
xbk6 sense6 0 vdd bck6 bckd6 vdd 0 keesh_bankck

* Tap 11 selected
xb1 a0 pb vdd vbp vbn vdd 0 keesh_cell
xb2 pb tb vdd vbp vbn vdd 0 keesh_cell
xb3 tb nb vdd vbp vbn vdd 0 keesh_cell
xb4 nb b4 0 vbp vbn vdd 0 keesh_cell
cw_pb pb 0 3f
cw_tb tb 0 3f
cw_nb nb 0 3f
xm11 0 0 0 0 0 0 0 0 0 0 pb tb nb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 out11 sense11 vdd 0 keesh_tapmux
cw11 out11 0 5f
xsw11 0 out11 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; fine-stage switch
xfp11 fb11 out11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78 ; fine-stage input copy
xfn11 fb11 out11 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
xbk11 sense11 0 vdd bck11 bckd11 vdd 0 keesh_bankck

.option method=trap klu
.tran 2p 12.5n 0 10p

* Time each stage at 50 % duty
.meas tran tap_group_rise trig v(ta) val={vdd/2} rise=5 targ v(xm6.g1) val={vdd/2} fall=5
.meas tran group_out_rise trig v(xm6.g1) val={vdd/2} fall=5 targ v(out6) val={vdd/2} rise=5
.meas tran rise_tap6 trig v(ta) val={vdd/2} rise=5 targ v(out6) val={vdd/2} rise=5
.meas tran tap_group_fall trig v(ta) val={vdd/2} fall=5 targ v(xm6.g1) val={vdd/2} rise=5
.meas tran group_out_fall trig v(xm6.g1) val={vdd/2} rise=5 targ v(out6) val={vdd/2} fall=5
.meas tran fall_tap6 trig v(ta) val={vdd/2} fall=5 targ v(out6) val={vdd/2} fall=5
.meas tran rise_tap11 trig v(tb) val={vdd/2} rise=5 targ v(out11) val={vdd/2} rise=5
.meas tran fall_tap11 trig v(tb) val={vdd/2} fall=5 targ v(out11) val={vdd/2} fall=5
.meas tran tap_spread param='max(abs(rise_tap6 - rise_tap11), abs(fall_tap6 - fall_tap11))'

* Time the rise again after three cycles high 70 % of the period
.meas tran rise_tap6_duty70 trig v(ta) val={vdd/2} rise=9 targ v(out6) val={vdd/2} rise=9
.meas tran duty_shift param='abs(rise_tap6_duty70 - rise_tap6)'

.control
echo "tapmux: transient"
run
echo "tapmux: done"
quit
.endc
.end
