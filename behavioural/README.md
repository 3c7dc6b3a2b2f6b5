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

## Loop run

behavioural/loop_beh.sp closes the loop at 800 MHz. Segments A and B in series form the master and
segment S is the slave, all three on the code register's outputs. The detector samples refb on the
rising edge of mout, and its qb is early. The divider and the code register run from ref, and the
logic runs in d_cosim. Reference edges are 60 ps. With d0 = 145 ps and s = 58 ps, the lock code,
where 2 d(c) = 625 ps, is 92.41.

Reset is released at 1 ns. One write to address 6 on the third clk_div edge presets the code to 86,
six codes below lock, and the run lasts 200 ns (160 reference cycles). Run it from the project root:

```
make logic-loop
```

The deck prints the code and lock flag after every update, then the summary below. It writes the
code, lock, early, clk_div, load and vctrl_preset on a 50 ps grid to build/logic/loop_beh.txt. It
exits with status 1 when lock never rises or drops after rising.

The code climbs one code an update to 95 at update 9, three codes past lock, because a decision acts
three updates after the code that caused it. It then falls to 90 and turns up again at update 15.

| Result (behavioural run of loop_beh.sp, ngspice 45) | Value |
|---|---|
| Lock code | 92.41 |
| Preset code | 86 |
| First reversal | update 10, code 94 |
| Lock asserted | update 15 (178.9 ns), code 91 |
| Lock after it rose | held to the end of the run |
| Code over the last eight updates | 90 to 95, mean 92.25 |
| CPU time (ngspice analysis time, one thread) | 20 to 27 s over five runs on a shared machine |

These figures come from behavioural models and the logic alone. They say nothing about the
transistor loop.
