# Keesh loop model

The loop model is an event-driven C++ simulation of Keesh's delay loop around the Verilated loop
logic (rtl/keesh_logic.sv). Its events are reference edges, the rising edges of segments A and B,
the detector's decisions, the divider's clk_div and load edges, and reset. Each block is one small
class in model/blocks.cpp, and every number it uses comes from a figures file of block figures
measured at one corner. The model carries the long runs that the transistor core can't: cold start,
search, lock, loss of lock and calibration failure. Its lock time at 400 MHz is the figure for the
specification's lock-time row, and its time from a tracking start to the first reversal is what the
loop bench compares with the transistor run.

## Blocks

Times are in picoseconds. T is the reference period and c the 9-bit code, with tap c[8:5] and fine
code c[4:0].

| Block | Model |
|---|---|
| reference | ref rises at the start of every cycle and falls half a period later. A frequency step takes effect at the first rise at or after its time. |
| segment | output rise = input rise + d(c) × k(t), where d(c) = d(tap, 0) + (D(tap, fine) − d(tap, 0)) × (1 + e). D is the measured table, linear in the fine code between the measured rows. Only rising edges are modelled, because a segment's rising delay does not depend on its input's duty. A feeds B, and the master's output is B's. S is driven from ref and only reported. |
| bias start-up | k(t) = 1 + (k0 − 1) × exp(−(t − t_release) / τ) after the cold start's reset release, and k0 before it. A later reset does not restart the bias. |
| fine regulation | the full-scale error e is e0 at every clk_div rise that finds vctrl_preset asserted, and is multiplied by r at every clk_div rise that finds it released. |
| detector | at each rise of the master's output at time t, the master is under lock when ref is high at t − offset (refb low). early = s when under, 1 − s when over. A master between T and 3T/2 reads under, as in the circuit. |
| divider | clk_div rises a divider delay after the ref rise of every cycle n with n mod N = 0 and falls after the rise of cycle n mod N = N/2. load marks the fall of cycle n mod N = load_cycle. |
| code register and banks | the register takes the logic's code at the fall that load marks. Number the ref edges of the run 0, 1, 2 and so on (rise of cycle n = 2n, its fall = 2n + 1). Segment X uses the new code for every rising edge that a ref rise with an edge number of at least (load edge + L_X) launched. For B that is the ref rise that launched the edge through A. |
| logic | keesh_logic, Verilated, clocked at clk_div. At each rise it takes early (the detector's latest decision), rst_n and at most one register write, and the model reads code, vctrl_preset, lock and cal_fail after the edge. |

Every Verilated flop starts at a seeded random value (Verilator's `--x-initial unique`), so a flop
that reset does not reach changes the run when the seed changes.

## Building and running

You need Verilator and g++. From the project root:

```
make model          # build/model/keesh_model, keesh_logic_bench, keesh_model_test
make model-test     # unit tests (also run by make test)
make logic-bench    # the logic bench on the synthetic figures in tests/cases/
```

The build Verilates rtl/keesh_logic.sv into build/model/verilated and ignores CFLAGS and CXXFLAGS
from the environment.

### Cold start

```
build/model/keesh_model --figures FIGURES --fref 400e6
```

runs from reset for 10 µs. Reset is asserted at time 0 and released at 20 ns, and the bias start-up
and the fine regulation's settling both start from their initial values. The model prints, one
`name = value` a line:

| Figure | Meaning |
|---|---|
| lock_code | code at which the settled master equals T/2 plus the detector offset, interpolated |
| final_code, cal_fail | logic outputs after the last clk_div rise |
| slave_error_ps | slave delay on the last ref edge minus T/4 |
| lock_held | 1 when lock_flag_low_first is 1, travelled_codes is at least 4, held_updates is at least 12 and tail_drift_codes is at most 1 |
| lock_flag_low_first | 1 when the flag is low at some update between the start and lock_update |
| travelled_codes | highest minus lowest code between the start and lock_update |
| lock_update | first update of the stretch of lock that lasts to the end of the run |
| held_updates | length of that stretch, in updates |
| tail_mean_code, tail_span_codes | mean and peak-to-peak code over that stretch |
| tail_drift_codes | mean code of the second half of the stretch minus that of the first half, as a magnitude |
| lock_time_us | from reset release to the clk_div rise at which lock rose for that stretch |

An update is one clk_div rise. Updates are numbered from the first rise of the run, in reset. When
lock is low at the end of the run, lock_time_us can't be formed, and the program says so and exits
with status 1.

### Tracking start

```
build/model/keesh_model --figures FIGURES --fref 800e6 --start-code 89 --trace run.csv
```

starts acquisition tracking at the given code. The bias and vctrl start settled, as in the
transistor run of the two-run form, so neither start-up applies. The code is written to the logic
(code high, then code low) from the third clk_div rise after reset release, and the start is the
clk_div rise at which the logic takes the code low write. Beside the lock figures, counted from the
start, the model prints:

| Figure | Meaning |
|---|---|
| start_ns | time of the start |
| first_step | sign of the first code change after the start (+1 up) |
| first_reversal_updates | updates from the start to the first code change opposite to the one before |
| first_reversal_ns | time from the start to that update |

The code trace has one row an update, with the columns update, time_ns, code, lock and early (the
value given to the logic at that rise). `--trace -` writes it to standard output.

| Option | Meaning |
|---|---|
| --figures FILE | figures of one corner (required) |
| --fref HZ | reference frequency (required) |
| --stop-us US | length of the run, 10 µs by default |
| --start-code N | tracking start at code N |
| --step-us US, --step-fref HZ | a step of the reference frequency |
| --extra-latency N | delays early by N clk_div cycles, for a loop latency of 3 + N updates |
| --trace FILE | writes the code trace |

The program exits with status 2 on a bad option and 1 when the figures can't be read or a figure
of the run can't be formed.

## Figures file

The figures file is plain text. A `#` starts a comment, and blank lines are ignored. The first line
that is not a comment must be `keesh_model_figures 1`. Every other line is a name followed by its
values, separated by spaces. Every figure below is required, each appears once, and a name that is
not in the table is an error. The program names the file, the line and the fault and stops on any
of these.

| Name | Values | Unit | Meaning |
|---|---|---|---|
| corner | 1 word | | corner name, printed only |
| segment_delay_ps | fine code, then 16 delays | ps | rising delay of one segment from its input to its output at taps 0 to 15 and that fine code, with the fine regulation settled and the bias started. One line a fine code, fine codes 0 and 31 required, others optional. The one table serves A, B and S. |
| bias_start_factor | 1 | | delay at reset release over the settled delay, at least 1 |
| bias_start_tau_ns | 1 | ns | time constant of the bias start-up |
| fine_start_error_pct | 1 | % | fine full scale with vctrl at vstart, relative to its settled value |
| fine_settle_ratio | 1 | | factor by which the full-scale error shrinks at each update after vctrl_preset falls (0 to 0.999) |
| detector_offset_ps | 1 | ps | master delay above T/2 at which early flips, so the master locks at T/2 plus this |
| detector_early_below_lock | 1 | | early with the master below lock, 0 or 1 (1 by design) |
| master_offset_ps | 1 | ps | the master's offset from twice the table's delay at the 800 MHz lock point. Where early flips in the lock-point run, it sets the model's threshold halfway between its master delays at the two codes either side of the flip, so it also carries the detector's offset in the core. Where early never flips, it is the master's measured delay minus twice the table's at the two codes nearest the lock delay. The model adds it to B's delay. |
| divider_ratio | 1 | ref cycles | clk_div period, even |
| divider_delay_ps | 1 | ps | ref rise to clk_div rise |
| load_cycle | 1 | ref cycles | the cycle, counted from the one whose rise raises clk_div, whose falling ref edge loads the code register |
| code_latency_a, code_latency_b, code_latency_s | 1 each | ref edges | code-transfer latency of each segment, as defined under the code register and banks above (1 means the rise that follows the loading fall) |

Integers must be written without a fraction, and every number must be finite and inside the range
the program gives in its message. The synthetic tt file, with its table rows shortened here:

```
# Synthetic test input for the loop model, not a measurement.
keesh_model_figures 1
corner tt
segment_delay_ps  0 145.0000 203.0000 ... 1015.0000
segment_delay_ps 31 201.1875 259.1875 ... 1071.1875
bias_start_factor 1.5
bias_start_tau_ns 30
fine_start_error_pct 4
fine_settle_ratio 0.6
detector_offset_ps 1
master_offset_ps 0
detector_early_below_lock 1
divider_ratio 8
divider_delay_ps 50
load_cycle 4
code_latency_a 1
code_latency_b 3
code_latency_s 1
```

The files tests/cases/figures_tt.txt, figures_ss.txt, figures_ff.txt and figures_linear.txt are
synthetic test inputs of this form, not measurements. They have linear tables (d0 = 145, 220 and
110 ps, coarse steps of 58, 82 and 42 ps, a small bow at fine code 16) and the linear file has the
behavioural segment's d0 = 145 ps and step 58 ps with no offset and no start-up.

## Logic bench

```
build/model/keesh_logic_bench --tt FILE --ss FILE --ff FILE [--case TEXT] [--trace-dir DIR]
```

closes the loop model around the logic in each case below, prints one line a case as it runs, then
`cases = N` and `failures = N`. `--case` runs only the cases whose name contains TEXT, and
`--trace-dir` writes each case's code trace there. Every case runs with the figures of its corner,
and a case that fails is printed as FAIL with its reasons. The bench exits with status 0 when every
case ran to a verdict, pass or fail, and 1 when a figures file can't be read or a case could not
run (that case also counts as a failure).

`python3 benches/logic.py` runs the built bench on the measured figures files
tests/cases/figures_measured_tt.txt, figures_measured_ss.txt and figures_measured_ff.txt (or on
those given with `--tt`, `--ss` and `--ff`), then the logic's reset test, and prints `failures`, `cases`
and `reset_unknown_outputs` for signoff's bench logic. It builds nothing. It echoes the programs'
lines as they run, and exits with status 1 when a program is missing, fails, crashes or times out,
or prints counts that don't agree with its case lines. tests/test_logic_bench.py checks it with
stand-in programs.

Unless a rule says otherwise, "locks" means lock_held from reset release (or from the disturbance)
and a tail mean within 2 codes of the lock code at the frequency in force.

| Case | Corners | Run | Pass rule |
|---|---|---|---|
| cold_start_400, cold_start_800 | tt, ss, ff | cold start for 12 µs (400 MHz) or 6 µs (800 MHz) | locks, lock_time_us at most 2, cal_fail never set |
| cold_start_800_ss_slow_bias | ss | cold start at 800 MHz with bias_start_factor 3 and bias_start_tau_ns 75 | as a cold start, and the tail mean more than 2 codes from the code at which the master is 3T/2 |
| stride_boundary_800_ss | ss | the ss table scaled so the lock is at code 98, two codes above the second stride's first trial at tap 3 | as a cold start |
| cal_fail | tt, ss, ff | 400 MHz, table scaled by 0.35 so the master at code 511 is under T/2, 8 µs | cal_fail set at the end, vctrl_preset reasserted exactly once after its first release, final code 511, lock never asserted |
| noisy_rail_511 | tt, ss, ff | as cal_fail, with each detector decision inverted at a probability of 1/6 (seed 11) | cal_fail set at the end, lock never asserted |
| noisy_rail_0 | tt, ss, ff | 800 MHz, 250 ps added to every delay so the master at code 0 is over T/2, decisions inverted at 1/6 (seed 13), 6 µs | cal_fail set at the end, lock never asserted |
| toggling_early | tt, ss, ff | 800 MHz, early to the logic toggled at every clk_div rise, 6 µs | lock never asserted |
| latency_3, latency_4, latency_5 | tt, ss, ff | 800 MHz cold start with 0, 1 or 2 extra updates of latency, 5 µs | locks, lock held for at least 200 updates, locked code span at most 3 codes |
| frequency_step | tt, ss, ff | 800 MHz cold start, step to 400 MHz at 3 µs, 12 µs | locked before the step, lock low at some update after it, then locks at the 400 MHz lock code |
| reset_while_locked | tt, ss, ff | 800 MHz cold start, rst_n asserted from 3.0 to 3.1 µs, 7 µs | locked before the reset, code 0, lock 0, cal_fail 0 and vctrl_preset 1 at every update in either reset, every output identical to a second run from another random start, then locks |

The model's own latency is 3 updates: the two-flop synchroniser and the step itself, with the code
reaching both master segments within the same clk_div cycle. The unit tests check it, as the peak
code of a climb from below lock.

Note that in a two-state simulation the logic's outputs can show a random value between rst_n
falling and the first clk_div rise, because the internal reset may start low and then sees no
falling edge. Silicon resets on the level. The bench therefore checks the reset values at the
clk_div rises in reset.

## Logic wrapper

LogicPort (model/logic_port.hpp) is the only place that knows the logic's port widths and register
map: the register addresses, the width of reg_addr, the order of the two code writes and the first
clk_div rise after reset release at which a write is taken (WRITE_READY_EDGE). When the logic's
register map changes, you change those constants and the body of preset_code, and nothing else.

## Tests

build/model/keesh_model_test checks each block against a known answer (the table's interpolation,
the detector's sign, offset and wrap, the divider's count, each bank's latency, the regulation's
settling, the bias factor after one time constant), the figures reader against missing, garbled,
duplicated and incomplete files, the lock figures and first reversal on synthetic code records, the
logic bench's pass rules on synthetic records (each rule passing once and failing for each of its
reasons), and the closed loop with the linear figures: it locks within one code of 92.41 at
800 MHz and 264.83 at 400 MHz, a climb from code 86 peaks at 95, 96 and 97 for latencies of 3, 4
and 5, and with the detector's sign swapped the loop settles with the master at T. It prints each
test as it runs and exits with status 1 on any failure.

## Results with today's logic

The measured figures files are copied by scripts/copy_figures.py from the model bench's runs of
commit 7dfb171 (`make figures`; schematic, every block measured at 800 MHz, with the two-stage fine
stage and the multiplexer whose group pull-up is gated from the tap before). `python3
benches/logic.py` runs the 35 cases on them in about 0.1 s of CPU, and all 35 pass. The ss table
now has a lock point at 800 MHz: two segments at code 0 take 427 ps there, under half a
period. The seven ss cases that failed on the figures of commit 3ff1a9a, where the master had no
lock point at ss, pass. The figures files have not been measured again since the bank, multiplexer
and fine-stage changes that followed commit 7dfb171.

The lock times at 400 MHz from reset release, on the measured figures, are 1.62 us (tt), 1.46 us
(ss) and 1.70 us (ff). With the synthetic figures all 35 cases pass.
