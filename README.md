# Keesh

Keesh is a quarter-cycle deskew delay-locked loop for the forwarded clock of a die-to-die link, at
transistor level on SKY130. It delays the forwarded clock by a quarter of its period, so the lane's
samplers are clocked in the middle of each half-period data eye, from 400 to 800 MHz at 1.8 V ±5 %
and -40 to 125 °C.

Two identical delay segments in series form the master, which a bang-bang detector locks to half a
period. A third segment at the same code, the slave, gives the quarter period (ck90). Each segment
is a coarse line of 16 current-starved cells with a one-hot tap multiplexer, followed by a fine
stage: a self-timed, constant-slope capacitor-DAC delay whose full scale a replica loop regulates to
one coarse cell. The loop logic is SystemVerilog, clocked at the reference divided by 8.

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

The clock inputs ck_p and ck_n are complementary full-swing CMOS clocks, 0 V to vdd, such as a pad
receiver's outputs. The receiver keesh_rx is a pair of CMOS inverters with a cross-coupled pair, so
it does not receive a low-swing clock: a pad's low-swing differential clock needs its own receiver
ahead of Keesh. The benches drive ck_p and ck_n full swing, 0 V to vdd.

## Results

Every figure below comes from the CI run of `signoff run signoff/keesh.toml` on commit 03f1ae4
(2026-12-22, a clean clone, 8 cores), whose report is build/signoff/keesh/report.json, and was
generated from it by scripts/results_table.py. "Schematic" means transistors with junction areas
and estimated wire capacitors. No block is drawn yet, so no figure is from an extracted layout.
The loop rows combine the model's settling run from reset with a whole-core run on transistors
(the two-run form), and lock_time comes from the model alone, with block figures measured on the
schematic at the same corner. Where a row runs at several corners and temperatures, the worst
figure is given with its place, and the spread of the others after it. The run ended SIGNOFF FAIL,
because lock_time, power and line_step_spread had failed without a row in signoff/pending; they
are listed there now, with their causes.

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| segment_delay_min | at most 280 ps | 212.7724 ps (at most 280) at ss temp=125; 9 values from 157.47 to 212.77 | schematic | met |
| segment_delay_max | at least 700 ps | 976.7407 ps (at least 700) at ff temp=-40; 9 values from 976.74 to 1575.7 | schematic | met |
| static_phase_error | -20 to 20 ps | there is no [[bench]] named lockpoint yet | not built | missed (pending) |
| fine_full_scale_error | -10 to 10 % | 6.0731 % (at least -10, at most 10) at tt temp=27; 9 values from 1.4676 to 6.0731 | schematic | met |
| fine_dnl | at most 0.5 LSB | there is no [[bench]] named dtc yet | not built | missed (pending) |
| supply_jitter | at most 15 ps | there is no [[bench]] named psij yet | not built | missed (pending) |
| random_jitter | at most 4 ps | there is no [[bench]] named rj yet | not built | missed (pending) |
| lock_time | at most 2 us | 1 of 3 runs gave no value: at ff fref=400000000.0, the command of bench model exited with 1: keesh_bench: /work/keesh-ci/build/signoff/keesh/spec/model/ff_fref_400000000.0/lockpoint/run.dat: early is not monotonic over the codes ([(91, 1), (92, 1), (93, 1), (94, 0), (95, 0), (96, 1), (97, 1), (98, 0), (99, 0), (100, 0), (101, 0)]); see build/signoff/keesh/spec/model/ff_fref_400000000.0/command.log | model from schematic blocks | no figure |
| power | at most 10 mW | 10.206 mW (at most 10) at tt fref=800000000.0 | model and schematic | missed |
| lock_typical | at least 1 | 1 (at least 1) at tt fref=800000000.0 | model and schematic | met |
| lock_every_corner | at least 1 | 4 of 6 runs gave no value: at tt fref=400000000.0, the command of bench loop exited with 1: keesh_bench: the whole-core run at 400 MHz would simulate at least 150 ns (a step and a step back to the first reversal, plus 4 updates), over the bench's 120 ns limit; see build/signoff/keesh/spec/loop/tt_fref_400000000.0/command.log | model and schematic | no figure (pending) |
| model_agreement | at most 20 % | 1 of 3 runs gave no value: at ff fref=800000000.0, the command of bench loop exited with 1: keesh_bench: /work/keesh-ci/build/signoff/keesh/spec/loop/ff_fref_800000000.0/lockpoint/run.dat: early is not monotonic over the codes ([(91, 1), (92, 1), (93, 1), (94, 0), (95, 0), (96, 1), (97, 1), (98, 0), (99, 0), (100, 0), (101, 0)]); see build/signoff/keesh/spec/loop/ff_fref_800000000.0/command.log | model and schematic | no figure (pending) |
| logic_bench_failures | at most 0 | 0 (at most 0) at tt | logic and model | met |
| logic_bench_cases | at least 6 | 35 (at least 6) at tt | logic and model | met |
| logic_reset_unknown | at most 0 | 0 (at most 0) at tt | logic and model | met |
| flow_route_violations | at most 0 | there is no [[bench]] named flow yet | not built | missed (pending) |
| flow_setup_slack | at least 0 ns | there is no [[bench]] named flow yet | not built | missed (pending) |
| flow_hold_slack | at least 0 ns | there is no [[bench]] named flow yet | not built | missed (pending) |
| segment_short_pulses | at most 0 | 1 (at most 0) at ff temp=-40; 9 values from 0 to 1, 2 outside | schematic | missed (pending) |
| rising_delay_against_duty | at most 1 ps | 1.6604 ps (at most 1) at ss temp=-40; 9 values from 0.5853 to 1.6604, 3 outside | schematic | missed (pending) |
| stride_span | at most 625 ps | 516.2043 ps (at most 625) at ss temp=125; 3 values from 505.13 to 516.2 | schematic | met |
| coarse_step_spread | at most 2 % | 5.7596 % (at most 2) at ss; 3 values from 2.4699 to 5.7596, 3 outside | schematic | missed (pending) |
| carry_step_up_least | 0 to 2 LSB | -0.8645 LSB (at least 0, at most 2) at tt; 3 values from -0.8645 to 0.2391, 2 outside | schematic | missed (pending) |
| carry_step_up_greatest | 0 to 2 LSB | 2.8997 LSB (at least 0, at most 2) at ff; 3 values from 1.6082 to 2.8997, 1 outside | schematic | missed (pending) |
| carry_step_down_least | 0 to 2 LSB | -1.5839 LSB (at least 0, at most 2) at ss; 3 values from -1.5839 to 0.6823, 2 outside | schematic | missed (pending) |
| carry_step_down_greatest | 0 to 2 LSB | 2.9811 LSB (at least 0, at most 2) at ff; 3 values from 1.6745 to 2.9811, 1 outside | schematic | missed (pending) |
| carry_wrong_codes | at most 0 | 0 (at most 0) at tt; 3 values from 0 to 0 | schematic | met |
| carry_first_edge | at most 0.2 LSB | 1.3289 LSB (at most 0.2) at ss; 3 values from 0.864 to 1.3289, 3 outside | schematic | missed (pending) |
| carry_short_pulses | at most 0 | 1 (at most 0) at ss; 3 values from 0 to 1, 1 outside | schematic | missed (pending) |
| first_step_upward | at least 1 | 4 of 6 runs gave no value: at tt fref=400000000.0, the command of bench loop exited with 1: keesh_bench: the whole-core run at 400 MHz would simulate at least 150 ns (a step and a step back to the first reversal, plus 4 updates), over the bench's 120 ns limit; see build/signoff/keesh/spec/loop/tt_fref_400000000.0/command.log | model and schematic | no figure (pending) |
| pump_balance_error | at most 3 % | 3.22235 % (at most 3) at tt | schematic | missed (pending) |
| filter_share_residual | at most 10 % | 0.184014 % (at most 10) at tt | schematic | met |
| pulse_gate_rate_shift | at most 0.5 ps | 0.1497 ps (at most 0.5) at tt | schematic | met |
| vstart_settle | at most 320 ns | 59.0602 ns (at most 320) at tt | schematic | met |
| code0_path_total | at most 250 ps | 179.403 ps (at most 250) at tt | schematic | met |
| code0_path_fine | at most 115 ps | 98.979 ps (at most 115) at tt | schematic | met |
| fine_dnl_nominal | at most 0.3 LSB | 0.164361 LSB (at most 0.3) at tt | schematic | met |
| fine_duty_shift | at most 1 ps | 0.3978 ps (at most 1) at tt | schematic | met |
| fine_history_shift | at most 1 ps | 0.67135 ps (at most 1) at tt | schematic | met |
| fine_range_long | at least 80 ps | 133.966 ps (at least 80) at tt | schematic | met |
| fine_range_short | at most 41 ps | 24.0591 ps (at most 41) at tt | schematic | met |
| finereg_ratio | at most 3 % | 2.183 % (at most 3) at tt | schematic | met |
| finereg_replica_copy | at most 1 % | 0.293046 % (at most 1) at tt | schematic | met |
| finereg_low_recovery | at least 0.6 V | 0.7318 V (at least 0.6) at tt | schematic | met |
| tapmux_tap_spread | at most 1.3e-12 s | 6.48524e-14 s (at most 1.3e-12) at tt | schematic | met |
| ibuf_load_mismatch | at most 1e-12 s | 3.01333e-14 s (at most 1e-12) at tt | schematic | met |
| cell_step | 42 to 82 ps | 65.0263 ps (at least 42, at most 82) at tt | schematic | met |
| bankck_pulse_spare | at least 0 ps | 162.938 ps (at least 0) at tt | schematic | met |
| bankck_ranks_apart | at least 0 ps | 53.5448 ps (at least 0) at tt | schematic | met |
| dec_decode_errors | at most 0 | 0 (at most 0) at tt | schematic | met |
| line_step_spread | at most 2 % | 200.733 % (at most 2) at tt | schematic | missed |

