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

## Results

Every figure below comes from the CI run of `signoff run signoff/keesh.toml` on commit a0fbab9
(2026-12-21; the same figures as the run of commit c83d513 before it), whose report is build/signoff/keesh/report.json, and was generated from it by
scripts/results_table.py. "Schematic" means transistors with junction areas and estimated wire
capacitors. No block is drawn yet, so no figure is from an extracted layout. The loop rows combine
the model's settling run from reset with a whole-core run on transistors (the two-run form), and
lock_time comes from the model alone, with block figures measured on the schematic at the same
corner. Where a row runs at several corners and temperatures, the worst figure is given with its
place, and the spread of the others after it.

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| segment_delay_min | at most 280 ps | 314.8757 ps (at most 280) at ss temp=125; 9 values from 201.28 to 314.88, 3 outside | schematic | missed (pending) |
| segment_delay_max | at least 700 ps | 1017.634 ps (at least 700) at ff temp=-40; 9 values from 1017.6 to 1673.6 | schematic | met |
| static_phase_error | -20 to 20 ps | there is no [[bench]] named lockpoint yet | not built | missed (pending) |
| fine_full_scale_error | -10 to 10 % | 5.7654 % (at least -10, at most 10) at ff temp=125; 9 values from -1.2757 to 5.7654 | schematic | met |
| fine_dnl | at most 0.5 LSB | there is no [[bench]] named dtc yet | not built | missed (pending) |
| supply_jitter | at most 15 ps | there is no [[bench]] named psij yet | not built | missed (pending) |
| random_jitter | at most 4 ps | there is no [[bench]] named rj yet | not built | missed (pending) |
| lock_time | at most 2 us | 1.7002 us (at most 2) at ff fref=400000000.0; 3 values from 1.4603 to 1.7002 | model from schematic blocks | met |
| power | at most 10 mW | 9.1853 mW (at most 10) at tt fref=800000000.0 | model and schematic | met |
| lock_typical | at least 1 | 1 (at least 1) at tt fref=800000000.0 | model and schematic | met |
| lock_every_corner | at least 1 | 4 of 6 runs gave no value: at tt fref=400000000.0, the command of bench loop exited with 1: keesh_bench: the whole-core run at 400 MHz would simulate 210 ns to the model's first reversal plus 3 updates, over the bench's 120 ns limit; see build/signoff/keesh/spec/loop/tt_fref_400000000.0/command.log | model and schematic | no figure (pending) |
| model_agreement | at most 20 % | 1 of 3 runs gave no value: at ss fref=800000000.0, the command of bench loop exited with 1: keesh_bench: the master has no lock point at 800 MHz: its delay at code 0 is 629.8 ps against half a period of 625.0 ps; see build/signoff/keesh/spec/loop/ss_fref_800000000.0/command.log | model and schematic | no figure (pending) |
| logic_bench_failures | at most 0 | 7 (at most 0) at tt | logic and model | missed (pending) |
| logic_bench_cases | at least 6 | 35 (at least 6) at tt | logic and model | met |
| logic_reset_unknown | at most 0 | 0 (at most 0) at tt | logic and model | met |
| flow_route_violations | at most 0 | there is no [[bench]] named flow yet | not built | missed (pending) |
| flow_setup_slack | at least 0 ns | there is no [[bench]] named flow yet | not built | missed (pending) |
| flow_hold_slack | at least 0 ns | there is no [[bench]] named flow yet | not built | missed (pending) |
| segment_short_pulses | at most 0 | 2 (at most 0) at tt temp=-40; 9 values from 0 to 2, 3 outside | schematic | missed (pending) |
| rising_delay_against_duty | at most 1 ps | 3.329 ps (at most 1) at ss temp=27; 9 values from 0.2488 to 3.329, 4 outside | schematic | missed (pending) |
| stride_span | at most 625 ps | 516.4066 ps (at most 625) at ss temp=125; 3 values from 502 to 516.41 | schematic | met |
| carry_step_up_least | 0 to 2 LSB | -0.3987 LSB (at least 0, at most 2) at tt; 3 values from -0.3987 to 0.5528, 1 outside | schematic | missed (pending) |
| carry_step_up_greatest | 0 to 2 LSB | 3.0591 LSB (at least 0, at most 2) at ff; 3 values from 2.3691 to 3.0591, 3 outside | schematic | missed (pending) |
| carry_step_down_least | 0 to 2 LSB | -1.2425 LSB (at least 0, at most 2) at ss; 3 values from -1.2425 to 1.0202, 1 outside | schematic | missed (pending) |
| carry_step_down_greatest | 0 to 2 LSB | 3.2241 LSB (at least 0, at most 2) at ff; 3 values from 1.4343 to 3.2241, 2 outside | schematic | missed (pending) |
| carry_wrong_codes | at most 0 | 0 (at most 0) at tt; 3 values from 0 to 0 | schematic | met |
| carry_short_pulses | at most 0 | 1 (at most 0) at ss; 3 values from 0 to 1, 1 outside | schematic | missed (pending) |
| first_step_upward | at least 1 | 4 of 6 runs gave no value: at tt fref=400000000.0, the command of bench loop exited with 1: keesh_bench: the whole-core run at 400 MHz would simulate 210 ns to the model's first reversal plus 3 updates, over the bench's 120 ns limit; see build/signoff/keesh/spec/loop/tt_fref_400000000.0/command.log | model and schematic | no figure (pending) |

