# Behavioural loop models

These subcircuits stand in for Keesh's analog blocks, so that the loop can be closed in ngspice
around the logic before the transistor blocks exist. They will also serve in the settling run of the
two-run loop bench, once their parameters are fitted to the block benches. They are models, not the
IP, so they use ideal sources, B-sources and XSPICE digital models freely. Every model switches at
half the supply.

| Subcircuit | Ports | Behaviour | Parameters |
|---|---|---|---|
| keesh_segment_beh | in out c0 to c8 vdd vss | delays both edges by d(c) = d0 + c/32 × s, where c is the code on c8 to c0 | d0 = 145p, s = 58p |
| keesh_bbpd_beh | d ck q qb vdd vss | q takes the level of d at the rising edge of ck, qb is its complement | vth, vhigh |
| keesh_div8_beh | ck clk_div load vdd vss | divides ck by 8. clk_div is high for four ck cycles, and load is high for the one ck cycle that starts four cycles after clk_div rises | vth, vhigh, delay = 50p |
| keesh_codereg_beh | ck load d0 to d8 q0 to q8 vdd vss | loads d onto q on the falling edge of ck while load is high | vth, vhigh |

The segment runs a 1 V/ns ramp from each input edge and switches its output when the ramp reaches
d(c) × 1 V/ns, so the delay is exact to a small fraction of a picosecond. Each ramp is held at zero
while the input is in the other state, so a pulse shorter than d(c) is lost. Keep d(c) under half the
clock period (code 264 or less at 800 MHz with the default parameters). The ramps have no DC
solution, so start the transient with `uic`.

The detector samples through adc_bridge, which places an edge at the first time point after the
crossing. Keep the maximum time step at 1 ps, because the master moves 3.6 ps a code.

The bridge and gate delays inside the models are 1 ps for adc_bridge and the d_lut gates, 10 ps
clock to output in the detector, 30 ps in the code register and 50 ps in the divider. The
dac_bridge outputs have 20 to 30 ps edges.

## Loop runs

behavioural/loop_core_beh.spice holds the loop at 800 MHz, and the two decks below include it.
Segments A and B in series form the master and segment S is the slave, all three on the code
register's outputs. The detector samples refb on the rising edge of mout, and its qb is early. The
divider and the code register run from ref, and the logic runs in d_cosim. Reference edges are
60 ps. With d0 = 145 ps and s = 58 ps, the lock code, where 2 d(c) = 625 ps, is 92.41. Reset is
released at 1 ns. Run the decks from the project root:

```
make logic-loop
make logic-start
```

behavioural/loop_beh.sp writes code low (address 10) on the third clk_div edge, which presets the
code to 86, six codes below lock, and starts tracking at once. It runs for 320 ns (256 reference
cycles), prints the code and lock flag after every update and writes the code, lock, early,
clk_div, load and vctrl_preset on a 50 ps grid to build/logic/loop_beh.txt. It exits with status 1
when lock never rises or drops after rising.

The code climbs one code an update to 95 at update 9, three codes past lock, because a decision acts
three updates after the code that caused it. It then falls to 90 and turns up at update 15, where
lock is asserted and the code goes to 92, the midpoint of 95 and 90. The tracking threshold of 5
then holds it at 92 and 93.

behavioural/loop_start_beh.sp starts from reset with no register write and the read port on the
status register, so the sequencer state can be watched. It runs for 1.1 us, prints the code and
state at each change and writes them with lock, early, clk_div, vctrl_preset and cal_fail to
build/logic/loop_start_beh.txt. It exits with status 1 unless vctrl_preset is released on edge 34,
tracking starts within two codes of the lock code, lock rises and holds, and cal_fail stays low.

| Result (behavioural runs, ngspice 45) | loop_beh.sp | loop_start_beh.sp |
|---|---|---|
| Lock code | 92.41 | 92.41 |
| vctrl_preset released | edge 3, at the code write | edge 34 |
| Search trials | | 0, 96, 32, 64, 80, 88, 92, 94, 93 |
| Tracking starts | edge 3, code 86 | edge 79, code 92 |
| First reversal | update 10, code 94 | edge 82, code 91 |
| Lock asserted | update 15 (178.9 ns), gear shift to 92 | edge 87 (868.8 ns), gear shift to 92 |
| Lock after it rose | held to the end of the run | held to the end of the run |
| Code after lock | 92 and 93 | 92 and 93 |
| CPU time (ngspice analysis time, one thread, two runs each) | 28 and 31 s | 94 and 114 s |

These figures come from behavioural models and the logic alone. They say nothing about the
transistor loop.
