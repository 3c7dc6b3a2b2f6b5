* Sampled loop filter
.subckt keesh_slf in hold out phi base basef vbn vdd vss

* Share switch
* Low-Vt halves on both sides, so at least one conducts strongly at every level the filter
* can settle at, ss at -40 C included.
xip phib phi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; drives the pfet half of the switch
xin phib phi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; half the pull-up
xsn in phi hold vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; low-Vt nfet half
xsp in phib hold vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; low-Vt pfet half, minimum length of that device

* Capacitors
* The hold node drives only the amplifier, so vctrl's 4 pF of DTC gate filters do not divide
* each share.
xci in vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; integrating, about 0.2 pF, keeps the pump's swing within an update small
xch hold vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; hold, about 0.1 pF, a third of each share's step stays on the integrating node

* Reference filter
* base (vstart) is a weak diode node, and the divider's capacitor and the pump's amplifier kick
* it by several millivolts in every update. The amplifier passes base's moves to vctrl
* with a gain of -1, so both it and the pump take base through this filter (basef).
xrf base basef vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5 ; about 100 kohm
xcf basef vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; about 0.4 pF, 40 ns

* Amplifier
* vctrl is basef plus twice hold's distance from basef, so each share moves vctrl twice as far
* as it moves hold. Its output charges five DTC gate filters (about 4 pF behind
* 600 ohm), so the tail is four bias currents: with one, vctrl slewed only 6 to 10 mV an
* update and the loop could not settle in nine updates.
xt1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; four copies of the bias diode, about 100 uA at tt
xt2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xt3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xt4 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xa1 da hold tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; low-Vt pair, works down to a hold of about 0.7 V
xa2 out tap tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xp1 da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; low-Vt mirror keeps the pair out of triode
xp2 out da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xr1 out tap vss sky130_fd_pr__res_xhigh_po w=0.35 l=35 ; about 200 kohm
xr2 tap basef vss sky130_fd_pr__res_xhigh_po w=0.35 l=35 ; about 200 kohm
xc1 out tap sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 ; about 80 fF, with xc2 and the pair's gate a divider of two at high frequency
xc2 tap basef sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 ; about 40 fF

.ends keesh_slf
