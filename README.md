# Keesh

Keesh is a quarter-cycle deskew delay-locked loop for the forwarded clock of a die-to-die link, at
transistor level on SKY130. It delays the forwarded clock by a quarter of its period, so the lane's
samplers are clocked in the middle of each half-period data eye, from 400 to 800 MHz at 1.8 V ±5 %
and -40 to 125 °C.

Two identical delay segments in series form the master, which a bang-bang detector locks to half a
period. A third segment at the same code, the slave, gives the quarter period (ck90). Each segment
is a coarse line of 16 current-starved cells with a one-hot tap multiplexer, followed by a fine
stage: a constant-slope capacitor-DAC delay whose full scale a replica loop regulates to one coarse
cell. The loop logic is SystemVerilog, clocked at the reference divided by 8.

```
 ck_p ─┐      ref  ┌───────────┐  a  ┌───────────┐ mout ┌──────┐
       ├─[ rx ]─┬──┤ segment A ├─────┤ segment B ├──────┤ obuf ├──► mck ─┐
 ck_n ─┘   │    │  └───────────┘     └───────────┘      └──────┘         │  ┌──────┐
           │    │  ┌───────────┐  s  ┌──────┐                            ├──┤ bbpd ├── qb = early ──┐
           │    ├──┤ segment S ├─────┤ obuf ├── ck90 ──► sampler load    │  └──────┘               │
           │    │  └───────────┘     └──────┘                            │                         │
           │    └──[ ibuf ]──► div8, code register, fine regulation      │                         │
           │                                            ┌──────┐         │                         │
           └── refb (and two dummy ibuf inputs) ────────┤ obuf ├──► dd ──┘                         │
                                                        └──────┘                                   │
  div8 ── clk_div, load ──► [ logic ] ◄────────────────────────────────────────────────────────────┘
                               │ code[8:0] ──► code register ──► segments A, B, S
  [ bias ] ── vbp, vbn, vstart ──► every coarse cell, the fine regulation
  [ fine regulation ] ── vctrl ──► every DTC

  Each segment: 16 × keesh_cell (taps t0..t15) ─► keesh_tapmux ─► keesh_dtc, with a retiming bank
```

## Results

Every figure below is from the schematic (transistors with junction areas and estimated wire
capacitors). No block is drawn yet, so no figure is from an extracted layout, and the model is not
built yet. The figures come from the CI run of `signoff run signoff/keesh.toml` on commit 8beb238
(2026-12-20), whose report is build/signoff/keesh/report.json. Where a row runs at several corners
and temperatures, the worst figure is given with its place, and the spread of the others after it.

| Row | Limit | Figure | Where | Source | Status |
|---|---|---|---|---|---|
| segment_delay_min | at most 280 ps | 356.4 ps (tt 283.9 to 290.8, ff 241.8 to 263.5) | ss, -40 °C | schematic | missed |
| segment_delay_max | at least 700 ps | 1316.3 ps (up to 2145.3 at ss) | ff, 27 °C | schematic | met |
| fine_full_scale_error | ±10 % | +183.6 % (tt +15.7 to +18.1, ff -3.3 to +5.2) | ss, -40 °C | schematic | missed |
| lock_typical | lock held | 1 | tt, 800 MHz | schematic | met |
| power | at most 10 mW | 14.47 mW | tt, 800 MHz | schematic | missed |
| lock_every_corner | lock held | 1 at tt 800 MHz, no figure elsewhere | every corner, 400 and 800 MHz | schematic | missed |
| model_agreement | at most 20 % | none, the model is not built | | | not built |
| static_phase_error | ±20 ps | none, the lockpoint bench is not built | | | not built |
| fine_dnl | at most 0.5 LSB | none, the DTC layout and bench are not built | | | not built |
| supply_jitter | at most 15 ps | none, the bench is not built | | | not built |
| random_jitter | at most 4 ps | none, the estimate is not built | | | not built |
| lock_time | at most 2 us | none, the model is not built | | | not built |
| logic_bench_failures, logic_bench_cases, logic_reset_unknown | 0, at least 6, 0 | none, the logic bench around the model is not built | | | not built |
| flow_route_violations, flow_setup_slack, flow_hold_slack | 0, at least 0, at least 0 | none, the flow script is not built | | | not built |

The same run's loop bench at tt, 800 MHz, started from code 16 with the master at half a period
predicted at code 21.6, stepped up first (first_step = 1), raised lock at update 16 (120 ns after
the preset) and held it to the end of the 160 reference cycles, with a final mean code of 15.25
(final_code_error = -6.3 codes against the prediction). The lock transient is in
doc/img/lock_transient_tt.png (made by `make plot` from that run's record). Its segment bench at tt,
27 °C printed a duty cycle of 61.7 % at fine code 0 and 56.0 % at fine code 31, a smallest carry
step of -18.7 ps and no pulse shorter than a quarter period.

Every row that is not met, and every part of the specification not built yet, is listed with its
reason in signoff/pending, which CI prints.

## Getting started

You need the tools of this machine on PATH (ngspice 45, Verilator, Icarus Verilog, GNU make, g++,
Python 3.11) and `signoff`, the sign-off command. signoff is a tool this project needs: it runs the
benches at the corners and holds each figure to the specification. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

Run the loop at the typical corner, 800 MHz (builds the logic and installs the Python packages first):

```
make loop
```

Pass the project's tests (the measurement scripts' unit tests and the logic's Icarus testbench):

```
make test
```

`make segment` runs the segment bench at tt, `make signoff` runs every check, and `make plot` draws
the lock transient from the last loop run. CI runs `bash .ci/run`, which builds everything, runs
`make test` and then `signoff run` on every configuration in signoff/.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf blocks, one SPICE subcircuit a file |
| netlist/ | the segment, the fine regulation and the core |
| rtl/ | loop logic and its d_cosim wrapper (rtl/README.md) |
| benches/ | ngspice benches and their measurement scripts |
| behavioural/ | behavioural blocks for closing the loop without transistors |
| signoff/ | sign-off configuration, the specification's limits and the pending list |
| tests/ | unit tests of the measurement scripts and the logic testbench |
| doc/ | design review table, failure notes, plots |

## Run time

The whole core in the loop bench has 1,811 MOSFETs, 174 MIM capacitors and 7 resistors. On this
machine (Intel Xeon at 2.0 GHz, one ngspice thread a run) the tt loop bench took 2,860 s of CPU in
the CI run: 742 s to characterise the master over its first two taps and 2,118 s for 160 reference
cycles of the core. The segment bench takes about 14 minutes a corner. The CI run of commit 8beb238
took 4,428 s of wall time on 8 cores, most of it the loop bench at tt and ff. The tt loop took 55
minutes of wall time beside the other runs and the ff loop did not end within the bench's limit,
then 60 minutes, so the limit is now 90 minutes.