Notes on the rows that gave no single figure:

- lock_every_corner and first_step_upward: lock_held was 1 and the first step +1 at tt and ff,
  800 MHz. At ss the master has no lock point at 800 MHz (two segments at code 0 already exceed
  half a period), and at 400 MHz the whole-core run would simulate 210 ns at every corner, over
  the loop bench's 120 ns limit, so no transistor run was made in CI. `make loop-400` (below)
  made the 400 MHz runs at every corner on commit 6d6a737: each held, with its first step +1.
- model_agreement: 0 % at tt and at ff. The model and the whole core each took 50 ns from the
  first tracking update to the first reversal, both turning at the same code (37 at tt, 76 at
  ff). The ss run stopped for the missing lock point above.
- power: 9.19 mW at tt, 800 MHz, over the whole-core run. The same run at ff printed 10.22 mW.
- logic_bench_failures: 7 of 35 cases fail, every one at ss, 800 MHz, for the missing lock point
  above (model/README.md). The logic bench runs on the model bench's measured figures
  (tests/cases/figures_measured_*.txt), taken from the model bench's runs on commit 0c11c24.

The segment bench at tt, 27 °C printed a code-0 delay of 250 ps (multiplexer 119 ps, fine stage
131 ps), a coarse step of 66 ps and a fine full-scale error of +3.8 %. Every row that is not met,
and every part of the specification not built yet, is listed with its reason in signoff/pending,
which CI prints.

## Run time

The whole core has 2,682 MOSFETs and 222 kit capacitors and resistors, besides the estimated
wire capacitors. On this machine (AMD EPYC, 8 cores, one ngspice thread a run) it cost 4.9 s (tt)
to 6.8 s (ff) of CPU for each simulated nanosecond at 800 MHz in the CI run below; on the machine
of the earlier runs (Intel Xeon at 2.0 GHz) it cost 8 s to 11 s. Expanding the kit's subcircuits
costs about 100 s (on the earlier machine) at the start of every large run. The operating point
of the core at ff took about 180 s in a short run there, because each of its iterations cost 0.6 s
against 0.03 s for a transient iteration. The core deck sets xtrtol to 5, because ngspice holds
trtol at 1 in a deck with XSPICE devices. In 25 ns runs at tt and ff this removed every rejected
time point, cut the points by a fifth (tt) and a third (ff) and moved no edge of ref, clk_div or
early after 3 ns by more than 0.36 ps. A longer step limit than 10 ps failed there and in the
segment bench (15 ps moved the segment's largest delay by 11 ps and its full-scale error from 3.8
to 6.2 %). Saving only the vectors the segment bench reads did not change its CPU (337 against
333 s at tt, 27 C, on this machine with four other runs sharing it). CPU time here grows with the
load: the same segment run took 194 s in CI. The benches of one corner
share their regulation, segment and lock-point runs (benches/block_cache.py), so whichever bench
of a corner comes first pays for them.

The CPU of each bench in the CI run of commit a0fbab9 on this machine, with no other run sharing
it:

| Bench | Runs | CPU a run | CPU in all | The same on the earlier machine (commit c83d513) |
|---|---|---|---|---|
| segment (regulation and one segment) | 9 | 152 to 196 s | 27 min | 389 to 469 s |
| carry (one segment over every carry) | 3 | 308 to 345 s | 16 min | 587 to 672 s |
| model (startup, detector and lock-point runs, then the model) | 3 | 157 to 278 s | 11 min | 297 to 528 s |
| loop at 800 MHz (whole core) | 3 | 510 s at tt, 716 s at ff; ss stops with no lock point | 20 min | 806 and 1,195 s |
| loop at 400 MHz | 3 | stops before any transistor run (over 120 ns of core) | under 1 min | the same |
| logic (model cases and Icarus reset test) | 1 | not printed | | |

The benches printed 74 minutes of CPU in all (the build and the unit tests are not counted), and
the whole CI run took 1,229 s (20.5 minutes) of wall time on 8 cores. On this machine every
segment run is within its budget of 5 CPU minutes and every carry run within its 6 (the largest
345 s); on the earlier machine neither was. No run takes over 12 minutes. A second CI run, of commit 185d909 (the
bench scripts tidied, no deck changed), gave the same figures in 1,188 s of wall time, with
segment runs of 178 to 221 s, carry runs of 284 to 349 s, whole-core runs of 469 s (tt) and 657 s
(ff), and 75 minutes of printed CPU in all.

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
