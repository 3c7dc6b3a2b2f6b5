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

RESULTS_TABLE

## Run time

RUN_TIME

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
| `make carry-sweep` | the carry bench at 400 and 556 MHz at every corner |
| `make figures` | the model bench at every corner, copied to tests/cases for the logic bench |
| `make logic-bench` | the logic closed around the model in every case |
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