Notes on the rows:

- fine_full_scale_error: the segment bench holds each code for three reference cycles and reads
  fs_error_pct from its second or third edge, within three cycles of each code change. The figure
  therefore includes the fine stage's first-edge history (see carry_first_edge in signoff/pending)
  and reads several points above the steady full scale.
- segment_delay_min is met at all nine points: 210.0 to 212.8 ps at ss (multiplexer 106.6 to
  111.5 ps, fine stage 102.9 to 104.3 ps), 178.6 to 184.2 ps at tt and 157.5 to 167.9 ps at ff.
- lock_time and model_agreement at ff: the lock-point run read early at codes 91 to 93 and 96
  to 97 and late at 94 and 95, because the master's first edge after each code change runs up to
  5 ps long (failure note "Whole core turning two updates after the model").
- lock_every_corner and first_step_upward: lock_held 1 and first step +1 at tt and ss, 800 MHz.
  At 400 MHz the loop bench refuses the run before any block run, since even the shortest
  whole-core run would simulate 150 ns, over its 120 ns limit.
- model_agreement: 28.6 % at tt and 66.7 % at ss; the whole core turned after 8 and 4 updates,
  the model after 6.
- power: 10.21 mW at tt over the whole-core run, 9.60 mW at ss.
- line_step_spread: the line bench timed two edges at the wrong tap, because the bank now takes
  some codes one edge later than the deck assumes. On the bank before it the deck read 1.23 %.
