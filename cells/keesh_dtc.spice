* Self-timed fine delay stage
.subckt keesh_dtc in out d0 d1 d2 d3 d4 vctrl vdd vss

* Discharge the ramp through the comparator
* The comparator is a common-gate pfet at the top of the stack. While the ramp is above the trip
* it carries the whole discharge current and d follows the ramp; once the ramp falls to vref plus
* its gate-source voltage it can no longer carry that current, and the stack pulls d to ground.
* The switch sits below it, so the waiting ramp and d see only an off device.
xcg d vref ramp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 ; wide enough that the trip moves little with the current, small enough not to load d
xsw d in mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; most of the input load; low-Vt so the current is up early in the input edge
xcut mid pg tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; opened by the precharge gate, so no current flows while the ramp recharges
xcs tail vcl vss vss sky130_fd_pr__nfet_01v8 w=15.5 l=0.3 as=4.495 ad=4.495 ps=31.58 pd=31.58 ; discharge device, a full scale near 31/32 of a coarse step with vctrl near vstart
xbl tail vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bleed, so code 31 still fires within half a period at vctrl 0 and ss 125 C
xrv vctrl vcl vss sky130_fd_pr__res_xhigh_po w=0.35 l=0.5 ; about 3 kohm
xcv vcl vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; local hold; the discharge kicks vcl through xcs

* Generate the trip reference
* vref is a tap of the supply less the gate-source voltage of a small copy of xcg, so the trip
* stays near 0.7 of the supply at every corner (1.21 to 1.33 V at code 31). The copy's current
* comes from a resistor, not from vctrl: with a sink on vctrl, vref rose to t at vctrl 0 and the
* stage fired at once, which would have held the regulation at 0 V.
xr1 vdd t vss sky130_fd_pr__res_xhigh_po w=0.35 l=5 ; with xr2, t at about 0.57 of the supply
xr2 t vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=7.5
xpb vref vref t vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; copy of xcg at the same length
xrb vref vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=8 ; about 46 kohm, a few microamps through the copy
xcr vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 200 fF, takes the kick of xcg's gate at every trip

* Set the output
* d pulls out up through one pfet. out is held by a weak keeper and pulled down once in is low,
* so it falls two gates after in, the first being the input copy.
xop out d vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=2 as=3.19 ad=1.595 ps=23.16 pd=11.58 ; next segment input and 10 fF of wire; 11 um is the best at ss -40 C, where d must fall furthest
xon out inb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; falling edge, wide for the output's low time at ss -40 C; it fights the set at code 0 while the input copy falls
xobp outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; keeper inverter
xobn outb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xkp out outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak, holds out high while d recovers; long so the reset wins early
xkn out outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak, holds out low before the trip

* Copy the input and detect a high ramp
xibp inb in vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; rising inb starts the reset of out, the precharge's end and the release
xibn inb in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; fast falling inb, so the reset has let go of out by the code-0 trip
xep rd ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; trips near 0.95 to 1.3 V
xen rd ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak, slows the fall of rd so the ramp settles before the precharge ends
xrhp rh rd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; restores the level
xrhn rh rd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; half the pull-up

* Precharge latch
* pk is set by the fall of d and cleared once in is low and the ramp is high, so the precharge
* spans the fall of in, whose coupling through xsw would otherwise land on the floating ramp.
xyb pk d vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; sets pk at the trip; smaller started the precharge 250 ps late at ss -40 C
xyc pk inb pk_s vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; clears pk once in is low
xyd pk_s rh vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; and the ramp is high
xykp pk pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak keeper, pk floats between the set and the clear
xykn pk pg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak keeper
xpgp pg pk vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; ends the precharge and re-arms the cut, first of three stages from the clear to the release
xpgn pg pk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; starts the precharge
xpre ramp pg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; high-Vt, its reverse leakage at ff 125 C is 0.4 nA against 300 nA for a standard pfet

* Plate hold
* hold rises two gates after the trip and falls one gate after the precharge has ended, so every
* plate is at vdd well before the precharge ends and takes its code only afterwards. The release
* is three gates after the clear of pk, so the plates settle within the input's low phase.
xha hold pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; keeps hold high during the precharge
xhb hold outb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; raises hold at the trip against xhd until pg falls, so the plates rise early
xhd hold pg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; hold falls as soon as the precharge has ended, which is only once in is low
xhkp hold release vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak keeper
xhkn hold release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak keeper
xdum ramp hold ramp vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; takes back part of the charge that xpre injects as it turns off
xdc dac release vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; returns the DAC node towards vdd while the plates are held, so a full-code step never takes it below ground; high-Vt and small, it only trims the node a little each cycle
xhbp release hold vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; release edge into five plate drivers
xhbn release hold vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; holding edge

