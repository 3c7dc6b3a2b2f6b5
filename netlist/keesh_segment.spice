* Delay segment

* Coarse line, tap multiplexer and retiming bank
.subckt keesh_coarse in dtc_in sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 fd0 fd1 fd2 fd3 fd4 d0 d1 d2 d3 d4 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 preset stable vbp vbn vdd vss

* Coarse line
* The segment input drives the first cell and the tap-0 devices of the multiplexer directly, so
* every segment input presents the same load and keesh_ibuf replicates it. Cells 1 to tap+1 run
* (e2 to e16 form a thermometer from the code register), and cell 16 only loads t15.
xc1 in t1 vdd vbp vbn vdd vss keesh_firstcell
xc2 t1 t2 e2 vbp vbn vdd vss keesh_cell
xc3 t2 t3 e3 vbp vbn vdd vss keesh_cell
xc4 t3 t4 e4 vbp vbn vdd vss keesh_cell
xc5 t4 t5 e5 vbp vbn vdd vss keesh_cell
xc6 t5 t6 e6 vbp vbn vdd vss keesh_cell
xc7 t6 t7 e7 vbp vbn vdd vss keesh_cell
xc8 t7 t8 e8 vbp vbn vdd vss keesh_cell
xc9 t8 t9 e9 vbp vbn vdd vss keesh_cell
xc10 t9 t10 e10 vbp vbn vdd vss keesh_cell
xc11 t10 t11 e11 vbp vbn vdd vss keesh_cell
xc12 t11 t12 e12 vbp vbn vdd vss keesh_cell
xc13 t12 t13 e13 vbp vbn vdd vss keesh_cell
xc14 t13 t14 e14 vbp vbn vdd vss keesh_cell
xc15 t14 t15 e15 vbp vbn vdd vss keesh_cell
xc16 t15 t16 e16 vbp vbn vdd vss keesh_cell

* Add the tap routes, about 20 um each
cw_in in vss 3f ; input route to the first cell and tap 0
cw_t1 t1 vss 3f
cw_t2 t2 vss 3f
cw_t3 t3 vss 3f
cw_t4 t4 vss 3f
cw_t5 t5 vss 3f
cw_t6 t6 vss 3f
cw_t7 t7 vss 3f
cw_t8 t8 vss 3f
cw_t9 t9 vss 3f
cw_t10 t10 vss 3f
cw_t11 t11 vss 3f
cw_t12 t12 vss 3f
cw_t13 t13 vss 3f
cw_t14 t14 vss 3f
cw_t15 t15 vss 3f
cw_t16 t16 vss 1f

* Select the tap
xmux in t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 dtc_in sense vdd vss keesh_tapmux

* Retime the code
* The first rank takes the selects and the fine bits together, just after the selected tap
* rises, and starts only if stable was high when sense rose, so both always come from one
* register state. The second rank copies the fine bits after each pulse, once the fine stage's
* ramp has tripped, and holds them from the next rise of sense. While preset is high both ranks
* stay open, so the bank follows the code register.
xbck sense preset stable bck bckd vdd vss keesh_bankck
cw_bck bck vss 25f ; 160 um along the first rank
cw_bckd bckd vss 10f ; the second rank
xr0 sd0 bck s0 vdd vss keesh_rtff
xr1 sd1 bck s1 vdd vss keesh_rtff
xr2 sd2 bck s2 vdd vss keesh_rtff
xr3 sd3 bck s3 vdd vss keesh_rtff
xr4 sd4 bck s4 vdd vss keesh_rtff
xr5 sd5 bck s5 vdd vss keesh_rtff
xr6 sd6 bck s6 vdd vss keesh_rtff
xr7 sd7 bck s7 vdd vss keesh_rtff
xr8 sd8 bck s8 vdd vss keesh_rtff
xr9 sd9 bck s9 vdd vss keesh_rtff
xr10 sd10 bck s10 vdd vss keesh_rtff
xr11 sd11 bck s11 vdd vss keesh_rtff
xr12 sd12 bck s12 vdd vss keesh_rtff
xr13 sd13 bck s13 vdd vss keesh_rtff
xr14 sd14 bck s14 vdd vss keesh_rtff
xr15 sd15 bck s15 vdd vss keesh_rtff
xr16 fd0 bck f0 vdd vss keesh_rtff
xr17 fd1 bck f1 vdd vss keesh_rtff
xr18 fd2 bck f2 vdd vss keesh_rtff
xr19 fd3 bck f3 vdd vss keesh_rtff
xr20 fd4 bck f4 vdd vss keesh_rtff
xr21 f0 bckd d0 vdd vss keesh_rtff
xr22 f1 bckd d1 vdd vss keesh_rtff
xr23 f2 bckd d2 vdd vss keesh_rtff
xr24 f3 bckd d3 vdd vss keesh_rtff
xr25 f4 bckd d4 vdd vss keesh_rtff

* Add the select routes, about 20 um each
cw_s0 s0 vss 3f
cw_s1 s1 vss 3f
cw_s2 s2 vss 3f
cw_s3 s3 vss 3f
cw_s4 s4 vss 3f
cw_s5 s5 vss 3f
cw_s6 s6 vss 3f
cw_s7 s7 vss 3f
cw_s8 s8 vss 3f
cw_s9 s9 vss 3f
cw_s10 s10 vss 3f
cw_s11 s11 vss 3f
cw_s12 s12 vss 3f
cw_s13 s13 vss 3f
cw_s14 s14 vss 3f
cw_s15 s15 vss 3f
.ends keesh_coarse

* Segment: the coarse part and the fine stage
.subckt keesh_segment in out sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 fd0 fd1 fd2 fd3 fd4 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 preset stable vctrl vbp vbn vdd vss
xcoarse in dtc_in sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 fd0 fd1 fd2 fd3 fd4 d0 d1 d2 d3 d4 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 preset stable vbp vbn vdd vss keesh_coarse
cw_dtc_in dtc_in vss 5f ; 30 um from the multiplexer to the fine stage
xdtc dtc_in out d0 d1 d2 d3 d4 vctrl vdd vss keesh_dtc
cw_d0 d0 vss 3f ; fine bits, about 20 um each
cw_d1 d1 vss 3f
cw_d2 d2 vss 3f
cw_d3 d3 vss 3f
cw_d4 d4 vss 3f
.ends keesh_segment