- logic_bench_failures: 0 of 35 on the figures files measured on commit 7dfb171
  (model/README.md).

Every row that is not met, and every part of the specification not built yet, is listed with its
reason in signoff/pending, which CI prints.

## Run time

The CPU of each bench in the CI run of commit 03f1ae4 (one ngspice thread a run, 8 runs at once):

| Bench | Runs | CPU a run | Notes |
|---|---|---|---|
| segment (regulation over 24 updates and one segment) | 9 | 420 to 544 s | |
| carry (one segment over every carry) | 3 | 408 to 496 s | regulation taken from the segment bench's run |
| model (startup, detector and lock-point runs, then the model) | 3 | 282 to 331 s | ff stopped at the lock-point run |
| loop at 800 MHz (whole core) | 3 | 649 s (ss), 698 s (tt) | ff stopped at the lock-point run |
| loop at 400 MHz | 3 | under 1 s | refused before any block run |
| leaf decks | 17 | 1.5 to 167 s | line, finereg, finereg_low and cp over a minute |

The benches of a corner share their regulation, segment and lock-point runs
(benches/block_cache.py), so whichever bench of a corner comes first pays for them; the table
gives each bench's own printed CPU. The signoff run took 147 minutes of CPU (user) and the whole
CI run 26.8 minutes of wall time. No run took over 20 minutes of CPU. The leaf decks' CPU was
measured one at a time at tt with `signoff sim` on this machine with other runs sharing it: cell
4 s, tapmux 8 s, ibuf 3 s, dtc_path 4 s, dtc_dnl 23 s, dtc_history 26 s, dtc_range 14 s, line 77
to 102 s, bankck 4 s, dec 7 s, finereg 97 s, finereg_low 167 s, finereg_copy 13 s, cp 61 s, slf
17 s, frpulse 1.5 s and bias_vstart 15 s.

## Recorded runs

These runs are too long for CI and were run once with `make`.

