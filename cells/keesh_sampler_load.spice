* Sampler clock load
.subckt keesh_sampler_load in vdd vss

* Lump the 16 dfxtp_1 clock inverters
* One inverter of 16 times the widths stands for the 16 clock pins. Its output has no
* load because only the gate and Miller charge reach the clock net.
xp1 ckb in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10.24 l=0.15 as=2.97 ad=2.97 ps=21.06 pd=21.06 ; 16 x 0.64, dfxtp_1 clock pfet
xn1 ckb in vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.949 ad=1.949 ps=14.02 pd=14.02 ; 16 x 0.42, dfxtp_1 clock nfet

* Add the clock route
cw_in in vss 150f ; about 1000 um of route to the samplers

.ends
