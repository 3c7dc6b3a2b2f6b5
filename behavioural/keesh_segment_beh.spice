* Behavioural delay segment
.subckt keesh_segment_beh in out c0 c1 c2 c3 c4 c5 c6 c7 c8 vdd vss d0=145p s=58p

* Decode the code bits
bcode code vss v = (v(c0,vss) > v(vdd,vss)/2) + 2*(v(c1,vss) > v(vdd,vss)/2)
+ + 4*(v(c2,vss) > v(vdd,vss)/2) + 8*(v(c3,vss) > v(vdd,vss)/2)
+ + 16*(v(c4,vss) > v(vdd,vss)/2) + 32*(v(c5,vss) > v(vdd,vss)/2)
+ + 64*(v(c6,vss) > v(vdd,vss)/2) + 128*(v(c7,vss) > v(vdd,vss)/2)
+ + 256*(v(c8,vss) > v(vdd,vss)/2)

* Set the ramp threshold to d(c) at 1 V/ns
bthreshold threshold vss v = ({d0} + v(code,vss)/32*{s}) * 1e9

* Start a 1 V/ns ramp at each input edge
* Each ramp is held at zero while the input sits in the other state, so a pulse shorter than
* d(c) is lost. Keep d(c) under half the clock period.
bhigh high vss v = 0.5 * (1 + tanh((v(in,vss) - v(vdd,vss)/2) / 10m))
brise vss rise i = 1m * v(high,vss) - 0.1 * (1 - v(high,vss)) * v(rise,vss)
crise rise vss 1p
bfall vss fall i = 1m * (1 - v(high,vss)) - 0.1 * v(high,vss) * v(fall,vss)
cfall fall vss 1p

* Switch the output when the ramp crosses the threshold
bout out vss v = v(vdd,vss) * (v(high,vss) * 0.5 * (1 + tanh((v(rise,vss) - v(threshold,vss)) / 10m))
+ + (1 - v(high,vss)) * 0.5 * (1 - tanh((v(fall,vss) - v(threshold,vss)) / 10m)))

.ends keesh_segment_beh