`make loop-acquire` (whole-core acquisition on transistors, schematic, tt, 800 MHz) was run on
commit 74ea986, before the present bank, code path and fine regulation were merged, so its core
had 2,211 MOSFETs against 2,682 now. It started six codes below the flip of early (code 30 against
a lock point of 35.5), stepped up first, reversed at update 10 (90 ns) and raised lock at update
16. Lock then held for the 18 updates to the end of the run with the code at 35 and 36 (tail span
1 code, drift 0.11 code between the tail's halves), a mean code 0.25 below the lock point, a
divider count of 8 at every update and 8.81 mW from the supply. The run took 3,491 s of CPU: 712 s
of block runs and 2,779 s for 340 ns of the whole core (8.2 s of CPU a simulated nanosecond).
doc/img/lock_transient_tt.png shows its code and lock flag.

![Lock transient](doc/img/lock_transient_tt.png)

`make carry-sweep` (the carry bench at 400 and 556 MHz at every corner, schematic) was run on
commit b7e5010; its runs at 400 MHz at tt and ff did not finish within the carry bench's 25-minute
limit, so the target now has its own bench entry with 60 minutes, and those two were run again on
commit f120475 (the netlists are the same as at b7e5010). Every carry up and down was read at
every clock and corner, with no edge of a wrong code and no pulse under a quarter period. The carry
steps up were below the 800 MHz rows' 0 to 2 LSB at the lower clocks, so the fine full scale runs
long there against the coarse step:

| Clock | Corner | Commit | Steps up (LSB) | Steps down (LSB) | CPU |
|---|---|---|---|---|---|
| 556 MHz | tt | b7e5010 | -1.75 to -0.02 | -0.21 to 0.53 | 1,114 s |
| 556 MHz | ss | b7e5010 | -1.90 to -0.07 | -1.58 to -0.42 | 1,061 s |
| 556 MHz | ff | b7e5010 | -1.21 to 0.32 | 0.19 to 1.14 | 1,205 s |
| 400 MHz | tt | f120475 | -2.07 to -0.72 | 0.41 to 1.43 | 1,111 s |
| 400 MHz | ss | b7e5010 | -2.33 to -0.64 | -0.30 to 0.20 | 1,403 s |
| 400 MHz | ff | f120475 | -0.90 to 0.34 | 1.14 to 2.29 | 1,152 s |

`make power-shares` (each block's share of the core's power, schematic, tt, 800 MHz) was run on
commit 8a0698c. It repeats the loop bench's whole-core run from code 32, three codes below the
lock point, on a copy of the core in which a 0 V source measures the supply current of every
instance. The copy is generated from the core's netlist by the bench at run time. Each share is
the mean power from the first tracking update to the end of the run (9.5 to 99.2 ns), the window
of the loop bench's power_mw. The main supply delivered 9.1535 mW, the same as the loop bench's
power_mw in the CI run of commit 3ff1a9a, and the code took the same value at every update. The
shares add up to the same 9.1535 mW. The run took 2,129 s of CPU: 941 s of block runs and 1,189 s
for 100 ns of the whole core (896 s for the same core run without the sources in CI).

| Block | mW | % of total |
|---|---|---|
| receiver (rx and its three ibufs) | 0.893 | 9.8 |
| segment A | 1.670 | 18.2 |
| segment B | 1.643 | 18.0 |
| segment S | 1.672 | 18.3 |
| output buffers and sampler load | 1.220 | 13.3 |
| detector | 0.065 | 0.7 |
| divider | 0.066 | 0.7 |
| code path | 0.136 | 1.5 |
| bias | 0.206 | 2.3 |
| preset inverters | 0.000 | 0.0 |
| fine regulation | 1.583 | 17.3 |
| total from the main supply | 9.154 | 100 |

The ck90 buffer takes 0.672 mW of the buffers' share, because it drives the sampler load. The
preset is held low through the run, so its inverters only leak.

Note that the copy's operating point needs gmin stepping and puts the bank clocks of segments A
and B in other states than the core's (A's near mid-rail). In two runs of the bench's core deck cut
to 10 ns, with and without the sources (schematic, tt, 800 MHz), the supply power agreed within
0.1 % from 2 ns on, long before the window opens. A third such run, of the earlier form with a
supply port for each block fed at the top level, also ran to 10 ns, so the stop at the first time
step once seen with that form was not reproduced on this core.