* Capacitor array
* The binary array sits on the DAC node and reaches the ramp through seven units. Seven keep the
* code-0 start 0.03 V (ss -40 C) to 0.08 V (ss 125 C) above the trip; eight left it at the trip.
* The DAC node is pulled towards vdd by xdc while the plates are held and floats otherwise.
* Every capacitor is the same 1 um unit.
xcs_1 ramp dac sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; coupling units
xcs_2 ramp dac sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcs_3 ramp dac sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcs_4 ramp dac sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcs_5 ramp dac sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcs_6 ramp dac sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcs_7 ramp dac sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc0_1 dac b0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; bit 0
xc1_1 dac b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; bit 1
xc1_2 dac b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2_1 dac b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; bit 2
xc2_2 dac b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2_3 dac b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2_4 dac b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_1 dac b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; bit 3
xc3_2 dac b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_3 dac b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_4 dac b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_5 dac b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_6 dac b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_7 dac b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_8 dac b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_1 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; bit 4
xc4_2 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_3 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_4 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_5 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_6 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_7 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_8 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_9 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_10 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_11 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_12 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_13 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_14 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_15 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_16 dac b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* Plate drivers
* A plate is pulled up while release is low and follows its code bit afterwards. The code bit
* only drives a small inverter, so the retiming latch sees about 3 fF, and a late 1-to-0 step
* pulls the plate down through nfets alone.
xk0p k0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; inverts d0, four times the pull-down so k0 rises early on a slow falling bit
xk0n k0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xb0a b0 k0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; holds a selected plate
xb0b b0 release vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; raises the plate during the hold, twice the first size so b4 is up before the precharge ends at ss -40 C
xb0c b0 release s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; series pair, pulls an unselected plate low after the release
xb0d s0 k0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xk1p k1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; inverts d1, four times the pull-down so k1 rises early on a slow falling bit
xk1n k1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xb1a b1 k1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; holds a selected plate
xb1b b1 release vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
xb1c b1 release s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; series pair, pulls an unselected plate low after the release
xb1d s1 k1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xk2p k2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; inverts d2, four times the pull-down so k2 rises early on a slow falling bit
xk2n k2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xb2a b2 k2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; holds a selected plate
xb2b b2 release vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18
xb2c b2 release s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; series pair, pulls an unselected plate low after the release
xb2d s2 k2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xk3p k3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 ; inverts d3, four times the pull-down so k3 rises early on a slow falling bit
xk3n k3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
xb3a b3 k3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; holds a selected plate
xb3b b3 release vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 as=1.044 ad=1.044 ps=7.78 pd=7.78
xb3c b3 release s3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; series pair, pulls an unselected plate low after the release
xb3d s3 k3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
xk4p k4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; inverts d4, four times the pull-down so k4 rises early on a slow falling bit
xk4n k4 d4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xb4a b4 k4 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; holds a selected plate
xb4b b4 release vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 as=2.088 ad=2.088 ps=14.98 pd=14.98
xb4c b4 release s4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; series pair, pulls an unselected plate low after the release
xb4d s4 k4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* Add the wire estimates
* The cell is about 25 um across: about 0.15 fF a micron of route, and 0.5 fF for a node between
* two neighbouring devices.
cw_ramp ramp vss 3f ; 20 um across the array to the devices
cw_dac dac vss 4f ; the array's shared plate, about 25 um
cw_d d vss 1.5f ; comparator drain to the output pfet and the precharge latch, about 10 um
cw_mid mid vss 0.5f ; between two neighbouring devices
cw_tail tail vss 1f ; switch stack to the discharge device and the bleed
cw_vcl vcl vss 1f
cw_t t vss 1f
cw_vref vref vss 1f
cw_outb outb vss 1f
cw_inb inb vss 1f
cw_rd rd vss 0.5f
cw_rh rh vss 1f
cw_pk pk vss 1f
cw_pk_s pk_s vss 0.5f
cw_pg pg vss 3f ; across the cell to the cut, precharge and hold devices, about 20 um
cw_hold hold vss 2f
cw_release release vss 4f ; along the five plate drivers, about 25 um
cw_b0 b0 vss 2f ; plate routes into the array, about 12 um each
cw_b1 b1 vss 2f
cw_b2 b2 vss 2f
cw_b3 b3 vss 2.5f
cw_b4 b4 vss 3f
cw_k0 k0 vss 0.5f
cw_k1 k1 vss 0.5f
cw_k2 k2 vss 0.5f
cw_k3 k3 vss 0.5f
cw_k4 k4 vss 0.5f
cw_s0 s0 vss 0.3f
cw_s1 s1 vss 0.3f
cw_s2 s2 vss 0.3f
cw_s3 s3 vss 0.3f
cw_s4 s4 vss 0.3f

.ends keesh_dtc
