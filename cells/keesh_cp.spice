* Ratioed charge pump
.subckt keesh_cp up1 up1n up2 up2n dn1 dn1n dn2 dn2n out ref vbn vdd vss

* Unit bias
xref pb vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; about a half of the bias generator's line current
xdio pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=24 as=3.48 ad=3.48 ps=29.92 pd=29.92 ; 24 units, about 0.7 uA each at tt

* Four steered sources
* Every source is a row of the same 1 um by 2 um pfet unit, and every switch pair is the same
* high-Vt pair driven by the same gate cell, so per-pulse edge charge cancels within each pair.
* The idle current goes to ground. The switches are long because the charge a short switch
* passed changed by 27 % per volt of its target.
xu1 s1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=32 as=4.64 ad=4.64 ps=39.28 pd=39.28 ; 32 units, start to code 31
xo1 out up1n s1 vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; into out
xi1 vss up1 s1 vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; to ground
xu2 s2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=2 nf=31 as=4.495 ad=4.495 ps=38.09 pd=38.09 ; 31 units, start to c1
xo2 out up2n s2 vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xi2 vss up2 s2 vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xu3 s3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=32 as=4.64 ad=4.64 ps=39.28 pd=39.28 ; 32 units, start to code 0
xo3 md dn1n s3 vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; into the removing node
xi3 vss dn1 s3 vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xu4 s4 pb vdd vdd sky130_fd_pr__pfet_01v8 w=31 l=2 nf=31 as=4.495 ad=4.495 ps=38.09 pd=38.09 ; 31 units, start to c2
xo4 md dn2n s4 vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xi4 vss dn2 s4 vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Removing node
* The removing pulses land on md, which carries out's capacitance and is held near out's level,
* so the steered nodes of all four sources see the same target.
xcm md vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; as the filter's integrating capacitor

* Keep-alive
* Equal currents into md and out keep the mirror conducting between pulses. The mirror copies
* the one into md out of out, so the two cancel.
xk1 md pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=8 as=1.16 ad=1.16 ps=10.32 pd=10.32 ; into md, about 2.7 uA, small so the simulator's charge error through the mirror stays small
xk2 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=8 as=1.16 ad=1.16 ps=10.32 pd=10.32 ; into out, as xk1

* Removing mirror
* Both cascode drains sit near out's level, so the copy follows the input at every current.
xm1 n1 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; input
xm2 md vcn n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; input cascode
xm3 n3 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; copy
xm4 out vcn n3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; copy cascode
xcb vcn pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; two units, about 1.7 uA
xcd vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long diode, vcn about 1 V

* Mirror drive
* An amplifier drives the mirror until md is back near ref, the filtered vstart that the
* filter's hold stays within about 25 mV of. Referred to out itself the amplifier would have no
* hold on md, because the copy pulls from out the same charge as the input takes from md, and
* referred to hold every step of hold would be copied out of out a second time. The mirror's
* lag holds out under hold for most of an update, so the pair is unequal and md settles under
* ref too. The ratio of one and a half was a trim for replicas that ran 3 % short of a segment's
* fine stage, a difference since removed at the replicas' output load. With it the regulation
* settles 2 % short at tt 27 C.
xat at pb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=32 as=4.64 ad=4.64 ps=39.28 pd=39.28 ; tail, 32 units
xaa da md at vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; low-Vt pair for headroom at out's level
xab g ref at vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; one and a half times xaa, so md settles about 12 mV under ref
xla da da vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; load diode, at about the mirror's gate level
xlb g da vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrz g gz vss sky130_fd_pr__res_xhigh_po w=0.35 l=5.25 ; about 30 kohm, zero of the compensation
xcc gz vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; compensation, about 0.1 pF

.ends keesh_cp