`make loop-400` (the loop bench at 400 MHz with room for its whole-core run, schematic) was run on
commit 6d6a737 at every corner. The blocks are measured at 800 MHz, so the model's lock code from
that table was 9 codes above the flip of early at tt and 7 at ff; the first lock-point run at
400 MHz found no flip there, and a second one, centred where a line through the master's delays
reaches the threshold, found it. The model's master offset is then set at that flip, the model
settles from reset again, and both runs start three codes below the flip:

| Corner | Flip of early | Start | lock_held | First step | First reversal, model / core | agreement_pct | code_error | power_mw | Core CPU | Bench CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 177 / 178 | 175 | 1 | +1 | 100 / 100 ns | 0 | 0.7 | 5.47 | 993 s | 2,851 s |
| ss | 112 / 113 | 110 | 1 | +1 | 100 / 100 ns | 0 | -0.1 | 4.96 | 1,200 s | 2,324 s |
| ff | 263 / 264 | 261 | 1 | +1 | 100 / 100 ns | 0 | -0.1 | 6.29 | 1,063 s | 3,250 s |

In this table lock_held combines the model's settling run from reset with the whole-core run's
divider count and first step; the first step, code_error, power_mw and the core's first reversal
come from the whole-core run, and the model's first reversal from the model's run from the same
start code.

Each whole-core run simulated 210 ns (ten updates after the first tracking update), climbed one
code an update to 180, 115 and 266, turned after six updates as the model did, and then stayed
about the flip: its mean code from the reversal on was 178.2, 112.4 and 263.4 against flips at
177.5, 112.5 and 263.5 (code_error). The divider counted 8 at every update. Each bench took 39 to
54 minutes of CPU: 600 to 840 s of block runs at 800 MHz (the 800 MHz lock-point run among them),
523 s (ss) and 1,139 to 1,346 s (tt, ff) of lock-point runs at 400 MHz, and the core run. The core
run alone takes 17 to 20 minutes, so with its lock-point run each corner is over a CI run's 20
minutes, and CI makes no 400 MHz whole-core run (signoff/pending).

Earlier runs of the target, on commits f460b0d (ss) and c83d513 (tt), stepped down twice on their
first decisions, which read early before the detector had run (failure note "First decisions taken
before the detector had run"); commit b637cf0 starts the boot edges 2.4 reference periods in.

## Getting started

You need the tools of this machine on PATH (ngspice 45, Verilator, Icarus Verilog, GNU make, g++,
Python 3.11) and `signoff`, the sign-off command. signoff is a tool this project needs: it runs the
benches at the corners and holds each figure to the specification. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending,
which lists every row not met and every part not built yet, with its reason.

Pass the project's tests (the measurement scripts' unit tests, the model's tests and the logic's
Icarus testbench):

```
make test
```

Run one bench at one corner while you work, for example the segment bench at ss, -40 °C:

```
signoff sim signoff/keesh.toml segment --corner ss --at temp=-40
```

| Target | What it runs |
|---|---|
| `make loop` | the loop bench at tt, 800 MHz (block runs, model, lock point and whole core) |
| `make segment` | the segment bench at tt, 27 °C |
| `make loop-acquire` | whole-core acquisition at tt, 800 MHz, to twelve held updates (about an hour of CPU) |
| `make loop-400` | the loop bench at 400 MHz at every corner, with its whole-core runs (about an hour of CPU a corner) |
| `make carry-sweep` | the carry bench at 400 and 556 MHz at every corner |
| `make line-long` | the line bench at tt through its sweeps and duty steps |
| `make finereg-long` | the regulation bench at tt run on to 36 updates |
| `make power-shares` | the loop bench's whole-core run at tt, 800 MHz with an ammeter on each block (about half an hour of CPU) |
| `make figures` | the model bench at every corner, copied to tests/cases for the logic bench |
| `make logic-bench` | the logic closed around the model in every case, on the synthetic figures |
| `make signoff` | every check |

CI runs `bash .ci/run`, which installs the Python packages, builds everything, runs `make test`
and then `signoff run` on every configuration in signoff/.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf blocks, one SPICE subcircuit a file |
| netlist/ | the segment, the fine regulation, the code path and the core |
| rtl/ | loop logic and its d_cosim wrapper (rtl/README.md) |
| model/ | the C++ loop model around the Verilated logic (model/README.md) |
| benches/ | ngspice benches and their measurement scripts |
| behavioural/ | behavioural blocks for closing the loop without transistors |
| signoff/ | sign-off configuration, the specification's limits and the pending list |
| tests/ | unit tests of the measurement scripts, the model's tests, test inputs |
| doc/ | design review table, failure notes, plots |
