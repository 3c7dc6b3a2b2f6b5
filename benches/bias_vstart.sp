Keesh bias vstart bench
* keesh_bias comes up twice, from a 10 ns supply ramp (the model's start-up run) and from a 1 us
* ramp, loaded as in the core: the starving gates of 52 cells on vbp and vbn, and on vstart the
* sampled loop filter's reference input and the preset switches holding hold. Each start prints
* the time from the end of its ramp until vstart stays within 1 % of its final value, and the
* larger is judged against the logic's bias wait. A core stuck at zero current leaves vstart near
* ground, far under any gate level that turns a discharge device on, so a start that ends with
* vstart under 0.2 V prints the whole 600 ns window instead.

* One start, with its loads
.subckt bias_start vdd
xbias vbp vbn vstart vdd 0 keesh_bias
cw_vbp vbp 0 60f ; 400 um over the three lines
cw_vbn vbn 0 60f
cw_vstart vstart 0 20f ; 150 um to the regulation
xline0 0 quiet0 0 vbp vbn vdd 0 keesh_cell
xline1 0 quiet1 0 vbp vbn vdd 0 keesh_cell
xline2 0 quiet2 0 vbp vbn vdd 0 keesh_cell
xline3 0 quiet3 0 vbp vbn vdd 0 keesh_cell
xline4 0 quiet4 0 vbp vbn vdd 0 keesh_cell
xline5 0 quiet5 0 vbp vbn vdd 0 keesh_cell
xline6 0 quiet6 0 vbp vbn vdd 0 keesh_cell
xline7 0 quiet7 0 vbp vbn vdd 0 keesh_cell
xline8 0 quiet8 0 vbp vbn vdd 0 keesh_cell
xline9 0 quiet9 0 vbp vbn vdd 0 keesh_cell
xline10 0 quiet10 0 vbp vbn vdd 0 keesh_cell
xline11 0 quiet11 0 vbp vbn vdd 0 keesh_cell
xline12 0 quiet12 0 vbp vbn vdd 0 keesh_cell
xline13 0 quiet13 0 vbp vbn vdd 0 keesh_cell
xline14 0 quiet14 0 vbp vbn vdd 0 keesh_cell
xline15 0 quiet15 0 vbp vbn vdd 0 keesh_cell
xline16 0 quiet16 0 vbp vbn vdd 0 keesh_cell
xline17 0 quiet17 0 vbp vbn vdd 0 keesh_cell
xline18 0 quiet18 0 vbp vbn vdd 0 keesh_cell
xline19 0 quiet19 0 vbp vbn vdd 0 keesh_cell
xline20 0 quiet20 0 vbp vbn vdd 0 keesh_cell
xline21 0 quiet21 0 vbp vbn vdd 0 keesh_cell
xline22 0 quiet22 0 vbp vbn vdd 0 keesh_cell
xline23 0 quiet23 0 vbp vbn vdd 0 keesh_cell
xline24 0 quiet24 0 vbp vbn vdd 0 keesh_cell
xline25 0 quiet25 0 vbp vbn vdd 0 keesh_cell
xline26 0 quiet26 0 vbp vbn vdd 0 keesh_cell
xline27 0 quiet27 0 vbp vbn vdd 0 keesh_cell
xline28 0 quiet28 0 vbp vbn vdd 0 keesh_cell
xline29 0 quiet29 0 vbp vbn vdd 0 keesh_cell
xline30 0 quiet30 0 vbp vbn vdd 0 keesh_cell
xline31 0 quiet31 0 vbp vbn vdd 0 keesh_cell
xline32 0 quiet32 0 vbp vbn vdd 0 keesh_cell
xline33 0 quiet33 0 vbp vbn vdd 0 keesh_cell
xline34 0 quiet34 0 vbp vbn vdd 0 keesh_cell
xline35 0 quiet35 0 vbp vbn vdd 0 keesh_cell
xline36 0 quiet36 0 vbp vbn vdd 0 keesh_cell
xline37 0 quiet37 0 vbp vbn vdd 0 keesh_cell
xline38 0 quiet38 0 vbp vbn vdd 0 keesh_cell
xline39 0 quiet39 0 vbp vbn vdd 0 keesh_cell
xline40 0 quiet40 0 vbp vbn vdd 0 keesh_cell
xline41 0 quiet41 0 vbp vbn vdd 0 keesh_cell
xline42 0 quiet42 0 vbp vbn vdd 0 keesh_cell
xline43 0 quiet43 0 vbp vbn vdd 0 keesh_cell
xline44 0 quiet44 0 vbp vbn vdd 0 keesh_cell
xline45 0 quiet45 0 vbp vbn vdd 0 keesh_cell
xline46 0 quiet46 0 vbp vbn vdd 0 keesh_cell
xline47 0 quiet47 0 vbp vbn vdd 0 keesh_cell
xline48 0 quiet48 0 vbp vbn vdd 0 keesh_cell
xline49 0 quiet49 0 vbp vbn vdd 0 keesh_cell
xline50 0 quiet50 0 vbp vbn vdd 0 keesh_cell
xline51 0 quiet51 0 vbp vbn vdd 0 keesh_cell
xpre vdd vstart hold hold vdd 0 keesh_frpreset
xslf in hold vctrl 0 vstart basef vbn vdd 0 keesh_slf
cw_vctrl vctrl 0 60f ; 400 um to five DTCs
rdtc vctrl dtc 600
cdtc dtc 0 4p
.ends bias_start

* Supply ramps, the logic's preset asserted as each comes up
vfast vdd_fast 0 pwl(0 0 10n {vdd})
vslow vdd_slow 0 pwl(0 0 1u {vdd})
xfast vdd_fast bias_start
xslow vdd_slow bias_start

.option method=trap
.tran 1n 1.6u

.control
run
echo "run done"

* Read the final levels
meas tran vstart_fast_v find v(xfast.vstart) at=1.6u
meas tran vstart_slow_v find v(xslow.vstart) at=1.6u
meas tran vbn_fast_v find v(xfast.vbn) at=1.6u
meas tran vctrl_fast_v find v(xfast.vctrl) at=1.6u

* Find when each start last enters the 1 % band
let dev_fast = abs(v(xfast.vstart) / vstart_fast_v - 1)
let dev_slow = abs(v(xslow.vstart) / vstart_slow_v - 1)
let dev_vctrl = abs(v(xfast.vctrl) / vctrl_fast_v - 1)
meas tran in_fast when dev_fast=0.01 cross=last
meas tran in_slow when dev_slow=0.01 cross=last
meas tran in_vctrl when dev_vctrl=0.01 cross=last
let settle_fast = (in_fast - 10n) * 1e9
let settle_slow = (in_slow - 1u) * 1e9
let settle_vctrl = (in_vctrl - 10n) * 1e9

* Count a start that settled before its ramp ended as none, and a stuck one as the whole window
if settle_fast < 0
  let settle_fast = 0
end
if settle_slow < 0
  let settle_slow = 0
end
if vstart_fast_v < 0.2
  echo "the bias of the 10 ns ramp did not start"
  let settle_fast = 600
end
if vstart_slow_v < 0.2
  echo "the bias of the 1 us ramp did not start"
  let settle_slow = 600
end
echo "vstart_settle_fast_ns = $&settle_fast"
echo "vstart_settle_slow_ns = $&settle_slow"
echo "vctrl_settle_fast_ns = $&settle_vctrl"

* Print the later start
let worst = settle_fast
if settle_slow > worst
  let worst = settle_slow
end
echo "vstart_settle_ns = $&worst"
quit
.endc
.end
